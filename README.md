# CIDRA

A standard-cell library for the IHP SG13G2 open kit, drawn by Python (gdstk) from a
rule table read from the kit itself, for register-file read ports built from
static-switching pulse domino (SSPD) multiplexers: the rule table, the row template,
the row cells, the dynamic read muxes (8, 16 and 32 inputs, the 32-input ones on a
split local bitline), their characterised views (Liberty at all six kit corners,
Verilog, LEF, datasheets), the sizing loop with a Monte Carlo option, the acceptance
study, and strict sign-off.

## Two commands

On a chip machine, with:

* `PDK_ROOT`: the folder holding the kit `ihp-sg13g2`;
* `PYTHON_EXE`: the kit tools' Python, with the `klayout` and `docopt` modules;
* `FLOW_HOME`: OpenROAD-flow-scripts' `flow/` folder, with the `ihp-sg13g2` platform;
* on `PATH`: `magic`, `ngspice`, `iverilog`/`vvp`, `sta` (OpenSTA), `yosys`, `openroad`,
  `make`; `python3` (3.11) with `venv`, and PyPI reachable (`requirements.txt`, pinned).

`python3 cidra/prereq.py` checks all of them and names each one missing; `make`,
`make test` and `.ci/run` run it first (`.ci/run` also installs `make`, `git` and
`python3-venv` with apt-get when they are missing). Then:

    make         # venv from PyPI; every cell, view and datasheet; DRC (the abutment benches)
                 # + LVS; pin access, XOR (12 minutes on 2 cores, 5.6 on 6; on a clean clone it
                 # leaves every committed file as it is); fails when any check fails
    make test    # the tests (pytest, on all cores), planted faults included

`.ci/run` runs `make test` (about 32 minutes on 2 cores). Everything is written to `build/` (git-ignored) except the
committed views in `lib/` and the short reports in `reports/`.

Longer jobs, each on every core:

    make size    # the sizing loop on every mux (about 4.5 minutes on 8 cores): lib/sizing.json
    make report  # the acceptance study: power against Pout(1), toggle counts (7 minutes)
    make lib     # characterise every cell at typ and slow (43 minutes on 6 cores; the
                 # wall times of the last run: reports/characterization.md)
    make corners # the kit's four other corners: Liberty, OpenSTA check, reports/corners.md
                 # (90 minutes on 6 cores, about 20 a corner on 8 idle cores)
    make mc      # Monte Carlo of the 16-input SSPD and footless muxes: reports/mc.md
    make block   # the read-port block with CIDRA and with kit muxes: DRC, LVS, timing at the
                 # corners of block/spec.json, reports/block.md
    make bench   # the same characterisation into build/bench: wall time, simulations/s
    make release # refused while reports/not_met.md lists a row; else make, and the views,
                 # reports and GDS in build/release/cidra-<commit>.tar.gz

`make` does not re-simulate the Liberty: it rebuilds it from the committed measurements
(`lib/char/*.json`), which `make lib` writes. After `make size`, run `make lib`.

## Using CIDRA in a design (ORFS on ihp-sg13g2)

`make` writes the GDS to `build/gds/cidra.gds` (GDS is never committed); the other views
are in `lib/`. In the design's `config.mk` (as `block/config.mk` does):

    export ADDITIONAL_LEFS      = $(CIDRA)/lib/cidra.lef
    export ADDITIONAL_GDS       = $(CIDRA)/build/gds/cidra.gds
    export ADDITIONAL_TYP_LIBS  = $(CIDRA)/lib/cidra_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS = $(CIDRA)/lib/cidra_slow_1p08V_125C.lib
    export ADDITIONAL_FAST_LIBS = $(CIDRA)/lib/cidra_fast_1p32V_m40C.lib

(`ADDITIONAL_LIBS` is silently ignored on this platform.) Then:

* **Instantiate by hand**: every CIDRA cell but `cidra_tiehilo` is `dont_use`. Keep the instances with
  `set_dont_touch` after `global_connect` (`PRE_FLOORPLAN_TCL`) and lift it on the SSPD
  muxes before CTS so the clock tree reaches CLK (`PRE_CTS_TCL`): `block/pre_floorplan.tcl`,
  `block/pre_cts.tcl`.
* **Taps**: logic cells are tapless. Replace the platform's tap step with
  `block/tapcell.tcl` (`TAPCELL_TCL`, with `CIDRA_TAP_PITCH` set as in `block/config.mk`;
  it sources `block/tapcheck.tcl`: keep the two together); it reads the split muxes' own tie positions from their LEF (`PROPERTY CIDRA_TIES`) and
  stops the flow if a row is left with a gap over the pitch.
* **Decaps and fill**: place the decaps each mux's datasheet asks for (its Sizing section)
  in the netlist, before routing; keep `FILL_CELLS` to the kit's fill cells.
* **Hold**: the rising-edge SSPD muxes' (8:1, 32:1) D and S inputs must hold for a
  while after CLK rises (`hold_rising` in the Liberty). From kit flip-flops on the same
  clock edge that is violated, and ORFS repairs it with delay cells (the count:
  `reports/block.md`; it is in `reports/not_met.md`). The 16:1 SSPD muxes evaluate while
  CLK is low (`eval_edge` in `cidra/cells/__init__.py`; contract in
  `schematics/README.md`): flip-flops on CLK rising change S and D half a cycle before
  the evaluation, past the hold (`hold_rising`, until M4 opens after CLK rises), with no
  repair; Z changes after CLK falls, so the path to a flop on CLK rising has half a cycle.
