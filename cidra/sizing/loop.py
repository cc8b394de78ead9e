"""The sizing loop: the paper's two steps on post-layout netlists, and the decap choice.

    python -m cidra.sizing [--cell REGEX] [--target-ung V] [--corner typ] [--seed FILE]
                           [--tol-ung 0.005] [--tol-delay 0.02] [--max-iter 16] [--out FILE]
                           [--mc N]

Step one sizes the keeper (M2 of an SSPD mux, XKEEP of a footless one) to a unity-noise-
gain target: by default the UNG that cidra_dmux16 reaches with the paper's 7 % keeper
ratio (its seed).  The target is a noise spec: the keeper is the smallest whose UNG
reaches it (UNG = target within --tol-ung where the curve crosses it; the smallest
keeper the head draws if that already beats the target; an error if the largest
does not reach it).  Step two (SSPD only) sizes the pull-up M1 until the extracted
fall delay equals the rise delay, but never so wide that M1 beats the leg stack when
a selected 1 is held for another cycle (measure.held_dyn1 at typ and slow): there
the step stops "contention-limited" at the widest M1 that holds.  Then the decap
beside each mux is chosen against rail droop (measure.droop), and the footless muxes
are sized once more to the UNG of their SSPD counterpart (the equal-UNG designs of
the power study).

Every iteration regenerates the layout from the candidate sizes, extracts it with
Magic, runs ngspice (UNG, CLK->Z arc and energy, held-one DYN1) and appends a line to
the cell's log, reports/sizing/<cell>.tsv, also printed as it goes.  A step stops on
its tolerance ("converged"), on the layout grid ("grid-limited"), at a range end, at
the contention limit, or at --max-iter ("iteration cap"); the log says which.  A zero
tolerance, a target outside (0, VDD), a target no keeper reaches or a cell that is
not a mux stops with a SizingError and leaves the sizing table untouched.

Keeper ratio K = (W/L)keeper / (W/L)leg transistor; a K is drawn at minimum length
with W = K * Wleg while W >= the minimum width, else at minimum width with a longer L.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cores
from ..cells import CELLS
from ..cells.sspd import m1_range
from ..flow.charlib import CORNERS, Dut
from ..flow.extract import extract_cell
from . import measure
from .measure import SizingError

ROOT = Path(__file__).resolve().parents[2]
SEED = ROOT / "lib" / "sizing_seed.json"
TABLE = ROOT / "lib" / "sizing.json"
LOGS = ROOT / "reports" / "sizing"
REFERENCE = "cidra_dmux16"          # its seed keeper (K = 7 %) defines the default UNG target
GRID = 0.005                        # um, device size grid
LEG_L, WMIN, LMAX = 0.13, 0.15, 2.6  # um: leg gate length, narrowest keeper, longest keeper
# Keeper (shortest L, widest W) each head draws: the footless head's keeper contact pad
# reaches the inverter's Activ below L = 0.16 (Magic then extracts an L = 0 device);
# wider keepers no longer fit the bands.
KEEPER_LIMITS = {"sspd": (0.13, 0.35), "dmux": (0.16, 0.60)}
DECAPS = ["cidra_decap_4", "cidra_decap_8", "cidra_decap_16"]
MUXES = [n for n in CELLS if "mux" in n]


def keeper_keys(cell: str) -> tuple:
    return ("wm2", "lm2") if "sspd" in cell else ("wkeep", "lkeep")


def snap(x: float, grid: float = GRID) -> float:
    return round(round(x / grid) * grid, 4)


def snap_m1(x: float) -> float:
    """M1 widths split into two equal fingers on the grid: a 2 x GRID step."""
    return snap(x, 2 * GRID)


def keeper_dims(k: float, wleg: float, cell: str) -> tuple:
    """(W, L) of a keeper of ratio k against a leg transistor wleg/LEG_L."""
    lmin, _ = KEEPER_LIMITS["sspd" if "sspd" in cell else "dmux"]
    wl = k * wleg / LEG_L
    if wl * lmin >= WMIN:
        return snap(wl * lmin), lmin
    return WMIN, snap(WMIN / wl)


def keeper_ratio(s: dict, cell: str) -> float:
    w, l = (s[k] for k in keeper_keys(cell))
    return (w / l) / (s["wleg"] / LEG_L)


def k_range(cell: str, wleg: float) -> tuple:
    lmin, wmax = KEEPER_LIMITS["sspd" if "sspd" in cell else "dmux"]
    return (WMIN / LMAX) / (wleg / LEG_L), (wmax / lmin) / (wleg / LEG_L)


# ------------------------------------------------------------------ one iteration


@dataclass
class Point:
    sizes: dict
    ung: float
    rise: float
    fall: float
    energy: float
    area: float
    held: float | None = None       # SSPD: highest DYN1 / VDD with a 1 held (typ, slow)


def layout(cell: str, sizes: dict):
    from ..cells.domino import dmux
    from ..cells.sspd import sspd_mux
    m = re.fullmatch(r"cidra_(?:dmux(\d+)|sspd_mux(\d+)_x(\d))", cell)
    if not m:
        raise SizingError(f"{cell}: not a mux the loop sizes ({', '.join(MUXES)})")
    return dmux(int(m.group(1)), sizes) if m.group(1) else sspd_mux(int(m.group(2)), int(m.group(3)),
                                                                      sizes=sizes)


def extracted(cell: str, sizes: dict, work: Path) -> tuple:
    """(Dut, area um2) of the cell drawn with `sizes` and extracted in its tap row."""
    lay = layout(cell, sizes)
    helpers = {n: CELLS[n].build() for n in ("cidra_tap", "cidra_decap_4")}
    text, top, ports = extract_cell(lay, helpers, work)
    return Dut(cell, text, top, ports), lay.width * lay.height


def evaluate(cell: str, sizes: dict, corner: str, work: Path) -> Point:
    dut, area = extracted(cell, sizes, work)
    d = measure.delays(dut, corner)
    held = max(measure.held_dyn1(dut, c) for c in ("typ", "slow")) if "sspd" in cell else None
    return Point(dict(sizes), measure.ung(dut, corner), d["rise"], d["fall"], d["energy"], area, held)


class Log:
    """reports/sizing/<cell>.tsv: one line per iteration, written as it happens."""
    COLS = ["iter", "step", "K_%", "keeper_w", "keeper_l", "wm1", "rise_ns", "fall_ns",
            "energy_pJ", "area_um2", "UNG_V", "DYN1_held"]

    def __init__(self, path: Path | None, cell: str, quiet=False):
        self.path, self.cell, self.quiet, self.k = path, cell, quiet, 0
        if path:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("\t".join(self.COLS) + "\n")

    def add(self, step: str, p: Point):
        self.k += 1
        w, l = (p.sizes[k] for k in keeper_keys(self.cell))
        row = [self.k, step, f"{100 * keeper_ratio(p.sizes, self.cell):.2f}", w, l,
               p.sizes.get("wm1", "-"), f"{p.rise:.4f}", f"{p.fall:.4f}", f"{p.energy:.5f}",
               f"{p.area:.2f}", f"{p.ung:.4f}", "-" if p.held is None else f"{p.held:.3f}"]
        if self.path:
            with self.path.open("a") as f:
                f.write("\t".join(str(x) for x in row) + "\n")
        if not self.quiet:
            print(f"[size {self.cell}] " + " ".join(f"{c}={v}" for c, v in zip(self.COLS, row)),
                  file=sys.stderr, flush=True)

    def note(self, text: str):
        if self.path:
            with self.path.open("a") as f:
                f.write(f"# {text}\n")
        if not self.quiet:
            print(f"[size {self.cell}] {text}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------ the steps


def solve(f, x0: float, lo: float, hi: float, tol: float, max_iter: int, snapx,
          log_x: bool = False, floor_ok: bool = False):
    """Find x in [lo, hi] with |f(x)| <= tol, f increasing in x.  f(x) -> (value, point);
    returns (x, point, why).  After the start point the range end on the side of the
    root is tried, which brackets the root (or shows there is none) in two iterations;
    then regula falsi (Illinois) steps inside the bracket.  floor_ok: f > 0 at lo is a
    success (the target is a lower bound that the smallest x already beats) and f < 0
    at hi an error; otherwise a range end without a root stops there."""
    tr = (math.log, math.exp) if log_x else ((lambda v: v), (lambda v: v))
    seen, side = {}, 0
    x = snapx(x0)
    below = above = None                      # (x, f) with f < 0 / f > 0
    for _ in range(max_iter):
        if x in seen:
            return x, seen[x][1], "grid-limited"
        v, p = f(x)
        seen[x] = (v, p)
        if abs(v) <= tol:
            return x, p, "converged"
        if v < 0:
            below = (x, v)
            if side == -1 and above:
                above = (above[0], above[1] / 2)          # Illinois: this end was kept twice
            side = -1
        else:
            above = (x, v)
            if side == 1 and below:
                below = (below[0], below[1] / 2)
            side = 1
        if below and above:
            a, b = tr[0](below[0]), tr[0](above[0])
            nx = tr[1](a - below[1] * (b - a) / (above[1] - below[1]))
        elif (v < 0 and x >= hi) or (v > 0 and x <= lo):    # a range end, no root inside
            if floor_ok and v > 0:
                return x, p, "met at the range end (the smallest size already beats the target)"
            if floor_ok:
                raise SizingError(f"target not reachable: still {-v:.4g} short at the range end "
                                  f"x = {x:g} (range {lo:g} .. {hi:g})")
            return x, p, f"range end ({x:g})"
        else:
            nx = hi if v < 0 else lo
        nx = snapx(min(max(nx, lo), hi))
        if nx in seen:
            return x, p, "grid-limited"
        x = nx
    best = min(seen.values(), key=lambda vp: abs(vp[0]))
    return None, best[1], "iteration cap"


def size_cell(cell: str, seed: dict, target_ung: float, corner: str, tol_ung: float,
              tol_delay: float, max_iter: int, log: Log, work: Path) -> dict:
    """The two steps for one mux; returns its sizing-table entry."""
    s = dict(seed)
    wkey, lkey = keeper_keys(cell)
    cache = {}

    def point(sizes, step):
        key = json.dumps(sizes, sort_keys=True)
        if key not in cache:
            cache[key] = evaluate(cell, sizes, corner, work / f"it{len(cache)}")
            log.add(step, cache[key])
        return cache[key]

    def ung_error(k):
        w, l = keeper_dims(k, s["wleg"], cell)
        p = point({**s, wkey: w, lkey: l}, "1:keeper")
        return p.ung - target_ung, p

    def k_snap(k):                              # K's that differ only below the grid are one K
        w, l = keeper_dims(k, s["wleg"], cell)
        return keeper_ratio({**s, wkey: w, lkey: l}, cell)

    t0 = time.time()
    _, p, why = solve(ung_error, keeper_ratio(s, cell), *k_range(cell, s["wleg"]), tol_ung, max_iter,
                      k_snap, log_x=True, floor_ok=True)
    log.note(f"step 1 (keeper to UNG {target_ung:.4f} V +- {tol_ung} V): {why}")
    s = dict(p.sizes)
    why2 = "n/a (footless: no M1)"
    if "sspd" in cell:
        def delay_error(w):
            q = point({**s, "wm1": w}, "2:M1")
            if q.held > measure.DYN1_HELD_MAX:  # the pull-up lifts DYN1 against a held 1: too wide
                return 1.0, q
            return (q.rise - q.fall) / q.rise, q     # grows with wm1 (the fall speeds up)
        n = int(re.search(r"mux(\d+)", cell).group(1))
        _, p, why2 = solve(delay_error, s["wm1"], *m1_range(n), tol_delay, max_iter, snap_m1)
        if why2 != "converged" and any(q.held > measure.DYN1_HELD_MAX for q in cache.values()):
            p = max((q for q in cache.values() if q.held <= measure.DYN1_HELD_MAX),
                    key=lambda q: q.sizes["wm1"])
            why2 = (f"contention-limited: a wider M1 lifts DYN1 above {measure.DYN1_HELD_MAX} VDD "
                    f"against a held 1; fall - rise = {100 * (p.fall - p.rise) / p.rise:+.1f} %")
        log.note(f"step 2 (M1: fall = rise within {100 * tol_delay:g} %, DYN1 under "
                 f"{measure.DYN1_HELD_MAX} VDD with a held 1): {why2}")
        s = dict(p.sizes)
    return {"sizes": s, "measured": {
        "keeper_ratio": round(keeper_ratio(s, cell), 5), "ung_V": p.ung, "rise_ns": round(p.rise, 5),
        "fall_ns": round(p.fall, 5), "energy_pJ": round(p.energy, 6), "area_um2": round(p.area, 3),
        "dyn1_held": None if p.held is None else round(p.held, 3),
        "step1": why, "step2": why2, "iterations": len(cache), "seconds": round(time.time() - t0, 1)}}


def choose_decap(cell: str, sizes: dict, corner: str, work: Path, log: Log) -> dict:
    """The smallest decap set under the droop limit: one cell type, 1 or 2 copies, then
    3 or 4 of the largest (a 32-input mux discharges twice the legs of a 16-input one)."""
    from ..flow.charlib import extracted_duts
    dut, _ = extracted(cell, sizes, work / "droop")
    decaps = extracted_duts(DECAPS, work / "decaps")
    vdd = CORNERS[corner][1]
    options = [(None, 0)] + sorted(((d, k) for d in DECAPS for k in (1, 2)),
                                   key=lambda o: (CELLS[o[0]].build().sites * o[1], o[1]))
    options += [(DECAPS[-1], k) for k in (3, 4)]
    for name, count in options:
        v = measure.droop(dut, [(decaps[name], count)] if name else [], corner)
        log.note(f"droop with {count} x {name or 'no decap'}: {1000 * v:.1f} mV")
        if measure.droop_ok(v, vdd):
            return {"decap": name, "count": count, "droop_mV": round(1000 * v, 2)}
    raise SizingError(f"{cell}: droop above {100 * measure.DROOP_LIMIT:g} % of VDD even with "
                      f"{options[-1][1]} x {DECAPS[-1]}")


# ------------------------------------------------------------------ command line


def reference_ung(seed: dict, corner: str, work: Path) -> float:
    dut, _ = extracted(REFERENCE, seed[REFERENCE], work / "reference")
    return measure.ung(dut, corner)


def _job(args):
    cell, seed, target, corner, tol_ung, tol_delay, max_iter, log_dir, tag = args
    log = Log(log_dir / f"{cell}{tag}.tsv" if log_dir else None, cell + tag)
    with tempfile.TemporaryDirectory(prefix=f"size_{cell}_") as tmp:
        work = Path(tmp)
        entry = size_cell(cell, seed, target, corner, tol_ung, tol_delay, max_iter, log, work)
        if not tag:
            entry["measured"].update(choose_decap(cell, entry["sizes"], corner, work, log))
    return cell, entry


def equal_ung_pairs(cells: list) -> dict:
    """footless mux -> the x1 SSPD mux of the same width, both being sized."""
    return {c: c.replace("dmux", "sspd_mux") + "_x1" for c in cells
            if "dmux" in c and c.replace("dmux", "sspd_mux") + "_x1" in cells}


def run(cells: list, seed_path: Path, target: float | None, corner: str, tol_ung: float,
        tol_delay: float, max_iter: int, log_dir: Path | None, jobs: int) -> dict:
    if tol_ung <= 0 or tol_delay <= 0:
        raise SizingError("tolerances must be positive (a zero tolerance never converges)")
    if not seed_path.is_file():
        raise SizingError(f"seed table not found: {seed_path}")
    seed = json.loads(seed_path.read_text())["cells"]
    bad = [c for c in cells if c not in MUXES]
    if bad or not cells:
        raise SizingError(f"no mux to size ({', '.join(bad) or 'none selected'}); muxes: {', '.join(MUXES)}")
    vdd = CORNERS[corner][1]
    if target is None:
        with tempfile.TemporaryDirectory(prefix="size_ref_") as tmp:
            target = reference_ung(seed, corner, Path(tmp))
        print(f"[size] target UNG = {target:.4f} V ({REFERENCE} at its seed keeper ratio "
              f"{100 * keeper_ratio(seed[REFERENCE], REFERENCE):.1f} %)", file=sys.stderr)
    if not 0 < target < vdd:
        raise SizingError(f"UNG target {target} V outside (0, VDD = {vdd} V)")
    args = [(c, seed[c], target, corner, tol_ung, tol_delay, max_iter, log_dir, "") for c in cells]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(cells)))) as pool:
        entries = dict(pool.map(_job, args))
        # the footless references again, at the UNG their SSPD counterpart reached: the
        # equal-UNG designs of the power comparison (study sizes, not library cells)
        pairs = equal_ung_pairs(cells)
        args = [(f, seed[f], entries[s]["measured"]["ung_V"], corner, tol_ung, tol_delay, max_iter,
                 log_dir, "_equal_ung") for f, s in pairs.items()]
        equal = dict(pool.map(_job, args))
    for f, s in pairs.items():
        equal[f]["measured"]["ung_of"] = s
    return {"target_ung_V": target, "corner": corner, "tol_ung_V": tol_ung, "tol_delay": tol_delay,
            "max_iter": max_iter, "cells": entries, "equal_ung": equal}


def write_table(result: dict, seed_path: Path, out: Path):
    """The sizing table: the seed's sizes with the loop's cells replaced, plus what was
    measured; merged into an existing table for cells not re-sized."""
    seed = json.loads(seed_path.read_text())
    old = json.loads(out.read_text()) if out.is_file() else {}
    cells = {**seed["cells"], **old.get("cells", {})}
    measured = dict(old.get("measured", {}))
    for c, e in result["cells"].items():
        cells[c] = e["sizes"]
        measured[c] = e["measured"]
    equal = {**old.get("equal_ung", {}), **result.get("equal_ung", {})}
    table = {"_about": "Device sizes (um) read by the schematics ({name} placeholders) and the layout "
                       "generators. Written by the sizing loop (python -m cidra.sizing) from "
                       f"{seed_path.name}; 'measured' holds what the loop measured on the extracted "
                       "cells (typ corner); 'equal_ung' the footless muxes re-sized to the UNG of "
                       "their SSPD counterpart (for the power study, not library cells); "
                       "'first_circuit' the 16:1 SSPD as the loop first sized it on the first pulse "
                       "generator (cidra_cpg_phase, rising edge), the power study's reference (kept, "
                       "never re-sized).",
             "loop": {k: result[k] for k in ("target_ung_V", "corner", "tol_ung_V", "tol_delay", "max_iter")},
             "cells": cells, "measured": measured,
             "equal_ung": equal, "first_circuit": old.get("first_circuit", {})}
    out.write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")


def summary(table: dict, seconds: float) -> str:
    """reports/sizing/summary.md: the loop's result and speed, one line per mux."""
    L = ["# Sizing loop result (`make size`)", "",
         f"Target UNG {table['loop']['target_ung_V']:.4f} V ({table['loop']['corner']}), tolerances "
         f"{table['loop']['tol_ung_V']} V and {100 * table['loop']['tol_delay']:g} %; wall time "
         f"{seconds:.0f} s on {cores()} cores (the muxes in parallel). Logs: `<cell>.tsv`.", "",
         "| cell | keeper ratio | M1 um | rise ps | fall ps | UNG V | energy fJ/cycle | decap (droop mV) "
         "| step 1 | step 2 | iterations | s/iteration |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = [(c, table["cells"][c], m) for c, m in table["measured"].items()]
    rows += [(f"{c} (equal UNG to {e['measured']['ung_of']})", e["sizes"], e["measured"])
             for c, e in table.get("equal_ung", {}).items()]
    for c, sz, m in rows:
        decap = f"{m['count']} x {m['decap']} ({m['droop_mV']:.1f})" if "decap" in m and m["decap"] else \
            (f"none ({m['droop_mV']:.1f})" if "decap" in m else "-")
        L.append(f"| {c} | {100 * m['keeper_ratio']:.2f} % | {sz.get('wm1', '-')} | {1e3 * m['rise_ns']:.0f} | "
                 f"{1e3 * m['fall_ns']:.0f} | {m['ung_V']:.4f} | {1e3 * m['energy_pJ']:.1f} | {decap} | "
                 f"{m['step1']} | {m['step2']} | {m['iterations']} | {m['seconds'] / m['iterations']:.1f} |")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="CIDRA sizing loop: keeper to a UNG target, then M1 "
                                             "for equal rise and fall delays; decap against droop")
    ap.add_argument("--cell", default=".", help="regex on mux names (default: every mux)")
    ap.add_argument("--target-ung", type=float, default=None,
                    help=f"V (default: the UNG of {REFERENCE} at its seed keeper ratio)")
    ap.add_argument("--corner", default=measure.CORNER, choices=list(CORNERS))
    ap.add_argument("--seed", default=str(SEED), help="the starting sizing table")
    ap.add_argument("--tol-ung", type=float, default=0.005, help="V")
    ap.add_argument("--tol-delay", type=float, default=0.02, help="|fall - rise| / rise")
    ap.add_argument("--max-iter", type=int, default=16, help="per step")
    ap.add_argument("--out", default=str(TABLE))
    ap.add_argument("--logs", default=str(LOGS))
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--mc", type=int, default=0, metavar="N",
                    help="then N Monte Carlo samples of the cells just sized (cidra.study.mc; "
                         "report in the logs folder: mc.md, mc.png)")
    a = ap.parse_args(argv)
    cells = [c for c in MUXES if re.search(a.cell, c)] or [a.cell]
    t0 = time.time()
    try:
        result = run(cells, Path(a.seed), a.target_ung, a.corner, a.tol_ung, a.tol_delay, a.max_iter,
                     Path(a.logs) if a.logs else None, a.jobs or cores())
    except SizingError as e:
        print(f"[size] stopped: {e}\n[size] the sizing table {a.out} is unchanged", file=sys.stderr)
        return 2
    write_table(result, Path(a.seed), Path(a.out))
    if a.logs:
        (Path(a.logs) / "summary.md").write_text(summary(json.loads(Path(a.out).read_text()),
                                                        time.time() - t0))
    for c, e in result["cells"].items():
        m = e["measured"]
        print(f"[size] {c}: K {100 * m['keeper_ratio']:.2f} %, wm1 {e['sizes'].get('wm1', '-')}, "
              f"rise {m['rise_ns']:.4f} ns, fall {m['fall_ns']:.4f} ns, UNG {m['ung_V']:.4f} V, "
              f"{m['count']} x {m['decap']} (droop {m['droop_mV']} mV); step 1 {m['step1']}, "
              f"step 2 {m['step2']}, {m['iterations']} iterations, {m['seconds']} s", file=sys.stderr)
    print(f"[size] wrote {a.out} in {time.time() - t0:.0f} s", file=sys.stderr)
    if a.mc > 0:
        from ..study import mc
        with tempfile.TemporaryDirectory(prefix="size_mc_") as tmp:     # the netlist texts are kept
            duts = {c: extracted(c, e["sizes"], Path(tmp) / c)[0] for c, e in result["cells"].items()}
        folder = Path(a.logs) if a.logs else ROOT / "build" / "mc"
        mc.study(duts, a.mc, jobs=a.jobs, out=folder / "mc.md", png=folder / "mc.png",
                 vn=result["target_ung_V"])
        print(f"[size] Monte Carlo ({a.mc} samples) of {', '.join(duts)}: {folder / 'mc.md'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
