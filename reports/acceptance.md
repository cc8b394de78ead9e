# Acceptance study: power against Pout(1), and dynamic-node toggles

Made by `make report` (`python -m cidra.study.acceptance`); every number from ngspice on a Magic extraction (CIDRA) or the kit's SPICE netlist (tree). Definitions: `cidra/study/acceptance.py`.

* clock 500 MHz, 20 measured cycles after a warm-up, row 0 read throughout, D0 carrying the output sequence (changing in the phase before the evaluating edge: CLK low, or CLK high for a mux that evaluates on CLK falling), other rows 0;
* sequences: exactly 20 Pout(1) ones and 20 alpha cyclic output changes, alpha = 2 min(Pout(1), 1 - Pout(1)) (isolated ones below 0.5, isolated zeros above);
* 1 FO4 = 4 sg13g2_inv_1 inputs: 2 FO4 = 8 and 3 FO4 = 12 kit inverter instances on Z, on their own supply (their energy is excluded);
* counted: the cell's VDD (pulse generator inside the SSPD cell, the load's charge) and the energy the CLK source delivers into the CLK pin; excluded: the D/S input drivers (also the footless word line's driver) and the loads' own supply;
* devices: the x1 SSPD muxes as committed; the footless muxes re-sized by the sizing loop to the UNG their SSPD counterpart reached (`lib/sizing.json`, `equal_ung`); the kit tree (8:1 = 2 x sg13g2_mux4_1 + sg13g2_mux2_1, 16:1 = 5 x sg13g2_mux4_1, 32:1 = 10 x sg13g2_mux4_1 + sg13g2_mux2_1), selects static; at 32:1 also the split bitline's alternative, 2 x SSPD16 + mux2: two cidra_sspd_mux16_x1 (both clocked, the unselected half with every S low) and a kit sg13g2_mux2_1 (select static) on their outputs; at 16:1 also the SSPD, first circuit: the 16:1 on the first pulse generator (pull-up pulse for the whole CLK-high phase, evaluating on CLK rising) with the sizes the loop first gave it (`lib/sizing.json`, `first_circuit`).

| width | SSPD keeper ratio / UNG | footless (equal UNG) keeper ratio / UNG |
|---|---|---|
| 8 | 1.0 % / 0.516 V | 17.0 % / 0.514 V |
| 16 | 1.0 % / 0.493 V | 35.1 % / 0.496 V |
| 32 | 2.0 % / 0.460 V | 21.4 % / 0.455 V |

## Energy per cycle (fJ) and average power (uW), typ (1.2 V, 25 C)

| width | load | device | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 2FO4 | SSPD | 38.0 / 19.0 | 53.2 / 26.6 | 65.6 / 32.8 | 76.5 / 38.3 | 86.5 / 43.3 | 93.3 / 46.7 | 102.1 / 51.1 | 110.9 / 55.4 | 119.6 / 59.8 |
| 8 | 2FO4 | footless (equal UNG) | 7.4 / 3.7 | 14.7 / 7.4 | 22.1 / 11.0 | 29.4 / 14.7 | 36.7 / 18.3 | 43.8 / 21.9 | 51.0 / 25.5 | 58.1 / 29.1 | 65.3 / 32.6 |
| 8 | 2FO4 | kit tree | 9.0 / 4.5 | 17.9 / 8.9 | 26.8 / 13.4 | 35.8 / 17.9 | 44.7 / 22.4 | 35.8 / 17.9 | 26.9 / 13.4 | 17.9 / 9.0 | 9.0 / 4.5 |
| 8 | 3FO4 | SSPD | 40.2 / 20.1 | 57.6 / 28.8 | 72.2 / 36.1 | 85.3 / 42.6 | 97.4 / 48.7 | 102.0 / 51.0 | 108.7 / 54.3 | 115.2 / 57.6 | 121.8 / 60.9 |
| 8 | 3FO4 | footless (equal UNG) | 9.7 / 4.8 | 19.2 / 9.6 | 28.8 / 14.4 | 38.3 / 19.2 | 47.9 / 23.9 | 57.3 / 28.6 | 66.7 / 33.3 | 76.1 / 38.0 | 85.4 / 42.7 |
| 8 | 3FO4 | kit tree | 11.1 / 5.6 | 22.2 / 11.1 | 33.4 / 16.7 | 44.5 / 22.2 | 55.6 / 27.8 | 44.5 / 22.2 | 33.4 / 16.7 | 22.3 / 11.1 | 11.2 / 5.6 |
| 16 | 2FO4 | SSPD | 32.0 / 16.0 | 47.3 / 23.6 | 62.3 / 31.1 | 77.2 / 38.6 | 91.3 / 45.7 | 91.5 / 45.7 | 90.6 / 45.3 | 89.1 / 44.6 | 87.7 / 43.9 |
| 16 | 2FO4 | footless (equal UNG) | 9.0 / 4.5 | 17.9 / 8.9 | 26.8 / 13.4 | 35.7 / 17.8 | 44.6 / 22.3 | 53.3 / 26.6 | 62.0 / 31.0 | 70.7 / 35.4 | 79.5 / 39.7 |
| 16 | 2FO4 | kit tree | 9.7 / 4.9 | 19.4 / 9.7 | 29.0 / 14.5 | 38.7 / 19.3 | 48.3 / 24.2 | 38.7 / 19.4 | 29.1 / 14.5 | 19.4 / 9.7 | 9.7 / 4.9 |
| 16 | 2FO4 | SSPD, first circuit | 38.6 / 19.3 | 54.1 / 27.0 | 66.9 / 33.4 | 78.4 / 39.2 | 89.0 / 44.5 | 95.7 / 47.8 | 104.3 / 52.2 | 112.9 / 56.4 | 121.4 / 60.7 |
| 16 | 3FO4 | SSPD | 34.2 / 17.1 | 51.7 / 25.8 | 68.9 / 34.4 | 86.1 / 43.0 | 102.4 / 51.2 | 100.3 / 50.2 | 97.2 / 48.6 | 93.6 / 46.8 | 89.9 / 45.0 |
| 16 | 3FO4 | footless (equal UNG) | 11.3 / 5.7 | 22.5 / 11.3 | 33.7 / 16.9 | 44.9 / 22.5 | 56.1 / 28.1 | 67.2 / 33.6 | 78.2 / 39.1 | 89.2 / 44.6 | 100.3 / 50.1 |
| 16 | 3FO4 | kit tree | 11.9 / 5.9 | 23.7 / 11.9 | 35.6 / 17.8 | 47.4 / 23.7 | 59.2 / 29.6 | 47.4 / 23.7 | 35.6 / 17.8 | 23.7 / 11.9 | 11.9 / 5.9 |
| 16 | 3FO4 | SSPD, first circuit | 40.8 / 20.4 | 58.5 / 29.2 | 73.4 / 36.7 | 87.1 / 43.6 | 99.9 / 49.9 | 104.4 / 52.2 | 110.8 / 55.4 | 117.2 / 58.6 | 123.6 / 61.8 |
| 32 | 2FO4 | SSPD | 41.8 / 20.9 | 59.7 / 29.8 | 74.8 / 37.4 | 87.4 / 43.7 | 98.6 / 49.3 | 104.1 / 52.0 | 111.4 / 55.7 | 119.8 / 59.9 | 128.2 / 64.1 |
| 32 | 2FO4 | footless (equal UNG) | 10.9 / 5.4 | 21.7 / 10.8 | 32.5 / 16.2 | 43.3 / 21.6 | 54.0 / 27.0 | 64.7 / 32.3 | 75.3 / 37.6 | 85.9 / 43.0 | 96.6 / 48.3 |
| 32 | 2FO4 | kit tree | 11.8 / 5.9 | 23.7 / 11.8 | 35.5 / 17.7 | 47.3 / 23.6 | 59.0 / 29.5 | 47.3 / 23.6 | 35.5 / 17.7 | 23.7 / 11.8 | 11.9 / 5.9 |
| 32 | 2FO4 | 2 x SSPD16 + mux2 | 52.4 / 26.2 | 69.6 / 34.8 | 86.6 / 43.3 | 103.6 / 51.8 | 119.7 / 59.8 | 117.0 / 58.5 | 114.1 / 57.1 | 110.7 / 55.4 | 107.3 / 53.6 |
| 32 | 3FO4 | SSPD | 44.0 / 22.0 | 64.1 / 32.0 | 81.4 / 40.7 | 96.1 / 48.1 | 109.5 / 54.8 | 112.8 / 56.4 | 118.0 / 59.0 | 124.2 / 62.1 | 130.4 / 65.2 |
| 32 | 3FO4 | footless (equal UNG) | 13.2 / 6.6 | 26.2 / 13.1 | 39.3 / 19.6 | 52.4 / 26.2 | 65.4 / 32.7 | 78.3 / 39.2 | 91.2 / 45.6 | 104.2 / 52.1 | 117.1 / 58.5 |
| 32 | 3FO4 | kit tree | 14.0 / 7.0 | 28.0 / 14.0 | 42.0 / 21.0 | 55.9 / 28.0 | 69.9 / 35.0 | 56.0 / 28.0 | 42.0 / 21.0 | 28.0 / 14.0 | 14.0 / 7.0 |
| 32 | 3FO4 | 2 x SSPD16 + mux2 | 54.6 / 27.3 | 74.0 / 37.0 | 93.2 / 46.6 | 112.3 / 56.1 | 130.5 / 65.3 | 125.7 / 62.8 | 120.6 / 60.3 | 115.1 / 57.5 | 109.5 / 54.7 |

![power against Pout(1), typ](acceptance_typ.png)

Saving of SSPD (typ): 1 - P(SSPD) / P(other), at Pout(1) = 0.1 / 0.5 / 0.9:

| width | load | against footless (equal UNG) | against the kit tree | against 2 x SSPD16 + mux2 | against the SSPD, first circuit |
|---|---|---|---|---|---|
| 8 | 2FO4 | -411 % / -136 % / -83 % | -324 % / -94 % / -1232 % | - | - |
| 8 | 3FO4 | -316 % / -103 % / -43 % | -261 % / -75 % / -992 % | - | - |
| 16 | 2FO4 | -256 % / -105 % / -10 % | -230 % / -89 % / -803 % | - | +17 % / -3 % / +28 % |
| 16 | 3FO4 | -203 % / -82 % / +10 % | -188 % / -73 % / -656 % | - | +16 % / -3 % / +27 % |
| 32 | 2FO4 | -284 % / -82 % / -33 % | -253 % / -67 % / -980 % | +20 % / +18 % / -20 % | - |
| 32 | 3FO4 | -235 % / -67 % / -11 % | -214 % / -57 % / -829 % | +19 % / +16 % / -19 % | - |

## Energy per cycle (fJ) and average power (uW), slow (1.08 V, 125 C)

| width | load | device | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 2FO4 | SSPD | 29.0 / 14.5 | 39.2 / 19.6 | 47.9 / 23.9 | 56.1 / 28.0 | 63.5 / 31.8 | 64.2 / 32.1 | 66.1 / 33.1 | 67.9 / 34.0 | 69.7 / 34.9 |
| 8 | 2FO4 | footless (equal UNG) | 5.8 / 2.9 | 11.5 / 5.8 | 17.2 / 8.6 | 22.9 / 11.5 | 28.6 / 14.3 | 34.2 / 17.1 | 39.7 / 19.9 | 45.3 / 22.7 | 50.9 / 25.4 |
| 8 | 2FO4 | kit tree | 7.0 / 3.5 | 14.1 / 7.0 | 21.1 / 10.5 | 28.1 / 14.0 | 35.1 / 17.6 | 28.1 / 14.1 | 21.1 / 10.6 | 14.1 / 7.0 | 7.1 / 3.5 |
| 8 | 3FO4 | SSPD | 31.1 / 15.6 | 43.2 / 21.6 | 53.8 / 26.9 | 63.4 / 31.7 | 71.7 / 35.9 | 71.2 / 35.6 | 71.4 / 35.7 | 71.6 / 35.8 | 71.8 / 35.9 |
| 8 | 3FO4 | footless (equal UNG) | 7.5 / 3.8 | 14.9 / 7.5 | 22.3 / 11.2 | 29.7 / 14.9 | 37.1 / 18.6 | 44.4 / 22.2 | 51.7 / 25.8 | 58.9 / 29.5 | 66.2 / 33.1 |
| 8 | 3FO4 | kit tree | 8.7 / 4.4 | 17.4 / 8.7 | 26.1 / 13.0 | 34.8 / 17.4 | 43.4 / 21.7 | 34.8 / 17.4 | 26.1 / 13.1 | 17.4 / 8.7 | 8.7 / 4.4 |
| 16 | 2FO4 | SSPD | 26.1 / 13.0 | 37.6 / 18.8 | 49.0 / 24.5 | 60.5 / 30.2 | 71.2 / 35.6 | 72.5 / 36.2 | 73.5 / 36.7 | 73.9 / 37.0 | 74.3 / 37.1 |
| 16 | 2FO4 | footless (equal UNG) | 7.2 / 3.6 | 14.2 / 7.1 | 21.3 / 10.7 | 28.4 / 14.2 | 35.4 / 17.7 | 42.4 / 21.2 | 49.3 / 24.7 | 56.2 / 28.1 | 63.2 / 31.6 |
| 16 | 2FO4 | kit tree | 7.7 / 3.8 | 15.3 / 7.6 | 22.9 / 11.4 | 30.5 / 15.2 | 38.1 / 19.0 | 30.5 / 15.3 | 22.9 / 11.5 | 15.3 / 7.6 | 7.7 / 3.8 |
| 16 | 2FO4 | SSPD, first circuit | 30.1 / 15.0 | 40.9 / 20.5 | 50.4 / 25.2 | 58.6 / 29.3 | 65.6 / 32.8 | 66.1 / 33.1 | 67.6 / 33.8 | 69.2 / 34.6 | 70.7 / 35.4 |
| 16 | 3FO4 | SSPD | 27.0 / 13.5 | 40.3 / 20.1 | 53.4 / 26.7 | 66.4 / 33.2 | 78.8 / 39.4 | 79.2 / 39.6 | 78.6 / 39.3 | 77.3 / 38.6 | 76.0 / 38.0 |
| 16 | 3FO4 | footless (equal UNG) | 8.9 / 4.5 | 17.7 / 8.9 | 26.5 / 13.3 | 35.4 / 17.7 | 44.2 / 22.1 | 52.8 / 26.4 | 61.5 / 30.7 | 70.1 / 35.1 | 78.8 / 39.4 |
| 16 | 3FO4 | kit tree | 9.3 / 4.7 | 18.6 / 9.3 | 27.9 / 14.0 | 37.2 / 18.6 | 46.4 / 23.2 | 37.2 / 18.6 | 27.9 / 14.0 | 18.6 / 9.3 | 9.3 / 4.7 |
| 16 | 3FO4 | SSPD, first circuit | 32.4 / 16.2 | 45.5 / 22.8 | 56.8 / 28.4 | 65.4 / 32.7 | 72.6 / 36.3 | 72.1 / 36.0 | 72.2 / 36.1 | 72.4 / 36.2 | 72.6 / 36.3 |
| 32 | 2FO4 | SSPD | 33.2 / 16.6 | 46.7 / 23.3 | 58.2 / 29.1 | 65.0 / 32.5 | 69.5 / 34.7 | 70.6 / 35.3 | 72.2 / 36.1 | 73.6 / 36.8 | 75.0 / 37.5 |
| 32 | 2FO4 | footless (equal UNG) | 8.6 / 4.3 | 17.2 / 8.6 | 25.7 / 12.9 | 34.3 / 17.1 | 42.8 / 21.4 | 51.2 / 25.6 | 59.6 / 29.8 | 68.0 / 34.0 | 76.4 / 38.2 |
| 32 | 2FO4 | kit tree | 9.4 / 4.7 | 18.7 / 9.3 | 28.0 / 14.0 | 37.3 / 18.6 | 46.6 / 23.3 | 37.3 / 18.7 | 28.0 / 14.0 | 18.7 / 9.4 | 9.4 / 4.7 |
| 32 | 2FO4 | 2 x SSPD16 + mux2 | 42.1 / 21.0 | 55.2 / 27.6 | 68.3 / 34.1 | 81.3 / 40.7 | 93.6 / 46.8 | 93.3 / 46.6 | 92.7 / 46.3 | 91.5 / 45.8 | 90.3 / 45.1 |
| 32 | 3FO4 | SSPD | 35.7 / 17.8 | 51.8 / 25.9 | 64.9 / 32.5 | 69.8 / 34.9 | 73.6 / 36.8 | 74.4 / 37.2 | 75.4 / 37.7 | 76.0 / 38.0 | 76.5 / 38.2 |
| 32 | 3FO4 | footless (equal UNG) | 10.3 / 5.1 | 20.5 / 10.2 | 30.7 / 15.3 | 40.9 / 20.4 | 51.1 / 25.5 | 61.0 / 30.5 | 70.9 / 35.5 | 80.8 / 40.4 | 90.7 / 45.4 |
| 32 | 3FO4 | kit tree | 11.0 / 5.5 | 22.0 / 11.0 | 33.0 / 16.5 | 44.0 / 22.0 | 54.9 / 27.5 | 44.0 / 22.0 | 33.0 / 16.5 | 22.1 / 11.0 | 11.1 / 5.5 |
| 32 | 3FO4 | 2 x SSPD16 + mux2 | 43.8 / 21.9 | 58.6 / 29.3 | 73.3 / 36.7 | 88.0 / 44.0 | 102.0 / 51.0 | 100.0 / 50.0 | 97.7 / 48.9 | 94.9 / 47.4 | 92.0 / 46.0 |

![power against Pout(1), slow](acceptance_slow.png)

Saving of SSPD (slow): 1 - P(SSPD) / P(other), at Pout(1) = 0.1 / 0.5 / 0.9:

| width | load | against footless (equal UNG) | against the kit tree | against 2 x SSPD16 + mux2 | against the SSPD, first circuit |
|---|---|---|---|---|---|
| 8 | 2FO4 | -401 % / -122 % / -37 % | -313 % / -81 % / -888 % | - | - |
| 8 | 3FO4 | -315 % / -93 % / -8 % | -258 % / -65 % / -722 % | - | - |
| 16 | 2FO4 | -264 % / -101 % / -18 % | -240 % / -87 % / -869 % | - | +13 % / -8 % / -5 % |
| 16 | 3FO4 | -204 % / -78 % / +4 % | -190 % / -70 % / -713 % | - | +17 % / -9 % / -5 % |
| 32 | 2FO4 | -285 % / -62 % / +2 % | -254 % / -49 % / -699 % | +21 % / +26 % / +17 % | - |
| 32 | 3FO4 | -247 % / -44 % / +16 % | -223 % / -34 % / -592 % | +18 % / +28 % / +17 % | - |

## 16:1 side by side: the new circuit, the first one, the footless mux and the kit tree

CLK->Z at CLK slew 0.0966 ns and 0.0234 pF (2 FO4): the SSPD from its evaluating edge (the new circuit: CLK falling; the first: CLK rising), charlib's arc bench on the extraction; the footless mux's fall is its precharge (CLK falling); the kit tree's is select->Z, chained through the kit Liberty. Energy per cycle (fJ) from the tables above.

| figure | SSPD | SSPD, first circuit | footless (equal UNG) | kit tree |
|---|---|---|---|---|
| CLK->Z rise / fall ps, typ | 359 / 432 | 465 / 555 | 268 / 282 | 514 / 556 |
| CLK->Z rise / fall ps, slow | 551 / 647 | 723 / 870 | 446 / 433 | 781 / 844 |
| energy fJ, Pout(1) 0.1 / 0.5 / 0.9, 2FO4, typ | 32.0 / 91.3 / 87.7 | 38.6 / 89.0 / 121.4 | 9.0 / 44.6 / 79.5 | 9.7 / 48.3 / 9.7 |
| energy fJ, Pout(1) 0.1 / 0.5 / 0.9, 3FO4, typ | 34.2 / 102.4 / 89.9 | 40.8 / 99.9 / 123.6 | 11.3 / 56.1 / 100.3 | 11.9 / 59.2 / 11.9 |
| energy fJ, Pout(1) 0.1 / 0.5 / 0.9, 2FO4, slow | 26.1 / 71.2 / 74.3 | 30.1 / 65.6 / 70.7 | 7.2 / 35.4 / 63.2 | 7.7 / 38.1 / 7.7 |
| energy fJ, Pout(1) 0.1 / 0.5 / 0.9, 3FO4, slow | 27.0 / 78.8 / 76.0 | 32.4 / 72.6 / 72.6 | 8.9 / 44.2 / 78.8 | 9.3 / 46.4 / 9.3 |
| area um2 (x the kit tree) | 121.6 (0.64) | 116.1 (0.61) | 68.9 (0.36) | 190.5 (1.00) |

## Hold against the kit flip-flop (worst state)

S0 and D0 of the falling-edge SSPD muxes, changing after the flop's rising edge (the edge that ends the mux's evaluate phase), after each evaluation state (held0, fell: a late 1; held1, rose: a late 0), CLK slew 0.0966 ns, the fastest data slew, 0.0234 pF on Z (`cidra/study/hold.py`). Target: the worst hold at least 50 ps below the minimum CLK->Q of sg13g2_dfrbpq_1 (its Liberty, fastest clock and lightest load), so that kit flip-flops on the same clock drive S and D with no hold repair. A value marked <= passed even at the earliest change tried (half a phase before the edge).

