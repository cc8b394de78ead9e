"""Tap cell and tap-fillers: the only CIDRA cells with well and substrate ties.

cidra_tap: three sites, ties under both rails plus a tall contact column (on the
middle site centre, where every rail contact sits) in each
tie, so one cell serves tap_pitch of tapless logic on either side (LU.a/LU.b).
cidra_tapfill_N: N-site spacers whose rail strips are ties; unlike the kit's
fill cells they carry no GatPoly and tie both wells, so a filled gap also taps.
insert_tie: the tap's ties drawn inside a cell wider than the tap pitch.
"""
import gdstk

from ..layout import CellLayout


TAP_SITES = 3


def tap(name="cidra_tap", sites=TAP_SITES):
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


def insert_tie(host: CellLayout, x0: float) -> float:
    """Draw a cidra_tap's ties into `host` at x0 (a self-tapped stretch of a cell wider
    than the tap pitch): the tap cell's shapes, translated, and the host's PMOS-band pSD
    cut back over it to exactly where it would stop against an abutting tap (psd_ext_x
    past the seam; none past the host's own edge).  Returns the tie's centre x."""
    t = host.t
    ext = t.edges["psd_ext_x"]
    tie = tap()
    lo = x0 + ext if x0 > 0 else -ext - 1
    hi = x0 + tie.width - ext if x0 + tie.width < host.width - 1e-6 else host.width + ext + 1
    lay, dt = t.layers["pSD"]
    band = gdstk.rectangle((lo, t.edges["psd_y0"]), (hi, t.edges["psd_y1"]))
    for p in [p for p in host.cell.polygons if (p.layer, p.datatype) == (lay, dt)]:
        host.cell.remove(p)
        host.cell.add(*gdstk.boolean(p, band, "not", layer=lay, datatype=dt))
    skip = {t.layers["prBoundary"], t.layers["Metal1_pin"]}
    for p in tie.cell.polygons:
        if (p.layer, p.datatype) not in skip:
            host.cell.add(p.copy().translate(x0, 0))
    return round(x0 + tie.width / 2, 4)
