"""Cycle-based transient benches for the dynamic muxes (ngspice, kit models).

A run is a list of cycles (select index, data word).  The clock has period T,
high for the first half.  It is the bench clock: high = evaluate.  A cell that evaluates
on CLK falling (cidra.flow.edge) gets it inverted on its CLK pin, so "CLK rises" below
is its falling edge and "CLK low" its CLK-high phase.  Timing contract, as written in
schematics/README.md:
  * SSPD: S and D change while CLK is low (at T/2 + T/8 after the rise), selects
    break before make; Z is valid T/4 after CLK rises and held until the next rise.
  * footless: S is the one-hot select ANDed with CLK (a clocked word line, low
    during precharge), D is static; Z is valid in the second half of CLK high and
    returns to 0 in precharge.
Z is sampled just before CLK falls.  The output drives `fo` kit sg13g2_inv_1 loads.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import schematic
from . import edge as ed
from .spice import header, instance, run

EDGE = 30e-12


@dataclass
class Bench:
    cell: str
    n: int                       # inputs
    cycles: list                 # [(select, data bits as int)]
    period: float = 2e-9
    corner: str = "typ"
    fo: int = 2                  # sg13g2_inv_1 loads on Z
    netlist: str | None = None   # cell netlist text (default: hand schematic) ...
    subckt: str | None = None    # ... its .subckt name and port order (extracted netlists)
    ports: list | None = None
    probes: tuple = ("z", "clk")
    edge: str | None = None      # evaluating CLK edge; default: the registered cell's

    @property
    def sspd(self) -> bool:
        return "sspd" in self.cell

    @property
    def eval_edge(self) -> str:
        return ed.eval_edge(self.cell, self.edge)


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def _wave(levels, times, vdd) -> str:
    """Piecewise-linear source switching to levels[k] at times[k]."""
    pts, prev = [(0.0, levels[0] * vdd)], levels[0]
    for lv, t in zip(levels[1:], times[1:]):
        if lv != prev:
            pts += [(t, prev * vdd), (t + EDGE, lv * vdd)]
            prev = lv
    return _pwl(pts)


def deck(b: Bench, out: str) -> tuple[str, float]:
    head, vdd = header(b.corner)
    T = b.period
    nc = len(b.cycles)
    stop = (nc + 0.5) * T
    # CLK: low for the first half period (set-up, precharge), then rises at T/2 + kT
    rises = [T / 2 + k * T for k in range(nc)]
    clk = clock(rises, T, vdd, b.eval_edge)
    lines = [f"* {b.cell} cycle bench", head,
             b.netlist or schematic.netlist(b.cell),
             f".include sg13g2_stdcell.spice",
             f"VDD vdd 0 DC {vdd}", f"VCLK clk 0 {_pwl(clk)}"]
    change = [r - T / 2 + T / 8 for r in rises]          # while CLK is low
    for i in range(b.n):
        d = [(data >> i) & 1 for _, data in b.cycles]
        lines.append(f"VD{i} d{i} 0 {_wave([d[0]] + d, [0.0] + change, vdd)}")
        sel = [1 if s == i else 0 for s, _ in b.cycles]
        if b.sspd:
            # break before make: a select falls at the change time, rises 100 ps later
            pts, prev = [(0.0, 0.0)], 0
            for lv, t in zip(sel, change):
                if lv != prev:
                    t0 = t if lv == 0 else t + 100e-12
                    pts += [(t0, prev * vdd), (t0 + EDGE, lv * vdd)]
                    prev = lv
            lines.append(f"VS{i} s{i} 0 {_pwl(pts)}")
        else:
            pts = [(0.0, 0.0)]
            for lv, r in zip(sel, rises):
                if lv:   # clocked word line: high from just after the rise to the fall
                    pts += [(r + EDGE, 0.0), (r + 2 * EDGE, vdd), (r + T / 2 - EDGE, vdd), (r + T / 2, 0.0)]
            lines.append(f"VS{i} s{i} 0 {_pwl(pts)}")
    nets = {"CLK": "clk", "Z": "z", "VDD": "vdd", "VSS": "0"}
    nets.update({f"S{i}": f"s{i}" for i in range(b.n)})
    nets.update({f"D{i}": f"d{i}" for i in range(b.n)})
    lines.append(instance(b.subckt or b.cell, nets, "XDUT", ports=b.ports))
    for k in range(b.fo):
        lines.append(f"XLOAD{k} zl{k} z vdd 0 sg13g2_inv_1")
    probes = " ".join(f"v({p})" for p in b.probes)
    lines += [f".tran 10p {stop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", f"wrdata {out} {probes} i(VDD)", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


@dataclass
class Waves:
    t: np.ndarray
    v: dict
    vdd: float
    rises: list
    period: float

    def sample(self, node, times) -> np.ndarray:
        return np.interp(times, self.t, self.v[node])

    def crossings(self, node) -> int:
        hi = self.v[node] > self.vdd / 2
        return int(np.count_nonzero(hi[1:] != hi[:-1]))

    def energy(self) -> float:
        """Supply energy over the run (J), from the VDD source current."""
        return float(-np.trapz(self.v["i(vdd)"], self.t) * self.vdd)


def simulate(b: Bench, workdir: Path | None = None) -> Waves:
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        d = Path(workdir or tmp)
        text, vdd = deck(b, "waves.txt")
        run(text, d)
        raw = np.loadtxt(d / "waves.txt", skiprows=1)
        names = (d / "waves.txt").read_text().split("\n", 1)[0].split()
    cols = {re.sub(r"^v\((.*)\)$", r"\1", n.lower()): raw[:, k] for k, n in enumerate(names)}
    t = cols.pop("time")
    return Waves(t, cols, vdd, [b.period / 2 + k * b.period for k in range(len(b.cycles))], b.period)


def z_at_end_of_evaluate(w: Waves) -> list:
    times = [r + w.period / 2 - 40e-12 for r in w.rises]
    return [int(v > w.vdd / 2) for v in w.sample("z", times)]


def expected(b: Bench) -> list:
    return [(data >> sel) & 1 for sel, data in b.cycles]


HELD_SELECTS = 16   # above this width the repeated 1 is read at the first and last select only


def exhaustive_cycles(n: int) -> list:
    """Every select with data 0 and 1, other rows holding the opposite value, and a
    repeated 1 (the static-switching case): four cycles per select; for muxes wider
    than HELD_SELECTS the repeated 1 only at the first and last select of each half
    (every leg still reads a 0 and a 1; the held 1 does not depend on which leg holds it)."""
    mask = (1 << n) - 1
    held = set(range(n)) if n <= HELD_SELECTS else {0, n // 2 - 1, n // 2, n - 1}
    cycles = []
    for i in range(n):
        one, zero = 1 << i, mask ^ (1 << i)
        cycles += [(i, one), (i, zero)] + ([(i, mask), (i, mask)] if i in held else [])
    return cycles


def clk_to_z(w: Waves) -> dict:
    """Mean CLK(50 %) -> Z(50 %) delay for Z rising and falling edges after a rise."""
    half = w.vdd / 2
    z = w.v["z"]
    above = z > half
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = {"rise": [], "fall": []}
    for k in idx:
        tz = np.interp(half, [z[k], z[k + 1]], [w.t[k], w.t[k + 1]]) if z[k] != z[k + 1] else w.t[k]
        edge = max((r for r in w.rises if r <= tz), default=None)
        if edge is None or tz - edge > w.period / 2:
            continue                       # not caused by a rising edge (footless precharge)
        out["rise" if z[k + 1] > z[k] else "fall"].append(tz - edge - EDGE / 2)
    return {k: float(np.mean(v)) if v else float("nan") for k, v in out.items()}


def clock(rises: list, period: float, vdd: float, edge: str = "rise") -> list:
    """PWL points of the CLK pin of a cell evaluating on `edge`: the bench clock rises at
    each of `rises` and falls half a period later (inverted on the pin for "fall")."""
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r, 0.0), (r + EDGE, vdd), (r + period / 2, vdd), (r + period / 2 + EDGE, 0.0)]
    return ed.pin_pwl(edge, pts, vdd)


def _cpg_run(dyn1: list, corner: str, netlist, subckt, ports, period: float, edge) -> tuple:
    """cidra_cpg driven by a DYN1 level per cycle (changing while the bench clock is low,
    T/8 after its fall): (time, {clkd, clki, pub}, bench clock rises, vdd)."""
    import tempfile
    head, vdd = header(corner)
    rises = [period / 2 + k * period for k in range(len(dyn1))]
    clk = clock(rises, period, vdd, ed.eval_edge("cidra_cpg", edge))
    change = [r - period / 2 + period / 8 for r in rises]
    nets = {"CLK": "clk", "DYN1": "dyn1", "CLKd": "clkd", "CLKi": "clki", "PUb": "pub",
            "VDD": "vdd", "VSS": "0"}
    text = "\n".join([
        "* cidra_cpg vector bench", head, netlist or schematic.netlist("cidra_cpg"),
        f"VDD vdd 0 DC {vdd}", f"VCLK clk 0 {_pwl(clk)}",
        f"VDYN1 dyn1 0 {_wave([dyn1[0]] + list(dyn1), [0.0] + change, vdd)}",
        instance(subckt or "cidra_cpg", nets, "XDUT", ports=ports).strip(),
        *[f"C{n} {n} 0 2f" for n in ("clkd", "clki", "pub")],
        f".tran 5p {(len(dyn1) + 0.5) * period:.4e}", ".control", "set wr_singlescale",
        "set wr_vecnames", "run", "wrdata waves.txt v(clkd) v(clki) v(pub)", ".endc", ".end"]) + "\n"
    with tempfile.TemporaryDirectory() as tmp:
        run(text, Path(tmp))
        data = np.loadtxt(Path(tmp) / "waves.txt", skiprows=1)
    return data[:, 0], {"clkd": data[:, 1], "clki": data[:, 2], "pub": data[:, 3]}, rises, vdd


def cpg_pulses(dyn1_high: bool, corner: str = "typ", cycles: int = 4, netlist=None,
               subckt=None, ports=None, period: float = 2e-9, edge: str | None = None) -> int:
    """Pull-up pulses of cidra_cpg (PUb falling through VDD/2) over `cycles` clock cycles
    with DYN1 held low or high.  Expected: one per cycle, or none.  (Counted as edges: the
    falling-edge CPG's pulse ends by itself, before the phase does.)"""
    t, v, _, vdd = _cpg_run([int(dyn1_high)] * cycles, corner, netlist, subckt, ports, period, edge)
    hi = v["pub"] > vdd / 2
    return int(np.count_nonzero(hi[:-1] & ~hi[1:]))


PULSE_SAMPLE = 0.25e-9    # cpg_samples' sample inside the pull-up pulse, after the evaluating edge


def cpg_samples(dyn1: list, corner: str = "typ", netlist=None, subckt=None, ports=None,
                period: float = 2e-9, edge: str | None = None) -> list:
    """cidra_cpg driven by a DYN1 level per cycle (changing while the bench clock is low,
    T/8 after its fall): (CLKd, CLKi, PUb) sampled PULSE_SAMPLE after the evaluating edge
    (inside the pull-up pulse, which may end by itself before the phase does) and at the
    end of each phase, as 0/1 -- three samples per cycle, the rows
    cidra.flow.vsim.cpg_verilog_samples gives."""
    t, v, rises, vdd = _cpg_run(dyn1, corner, netlist, subckt, ports, period, edge)
    times = [x for r in rises for x in (r + PULSE_SAMPLE, r + period / 2 - 40e-12, r + period - 40e-12)]
    cols = [np.interp(times, t, v[k]) for k in ("clkd", "clki", "pub")]
    return [tuple(int(c[i] > vdd / 2) for c in cols) for i in range(len(times))]