| cell | corner | held0 D0 / S0 ps | fell D0 / S0 ps | held1 D0 / S0 ps | rose D0 / S0 ps | worst ps | sg13g2_dfrbpq_1 min CLK->Q ps | margin ps | met |
|---|---|---|---|---|---|---|---|---|---|
| cidra_sspd_mux16_x1 | typ | -189 / -183 | <= -790 / <= -790 | <= -790 / <= -790 | <= -790 / <= -790 | -183 (held0 S0) | 154 | 337 | yes |
| cidra_sspd_mux16_x1 | slow | -263 / -257 | <= -1382 / <= -1382 | <= -1382 / <= -1382 | <= -1382 / <= -1382 | -257 (held0 S0) | 241 | 498 | yes |
| cidra_sspd_mux16_x2 | typ | -205 / -170 | <= -790 / <= -790 | <= -790 / <= -790 | <= -790 / <= -790 | -170 (held0 S0) | 154 | 324 | yes |
| cidra_sspd_mux16_x2 | slow | -290 / -285 | <= -1382 / <= -1382 | <= -1382 / <= -1382 | <= -1382 / <= -1382 | -285 (held0 S0) | 241 | 526 | yes |

## 32:1: the split bitline against 2 x SSPD16 + mux2

CLK->Z delay (ps, from each mux's evaluating edge) from the Liberty files at CLK slew 0.0966 ns and 0.0234 pF (2 FO4): the split cidra_sspd_mux32_x1, against cidra_sspd_mux16_x1 loaded by a kit sg13g2_mux2_1 (A0) plus that mux2's A0->X arc at the same load, with the 16:1 output transition as its input slew. Energy per cycle (fJ, simulated above, 2 FO4) at Pout(1) = 0.1 / 0.5 / 0.9.

| corner | split rise / fall | pair rise / fall (16:1 + mux2) | split energy | pair energy |
|---|---|---|---|---|
| typ | 545 / 648 | 462 / 560 (278 + 183 / 366 + 194) | 42 / 99 / 128 | 52 / 120 / 107 |
| slow | 853 / 1012 | 711 / 850 (420 + 291 / 543 + 306) | 33 / 69 / 75 | 42 / 94 / 90 |

## Dynamic-node toggles (typ, 2 sg13g2_inv_1 on Z)

Every one-hot select once (row k in cycle k) with data word 0b01100101110010101011001110001101 (bit k read in cycle k; an n-input mux reads its low n bits), after a warm-up cycle reading a 0. By hand, as the lecture's NOR4 example: the footless dynamic node discharges in every evaluate whose output is 1 and is precharged after it, so it crosses VDD/2 twice per 1 read (activity = P(out = 1)); the SSPD's DYN1 moves only when the output changes (activity = P(change)). Its pulse generator fires only in a cycle that follows a 1 (DYN1 low at the evaluating edge).

| width | device | node | vectors with Z = 1 | Z changes | expected node crossings | simulated node crossings | pull-up pulses expected / simulated |
|---|---|---|---|---|---|---|---|
| 8 | SSPD | DYN1 | 4 | 5 | 5 | 5 | 3 / 3 |
| 8 | footless (equal UNG) | DYN | 4 | 5 | 8 | 8 | - |
| 16 | SSPD | DYN1 | 9 | 9 | 9 | 9 | 8 / 8 |
| 16 | footless (equal UNG) | DYN | 9 | 9 | 18 | 18 | - |
| 32 | SSPD | DYN1 | 17 | 20 | 20 | 20 | 17 / 17 |
| 32 | footless (equal UNG) | DYN | 17 | 20 | 34 | 34 | - |

Wall time: 2549 s on 4 cores.