* **LVS**: `lib/cidra.cdl` beside the kit CDL as `write_cdl -masters`, with the CIDRA
  instances flattened in the LVS copy of the GDS so the tapless cells' bulks meet the
  taps (`block/run_lvs.py`). **Simulation**: `lib/cidra.v` (`iverilog -gspecify` for the
  Liberty delays).

## Cells

| cell | sites | what it is |
|---|---|---|
| cidra_tap | 3 | NWell tie + substrate tie (rail strips and a tall contact column in each); LEF `CORE WELLTAP` |
| cidra_tapfill_2, _4 | 2, 4 | tap-fillers: spacers whose rail strips tie both wells (no GatPoly, unlike the kit's fill cells); `CORE SPACER` |
| cidra_decap_4, _8, _16 | 4, 8, 16 | MOS decaps: NMOS gates on VDD, PMOS gates on VSS, long channel; `CORE SPACER` |
| cidra_tiehilo | 4 | tie-high (HI) and tie-low (LO) in one cell, no gate on a rail |
| cidra_antenna | 3 | antenna diode on the kit's `dantenna` (N+ to substrate), pin A; `CORE ANTENNACELL` |
| cidra_spare | 8 | spare inverter, NAND2 and NOR2; INV and NOR2 inputs tied to VSS, NAND2 inputs to VDD, by Metal1 straps an ECO cuts |
| cidra_dmux8, _16, _32 | 28, 38, 71 | conventional footless domino read muxes (reference), keepers sized by the loop |
| cidra_cpg | 22 | conditional pulse generator of the 16:1 SSPD muxes: PUb pulses low for a timer (long-channel inverter) after CLK falls, only if DYN1 was low (CLK, DYN1 in; CLKd, CLKi, PUb out; each output with a via-high tab) |
| cidra_sspd_mux8_x1/_x2 | 49, 50 | SSPD 8:1 read muxes: phase CPG, M1 (one or two fingers), keeper M2, isolation M4, DYN2 keeper MN2, output inverter (1 or 2 fingers), legs |
| cidra_sspd_mux16_x1/_x2 | 67, 68 | SSPD 16:1 read muxes: timed CPG (cidra_cpg), M1, keeper M2 over the NMOS keeper stack K1/K2 (a latch with the inverter), isolation M4, long-channel DYN2 keeper MN2, output inverter (1 or 2 fingers), legs |
| cidra_sspd_mux32_x1/_x2 | 106, 107 | SSPD 32:1 on a split local bitline: two 16-leg halves (DYN2A, DYN2B), each with its own isolation M4 and keeper MN2, merged at one DYN1 (one CPG, M1, M2, inverter); DYN2B reaches the far half on a Metal2 jumper below the pin rows (LEF OBS). Wider than a tap gap, so self-tapped: a tap's ties at both ends and between the halves |

Logic cells are tapless: place a `cidra_tap` at least every `tap_pitch` (39.84 um,
from LU.a/LU.b) along each row. The two split 32-input SSPD muxes are the exception:
at 51 um they cannot sit between two taps, so they carry a tap's ties inside (tie
centres at most 32 um apart); place them first and tap the stretches beside them
(`block/tapcell.tcl` does, reading the tie centres from the LEF: `PROPERTY CIDRA_TIES`).

Every CIDRA cell abuts every macro of the kit's stdcell LEF and every CIDRA cell on
both sides, unmirrored and mirrored, in N and FS rows, and sits clean across the rail
from all of them: the abutment benches prove it in every sign-off
(`reports/abutment.md`). What makes it so, in every cell: Metal1 keeps the rule
table's edge keep-outs from the left and right edges, and pSD runs along VSS across
the whole cell as in the kit's cells, so the implant is unbroken along and across rows
whatever sits there.

The dynamic muxes, their transistors' roles and their timing contract are described in
`schematics/README.md`; device sizes live in `lib/sizing.json`, written by the sizing
loop from `lib/sizing_seed.json` and read by both the schematics and the layout
generators. `reports/area.md` compares each mux with the kit's mux4/mux2 tree of the
same width; each cell's datasheet is `lib/datasheets/<cell>.md`.

## The rule table (`cidra/tech.py`)

Read at run time, never retyped:

* site (CoreSite 0.48 x 3.78) and rail width (VSS/VDD RECT of `sg13g2_inv_1`) from
  `libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef`;
* NWell and pSD edges measured on `sg13g2_inv_1`, `sg13g2_nand2_1` and `sg13g2_fill_1`
  in `sg13g2_stdcell.gds` (merged shapes relative to the prBoundary; the three must
  agree, else it stops — `sg13g2_decap_4` widens its pSD and is not used);
* rule values by name (`M1_b`, `LU_a`, ...) from
  `libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json`;
* GDS layer numbers from `libs.tech/klayout/tech/sg13g2.lyp`;
* tap pitch = 2 * min(LU.a, LU.b), rounded down to whole sites;
* Metal1 edge keep-outs, from the kit's nearest Metal1 to a cell edge (rails aside;
  0.105 um, `sg13g2_and2_1`, measured over every macro of the stdcell LEF):
  `m1_edge` = max(M1.b/2, M1.b - that) = 0.09 um for any Metal1, and `m1_edge_long` =
  max(M1.e/2, M1.e - that) = 0.115 um for Metal1 running more than M1_e_cr (1 um) along
  the edge (M1.e: it may be, or face, a line wider than M1_e_w). `CellLayout.edge_problems()`
  lists any shape that breaks them (a test runs it on every cell).

