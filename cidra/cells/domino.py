"""Footless domino read muxes cidra_dmux8 / 16 / 32 (the reference design).

A head on the left, then the legs block (legs.draw_legs) from the seam x0.
Head columns, left to right (PMOS net / NMOS net; '-' no device):
  d  Z / VSS     gI: inverter gate (DYN) through both bands
  c  VDD / Z     gK: keeper gate (Z), long channel on a narrow Activ neck
  b  DYN / -     gC: precharge gate (CLK)
  a  VDD / -     then the seam
The PMOS Activ is one piece: XINVP (d..c), the keeper neck along the band bottom,
XPRE (b..a); the neck widens Gat.d clear of the keeper gate on both sides.
Between the bands the DYN strip runs from gI's contact (jogged right, M1.b clear of
the Z column) over b to the seam.  Below it, in the NMOS band right of XINVN:
  Z wire   from column d over c to gK's contact (also the Z pin: a two-track bar)
  CLK bar  M1.e above the (wide) VSS rail, on gC's contact.
The NMOS Z drain is at c and the VSS source at d (kept low, under the Z wire),
so the Z wire crosses nothing.
"""
import math

from ..layout import CellLayout
from ..schematic import sizes
from .legs import bar_pin, dyn_strip_y, draw_legs, pin_bar


def head_width(c: CellLayout, sz: dict) -> float:
    return _head(c, sz, 0.0, draw=False)


