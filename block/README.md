# rf16x8: a placed-and-routed SSPD register-file read port

A 16-entry x 8-bit register file: storage and write port in kit cells, and one read port
made of eight `cidra_sspd_mux16_x1` (one per bit), plus a 1-bit port `rd32` that reads
bits 1:0 of every word as 32 entries through one `cidra_sspd_mux32_x1` (the split-bitline
mux, self-tapped: `tapcell.tcl` locks it in a middle row first and taps around it). ORFS places and routes it on
`ihp-sg13g2`, and the kit's full DRC then checks the final GDS.

## Files

| file | what it does |
|---|---|
| `gen_netlist.py` | writes `build/block/rf16x8.v`, the hand netlist (see below). It stops if any CIDRA cell except `cidra_tap` is missing from it |
| `config.mk` | ORFS design config: `SYNTH_NETLIST_FILES` (no synthesis), `ADDITIONAL_LEFS/_GDS/_TYP_LIBS/_SLOW_LIBS`, `CORE_UTILIZATION 35`, `PLACE_DENSITY 0.60`, `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2` (the kit's fill cells only) |
| `constraint.sdc` | `clk`, 5.0 ns period, 20 % input and output delays |
| `pre_floorplan.tcl` | `add_global_connection` VDD/VSS + `global_connect`, then `set_dont_touch` on every CIDRA instance |
| `pre_cts.tcl` | `unset_dont_touch` on the SSPD muxes so that CTS can drive their CLK pins |
| `tapcell.tcl` | replaces the platform's tap step (which only runs `cut_rows`). It first locks the self-tapped cells (the split 32-input muxes, 51 um wide, more than a tap gap, whose LEF gives their tie centres as `PROPERTY CIDRA_TIES`) in the middle rows, then places `cidra_tap` at both ends of every free stretch of every row, with centres at most `CIDRA_TAP_PITCH` apart. The pitch comes from `cidra.tech.tech().tap_pitch` and is 39.84 um. The script then measures every row, counting the self-tapped cells' ties as taps, and stops the flow if any gap is larger than the pitch |
| `run_drc.py` | the kit's `run_drc.py` (main + extra decks, `--no_density`, `--mp=nproc`), called through `cidra.flow.kit.run_drc`. It prints the marker count for each rule |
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

## How to run

    cd /work/main
    PYTHONPATH=. .venv/bin/python -m cidra.build          # build/gds/cidra.gds, lib/cidra.{lef,v}
    PYTHONPATH=. .venv/bin/python block/gen_netlist.py    # build/block/rf16x8.v
    # optional functional check (zero-delay models; specify blocks ignored):
    K=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    iverilog -g2012 -gno-specify -o build/block/tb.vvp block/tb_rf16x8.v \
        build/block/rf16x8.v lib/cidra.v $K/sg13g2_stdcell.v $K/sg13g2_udp.v && vvp -n build/block/tb.vvp
    # place and route:
    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/work/main/block/config.mk \
        WORK_HOME=/work/main/build/block NUM_CORES=$(nproc)
    # kit DRC on results/ihp-sg13g2/rf16x8/base/6_final.gds -> build/block/drc/
    PYTHONPATH=. .venv/bin/python block/run_drc.py

Icarus prints "sorry: ifnone with an edge-sensitive path" for the kit models; these
messages are harmless with `-gno-specify`. To rerun the flow from scratch, first delete
`build/block/{results,logs,objects,reports}`.

## Measured (2026-12-16, 8 cores; one run after the VDD/VSS fix below)

* Testbench: `PASS: 16 words written and read back`.
* ORFS: every stage from the hand netlist to `6_final.gds` finished (make exit 0).
  * Wall time: 180 s for the whole flow (`/usr/bin/time`: 3:00.03). Detailed routing took 1:31.
  * Detailed-route violations: 332, 145 and 142 after the first three iterations, then
    **0** at the end (`5_2_route.log`, DRT-0199). Antenna checks: 0 net and 0 pin
    violations.
  * Size: the die is 211.685 x 211.685 um and the core area is 30630.7 um^2. The final
    design area is 16350 um^2, 53 % utilisation.
  * Taps: `tapcell.tcl` placed 276 `cidra_tap` in 46 rows. The largest tap-centre gap
    it measured is 35.04 um (row ends mirrored), against a 39.84 um limit.
  * Timing (`6_finish.rpt`, typ corner as the platform sets it up): worst setup slack
    2.91 ns at 5 ns, period_min 2.09 ns, worst hold slack 0.22 ns, 0 setup and 0 hold
    violations.
    * To meet hold, `repair_timing` inserted 128 `sg13g2_dlygate4sd3_1`, one on every
      flop Q. The reason is the SSPD mux's D hold time: the Liberty gives 0.32 ns against
      CLK, which is longer than the flop's clock-to-Q. This costs area, and the read
      port needs a better answer, for example clocking the flops on the other edge or
      relaxing the cell's hold contract.
  * Final netlist: every hand CIDRA cell is still there (`6_final.v`/DEF: 8 sspd_mux16_x1,
    1 each of the other muxes and the CPG, 2 spare, 8 antenna, 12 decaps, 4 tapfills,
    1 tiehilo). Fillers: 225 `sg13g2_fill_1` and 3761 `sg13g2_fill_2`.
* Kit DRC (`run_drc.py` main + extra decks, `--no_density`, `--mp=8`) on `6_final.gds`:
  **0 markers**, 139 s wall ("KLayout DRC Check Passed"). The GDS holds the real CIDRA
  layouts (for example, `cidra_sspd_mux16_x1` has 553 shapes).

## With the 32-input muxes (2026-12-16, 8 cores shared with characterisation runs)

* First try: detailed placement failed (DPL-0036) on the two 32-input SSPD muxes: at
  about 48 um they are wider than any stretch between two taps (39.84 um pitch), and,
  tapless, they would also have left Activ beyond LU.b of any tie. They now carry a
  tap's ties at both ends and between their halves and are placed first.
* Second try: kit DRC found 16 Cnt.b markers where the middle tie's rail contact (not
  on a site centre) met a kit cell's rail contact in the row across the rail; the tie
  now sits on whole sites, like every kit rail contact.