A missing `PDK_ROOT`, file or key stops with a `TechError` naming the file and key.
`cidra/layout/cell.py` derives the device bands from rule names (for example the
NMOS band starts where a gate keeps pSD.j from a neighbour's substrate-tie pSD).

## Sign-off (`cidra/flow/`)

* **DRC**: the kit's `run_drc.py --no_density` (main and extra decks; never
  `--disable_extra_rules`; LU on) on the benches of `cidra/flow/abutment.py`, split in as
  many parts as the job has cores, one run each with `--mp=1 --density_thr=1`, all at once.
  The benches, each a row or a stack of rows sharing rails, far apart:
  * *cell*: each cell between two `cidra_tap` (tap cells alone);
  * *side*: for each cell X, rows `tap | X K X K ... X | tap` over every macro K of
    the kit's stdcell LEF (read from the LEF), unmirrored and mirrored, in rows stacked
    N / FS: 6384 seams. These are the four placements of a pair that differ; the other
    twelve the issue lists (X mirrored, FS rows) are the same four seen in a mirror,
    which no rule tells apart: a test runs all sixteen beside a planted fault and finds
    the markers equal in fours;
  * *pair*: CIDRA beside CIDRA, one walk through A|B for every ordered pair and
    A|B-mirrored for every unordered pair (741 seams), a tap put in wherever a tapless
    run would pass a tap gap (the last cell repeated after it); a pair wider than a tap
    gap, which no legal row holds, gets taps over and under its seam;
  * *rail*: stacks FS / N / FS with copies of X in the middle row, the kit's 1- and
    2-site spacers between them, and every kit macro and CIDRA cell above (across VDD)
    and below (across VSS) it; the first over each copy starts 0, 1, 2 or 3 sites into it;
  * *fill*: `sg13g2_fill_1` and `sg13g2_fill_2` between two X with X across the rail.

  Tapless runs never pass a tap gap between cells with ties, so LU stays clean. Every
  marker of the result databases counts: it is put to the bench it touches and to the
  cells it touches there (a seam marker names both neighbours); one outside every bench
  fails the sign-off, and the item count read must equal KLayout's own reader's.
  `reports/abutment.md` lists what was checked and every marker by rule, cell and place.
  One process per rule table (the kit's default) repeats the derivations in each table
  and took twice the CPU; KLayout 0.30.8's threaded deep mode crashed (signal 11) in one
  of three runs, hence one thread per run and parallel runs.
* **LVS**: the kit's `run_lvs.py`, one process per cell in parallel, each on a flat row
  `tap | cell | tap` (tap cells: `cell | cidra_decap_4 | cell`, whose bulks prove the
  ties) against a wrapper of the hand schematics. Pass only when the log says
  `Congratulations! Netlists match.` and has no `ERROR :`, `Port mismatch` or
  `Netlists don't match` line; the run folder is emptied first, as run_lvs.py reports
  the errors of every old log in it. Why a cell failed: `lvsdb.lvs_detail` reads
  the lvsdb (unmatched nets, devices and ports, the tool's messages), which names what
  the log does not.
* **Views**: `lib/cidra.lef` (pins from Metal1 connected to each pin, the rest OBS),
  `lib/cidra.v` and `lib/cidra.cdl` (the hand schematics as CDL, kit devices as M/D
  cards and a `*.PININFO` line per cell, as in the kit's own CDL; the block's LVS reads
  it); tests regenerate all three and compare, and catch a hand-edited CDL width.

## Schematics

`schematics/<cell>.sp`, written by hand with X-cards (`XMN0 d g s b sg13_lv_nmos
w= l=`, `XD0 a c dantenna w= l=`) so ngspice runs them. KLayout's LVS reader does not
take X-cards for kit devices (it treats them as calls to missing subcircuits), so
`cidra.views.cdl.for_klayout` rewrites those cards as M/D cards; nothing else changes.

## Extraction (`cidra/flow/extract.py`)

Magic (`extract all`, `ext2spice lvs`, C to substrate and coupling) on the cell in its
sign-off row (`tap | cell | tap`), so its bulks are tied as in a real row. The netlist
keeps every schematic port; its capacitors are sorted (Magic writes them in a
different order each run), so one layout gives one netlist text and ngspice the same
numbers; a zero-length device (poly touching Activ where no device was drawn) stops
it. C only is the default: R+C (`extresist`) moved cidra_sspd_mux16_x1's CLK->Z delay
by 1.3-1.4 % (`reports/extraction.md`, `python -m cidra.flow.extract --compare-rc CELL`).

## Characterisation and Liberty (`cidra/flow/charlib.py`, `cidra/views/liberty.py`)

`python -m cidra.flow.charlib [--corner typ|slow|...|all|extra] [--cells REGEX] [--schematic]`
simulates every cell's Magic extraction with ngspice (one persistent ngspice session
per bench, a thread pool over all cores, progress every 5 s) and writes
`lib/char/<library>.json` (every measured number) and from it one Liberty per corner,
named like the kit's. The six corners are the kit's (`cidra/flow/spice.py` CORNERS):
the sign-off pair `all` = typ (mos_tt 1.20 V 25 C) and slow (mos_ss 1.08 V 125 C), which
`make lib` writes and CI checks in full, and `extra` = typ 1.50 V, slow 1.35 V, fast
(mos_ff) 1.32 V and 1.65 V at -40 C, which `make corners` writes
(`cidra/flow/corners.py`; it also has OpenSTA read all six files and time a kit
flip-flop -> cidra_sspd_mux16_x1 -> flip-flop path against the kit Liberty of the same
corner: `reports/corners.md`). All six are committed, and CI fails if one is missing;
one corner alone: `python -m cidra.flow.charlib --corner fast_1p65` (about 19 minutes
on 8 idle cores). `--from-results` rebuilds the Liberty from the JSON without
simulating. A full re-run from a clean state (`make bench`, 2026-12-17, 6 cores,
26348 simulations in 43 minutes) gave typ and slow Liberty files byte-identical to the
committed ones; `reports/characterization.md` is that run's report. Conventions (repeated in each file's header):

