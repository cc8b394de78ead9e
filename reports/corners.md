# All six kit corners (`make corners`)

The sign-off corners typ and slow are characterised by `make lib` and checked in CI; the other four by `make corners` (cidra.flow.charlib --corner extra), from the same Magic extractions and benches, table grids read from the kit Liberty of each corner. Each file is read by OpenSTA (any message fails) and times kit sg13g2_dfrbpq_1 flip-flops on every S and D pin of cidra_sspd_mux16_x1 and on its Z at a 5 ns clock against the kit Liberty of the same corner (`cidra.flow.sta.mux_timing`); the hold that is not met is listed in reports/not_met.md.

| corner | Liberty | OpenSTA read | max path through Z: arrival ns (slack) | worst setup at S/D: slack ns | worst hold at S/D: slack ns |
|---|---|---|---|---|---|
| typ | cidra_typ_1p20V_25C.lib | silent | 2.855 (2.002 MET) | 2.276 MET (u_mux/D13) | 0.353 MET (u_mux/S0) |
| slow | cidra_slow_1p08V_125C.lib | silent | 3.048 (1.712 MET) | 2.213 MET (u_mux/D1) | 0.501 MET (u_mux/S0) |
| fast | cidra_fast_1p32V_m40C.lib | silent | 2.735 (2.181 MET) | 2.346 MET (u_mux/D1) | 0.234 MET (u_mux/S0) |
| typ_1p50 | cidra_typ_1p50V_25C.lib | silent | 2.737 (2.179 MET) | 2.352 MET (u_mux/D1) | 0.229 MET (u_mux/S0) |
| slow_1p35 | cidra_slow_1p35V_125C.lib | silent | 2.854 (2.014 MET) | 2.308 MET (u_mux/D13) | 0.313 MET (u_mux/S0) |
| fast_1p65 | cidra_fast_1p65V_m40C.lib | silent | 2.663 (2.285 MET) | 2.390 MET (u_mux/D1) | 0.164 MET (u_mux/S0) |

## Characterisation runs

`python -m cidra.flow.charlib` on 6 cores (`taskset -c 2-7 make corners` on the 8-core machine, 8 ngspice workers; the other 2 cores ran tests), Magic-extracted netlists (C parasitics, cell in its tap row):

- extraction of 16 cells: 1.1 s
- fast: 19 cells, 12950 simulations in 1192.4 s wall (10.9 sims/s, 8 workers)
- typ_1p50: 19 cells, 13035 simulations in 1243.7 s wall (10.5 sims/s, 8 workers)
- slow_1p35: 19 cells, 13251 simulations in 1458.8 s wall (9.1 sims/s, 8 workers)
- fast_1p65: 19 cells, 12890 simulations in 1477.3 s wall (8.7 sims/s, 8 workers)

The three cells of the new 16:1 circuit (cidra_cpg, cidra_sspd_mux16_x1, cidra_sspd_mux16_x2) were then re-characterised alone at the four corners (`--cells`, 4 ngspice workers each, sharing the machine with other runs; cidra_cpg once more after its output pins grew via tabs):