* Final run: detailed route 0 violations, kit DRC 0 markers (355 s), kit LVS MATCH;
  `tb_rf16x8.v` passes on both netlists. Side by side: `reports/block.md`.

## Issue found along the way

The platform adds its global connections only in `pdn.tcl`. If `pre_floorplan.tcl` runs
`global_connect` with no rules of its own, OpenROAD warns "ODB-0378 Global connections
are not set up". The dont_touch CIDRA instances are then skipped by the later
`global_connect` (ODB-0383), which left 82 VDD/VSS pins unconnected. `pre_floorplan.tcl`
therefore adds the same VDD/VSS rules as the platform before it connects.

## Not done

* Density DRC.
* A timing sign-off of the dynamic mux beyond the Liberty contract.

## Side by side

The same block with the read port built the way users do today: per `rdata` bit a 16:1
tree of 5 `sg13g2_mux4_1` (level 1: S0/S1 = `raddr[1:0]`, level 2: `raddr[3:2]`), no
read decoder, no CIDRA cells, the platform's own tap step. Storage and write port are
identical; both read ports drive the `rdata` ports directly (no output register).

    PYTHONPATH=. .venv/bin/python block/gen_netlist.py --kit-mux  # build/block_kit/rf16x8_kit.v
    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/work/main/block/config_kit.mk \
        WORK_HOME=/work/main/build/block_kit NUM_CORES=$(nproc)
    PYTHONPATH=. .venv/bin/python block/compare.py                # -> reports/block.md

`config_kit.mk` keeps `CORE_UTILIZATION 35`, `PLACE_DENSITY 0.60`, the SDC and the fill
cells of `config.mk`. The default `gen_netlist.py` output is unchanged (same md5), and
`tb_rf16x8.v` also passes on the kit netlist. `compare.py` reads both runs and calls
OpenROAD on each `6_final.odb` (typ and slow Liberty); `reports/block.md` says what each
number counts. Headline numbers (2026-12-16, CIDRA | kit):

