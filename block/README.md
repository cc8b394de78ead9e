# rf16x8: a placed-and-routed SSPD register-file read port

A 16-entry x 8-bit register file: storage and write port in kit cells, and one read port
made of eight `cidra_sspd_mux16_x1` (one per bit), plus a 1-bit port `rd32` that reads
bits 1:0 of every word as 32 entries through one `cidra_sspd_mux32_x1` (the split-bitline
mux, self-tapped: `tapcell.tcl` locks it in a middle row first and taps around it). ORFS
places and routes it on `ihp-sg13g2`; the kit's full DRC and LVS then check the final GDS.

No figure below is typed in from a run: each result is named with the test that checks
it (`tests/test_block.py`, which routes the block in CI, and `tests/test_block_spec.py`)
or the report a script writes (`reports/block.md`, from `compare.py`).

## Files

| file | what it does |
|---|---|
| `gen_netlist.py` | writes `build/block/rf16x8.v`, the hand netlist (see below). It stops if any CIDRA cell except `cidra_tap` is missing from it |
| `config.mk` | ORFS design config: `SYNTH_NETLIST_FILES` (no synthesis), `ADDITIONAL_LEFS/_GDS/_TYP_LIBS/_SLOW_LIBS/_FAST_LIBS`, `CORE_UTILIZATION 35`, `PLACE_DENSITY 0.60`, `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2` (the kit's fill cells only) |
| `constraint.sdc` | the clock on `clk` and the input and output delays of `spec.json` |
| `spec.json` | the block's timing spec: clock period, IO delays, derates (none), max slew / cap / fanout (the Liberty's), which Liberty corner is timed on which OpenRCX rules, the slack gates (see "Spec") |
| `blockspec.py` | the checks that hold `constraint.sdc`, `config.mk`, `config_kit.mk`, the Liberty files and `compare.py` to `spec.json` (`tests/test_block_spec.py`) |
| `pre_floorplan.tcl` | `add_global_connection` VDD/VSS + `global_connect`, then `set_dont_touch` on every CIDRA instance |
| `pre_cts.tcl` | `unset_dont_touch` on the SSPD muxes so that CTS can drive their CLK pins |
| `tapcell.tcl` | replaces the platform's tap step (which only runs `cut_rows`). It first locks the self-tapped cells (the split 32-input muxes, wider than a tap gap, whose LEF gives their tie centres as `PROPERTY CIDRA_TIES`) in the middle rows, then places `cidra_tap` at both ends of every free stretch of every row, with centres at most `CIDRA_TAP_PITCH` apart (`config.mk` sets it from `cidra.tech.tech().tap_pitch`: 2 x min(LU.a, LU.b) in whole sites). Then the check of `tapcheck.tcl` |
| `tapcheck.tcl` | the tap check, a Tcl proc `tapcell.tcl` sources: per row, the centres of every `cidra_tap` and of every self-tapped cell's ties, the row ends mirrored (a row end counts as a tap as far outside as the first tap is inside); it prints the worst gap and PASS or FAIL and stops the flow (Tcl error) when a gap is over the pitch. `tests/test_block.py` runs it in OpenROAD on small hand-made rows: a gap of exactly the pitch passes, the pitch + one site (0.48 um) fails, between two taps and beside a self-tapped mux's last tie; at a row end, where the mirrored gap moves in steps of two sites, the pitch passes and the pitch + two sites fails |
| `metrics.py` | `block_metrics(run_dir)`: the routed block's worst setup and hold slack from ORFS's finish metrics (`6_report.json`, checked against `6_finish.rpt` and the violation counts), the max slew / cap / fanout violation counts, and the `sg13g2_dlygate*` and `cidra_tap` counts of `6_final.def`; `slack_problems()` is the gate |
| `run_drc.py` | the kit's `run_drc.py` on `6_final.gds`: by default main + extra decks, `--no_density`, `--mp=nproc` (through `cidra.flow.kit.run_drc`), marker count per rule, exit 1 on any; `--density` the same with the density deck, `--density-only` the density deck alone; `density_failures(run_dir)` lists the failing density rules |
| `compare.py` | the side-by-side report `reports/block.md` (see "Side by side") |
| `tb_rf16x8.v` | Icarus testbench on the hand netlist: writes 16 words, reads them back, then reads all 32 entries of `rd32` (run by `tests/test_block.py` on both netlists, and on a copy with two rd32 data inputs swapped, which it must catch) |

