"""Spare gates for metal-only ECO: one inverter, one NAND2 and one NOR2 side by side.

Tie choice: the inverter input and both NOR2 inputs are tied to VSS, both NAND2
inputs to VDD, so every output is defined (Y_INV=1, Y_NAND=0, Y_NOR=1).  Each
input has its own poly contact and its own Metal1 strap to a rail, at least M1.b
long, so an ECO can cut it and leave legal spacing.  Only Y_INV, Y_NAND and Y_NOR
are pins; the inputs are not.

Columns left to right (N / P net of each contacted S/D, '-' = shared, no contact):
  INV  a0 Y/Y | a1=b0 VSS/VDD (shared with the NOR)
  NOR  b1 Y/- | b2 VSS/Y                       then an Activ break
  NAND c0 Y/VDD | c1 -/Y | c2 VSS/VDD
VSS ties: a poly pad below the NMOS band, strapped straight down to the VSS rail
(the NMOS band is raised to make room).  The pads sit M1.b clear of the VSS columns
that run down past them, which sets the NOR column spread.  VDD ties (NAND): a
poly pad in the band gap over each outer NAND column, strapped up into that
column's VDD contacts.  Outputs join their NMOS and PMOS drains through the gap
on three Metal1 levels, M1.b apart.

spare(swap_inputs=True) is the planted LVS fault: NAND inputs go to VSS (bottom
pads) and NOR inputs to VDD (poly contacts under the VDD rail).  It is not meant
to be DRC clean.
"""
import math

from ..layout import CellLayout


