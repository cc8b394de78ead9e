"""Conditional pulse generator (schematics/cidra_cpg.sp): a block of the 16:1 SSPD heads
and the standalone cell cidra_cpg, drawn with the strip scheme (strip.py).

Objects, left to right (N net / P net of each column; v: a via line):
  TG     L/L (wall: strap through the gap) | CLK (N) , CLKd (P) | DYN1/DYN1     vDYN1 vCLKd
  INV0   CLKd/CLKd | CLK | VSS/VDD
  NOR    | L | CLKi/- | CLK | VSS/CLKi
  TIMER  (on the NOR's VSS column) | CLKi: long NMOS plate, its short PMOS on a stem
           near the plate's right end, after its own -/VDD column | TMR/TMR    vTMR
  OAI    n4/VDD | DYN1 | VSS/- | TMR | n4/PUb | CLKi | PUb/VDD                  vPUb
Every output joins its NMOS and PMOS columns at a via line (bottom hook on level 0, top
hook on the top level), the wall (L) or the timer's gate line (CLKi), so levels 1-4 pass
over every column: DYN1 (1), CLK and CLKi (2), L and TMR (3), CLKd (4).  The CLK bar
(level 2) lies over the NOR's right end and the timer, where only DYN1 and CLKd pass,
and keeps level 3 free above it.  The TG's contacts sit M1.b clear of the wall.
Exits at the right edge: DYN1 (level 1), PUb (level 3), CLKd (level 4); CLKi (level 2)
in the standalone cell only.
"""
from __future__ import annotations

import math

from ..layout import CellLayout
from ..schematic import sizes as table_sizes
from ..tech import tech
from .strip import BRK, NLEV, Col, Gate, Via, draw_strip, levels, pin_height, pin_length, place

NAME = "cidra_cpg"
EXIT = {"DYN1": 1, "PUb": 3, "CLKd": 4}
CLK_LEVEL, CLKI_LEVEL, L_LEVEL = 2, 2, 3


def _stem_pad(probe: CellLayout) -> float:
    """How far a contact pad on the timer's PMOS stem sits off it (left for the top hook,
    right for the CLKi level): the top hook's pad then keeps M1.b from the TMR column's."""
    r = probe.t.rules
    sd = probe.end_ext() + r["Gat_d"]                       # beside the narrow PMOS
    return probe.t.snap(r["Cnt_a"] + r["M1_c1"] + r["M1_b"] - sd - r["Gat_a"] / 2)


def _timer_stem(s: dict) -> float:
    """x of the timer's PMOS stem from its NMOS plate's centre: the CLK bar's room.
    The bar starts diagonally M1.b past the L contact on the NOR's L line (it keeps
    level 3, where L runs, free above it) and the stem's CLKi contact on level 2 keeps
    M1.b from the bar's end; the L line is two gate pitches left of the shared column."""
    r = tech().rules
    a, c1, b = r["Cnt_a"], r["M1_c1"], r["M1_b"]
    probe = CellLayout(NAME, 1)
    sd = probe.end_ext() + r["Gat_d"]                       # beside the NOR's narrow NMOS
    rise = pin_height() - a                                 # the bar's excess over a level
    diag = math.sqrt(max(0.0, b * b - (b - rise) ** 2))
    l_line = -(sd + r["Gat_a"] / 2) - 2 * sd - r["Gat_a"]   # the L line from the shared column
    bar_x0 = l_line + a / 2 + c1 + diag
    pad = bar_x0 + pin_length() + b + a / 2 + c1           # the CLKi contact, from the shared column
    plate = sd + s["ltmr"] / 2
    return probe.t.snap(pad - _stem_pad(probe) - plate + 1e-9)


