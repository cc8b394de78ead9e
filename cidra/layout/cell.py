"""Row template and drawing primitives.

A CellLayout is a gdstk.Cell drawn on the kit's row template: prBoundary, Metal1
rails with VDD/VSS pins, NWell and the PMOS pSD region at the edges measured from
the kit's own cells.  All coordinates are micrometres, relative to the cell origin
(lower left of prBoundary).  Every rectangle is checked to lie on the kit grid.

Rows gives the y bands where devices go, each derived from rule names:

  n_y0..n_y1   NMOS Activ: its gate clear of a rail tie strip below (a tap's or a
               kit cell's: pSD.j, and Gat.c + Gat.d to the tie Activ), below NWell
               (NW.c) and below the PMOS pSD (pSD.j)
  p_y0..p_y1   PMOS Activ: inside the pSD region with pSD.i around the gate
  lo_cont_y    bottom of a GatPoly contact just above the NMOS band (Cnt.e)
  hi_cont_y    bottom of a GatPoly contact just below the PMOS band (Cnt.e)
  margin       Activ to the cell edge: Act.b across the seam, and pSD.c for PMOS
               next to a cell without PMOS pSD (whose neighbour pSD overhang is
               all the enclosure there is)
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from ..tech import Tech, tech

LABEL_SIZE = 0.1  # text height of pin labels (cosmetic; LVS reads only position)


@dataclass(frozen=True)
class Rows:
    n_y0: float
    n_y1: float
    p_y0: float
    p_y1: float
    lo_cont_y: float
    hi_cont_y: float
    margin: float

    @classmethod
    def of(cls, t: Tech) -> "Rows":
        r, e = t.rules, t.edges
        tie_activ_half = r["Cnt_a"] / 2 + r["Cnt_c"]
        n_y0 = t.snap(max(e["tie_psd_half"] + r["pSD_j"],
                          tie_activ_half + r["Gat_d"] + r["Gat_c"]))
        n_y1 = t.snap(min(e["nwell_y0"] - r["NW_c"], e["psd_y0"] - r["pSD_j"]), up=False)
        p_y0 = t.snap(e["psd_y0"] + r["pSD_i"])
        p_y1 = t.snap(e["psd_y1"] - r["pSD_i"], up=False)
        return cls(n_y0, n_y1, p_y0, p_y1,
                   lo_cont_y=t.snap(n_y1 + r["Cnt_e"]),
                   hi_cont_y=t.snap(p_y0 - r["Cnt_e"] - r["Cnt_a"], up=False),
                   margin=t.snap(max(r["Act_b"] / 2, r["pSD_c"] - e["psd_ext_x"])))


class GridError(ValueError):
    pass


class CellLayout:
    """One cell: the template plus primitives that draw on it."""

    def __init__(self, name: str, sites: int, *, nwell: bool = True, pmos_psd: bool = True,
                 t: Tech | None = None):
        self.t = t or tech()
        self.name, self.sites = name, sites
        self.width = round(sites * self.t.site, 4)
        self.height = self.t.height
        self.cell = gdstk.Cell(name)
        self.rows = Rows.of(self.t)
        self.pins: dict[str, dict] = {}      # name -> direction, use, Metal1 rects
        self._template(nwell, pmos_psd)

    # ---- basic shapes -------------------------------------------------
    def _on_grid(self, v: float) -> float:
        g = self.t.grid
        n = round(v / g)
        if abs(n * g - v) > 1e-6:
            raise GridError(f"{self.name}: {v} is off the {g} um grid")
        return round(n * g, 4)

    def rect(self, layer: str, x0, y0, x1, y1):
        x0, x1 = sorted((self._on_grid(x0), self._on_grid(x1)))
        y0, y1 = sorted((self._on_grid(y0), self._on_grid(y1)))
        lay, dt = self.t.layers[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
        return (x0, y0, x1, y1)

    def label(self, layer: str, text: str, x, y):
        lay, dt = self.t.layers[layer]
        self.cell.add(gdstk.Label(text, (x, y), layer=lay, texttype=dt, magnification=LABEL_SIZE))

    # ---- template -----------------------------------------------------
    def _template(self, nwell: bool, pmos_psd: bool):
        t, e, w, h = self.t, self.t.edges, self.width, self.height
        self.rect("prBoundary", 0, 0, w, h)
        half = t.rail_w / 2
        self.pin("VSS", 0, -half, w, half, direction="INOUT", use="GROUND")
        self.pin("VDD", 0, h - half, w, h + half, direction="INOUT", use="POWER")
        if nwell:
            self.rect("NWell", -e["nwell_ext_x"], e["nwell_y0"], w + e["nwell_ext_x"], e["nwell_y1"])
        if pmos_psd:
            self.rect("pSD", -e["psd_ext_x"], e["psd_y0"], w + e["psd_ext_x"], e["psd_y1"])
        # pSD along VSS as every kit cell draws it (its substrate tie's implant), tie or
        # not: the implant then runs unbroken along and across rows, whatever abuts
        self.rect("pSD", -e["psd_ext_x"], -e["tie_psd_half"], w + e["psd_ext_x"], e["tie_psd_half"])

    # ---- pins ---------------------------------------------------------
    def pin(self, name: str, x0, y0, x1, y1, *, direction="INPUT", use="SIGNAL", label=True):
        """A Metal1 pin shape: drawing + pin purpose, and the LVS text on Metal1.text."""
        box = self.rect("Metal1", x0, y0, x1, y1)
        self.rect("Metal1_pin", x0, y0, x1, y1)
        if name not in self.pins:
            self.pins[name] = dict(direction=direction, use=use, rects=[])
            if label:
                self.label("Metal1_text", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        self.pins[name]["rects"].append(box)
        return box

    # ---- contacts -----------------------------------------------------
    def cont_column(self, xc, y0, y1, *, metal=True):
        """Contacts centred at xc stacked from y0 up to at most y1 (cut edges).

        Returns (bottom, top) of the cut column; Metal1 covers it with the M1.c1 endcap."""
        r = self.t.rules
        a, b = r["Cnt_a"], r["Cnt_b"]
        n = max(1, int((y1 - y0 - a) / (a + b) + 1e-9) + 1)
        for i in range(n):
            yb = y0 + i * (a + b)
            self.rect("Cont", xc - a / 2, yb, xc + a / 2, yb + a)
        top = y0 + (n - 1) * (a + b) + a
        if metal:
            c1 = r["M1_c1"]
            self.rect("Metal1", xc - a / 2, y0 - c1, xc + a / 2, top + c1)
        return y0, round(top, 4)

    def cont_column_down(self, xc, y_top, y_min, *, metal=True):
        """Like cont_column, but packed against y_top (cut top) down to y_min."""
        r = self.t.rules
        a, b = r["Cnt_a"], r["Cnt_b"]
        n = max(1, int((y_top - y_min - a) / (a + b) + 1e-9) + 1)
        return self.cont_column(xc, round(y_top - a - (n - 1) * (a + b), 4), y_top, metal=metal)

    def poly_contact(self, xc, y_cont):
        """A GatPoly pad with one contact whose cut starts at y_cont, and its Metal1 pad."""
        r = self.t.rules
        a, d, c1 = r["Cnt_a"], r["Cnt_d"], r["M1_c1"]
        self.rect("GatPoly", xc - a / 2 - d, y_cont - d, xc + a / 2 + d, y_cont + a + d)
        self.rect("Cont", xc - a / 2, y_cont, xc + a / 2, y_cont + a)
        return self.rect("Metal1", xc - a / 2 - c1, y_cont, xc + a / 2 + c1, y_cont + a)

    # ---- devices ------------------------------------------------------
    def sd_pitch(self) -> float:
        """Centre of a contacted S/D to the near edge of the next gate (Cnt.a/2 + Cnt.f)."""
        r = self.t.rules
        return r["Cnt_a"] / 2 + r["Cnt_f"]

    def end_ext(self) -> float:
        """Activ beyond the centre of an end contact (Cnt.a/2 + Cnt.c)."""
        r = self.t.rules
        return r["Cnt_a"] / 2 + r["Cnt_c"]

    def gate(self, x0, length, y0, y1):
        """A GatPoly finger from y0 to y1 (endcaps are the caller's y0/y1)."""
        return self.rect("GatPoly", x0, y0, x0 + length, y1)

    # ---- ties (used by tap cells only: logic cells are tapless) ------
    def rail_ties(self, cont_x=None):
        """Substrate tie under VSS and NWell tie under VDD across the whole cell.

        The strips run edge to edge so that they merge with a neighbour's; one
        contact per site centre unless cont_x lists the contact centres."""
        t, r = self.t, self.t.rules
        half = r["Cnt_a"] / 2 + r["Cnt_c"]
        self.rect("Activ", 0, -half, self.width, half)          # P+ in the template's pSD
        self.rect("Activ", 0, self.height - half, self.width, self.height + half)
        if cont_x is None:
            cont_x = [(k + 0.5) * t.site for k in range(self.sites)]
        a = r["Cnt_a"]
        for yc in (0, self.height):
            for xc in cont_x:
                self.rect("Cont", xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)

    # ---- checks -------------------------------------------------------
    def edge_problems(self) -> list[str]:
        """Metal1 (rails aside) nearer the left or right edge than the rule table lets
        it: m1_edge (M1.b), or m1_edge_long (M1.e) where it runs over M1_e_cr along it."""
        t = self.t
        half = t.rail_w / 2
        m1 = gdstk.boolean(self.polygons("Metal1"),
                           gdstk.rectangle((-1, half), (self.width + 1, self.height - half)), "and")
        out = []
        for p in m1:
            (x0, _), (x1, _) = p.bounding_box()
            for side, d, lo, hi in (("left", x0, -1, t.m1_edge_long),
                                    ("right", self.width - x1, self.width - t.m1_edge_long, self.width + 1)):
                near = gdstk.boolean(p, gdstk.rectangle((lo, -1), (hi, self.height + 1)), "and")
                run = max((q.bounding_box()[1][1] - q.bounding_box()[0][1] for q in near), default=0.0)
                long = run > t.rules["M1_e_cr"] + 1e-6
                keep = t.m1_edge_long if long else t.m1_edge
                if d < keep - 1e-6:
                    out.append(f"{self.name}: Metal1 {d:.3f} um from the {side} edge, under the "
                               f"{'M1.e' if long else 'M1.b'} keep-out {keep} um")
        return out

    # ---- output -------------------------------------------------------
    def polygons(self, layer: str):
        lay, dt = self.t.layers[layer]
        return self.cell.get_polygons(layer=lay, datatype=dt)