def spare(swap_inputs: bool = False):
    name = "cidra_spare"          # the fault is a damaged copy of the same cell
    probe = CellLayout(name, 1)                       # rule table and bands, to size the cell
    t, r = probe.t, probe.t.rules
    a, cc, d, ce = r["Cnt_a"], r["Cnt_c"], r["Cnt_d"], r["Cnt_e"]
    L, gb, gc = r["Gat_a"], r["Gat_b"], r["Gat_c"]
    m1a, m1b, c1 = r["M1_a"], r["M1_b"], r["M1_c1"]
    rows, sd, end = probe.rows, probe.sd_pitch(), probe.end_ext()
    pad_m1 = a / 2 + c1                 # half width of a poly-contact Metal1 pad
    ph = a / 2 + d                      # half width of a GatPoly contact pad
    po = pad_m1 + m1b + a / 2           # pad centre to a VSS column passing it
    gp = 2 * sd + L                     # column to column across one gate

    # ---- x: INV | NOR (shared VSS/VDD column) | break | NAND ----
    a0 = rows.margin + end
    b0 = a0 + gp
    b2 = b0 + max(2 * gp, 2 * po + 2 * ph + gb)      # two bottom pads between VSS columns
    need = b2 + 2 * end + r["Act_b"] + 2 * gp + end + rows.margin
    sites = math.ceil(round(need / t.site, 6))
    slack = t.snap(sites * t.site - need, up=False)
    c0 = t.snap(b2 + 2 * end + r["Act_b"] + slack)  # slack widens the break
    c1x, c2 = c0 + gp, c0 + 2 * gp
    b1 = t.snap((b0 + b2) / 2)
    gates = {"inv": b0 - sd - L, "norA": b0 + sd, "norB": b2 - sd - L,
             "nandA": c0 + sd, "nandB": c2 - sd - L}

    c = CellLayout(name, sites)
    # ---- y: VSS rail | M1.b | bottom pad | Cnt.e | NMOS ... gap ... PMOS ----
    rail = t.rail_w / 2
    pad_lo = rail + m1b                               # bottom pad cut: strap M1.b long
    n0 = t.snap(max(rows.n_y0, pad_lo + a + ce))
    n1, p0, p1 = rows.n_y1, rows.p_y0, rows.p_y1
    tie_activ = a / 2 + cc                            # a neighbour row's rail tie strip
    assert pad_lo - d >= tie_activ + r["Gat_d"], "bottom pad too close to a rail tie"
    pad_hi = rows.hi_cont_y                           # NAND gap pads

    # ---- devices ----
    for x0, x1 in ((a0, b2), (c0, c2)):
        c.rect("Activ", x0 - end, n0, x1 + end, n1)
        c.rect("Activ", x0 - end, p0, x1 + end, p1)
    n_cols = {a0: "Y", b0: "VSS", b1: "Y", b2: "VSS", c0: "Y", c2: "VSS"}
    p_cols = {a0: "Y", b0: "VDD", b2: "Y", c0: "VDD", c1x: "Y", c2: "VDD"}
    n_span = {}
    for x, net in n_cols.items():      # contacts kept M1.b above the bottom pads
        lo, hi = c.cont_column_down(x, n1 - cc, pad_lo + a + m1b + c1)
        n_span[x] = (lo - c1, hi + c1)
        if net == "VSS":
            c.rect("Metal1", x - a / 2, 0, x + a / 2, lo)
    p_span = {}
    for x, net in p_cols.items():      # contacts kept M1.b above the NAND gap pads
        lo, hi = c.cont_column_down(x, p1 - cc, max(p0 + cc, pad_hi + a + m1b + c1))
        p_span[x] = (lo - c1, hi + c1)
        if net == "VDD":
            c.rect("Metal1", x - a / 2, hi, x + a / 2, c.height)
    n_top, p_bot = n_span[a0][1], p_span[a0][0]

    # ---- input ties ----
    low = {"inv", "nandA", "nandB"} if swap_inputs else {"inv", "norA", "norB"}
    pad_x = {"inv": b0 - po, "norA": b0 + po, "norB": b2 - po}
    # (swapped only) NAND bottom pads: clear of the VSS column c2, Gat.b apart
    pad_x["nandB"] = min(gates["nandB"] + L / 2, c2 - po)
    pad_x["nandA"] = pad_x["nandB"] - 2 * ph - gb
    for g, gx in gates.items():
        bottom = pad_lo - d if g in low else n0 - gc
        top = p1 + gc
        if g in low:                   # bottom pad, strap down to the VSS rail
            px = t.snap(pad_x[g])
            c.poly_contact(px, pad_lo)
            c.rect("Metal1", px - a / 2, 0, px + a / 2, pad_lo)
        elif g.startswith("nand"):     # gap pad over the outer column, strap up to VDD
            col = c0 if g == "nandA" else c2
            c.poly_contact(col, pad_hi)
            c.rect("GatPoly", min(col, gx), pad_hi - d, max(col, gx + L), pad_hi + a + d)
            c.rect("Metal1", col - a / 2, pad_hi + a, col + a / 2, p_span[col][0])
        else:                          # swapped NOR: contact under the VDD rail
            top = p1 + ce + a + d
            c.poly_contact(gx + L / 2, p1 + ce)
            c.rect("Metal1", gx + L / 2 - a / 2, p1 + ce, gx + L / 2 + a / 2, c.height)
        c.gate(gx, L, bottom, top)

    # ---- outputs through the gap, on three Metal1 levels ----
    lvl1 = (n_top + m1b, n_top + m1b + m1a)           # Y_INV
    lvl2 = (lvl1[1] + m1b, lvl1[1] + m1b + m1a)       # Y_NOR
    assert lvl2[1] + m1b <= p_bot, "gap too small for two output levels"
    link = (pad_hi - m1b - m1a, pad_hi - m1b)         # Y_NAND, under the NAND pads
    assert link[0] >= n_top - 1e-6
    out = "OUTPUT"
    c.pin("Y_INV", a0 - a / 2, n_span[a0][0], a0 + a / 2, p_span[a0][1], direction=out)
    c.pin("Y_INV", a0, lvl1[0], b1 - a / 2 - m1b, lvl1[1], direction=out)
    c.pin("Y_NOR", a0 + a / 2 + m1b, lvl2[0], b2 + a / 2, lvl2[1], direction=out)
    c.rect("Metal1", b1 - a / 2, n_top - c1, b1 + a / 2, lvl2[1])
    c.rect("Metal1", b2 - a / 2, lvl2[0], b2 + a / 2, p_span[b2][0])
    c.pin("Y_NAND", b2 + a / 2 + m1b, link[0], c1x + a / 2, link[1], direction=out)
    c.pin("Y_NAND", c1x - a / 2, link[0], c1x + a / 2, p_span[c1x][1], direction=out)
    c.rect("Metal1", c0 - a / 2, n_top - c1, c0 + a / 2, link[1])

    c.devices = dict(l=L, wn=round(n1 - n0, 4), wp=round(p1 - p0, 4))
    return c
