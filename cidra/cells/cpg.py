"""Conditional pulse generator (schematics/cidra_cpg.sp): a block for the SSPD heads
and the standalone cell cidra_cpg.

Routing scheme ("strip"), shared with cidra/cells/sspd.py.  Devices sit in one row of
objects: contact columns, gate lines and via lines (a poly strip in an Activ break,
contacted at several heights).  NMOS are bottom-aligned in their band, PMOS
top-aligned, and every column carries one contact at the band edge, so the gap in
between holds NLEV Metal1 levels.  Each output joins its NMOS and PMOS columns
through a via line next to them (bottom hook on level 0, top hook on the top level)
or through a gate line of its own net; from there the net runs on one level only.
Metal1 of different nets never crosses: it passes over poly instead.

CPG objects, left to right (N net / P net of each column):
  INV0   c1/c1 (wall: strap through the gap) | CLK | VSS/VDD
  NAND   | CLK | -/PUb | CLKi | PUb/VDD        vPUb vCLKi
  NOR    VSS/CLKi | L | CLKi/- | c1 | VSS/VDD   vL
  TG     L/L | c1 (N) , CLKd (P) | DYN1/DYN1  vDYN1
  INV1   VSS/VDD | c1 | CLKd/CLKd             vCLKd
c1 reaches the TG NMOS and INV1 gates by a poly bus below the NMOS band.
Exits at the right edge: DYN1 (level 1), CLKd (level 3), PUb (level 4).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..layout import CellLayout
from ..schematic import sizes as table_sizes

NLEV = 6          # Metal1 levels in the gap
NAME = "cidra_cpg"


# ---- strip objects ------------------------------------------------------
@dataclass
class Col:
    n: str | None            # net of the NMOS contact column (None: no NMOS, '-': no contact)
    p: str | None


@dataclass
class Gate:
    n: str | None            # gate net over the NMOS band (None: no NMOS device)
    p: str | None
    wn: float = 0.0
    wp: float = 0.0
    l: float | None = None   # gate length (None: Gat.a)
    stub: float = 0.0        # x of the contact stub relative to the gate centre (long gates)


@dataclass
class Via:
    net: str
    pre: float = 0.0         # extra space after a column (whose Metal1 meets the via's pads)


BRK = "brk"                  # Activ break between two columns


def levels(c: CellLayout) -> list:
    """Bottom y of each Metal1 level: level 0 is M1.b above a bottom contact's Metal1."""
    t, r, rows = c.t, c.t.rules, c.rows
    a, cc, c1, b = r["Cnt_a"], r["Cnt_c"], r["M1_c1"], r["M1_b"]
    y0 = t.snap(rows.n_y0 + cc + a + c1 + b)
    ys = [round(y0 + k * (a + b), 4) for k in range(NLEV)]
    # the top level keeps M1.b below a top contact's Metal1
    assert ys[-1] + a + b <= rows.p_y1 - cc - a - c1 + 1e-6, "gap too small for the levels"
    return ys


def _narrow(c, w):
    r = c.t.rules
    return 0 < w < r["Cnt_a"] + 2 * r["Cnt_c"]     # too narrow for a contact: dog-bone


def _sd(c, g: Gate):
    """Column centre to gate edge: Cnt.f, or Gat.d to a dog-bone contact pad."""
    r = c.t.rules
    if _narrow(c, g.wn) or _narrow(c, g.wp):
        return c.end_ext() + r["Gat_d"]
    return c.sd_pitch()


def place(c: CellLayout, x0: float, objs: list) -> tuple:
    """(x centre of each object, x of the block's right edge)."""
    r = c.t.rules
    a, d, L0 = r["Cnt_a"], r["Cnt_d"], r["Gat_a"]
    end, pad = c.end_ext(), a / 2 + d
    via_col = end + r["Gat_d"] + pad            # via pads clear the Activ by Gat.d (and Cnt.e)
    edge_gap = {Col: c.rows.margin + end, Via: pad + r["Gat_b"] / 2}
    xs, prev, brk = [], None, False
    for o in objs:
        if o == BRK:
            brk = True
            continue
        if prev is None:
            x = x0 + edge_gap[type(o)]
        elif isinstance(o, Gate) or isinstance(prev, Gate):
            g, col = (o, prev) if isinstance(o, Gate) else (prev, o)
            assert isinstance(col, Col), "a gate sits between two columns"
            x = xs[-1] + _sd(c, g) + (g.l or L0) / 2
        elif isinstance(o, Via) and isinstance(prev, Via):
            x = xs[-1] + 2 * pad + r["Gat_b"]
        elif isinstance(o, Via) or isinstance(prev, Via):
            x = xs[-1] + via_col + (o.pre if isinstance(o, Via) else 0)
        else:
            assert brk, "two columns need a break between them"
            x = xs[-1] + 2 * end + r["Act_b"]
        xs.append(round(x, 4))
        prev, brk = o, False
    x_end = xs[-1] + edge_gap[type(prev)]
    return xs, round(x_end, 4)