* table grids read from the kit's own Liberty of the same corner: 7x7 input slew x
  load for delay, transition and internal power, 4x4 for constraints, 4 for
  min_pulse_width; linear input ramps, slew 20-80 %, delay 50-50 %;
* dynamic muxes are clocked cells: CLK is a `clock` pin with `min_pulse_width`; SSPD:
  a CLK->Z `rising_edge` arc with rise and fall tables (Z moves only after CLK rises);
  footless: `rising_edge` (evaluate, Z rises) and `falling_edge` (precharge, Z falls);
  S and D carry `setup_rising`, `hold_rising` and `hold_falling` against CLK, found by
  bisection to 4 ps with the failure criterion "Z makes exactly the expected 50 %
  crossing, ends on the right value, and crosses no later than 1.10 x the CLK->Z delay
  with the data long settled"; a unique `cell_footprint` per cell; `dont_use` (hand
  instantiation only, as the kit does for cells a synthesiser must not pick);
* pin capacitance from the charge of an input ramp; leakage from DC operating points
  with `when` states (states held only by charge have none, and the file says so);
  internal power per arc, minus the load's C V^2;
* row cells flagged as the kit flags its own: decaps `is_decap_cell`, tap and
  tap-fillers `is_filler_cell`, all of them and the antenna `dont_touch`/`dont_use`;
  the CPG is a clocked cell (CLKd combinational, CLKi/PUb `rising_edge` and
  `falling_edge` arcs measured with DYN1 low).

Wall time and simulation rate: `reports/characterization.md` (written by `make lib`).

## Verilog (`lib/cidra.v`)

One module per cell (functions from `cidra/cells/__init__.py`; the SSPD muxes store
Z on CLK rising; the CPG models its DYN1 latch). Specify blocks carry the typical
Liberty's numbers: path delays at input slew 0.0966 ns and load 0.0234 pF (kit grid
index 1, about 8 sg13g2_inv_1 inputs), `$setuphold` and `$width` at the fastest edges.
`iverilog -gspecify` simulates with them (a test checks that Z rises the Liberty's
delay after CLK).

## Datasheets (`lib/datasheets/`, `cidra/views/datasheet.py`)

One Markdown page per cell: function, pins with their capacitance, size, a layout
picture, key delays, constraints, energies and leakage at typ and slow side by side,
the delays (at 2 x FO4 for a mux, against the kit tree) and leakage at all six kit
corners, and the kit cell or mux4/mux2 tree it replaces with its area and (for the muxes) its
delay; a CLK->Z delay-versus-load plot for each mux. `lib/datasheets/README.md` is the
index a designer picks a cell from.

## The sizing loop (`cidra/sizing/`)

`make size`, or `python -m cidra.sizing [--cell REGEX] [--target-ung V] [--corner typ]
[--seed lib/sizing_seed.json] [--tol-ung 0.005] [--tol-delay 0.02] [--max-iter 16]`.
Every iteration redraws the mux from the candidate sizes, extracts it with Magic, runs
ngspice and appends a line to `reports/sizing/<cell>.tsv` (iteration, step, keeper
ratio and size, M1 width, rise and fall delay, energy per cycle, area, UNG), also
printed as it goes. The result, `lib/sizing.json`, holds the sizes the generators
read and what was measured.

* **UNG** (defined in `cidra/sizing/measure.py`): every D at 1, the previous cycle
  evaluated with every S at 0 so the gate holds Z = 0; the same trapezoid of height Vn
  (50 ps edges, 700 ps top, from 150 ps after CLK rises) on every S at once; Z
  observed at the typical corner with 0.0234 pF on it; UNG = the Vn at which the peak
  of Z equals Vn, by bisection to 2 mV.
* **Step one**: the keeper ratio K = (W/L)keeper / (W/L)leg (minimum length and a
  wider W, or minimum W and a longer L) is set to the smallest keeper whose UNG reaches
  the target. The default target is the UNG of cidra_dmux16 at the paper's 7 %
  (`--target-ung` sets another). The target is a noise spec: where even the smallest
  keeper the head draws beats it, that keeper is taken and the log says so; a target
  that the largest keeper cannot reach stops with an error.
