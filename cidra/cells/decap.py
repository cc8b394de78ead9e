"""MOS decoupling capacitors: NMOS fingers with gates on VDD, PMOS with gates on VSS.

Each finger is a long-channel gate between two contacted S/D columns; all S/D
columns of the NMOS go to VSS, of the PMOS to VDD.  The NMOS gates join in a
GatPoly bar just above the NMOS band, contacted under the first PMOS column (VDD);
the PMOS gates join in a bar just below the PMOS band, contacted over the last
NMOS column (VSS).  Both bars fit between the bands by lowering the NMOS top.
One finger per four sites; the gate length fills the width.
"""
from ..layout import CellLayout

SITES_PER_FINGER = 4


def finger_geometry(c: CellLayout, fingers: int):
    """(S/D column centres, gate length) that fill the cell width."""
    t, r = c.t, c.t.rules
    first = c.rows.margin + c.end_ext()
    inner = 2 * c.sd_pitch()                         # gate to gate across a contacted S/D
    length = t.snap((c.width - 2 * first - 2 * c.sd_pitch() - (fingers - 1) * inner) / fingers,
                    up=False)
    pitch = length + inner
    xs = [round(first + k * pitch, 4) for k in range(fingers + 1)]
    return xs, length


def decap(sites: int):
    c = CellLayout(f"cidra_decap_{sites}", sites)
    t, r, rows = c.t, c.t.rules, c.rows
    a, cc, d = r["Cnt_a"], r["Cnt_c"], r["Cnt_d"]
    fingers = sites // SITES_PER_FINGER
    xs, length = finger_geometry(c, fingers)
    # Vertical stack between the bands: NMOS | bar(N gates) | Gat.b | bar(P gates) | PMOS
    bar = a + 2 * d
    p_bar_y0 = rows.p_y0 - r["Cnt_e"] - a - d        # contact keeps Cnt.e to the PMOS Activ
    n_bar_y0 = p_bar_y0 - r["Gat_b"] - bar
    n_top = t.snap(n_bar_y0 + d - r["Cnt_e"], up=False)
    bands = {"n": (rows.n_y0, n_top), "p": (rows.p_y0, rows.p_y1)}
    end, c1, m1b = c.end_ext(), r["M1_c1"], r["M1_b"]
    n_strap_y0 = n_bar_y0 + d - c1              # Metal1 of the NMOS-gate strap, endcap below
    p_strap_y1 = p_bar_y0 + d + a + c1
    for band, (y0, y1) in bands.items():
        c.rect("Activ", xs[0] - end, y0, xs[-1] + end, y1)
        for x in xs:
            if band == "n":
                # the first column stops M1.b below the strap that crosses it to VDD
                top = t.snap(n_strap_y0 - m1b - c1, up=False) if x == xs[0] else y1 - cc
                lo, hi = c.cont_column(x, y0 + cc, min(top, y1 - cc))
                c.rect("Metal1", x - a / 2, 0, x + a / 2, lo)          # down to VSS
            else:
                bottom = t.snap(p_strap_y1 + m1b + c1) if x == xs[-1] else y0 + cc
                lo, hi = c.cont_column_down(x, y1 - cc, max(bottom, y0 + cc))
                c.rect("Metal1", x - a / 2, hi, x + a / 2, c.height)   # up to VDD
        for x in xs[:-1]:
            g0 = x + c.sd_pitch()
            if band == "n":
                c.gate(g0, length, y0 - r["Gat_c"], n_bar_y0 + bar)
            else:
                c.gate(g0, length, p_bar_y0, y1 + r["Gat_c"])
    # NMOS gate bar, contacted at the first column and strapped up to VDD.
    c.rect("GatPoly", xs[0] - a / 2 - d, n_bar_y0, xs[-2] + c.sd_pitch() + length, n_bar_y0 + bar)
    c.poly_contact(xs[0], n_bar_y0 + d)
    c.rect("Metal1", xs[0] - a / 2, n_strap_y0, xs[0] + a / 2, c.height)
    # PMOS gate bar, contacted at the last column and strapped down to VSS.
    c.rect("GatPoly", xs[0] + c.sd_pitch(), p_bar_y0, xs[-1] + a / 2 + d, p_bar_y0 + bar)
    c.poly_contact(xs[-1], p_bar_y0 + d)
    c.rect("Metal1", xs[-1] - a / 2, 0, xs[-1] + a / 2, p_strap_y1)
    c.devices = dict(fingers=fingers, l=length, wn=round(n_top - rows.n_y0, 4),
                     wp=round(rows.p_y1 - rows.p_y0, 4))
    return c
