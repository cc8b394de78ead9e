# Hand-written schematics

One file per cell, written by hand (never extracted from a layout), with X-cards
for the kit devices (`sg13_lv_nmos`, `sg13_lv_pmos`, `dantenna`) so that ngspice
runs them as they are. Each file's header says what every transistor does.
Sizes of the dynamic cells are `{name}` placeholders (micrometres) filled from the
sizing table `lib/sizing.json` by `cidra/schematic.py`; `.include` lines pull in
shared subcircuits (`cidra_rfleg.sp`, `cidra_cpg.sp`).

## Dynamic read muxes: circuits

* **Leg** (`cidra_rfleg`): S<i> on top of D<i>, two NMOS in series from the dynamic
  node to VSS. Z is the selected D, not inverted.
* **Footless domino** (`cidra_dmux8/16/32`): precharge PMOS on CLK, no foot, keeper PMOS
  on Z with keeper ratio K = (W/L)keeper / (W/L)leg transistor (seed: 0.15/0.375 against
  0.74/0.13, K = 7 %, the paper's good-noise reference), static output inverter.
* **SSPD** (`cidra_sspd_mux8/16_x1/x2`): legs on DYN2; isolation NMOS M4 (gate CLKd)
  between DYN2 and DYN1; minimum NMOS keeper MN2 on DYN2 (drain VDD, gate DYN1); pull-up
  PMOS M1 on DYN1 driven by the pulse PUb; keeper PMOS M2 (gate Z) forming a half latch
  with the output inverter; the conditional pulse generator `cidra_cpg` inside.
* **Split-bitline SSPD** (`cidra_sspd_mux32_x1/x2`): the local bitline split in two
  16-leg halves, DYN2A (S0-S15) and DYN2B (S16-S31), each behind its own isolation
  NMOS (XM4A, XM4B, both gated by CLKd) and with its own minimum keeper (XMN2A,
  XMN2B), merged at the one DYN1 with its M1, M2, inverter and CPG. Why this split:
  the paper's 32-bit SSPD mux beats its conventional one "due to the split bitline",
  and this is the split its isolation transistor makes possible at no cost: each
  dynamic node sees 16 legs' drain capacitance and leakage, not 32, while the output
  stage and the pulse generator are shared (one CPG, not two plus a mux2). In the
  layout DYN2B reaches its half on a Metal2 jumper below the pin rows (declared OBS).
* **CPG** (`cidra_cpg`): CLK -> c1 -> CLKd (two inverters); a transmission gate, open
  while CLK is low, copies DYN1 onto a latch node L; CLKi = NOR(c1, L); PUb =
  NAND(CLK, CLKi). So PUb is low from just after the rising edge until CLK falls, and
  only when DYN1 was low at the edge; while DYN1 stays high there is no pulse. The
  latch matters: without it the pulse stopped as soon as DYN1 rose, before the wide
  DYN2 was charged through M4, and DYN1 fell back by charge sharing (seen in
  simulation of the first version).

## Timing contract

| | SSPD mux | footless mux |
|---|---|---|
| S<i>, D<i> may change | while CLK is low, at least the setup time before CLK rises; selects one-hot, break-before-make (no two rows selected at once) | D: while CLK is low; S: a clocked word line, low whenever CLK is low, rising after CLK rises |
| hold | until CLK has fallen (M4 opens on CLKd falling) | S and D until CLK falls |
| CLK high (evaluate) | M4 joins DYN2 to DYN1; if DYN1 was low, M1 pulls DYN1 (and DYN2 to VDD - Vtn) up unless the selected leg conducts | the selected leg discharges DYN if its D is 1 |
| Z | the selected D, valid a CLK->Z delay after CLK rises, held through CLK low; changes only when the selected D changes (static-like) | the selected D during evaluate, 0 during precharge (CLK low) |
| DYN1 / DYN | toggles only when Z changes | precharged every cycle: falls and rises once per cycle with D = 1 |
