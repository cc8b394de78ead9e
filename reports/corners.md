# All six kit corners (`make corners`)

The sign-off corners typ and slow are characterised by `make lib` and checked in CI; the other four by `make corners` (cidra.flow.charlib --corner extra), from the same Magic extractions and benches, table grids read from the kit Liberty of each corner. Each file is read by OpenSTA (any message fails) and times kit sg13g2_dfrbpq_1 flip-flops on every S and D pin of cidra_sspd_mux16_x1 and on its Z at a 5 ns clock against the kit Liberty of the same corner (`cidra.flow.sta.mux_timing`); the hold that is not met is listed in reports/not_met.md.

| corner | Liberty | OpenSTA read | max path through Z: arrival ns (slack) | worst setup at S/D: slack ns | worst hold at S/D: slack ns |
|---|---|---|---|---|---|
| typ | cidra_typ_1p20V_25C.lib | silent | 0.470 (4.384 MET) | 4.924 MET (u_mux/D1) | -0.163 VIOLATED (u_mux/S0) |
| slow | cidra_slow_1p08V_125C.lib | silent | 0.757 (3.997 MET) | 4.891 MET (u_mux/D1) | -0.268 VIOLATED (u_mux/S0) |
| fast | cidra_fast_1p32V_m40C.lib | silent | 0.304 (4.611 MET) | 4.944 MET (u_mux/D1) | -0.103 VIOLATED (u_mux/S0) |
| typ_1p50 | cidra_typ_1p50V_25C.lib | silent | 0.317 (4.598 MET) | 4.949 MET (u_mux/D1) | -0.098 VIOLATED (u_mux/S0) |
| slow_1p35 | cidra_slow_1p35V_125C.lib | silent | 0.487 (4.377 MET) | 4.924 MET (u_mux/D1) | -0.156 VIOLATED (u_mux/S0) |
| fast_1p65 | cidra_fast_1p65V_m40C.lib | silent | 0.215 (4.732 MET) | 4.958 MET (u_mux/D1) | -0.067 VIOLATED (u_mux/S0) |

## Characterisation runs

`python -m cidra.flow.charlib` on 6 cores (`taskset -c 2-7 make corners` on the 8-core machine, 8 ngspice workers; the other 2 cores ran tests), Magic-extracted netlists (C parasitics, cell in its tap row):

- extraction of 16 cells: 1.1 s
- fast: 19 cells, 12950 simulations in 1192.4 s wall (10.9 sims/s, 8 workers)
- typ_1p50: 19 cells, 13035 simulations in 1243.7 s wall (10.5 sims/s, 8 workers)
- slow_1p35: 19 cells, 13251 simulations in 1458.8 s wall (9.1 sims/s, 8 workers)
- fast_1p65: 19 cells, 12890 simulations in 1477.3 s wall (8.7 sims/s, 8 workers)

## The muxes

CLK->Z at CLK slew index 1 (0.0966 ns) and load index 1 (0.0234 pF); setup of D0 and S0 (worst of rise and fall) at the fastest edges; energy per cycle = mean of the rise and fall internal energy at that point + the CLK pin's energy of a cycle (held-0 cycle for the SSPD), load charge excluded. A footless mux's fall is its precharge (from CLK falling).

