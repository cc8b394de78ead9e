"""Planted faults: each damages a fresh copy of a cell (or a view) so that one
check must fail.  The tests run every fault and expect it caught.

  drc_spacing      Metal1 drawn M1.b - one grid step from a contact column (DRC)
  cut_contact      the only contact of a gate node removed (LVS)
  tie_swap         tie cell with its HI and LO labels exchanged (LVS)
  spare_swap       spare cell with the NAND2 and NOR2 input straps exchanged (LVS)
  lef_pin_moved    a LEF pin RECT shifted off its Metal1 (LEF-vs-layout)
  leg_cut          the Metal1 riser from the first legs' shared drain column to the
                   dynamic-node strip removed: legs 0 and 1 float (extracted simulation
                   against the Verilog model, tests/test_postlayout.py)
  jumper_cut       the split 32-input SSPD mux's DYN2B jumper (Via1s and Metal2) removed:
                   the far half of the bitline (S16-S31) is cut off DYN1's isolation
                   transistor (LVS; extracted simulation)
  cpg_feedback_cut / sspd_feedback_cut
                   the DYN1 feedback into the pulse generator cut (LVS; the extracted
                   CPG is also simulated, tests/test_postlayout.py)
  edge_stub        a Metal1 stub nearer the right edge than the keep-out (the
                   abutment benches; at the keep-out it must pass)
  rail_psd_removed the pSD along VSS left out (the abutment benches)
  stray_shapes     a marker outside every bench (the sign-off must fail)
"""
from __future__ import annotations

import re

import gdstk

from ..cells import CELLS


def _layer_polys(lay, key):
    n, dt = lay.t.layers[key]
    return [p for p in lay.cell.polygons if p.layer == n and p.datatype == dt]


def drc_spacing(name="cidra_decap_4"):
    """A Metal1 bar parallel to the first contact column, one grid step too close."""
    lay = CELLS[name].build()
    r = lay.t.rules
    cont = min(_layer_polys(lay, "Cont"), key=lambda p: (p.bounding_box()[0][0], p.bounding_box()[0][1]))
    (_, y0), (x1, _) = cont.bounding_box()      # the column's Metal1 is as wide as its cuts
    x = round(x1 + r["M1_b"] - r["grid"], 4)
    lay.rect("Metal1", x, y0, x + r["M1_a"], y0 + lay.t.snap(r["M1_d"] / r["M1_a"]))
    return lay


def cut_contact(name="cidra_decap_4"):
    """Remove every contact on GatPoly outside Activ; the cell's gate nets float."""
    lay = CELLS[name].build()
    activ = _layer_polys(lay, "Activ")
    poly = _layer_polys(lay, "GatPoly")
    for c in _layer_polys(lay, "Cont"):
        on_poly = gdstk.boolean(c, poly, "and")
        on_activ = gdstk.boolean(c, activ, "and")
        if on_poly and not on_activ:
            lay.cell.remove(c)
    return lay


def swap_labels(lay, a: str, b: str):
    """Exchange the LVS texts (and pin records) of pins a and b."""
    for label in lay.cell.labels:
        if label.text in (a, b):
            label.text = b if label.text == a else a
    lay.pins[a], lay.pins[b] = lay.pins[b], lay.pins[a]
    return lay


def tie_swap(name="cidra_tiehilo"):
    return swap_labels(CELLS[name].build(), "HI", "LO")


def spare_swap(name="cidra_spare"):
    from ..cells.spare import spare
    return spare(swap_inputs=True)


def cpg_feedback_cut():
    from ..cells.cpg import cpg
    return cpg(cut_feedback=True)


def sspd_feedback_cut(n: int = 8):
    """The mux's DYN1 cut off its pulse generator's feedback: the first circuit (8:1) or
    the self-timed one (16:1, n=16)."""
    from ..cells.sspd import sspd_mux
    return sspd_mux(n, 1, cut_feedback=True)


def sspd16_feedback_cut():
    return sspd_feedback_cut(16)


def lef_pin_moved(lef: str, macro: str, pin: str, dx: float = 0.0, dy: float = -1.0) -> str:
    """Shift the first RECT of one pin in one macro."""
    m = re.search(rf"(MACRO {macro}\n.*?  PIN {pin}\n.*?RECT )([-\d. ]+)( ;)", lef, re.S)
    if not m:
        raise ValueError(f"pin {pin} of {macro} not found")
    x0, y0, x1, y1 = (float(v) for v in m.group(2).split())
    moved = f"{x0 + dx:g} {y0 + dy:g} {x1 + dx:g} {y1 + dy:g}"
    return lef[:m.start(2)] + moved + lef[m.end(2):]


def leg_cut(name="cidra_dmux8"):
    """Cut an inner node: remove the riser that joins legs 0 and 1 to the dynamic node."""
    from ..cells.legs import dyn_strip_y
    lay = CELLS[name].build()
    y0, _ = dyn_strip_y(lay)
    a = lay.t.rules["Cnt_a"]
    risers = [p for p in _layer_polys(lay, "Metal1")
              if abs(p.bounding_box()[1][1] - y0) < 1e-6
              and abs(p.bounding_box()[1][0] - p.bounding_box()[0][0] - a) < 1e-6]
    if not risers:
        raise ValueError(f"{name}: no riser to the dynamic-node strip found")
    lay.cell.remove(min(risers, key=lambda p: p.bounding_box()[0][0]))
    return lay


def jumper_cut(name="cidra_sspd_mux32_x1"):
    """Cut an inner node of the split mux: remove the DYN2B jumper (a Metal2 island
    left behind would be a node with capacitors only, which ngspice cannot solve)."""
    lay = CELLS[name].build()
    jumper = _layer_polys(lay, "Via1") + _layer_polys(lay, "Metal2")
    if not jumper:
        raise ValueError(f"{name}: no DYN2B jumper found")
    for p in jumper:
        lay.cell.remove(p)
    return lay


def edge_stub(gap: float, name="cidra_tapfill_4"):
    """A tall Metal1 stub (M1.a wide, M1.b clear of both rails) whose right side is `gap`
    from the cell's right edge; at gap = tech().m1_edge_long it keeps the keep-out."""
    lay = CELLS[name].build()
    t, r = lay.t, lay.t.rules
    x1 = round(lay.width - gap, 4)
    lay.rect("Metal1", x1 - r["M1_a"], t.rail_w / 2 + r["M1_b"], x1, lay.height - t.rail_w / 2 - r["M1_b"])
    return lay


def rail_psd_removed(name="cidra_decap_4"):
    """The cell without the pSD its template draws along VSS."""
    lay = CELLS[name].build()
    half = lay.t.edges["tie_psd_half"]
    band = [p for p in _layer_polys(lay, "pSD")
            if abs(p.bounding_box()[0][1] + half) < 1e-6 and abs(p.bounding_box()[1][1] - half) < 1e-6]
    if len(band) != 1:
        raise ValueError(f"{name}: {len(band)} pSD shapes along VSS, expected 1")
    lay.cell.remove(band[0])
    return lay


def stray_shapes():
    """A Metal1 square under M1.a below every bench: a marker that no bench holds."""
    from ..tech import tech
    lay, dt = tech().layers["Metal1"]
    return [gdstk.rectangle((0, -50), (0.1, -49.9), layer=lay, datatype=dt)]