* **Step two** (SSPD): M1's width is set by regula falsi until the extracted fall delay
  equals the rise delay within 2 % (CLK slew 0.0966 ns, load 0.0234 pF), but never so
  wide that, with a selected 1 held for another cycle, the pull-up pulse (which then
  fights the leg stack: for the whole evaluate phase in the 8:1 and 32:1 muxes, for the
  CPG's timer in the 16:1) lifts DYN1 above 0.4 VDD at the typical or the slow corner;
  there the step stops "contention-limited" at the widest M1 that holds. The 8:1 and
  32:1 heads draw M1 as two fingers above 0.70 um (up to 1.4 um), the 16:1 head one
  finger up to 1.0 um (`cidra.cells.sspd.m1_range`).
* Each step stops on convergence, on the layout grid, at a range end, at the contention
  limit or at the iteration cap, and says which. A zero tolerance, a target outside
  (0, VDD), a target no keeper reaches or a cell that is not a mux stop with a message
  and leave `lib/sizing.json` untouched.
* **Decap**: the smallest set (none, or one or two of one decap cell) that keeps the
  rail droop under 5 % of VDD while every leg discharges at once and the next cycle
  restores. Supply model: the word's 8 muxes evaluate together through one Metal1
  follow-pin rail segment of 10 ohm in VDD and in VSS (the platform PDN's 0.44 um rail
  with TopMetal1 straps every 75.6 um), so one mux is simulated behind 80 ohm.

What the loop found (`lib/sizing.json`, `reports/sizing/*.tsv`): the SSPD muxes' UNG
is set by the isolation transistor and the DYN2 keeper MN2 rather than by M2 (0.47-0.49
V for the 16-input mux over K = 1-10 %) and beats the footless reference's 0.456 V
with the smallest keeper, so step one takes the smallest M2 (K = 1 %). Step two is
contention-limited: M1 wide enough for equal delays lets the pull-up beat a held 1, so
M1 stays at 0.45-0.49 um in the 8:1 and 32:1 muxes (fall 11-27 % slower than the rise)
and at 0.76 / 0.81 um in the 16:1 x1 / x2 (fall 20 / 25 % slower: 359 / 432 ps and
327 / 409 ps at typ, against 465 / 555 ps for the first 16:1 circuit).

## Monte Carlo (`make mc`, `cidra/study/mc.py`, `python -m cidra.sizing --mc N`)

N samples (default 500, `--samples`, `--seed`; seeded through ngspice's `.option seed=`,
so one seed repeats a sample exactly) of the extracted cidra_sspd_mux16_x1 and
cidra_dmux16 at typ, in three populations from the kit's `cornerMOSlv.lib`: local
mismatch (`mos_tt_mismatch`), global process (`mos_tt_stat`) and both together (the
statistical section with the mismatch model includes, composed at run time from the kit
files). Per sample: the Liberty CLK->Z arc, a short function run (fail = wrong Z) and
one noise run at the UNG target (fail = output noise above the input noise, i.e. the
sample's UNG is below the target). `reports/mc.md` gives mean, sigma, min and max of
the delays and the fail fractions, with histograms (`reports/mc.png`); the sizing
loop's `--mc N` runs the same on the cells it has just sized.

What it found (500 samples, on the first 16:1 circuit: the self-timed one of issue 18 is not through the Monte Carlo yet): no sample of either mux fails its function. The SSPD
mux's delay spreads by 8 ps (rise, 1 sigma) under local mismatch and 30 ps under
global variation (465 ps mean); it never fails the UNG target under mismatch and fails
it in 29 % of the global samples. The footless reference sits on the target by
construction (the target is its own UNG) and fails it in 53-58 % of samples.

## The acceptance study (`make report`, `cidra/study/acceptance.py`)

`reports/acceptance.md` and its plots (`reports/acceptance_typ.png`, `_slow.png`):
energy per cycle and average power at 500 MHz against Pout(1) = 0.1 ... 0.9 for the
x1 SSPD muxes, the footless muxes re-sized by the loop to the SSPD's UNG
(`equal_ung` in `lib/sizing.json`) and the kit's mux4/mux2 tree, at 2 FO4 and 3 FO4
(8 and 12 real sg13g2_inv_1 on Z), typ and slow, all from extractions (the tree from
the kit's SPICE). Each 20-cycle sequence has exactly 20 Pout(1) ones and
20 x 2 min(Pout(1), 1 - Pout(1)) output changes (isolated ones below 0.5, isolated
zeros above). Counted: the cell's supply (the SSPD's pulse generator is inside it)
and the energy the clock source puts into CLK; excluded: the input drivers (the
footless word line's too) and the load inverters' own supply. The report also gives
the dynamic-node toggle counts over an n-vector one-hot sequence against the counts
worked out by hand.

What it found: DYN1 toggles only with the output, as intended. The first SSPD circuit
(still in the 8:1 and 32:1 muxes) uses more energy than the equal-UNG footless
reference at every Pout(1), for two measured reasons: its CPG's clocked stages cost
about 20 fJ a cycle even when nothing changes, and its pull-up pulse lasts the whole
evaluate phase, so a held 1 costs about 115 fJ of contention with the leg. The
self-timed 16:1 (issue 18) holds a 1 for about 88 fJ a cycle (typ, 2 FO4: Pout(1) 0.9
costs 87.7 fJ against the first circuit's 121.4) and costs 32.0 fJ at Pout(1) 0.1
(38.6); against the footless reference it is 10 % above at 2 FO4 and 10 % below at
3 FO4 at Pout(1) 0.9, and at Pout(1) 0.5 (every cycle a rise or a fall) it is 2-3 %
above the first circuit. What a held 1 still pays is mostly the fight of M1 against
the leg through the timer's pulse (about 0.3 ns post-layout; the CLK pin's `when Z`
energy in the Liberty, 81 fJ at typ). `reports/acceptance.md` has the 16:1 side by side
(CLK->Z 359 / 432 ps against 465 / 555 ps, typ) and the hold table: the worst hold
after any state is 183 ps before CLK rises at typ (257 ps at slow), 337 / 498 ps
inside the kit flop's minimum CLK->Q.
At 32:1 the split bitline is the better way to build an SSPD read port: against two
cidra_sspd_mux16_x1 and a kit mux2 it uses 12-33 % less energy (typ, 2 FO4, Pout(1)
0.9 ... 0.1) and is 2-4 % faster (545 / 648 ps against 555 / 676 ps rise / fall), from
one CPG and one output stage instead of two plus the mux2.

## The block (`make block`, `block/`)

A 16-entry x 8-bit register file (kit flip-flops, write port, read decoder) whose read
port is eight cidra_sspd_mux16_x1, with a second 1-bit port `rd32` that reads bits 1:0
of every word as 32 entries through a cidra_sspd_mux32_x1, and which instantiates every
CIDRA cell, placed and
routed by ORFS on ihp-sg13g2 from a hand netlist: CIDRA taps placed at the latch-up
pitch by `block/tapcell.tcl`, the hand cells kept (`dont_touch`, lifted for CTS), then
the kit's DRC (`--no_density`, main and extra decks; the density deck alone is run
too, and the rules it fails are listed in `reports/not_met.md`: the flow inserts no
metal fill) and LVS (`--run_mode=deep`,
against `lib/cidra.cdl`, the CIDRA hand schematics; the tapless CIDRA cells are
flattened in the LVS copy of the GDS so their bulks meet the taps, as in the cell
sign-off). `make block` also routes the same block with 5 x sg13g2_mux4_1 per bit and
writes `reports/block.md` side by side (cell area, core area, wirelength, Metal2 use,
read delay at typ, slow and fast, each Liberty on the nominal OpenRCX rules as
`block/spec.json` pairs them, power). CI runs the CIDRA block and its checks
(`tests/test_block.py`): the routed block's worst setup and hold slack >= 0 from
OpenROAD's finish metrics (the gate at -0.001 / 0.000 ns on hand-made copies), its
hold-repair cells, slew/cap/fanout violations and failing density rules equal to what
`reports/block.md` and `reports/not_met.md` give, and the tap check of
`block/tapcheck.tcl` one site either side of the pitch on a hand-made OpenROAD design;
`tests/test_block_spec.py` holds `constraint.sdc`, the configs and `compare.py`'s
Liberty/RC pairs to `block/spec.json` (clock, IO delays, no derates, the Liberty's
slew/cap/fanout limits, the corner pairs) and catches mismatched copies (a period
1 ps off, a derate, a slow Liberty on another RC, no fast Liberty).
`block/lvs_fault.py` shows a LEF pin moved off its shape caught by the block's LVS
and DRC. Details: `block/README.md`.

## Tests and planted faults

* `test_dynamic.py`: every mux, every select with data 0 and 1 (and a repeated 1), typ
  and slow, ngspice on the hand schematic against the Verilog model in Icarus; SSPD
  DYN1 crosses VDD/2 exactly as often as Z; the CPG pulses only after DYN1 was low.
* `test_postlayout.py`: the same cycle benches on the Magic extractions at typ and
  slow against the Verilog models, and the CPG on a DYN1 sequence (every CLK phase
  sampled) against its model. Planted faults caught here: an inner node cut (the
  riser joining legs 0 and 1 to the dynamic node removed, in a footless and an SSPD
  mux; the split 32-input mux's DYN2B jumper removed) and the CPG's DYN1 feedback cut.
* `test_dc.py` (cells without logic, extracted, typ and slow): decap capacitance and
  leakage per area; every tie and spare output at the level its Verilog model gives.
* `test_liberty.py`: OpenSTA and Yosys read all six Liberty files without a warning
  (a missing Yosys fails); the grids are the kit's and every cell is there with a
  unique footprint; each Liberty equals the one rebuilt from `lib/char/*.json`; the
  row cells and the CPG, characterised again from their extractions, give the
  committed text (typ, slow); one entry per cell re-simulated on its extraction agrees
  within 10 % of the smaller of the table and re-simulated values (`charlib.agrees`;
  typ and slow: every cell; each other corner: a mux and another cell, in turn); the
  gate at its limit on cidra_sspd_mux8_x1 (typ, CLK->Z cell_rise and cell_fall, table
  above and below the simulation): 9 % off passes, 11 % off fails; a copy with an SSPD
  CLK->Z delay halved is caught; `iverilog -gspecify` sees the Liberty delay.
* `test_timing.py`: OpenSTA times kit sg13g2_dfrbpq_1 flip-flops on every S and D pin
  of cidra_sspd_mux16_x1 and of cidra_dmux16 and on their Z (5 ns clock, typ and
  slow): the max path through Z, the worst setup at S/D and the min path from Z must
  be met, and the worst S/D hold too unless `reports/not_met.md` lists it; the
  verdict 1 ps either side of the limit (setup: the clock period; hold: the hold
  uncertainty, on cidra_dmux8, whose hold is met); `reports/corners.md`'s OpenSTA
  table is what these runs give at all six corners.
* `test_not_met.py`: the list of figures not yet met is measured again and must equal
  the committed `reports/not_met.md`; each measurement's limit just inside and just
  outside; `make release`'s gate refuses while a row is listed and passes on none.
* `test_mc.py`: the Monte Carlo repeats a sample for the same seed, changes it for
  another, spreads the samples, and gives no spread without a variation section.
* `test_toggles.py` (extracted 16-input muxes and the split 32-input SSPD): SSPD DYN1
  crosses VDD/2 exactly as often as Z changes and its pull-up pulse fires only after a
  1; the footless DYN crosses twice per 1 read, as counted by hand; the SSPD with its
  CPG feedback cut fails; the count gate (`acceptance.toggle_mismatches`): exact
  passes, one more or one fewer fails; the crossing counter on synthetic waves (a peak
  exactly at VDD/2 is no crossing).
* `test_sizing.py`: re-running the loop on cidra_sspd_mux8_x1 from the seed gives the
  committed sizes (and delays, UNG within the loop's tolerances); the default target
  is the footless reference's UNG; bad input (zero tolerance, a target outside
  (0, VDD), an unreachable target, a non-mux) stops with a message and leaves the
  table as it was; the tolerances at their limits on synthetic measurements (0.9 x
  tol converges, 1.1 x does not; UNG in V, delay relative; through `solve` and the
  real `size_cell` steps) and the droop limit (0.998 x 5 % of VDD taken, 1.002 x
  rejected, `measure.droop_ok`).
* `test_abutment.py`: the benches hold every LEF macro on both sides of every cell in
  both relative orientations, every macro and CIDRA cell over and under it, the 1- and
  2-site spacers between two copies, every CIDRA pair; every cell keeps the edge
  keep-outs; a Metal1 stub 0.05 um from a cell's edge is caught (M1.b) and the same
  stub at the keep-out passes; the sixteen placements beside `sg13g2_and2_1` give equal
  markers in their four mirror classes; a cell's pSD along VSS removed is caught
  (pSD.k); a marker outside every bench fails the sign-off.
* `test_tech.py`, `test_signoff.py` (DRC of every cell alone and in the abutment
  benches with no marker anywhere, reports/abutment.md current, LVS, LEF/Verilog/CDL regenerated
  and a hand-edited CDL caught, LEF vs layout), `test_router_access.py`,
  `test_pin_access.py` (hand-written LEF cases at the limit: a pin reaching exactly 2
  tracks at its worst placement passes, the same bar 5 nm shorter, exactly 1, fails;
  the moved pin reaches 0), and `test_faults.py`: a spacing cut below M1.b (DRC), the
  only contact of a gate node removed (LVS), tie HI/LO swapped (LVS), spare NAND2 and
  NOR2 inputs exchanged (LVS), an inner node cut (LVS), the split mux's DYN2B jumper
  removed (LVS), a LEF pin moved off its shape (LEF-vs-layout), a renamed copy of a
  kit cell (XOR), the CPG's DYN1 feedback cut (LVS of the CPG and of an SSPD mux).
  Each LVS fault is caught for its reason, read from the lvsdb
  (`cidra/flow/lvsdb.py`: the kit's log only says the netlists differ): the planted
  pins (HI/LO swapped; DYN1), nets (DYN, DYN2B, Y_NAND/Y_NOR) or devices (the gate
  whose contact went, legs 0 and 1, MN2B/M4B, the CPG's DYN1 feedback pair); a clean
  cell reports nothing.
* `test_setup.py`, `test_readme.py`: every prerequisite present and each missing one
  named (`cidra/prereq.py`); a wrong kit (`PDK_ROOT` holding only a made-up `nokit`)
  named in the error (`test_tech.py`); requirements pinned; `.gitignore` hides every
  output kind; no machine path in a committed file; `make` fails when a check fails,
  piped or not (a copy of the Makefile with stub steps); the README's cell widths and
  sizing defaults equal the LEF's and the committed loop's.

Every run ends with a table of the planted faults (`tests/conftest.py` FAULTS): fault,
the check that must catch it, caught or not. It is a gate: every fault of a test file
that the run selected any test from must have run and been caught, so a fault test
that is deselected, renamed or failing fails the run (`test_fault_gate.py` proves it with a
nested run); so does any skipped or xfailed test. Then the run prints the list of
figures not yet met.

The committed muxes are not re-characterised in CI (about 30 CPU-minutes per corner
per mux family); `make lib` does it, and CI spot-checks one entry per cell.

## Figures not yet met (`reports/not_met.md`)

The one list of the targets the project states (`../shared/MISSION.md`, the open
issues) that the committed results do not meet: target, measured value, where it is
measured, and the issue whose work will meet it. `cidra/checks/not_met.py` holds one
measurement per target, each from committed results (`lib/sizing.json`, the Liberty,
`lib/cidra.lef`, `reports/acceptance.md`, `mc.md`, `block.md`) or OpenSTA on the
committed Liberty (the S/D hold from same-edge kit flip-flops, at all six corners);
`python -m cidra.checks.not_met --write` rewrites the list, a test fails when it
differs from the measurement, CI prints it at the end of every run, and `make release`
refuses while it holds a row. The targets checked and met are listed below it.

## What CI checks, and how long it takes

`.ci/run` checks the prerequisites (`cidra/prereq.py`; with apt-get it installs `make`,
`git` and `python3-venv` when missing), then runs `make test` on a clean clone: the venv,
then pytest over all cores (`--dist loadfile`, one test file per worker at a time). A
run ends with the wall time of each stage (test file), the planted-fault table (a
gate) and the list of figures not yet met. Measured on a clean clone (2026-12-17) with
`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, i.e. 2 cores and an empty HOME, while
other cores ran `make` on another clone: 32 min 4 s in all (venv included, 62
CPU-minutes), 401 tests, 36/36 fault checks caught. The block stage is the critical
path; the other files run beside it on the second worker. After issue 18 (the new 16:1
circuit, falling-edge benches, the hold study), on 8 cores with an empty HOME: 436
tests in 18 min 12 s of pytest, 40/40 fault checks of 23 faults caught; the table
below is the 2-core run's.

| stage (test file) | what it checks | wall s on 2 cores |
|---|---|---|
| test_signoff.py | every cell rebuilt, kit DRC alone and in the abutment benches (no marker anywhere), reports/abutment.md current, LVS, LEF/Verilog/CDL regenerated, a hand-edited CDL caught | 1060 |
| test_abutment.py | what the benches hold, edge keep-outs, the stub / pSD / stray-marker faults and the stub at the keep-out, the sixteen placements | 121 |
| test_liberty.py | all six Liberty files read by OpenSTA/Yosys, rebuilt equal, one arc a cell within 10 % and the gate at 9 / 11 %, halved delay caught, characterisation report current | 85 |
| test_postlayout.py | extracted muxes and CPG against Verilog at typ and slow; inner node cut, CPG feedback cut, DYN2B jumper cut | 287 |
| test_dynamic.py | hand schematics against Verilog at typ and slow | 98 |
| test_faults.py | DRC, LVS (each caught for its reason), LEF and XOR faults | 40 |
| test_sizing.py | the loop re-run from the seed, bad input, tolerances and droop at their limits | 119 |
| test_block.py | the read-port block through ORFS: 0 route violations, slack >= 0, SDC = spec, kit DRC, density and limits as listed, LVS; moved LEF pin caught; tap check and slack gate at their limits | 1202 |
| test_block_spec.py | SDC, configs and compare.py's pairs against block/spec.json, mismatched copies caught | 11 |
| test_router_access.py, test_pin_access.py | router and track-file pin access, 2 / 1 tracks, moved pin caught | 540, 110 |
| test_timing.py, test_not_met.py | flop -> mux -> flop timing gate and its 1 ps cases, corners.md current; the not-met list measured again | 3, 7 |
| test_toggles.py, test_mc.py, test_dc.py | toggle counts and their gate, Monte Carlo seeding, DC tests | 17, 29, 3 |
| test_edges.py, test_hold.py (added with issue 18) | a falling-edge cell's benches, Liberty groups, Verilog model and specify lines; the 16:1's worst-state hold against the kit flop re-measured, the 50 ps gate at its limit, the cell clocked on the flop's edge caught | not yet run on 2 cores (3 s and 15 s of the 8-core run) |
| test_setup.py, test_fault_gate.py, test_readme.py, test_tech.py | prerequisites, hygiene, make's exit status; the fault gate in nested runs; README figures; the rule table and a wrong kit | 2, 4, 0, 0 |

Run one stage alone: `.venv/bin/python -m pytest tests/test_block.py` (any file).

## Reports (written by `make`, committed)

* `reports/abutment.md`: what the DRC benches check (seams beside every kit macro and
  CIDRA cell, stacks across the rail, spacers between two CIDRA cells) and every marker
  they found, by rule, by cell and by place; a test compares it with its own run.
* `reports/pin_access.md`: for every input pin of CIDRA and (for comparison only) of
  sg13g2_stdcell, the vertical Metal2 tracks from which a legal Via1 lands, min and
  mean over all site placements and both orientations, on the platform track file
  (`$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl`, pitch 0.42) and the tech-LEF
  grid (0.48). Every CIDRA input must reach two tracks at every placement.
* `reports/xor.md`: XOR of Activ, GatPoly and Metal1 against every kit cell (origin
  aligned, also mirrored): the closest kit cell per CIDRA cell; none may be equal.
* `reports/area.md` (muxes against the kit tree); written by the other targets:
  `reports/characterization.md` (`make lib`), `reports/sizing/*.tsv` (`make size`),
  `reports/extraction.md` (C against R+C).

Run one stage alone: `PYTHONPATH=. .venv/bin/python -m cidra.flow.signoff`,
`... -m cidra.build`, `... -m cidra.checks.pin_access --lef lib/cidra.lef --kit`,
`... -m cidra.flow.charlib --cells 'cidra_cpg$' --corner typ --out build/char`,
`... -m cidra.views.datasheet`, `... -m cidra.sizing --cell sspd_mux8_x1 --out
build/sizing.json`, or `.venv/bin/python -m pytest tests/test_faults.py`.

## Notes on the toolchain

* KLayout LVS reads X-cards of `sg13_lv_nmos` as subcircuit calls (see above).
* `run_lvs.py` exits 0 on a mismatch and reports errors from stale logs in its run folder.
* A device-less cell (tap, tap-filler) extracts to an empty netlist, so it is checked
  through the bulks of a decap placed between two copies.
