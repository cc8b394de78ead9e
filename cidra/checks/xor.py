"""XOR of Activ, GatPoly and Metal1 between each CIDRA cell and every kit cell.

Both cells are aligned at the origin (prBoundary lower left); the kit cell is also
tried mirrored about the vertical axis (FN).  A CIDRA cell equal to a kit cell on
all three layers in either orientation is a copy.  For each cell the closest kit
cell (smallest XOR area) is reported.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from ..tech import tech

LAYERS = ("Activ", "GatPoly", "Metal1")


def _shapes(cell, key, width=None):
    lay, dt = tech().layers[key]
    polys = cell.get_polygons(layer=lay, datatype=dt)
    if width is not None:                       # FN: mirror about x = width / 2
        polys = [p.copy().mirror((width / 2, 0), (width / 2, 1)) for p in polys]
    return polys


def _width(cell) -> float:
    lay, dt = tech().layers["prBoundary"]
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=lay, datatype=dt)]
    return round(max(b[1][0] for b in boxes), 4) if boxes else 0.0


def xor_area(a, b, mirror=False) -> float:
    w = _width(b) if mirror else None
    total = 0.0
    for key in LAYERS:
        diff = gdstk.boolean(_shapes(a, key), _shapes(b, key, w), "xor")
        total += sum(p.area() for p in diff)
    return total


@dataclass
class Closest:
    cell: str
    kit_cell: str
    mirrored: bool
    area: float         # um2 of XOR over the three layers

    @property
    def equal(self) -> bool:
        return self.area < 1e-6


def closest_kit_cells(cells: dict) -> list:
    """For each gdstk cell in `cells` (name -> cell), the kit cell with least XOR."""
    kit = [c for c in gdstk.read_gds(str(tech().sources["gds"])).cells if _width(c) > 0]
    out = []
    for name, cell in cells.items():
        best = min(((xor_area(cell, k, m), k.name, m) for k in kit for m in (False, True)))
        out.append(Closest(name, best[1], best[2], round(best[0], 4)))
    return out


def main() -> int:
    from ..flow.benches import build_cells
    rows = closest_kit_cells({n: lay.cell for n, lay in build_cells().items()})
    print("| cell | closest kit cell | mirrored | XOR area um2 |\n|---|---|---|---|")
    for r in rows:
        print(f"| {r.cell} | {r.kit_cell} | {'FN' if r.mirrored else 'N'} | {r.area:.3f} |")
    copies = [r.cell for r in rows if r.equal]
    print(f"\n{len(copies)} cell(s) equal to a kit cell{': ' + ', '.join(copies) if copies else ''}")
    return 1 if copies else 0


if __name__ == "__main__":
    raise SystemExit(main())