def _head(c: CellLayout, sz: dict, x_left: float, draw=True, seam=None) -> float:
    """Draw the head from x_left (seam: where the legs start, >= the minimal head);
    returns the minimal seam x (head width) when draw is False."""
    t, r, rows = c.t, c.t.rules, c.rows
    a, cc, cd, c1, m1b, L = r["Cnt_a"], r["Cnt_c"], r["Cnt_d"], r["M1_c1"], r["M1_b"], r["Gat_a"]
    gd, gc = r["Gat_d"], r["Gat_c"]
    sd, end = c.sd_pitch(), c.end_ext()
    lk, wk = sz["lkeep"], sz["wkeep"]
    bar_len, bar_h = pin_bar()
    # x of columns and gates
    d = t.snap(x_left + rows.margin + end)
    gI = d + sd
    cx = gI + L + sd
    gK = cx + end + gd                    # keeper gate Gat.d clear of XINVP's Activ
    b = gK + lk + gd + end                # ... and of XPRE's
    gC = b + sd
    ax = gC + L + sd
    # CLK bar: right of the NMOS Z column (c), M1.b/2 short of the seam
    clk_x0 = cx + a / 2 + m1b
    need = max(ax + end + rows.margin, clk_x0 + bar_len + m1b / 2)
    if not draw:
        return t.snap(need - x_left)
    seam = seam if seam is not None else t.snap(need)
    assert seam >= need - 1e-6
    d, gI, cx, gK, b, gC, ax = (round(v, 4) for v in (d, gI, cx, gK, b, gC, ax))

    # ---- PMOS: XINVP d..c, keeper neck c..b, XPRE b..a (all from the band bottom) ----
    p0 = rows.p_y0
    wp, wpre = sz["winvp"], sz["wpre"]
    assert max(wp, wpre) <= rows.p_y1 - p0 + 1e-9 and wk <= min(wp, wpre)
    c.rect("Activ", d - end, p0, cx + end, p0 + wp)
    c.rect("Activ", cx, p0, b, p0 + wk)
    c.rect("Activ", b - end, p0, ax + end, p0 + wpre)
    strip = dyn_strip_y(c)
    for x, top, net in ((d, wp, "Z"), (cx, wp, "VDD"), (b, wpre, "DYN"), (ax, wpre, "VDD")):
        lo, hi = c.cont_column(x, p0 + cc, p0 + top - cc)
        if net == "VDD":
            c.rect("Metal1", x - a / 2, hi, x + a / 2, c.height)
        elif net == "DYN":
            c.rect("Metal1", x - a / 2, strip[0], x + a / 2, lo)
    p_z_lo = p0 + cc                               # bottom cut of the PMOS Z column

    # ---- NMOS XINVN: VSS at d (one cut, kept low), Z at c ----
    n0, wn = rows.n_y0, sz["winvn"]
    assert wn <= rows.n_y1 - n0 + 1e-9
    c.rect("Activ", d - end, n0, cx + end, n0 + wn)
    lo, _ = c.cont_column(d, n0 + cc, n0 + cc + a)             # VSS
    c.rect("Metal1", d - a / 2, 0, d + a / 2, lo)
    zw0 = t.snap(n0 + cc + a + c1 + m1b)                        # Z wire, M1.b above it
    c.cont_column(cx, n0 + cc, min(n0 + wn - cc, zw0))          # Z (M1 joins the wire)
    c.rect("Metal1", cx - a / 2, n0 + cc - c1, cx + a / 2, zw0 + bar_h)

    # ---- gates ----
    # gI: both bands; DYN contact in the strip, jogged right so its Metal1 pad keeps
    # M1.b from the Z column at d.
    c.gate(gI, L, n0 - gc, p0 + wp + gc)
    xi = t.snap(max(gI + L / 2, d + a / 2 + m1b + a / 2 + c1))
    ph = a / 2 + cd                                              # poly pad half width
    assert xi - ph <= gI + L, "gI pad jog too far"
    yi = t.snap((strip[0] + strip[1] - a) / 2)
    c.poly_contact(xi, yi)
    c.rect("Metal1", xi - a / 2 - c1, strip[0], seam, strip[1])  # DYN strip to the seam
    # gK: keeper (long channel) from above the neck down to a contact in the Z wire
    yk = t.snap(zw0 + (bar_h - a) / 2)
    # cut centred on the gate, on the grid; a short keeper's pad (wider than the gate)
    # moves right to keep Cnt.e and Gat.d from XINVN's Activ (nothing Activ to its right)
    xk = max(t.snap(gK + lk / 2 - a / 2), t.snap(cx + end + max(r["Cnt_e"], gd + cd))) + a / 2
    c.gate(gK, lk, yk - cd, p0 + wk + gc)
    c.poly_contact(xk, yk)
    z_x0 = t.snap(x_left + t.m1_edge)                            # x_left: the cell edge
    z_x1 = max(xk + a / 2 + c1, z_x0 + bar_len)
    c.pin("Z", z_x0, zw0, z_x1, zw0 + bar_h, direction="OUTPUT")
    c.rect("Metal1", d - a / 2, zw0, d + a / 2, p_z_lo)          # Z up to the PMOS drain
    # gC: precharge gate down to the CLK bar
    yb = t.snap(t.rail_w / 2 + max(m1b, r["M1_e"]))    # M1.e: a long run beside the wide rail
    assert z_x1 + m1b <= clk_x0 or zw0 >= yb + bar_h + m1b
    _, pad = bar_pin(c, "CLK", gC + L / 2, yb, clk_x0, seam - m1b / 2)
    c.gate(gC, L, pad[0], p0 + wpre + gc)
    return seam


def dmux(n: int, sz: dict | None = None):
    """Footless n:1 mux; device sizes from the sizing table unless `sz` is given."""
    name = f"cidra_dmux{n}"
    sz = sz or sizes(name)
    probe = CellLayout(name, 1)
    t = probe.t
    hw = head_width(probe, sz)
    # legs width does not depend on x0 (all relative, x0 on the grid)
    lw = draw_legs(CellLayout(name, 1), 0.0, n, sz["wleg"], "DYN")["width"]
    sites = math.ceil(round((hw + lw) / t.site, 6))
    c = CellLayout(name, sites)
    seam = t.snap(c.width - lw, up=False)            # spare width goes to the head
    _head(c, sz, 0.0, seam=seam)
    legs = draw_legs(c, seam, n, sz["wleg"], "DYN")
    assert seam + legs["width"] <= c.width + 1e-6
    # net name (no pin) so that an extraction can be probed at the dynamic node
    c.label("Metal1_text", "DYN", round(seam + legs["width"] / 2, 4), round(sum(legs["strip"]) / 2, 4))
    c.devices = dict(sz, seam=seam, legs=legs)
    return c