### The netlist
* Storage: 128 `sg13g2_dfrbpq_1` (RESET_B = `rst_n`). Each one has a `sg13g2_mux2_1`
  hold/write feedback: A0 = Q, A1 = wdata, S = wsel.
* Write port: 4 `sg13g2_inv_1` and 16 `sg13g2_and4_1` decode `waddr`; 16 `sg13g2_and2_1`
  combine the result with `we`.
* Read port: 4 `sg13g2_inv_1` and 16 `sg13g2_and4_1` decode `raddr` to the one-hot
  `rsel[15:0]`. Per bit, one `cidra_sspd_mux16_x1` takes S0..S15 = `rsel`,
  D0..D15 = the 16 stored bits, CLK = `clk` and gives Z = `rdata[b]`. A `cidra_antenna`
  sits on every `rdata` bit.
* Port `rd32`: input `rbit`, 16 `sg13g2_and4_1` (its own decode of `raddr`: sharing
  `rsel` overloaded those nets, whose mux pins are dont_touch, and global placement
  stopped with RSZ-3006), 32 `sg13g2_and2_1` with `rbit`/`~rbit`, one
  `cidra_sspd_mux32_x1` (entry 2r + k = word r, bit k).
* Spares, so that every CIDRA cell is used at least once: `cidra_sspd_mux16_x2`,
  `cidra_sspd_mux8_x1`, `cidra_sspd_mux8_x2`, `cidra_dmux8`, `cidra_dmux16`,
  `cidra_sspd_mux32_x2`, `cidra_dmux32` and `cidra_cpg`.
  Their inputs are driven by one `cidra_tiehilo` and their outputs are left unconnected.
  The netlist also holds 2 `cidra_spare`, 4 each of `cidra_decap_4/8/16` and 2 each of
  `cidra_tapfill_2/4`. `cidra_tap` is placed by `tapcell.tcl`.

## Spec (`spec.json`)

* Clock `core_clock` on `clk`, period 5.0 ns; input delay 1.0 ns on every input but
  `clk`, output delay 1.0 ns on every output (20 % of the period; one value for rise and
  fall, min and max). No derate, no clock uncertainty, no other SDC command.
* Max slew / cap / fanout: the SDC sets none, so the Liberty's apply:
  `default_max_transition` 2.5074 ns and `default_max_capacitance` 0.3 pF in the kit and
  CIDRA Liberty at every corner (kit output pins carry their own `max_capacitance`, 0.3 to
  4.8 pF by drive), `default_max_fanout` 8 in the kit Liberty (the CIDRA Liberty sets none).
* Corners: the typ (1.20 V, 25 C), slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
  (kit + CIDRA) are each timed on the nominal OpenRCX rules (the platform's
  `rcx_patterns.rules`, byte-equal to the kit's `librelane/openrcx/IHP_rcx_patterns.rules`).
  The kit's librelane config does the same; its `ihp-sg13g2.{min,nom,max}.magic.rules`
  (commented out there, "if you feel lucky") are not used: on the routed block their own
  nominal gives several times the nominal rules' total net capacitance (the table at the
  end of `reports/block.md`, which `compare.py` extracts with every rules file), so a
  slow/max pairing would time their error, not a max RC corner.
* The flow's own timing (the finish stage, `6_report.json`) is the typ Liberty on the
  nominal rules; the gates: worst setup slack >= 0 and worst hold slack >= 0 there.

`tests/test_block_spec.py` holds the files to it, each read by its tool: `constraint.sdc`
as OpenSTA reads it on the block netlist (`write_sdc`), `config.mk` and `config_kit.mk`
as ORFS's Makefile evaluates them (`make print-VAR`), the Liberty headers, and the
OpenROAD scripts `compare.py` runs (which Liberty, which rules, no derate). Mismatched
copies must fail: a period of 5.001 or 4.999 ns, a derate, an SDC `set_max_transition`,
a min/max-split input delay, a config with the typ Liberty as its slow one or without
its fast one, `compare.py` timing the slow corner on the typ Liberty or the max magic
rules, or a spec pairing the slow Liberty with the max rules while `compare.py` uses the
nominal ones.

## How to run

