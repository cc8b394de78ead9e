"""Worst-state hold of an SSPD mux against the kit flip-flop that drives it.

The timing contract a register file needs: S and D come from sg13g2_dfrbpq_1 on the
same clock, with no hold repair.  The flop's output changes at the earliest its
minimum CLK->Q after the flop's rising edge; the mux must by then no longer care.

Bench (cidra.flow.charlib's Bench, written in the bench clock's terms: it rises to
evaluate, and is inverted on the pin of a falling-edge cell): leg 0, other legs off;
a warm-up cycle, a cycle that sets the previous output, and the cycle under test whose
evaluation leaves Z in one of four states:

  held0  Z 0 -> 0     fell  Z 1 -> 0     held1  Z 1 -> 1     rose  Z 0 -> 1

After that evaluation the tested pin (S0 or D0) changes towards the opposite output (a
late 1 where Z = 0, a late 0 where Z = 1) at `s` after the edge that ends the phase
(the flop's rising edge for a falling-edge cell; for a rising-edge cell the falling
edge, the SSPD's hold_falling).  It fails if Z crosses VDD/2 before the next evaluation
or ends on the wrong value.  The hold is the smallest passing `s` (bisection to
charlib.TOL), with the CLK slew of the delay tables' index 1 (CLK_SLEW) and the
fastest data slew of the constraint grid (a fast data edge is the hardest on a hold).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..flow import charlib
from ..flow.charlib import HI, LO, MID, Bench, CharError, Dut, Wave, crossings, search
from ..views import liberty as lv

FLOP = "sg13g2_dfrbpq_1"
CLK_SLEW = 0.0966             # ns: the delay grid's index 1, as the CLK->Z figures
MARGIN = 0.050                 # ns: the hold must stay this far below the flop's minimum CLK->Q
STATES = {"held0": (0, 0), "fell": (1, 0), "held1": (1, 1), "rose": (0, 1)}   # (previous Z, Z)


@dataclass
class Hold:
    state: str
    pin: str
    value: float               # ns after the phase-ending edge (50 %)
    bounded: bool              # even the earliest change tried passed: the hold is at most value


def flop_min_clk_to_q(corner: str) -> float:
    """The smallest CLK->Q (ns) of the kit's sg13g2_dfrbpq_1 at a corner: the minimum of
    its rising_edge cell_rise and cell_fall tables (fastest clock, lightest load)."""
    lib = lv.parse(charlib.kit_liberty(corner).read_text())
    cell = next((c for c in lib.find("cell") if c.args[0] == FLOP), None)
    if cell is None:
        raise CharError(f"{FLOP} not in the kit Liberty of {corner}")
    vals = [v for t in cell.one("pin", "Q").find("timing") if t.attrs.get("timing_type") == "rising_edge"
            for k in ("cell_rise", "cell_fall") for g in t.find(k) for row in lv.table_values(g) for v in row]
    if not vals:
        raise CharError(f"{FLOP}: no CLK->Q table at {corner}")
    return min(vals)


def hold(dut: Dut, corner: str, state: str, pin: str) -> tuple:
    """(hold in ns, bounded) of `pin` (S0 or D0) after an evaluation ending in `state`:
    the earliest change, relative to the phase-ending edge, that leaves Z as the old
    data evaluated it; bounded means even the earliest change tried (half a phase
    before the edge) passes, so the hold is at most that."""
    g = charlib.grids(corner)
    vdd, f = charlib.CORNERS[corner][1], charlib.SLOWDOWN[corner]
    cs, ds, fast = CLK_SLEW * 1e-9, g.cdata[0] * 1e-9, g.slew[0] * 1e-9
    rc, rd = cs / (HI - LO), ds / (HI - LO)
    load = g.load[1]
    H = (1.2 + 12 * load) * 1e-9 * f + rc         # every phase long enough to settle
    r = [H + k * 2 * H for k in range(4)]        # evaluating edges: warm-up, previous, test, next
    fe = [x + H for x in r]                      # phase ends
    prev, now = STATES[state]
    other = "D0" if pin == "S0" else "S0"
    levels = [prev, prev, now]                   # the tested pin carries the output, the other is 1
    late = 1 - now                               # its change after the test evaluation
    stop = r[3] - rc / 2
    statics = {p: 0 for p in dut.pins() if re.fullmatch(r"[SD]\d+", p) and p not in (pin, other)}
    statics[other] = 1
    ref = {}

    def run(bench, s):
        clk = Wave(0.0)
        for a, b in zip(r[:3], fe[:3]):
            clk.edge(a, vdd, cs).edge(b, 0.0, cs)
        w = Wave(levels[0] * vdd)
        for k in (1, 2):                         # data set while the bench clock is low
            w.edge(r[k] - H / 2, levels[k] * vdd, fast)
        w.edge(fe[2] + s, late * vdd, ds)
        res = bench.run({"CLK": clk, pin: w}, statics, {"Z": load}, stop, min(rc, rd, 15e-12), ["z"])
        t, z = res["time"], res["z"]
        c = [sg for _, sg in crossings(t, z, MID * vdd, r[2] - rc / 2, stop)]
        return c, float(z[-1]) > MID * vdd

    def test(bench, s):
        c, end = run(bench, s)
        return (c == ref["c"] and end == bool(now)), None

    with Bench(dut, corner) as b:
        ref["c"], end = run(b, H / 2)            # the change long after the phase: Z as evaluated
        if end != bool(now) or ref["c"] != ([] if prev == now else [1 if now else -1]):
            raise CharError(f"{dut.cell} {state} {pin} at {corner}: Z does not keep its evaluation even "
                            "with the change half a phase after the edge: the hold exceeds half a phase")
        s, bounded = search(lambda s: test(b, s), -H / 2 + rd, H / 2, first=(True, None))
    return s * 1e9, bounded


def worst(dut: Dut, corner: str, workers: int = 1) -> list:
    """[Hold] of S0 and D0 after every state, at one corner."""
    from concurrent.futures import ThreadPoolExecutor
    jobs = [(st, p) for st in STATES for p in ("D0", "S0")]
    with ThreadPoolExecutor(workers) as ex:
        res = list(ex.map(lambda j: hold(dut, corner, *j), jobs))
    return [Hold(st, p, v, b) for (st, p), (v, b) in zip(jobs, res)]


def margin_ok(hold_ns: float, clk_to_q_ns: float, margin: float = MARGIN) -> bool:
    """The gate: the worst hold at least `margin` below the flop's minimum CLK->Q."""
    return hold_ns <= clk_to_q_ns - margin + 1e-12


