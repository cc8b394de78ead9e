# CIDRA datasheets

Read from cidra_typ_1p20V_25C.lib, cidra_slow_1p08V_125C.lib, cidra_fast_1p32V_m40C.lib, cidra_typ_1p50V_25C.lib, cidra_slow_1p35V_125C.lib, cidra_fast_1p65V_m40C.lib; key number at typ (1.20 V, 25 C).

| cell | sites | area um2 | key number (typ) | page |
|---|---|---|---|---|
| cidra_tap | 3 | 5.44 | leakage: 0 nW | [cidra_tap.md](cidra_tap.md) |
| cidra_tapfill_2 | 2 | 3.63 | leakage: 0 nW | [cidra_tapfill_2.md](cidra_tapfill_2.md) |
| cidra_tapfill_4 | 4 | 7.26 | leakage: 0 nW | [cidra_tapfill_4.md](cidra_tapfill_4.md) |
| cidra_decap_4 | 4 | 7.26 | leakage: 0.5584 nW | [cidra_decap_4.md](cidra_decap_4.md) |
| cidra_decap_8 | 8 | 14.52 | leakage: 1.385 nW | [cidra_decap_8.md](cidra_decap_8.md) |
| cidra_decap_16 | 16 | 29.03 | leakage: 3.037 nW | [cidra_decap_16.md](cidra_decap_16.md) |
| cidra_tiehilo | 4 | 7.26 | leakage: 0.05387 nW | [cidra_tiehilo.md](cidra_tiehilo.md) |
| cidra_antenna | 3 | 5.44 | leakage: 0.05099 nW | [cidra_antenna.md](cidra_antenna.md) |
| cidra_spare | 8 | 14.52 | leakage: 0.2979 nW | [cidra_spare.md](cidra_spare.md) |
| cidra_dmux8 | 28 | 50.80 | CLK->Z rise (rising_edge): 316.7 ps | [cidra_dmux8.md](cidra_dmux8.md) |
| cidra_dmux16 | 38 | 68.95 | CLK->Z rise (rising_edge): 355.4 ps | [cidra_dmux16.md](cidra_dmux16.md) |
| cidra_dmux32 | 71 | 128.82 | CLK->Z rise (rising_edge): 489.8 ps | [cidra_dmux32.md](cidra_dmux32.md) |
| cidra_cpg | 22 | 39.92 | CLK->PUb fall (falling_edge): 657.7 ps | [cidra_cpg.md](cidra_cpg.md) |
| cidra_sspd_mux8_x1 | 49 | 88.91 | CLK->Z rise (rising_edge): 680.3 ps | [cidra_sspd_mux8_x1.md](cidra_sspd_mux8_x1.md) |
| cidra_sspd_mux8_x2 | 50 | 90.72 | CLK->Z rise (rising_edge): 617.7 ps | [cidra_sspd_mux8_x2.md](cidra_sspd_mux8_x2.md) |
| cidra_sspd_mux16_x1 | 67 | 121.56 | CLK->Z rise (falling_edge): 554.5 ps | [cidra_sspd_mux16_x1.md](cidra_sspd_mux16_x1.md) |
| cidra_sspd_mux16_x2 | 68 | 123.38 | CLK->Z rise (falling_edge): 473.2 ps | [cidra_sspd_mux16_x2.md](cidra_sspd_mux16_x2.md) |
| cidra_sspd_mux32_x1 | 106 | 192.33 | CLK->Z rise (rising_edge): 815.1 ps | [cidra_sspd_mux32_x1.md](cidra_sspd_mux32_x1.md) |
| cidra_sspd_mux32_x2 | 107 | 194.14 | CLK->Z rise (rising_edge): 717 ps | [cidra_sspd_mux32_x2.md](cidra_sspd_mux32_x2.md) |
