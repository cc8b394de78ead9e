# Characterisation benchmark

`python -m cidra.flow.charlib` on 8 cores (8 ngspice workers), Magic-extracted netlists (C parasitics, cell in its tap row):

- extraction of 13 cells: 1.5 s
- typ: 16 cells, 8856 simulations in 800.2 s wall (11.1 sims/s, 8 workers)
- slow: 16 cells, 8926 simulations in 906.6 s wall (9.8 sims/s, 8 workers)