| cell | corner | CLK->Z rise ps | CLK->Z fall ps | setup D0 / S0 ps | energy fJ/cycle |
|---|---|---|---|---|---|
| cidra_dmux8 | typ | 200 | 244 | -10 / -19 | 17.0 |
| cidra_dmux16 | typ | 234 | 281 | -13 / -23 | 19.2 |
| cidra_dmux32 | typ | 350 | 377 | -25 / -35 | 32.1 |
| cidra_sspd_mux8_x1 | typ | 464 | 517 | -127 / -132 | 56.2 |
| cidra_sspd_mux8_x2 | typ | 453 | 509 | -126 / -134 | 60.4 |
| cidra_sspd_mux16_x1 | typ | 465 | 555 | -83 / -89 | 59.5 |
| cidra_sspd_mux16_x2 | typ | 452 | 540 | -85 / -91 | 63.6 |
| cidra_sspd_mux32_x1 | typ | 545 | 648 | -102 / -107 | 68.5 |
| cidra_sspd_mux32_x2 | typ | 497 | 632 | -99 / -104 | 72.7 |
| cidra_dmux8 | slow | 318 | 371 | -15 / -31 | 13.6 |
| cidra_dmux16 | slow | 379 | 431 | -24 / -38 | 15.6 |
| cidra_dmux32 | slow | 578 | 587 | -43 / -58 | 26.1 |
| cidra_sspd_mux8_x1 | slow | 721 | 812 | -207 / -215 | 43.5 |
| cidra_sspd_mux8_x2 | slow | 706 | 795 | -210 / -219 | 46.7 |
| cidra_sspd_mux16_x1 | slow | 723 | 870 | -142 / -150 | 46.2 |
| cidra_sspd_mux16_x2 | slow | 704 | 842 | -144 / -152 | 49.4 |
| cidra_sspd_mux32_x1 | slow | 853 | 1012 | -172 / -180 | 53.6 |
| cidra_sspd_mux32_x2 | slow | 778 | 984 | -166 / -174 | 56.7 |
| cidra_dmux8 | fast | 136 | 171 | -5 / -13 | 21.2 |
| cidra_dmux16 | fast | 157 | 192 | -6 / -15 | 23.5 |
| cidra_dmux32 | fast | 233 | 250 | -16 / -23 | 39.1 |
| cidra_sspd_mux8_x1 | fast | 320 | 346 | -79 / -83 | 72.1 |
| cidra_sspd_mux8_x2 | fast | 314 | 340 | -80 / -84 | 77.7 |
| cidra_sspd_mux16_x1 | fast | 320 | 371 | -50 / -55 | 76.2 |
| cidra_sspd_mux16_x2 | fast | 312 | 360 | -52 / -56 | 81.8 |
| cidra_sspd_mux32_x1 | fast | 373 | 430 | -62 / -66 | 87.3 |
| cidra_sspd_mux32_x2 | fast | 343 | 419 | -60 / -65 | 93.6 |
| cidra_dmux8 | typ_1p50 | 137 | 177 | -6 / -13 | 27.0 |
| cidra_dmux16 | typ_1p50 | 155 | 200 | -10 / -15 | 30.0 |
| cidra_dmux32 | typ_1p50 | 226 | 262 | -16 / -22 | 49.7 |
| cidra_sspd_mux8_x1 | typ_1p50 | 314 | 353 | -83 / -87 | 92.8 |
| cidra_sspd_mux8_x2 | typ_1p50 | 304 | 345 | -85 / -89 | 99.8 |
| cidra_sspd_mux16_x1 | typ_1p50 | 314 | 382 | -55 / -57 | 98.7 |
| cidra_sspd_mux16_x2 | typ_1p50 | 302 | 369 | -54 / -54 | 105.8 |
| cidra_sspd_mux32_x1 | typ_1p50 | 364 | 451 | -67 / -71 | 112.4 |
| cidra_sspd_mux32_x2 | typ_1p50 | 332 | 437 | -65 / -66 | 121.2 |
| cidra_dmux8 | slow_1p35 | 206 | 257 | -10 / -20 | 21.4 |
| cidra_dmux16 | slow_1p35 | 239 | 292 | -13 / -23 | 24.2 |
| cidra_dmux32 | slow_1p35 | 354 | 388 | -25 / -35 | 40.3 |
| cidra_sspd_mux8_x1 | slow_1p35 | 464 | 530 | -131 / -134 | 71.3 |
| cidra_sspd_mux8_x2 | slow_1p35 | 449 | 515 | -132 / -137 | 76.6 |
| cidra_sspd_mux16_x1 | slow_1p35 | 464 | 572 | -85 / -91 | 75.9 |
| cidra_sspd_mux16_x2 | slow_1p35 | 447 | 549 | -86 / -92 | 81.3 |
| cidra_sspd_mux32_x1 | slow_1p35 | 542 | 674 | -103 / -109 | 87.5 |
| cidra_sspd_mux32_x2 | slow_1p35 | 493 | 650 | -99 / -105 | 93.7 |
| cidra_dmux8 | fast_1p65 | 98 | 129 | -6 / -10 | 34.0 |
| cidra_dmux16 | fast_1p65 | 110 | 143 | -7 / -11 | 36.9 |
| cidra_dmux32 | fast_1p65 | 159 | 183 | -12 / -16 | 60.8 |
| cidra_sspd_mux8_x1 | fast_1p65 | 228 | 246 | -58 / -60 | 120.9 |
| cidra_sspd_mux8_x2 | fast_1p65 | 222 | 240 | -58 / -61 | 131.3 |
| cidra_sspd_mux16_x1 | fast_1p65 | 227 | 265 | -33 / -38 | 128.1 |
| cidra_sspd_mux16_x2 | fast_1p65 | 220 | 256 | -36 / -38 | 138.9 |
| cidra_sspd_mux32_x1 | fast_1p65 | 264 | 311 | -43 / -45 | 144.0 |
| cidra_sspd_mux32_x2 | fast_1p65 | 243 | 301 | -40 / -42 | 158.5 |

Wall time of `make corners`: 5376 s on 6 cores (see above). The typ 1.50 V, slow 1.35 V and fast 1.32 V files it wrote equal the committed ones byte for byte; fast 1.65 V differs from the earlier run by at most 5e-4 relative (run-to-run numerical noise).
