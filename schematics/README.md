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
  with the output inverter; the conditional pulse generator inside (`cidra_cpg_phase` in
  the rising-edge 8:1; the falling-edge 16:1 has the self-timed `cidra_cpg` and a keeper
  NMOS stack K1/K2 on DYN1, see its schematic header).
* **Split-bitline SSPD** (`cidra_sspd_mux32_x1/x2`): the local bitline split in two
  16-leg halves, DYN2A (S0-S15) and DYN2B (S16-S31), each behind its own isolation
  NMOS (XM4A, XM4B, both gated by CLKd) and with its own minimum keeper (XMN2A,
  XMN2B), merged at the one DYN1 with its M1, M2, inverter and CPG. Why this split:
  the paper's 32-bit SSPD mux beats its conventional one "due to the split bitline",
  and this is the split its isolation transistor makes possible at no cost: each
  dynamic node sees 16 legs' drain capacitance and leakage, not 32, while the output
  stage and the pulse generator are shared (one CPG, not two plus a mux2). In the
  layout DYN2B reaches its half on a Metal2 jumper below the pin rows (declared OBS).
* **CPG** of the rising-edge SSPD muxes (`cidra_cpg_phase`, 8:1 and 32:1; the 16:1 muxes'
  self-timed `cidra_cpg` is in its schematic's header and under the timing contract
  below): CLK -> c1 -> CLKd (two inverters); a transmission gate, open
  while CLK is low, copies DYN1 onto a latch node L; CLKi = NOR(c1, L); PUb =
  NAND(CLK, CLKi). So PUb is low from just after the rising edge until CLK falls, and
  only when DYN1 was low at the edge; while DYN1 stays high there is no pulse. The
  latch matters: without it the pulse stopped as soon as DYN1 rose, before the wide
  DYN2 was charged through M4, and DYN1 fell back by charge sharing (seen in
  simulation of the first version).
* **Self-timed CPG** (`cidra_cpg`, in the 16:1 muxes): CLKd = NOT CLK; the transmission
  gate copies DYN1 onto L while CLK is high; CLKi = NOR(CLK, L); a long-channel inverter
  (the timer) makes TMR = NOT CLKi late; PUb = NOT(CLKi AND (TMR OR DYN1)). Why each
  part (schematic studies of the 16:1, typ, 2 FO4, while choosing it):
  * evaluating while CLK is low, on the edge after the one the flip-flops launch on, is
    what removes the hold repair: every variant evaluating on the flops' own edge held
    S/D for at least about 0.23 ns, more than the kit flop's 154 ps minimum CLK->Q;
  * M4 stays on for the whole CLK-low phase (CLKd from one inverter): a rising S&D is
    caught at once, and the hold past CLK rising is one inverter delay;
  * a pull-up pulse that ends by the timer alone failed: with M4 still on, DYN2 (not
    yet charged to VDD - Vtn) pulled the freshly raised DYN1 back down (DYN1 crossed
    VDD/2 upwards, then downwards about 130 ps after the pulse ended, and Z never fell,
    with a 230 ps pulse). The OAI keeps the pulse on once DYN1 has risen (the output is
    falling, there is no leg to fight), until CLK rises;
  * against a held 1 the leg keeps DYN1 below the sense gate's threshold, so the fight
    between M1 and the leg lasts only the timer (about 0.3 ns) instead of the whole
    phase: that fight was about 85 of the 121 fJ a held 1 cost the first circuit;
  * a cycle after a 0 (DYN1 high, L high) toggles only CLK, CLKd and M4's gate: CLKi,
    the timer and PUb stay still;
  * XK1/XK2 hold DYN1 low while Z = 1 (the first circuit left it floating while M4 was
    open), off during the pulse so M1 does not fight them; MN2 is long-channel so that
    a leg turning on while CLK is high (the 0 -> 1 set-up) draws little through it.

## Timing contract