- fast: 3 cells, 4291 simulations in 753.4 s wall (5.7 sims/s, 4 workers)
- typ_1p50: 3 cells, 4235 simulations in 1490.3 s wall (2.8 sims/s, 4 workers)
- slow_1p35: 3 cells, 4278 simulations in 1205.3 s wall (3.5 sims/s, 4 workers)
- fast_1p65: 3 cells, 4219 simulations in 574.9 s wall (7.3 sims/s, 4 workers)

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
| cidra_dmux8 | fast | rise | 136 | 171 | -5 / -13 | 21.2 |
| cidra_dmux16 | fast | rise | 157 | 192 | -6 / -15 | 23.5 |
| cidra_dmux32 | fast | rise | 233 | 250 | -16 / -23 | 39.1 |
| cidra_sspd_mux8_x1 | fast | rise | 320 | 346 | -79 / -83 | 72.1 |
| cidra_sspd_mux8_x2 | fast | rise | 314 | 340 | -80 / -84 | 77.7 |
| cidra_sspd_mux16_x1 | fast | fall | 247 | 296 | 50 / 45 | 70.4 |
| cidra_sspd_mux16_x2 | fast | fall | 226 | 282 | 54 / 50 | 77.7 |
| cidra_sspd_mux32_x1 | fast | rise | 373 | 430 | -62 / -66 | 87.3 |
| cidra_sspd_mux32_x2 | fast | rise | 343 | 419 | -60 / -65 | 93.6 |
| cidra_dmux8 | typ_1p50 | rise | 137 | 177 | -6 / -13 | 27.0 |
| cidra_dmux16 | typ_1p50 | rise | 155 | 200 | -10 / -15 | 30.0 |
| cidra_dmux32 | typ_1p50 | rise | 226 | 262 | -16 / -22 | 49.7 |
| cidra_sspd_mux8_x1 | typ_1p50 | rise | 314 | 353 | -83 / -87 | 92.8 |
| cidra_sspd_mux8_x2 | typ_1p50 | rise | 304 | 345 | -85 / -89 | 99.8 |
| cidra_sspd_mux16_x1 | typ_1p50 | fall | 244 | 296 | 43 / 39 | 89.6 |
| cidra_sspd_mux16_x2 | typ_1p50 | fall | 217 | 277 | 24 / 43 | 99.4 |
| cidra_sspd_mux32_x1 | typ_1p50 | rise | 364 | 451 | -67 / -71 | 112.4 |
| cidra_sspd_mux32_x2 | typ_1p50 | rise | 332 | 437 | -65 / -66 | 121.2 |
| cidra_dmux8 | slow_1p35 | rise | 206 | 257 | -10 / -20 | 21.4 |
| cidra_dmux16 | slow_1p35 | rise | 239 | 292 | -13 / -23 | 24.2 |
| cidra_dmux32 | slow_1p35 | rise | 354 | 388 | -25 / -35 | 40.3 |
| cidra_sspd_mux8_x1 | slow_1p35 | rise | 464 | 530 | -131 / -134 | 71.3 |
| cidra_sspd_mux8_x2 | slow_1p35 | rise | 449 | 515 | -132 / -137 | 76.6 |
| cidra_sspd_mux16_x1 | slow_1p35 | fall | 356 | 429 | 34 / 30 | 70.2 |
| cidra_sspd_mux16_x2 | slow_1p35 | fall | 320 | 397 | 41 / 70 | 77.3 |
| cidra_sspd_mux32_x1 | slow_1p35 | rise | 542 | 674 | -103 / -109 | 87.5 |
| cidra_sspd_mux32_x2 | slow_1p35 | rise | 493 | 650 | -99 / -105 | 93.7 |
| cidra_dmux8 | fast_1p65 | rise | 98 | 129 | -6 / -10 | 34.0 |
| cidra_dmux16 | fast_1p65 | rise | 110 | 143 | -7 / -11 | 36.9 |
| cidra_dmux32 | fast_1p65 | rise | 159 | 183 | -12 / -16 | 60.8 |
| cidra_sspd_mux8_x1 | fast_1p65 | rise | 228 | 246 | -58 / -60 | 120.9 |
| cidra_sspd_mux8_x2 | fast_1p65 | rise | 222 | 240 | -58 / -61 | 131.3 |
| cidra_sspd_mux16_x1 | fast_1p65 | fall | 175 | 208 | 37 / 34 | 117.0 |
| cidra_sspd_mux16_x2 | fast_1p65 | fall | 158 | 194 | 40 / 36 | 130.9 |
| cidra_sspd_mux32_x1 | fast_1p65 | rise | 264 | 311 | -43 / -45 | 144.0 |
| cidra_sspd_mux32_x2 | fast_1p65 | rise | 243 | 301 | -40 / -42 | 158.5 |

Wall time of the last full `make corners`: 5376 s on 6 cores (see above); the 16:1 cells and the CPG re-characterised since, as listed above.