def draw_strip(c: CellLayout, x0: float, objs: list, wires: list, bus=(), fault_gap=None):
    """Draw objects and wires; returns (xs, x_end, {net: [wire rects]}).

    wires: (net, level, terms[, height]) with terms
      ('n', i) / ('p', i)  the NMOS / PMOS contact column of object i
      ('w', i)             a wall column (strap from NMOS to PMOS contacts)
      ('g', i[, dx])       a contact on gate or via i (dx: shift along x)
      ('top', i)           a strap from the wire up to the VDD rail at object i
      'L' / 'R'            the block's left / right edge
    bus: gate indices joined by a poly bus under the NMOS band."""
    t, r, rows = c.t, c.t.rules, c.rows
    a, cc, c1, d, L0 = r["Cnt_a"], r["Cnt_c"], r["M1_c1"], r["Cnt_d"], r["Gat_a"]
    end, ys = c.end_ext(), levels(c)
    xs, x_end = place(c, x0, objs)
    objs = [o for o in objs if o != BRK]
    half = a / 2
    pads = {}                                   # object index -> [(net, cut y, cut x)]
    cols = {}                                   # (i, side) -> contact metal (bottom, top)

    def width(i, row):
        """Widths of the devices next to column i in a row."""
        ws = []
        for j in (i - 1, i + 1):
            if 0 <= j < len(objs) and isinstance(objs[j], Gate):
                g = objs[j]
                if (g.n if row == "n" else g.p) is not None:
                    ws.append(g.wn if row == "n" else g.wp)
        return ws

    # ---- Activ: one rect per device, dog-bone pads on narrow ones ----
    for i, g in enumerate(objs):
        if not isinstance(g, Gate):
            continue
        gl = g.l or L0
        for row, w in (("n", g.wn), ("p", g.wp)):
            if (g.n if row == "n" else g.p) is None:
                continue
            y0, y1 = (rows.n_y0, rows.n_y0 + w) if row == "n" else (rows.p_y1 - w, rows.p_y1)
            ext = []
            for j, s in ((i - 1, -1), (i + 1, 1)):
                ws = width(j, row)
                if len(ws) > 1 and w > min(ws):      # wider than the neighbour: Act.c past the gate only
                    ext.append(xs[i] + s * (gl / 2 + r["Act_c"]))
                else:
                    ext.append(xs[j] + s * end)
            c.rect("Activ", ext[0], y0, ext[1], y1)
            if _narrow(c, w):
                hp = a + 2 * cc
                for j in (i - 1, i + 1):
                    py0, py1 = (rows.n_y0, rows.n_y0 + hp) if row == "n" else (rows.p_y1 - hp, rows.p_y1)
                    c.rect("Activ", xs[j] - end, py0, xs[j] + end, py1)

    # ---- contact columns and rail straps ----
    for i, o in enumerate(objs):
        if not isinstance(o, Col):
            continue
        x = xs[i]
        if o.n not in (None, "-"):
            w = max(min(width(i, "n")), a + 2 * cc)
            lo, hi = c.cont_column(x, rows.n_y0 + cc, min(rows.n_y0 + w - cc, ys[0] - r["M1_b"] - c1))
            cols[(i, "n")] = (lo - c1, hi + c1)
            if o.n == "VSS":
                c.rect("Metal1", x - half, 0, x + half, lo)
        if o.p not in (None, "-"):
            w = max(min(width(i, "p")), a + 2 * cc)
            lo, hi = c.cont_column_down(x, rows.p_y1 - cc,
                                        max(rows.p_y1 - w + cc, ys[-1] + a + r["M1_b"] + c1))
            cols[(i, "p")] = (lo - c1, hi + c1)
            if o.p == "VDD":
                c.rect("Metal1", x - half, hi, x + half, c.height)

    # ---- wires ----
    rects = {}
    for wire in wires:
        net, lev, terms = wire[:3]
        y0 = ys[lev]
        y1 = y0 + (wire[3] if len(wire) > 3 else a)
        xl, xr = [], []
        for tm in terms:
            if tm == "L":
                xl.append(x0)
            elif tm == "R":
                xr.append(x_end)
            elif tm[0] in ("n", "p", "w", "top"):
                x = xs[tm[1]]
                xl.append(x - half), xr.append(x + half)
                if tm[0] == "n":
                    c.rect("Metal1", x - half, cols[(tm[1], "n")][1] - c1, x + half, y1)
                elif tm[0] == "p":
                    c.rect("Metal1", x - half, y0, x + half, cols[(tm[1], "p")][0] + c1)
                elif tm[0] == "w":
                    c.rect("Metal1", x - half, cols[(tm[1], "n")][0], x + half, cols[(tm[1], "p")][1])
                elif tm[0] == "top":
                    c.rect("Metal1", x - half, y0, x + half, c.height)
            else:                                              # contact on a gate or via
                o = objs[tm[1]]
                x = xs[tm[1]] + (o.stub if isinstance(o, Gate) else 0) + (tm[2] if len(tm) > 2 else 0)
                if isinstance(o, Gate):                        # Cnt.e to the gate's own Activ
                    ce = r["Cnt_e"] - 1e-6
                    assert o.n is None or y0 - rows.n_y0 - o.wn >= ce, f"{net}: contact on NMOS"
                    assert o.p is None or rows.p_y1 - o.wp - y0 - a >= ce, f"{net}: contact on PMOS"
                c.rect("Cont", x - half, y0, x + half, y0 + a)
                c.rect("GatPoly", x - half - d, y0 - d, x + half + d, y0 + a + d)
                pads.setdefault(tm[1], []).append((net, y0, x))
                xl.append(x - half - c1), xr.append(x + half + c1)
        segs = [(min(xl), max(xr))]
        if fault_gap and net == fault_gap[0]:                  # planted fault: cut the wire
            gx = fault_gap[1](xs)
            segs = [(min(xl), gx), (gx + r["M1_b"], max(xr))]
        for sx0, sx1 in segs:
            rects.setdefault(net, []).append(c.rect("Metal1", sx0, y0, sx1, y1))

    # ---- gate lines, via lines, bus ----
    bus_y0 = t.snap(a / 2 + cc + r["Gat_d"])       # clear of a rail tie strip (Gat.d)
    for i, o in enumerate(objs):
        if isinstance(o, Via):
            pys = [y for _, y, _ in pads[i]]
            c.rect("GatPoly", xs[i] - L0 / 2, min(pys) - d, xs[i] + L0 / 2, max(pys) + a + d)
        if not isinstance(o, Gate):
            continue
        gl = o.l or L0
        n_top = rows.n_y0 + o.wn + r["Gat_c"]
        p_bot = rows.p_y1 - o.wp - r["Gat_c"]
        npads = [y for net, y, _ in pads.get(i, []) if o.n is not None and net == o.n]
        ppads = [y for net, y, _ in pads.get(i, []) if o.p is not None and net == o.p and o.p != o.n]
        lo = bus_y0 if i in bus else rows.n_y0 - r["Gat_c"]
        if o.n is not None and o.p is not None and o.n != o.p:      # split gate
            c.rect("GatPoly", xs[i] - gl / 2, lo, xs[i] + gl / 2, max([n_top] + [y + a + d for y in npads]))
            top = min([p_bot] + [y - d for y in ppads])
            assert top - max([n_top] + [y + a + d for y in npads]) >= r["Gat_b"] - 1e-6, "split gate too tight"
            c.rect("GatPoly", xs[i] - gl / 2, top, xs[i] + gl / 2, rows.p_y1 + r["Gat_c"])
            continue
        allp = [y for _, y, _ in pads.get(i, [])]
        y_lo = lo if o.n is not None else min(allp) - d
        y_hi = rows.p_y1 + r["Gat_c"] if o.p is not None else max(allp) + a + d
        if o.n is None and o.p is not None:        # PMOS-only gate: a stub reaches its contacts
            c.rect("GatPoly", xs[i] - gl / 2, p_bot, xs[i] + gl / 2, y_hi)
            sx = xs[i] + o.stub                    # as wide as a pad: no notch under the gate
            c.rect("GatPoly", sx - half - d, y_lo, sx + half + d, p_bot)
        elif o.p is None and o.n is not None:
            top = max([n_top] + [y + a + d for y in allp])
            c.rect("GatPoly", xs[i] - gl / 2, y_lo, xs[i] + gl / 2, top)
        else:
            c.rect("GatPoly", xs[i] - gl / 2, y_lo, xs[i] + gl / 2, y_hi)
    # contact pads on one line closer than Gat.b: fill the notch between them
    for i, ps in pads.items():
        ps = sorted(ps, key=lambda q: q[1])
        for (n1, y1, x1), (n2, y2, x2) in zip(ps, ps[1:]):
            if n1 == n2 and x1 == x2 and y2 - y1 - a - 2 * d < r["Gat_b"]:
                c.rect("GatPoly", x1 - half - d, y1, x1 + half + d, y2 + a)
    if bus:
        c.rect("GatPoly", xs[min(bus)] - L0 / 2, bus_y0, xs[max(bus)] + L0 / 2, bus_y0 + L0)
    return xs, x_end, rects


