"""SSPD read muxes cidra_sspd_mux{n}_x{drive} (schematics/cidra_sspd_mux*_x*.sp):
CPG block | head (DYN1 stage) | legs, drawn with the strip scheme of cpg.py.

Head objects, left to right (N net / P net of each column):
  XM1   -/VDD | PUb (PMOS only) | -/DYN1  [ | PUb | -/VDD  above WM1_FINGER ]   vDYN1
  XM2   -/DYN1 | Z (PMOS only, long; contact stub near its right end) | VSS/VDD
  INV   | DYN1 | Z/Z  [ | DYN1 | VSS/VDD  for x2 ]
  XM4   DYN1/- | CLKd (NMOS only) | DYN2/-
  XMN2  | DYN1 (NMOS only) | VDD/-       vVDD (strapped up to the VDD rail)
No NMOS under XM1/XM2 and no PMOS over XM4/XMN2, so their gate lines reach the
gap freely.  Wires: CPG exits DYN1 (level 1), CLKd (3), PUb (4) enter from the
left; DYN1 fans out from its via on levels 2 (INV, XM4) and 4 (XMN2); Z joins the
inverter's columns to the XM2 stub on levels 0 and top; DYN2 leaves on level 2,
inside dyn_strip_y, at the seam where the legs' strip continues.
"""
from __future__ import annotations

import math

from ..layout import CellLayout
from ..schematic import sizes as table_sizes
from .cpg import BRK, EXIT, NLEV, Col, Gate, Via, cpg_objects, draw_cpg, draw_strip, place
from .legs import draw_legs, dyn_strip_y


WM1_FINGER = 0.70   # widest M1 finger whose PUb contact stays Cnt.e below the PMOS band


def m1_fingers(s: dict) -> int:
    return 1 if s["wm1"] <= WM1_FINGER + 1e-9 else 2


def head_objects(c: CellLayout, s: dict, drive: int) -> list:
    r = c.t.rules
    lm2 = s["lm2"]
    # XM2's contact stub: its pads end at the gate's right end, which keeps Gat.d (and
    # Cnt.e) from the inverter's NMOS Activ beyond the next column
    stub = round(lm2 / 2 - (r["Cnt_a"] / 2 + r["Cnt_d"]), 4)
    inv = [Gate("DYN1", "DYN1", s["winvn"], s["winvp"]), Col("Z", "Z")]
    if drive == 2:
        inv += [Gate("DYN1", "DYN1", s["winvn"], s["winvp"]), Col("VSS", "VDD")]
    w1 = round(s["wm1"] / m1_fingers(s), 4)
    m1 = [Col(None, "VDD"), Gate(None, "PUb", 0, w1), Col(None, "DYN1")]               # XM1
    if m1_fingers(s) == 2:                                                            # VDD|PUb|DYN1|PUb|VDD
        m1 += [Gate(None, "PUb", 0, w1), Col(None, "VDD")]
    return (m1 + [Via("DYN1"),
                  Col(None, "DYN1"), Gate(None, "Z", 0, s["wm2"], l=lm2, stub=stub),  # XM2
                  Col("VSS", "VDD")] + inv + [BRK,                                    # INV
            Col("DYN1", None), Gate("CLKd", None, s["wiso"]), Col("DYN2", None),      # XM4
            Gate("DYN1", None, s["wmn2"]), Col("VDD", None), Via("VDD")])             # XMN2


def head_wires(drive: int, fingers: int = 1) -> list:
    top = NLEV - 1
    j = 2 * (fingers - 1)                  # objects added by a second M1 finger
    k = (9 if drive == 1 else 11) + j      # index of XM4's DYN1 column
    inv_gates = [("g", 7 + j)] + ([("g", 9 + j)] if drive == 2 else [])
    return [
        ("PUb", EXIT["PUb"], ["L", ("g", 1)] + ([("g", 3)] if fingers == 2 else [])),
        ("CLKd", EXIT["CLKd"], ["L", ("g", k + 1)]),
        ("DYN1", EXIT["DYN1"], ["L", ("g", 3 + j)]),
        ("DYN1", top, [("p", 2), ("g", 3 + j), ("p", 4 + j)]),
        ("DYN1", 2, [("g", 3 + j)] + inv_gates + [("n", k)]),
        ("DYN1", 4, [("g", 3 + j), ("g", k + 3)]),
        ("Z", 0, [("n", 8 + j), ("g", 5 + j)]),
        ("Z", top, [("p", 8 + j), ("g", 5 + j)]),
        ("DYN2", 2, [("n", k + 2), "R"]),
        ("VDD", 0, [("n", k + 4), ("g", k + 5)]),
        ("VDD", top, [("g", k + 5), ("top", k + 5)]),
    ]


def sspd_mux(n: int, drive: int, cut_feedback: bool = False, sizes: dict | None = None):
    """SSPD n:1 mux; device sizes from the sizing table unless `sizes` is given."""
    name = f"cidra_sspd_mux{n}_x{drive}"
    s = sizes or table_sizes(name)
    probe = CellLayout(name, 1)
    _, cpg_end = place(probe, 0, cpg_objects(s))
    _, head_end = place(probe, cpg_end, head_objects(probe, s, drive))
    legs_w = draw_legs(CellLayout(name, 1), 0, n, s["wleg"], "DYN2")["width"]
    sites = math.ceil(round((head_end + legs_w) / probe.t.site, 6))
    c = CellLayout(name, sites)
    cpg_io = draw_cpg(c, 0, s, pins=False, cut_feedback=cut_feedback)
    x0 = cpg_io["width"]
    _, x_end, rects = draw_strip(c, x0, head_objects(c, s, drive), head_wires(drive, m1_fingers(s)))
    assert x_end == head_end
    dyn2 = max(rects["DYN2"], key=lambda q: q[2])
    y0, y1 = dyn_strip_y(c)
    assert dyn2[2] == x_end and y0 <= dyn2[1] and dyn2[3] <= y1, "DYN2 misses the legs' strip"
    draw_legs(c, x_end, n, s["wleg"], "DYN2")
    # net names (no pins) so that an extraction can be probed at the dynamic nodes
    for net in ("DYN1", "DYN2", "PUb"):
        x0r, y0r, x1r, y1r = rects[net][0]
        c.label("Metal1_text", net, round((x0r + x1r) / 2, 4), round((y0r + y1r) / 2, 4))
    c.pin("CLK", *cpg_io["CLK"], direction="INPUT")
    c.pin("Z", *rects["Z"][0], direction="OUTPUT")
    c.devices = dict(s)
    return c
