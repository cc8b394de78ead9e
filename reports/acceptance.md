# Acceptance study: power against Pout(1), and dynamic-node toggles

Made by `make report` (`python -m cidra.study.acceptance`); every number from ngspice on a Magic extraction (CIDRA) or the kit's SPICE netlist (tree). Definitions: `cidra/study/acceptance.py`.

* clock 500 MHz, 20 measured cycles after a warm-up, row 0 read throughout, D0 carrying the output sequence (changing while CLK is low), other rows 0;
* sequences: exactly 20 Pout(1) ones and 20 alpha cyclic output changes, alpha = 2 min(Pout(1), 1 - Pout(1)) (isolated ones below 0.5, isolated zeros above);
* 1 FO4 = 4 sg13g2_inv_1 inputs: 2 FO4 = 8 and 3 FO4 = 12 kit inverter instances on Z, on their own supply (their energy is excluded);
* counted: the cell's VDD (pulse generator inside the SSPD cell, the load's charge) and the energy the CLK source delivers into the CLK pin; excluded: the D/S input drivers (also the footless word line's driver) and the loads' own supply;
* devices: the x1 SSPD muxes as committed; the footless muxes re-sized by the sizing loop to the UNG their SSPD counterpart reached (`lib/sizing.json`, `equal_ung`); the kit tree (16:1 = 5 x sg13g2_mux4_1, 8:1 = 2 x sg13g2_mux4_1 + sg13g2_mux2_1), selects static.

| width | SSPD keeper ratio / UNG | footless (equal UNG) keeper ratio / UNG |
|---|---|---|
| 8 | 1.0 % / 0.516 V | 17.0 % / 0.514 V |
| 16 | 1.0 % / 0.483 V | 24.7 % / 0.482 V |

## Energy per cycle (fJ) and average power (uW), typ (1.2 V, 25 C)

| width | load | device | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 2FO4 | SSPD | 38.0 / 19.0 | 53.2 / 26.6 | 65.6 / 32.8 | 76.5 / 38.3 | 86.5 / 43.3 | 93.3 / 46.7 | 102.1 / 51.1 | 110.9 / 55.4 | 119.6 / 59.8 |
| 8 | 2FO4 | footless (equal UNG) | 7.4 / 3.7 | 14.7 / 7.4 | 22.1 / 11.0 | 29.4 / 14.7 | 36.7 / 18.3 | 43.8 / 21.9 | 51.0 / 25.5 | 58.1 / 29.1 | 65.3 / 32.6 |
| 8 | 2FO4 | kit tree | 9.0 / 4.5 | 17.9 / 8.9 | 26.8 / 13.4 | 35.8 / 17.9 | 44.7 / 22.4 | 35.8 / 17.9 | 26.9 / 13.4 | 17.9 / 9.0 | 9.0 / 4.5 |
| 8 | 3FO4 | SSPD | 40.2 / 20.1 | 57.6 / 28.8 | 72.2 / 36.1 | 85.3 / 42.6 | 97.4 / 48.7 | 102.0 / 51.0 | 108.7 / 54.3 | 115.2 / 57.6 | 121.8 / 60.9 |
| 8 | 3FO4 | footless (equal UNG) | 9.7 / 4.8 | 19.2 / 9.6 | 28.8 / 14.4 | 38.3 / 19.2 | 47.9 / 23.9 | 57.3 / 28.6 | 66.7 / 33.3 | 76.1 / 38.0 | 85.5 / 42.7 |
| 8 | 3FO4 | kit tree | 11.1 / 5.6 | 22.2 / 11.1 | 33.4 / 16.7 | 44.5 / 22.2 | 55.6 / 27.8 | 44.5 / 22.2 | 33.4 / 16.7 | 22.3 / 11.1 | 11.2 / 5.6 |
| 16 | 2FO4 | SSPD | 38.6 / 19.3 | 54.1 / 27.0 | 66.9 / 33.4 | 78.4 / 39.2 | 89.0 / 44.5 | 95.7 / 47.8 | 104.3 / 52.2 | 112.9 / 56.4 | 121.4 / 60.7 |
| 16 | 2FO4 | footless (equal UNG) | 8.7 / 4.3 | 17.2 / 8.6 | 25.8 / 12.9 | 34.4 / 17.2 | 42.9 / 21.5 | 51.3 / 25.7 | 59.7 / 29.9 | 68.1 / 34.1 | 76.5 / 38.3 |
| 16 | 2FO4 | kit tree | 9.7 / 4.9 | 19.4 / 9.7 | 29.0 / 14.5 | 38.7 / 19.3 | 48.3 / 24.2 | 38.7 / 19.4 | 29.1 / 14.5 | 19.4 / 9.7 | 9.7 / 4.9 |
| 16 | 3FO4 | SSPD | 40.8 / 20.4 | 58.5 / 29.2 | 73.4 / 36.7 | 87.1 / 43.6 | 99.9 / 49.9 | 104.4 / 52.2 | 110.8 / 55.4 | 117.2 / 58.6 | 123.6 / 61.8 |
| 16 | 3FO4 | footless (equal UNG) | 10.9 / 5.5 | 21.8 / 10.9 | 32.6 / 16.3 | 43.4 / 21.7 | 54.3 / 27.1 | 64.9 / 32.5 | 75.6 / 37.8 | 86.3 / 43.1 | 97.0 / 48.5 |
| 16 | 3FO4 | kit tree | 11.9 / 5.9 | 23.7 / 11.9 | 35.6 / 17.8 | 47.4 / 23.7 | 59.2 / 29.6 | 47.4 / 23.7 | 35.6 / 17.8 | 23.7 / 11.9 | 11.9 / 5.9 |

![power against Pout(1), typ](acceptance_typ.png)

Saving of SSPD (typ): 1 - P(SSPD) / P(other), at Pout(1) = 0.1 / 0.5 / 0.9:

| width | load | against footless (equal UNG) | against the kit tree |
|---|---|---|---|
| 8 | 2FO4 | -411 % / -136 % / -83 % | -324 % / -94 % / -1232 % |
| 8 | 3FO4 | -315 % / -103 % / -43 % | -261 % / -75 % / -992 % |
| 16 | 2FO4 | -345 % / -107 % / -59 % | -298 % / -84 % / -1150 % |
| 16 | 3FO4 | -273 % / -84 % / -27 % | -243 % / -69 % / -940 % |

## Energy per cycle (fJ) and average power (uW), slow (1.08 V, 125 C)

| width | load | device | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 2FO4 | SSPD | 29.0 / 14.5 | 39.2 / 19.6 | 47.9 / 23.9 | 56.1 / 28.0 | 63.5 / 31.8 | 64.2 / 32.1 | 66.1 / 33.1 | 67.9 / 34.0 | 69.7 / 34.9 |
| 8 | 2FO4 | footless (equal UNG) | 5.8 / 2.9 | 11.5 / 5.8 | 17.2 / 8.6 | 22.9 / 11.5 | 28.6 / 14.3 | 34.2 / 17.1 | 39.7 / 19.9 | 45.3 / 22.7 | 50.9 / 25.4 |
| 8 | 2FO4 | kit tree | 7.0 / 3.5 | 14.1 / 7.0 | 21.1 / 10.5 | 28.1 / 14.0 | 35.1 / 17.6 | 28.1 / 14.1 | 21.1 / 10.6 | 14.1 / 7.0 | 7.1 / 3.5 |
| 8 | 3FO4 | SSPD | 31.1 / 15.6 | 43.2 / 21.6 | 53.8 / 26.9 | 63.4 / 31.7 | 71.7 / 35.9 | 71.2 / 35.6 | 71.4 / 35.7 | 71.6 / 35.8 | 71.8 / 35.9 |
| 8 | 3FO4 | footless (equal UNG) | 7.5 / 3.8 | 14.9 / 7.5 | 22.3 / 11.2 | 29.7 / 14.9 | 37.2 / 18.6 | 44.4 / 22.2 | 51.7 / 25.8 | 58.9 / 29.5 | 66.2 / 33.1 |
| 8 | 3FO4 | kit tree | 8.7 / 4.4 | 17.4 / 8.7 | 26.1 / 13.0 | 34.8 / 17.4 | 43.4 / 21.7 | 34.8 / 17.4 | 26.1 / 13.1 | 17.4 / 8.7 | 8.7 / 4.4 |
| 16 | 2FO4 | SSPD | 30.1 / 15.0 | 40.9 / 20.5 | 50.4 / 25.2 | 58.6 / 29.3 | 65.6 / 32.8 | 66.1 / 33.1 | 67.6 / 33.8 | 69.2 / 34.6 | 70.7 / 35.4 |
| 16 | 2FO4 | footless (equal UNG) | 6.8 / 3.4 | 13.6 / 6.8 | 20.4 / 10.2 | 27.2 / 13.6 | 33.9 / 17.0 | 40.6 / 20.3 | 47.2 / 23.6 | 53.8 / 26.9 | 60.4 / 30.2 |
| 16 | 2FO4 | kit tree | 7.7 / 3.8 | 15.3 / 7.6 | 22.9 / 11.4 | 30.5 / 15.2 | 38.1 / 19.0 | 30.5 / 15.3 | 22.9 / 11.5 | 15.3 / 7.6 | 7.7 / 3.8 |
| 16 | 3FO4 | SSPD | 32.4 / 16.2 | 45.5 / 22.8 | 56.8 / 28.4 | 65.4 / 32.7 | 72.6 / 36.3 | 72.1 / 36.0 | 72.2 / 36.1 | 72.4 / 36.2 | 72.6 / 36.3 |
| 16 | 3FO4 | footless (equal UNG) | 8.6 / 4.3 | 17.1 / 8.5 | 25.6 / 12.8 | 34.0 / 17.0 | 42.5 / 21.3 | 50.8 / 25.4 | 59.2 / 29.6 | 67.5 / 33.7 | 75.8 / 37.9 |
| 16 | 3FO4 | kit tree | 9.3 / 4.7 | 18.6 / 9.3 | 27.9 / 14.0 | 37.2 / 18.6 | 46.4 / 23.2 | 37.2 / 18.6 | 27.9 / 14.0 | 18.6 / 9.3 | 9.3 / 4.7 |

![power against Pout(1), slow](acceptance_slow.png)

Saving of SSPD (slow): 1 - P(SSPD) / P(other), at Pout(1) = 0.1 / 0.5 / 0.9:

| width | load | against footless (equal UNG) | against the kit tree |
|---|---|---|---|
| 8 | 2FO4 | -400 % / -122 % / -37 % | -313 % / -81 % / -888 % |
| 8 | 3FO4 | -315 % / -93 % / -8 % | -258 % / -65 % / -722 % |
| 16 | 2FO4 | -339 % / -93 % / -17 % | -293 % / -72 % / -823 % |
| 16 | 3FO4 | -279 % / -71 % / +4 % | -248 % / -56 % / -677 % |

## Dynamic-node toggles (typ, 2 sg13g2_inv_1 on Z)

Every one-hot select once (row k in cycle k) with data word 0b1011001110001101 (bit k read in cycle k; the 8-input muxes read its low 8 bits), after a warm-up cycle reading a 0. By hand, as the lecture's NOR4 example: the footless dynamic node discharges in every evaluate whose output is 1 and is precharged after it, so it crosses VDD/2 twice per 1 read (activity = P(out = 1)); the SSPD's DYN1 moves only when the output changes (activity = P(change)). Its pulse generator fires only in a cycle that follows a 1 (DYN1 low at the edge).

| width | device | node | vectors with Z = 1 | Z changes | expected node crossings | simulated node crossings | pull-up pulses expected / simulated |
|---|---|---|---|---|---|---|---|
| 8 | SSPD | DYN1 | 4 | 5 | 5 | 5 | 3 / 3 |
| 8 | footless (equal UNG) | DYN | 4 | 5 | 8 | 8 | - |
| 16 | SSPD | DYN1 | 9 | 9 | 9 | 9 | 8 / 8 |
| 16 | footless (equal UNG) | DYN | 9 | 9 | 18 | 18 | - |

Wall time: 420 s on 8 cores.