Each SSPD mux evaluates on one CLK edge, named by `eval_edge` in the cell list
(`cidra/cells/__init__.py`): the 16:1 muxes (`cidra_sspd_mux16_x1/_x2`, with the
self-timed `cidra_cpg`) evaluate while CLK is low, from the falling edge; the 8:1 and
32:1 SSPD muxes (with `cidra_cpg_phase`) and the footless muxes on the rising edge. The
benches drive a falling-edge cell's CLK with their clock inverted, and the views name
its arcs by the pin's own edges (`cidra/flow/edge.py`).

| | SSPD mux, rising edge (8:1, 32:1) | SSPD mux, falling edge (16:1) | footless mux |
|---|---|---|---|
| S<i>, D<i> may change | while CLK is low, at least the setup time before CLK rises; selects one-hot, break-before-make (no two rows selected at once) | while CLK is high: after the hold past CLK rising, at least the setup time before CLK falls (Liberty `setup_falling`, rise and fall constraints); selects one-hot, break-before-make | D: while CLK is low; S: a clocked word line, low whenever CLK is low, rising after CLK rises |
| hold | until CLK has fallen (M4 opens on CLKd falling) | until CLK has risen: M4 opens one inverter delay after CLK rises (`hold_rising`, rise and fall constraints, measured after the rising edge); and data falling just after CLK falls, as the evaluation begins (`hold_falling`, fall constraint) | S and D until CLK falls |
| evaluate | CLK high: M4 joins DYN2 to DYN1; if DYN1 was low, M1 pulls DYN1 (and DYN2 to VDD - Vtn) up unless the selected leg conducts | CLK low: CLKd = NOT CLK turns M4 on; if DYN1 was high (Z = 0) the selected leg discharges it; if DYN1 was low (Z = 1) the CPG pulses PUb low for its timer, so M1 pulls DYN1 up unless the selected leg conducts, and holds the pulse until CLK rises once DYN1 has risen | the selected leg discharges DYN if its D is 1 |
| while evaluating | transparent both ways: a late rising S&D discharges DYN1; with Z = 1 the pulse lasts until CLK falls, so a late falling S&D lets DYN1 rise | open one way: a selected leg that starts conducting (S&D rising) discharges DYN1 and Z rises; a leg that stops conducting after the pulse has ended leaves Z at 1, one that stops during the pulse lets Z fall, so a 1 -> 0 change while CLK is low leaves Z unknown (the Verilog model makes it x) | - |
| Z | the selected D, valid a CLK->Z delay after CLK rises, held through CLK low; changes only when the selected D changes (static-like) | the selected D, valid a CLK->Z delay after CLK falls (`falling_edge` arc, cell_rise and cell_fall), held through CLK high by the DYN1/Z latch (M2, K1/K2) | the selected D during evaluate, 0 during precharge (CLK low) |
| min_pulse_width | high: the evaluation; low: the other phase | low (`fall_constraint`): the evaluation; high (`rise_constraint`): the other phase | high: the evaluation; low: the precharge |
| DYN1 / DYN | toggles only when Z changes | toggles only when Z changes | precharged every cycle: falls and rises once per cycle with D = 1 |
| fed from kit flip-flops on CLK rising | S/D change a clock-to-Q after the evaluating edge, inside the hold: delay cells needed (hold repair) | S/D change a clock-to-Q after CLK rises, past `hold_rising`, half a cycle before the evaluation: no hold repair | S must be a clocked word line |

The falling-edge CPG (`cidra_cpg`) as a cell: CLKd = NOT CLK (combinational, negative
unate); its latch L follows DYN1 while CLK is high and holds it while CLK is low;
CLKi = NOT CLK AND NOT L; TMR = NOT CLKi after the timer's delay; PUb = NOT(CLKi AND
(TMR OR DYN1)). Its Liberty: CLKi rises and PUb falls on CLK falling (`falling_edge`
arcs, measured with DYN1 low at the edge), both return on CLK rising (`rising_edge`
arcs); with DYN1 held low the pulse ends by itself, the timer's delay after CLKi rises
(in the Verilog model a delay, `TIMER`).
