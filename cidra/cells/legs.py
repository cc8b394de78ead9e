"""Register-file legs: the wide pull-down network shared by the SSPD and footless muxes.

Interface used by the mux heads (cidra/cells/sspd.py, domino.py): the legs block
draws a horizontal Metal1 strip for its dynamic node at y = dyn_strip_y(c) that
runs from the block's left edge x0 to its right end (or the keep-out m1_edge short of
the cell edge, where the block ends there), so a head placed to the left joins it by
a Metal1 rectangle in the same y range reaching the seam x0.

Block layout (x grows right; the seam x0 is the block's left edge):
  NMOS band  VSS | D0 m S0 | DYN | S1 m D1 | VSS | D2 m S2 | DYN ...   (m: uncontacted)
             every leg a two-high stack (cidra_rfleg), pairs share DYN and VSS columns.
  n_y0..     VSS columns drop to the rail, DYN columns rise to the strip.
  strip      dyn_strip_y(c), x0 .. block end (at most the cell edge less m1_edge).
  pin rows   PIN_ROWS rows of horizontal Metal1 bars above the strip, one per input,
             each on a poly contact of its gate; the gates run up under the strip.
All block Metal1 other than the strip and rails keeps M1.b/2 from x0 (the head's
seam) and m1_edge from the block end (which may be a cell edge).
"""
import functools

from ..layout import CellLayout

WLEG_MAX = 0.96   # widest leg the strip height allows for (the whole NMOS band)
PIN_ROWS = 3      # bar rows between the strip and the VDD rail


def dyn_strip_y(c: CellLayout) -> tuple:
    """(y0, y1) of the dynamic-node strip: M1.b above the tallest leg contact column."""
    t, r, rows = c.t, c.t.rules, c.rows
    column_top = rows.n_y0 + WLEG_MAX - r["Cnt_c"] + r["M1_c1"]
    y0 = t.snap(column_top + r["M1_b"])
    return y0, round(y0 + r["Cnt_a"] + 2 * r["M1_c1"], 4)   # as tall as a contact's Metal1 pad


@functools.lru_cache(None)
def pin_bar() -> tuple:
    """(length, height) of a horizontal Metal1 input bar that holds a Via1 pad on two
    vertical Metal2 tracks at any x phase: 2 track pitches + the flattest Via1 pad.
    Both grids the pin-access check enforces count (platform track file, tech LEF)."""
    from ..checks.pin_access import grids, read_tech
    pitch = max(g.pitch for g in grids("both"))
    pad = min(read_tech()[1].pads, key=lambda p: p[3] - p[1])
    return round((2 * pitch + pad[2] - pad[0]) / 1000, 4), round((pad[3] - pad[1]) / 1000, 4)


def bar_rows(c: CellLayout) -> list:
    """Bottom y of each pin-bar row: the first M1.b above the strip; rows far enough
    apart for both the bars (M1.b) and their poly contact pads (Gat.b)."""
    t, r = c.t, c.t.rules
    _, h = pin_bar()
    pad = r["Cnt_a"] + 2 * r["Cnt_d"]
    pitch = t.snap(max(h + r["M1_b"], pad + r["Gat_b"]))
    y = t.snap(dyn_strip_y(c)[1] + r["M1_b"])
    ys = [round(y + k * pitch, 4) for k in range(PIN_ROWS)]
    # the top bar runs long beside the wide VDD rail: M1.e as well as M1.b
    assert ys[-1] + h + max(r["M1_b"], r["M1_e"]) <= c.height - t.rail_w / 2 + 1e-6, \
        "pin rows hit the VDD rail"
    return ys


def bar_pin(c: CellLayout, name: str, gx: float, row_y: float, x_lo: float,
            x_hi: float | None = None):
    """Input pin `name`: a poly contact centred at gx in a bar at row_y, placed as far
    left as x_lo allows (x_lo: leftmost bar start); returns the bar's right end.
    The caller brings its gate poly to the contact pad (pad y range returned too)."""
    t, r = c.t, c.t.rules
    a, d, c1 = r["Cnt_a"], r["Cnt_d"], r["M1_c1"]
    length, h = pin_bar()
    half = a / 2 + c1                          # contact's Metal1 must stay inside the bar
    bx0 = t.snap(max(x_lo, gx + half - length))
    assert bx0 <= gx - half + 1e-6, f"{name}: no room for its bar"
    bx1 = round(bx0 + length, 4)
    assert x_hi is None or bx1 <= x_hi + 1e-6, f"{name}: bar runs past {x_hi}"
    cy = t.snap(row_y + (h - a) / 2)           # contact cut centred in the bar
    c.poly_contact(gx, cy)
    c.pin(name, bx0, row_y, bx1, row_y + h, direction="INPUT")
    return bx1, (round(cy - d, 4), round(cy + a + d, 4))


