"""SSPD read muxes cidra_sspd_mux{n}_x{drive} (schematics/cidra_sspd_mux*_x*.sp):
CPG block | head (DYN1 stage) | legs, drawn with the strip scheme (strip.py).  The 16:1
muxes take cpg.py's pulse generator and the keeper head, the 8:1 and 32:1 ones
cpg_phase.py's generator and the phase head.

Phase head, left to right (N net / P net of each column):
  XM1   -/VDD | PUb (PMOS only) | -/DYN1  [ | PUb | -/VDD  above WM1_FINGER ]   vDYN1
  XM2   -/DYN1 | Z (PMOS only, long; contact stub near its right end) | VSS/VDD
  INV   | DYN1 | Z/Z  [ | DYN1 | VSS/VDD  for x2 ]
  XM4   DYN1/- | CLKd (NMOS only) | DYN2/-
  XMN2  | DYN1 (NMOS only) | VDD/-       vVDD (strapped up to the VDD rail)
No NMOS under XM1/XM2 and no PMOS over XM4/XMN2, so their gate lines reach the
gap freely.  Wires: CPG exits DYN1 (level 1), CLKd (3), PUb (4) enter from the
left; DYN1 fans out from its via on levels 2 (INV, XM4) and 4 (XMN2); Z joins the
inverter's columns to the XM2 stub on levels 0 and top; DYN2 leaves on level 2,
inside dyn_strip_y, at the seam where the legs' strip continues.

Keeper head (after cpg.py's block, whose exits DYN1 (1), PUb (3), CLKd (4) enter):
  vZ    Z/Z | DYN1 | VSS/VDD            INV  [ VSS/VDD | DYN1 | Z/Z | DYN1 | VSS/VDD  x2 ]
  XK2/XM1   | PUb | -/DYN1              one line; the K node needs no contact
  XK1/XM2   | Z (long: plates, stub) | DYN1/VDD     vDYN1 floats between the plates
  XM4   | CLKd (NMOS only) | DYN2/-     a narrow second finger in the top tier over MN2
  XMN2  | DYN1 (NMOS only, long: plate, stub) | VDD/-     vVDD stacked on its column
Z joins the inverter's columns at vZ (levels 0 and top) and runs on level 0 to the
keeper stub.  vDYN1 takes DYN1 from level 1 to level 2 (the inverter's gate), to
level 3 (XK1's column, the MN2 stub) and the top level (XM1/XM2's column); the MN2
stub hands it to the tier finger on level 1.  CLKd runs on level 4 to both XM4
fingers; DYN2 leaves on level 2 as in the phase head, over the VDD stack.
"""
from __future__ import annotations

import math

from ..layout import CellLayout
from ..schematic import sizes as table_sizes
from .cpg import EXIT, cpg_objects, draw_cpg
from .cpg_phase import PHASE_EXIT, draw_cpg_phase, phase_objects
from .strip import BRK, NLEV, Col, Gate, Top, TopGate, Via, draw_strip, levels, place
from .legs import draw_legs, dyn_strip_y
from .tap import TAP_SITES, insert_tie, tap


WM1_FINGER = 0.70   # widest M1 finger whose PUb contact stays Cnt.e below the PMOS band


WM1_KEEPER_HEAD = 1.00  # widest M1 of the 16:1 head (one finger over XK2; PUb contact Cnt.e clear)


def m1_range(n: int) -> tuple:
    """(narrowest, widest) M1 (um) the head of an n-input SSPD mux draws: the 16:1 keeper
    head one finger, the first circuit's head (8:1, 32:1) one or two fingers."""
    return (0.15, WM1_KEEPER_HEAD if n == 16 else 2 * WM1_FINGER)


def m1_fingers(s: dict) -> int:
    return 1 if s["wm1"] <= WM1_FINGER + 1e-9 else 2


