"""Antenna diode cell: the kit's dantenna (N+ Activ in PWell under Recog.diode).

The cathode is an N+ Activ block in the NMOS band (clear of NWell by NW.c and of
the PMOS pSD, as the band is); Recog.diode overlaps it by the PCell's
dantenna_dov.  The anode is the substrate, joined to VSS by the tap cells.
Pin A is a tall Metal1 bar over the contacts, wide enough for two Metal2 tracks.
LVS compares the diode's area and perimeter (1 %), i.e. the Activ w x l.
"""
import json

from ..layout import CellLayout
from ..tech import TechError

SITES = 3  # pin A must span two 0.42 Metal2 tracks at any placement (two sites: one)


def pcell_value(c: CellLayout, key: str) -> float:
    """A 'pcells' entry of the kit's tech JSON, e.g. '0.02u', in micrometres."""
    path = c.t.sources["rules"]
    try:
        v = json.loads(path.read_text())["pcells"][key]
    except (OSError, ValueError, KeyError, TypeError):
        raise TechError(f"pcells key {key} not found in {path}") from None
    if not str(v).endswith("u"):
        raise TechError(f"{path}: pcells {key} = {v!r} is not in micrometres")
    return float(str(v)[:-1])


def antenna():
    c = CellLayout("cidra_antenna", SITES)
    t, r, rows = c.t, c.t.rules, c.rows
    a, b, cc, m1b = r["Cnt_a"], r["Cnt_b"], r["Cnt_c"], r["M1_b"]
    x0, x1 = rows.margin, c.width - rows.margin
    y0, y1 = rows.n_y0, rows.n_y1
    w, l = round(x1 - x0, 4), round(y1 - y0, 4)
    if w < pcell_value(c, "dantenna_minW") or l < pcell_value(c, "dantenna_minL"):
        raise TechError(f"cidra_antenna: diode {w} x {l} um below dantenna_minW/minL")
    c.rect("Activ", x0, y0, x1, y1)
    dov = pcell_value(c, "dantenna_dov")
    c.rect("Recog_diode", x0 - dov, y0 - dov, x1 + dov, y1 + dov)
    xm = c.width / 2
    for xc in (xm - (a + b) / 2, xm + (a + b) / 2):   # two columns at contact pitch
        c.cont_column(xc, y0 + cc, y1 - cc, metal=False)
    keep = t.m1_edge_long                             # a wide bar running tall beside both seams
    c.pin("A", keep, t.rail_w / 2 + m1b, c.width - keep, c.height - t.rail_w / 2 - m1b)
    c.devices = dict(w=w, l=l)
    c.antenna = {"A": {"DIFF": round(w * l, 4)}}   # what the router's antenna repair counts
    return c
