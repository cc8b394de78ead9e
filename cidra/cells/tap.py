"""Tap cell and tap-fillers: the only CIDRA cells with well and substrate ties.

cidra_tap: three sites, ties under both rails plus a tall contact column (on the
middle site centre, where every rail contact sits) in each
tie, so one cell serves tap_pitch of tapless logic on either side (LU.a/LU.b).
cidra_tapfill_N: N-site spacers whose rail strips are ties; unlike the kit's
fill cells they carry no GatPoly and tie both wells, so a filled gap also taps.
"""
from ..layout import CellLayout


def tap(name="cidra_tap", sites=3):
    c = CellLayout(name, sites, pmos_psd=False)
    t, r, e = c.t, c.t.rules, c.t.edges
    a, cc = r["Cnt_a"], r["Cnt_c"]
    xc = c.width / 2
    c.rail_ties(cont_x=[])  # the columns below start on the rails
    # Substrate tie: a P+ column up to NW.f below the NWell.
    top = t.snap(e["nwell_y0"] - r["NW_f"] - cc, up=False)
    _, cut_top = c.cont_column(xc, -a / 2, top)
    c.rect("Activ", xc - a / 2 - cc, -a / 2 - cc, xc + a / 2 + cc, cut_top + cc)
    c.rect("pSD", xc - a / 2 - cc - r["pSD_c1"], 0, xc + a / 2 + cc + r["pSD_c1"],
           cut_top + cc + r["pSD_c1"])
    # NWell tie: an N+ column down to NW.e above the NWell edge.
    bottom = t.snap(e["nwell_y0"] + r["NW_e"] + cc)
    cut_bot, _ = c.cont_column_down(xc, c.height + a / 2, bottom)
    c.rect("Activ", xc - a / 2 - cc, cut_bot - cc, xc + a / 2 + cc, c.height)
    return c


def tapfill(sites):
    c = CellLayout(f"cidra_tapfill_{sites}", sites, pmos_psd=False)
    c.rail_ties()
    return c
