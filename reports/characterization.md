# Characterisation benchmark

`python -m cidra.flow.charlib` on 6 cores (6 ngspice workers), Magic-extracted netlists (C parasitics, cell in its tap row):

- extraction of 16 cells: 0.9 s
- typ: 19 cells, 13140 simulations in 1145.9 s wall (11.5 sims/s, 6 workers)
- slow: 19 cells, 13208 simulations in 1430.1 s wall (9.2 sims/s, 6 workers)

The three cells of the new 16:1 circuit (cidra_cpg, cidra_sspd_mux16_x1, cidra_sspd_mux16_x2) were then re-characterised alone (`--cells`, 8 ngspice workers on 8 cores, results merged into `lib/char`):

- typ: 3 cells, 4257 simulations in 302.6 s wall (14.1 sims/s, 8 workers)
- slow: 3 cells, 4434 simulations in 405.5 s wall (10.9 sims/s, 8 workers)

## The muxes

CLK->Z from the evaluating CLK edge (column edge) at CLK slew index 1 (0.0966 ns) and load index 1 (0.0234 pF); setup of D0 and S0 to that edge (worst of rise and fall) at the fastest edges; energy per cycle = mean of the rise and fall internal energy at that point + the CLK pin's energy of a cycle (held-0 cycle for the SSPD), load charge excluded. A footless mux's fall is its precharge (from CLK falling).

| cell | corner | edge | CLK->Z rise ps | CLK->Z fall ps | setup D0 / S0 ps | energy fJ/cycle |
|---|---|---|---|---|---|---|
| cidra_dmux8 | typ | rise | 200 | 244 | -10 / -19 | 17.0 |
| cidra_dmux16 | typ | rise | 234 | 281 | -13 / -23 | 19.2 |
| cidra_dmux32 | typ | rise | 350 | 377 | -25 / -35 | 32.1 |
| cidra_sspd_mux8_x1 | typ | rise | 464 | 517 | -127 / -132 | 56.2 |
| cidra_sspd_mux8_x2 | typ | rise | 453 | 509 | -126 / -134 | 60.4 |
| cidra_sspd_mux16_x1 | typ | fall | 359 | 432 | 67 / 60 | 55.0 |
| cidra_sspd_mux16_x2 | typ | fall | 327 | 409 | 72 / 24 | 60.4 |
| cidra_sspd_mux32_x1 | typ | rise | 545 | 648 | -102 / -107 | 68.5 |
| cidra_sspd_mux32_x2 | typ | rise | 497 | 632 | -99 / -104 | 72.7 |
| cidra_dmux8 | slow | rise | 318 | 371 | -15 / -31 | 13.6 |
| cidra_dmux16 | slow | rise | 379 | 431 | -24 / -38 | 15.6 |
| cidra_dmux32 | slow | rise | 578 | 587 | -43 / -58 | 26.1 |
| cidra_sspd_mux8_x1 | slow | rise | 721 | 812 | -207 / -215 | 43.5 |
| cidra_sspd_mux8_x2 | slow | rise | 706 | 795 | -210 / -219 | 46.7 |
| cidra_sspd_mux16_x1 | slow | fall | 551 | 647 | 38 / 32 | 43.6 |
| cidra_sspd_mux16_x2 | slow | fall | 503 | 606 | 45 / 39 | 47.8 |
| cidra_sspd_mux32_x1 | slow | rise | 853 | 1012 | -172 / -180 | 53.6 |
| cidra_sspd_mux32_x2 | slow | rise | 778 | 984 | -166 / -174 | 56.7 |
