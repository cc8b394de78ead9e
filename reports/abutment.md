# Abutment: every CIDRA cell beside and across the rail from every kit macro and CIDRA cell

Written by `python -m cidra.flow.signoff` (`make`) from the kit's DRC (`run_drc.py --no_density`, main and extra decks, LU on) on the benches of `cidra/flow/abutment.py`; every marker of the result databases is counted, one outside every bench fails.

| section | what is checked | count |
|---|---|---|
| side | seams X\|K and K\|X, K every macro of the kit's stdcell LEF, unmirrored and mirrored, in N and FS rows | 6384 |
| pair | seams between two CIDRA cells (A\|B, and A\|B mirrored) | 741 |
| rail | a kit macro or CIDRA cell over and under a copy of X (across VDD and VSS) | 1957 |
| rail, offset | of them, the first over a copy of X, starting 0, 1, 2 or 3 sites into it | 1119 |
| fill | the kit's 1- and 2-site spacers between two X, X across the rail | 38 |
| cell | each cell between two taps (cells with their own ties alone) | 19 |

218 benches, 949 rows, 155.4 mm of row (0.588 mm2), 19 CIDRA cells.
Markers: 0 (KLayout counts 0); outside every bench: 0.

## Markers by rule

| rule | markers |
|---|---|
| - | 0 |

## Markers by CIDRA cell

| cell | own bench | beside and across |
|---|---|---|
| cidra_antenna | 0 | 0 |
| cidra_cpg | 0 | 0 |
| cidra_decap_16 | 0 | 0 |
| cidra_decap_4 | 0 | 0 |
| cidra_decap_8 | 0 | 0 |
| cidra_dmux16 | 0 | 0 |
| cidra_dmux32 | 0 | 0 |
| cidra_dmux8 | 0 | 0 |
| cidra_spare | 0 | 0 |
| cidra_sspd_mux16_x1 | 0 | 0 |
| cidra_sspd_mux16_x2 | 0 | 0 |
| cidra_sspd_mux32_x1 | 0 | 0 |
| cidra_sspd_mux32_x2 | 0 | 0 |
| cidra_sspd_mux8_x1 | 0 | 0 |
| cidra_sspd_mux8_x2 | 0 | 0 |
| cidra_tap | 0 | 0 |
| cidra_tapfill_2 | 0 | 0 |
| cidra_tapfill_4 | 0 | 0 |
| cidra_tiehilo | 0 | 0 |

## Places with markers (0; the first 40)

| section | bench | cells touched | rule | markers |
|---|---|---|---|---|
| - | - | - | - | 0 |