def cpg_objects(s: dict) -> list:
    r = tech().rules
    return [
        Col("L", "L"), Gate("CLK", "CLKd", s["wtg"], s["wtg"]), Col("DYN1", "DYN1"),         # 0-2 TG
        Via("DYN1"), Via("CLKd"),                                                            # 3-4
        Col("CLKd", "CLKd"), Gate("CLK", "CLK", s["wcn"], s["wcp"]), Col("VSS", "VDD"),       # 5-7 INV0
        Gate("L", "L", s["wnorn"], s["wnorp"]), Col("CLKi", "-"),                            # 8-9 NOR
        Gate("CLK", "CLK", s["wnorn"], s["wnorp"]), Col("VSS", "CLKi"), BRK,                 # 10-11
        Col(None, "VDD"),                                                                    # 12 TIMER
        Gate("CLKi", "CLKi", s["wtmr"], s["wtmr"], l=s["ltmr"], lp=r["Gat_a"], p_dx=_timer_stem(s)),
        Col("TMR", "TMR"), Via("TMR"),                                                       # 14-15
        Col("n4", "VDD"), Gate("DYN1", "DYN1", s["wsnsn"], s["wsnsp"]), Col("VSS", "-"),      # 16-18 OAI
        Gate("TMR", "TMR", s["wpun"], s["wsnsp"]), Col("n4", "PUb"),                          # 19-20
        Gate("CLKi", "CLKi", s["wpun"], s["wpup"]), Col("PUb", "VDD"), Via("PUb"),            # 21-23
    ]


def cpg_wires(c: CellLayout, s: dict, clki_exit: bool) -> list:
    r = c.t.rules
    a, c1, b, d = r["Cnt_a"], r["M1_c1"], r["M1_b"], r["Cnt_d"]
    top = NLEV - 1
    xs, _ = place(c, 0, cpg_objects(s))
    # the TG's contacts shifted right until their pads keep M1.b from the wall's strap
    tg = c.t.snap(max(0.0, xs[0] + a / 2 + b + a / 2 + c1 - xs[1]))
    stem, off = _timer_stem(s), _stem_pad(c)
    plate = round(-s["ltmr"] / 2 + a / 2 + d, 4)          # CLKi's bottom hook: the plate's left end
    assert xs[14] - (xs[13] + stem - off) >= a / 2 + c1 + b + a / 2 - 1e-6
    # vTMR's bottom pad shifted left until it keeps M1.b from n4's hook on the next column
    tmr = -c.t.snap(max(0.0, xs[15] + a / 2 + c1 + b + a / 2 - xs[16]))
    return [
        ("L", L_LEVEL, [("w", 0), ("g", 8)]),
        ("CLK", CLK_LEVEL, [("g", 1, tg), ("g", 6), ("g", 10)]),
        ("CLKd", EXIT["CLKd"], [("g", 1, tg), ("g", 4), "R"]),
        ("CLKd", 0, [("g", 4), ("n", 5)]), ("CLKd", top, [("g", 4), ("p", 5)]),
        ("DYN1", 0, [("n", 2), ("g", 3)]), ("DYN1", top, [("p", 2), ("g", 3)]),
        ("DYN1", EXIT["DYN1"], [("g", 3), ("g", 17), "R"]),
        ("CLKi", 0, [("n", 9), ("g", 13, plate)]), ("CLKi", top, [("p", 11), ("g", 13, stem - off)]),
        ("CLKi", CLKI_LEVEL, [("g", 13, stem + off), ("g", 21)] + (["R"] if clki_exit else [])),
        ("TMR", 0, [("n", 14), ("g", 15, tmr)]), ("TMR", top, [("p", 14), ("g", 15)]),
        ("TMR", 3, [("g", 15), ("g", 19)]),
        ("n4", 0, [("n", 16), ("n", 20)]),
        ("PUb", 0, [("n", 22), ("g", 23)]), ("PUb", top, [("p", 20), ("g", 23)]),
        ("PUb", EXIT["PUb"], [("g", 23), "R"]),
    ]