def phase_head_objects(c: CellLayout, s: dict, drive: int, split: bool = False) -> list:
    r = c.t.rules
    lm2 = s["lm2"]
    # XM2's contact stub: its pads end at the gate's right end, which keeps Gat.d (and
    # Cnt.e) from the inverter's NMOS Activ beyond the next column
    stub = round(lm2 / 2 - (r["Cnt_a"] / 2 + r["Cnt_d"]), 4)
    inv = [Gate("DYN1", "DYN1", s["winvn"], s["winvp"]), Col("Z", "Z")]
    if drive == 2:
        inv += [Gate("DYN1", "DYN1", s["winvn"], s["winvp"]), Col("VSS", "VDD")]
    w1 = round(s["wm1"] / m1_fingers(s), 4)
    m1 = [Col(None, "VDD"), Gate(None, "PUb", 0, w1), Col(None, "DYN1")]               # XM1
    if m1_fingers(s) == 2:                                                            # VDD|PUb|DYN1|PUb|VDD
        m1 += [Gate(None, "PUb", 0, w1), Col(None, "VDD")]
    head = m1 + [Via("DYN1"),
                 Col(None, "DYN1"), Gate(None, "Z", 0, s["wm2"], l=lm2, stub=stub),   # XM2
                 Col("VSS", "VDD")] + inv                                             # INV
    if split:   # vVDD | XMN2B | XM4B | XM4A (sharing DYN1) | XMN2A | vVDD
        # the first via's level-0 and top pads face the inverter's Z column: M1.b to it
        a = r["Cnt_a"]
        via_col = c.end_ext() + r["Gat_d"] + a / 2 + r["Cnt_d"]      # as cpg.place spaces it
        pre = c.t.snap(max(0.0, a / 2 + r["M1_c1"] + r["M1_b"] + a / 2 - via_col))
        return head + [Via("VDD", pre), Col("VDD", None), Gate("DYN1", None, s["wmn2"]),
                       Col("DYN2B", None), Gate("CLKd", None, s["wiso"]), Col("DYN1", None),
                       Gate("CLKd", None, s["wiso"]), Col("DYN2", None),
                       Gate("DYN1", None, s["wmn2"]), Col("VDD", None), Via("VDD")]
    return head + [BRK,
                   Col("DYN1", None), Gate("CLKd", None, s["wiso"]), Col("DYN2", None),   # XM4
                   Gate("DYN1", None, s["wmn2"]), Col("VDD", None), Via("VDD")]          # XMN2


def phase_head_wires(drive: int, fingers: int = 1, split: bool = False) -> list:
    top = NLEV - 1
    j = 2 * (fingers - 1)                  # objects added by a second M1 finger
    k = (9 if drive == 1 else 11) + j      # index of the first object after the inverter
    inv_gates = [("g", 7 + j)] + ([("g", 9 + j)] if drive == 2 else [])
    # split: k vVDD, k+1 VDD, k+2 MN2B, k+3 DYN2B, k+4 M4B, k+5 DYN1, k+6 M4A, k+7 DYN2,
    #        k+8 MN2A, k+9 VDD, k+10 vVDD;  else: k DYN1, k+1 M4, k+2 DYN2, k+3 MN2, k+4 VDD, k+5 v
    iso, mn2, dyn1, dyn2 = ([k + 4, k + 6], [k + 2, k + 8], k + 5, k + 7) if split else \
                           ([k + 1], [k + 3], k, k + 2)
    vdd = [(k + 1, k), (k + 9, k + 10)] if split else [(k + 4, k + 5)]
    wires = [
        ("PUb", PHASE_EXIT["PUb"], ["L", ("g", 1)] + ([("g", 3)] if fingers == 2 else [])),
        ("CLKd", PHASE_EXIT["CLKd"], ["L"] + [("g", i) for i in iso]),
        ("DYN1", PHASE_EXIT["DYN1"], ["L", ("g", 3 + j)]),
        ("DYN1", top, [("p", 2), ("g", 3 + j), ("p", 4 + j)]),
        ("DYN1", 2, [("g", 3 + j)] + inv_gates + [("n", dyn1)]),
        ("DYN1", 4, [("g", 3 + j)] + [("g", i) for i in mn2]),
        ("Z", 0, [("n", 8 + j), ("g", 5 + j)]),
        ("Z", top, [("p", 8 + j), ("g", 5 + j)]),
        ("DYN2", 2, [("n", dyn2), "R"]),
    ]
    for col, via in vdd:
        wires += [("VDD", 0, [("n", col), ("g", via)]), ("VDD", top, [("g", via), ("top", via)])]
    if split:   # DYN2B's column rises to level 1, where it takes a Via1 (see dyn2b_jumper)
        wires.append(("DYN2B", 1, [("n", k + 3)]))
    return wires


