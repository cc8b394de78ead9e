"""Tie-high / tie-low cell: HI = VDD and LO = VSS without any gate tied to a rail.

  MN0  diode-connected NMOS (d = g = n1, s = VSS): n1 sits near VSS
  MP0  gate n1, source VDD, drain HI       -> HI pulled to VDD
  MN1  gate HI, source VSS, drain LO       -> LO pulled to VSS

Columns, left to right:  NMOS  n1 | gA | VSS | gB | LO ;  PMOS  VDD | gA | HI.
gA is one poly finger through both bands (MN0 and MP0 share n1); it carries n1
across the gap, so its contact sits low (lo_cont_y) and n1's Metal1 stays low,
while gB is contacted high (hi_cont_y) where it joins the HI Metal1.  HI fills the
upper right, LO the lower right: both wide enough for two Metal2 tracks.
"""
from ..layout import CellLayout

SITES = 4  # three NMOS S/D columns need 1.54 um: the next whole site count


def tiehilo():
    c = CellLayout("cidra_tiehilo", SITES)
    t, r, rows = c.t, c.t.rules, c.rows
    a, cc, c1, m1b, L = r["Cnt_a"], r["Cnt_c"], r["M1_c1"], r["M1_b"], r["Gat_a"]
    end, sp = c.end_ext(), c.sd_pitch()
    x0 = rows.margin + end                       # S/D column centres and gate left edges
    ga = x0 + sp
    x1 = ga + L + sp
    gb = x1 + sp
    x2 = gb + L + sp
    m1_lo = t.rail_w / 2 + m1b                   # lowest/highest Metal1 clear of the rails
    m1_hi = c.height - t.rail_w / 2 - m1b
    m1_right = c.width - t.m1_edge_long          # HI and LO run tall beside the seam
    n_pad_top = rows.lo_cont_y + a               # top of n1's gate-contact Metal1

    # NMOS: n1 | gA | VSS | gB | LO
    c.rect("Activ", x0 - end, rows.n_y0, x2 + end, rows.n_y1)
    c.cont_column(x0, rows.n_y0 + cc, rows.n_y1 - cc)                      # n1
    lo, _ = c.cont_column(x1, rows.n_y0 + cc, rows.lo_cont_y - m1b - c1)   # VSS, clear of n1 strap
    c.rect("Metal1", x1 - a / 2, 0, x1 + a / 2, lo)
    c.cont_column(x2, rows.n_y0 + cc, rows.n_y1 - cc)                      # LO
    # PMOS: VDD | gA | HI
    c.rect("Activ", x0 - end, rows.p_y0, x1 + end, rows.p_y1)
    _, hi = c.cont_column_down(x0, rows.p_y1 - cc, rows.p_y0 + cc)        # VDD
    c.rect("Metal1", x0 - a / 2, hi, x0 + a / 2, c.height)
    c.cont_column_down(x1, rows.p_y1 - cc, rows.p_y0 + cc)                # HI
    # Gates: gA through both bands, contacted low and strapped to n1 (diode);
    # gB only in the NMOS band, contacted high and joined to HI.
    c.gate(ga, L, rows.n_y0 - r["Gat_c"], rows.p_y1 + r["Gat_c"])
    pad = c.poly_contact(ga + L / 2, rows.lo_cont_y)
    c.rect("Metal1", x0 - a / 2, rows.lo_cont_y, pad[2], n_pad_top)
    c.rect("Metal1", x0 - a / 2, rows.n_y0 + cc - c1, x0 + a / 2, n_pad_top)
    c.gate(gb, L, rows.n_y0 - r["Gat_c"], rows.hi_cont_y)
    pad = c.poly_contact(gb + L / 2, rows.hi_cont_y)
    hi_y0 = t.snap(n_pad_top + m1b)              # HI keeps M1.b above the n1 strap
    c.rect("Metal1", pad[0], pad[1], pad[2], hi_y0)
    c.pin("HI", x1 - a / 2, hi_y0, m1_right, m1_hi, direction="OUTPUT")
    # LO: right of the VSS column, below gB's contact Metal1.
    c.pin("LO", x1 + a / 2 + m1b, m1_lo, m1_right, t.snap(pad[1] - m1b, up=False),
          direction="OUTPUT")
    c.devices = dict(wn=round(rows.n_y1 - rows.n_y0, 4), wp=round(rows.p_y1 - rows.p_y0, 4), l=L)
    return c