* Read-path cell area (the 8-bit port): 1371.7 | 1698.3 um^2. The CIDRA block also
  carries 128 (2090.2 um^2) hold-repair delay cells for the SSPD mux's D hold time
  (kit block: 0). Mostly because of these, plus the CIDRA spare cells and decaps, all
  std cells together take 17577.9 | 13007.4 um^2.
* Core area: 33443.0 | 30630.7 um^2.
* Routed wirelength: 28013 | 20122 um. Metal2: 13048 | 9329 um.
  Global-route Metal2 usage: 14.68 % | 11.42 %.
* Read delay (address to data, 8-bit port): typ 1.262 | 1.418 ns, slow 2.003 | 2.236 ns.
  For CIDRA this is raddr->S + setup + CLK->rdata. The kit path also includes the
  `output*` port buffer that ORFS inserted. The CIDRA `rdata` has no such buffer.
* Power (typ, input activity 0.2, 5 ns clock): 4.6074 | 4.1568 mW.
* Detailed-route violations: 379 -> 154 -> 116 -> 38 -> 0 | 346 -> 67 -> 67 -> 0.
  (Both blocks with the rd32 port, 2026-12-16; numbers from `reports/block.md`.)

## LVS

| file | what it does |
|---|---|
| `run_lvs.py` | LVS of the routed block with the kit's KLayout deck (`run_lvs.py --run_mode=deep`), judged strictly by `cidra.flow.kit.run_lvs`. Prints MATCH or MISMATCH with reasons and exits 1 on a mismatch, 2 on an error |
| `lvs_fault.py` | planted fault: a LEF pin of `cidra_sspd_mux16_x1` is moved off its layout shape, the block is routed again, and the script shows that LVS (and, with `--drc`, the kit DRC) fails |

    cd /work/main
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
3. `6_final_lvs.gds`: a copy of `6_final.gds` in which the 317 CIDRA instances are flattened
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
     CIDRA pin texts (D0, S0, PUb, DYN1, ...) became extra top-level ports (231 layout top
     pins against 29 in the schematic).
   No flag is relaxed: `--ignore_top_ports_mismatch` and `--disable_extra_rules` are not used.
4. The kit's `run_lvs.py --run_mode=deep --topcell=rf16x8` in the emptied `run/`.

Measured (2026-12-16, 8 cores):
* `run_lvs.py` on the good block: **MATCH** ("Congratulations! Netlists match.", no errors).
  In the top circuit, layout and schematic both have 643 devices (the flattened CIDRA
  devices) and 563 kit subcircuit instances. Wall time 35.5 s (`/usr/bin/time`): write_cdl
  and the flatten 1.4 s, the kit LVS 33.7 s. An earlier run took 54 s while the fault flow
  was running on the same cores.
* Planted fault (`lvs_fault.py`): both RECTs of pin D0 of `cidra_sspd_mux16_x1` were moved
  by (-7.22, -1.44) um, using `cidra.checks.faults.lef_pin_moved`, to an empty Metal1 spot of
  the cell. The LEF is `build/block_fault/cidra_fault.lef`, passed to make as
  `ADDITIONAL_LEFS=`, with `WORK_HOME=build/block_fault`.
  * The ORFS flow still finished: make exit 0 in 336 s, and detailed routing reported
    0 violations.
  * LVS: **MISMATCH**. The top is NoMatch, with 8 extra floating layout nets (the D0 gates of
    the 8 read muxes, which the router no longer reaches), 78 nets not matched and 8 devices
    not matched. The LVS took 33-35 s.
  * Kit DRC (`--drc`): **8 markers, all M1.d** (minimum Metal1 area). These are the router's
    Metal1 landings on the moved pin, which no cell metal surrounds. The whole
    `--skip-flow --drc` run took 213 s. The script prints "FAULT CAUGHT" and exits 0.
* Note: `run_lvs.py` imports its own copy of the LVS steps. The first fault run (6:06 wall)
  loaded the older hierarchical version, so only the `--skip-flow` reruns above count.