From the repository root (`FLOW_HOME` and `PDK_ROOT` set):

    PYTHONPATH=. .venv/bin/python -m cidra.build          # build/gds/cidra.gds, lib/cidra.{lef,v}
    PYTHONPATH=. .venv/bin/python block/gen_netlist.py    # build/block/rf16x8.v
    # optional functional check (zero-delay models; specify blocks ignored):
    K=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    iverilog -g2012 -gno-specify -o build/block/tb.vvp block/tb_rf16x8.v \
        build/block/rf16x8.v lib/cidra.v $K/sg13g2_stdcell.v $K/sg13g2_udp.v && vvp -n build/block/tb.vvp
    # place and route:
    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/config.mk \
        WORK_HOME=$PWD/build/block NUM_CORES=$(nproc)
    PYTHONPATH=. .venv/bin/python block/metrics.py        # worst setup/hold slack, dlygate and tap counts
    # kit DRC on results/ihp-sg13g2/rf16x8/base/6_final.gds -> build/block/drc/
    PYTHONPATH=. .venv/bin/python block/run_drc.py [--density | --density-only]

Icarus prints "sorry: ifnone with an edge-sensitive path" for the kit models; these
messages are harmless with `-gno-specify`. To rerun the flow from scratch, first delete
`build/block/{results,logs,objects,reports}`.

## What CI checks on the routed block (`tests/test_block.py`)

* The flow finishes (make exit 0) and detailed routing ends with 0 violations
  (`5_2_route.json`).
* Every CIDRA cell is in `6_final.def`.
* Timing: worst setup and worst hold slack >= 0 (the gates of `spec.json`) from
  OpenROAD's finish metrics, checked against `6_finish.rpt`; the test prints both slacks,
  the `sg13g2_dlygate*` hold-repair count and the `cidra_tap` count. The gate itself is
  tested on hand-made copies of the two files: a worst slack of 0.000 ns passes and
  -0.001 ns fails, for setup and for hold.
* The SDC the flow wrote (`6_final.sdc`) is the spec's, as OpenSTA reads it.
* Kit DRC (main + extra decks, `--no_density`): 0 markers. Kit density deck
  (`--density_only`): exactly the rules the test lists fail (the flow has no metal or
  active fill step; `run_drc.py --density-only` prints each layer's density and limit).
* Kit LVS: MATCH; the planted LEF pin fault (`lvs_fault.py`): MISMATCH.

Hold: to meet it, `repair_timing` inserts `sg13g2_dlygate4sd3_1` on the flop outputs. The
reason is the SSPD mux's D hold time against CLK (the Liberty's `hold_rising`), which
is longer than the flop's clock-to-Q; the count is printed by the test and listed in
`reports/block.md`.

## Issues found along the way

* With the 32-input muxes, detailed placement first failed (DPL-0036): wider than any
  stretch between two taps, and, tapless, they would have left Activ beyond LU.b of any
  tie. They now carry a tap's ties at both ends and between their halves and are placed
  first.
* The kit DRC then found Cnt.b markers where the muxes' middle tie's rail contact (not
  on a site centre) met a kit cell's rail contact in the row across the rail; the tie now
  sits on whole sites, like every kit rail contact.
* The platform adds its global connections only in `pdn.tcl`. If `pre_floorplan.tcl` runs
  `global_connect` with no rules of its own, OpenROAD warns "ODB-0378 Global connections
  are not set up", and the dont_touch CIDRA instances are then skipped by the later
  `global_connect` (ODB-0383), which left VDD/VSS pins unconnected. `pre_floorplan.tcl`
  therefore adds the same VDD/VSS rules as the platform before it connects.

## Not done

* Metal and active fill: the density deck fails (see above); a chip-level fill step
  would be needed.
* A timing sign-off of the dynamic mux beyond the Liberty contract; no min/max RC corner
  (see "Spec").

## Side by side

The same block with the read port built the way users do today: per `rdata` bit a 16:1
tree of 5 `sg13g2_mux4_1` (level 1: S0/S1 = `raddr[1:0]`, level 2: `raddr[3:2]`), no
read decoder, no CIDRA cells, the platform's own tap step. Storage and write port are
identical; both read ports drive the `rdata` ports directly (no output register).

    PYTHONPATH=. .venv/bin/python block/gen_netlist.py --kit-mux  # build/block_kit/rf16x8_kit.v
    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/config_kit.mk \
        WORK_HOME=$PWD/build/block_kit NUM_CORES=$(nproc)
    PYTHONPATH=. .venv/bin/python block/compare.py                # -> reports/block.md