# ---- the CPG ------------------------------------------------------------
def cpg_objects(s: dict) -> list:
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
EXIT = {"DYN1": 1, "CLKd": 3, "PUb": 4}


def cpg_wires(c: CellLayout, pins: bool) -> list:
    r = c.t.rules
    top = NLEV - 1
    thick = pin_height() if pins else r["Cnt_a"]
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
        ("CLKd", EXIT["CLKd"], [("g", 16), ("g", 22), "R"]),
        ("DYN1", EXIT["DYN1"], [("g", 18), "R"], thick),
        ("PUb", EXIT["PUb"], [("g", 7), "R"]),
    ]


def pin_height():
    from .legs import pin_bar
    return pin_bar()[1]


def pin_length():
    from .legs import pin_bar
    return pin_bar()[0]


def draw_cpg(c: CellLayout, x0: float, sizes: dict, pins: bool, cut_feedback: bool = False) -> dict:
    """Draw the CPG block from x0; returns {"width", "CLK", "CLKd", "DYN1", "PUb"}
    (Metal1 terminal rects: the CLK bar and the wires ending at the block's right edge)."""
    r = c.t.rules
    objs = cpg_objects(sizes)
    wires = cpg_wires(c, pins)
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
    for net in EXIT:
        out[net] = max(rects[net], key=lambda q: q[2])      # the wire reaching the edge
    out["CLKi"] = rects["CLKi"][-1]
    if pins:
        # CLKd's exit is a contact-high wire; as an output pin it needs a Via1 pad's
        # height, taken downwards where level 2 is empty under it
        x0c, y0c, x1c, y1c = out["CLKd"]
        out["CLKd"] = (x0c, round(y1c - pin_height(), 4), x1c, y1c)
        c.pin("CLK", *clk, direction="INPUT")
        c.pin("DYN1", *out["DYN1"], direction="INPUT")
        for net in ("CLKd", "CLKi", "PUb"):
            c.pin(net, *out[net], direction="OUTPUT")
        # CLKi's level-2 wire gets a via-high tab where the CLK bar above has ended
        x0i, y0i, x1i, _ = out["CLKi"]
        c.pin("CLKi", clk[2] + r["M1_b"], y0i, x1i, round(y0i + pin_height(), 4), direction="OUTPUT")
    return out


def cpg(cut_feedback: bool = False):
    """The standalone cell: the block with its exits the edge keep-out (m1_edge) inside."""
    s = table_sizes(NAME)
    probe = CellLayout(NAME, 1)
    _, x_end = place(probe, 0, cpg_objects(s))
    sites = math.ceil(round((x_end + probe.t.m1_edge) / probe.t.site, 6))
    c = CellLayout(NAME, sites)
    draw_cpg(c, 0, s, pins=True, cut_feedback=cut_feedback)
    c.devices = dict(s)
    return c
