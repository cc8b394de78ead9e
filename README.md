# CIDRA

A standard-cell library for the IHP SG13G2 open kit, drawn by Python (gdstk) from a
rule table read from the kit itself, for register-file read ports built from
static-switching pulse domino (SSPD) multiplexers: the rule table, the row template,
the row cells, the dynamic read muxes, and strict sign-off.

## Two commands

On a chip machine (kit in `$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` = the kit tools'
Python, KLayout, ngspice):

    make         # venv from PyPI, build every cell and view, DRC + LVS, print the table
    make test    # the tests (pytest, on all cores), planted faults included

`.ci/run` runs `make test`. Everything is written to `build/` (git-ignored) except the
committed views in `lib/`.

## Cells

| cell | sites | what it is |
|---|---|---|
| cidra_tap | 3 | NWell tie + substrate tie (rail strips and a tall contact column in each); LEF `CORE WELLTAP` |
| cidra_tapfill_2, _4 | 2, 4 | tap-fillers: spacers whose rail strips tie both wells (no GatPoly, unlike the kit's fill cells); `CORE SPACER` |
| cidra_decap_4, _8, _16 | 4, 8, 16 | MOS decaps: NMOS gates on VDD, PMOS gates on VSS, long channel; `CORE SPACER` |
| cidra_tiehilo | 4 | tie-high (HI) and tie-low (LO) in one cell, no gate on a rail |
| cidra_antenna | 2 | antenna diode on the kit's `dantenna` (N+ to substrate), pin A; `CORE ANTENNACELL` |
| cidra_spare | 8 | spare inverter, NAND2 and NOR2; INV and NOR2 inputs tied to VSS, NAND2 inputs to VDD, by Metal1 straps an ECO cuts |
| cidra_dmux8, cidra_dmux16 | 23, 38 | conventional footless domino read muxes (reference), keeper ratio 7 % |
| cidra_cpg | 16 | conditional pulse generator (CLK, DYN1 in; CLKd, CLKi, PUb out) |
| cidra_sspd_mux8_x1/_x2, cidra_sspd_mux16_x1/_x2 | 46-62 | SSPD read muxes: CPG, M1, keeper M2, isolation M4, DYN2 keeper MN2, output inverter (1 or 2 fingers), legs |

Logic cells are tapless: place a `cidra_tap` at least every `tap_pitch` (39.84 um,
from LU.a/LU.b) along each row. Kit cells are self-tapped and abut CIDRA cells on
both sides, in N and FS rows.

The dynamic muxes, their transistors' roles and their timing contract are described in
`schematics/README.md`; device sizes live in `lib/sizing.json` (seed values until the
sizing loop runs), read by both the schematics and the layout generators.
`reports/area.md` compares each mux with the kit's mux4/mux2 tree of the same width.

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
* tap pitch = 2 * min(LU.a, LU.b), rounded down to whole sites.

A missing `PDK_ROOT`, file or key stops with a `TechError` naming the file and key.
`cidra/layout/cell.py` derives the device bands from rule names (for example the
NMOS band starts where a gate keeps pSD.j from a neighbour's substrate-tie pSD).

## Sign-off (`cidra/flow/`)

* **DRC**: one run of the kit's `run_drc.py --no_density` (main and extra decks; never
  `--disable_extra_rules`), `--mp=$(nproc)`, on a flat bench holding every cell
  (tapless cells between two `cidra_tap`) and the abutment array: for every cell a row
  `tap | sg13g2_inv_1 | X | X | sg13g2_nand2_1 | tap`, rows stacked N/FS/N... Markers
  from the `.lyrdb` are attributed to the bench they touch.
* **LVS**: the kit's `run_lvs.py`, one process per cell in parallel, each on a flat row
  `tap | cell | tap` (tap cells: `cell | cidra_decap_4 | cell`, whose bulks prove the
  ties) against a wrapper of the hand schematics. Pass only when the log says
  `Congratulations! Netlists match.` and has no `ERROR :`, `Port mismatch` or
  `Netlists don't match` line; the run folder is emptied first, as run_lvs.py reports
  the errors of every old log in it.
* **Views**: `lib/cidra.lef` (pins from Metal1 connected to each pin, the rest OBS)
  and `lib/cidra.v`; tests regenerate both and compare.

## Schematics

`schematics/<cell>.sp`, written by hand with X-cards (`XMN0 d g s b sg13_lv_nmos
w= l=`, `XD0 a c dantenna w= l=`) so ngspice runs them. KLayout's LVS reader does not
take X-cards for kit devices (it treats them as calls to missing subcircuits), so
`signoff.for_klayout` rewrites those cards as M/D cards; nothing else changes.

## Tests and planted faults

`tests/test_dynamic.py` (every mux, every select with data 0 and 1, typ and slow,
ngspice on the hand schematic against the Verilog model in Icarus; SSPD DYN1 crosses
VDD/2 exactly as often as Z; the CPG pulses only after DYN1 was low),
`tests/test_postlayout.py` (the same on Magic-extracted netlists, and the CPG with its
DYN1 feedback cut must fail), `tests/test_tech.py` (table from the kit, a modified JSON in `tests/fixtures`
changes it, errors name file and key), `test_signoff.py` (DRC, abutment, LVS, views
regenerated, LEF vs layout), `test_dc.py` (decap capacitance, tie levels at typ and
slow), `test_pin_access.py`, and `test_faults.py`: a spacing cut below M1.b (DRC),
the only contact of a gate node removed (LVS), tie HI/LO swapped (LVS), spare NAND2
and NOR2 inputs exchanged (LVS), a LEF pin moved off its shape (LEF-vs-layout), a
renamed copy of a kit cell (XOR), the CPG's DYN1 feedback cut (LVS of the CPG and of
an SSPD mux, and simulation of the extracted CPG).

## Reports (written by `make`, committed)

* `reports/pin_access.md`: for every input pin of CIDRA and (for comparison only) of
  sg13g2_stdcell, the vertical Metal2 tracks from which a legal Via1 lands, min and
  mean over all site placements and both orientations, on the platform track file
  (`$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl`, pitch 0.42) and the tech-LEF
  grid (0.48). Every CIDRA input must reach two tracks at every placement.
* `reports/xor.md`: XOR of Activ, GatPoly and Metal1 against every kit cell (origin
  aligned, also mirrored): the closest kit cell per CIDRA cell; none may be equal.

Run one stage alone: `PYTHONPATH=. .venv/bin/python -m cidra.flow.signoff`,
`... -m cidra.build`, `... -m cidra.checks.pin_access --lef lib/cidra.lef --kit`, or
`.venv/bin/python -m pytest tests/test_faults.py`.

## Notes on the toolchain

* KLayout LVS reads X-cards of `sg13_lv_nmos` as subcircuit calls (see above).
* `run_lvs.py` exits 0 on a mismatch and reports errors from stale logs in its run folder.
* A device-less cell (tap, tap-filler) extracts to an empty netlist, so it is checked
  through the bulks of a decap placed between two copies.
