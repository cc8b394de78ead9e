"""The strip routing scheme of the pulse generators and SSPD heads (cpg.py, cpg_phase.py,
sspd.py).

Devices sit in one row of objects: contact columns, gate lines and via lines (a poly
strip in an Activ break, contacted at several heights).  NMOS are bottom-aligned in
their band, PMOS top-aligned, and every column carries one contact at the band edge, so
the gap in between holds NLEV Metal1 levels.  Each output joins its NMOS and PMOS
columns through a via line next to them (bottom hook on level 0, top hook on the top
level) or through a gate line of its own net; from there the net runs on one level only.
Metal1 of different nets never crosses: it passes over poly instead.

Placement is per band: an object sits after the previous object of each band it has
(n: NMOS, p: PMOS, t: the top tier), so an NMOS-only stretch and a PMOS-only stretch may
share x.  The top tier holds narrow NMOS (Top, TopGate) against the top of the NMOS band,
over a long gate whose plate stays low (Gate.plate): their contacts sit at level 1.
A via may float (Via.at): it sits at a given offset from the object before it and takes
no room in any band (over a long gate's plate, between its plates and stub).  A gate
line may carry a short PMOS on a stem over a long NMOS plate, off its centre if need be
(Gate.lp, Gate.p_dx: the CPG's timer); PMOS placement then goes by the stem.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..layout import CellLayout

NLEV = 6          # Metal1 levels in the gap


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
    plate: bool = False      # long gate: plates over the devices, joined by the stub only
    lp: float | None = None  # PMOS gate length where it differs from the NMOS one (a stem joins them)
    p_dx: float = 0.0        # x of that stem relative to the NMOS plate's centre


@dataclass
class Via:
    net: str
    pre: float = 0.0         # extra space after a column (whose Metal1 meets the via's pads)
    at: float | None = None  # floating: x offset from the object before it, in no band


@dataclass
class Top:
    """A top-tier NMOS contact column (a narrow device's, against the top of the band)."""
    net: str | None          # '-': no contact
    pre: float | None = None  # a tier's first column: x offset from the object before it


@dataclass
class TopGate:
    net: str
    w: float
    l: float | None = None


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


def pin_height():
    from .legs import pin_bar
    return pin_bar()[1]


def pin_length():
    from .legs import pin_bar
    return pin_bar()[0]


def _narrow(c, w):
    r = c.t.rules
    return 0 < w < r["Cnt_a"] + 2 * r["Cnt_c"]     # too narrow for a contact: dog-bone


def _sd(c, g):
    """Column centre to gate edge: Cnt.f, or Gat.d to a dog-bone contact pad."""
    r = c.t.rules
    ws = (g.w,) if isinstance(g, TopGate) else (g.wn, g.wp)
    if any(_narrow(c, w) for w in ws):
        return c.end_ext() + r["Gat_d"]
    return c.sd_pitch()


def bands(o) -> str:
    """The bands an object takes room in: placement and Activ neighbours go by band."""
    if isinstance(o, (Top, TopGate)):
        return "t"
    if isinstance(o, Via):
        return "" if o.at is not None else "np"
    return ("n" if o.n is not None else "") + ("p" if o.p is not None else "")


def _column(o):
    return isinstance(o, (Col, Top))


def _gate(o):
    return isinstance(o, (Gate, TopGate))


def _spacing(c, prev, prev_x, o, brk, band="n"):
    """x of o placed after prev (at prev_x) in one band."""
    r = c.t.rules
    a, d, L0 = r["Cnt_a"], r["Cnt_d"], r["Gat_a"]
    end, pad = c.end_ext(), a / 2 + d
    via_col = end + r["Gat_d"] + pad            # via pads clear the Activ by Gat.d (and Cnt.e)
    if _gate(o) or _gate(prev):
        g, col = (o, prev) if _gate(o) else (prev, o)
        assert _column(col), "a gate sits between two columns"
        if band == "p" and getattr(g, "lp", None) is not None:     # the PMOS stem, off centre
            stem = _sd(c, g) + g.lp / 2
            return prev_x + stem - g.p_dx if g is o else prev_x + g.p_dx + stem
        return prev_x + _sd(c, g) + (g.l or L0) / 2
    if isinstance(o, Via) and isinstance(prev, Via):
        return prev_x + 2 * pad + r["Gat_b"]
    if isinstance(o, Via) or isinstance(prev, Via):
        return prev_x + via_col + (o.pre if isinstance(o, Via) else 0)
    assert brk, "two columns need a break between them"
    return prev_x + 2 * end + r["Act_b"]


def place(c: CellLayout, x0: float, objs: list) -> tuple:
    """(x centre of each object, x of the block's right edge)."""
    r = c.t.rules
    a, d = r["Cnt_a"], r["Cnt_d"]
    end, pad = c.end_ext(), a / 2 + d
    edge_gap = {Col: c.rows.margin + end, Via: pad + r["Gat_b"] / 2}
    placed, xs, last, broken = [], [], {}, set()
    for o in objs:
        if o == BRK:
            broken = set("npt")
            continue
        bs = bands(o)
        if isinstance(o, Via) and o.at is not None:
            x = xs[-1] + o.at                       # floating: no room taken in any band
        elif isinstance(o, Top) and o.pre is not None:
            x = xs[-1] + o.pre                      # a tier's first column: from the object before
        elif not placed:
            x = x0 + edge_gap[type(o)]
        else:
            ends = [_spacing(c, placed[last[b]], xs[last[b]], o, b in broken, b) for b in bs if b in last]
            x = max(ends) if ends else _spacing(c, placed[-1], xs[-1], o, True)
        xs.append(round(x, 4))
        placed.append(o)
        for b in bs:
            last[b] = len(placed) - 1
            broken.discard(b)
    tails = {last[b] for b in "np" if b in last}
    x_end = max(xs[i] + edge_gap[Via if isinstance(placed[i], Via) else Col] for i in tails)
    return xs, round(x_end, 4)


def neighbours(objs: list) -> dict:
    """(index, band) -> (index of the previous, of the next object in that band)."""
    out, seq = {}, {}
    for i, o in enumerate(objs):
        for b in bands(o):
            seq.setdefault(b, []).append(i)
    for b, idx in seq.items():
        for k, i in enumerate(idx):
            out[(i, b)] = (idx[k - 1] if k else None, idx[k + 1] if k + 1 < len(idx) else None)
    return out


def draw_strip(c: CellLayout, x0: float, objs: list, wires: list, bus=(), fault_gap=None):
    """Draw objects and wires; returns (xs, x_end, {net: [wire rects]}).

    wires: (net, level, terms[, height]) with terms
      ('n', i) / ('p', i)  the NMOS / PMOS contact column of object i
      ('t', i)             a top-tier contact column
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
    nb = neighbours(objs)
    half = a / 2
    pads = {}                                   # object index -> [(net, cut y, cut x)]
    cols = {}                                   # (i, side) -> contact metal (bottom, top)
    tier = (round(rows.n_y1 - cc - a, 4), rows.n_y1)   # top tier: contact cut bottom, Activ top

    def band_gates(i, band):
        return [j for j in nb.get((i, band), ()) if j is not None and _gate(objs[j])]

    def width(i, row):
        """Widths of the devices next to column i in a row."""
        ws = []
        for j in band_gates(i, row):
            g = objs[j]
            if isinstance(g, TopGate):
                ws.append(g.w)
            elif (g.n if row == "n" else g.p) is not None:
                ws.append(g.wn if row == "n" else g.wp)
        return ws

    # ---- Activ: one rect per device, dog-bone pads on narrow ones ----
    for i, g in enumerate(objs):
        if not _gate(g):
            continue
        gl = g.l or L0
        rows_here = (("t", g.w),) if isinstance(g, TopGate) else (("n", g.wn), ("p", g.wp))
        for row, w in rows_here:
            if row != "t" and (g.n if row == "n" else g.p) is None:
                continue
            y0, y1 = {"n": (rows.n_y0, rows.n_y0 + w), "p": (rows.p_y1 - w, rows.p_y1),
                      "t": (tier[1] - w, tier[1])}[row]
            ext = []
            for j, s in zip(nb[(i, row)], (-1, 1)):
                ws = width(j, row)
                if len(ws) > 1 and w > min(ws):      # wider than the neighbour: Act.c past the gate only
                    ext.append(xs[i] + s * (gl / 2 + r["Act_c"]))
                else:
                    ext.append(xs[j] + s * end)
            c.rect("Activ", ext[0], y0, ext[1], y1)
            if _narrow(c, w):
                hp = a + 2 * cc
                for j in nb[(i, row)]:
                    py0, py1 = {"n": (rows.n_y0, rows.n_y0 + hp), "p": (rows.p_y1 - hp, rows.p_y1),
                                "t": (tier[1] - hp, tier[1])}[row]
                    c.rect("Activ", xs[j] - end, py0, xs[j] + end, py1)

    # ---- contact columns and rail straps ----
    for i, o in enumerate(objs):
        x = xs[i]
        if isinstance(o, Top):
            if o.net != "-":
                lo, hi = c.cont_column(x, tier[0], tier[0] + a)
                cols[(i, "t")] = (lo - c1, hi + c1)
                if o.net == "VSS":
                    c.rect("Metal1", x - half, 0, x + half, lo)
            continue
        if not isinstance(o, Col):
            continue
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
            elif tm[0] in ("n", "p", "w", "top", "t"):
                x = xs[tm[1]]
                xl.append(x - half), xr.append(x + half)
                if tm[0] in ("n", "t"):
                    c.rect("Metal1", x - half, cols[(tm[1], tm[0])][1] - c1, x + half, y1)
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
                if isinstance(o, TopGate):
                    assert y0 - tier[1] >= r["Cnt_e"] - 1e-6, f"{net}: contact on the top tier"
                c.rect("Cont", x - half, y0, x + half, y0 + a)
                c.rect("GatPoly", x - half - d, y0 - d, x + half + d, y0 + a + d)
                pads.setdefault(tm[1], []).append((net, y0, x))
                xl.append(x - half - c1), xr.append(x + half + c1)
        segs = [(min(xl), max(xr))]
        if fault_gap and net == fault_gap[0] and (len(fault_gap) < 3 or lev == fault_gap[2]):
            gx = fault_gap[1](xs)                              # planted fault: cut the wire
            segs = [(min(xl), gx), (gx + r["M1_b"], max(xr))]
        for sx0, sx1 in segs:
            rects.setdefault(net, []).append(c.rect("Metal1", sx0, y0, sx1, y1))

    # ---- gate lines, via lines, bus ----
    bus_y0 = t.snap(a / 2 + cc + r["Gat_d"])       # clear of a rail tie strip (Gat.d)
    for i, o in enumerate(objs):
        if isinstance(o, Via):
            pys = [y for _, y, _ in pads[i]]
            c.rect("GatPoly", xs[i] - L0 / 2, min(pys) - d, xs[i] + L0 / 2, max(pys) + a + d)
        if isinstance(o, TopGate):
            gl = o.l or L0
            top = max([tier[1] + r["Gat_c"]] + [y + a + d for _, y, _ in pads.get(i, [])])
            c.rect("GatPoly", xs[i] - gl / 2, tier[1] - o.w - r["Gat_c"], xs[i] + gl / 2, top)
        if not isinstance(o, Gate):
            continue
        gl = o.l or L0
        n_top = rows.n_y0 + o.wn + r["Gat_c"]
        p_bot = rows.p_y1 - o.wp - r["Gat_c"]
        npads = [y for net, y, _ in pads.get(i, []) if o.n is not None and net == o.n]
        ppads = [y for net, y, _ in pads.get(i, []) if o.p is not None and net == o.p and o.p != o.n]
        lo = bus_y0 if i in bus else rows.n_y0 - r["Gat_c"]
        if o.plate:                                # plates over the devices, a stub joins them
            allp = [y for _, y, _ in pads.get(i, [])]
            y_lo = n_top if o.n is not None else min(allp) - d
            y_hi = p_bot if o.p is not None else max(allp) + a + d
            if o.n is not None:
                c.rect("GatPoly", xs[i] - gl / 2, lo, xs[i] + gl / 2, n_top)
            if o.p is not None:
                c.rect("GatPoly", xs[i] - gl / 2, p_bot, xs[i] + gl / 2, rows.p_y1 + r["Gat_c"])
            sx = xs[i] + o.stub
            c.rect("GatPoly", sx - half - d, min([y_lo] + [y - d for y in allp]),
                   sx + half + d, max([y_hi] + [y + a + d for y in allp]))
            continue
        if o.lp is not None:                       # long NMOS plate, short PMOS gate on a stem
            assert o.n == o.p and o.lp < gl
            sx = xs[i] + o.p_dx
            # the stem rises from a bridge Gat.d over the NMOS Activ, which the plate reaches
            b0 = rows.n_y0 + o.wn + r["Gat_d"]
            b1 = max(n_top, b0 + L0)
            c.rect("GatPoly", xs[i] - gl / 2, lo, xs[i] + gl / 2, b1)
            c.rect("GatPoly", min(xs[i], sx - o.lp / 2), b0, max(xs[i], sx + o.lp / 2), b1)
            c.rect("GatPoly", sx - o.lp / 2, b0, sx + o.lp / 2, rows.p_y1 + r["Gat_c"])
            for _, y, x in pads.get(i, []):        # pads off the stem hang from the plate
                if abs(x - sx) >= half + d + o.lp / 2 - 1e-6:
                    assert abs(x - xs[i]) + half + d <= gl / 2 + 1e-6, "a pad off the stem and the plate"
                    c.rect("GatPoly", x - half - d, b1 - L0, x + half + d, y)
            continue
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