`config_kit.mk` keeps `CORE_UTILIZATION 35`, `PLACE_DENSITY 0.60`, the SDC and the fill
cells of `config.mk` (`tests/test_block_spec.py` checks its SDC and Liberty), and
`tb_rf16x8.v` also passes on the kit netlist. `compare.py` reads both runs and, for
each corner of `spec.json`, extracts each `6_final.odb` with that corner's OpenRCX rules
and times that corner's Liberty on it: the read delay (address to data: for CIDRA
raddr->S + setup + CLK->rdata, for the kit raddr->rdata, which includes the port buffer
ORFS inserted), the whole block's worst setup and hold slack, and at typ the read-path
area and the power. `reports/block.md` gives every number and says what each counts.

## LVS

| file | what it does |
|---|---|
| `run_lvs.py` | LVS of the routed block with the kit's KLayout deck (`run_lvs.py --run_mode=deep`), judged strictly by `cidra.flow.kit.run_lvs`. Prints MATCH or MISMATCH with reasons and exits 1 on a mismatch, 2 on an error |
| `lvs_fault.py` | planted fault: a LEF pin of `cidra_sspd_mux16_x1` is moved off its layout shape, the block is routed again, and the script shows that LVS (and, with `--drc`, the kit DRC) fails |

From the repository root:

    PYTHONPATH=. .venv/bin/python block/run_lvs.py                  # -> build/block/lvs/
    PYTHONPATH=. .venv/bin/python block/lvs_fault.py [--drc]        # flow + LVS -> build/block_fault/
    PYTHONPATH=. .venv/bin/python block/lvs_fault.py --skip-flow    # LVS only, on the existing faulty GDS

What `run_lvs.py` does (all outputs are in `build/block/lvs/`):
1. `lib/cidra.cdl` (the library's CDL view, `cidra.views.cdl`): every cell in
   `cidra.cells.CELLS`, taken from the hand schematics. Shared sub-circuits (`cidra_rfleg`,
   `cidra_cpg`) are written once; the writer stops if two copies differ. The tap and
   tapfill cells are empty subcircuits, and so are the kit fillers.
2. OpenROAD in batch (`write_cdl.tcl`): `read_db 6_final.odb`, then
   `write_cdl -include_fillers -masters {kit sg13g2_stdcell.cdl, lib/cidra.cdl}`. This writes only
   the top subcircuit, so `rf16x8.cdl` = the kit CDL + `cidra.cdl` + the top.
3. `6_final_lvs.gds`: a copy of `6_final.gds` in which the CIDRA instances are flattened
   into the top. The geometry does not change, the kit cells stay hierarchical, and the texts
   of the CIDRA cells are removed (texts only). The reasons, both found on the first runs:
   * Hierarchical: every CIDRA cell that has devices came out NoMatch. The cells have no
     taps of their own, so their NMOS and PMOS bulks reach VSS/VDD only through the
     `cidra_tap` cells in the parent. Extracted on its own, a cell therefore has extra
     floating bulk pins (for example `cidra_decap_8 VSS VDD $3 $4`). The cell sign-off uses a
     flat tap|cell|tap row for the same reason. Once the layout is flat, KLayout flattens the
     CIDRA schematic subcircuits to match.
   * Flat, with texts: every circuit matched, but the deck's strict port check
     (`flag_missing_ports`) still reported "Netlists don't match". The reason is that the
     CIDRA pin texts (D0, S0, PUb, DYN1, ...) became extra top-level ports.
   No flag is relaxed: `--ignore_top_ports_mismatch` and `--disable_extra_rules` are not used.
4. The kit's `run_lvs.py --run_mode=deep --topcell=rf16x8` in the emptied `run/`.

What CI checks: `run_lvs.py` on the good block says MATCH ("Congratulations! Netlists
match.", no errors; `test_kit_lvs_on_the_merged_gds`), and `lvs_fault.py` routes the
block again with both RECTs of pin D0 of `cidra_sspd_mux16_x1` moved by (-7.22, -1.44) um
(`cidra.checks.faults.lef_pin_moved`, to an empty Metal1 spot of the cell; the LEF is
`build/block_fault/cidra_fault.lef`, passed to make as `ADDITIONAL_LEFS=`, with
`WORK_HOME=build/block_fault`) and must find LVS MISMATCH
(`test_planted_lef_pin_moved_fails_the_block`). The flow itself does not notice the
fault: the router lands on the moved pin, where the GDS has no metal, so the D0 gates
of the read muxes float in the layout. `--drc` runs the kit DRC on the faulty GDS too.
