"""The first conditional pulse generator (schematics/cidra_cpg_phase.sp), whose pull-up
pulse lasts the whole CLK-high phase: a block of the 8:1 and 32:1 SSPD heads, drawn
with the strip scheme (strip.py).

Objects, left to right (N net / P net of each column):
  INV0   c1/c1 (wall: strap through the gap) | CLK | VSS/VDD
  NAND   | CLK | -/PUb | CLKi | PUb/VDD        vPUb vCLKi
  NOR    VSS/CLKi | L | CLKi/- | c1 | VSS/VDD   vL
  TG     L/L | c1 (N) , CLKd (P) | DYN1/DYN1  vDYN1
  INV1   VSS/VDD | c1 | CLKd/CLKd             vCLKd
c1 reaches the TG NMOS and INV1 gates by a poly bus below the NMOS band.
Exits at the right edge: DYN1 (level 1), CLKd (level 3), PUb (level 4).
"""
from __future__ import annotations

from ..layout import CellLayout
from .strip import NLEV, Col, Gate, Via, draw_strip, levels, pin_height, pin_length, place


def phase_objects(s: dict) -> list:
    cn, cp = s["wcn"], s["wcp"]
    return [
        Col("c1", "c1"), Gate("CLK", "CLK", cn, cp), Col("VSS", "VDD"),                     # 0-2 INV0
        Gate("CLK", "CLK", s["wnandn"], s["wnandp"]), Col("-", "PUb"),                       # 3-4 NAND
        Gate("CLKi", "CLKi", s["wnandn"], s["wnandp"]), Col("PUb", "VDD"),                   # 5-6
        Via("PUb"), Via("CLKi"),                                                             # 7-8
        Col("VSS", "CLKi"), Gate("L", "L", s["wnorn"], s["wnorp"]), Col("CLKi", "-"),        # 9-11 NOR
        Gate("c1", "c1", s["wnorn"], s["wnorp"]), Col("VSS", "VDD"),                         # 12-13
        Via("L"),                                                                            # 14
        Col("L", "L"), Gate("c1", "CLKd", cn, cp), Col("DYN1", "DYN1"),                      # 15-17 TG
        Via("DYN1"),                                                                         # 18
        Col("VSS", "VDD"), Gate("c1", "c1", cn, cp), Col("CLKd", "CLKd"),                    # 19-21 INV1
        Via("CLKd"),                                                                         # 22
    ]


# Exit levels at the block's right edge (the SSPD head continues these wires).
PHASE_EXIT = {"DYN1": 1, "CLKd": 3, "PUb": 4}


def phase_wires() -> list:
    top = NLEV - 1
    return [
        ("PUb", 0, [("n", 6), ("g", 7)]), ("PUb", top, [("p", 4), ("g", 7)]),
        ("CLKi", 0, [("n", 11), ("g", 8)]), ("CLKi", top, [("p", 9), ("g", 8)]),
        ("L", 0, [("n", 15), ("g", 14)]), ("L", top, [("p", 15), ("g", 14)]),
        ("DYN1", 0, [("n", 17), ("g", 18)]), ("DYN1", top, [("p", 17), ("g", 18)]),
        ("CLKd", 0, [("n", 21), ("g", 22)]), ("CLKd", top, [("p", 21), ("g", 22)]),
        ("c1", 1, [("w", 0), ("g", 12)]),
        ("CLKi", 2, [("g", 5), ("g", 8)]),
        ("L", 2, [("g", 10), ("g", 14)]),
        ("CLK", 3, [("g", 3)], pin_height()),
        ("CLKd", PHASE_EXIT["CLKd"], [("g", 16), ("g", 22), "R"]),
        ("DYN1", PHASE_EXIT["DYN1"], [("g", 18), "R"]),
        ("PUb", PHASE_EXIT["PUb"], [("g", 7), "R"]),
    ]


def draw_cpg_phase(c: CellLayout, x0: float, sizes: dict, cut_feedback: bool = False) -> dict:
    """Draw the block from x0; returns {"width", "CLK", "CLKd", "DYN1", "PUb"}
    (Metal1 terminal rects: the CLK bar and the wires ending at the block's right edge)."""
    r = c.t.rules
    objs = phase_objects(sizes)
    wires = phase_wires()
    # CLK bar: from M1.b right of the wall to M1.b short of the PUb via's contact
    xs, x_end = place(c, x0, objs)
    a, c1, b = r["Cnt_a"], r["M1_c1"], r["M1_b"]
    bar = (xs[0] + a / 2 + b, xs[7] - a / 2 - c1 - b)
    assert bar[1] - bar[0] >= pin_length() - 1e-6, "CLK bar too short for two Metal2 tracks"
    gap = None
    if cut_feedback:
        # the TG's DYN1 side stays on its via; the DYN1 wire is cut M1.d-long after it
        stub = c.t.snap(r["M1_d"] / a + 1e-9)
        gap = ("DYN1", lambda xs: round(xs[18] - a / 2 - c1 + stub, 4))
    xs, x_end, rects = draw_strip(c, x0, objs, wires, bus=(12, 16, 20), fault_gap=gap)
    y3 = levels(c)[3]
    clk = c.rect("Metal1", bar[0], y3, bar[1], y3 + pin_height())
    # INV0's gate joins the NAND's CLK contact by a poly bridge (the wall blocks a contact)
    d = r["Cnt_d"]
    c.rect("GatPoly", xs[1] - r["Gat_a"] / 2, y3 - d, xs[3], y3 + a + d)
    out = {"width": round(x_end - x0, 4), "CLK": clk}
    for net in PHASE_EXIT:
        out[net] = max(rects[net], key=lambda q: q[2])      # the wire reaching the edge
    return out