HEADER = "## Hold against the kit flip-flop (worst state)"


def section(results: dict) -> list:
    """Markdown lines of the hold table. results: {(cell, corner): [Hold]}."""
    L = [HEADER, "",
         f"S0 and D0 of the falling-edge SSPD muxes, changing after the flop's rising edge (the "
         f"edge that ends the mux's evaluate phase), after each evaluation state (held0, fell: a "
         f"late 1; held1, rose: a late 0), CLK slew {CLK_SLEW} ns, the fastest data slew, "
         f"0.0234 pF on Z (`cidra/study/hold.py`). Target: the worst hold at least "
         f"{1e3 * MARGIN:.0f} ps below the minimum CLK->Q of {FLOP} (its Liberty, fastest clock and "
         "lightest load), so that kit flip-flops on the same clock drive S and D with no hold repair. "
         "A value marked <= passed even at the earliest change tried (half a phase before the edge).", "",
         "| cell | corner | " + " | ".join(f"{s} D0 / S0 ps" for s in STATES) +
         f" | worst ps | {FLOP} min CLK->Q ps | margin ps | met |",
         "|---|---|" + "---|" * len(STATES) + "---|---|---|---|"]
    for (cell, corner), hs in results.items():
        by = {(h.state, h.pin): h for h in hs}
        fmt = lambda h: f"{'<= ' if h.bounded else ''}{1e3 * h.value:.0f}"
        w = max(hs, key=lambda h: h.value)
        q = flop_min_clk_to_q(corner)
        L.append(f"| {cell} | {corner} | " + " | ".join(
            f"{fmt(by[(s, 'D0')])} / {fmt(by[(s, 'S0')])}" for s in STATES) +
            f" | {1e3 * w.value:.0f} ({w.state} {w.pin}) | {1e3 * q:.0f} | {1e3 * (q - w.value):.0f} | "
            f"{'yes' if margin_ok(w.value, q) else 'no'} |")
    return L


def read_section(text: str) -> dict:
    """{(cell, corner): (worst hold ns, flop min CLK->Q ns)} from a report's hold table."""
    if HEADER not in text:
        raise ValueError("no hold table in the report")
    out = {}
    for row in text.split(HEADER, 1)[1].split("\n## ", 1)[0].splitlines():
        cols = [c.strip() for c in row.strip().strip("|").split("|")]
        if len(cols) > 5 and cols[0].startswith("cidra_"):
            worst = float(cols[2 + len(STATES)].split()[0]) / 1e3
            out[(cols[0], cols[1])] = (worst, float(cols[3 + len(STATES)]) / 1e3)
    return out
