"""Layout libraries and DRC benches.

One DRC run checks everything: a flat top cell holding, far apart,
  * one bench per cell (tapless cells between two cidra_tap, tap cells alone), and
  * the abutment array: per cell a row  tap | kit cell | X | X | kit cell | tap,
    rows stacked N / FS / N ... so that rails, NWell and pSD meet both ways; a cell
    wider than half the tap pitch gets taps over and under its X|X seam.
Markers are attributed to the bench whose box they touch.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from ..cells import CELLS
from ..tech import tech

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_nand2_1")   # abutted left and right of each cell
BENCH_GAP = 6.0                                        # um between benches (>> any rule)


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
    lib = gdstk.read_gds(str(tech().sources["gds"]))
    found = {c.name: c for c in lib.cells}
    return {n: found[n] for n in names}


def _row(top, members, x, y, flip):
    """Place cells left to right; flip = FS orientation (mirrored about the row's top)."""
    h = tech().height
    for cell, width in members:
        if flip:
            top.add(gdstk.Reference(cell, (x, y + h), x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (x, y)))
        x += width
    return x


def drc_bench(layouts: dict, path: Path, top_name="CIDRA_DRC"):
    """Write the flat DRC bench; return (path, top name, {bench name: box})."""
    t = tech()
    h = t.height
    tap = layouts.get("cidra_tap") or CELLS["cidra_tap"].build()
    kit = kit_cells(KIT_NEIGHBOURS)
    prb = t.layers["prBoundary"]

    def width(c):
        polys = c.get_polygons(layer=prb[0], datatype=prb[1], depth=0)
        return round(max(p.bounding_box()[1][0] for p in polys), 4)

    top = gdstk.Cell(top_name)
    regions = {}
    y = 0.0
    for name, lay in layouts.items():
        members = [(lay.cell, lay.width)]
        if CELLS[name].kind == "logic":
            members = [(tap.cell, tap.width)] + members + [(tap.cell, tap.width)]
        x1 = _row(top, members, 0.0, y, False)
        regions[name] = (0.0, y - 0.5, x1, y + h + 0.5)
        y += h + BENCH_GAP
    y += BENCH_GAP
    k = 0                                   # row index: even rows N, odd rows FS
    for name, lay in layouts.items():
        left = [(tap.cell, tap.width), (kit[KIT_NEIGHBOURS[0]], width(kit[KIT_NEIGHBOURS[0]]))]
        right = [(kit[KIT_NEIGHBOURS[1]], width(kit[KIT_NEIGHBOURS[1]])), (tap.cell, tap.width)]
        seam = sum(w for _, w in left) + lay.width
        # A cell wider than half the tap pitch leaves the X|X seam out of latch-up
        # reach of the row's own ties: as a placer would, put a tap over and under
        # the seam, in the rows above and below (they share the wells).
        wide = 2 * lay.width > t.tap_pitch
        if wide:
            _row(top, [(tap.cell, tap.width)], seam - t.site * (tap.sites // 2 + 1), y + k * h, flip=bool(k % 2))
            k += 1
        x1 = _row(top, left + [(lay.cell, lay.width)] * 2 + right, 0.0, y + k * h, flip=bool(k % 2))
        regions[f"abut:{name}"] = (0.0, y + k * h + 0.3, x1, y + (k + 1) * h - 0.3)
        k += 1
        if wide:
            _row(top, [(tap.cell, tap.width)], seam - t.site * (tap.sites // 2 + 1), y + k * h, flip=bool(k % 2))
            k += 1
    regions["abutment"] = (0.0, y - 1, max(r[2] for r in regions.values()), y + k * h + 1)
    top.flatten()
    lib = gdstk.Library("CIDRA_DRC", unit=1e-6, precision=1e-9)
    lib.add(top)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path, top_name, regions
