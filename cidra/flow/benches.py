"""Layout libraries: every cell drawn, written to one GDS; kit cells read from the kit's GDS.
(The DRC benches are in cidra/flow/abutment.py.)"""
from __future__ import annotations

from pathlib import Path

import gdstk

from ..cells import CELLS
from ..tech import TechError, read_cells, tech


def build_cells(names=None) -> dict:
    """name -> CellLayout, in CELLS order."""
    names = names or list(CELLS)
    return {n: CELLS[n].build() for n in names}


def write_library(layouts: dict, path: Path) -> Path:
    lib = gdstk.Library("CIDRA", unit=1e-6, precision=1e-9)
    for c in layouts.values():
        lib.add(c.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


def kit_cells(names) -> dict:
    """{name: gdstk.Cell} of the named kit cells, from the kit's stdcell GDS."""
    gds = tech().sources["gds"]
    found = read_cells(gds)
    missing = sorted(set(names) - set(found))
    if missing:
        raise TechError(f"kit cells not in {gds}: {missing}")
    return {n: found[n] for n in names}
