"""Register-file legs: the wide pull-down network shared by the SSPD and footless muxes.

Interface used by the mux heads (cidra/cells/sspd.py, domino.py): the legs block
draws a horizontal Metal1 strip for its dynamic node at y = dyn_strip_y(c) that
runs from the block's left edge x0 to its right end, so a head placed to the left
joins it by a Metal1 rectangle in the same y range reaching the seam x0.
"""
from ..layout import CellLayout

WLEG_MAX = 0.96   # widest leg the strip height allows for (the whole NMOS band)


def dyn_strip_y(c: CellLayout) -> tuple:
    """(y0, y1) of the dynamic-node strip: M1.b above the tallest leg contact column."""
    t, r, rows = c.t, c.t.rules, c.rows
    column_top = rows.n_y0 + WLEG_MAX - r["Cnt_c"] + r["M1_c1"]
    y0 = t.snap(column_top + r["M1_b"])
    return y0, round(y0 + r["Cnt_a"] + 2 * r["M1_c1"], 4)   # as tall as a contact's Metal1 pad