def draw_legs(c: CellLayout, x0: float, n: int, wleg: float, node: str, first: int = 0) -> dict:
    """Draw n legs from x = x0 (see module doc), inputs S<first>.., D<first>..; returns
    {"width", "columns", "node", "gates": {pin: x of gate left edge}, "strip": (y0, y1)}."""
    t, r, rows = c.t, c.t.rules, c.rows
    a, cc, c1, m1b, L = r["Cnt_a"], r["Cnt_c"], r["M1_c1"], r["M1_b"], r["Gat_a"]
    assert 0 < n and r["Act_a"] <= wleg <= WLEG_MAX + 1e-9, wleg
    sd, end = c.sd_pitch(), c.end_ext()
    # Gates across an uncontacted m node: a poly pad (centred, Cnt.d over the cut)
    # of one gate may sit next to the other's line, so Gat.b from the pad, not the line.
    m_gap = t.snap(r["Gat_b"] + (a + 2 * r["Cnt_d"] - L) / 2)
    # Legs are spread (extra Activ on the VSS side, off the dynamic nodes) until the
    # PIN_ROWS bar rows can hold one bar per gate: 2 gates per leg.
    length, _ = pin_bar()
    natural = sd + L + m_gap + L + sd
    extra = t.snap(max(0.0, 2 * (length + m1b) / PIN_ROWS - natural))
    pitch = natural + extra                        # column to column across one leg
    cols = [t.snap(x0 + rows.margin + end) + k * pitch for k in range(n + 1)]
    cols = [round(x, 4) for x in cols]
    y_top = round(rows.n_y0 + wleg, 4)
    strip = dyn_strip_y(c)
    c.rect("Activ", cols[0] - end, rows.n_y0, cols[-1] + end, y_top)
    for k, x in enumerate(cols):                   # even columns VSS, odd DYN
        lo, hi = c.cont_column(x, rows.n_y0 + cc, y_top - cc)
        if k % 2 == 0:
            c.rect("Metal1", x - a / 2, 0, x + a / 2, lo)
        else:
            c.rect("Metal1", x - a / 2, hi, x + a / 2, strip[0])
    # Gates left to right: leg i sits between cols[i] and cols[i+1]; its D gate is
    # next to the VSS column (even column), its S gate next to DYN.
    gates = []
    for i in range(n):
        vss_left = i % 2 == 0                      # the VSS side gets the extra
        left = cols[i] + sd + (extra if vss_left else 0)
        right = cols[i + 1] - sd - L - (0 if vss_left else extra)
        k = first + i
        names = (f"D{k}", f"S{k}") if i % 2 == 0 else (f"S{k}", f"D{k}")
        gates += [(names[0], round(left, 4)), (names[1], round(right, 4))]
    # Pin bars: gate k goes to row k mod PIN_ROWS (neighbours never share a row, so
    # pads only meet lines, m_gap apart); each row packs its bars left to right.
    ys = bar_rows(c)
    row_end = [x0 + m1b / 2 - m1b] * PIN_ROWS      # so the first bar starts at x0 + M1.b/2 (head seam)
    for k, (name, gx) in enumerate(gates):
        row = k % PIN_ROWS
        row_end[row], pad = bar_pin(c, name, gx + L / 2, ys[row], row_end[row] + m1b)
        c.gate(gx, L, rows.n_y0 - r["Gat_c"], pad[1])
    width = t.snap(max(cols[-1] + end + rows.margin, max(row_end) + t.m1_edge) - x0)
    c.rect("Metal1", x0, strip[0], min(x0 + width, c.width - t.m1_edge), strip[1])
    return dict(width=width, columns=cols, node=node, gates=dict(gates), strip=strip)
