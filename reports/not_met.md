# Figures not yet met

The one list of the targets the project states (../shared/MISSION.md and the open issues) that the committed results do not meet. Written by `python -m cidra.checks.not_met --write`; `tests/test_not_met.py` measures every target again and fails when this file differs (a target unmet but not listed, or listed but met). CI prints the list at the end of every run, and `make release` refuses while it holds a row.

## Not met (16)

| key | target | measured | where measured | issue |
|---|---|---|---|---|
| sizing_equal_delay | sizing step two: extracted fall = rise within the loop's tolerance (lib/sizing.json loop.tol_delay) in every SSPD cell | fall - rise +11.5 % (cidra_sspd_mux8_x1) to +26.9 % (cidra_sspd_mux32_x2) in 6 of 6 SSPD cells, against 2 % | lib/sizing.json (make size) | 20 |
| sspd_clk_to_z | SSPD CLK->Z rise and fall <= 300 ps (8:1, 16:1), <= 380 ps (32:1), typ, CLK slew 0.0966 ns, 0.0234 pF | 12 of 12 arcs over: 327 ps (cidra_sspd_mux16_x2 cell_rise) to 648 ps (cidra_sspd_mux32_x1 cell_fall, limit 380) | lib/cidra_typ_1p20V_25C.lib (make lib) | 20 |
| sspd_hold | SSPD S/D hold met from same-edge sg13g2_dfrbpq_1 flip-flops with no repair: slack >= 0.050 ns at typ and slow, >= 0 at the other four corners | 24 of 36 cell-corners short; worst -0.406 ns (cidra_sspd_mux32_x1, slow); worst at typ -0.250 ns, worst at slow -0.406 ns | OpenSTA on lib/*.lib (cidra.flow.sta.mux_timing) | 20 |
| footless_hold | footless S/D hold met from same-edge sg13g2_dfrbpq_1 flip-flops: slack >= 0 at all six corners | 11 of 18 cell-corners short; worst -0.219 ns (cidra_dmux32, slow); worst at typ -0.123 ns, worst at slow -0.219 ns | OpenSTA on lib/*.lib (cidra.flow.sta.mux_timing) | none open (reference cells) |
| sspd16_area | cidra_sspd_mux16_x1 area <= 0.61 x the kit mux4 tree | 0.6381 x the tree | lib/cidra.lef, kit LEF | 20 |
| energy_vs_footless | SSPD energy >= 15 % below the footless mux at equal UNG at Pout(1) 0.9, 8/16/32 inputs, 2 and 3 FO4, typ | -83.0 % (8:1, 2FO4) to +10.0 % (16:1, 3FO4) in 6 of 6 width/load pairs | reports/acceptance.md (make report) | 20, 21 |
| energy_vs_first_circuit | 16:1 SSPD energy per cycle <= the first circuit's at every Pout(1), 2 and 3 FO4, typ | 2 of 18 points above the first circuit, up to +2.6 % (2FO4) | reports/acceptance.md (make report) | 20 |
| energy_break_even | SSPD break-even with the footless mux at equal UNG at Pout(1) <= 0.75, typ | break-even above 0.75 in 6 of 6 width/load pairs | reports/acceptance.md (make report) | 21 |
| random_read_energy | SSPD energy per read in a random-read workload <= 0.7 x the kit tree's, input drivers counted | not measured yet (no random-read workload in reports/acceptance.md) | reports/acceptance.md (make report) | 21 |
| mc_ung | Monte Carlo, cidra_sspd_mux16_x1, 500 local and 500 global samples: 0 function failures, UNG failure rate below 144/500 (28.8 %) | UNG failures 147/500 (29.4 %, combined); function failures 0 | reports/mc.md (make mc; measured on the first 16:1 circuit, the self-timed one not yet) | 21 |
| block_area | CIDRA block std-cell area (excl. fill) <= the kit-mux block's | 16086.5 against 13007.4 (1.24 x), limit 1 x the kit-mux block | reports/block.md (make block) | 22 |
| block_metal2 | CIDRA block routed Metal2 wirelength <= 0.85 x the kit-mux block's | 12753 against 9329 (1.37 x), limit 0.85 x the kit-mux block | reports/block.md (make block) | 22 |
| block_hold_cells | 0 hold-repair cells in the CIDRA block | 32 (522.5 um^2) in the CIDRA block | reports/block.md (make block); CI's routed block (tests/test_block.py) | 20, 22 |
| block_limits | 0 max slew / cap / fanout violations in the routed CIDRA block (the Liberty limits, block/spec.json) | max slew / cap / fanout violations 0 / 0 / 1 | reports/block.md (make block); CI's routed block (tests/test_block.py) | 22 |
| block_density | the routed CIDRA block passes the kit's density rules (run_drc.py with density) | 7 rules below their minimum: AFil.g 20.55 % (min 35), GFil.g 13.52 % (min 15), M1.j 18.61 % (min 35), M2.j 15.96 % (min 35), M3.j 18.26 % (min 35), M4.j 25.41 % (min 35), M5.j 32.10 % (min 35) | reports/block.md (make block); CI's routed block (tests/test_block.py) | 22 |
| lef_antenna | antenna data (ANTENNAGATEAREA / ANTENNADIFFAREA) on every CIDRA signal pin | 1 of 365 signal pins carry antenna data | lib/cidra.lef | 23 |

## Checked and met (2)

| key | target | measured | where measured | issue |
|---|---|---|---|---|
| sspd16_hold_margin | 16:1 SSPD worst-state S/D hold (after Z held 0, held 1, rose, fell) at least 50 ps below the minimum CLK->Q of sg13g2_dfrbpq_1, typ and slow | worst -170 ps against 154 ps (cidra_sspd_mux16_x2, typ): margin 324 ps | reports/acceptance.md (make report; cidra/study/hold.py) | 18 |
| block_read_delay | CIDRA block read delay (typ) <= 0.8 x the kit-mux block's | 1.11 against 1.418 (0.78 x), limit 0.8 x the kit-mux block | reports/block.md (make block) | 22 |