def keeper_head_objects(c: CellLayout, s: dict, drive: int) -> list:
    """The 16:1 head (keeper stack XK1/XK2, long MN2) after cpg.py's block; see the module doc."""
    r = c.t.rules
    pad = r["Cnt_a"] / 2 + r["Cnt_d"]            # half a contact's poly pad
    sd = c.end_ext() + r["Gat_d"]                # column to gate edge beside a narrow device
    narrow = r["Act_a"]
    inv = Gate("DYN1", "DYN1", s["winvn"], s["winvp"])
    front = [Via("Z"), Col("Z", "Z"), inv, Col("VSS", "VDD")] if drive == 1 else \
            [Via("Z"), Col("VSS", "VDD"), inv, Col("Z", "Z"), inv, Col("VSS", "VDD")]
    # DYN1's via floats over the keeper plate, its pads Gat.b right of the PUb line's
    # contact pad; the Z stub Gat.b right of the via
    via_dx = c.t.snap(2 * pad + r["Gat_b"] - sd - r["Gat_a"] / 2)
    z_stub = round(via_dx + 2 * pad + r["Gat_b"] - sd - s["lm2"] / 2, 4)
    # XM4: one finger as wide as the band allows for, the rest a narrow finger in the top
    # tier over MN2's plate, Act.b clear of the first finger's Activ; MN2's stub Gat.d
    # past the tier's last column
    xm4a = round(s["wiso"] - narrow, 4)
    assert xm4a <= c.rows.n_y1 - c.rows.n_y0 + 1e-9
    tier_pre = c.t.snap(2 * c.end_ext() + r["Act_b"])
    tier_last = tier_pre + 2 * sd + r["Gat_a"]
    mn2_stub = round(tier_last + c.end_ext() + r["Gat_d"] + pad - sd - s["lmn2"] / 2, 4)
    return front + [
        Gate("PUb", "PUb", s["wk"], s["wm1"]), Col("-", "DYN1"),                            # XK2/XM1
        Via("DYN1", at=via_dx),
        Gate("Z", "Z", s["wk"], s["wm2"], l=s["lm2"], plate=True, stub=z_stub),            # XK1/XM2
        Col("DYN1", "VDD"),
        Gate("CLKd", None, xm4a), Col("DYN2", None),                                         # XM4
        Top("DYN2", tier_pre), TopGate("CLKd", narrow), Top("DYN1"),
        Gate("DYN1", None, s["wmn2"], l=s["lmn2"], plate=True, stub=mn2_stub),             # MN2
        Col("VDD", None), Via("VDD", at=0.0),
    ]


def keeper_head_wires(drive: int) -> list:
    top = NLEV - 1
    j = 2 * (drive - 1)                       # objects added by a second inverter finger
    zc, inv = (1, [2]) if drive == 1 else (3, [2, 4])
    k = 4 + j                                 # PUb line; then K/DYN1 column, via, Z plate, ...
    col_k, via, zp, col_d, m4, col_d2, t2, tg, t1, mn2, col_v, vv = range(k + 1, k + 13)
    return [
        ("Z", 0, [("g", 0), ("n", zc), ("g", zp)]), ("Z", top, [("g", 0), ("p", zc)]),
        ("PUb", EXIT["PUb"], ["L", ("g", k)]),
        ("CLKd", EXIT["CLKd"], ["L", ("g", m4), ("g", tg)]),
        ("DYN1", EXIT["DYN1"], ["L", ("g", via)]),
        ("DYN1", 2, [("g", i) for i in inv] + [("g", via)]),
        ("DYN1", 3, [("g", via), ("n", col_d), ("g", mn2)]),
        ("DYN1", top, [("p", col_k), ("g", mn2)]),
        ("DYN1", 1, [("g", mn2), ("t", t1)]),
        ("DYN2", 2, [("n", col_d2), ("t", t2), "R"]),
        ("VDD", 1, [("n", col_v), ("g", vv)]), ("VDD", top, [("g", vv), ("top", vv)]),
    ]


def dyn2b_jumper(c: CellLayout, x_col: float, x_via: float, strip: tuple):
    """DYN2B from its head column (level-1 stub at x_col) to the far half's strip at
    x_via: Via1 on a vertical Metal1 pad over levels 0-1, a Metal2 jog up to the strip
    height, then along the near half (whose Metal1 has no free track) to a Via1 on the
    far strip.  The Metal2 stays below the pin-bar rows, so pin access is untouched."""
    r = c.t.rules
    v, e, e1 = r["V1_a"], r["V1_c"], r["V1_c1"]
    me1, mw = r["Vn_c1"], max(r["Mn_a"], r["V1_a"] + 2 * r["Vn_c"])
    ys = levels(c)
    y_h = c.t.snap((ys[0] + ys[1] + r["Cnt_a"]) / 2)           # via centre on the pad
    y_s = c.t.snap((strip[0] + strip[1]) / 2)                  # via centre on the strip
    c.rect("Metal1", x_col - v / 2 - e, y_h - v / 2 - e1, x_col + v / 2 + e, y_h + v / 2 + e1)
    assert y_h + v / 2 + e1 + r["M1_b"] <= ys[2] + 1e-6 and strip[1] - strip[0] >= v + 2 * e
    for x, y in ((x_col, y_h), (x_via, y_s)):
        c.rect("Via1", x - v / 2, y - v / 2, x + v / 2, y + v / 2)
    c.rect("Metal2", x_col - mw / 2, y_h - v / 2 - me1, x_col + mw / 2, y_s + mw / 2)
    c.rect("Metal2", x_col - mw / 2, y_s - mw / 2, x_via + v / 2 + me1, y_s + mw / 2)


