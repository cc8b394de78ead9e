# rf16x8: a placed-and-routed SSPD register-file read port (prototype for issue 8)

A 16-entry x 8-bit register file: storage and write port in kit cells, and one read port
made of eight `cidra_sspd_mux16_x1` (one per bit). ORFS places and routes it on
`ihp-sg13g2`, and the kit's full DRC then checks the final GDS.

## Files

| file | what it does |
|---|---|
| `gen_netlist.py` | writes `build/block/rf16x8.v`, the hand netlist (see below). It stops if any CIDRA cell except `cidra_tap` is missing from it |
| `config.mk` | ORFS design config: `SYNTH_NETLIST_FILES` (no synthesis), `ADDITIONAL_LEFS/_GDS/_TYP_LIBS/_SLOW_LIBS`, `CORE_UTILIZATION 35`, `PLACE_DENSITY 0.60`, `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2` (the kit's fill cells only) |
| `constraint.sdc` | `clk`, 5.0 ns period, 20 % input and output delays |
| `pre_floorplan.tcl` | `add_global_connection` VDD/VSS + `global_connect`, then `set_dont_touch` on every CIDRA instance |
| `pre_cts.tcl` | `unset_dont_touch` on the SSPD muxes so that CTS can drive their CLK pins |
| `tapcell.tcl` | replaces the platform's tap step (which only runs `cut_rows`). It places `cidra_tap` at both ends of every row, with centres at most `CIDRA_TAP_PITCH` apart. The pitch comes from `cidra.tech.tech().tap_pitch` and is 39.84 um. The script then measures every row and stops the flow if any gap is larger than the pitch |
| `run_drc.py` | the kit's `run_drc.py` (main + extra decks, `--no_density`, `--mp=nproc`), called through `cidra.flow.kit.run_drc`. It prints the marker count for each rule |
| `tb_rf16x8.v` | Icarus testbench on the hand netlist: writes 16 words, then reads them back |

### The netlist
* Storage: 128 `sg13g2_dfrbpq_1` (RESET_B = `rst_n`). Each one has a `sg13g2_mux2_1`
  hold/write feedback: A0 = Q, A1 = wdata, S = wsel.
* Write port: 4 `sg13g2_inv_1` and 16 `sg13g2_and4_1` decode `waddr`; 16 `sg13g2_and2_1`
  combine the result with `we`.
* Read port: 4 `sg13g2_inv_1` and 16 `sg13g2_and4_1` decode `raddr` to the one-hot
  `rsel[15:0]`. Per bit, one `cidra_sspd_mux16_x1` takes S0..S15 = `rsel`,
  D0..D15 = the 16 stored bits, CLK = `clk` and gives Z = `rdata[b]`. A `cidra_antenna`
  sits on every `rdata` bit.
* Spares, so that every CIDRA cell is used at least once: `cidra_sspd_mux16_x2`,
  `cidra_sspd_mux8_x1`, `cidra_sspd_mux8_x2`, `cidra_dmux8`, `cidra_dmux16` and `cidra_cpg`.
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

## Issue found along the way

The platform adds its global connections only in `pdn.tcl`. If `pre_floorplan.tcl` runs
`global_connect` with no rules of its own, OpenROAD warns "ODB-0378 Global connections
are not set up". The dont_touch CIDRA instances are then skipped by the later
`global_connect` (ODB-0383), which left 82 VDD/VSS pins unconnected. `pre_floorplan.tcl`
therefore adds the same VDD/VSS rules as the platform before it connects.

## Not done

* LVS of the routed block (`write_cdl` + the kit's `run_lvs.py --run_mode=deep`).
* Density DRC.
* A timing sign-off of the dynamic mux beyond the Liberty contract.