def draw_cpg(c: CellLayout, x0: float, sizes: dict, clki_exit: bool = False,
             cut_feedback: bool = False) -> dict:
    """Draw the block from x0; returns {"width", "CLK", "DYN1", "CLKd", "PUb"[, "CLKi"]}
    (Metal1 terminal rects: the CLK bar and the wires ending at the block's right edge)."""
    r = c.t.rules
    a, c1 = r["Cnt_a"], r["M1_c1"]
    objs = cpg_objects(sizes)
    gap = None
    if cut_feedback:
        # DYN1's feedback cut just past the sense gate's contact: the TG and the OAI's
        # sense devices keep their own piece, the exit (the head's DYN1) the other
        stub = c.t.snap(r["M1_d"] / a + 1e-9)
        gap = ("DYN1", lambda xs: round(xs[17] + a / 2 + c1 + stub, 4), EXIT["DYN1"])
    xs, x_end, rects = draw_strip(c, x0, objs, cpg_wires(c, sizes, clki_exit), fault_gap=gap)
    # the CLK bar ends M1.b short of the stem's CLKi contact (see _timer_stem)
    y = levels(c)[CLK_LEVEL]
    bx1 = round(xs[13] + _timer_stem(sizes) + _stem_pad(c) - a / 2 - c1 - r["M1_b"], 4)
    clk = c.rect("Metal1", round(bx1 - pin_length(), 4), y, bx1, round(y + pin_height(), 4))
    out = {"width": round(x_end - x0, 4), "CLK": clk}
    for net in list(EXIT) + (["CLKi"] if clki_exit else []):
        out[net] = max(rects[net], key=lambda q: q[2])      # the wire reaching the edge
    return out


TAB = 0.80   # um: an output's via-high tab, one Metal2 pitch and a Via1 pad on any x phase


def cpg(cut_feedback: bool = False):
    """The standalone cell: the block, then DYN1's input bar (level 1, grown downwards:
    level 0 is empty there) and a via-high tab for each output, so that a router can land
    a Via1 on it: the exits are contact-high wires one M1.b apart, so the tabs are
    staggered, each grown where the level it grows towards is empty:
      CLKd  ends first, its tab grown up (nothing above its level);
      PUb   ends M1.b after CLKd, its tab grown up into the space CLKd left;
      CLKi  runs past the end of DYN1's bar, its tab grown down into the space DYN1 left;
    then the edge keep-out (m1_edge)."""
    s = table_sizes(NAME)
    probe = CellLayout(NAME, 1)
    r = probe.t.rules
    b, h = r["M1_b"], pin_height()
    _, x_end = place(probe, 0, cpg_objects(s))
    bar_x0 = round(x_end + b, 4)
    ends = {"CLKd": bar_x0 + TAB, "PUb": bar_x0 + 2 * TAB + b, "CLKi": bar_x0 + pin_length() + b + TAB}
    right = max(list(ends.values()) + [bar_x0 + pin_length()])
    sites = math.ceil(round((right + probe.t.m1_edge) / probe.t.site, 6))
    c = CellLayout(NAME, sites)
    io = draw_cpg(c, 0, s, clki_exit=True, cut_feedback=cut_feedback)
    x0d, y0d, x1d, y1d = io["DYN1"]
    dyn1 = c.rect("Metal1", x0d, y0d, round(bar_x0 + pin_length(), 4), y1d)
    c.pin("DYN1", round(bar_x0, 4), round(y1d - h, 4), dyn1[2], y1d, direction="INPUT")
    c.pin("CLK", *io["CLK"], direction="INPUT")
    for net, grow in (("CLKd", +1), ("PUb", +1), ("CLKi", -1)):
        x0o, y0o, _, y1o = io[net]
        x1 = round(ends[net], 4)
        c.pin(net, x0o, y0o, x1, y1o, direction="OUTPUT")
        ty0, ty1 = (y0o, round(y0o + h, 4)) if grow > 0 else (round(y1o - h, 4), y1o)
        c.pin(net, round(x1 - TAB, 4), ty0, x1, ty1, direction="OUTPUT")
    c.devices = dict(s)
    return c