def sspd_mux(n: int, drive: int, cut_feedback: bool = False, sizes: dict | None = None,
             first: bool = False):
    """SSPD n:1 mux; device sizes from the sizing table unless `sizes` is given.
    n = 16: cpg.py's pulse generator and the keeper head; n = 8, 32 (and the 16:1 as first
    built, `first`: the acceptance study's reference): cpg_phase.py's generator and the
    phase head.
    n = 32 splits the bitline: two 16-leg halves (DYN2 next to the head, DYN2B beyond).
    Wider than the tap pitch, the split cell carries its own ties (tap.insert_tie) at
    both ends and between the halves: tie | CPG, head, DYN2 half | tie | DYN2B half | tie."""
    name = f"cidra_sspd_mux{n}_x{drive}"
    s = sizes or table_sizes(name)
    split = n == 32
    keeper = n == 16 and not first
    half = n // 2 if split else n
    probe = CellLayout(name, 1)
    tie_w = tap(sites=TAP_SITES).width if split else 0.0
    if keeper:
        def head_objects(lay):
            return keeper_head_objects(lay, s, drive)
        head_wires = keeper_head_wires(drive)
        _, cpg_end = place(probe, tie_w, cpg_objects(s))
    else:
        def head_objects(lay):
            return phase_head_objects(lay, s, drive, split)
        head_wires = phase_head_wires(drive, m1_fingers(s), split)
        _, cpg_end = place(probe, tie_w, phase_objects(s))
    _, head_end = place(probe, cpg_end, head_objects(probe))
    legs_w = draw_legs(CellLayout(name, 1), 0, half, s["wleg"], "DYN2")["width"]
    site = probe.t.site
    # the middle tie on whole sites, as a tap's: its rail contacts then sit on site
    # centres like every kit cell's, so contacts of the rows above and below coincide
    # or keep Cnt.b
    xm = math.ceil(round((head_end + legs_w) / site, 6)) * site
    total = xm + 2 * tie_w + legs_w if split else head_end + legs_w
    sites = math.ceil(round(total / site, 6))
    c = CellLayout(name, sites)
    if keeper:
        cpg_io = draw_cpg(c, tie_w, s, cut_feedback=cut_feedback)
    else:
        cpg_io = draw_cpg_phase(c, tie_w, s, cut_feedback=cut_feedback)
    x0 = round(tie_w + cpg_io["width"], 4)
    xs, x_end, rects = draw_strip(c, x0, head_objects(c), head_wires)
    assert x_end == head_end
    dyn2 = max(rects["DYN2"], key=lambda q: q[2])
    y0, y1 = dyn_strip_y(c)
    assert dyn2[2] == x_end and y0 <= dyn2[1] and dyn2[3] <= y1, "DYN2 misses the legs' strip"
    legs = draw_legs(c, x_end, half, s["wleg"], "DYN2")
    nets = ["DYN1", "DYN2", "PUb"]
    c.ties = []
    if split:
        xm = round(xm, 4)
        xb = round(xm + tie_w, 4)
        far = draw_legs(c, xb, half, s["wleg"], "DYN2B", first=half)
        assert xb + far["width"] <= c.width - tie_w + 1e-6
        stub = rects["DYN2B"][0]
        dyn2b_jumper(c, (stub[0] + stub[2]) / 2, xb + 2 * c.t.rules["V1_a"], far["strip"])
        nets.append("DYN2B")
        c.ties = [insert_tie(c, x) for x in (0.0, xm, round(c.width - tie_w, 4))]
    # net names (no pins) so that an extraction can be probed at the dynamic nodes
    for net in nets:
        x0r, y0r, x1r, y1r = rects[net][0]
        c.label("Metal1_text", net, round((x0r + x1r) / 2, 4), round((y0r + y1r) / 2, 4))
    c.pin("CLK", *cpg_io["CLK"], direction="INPUT")
    c.pin("Z", *rects["Z"][0], direction="OUTPUT")
    c.devices = dict(s)
    return c
