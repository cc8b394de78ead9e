"""Liberty characterisation of the CIDRA cells with ngspice and the kit models.

    python -m cidra.flow.charlib [--corner typ|slow|all] [--cells REGEX] [--extracted]
                                 [--out DIR] [--jobs N]

writes <out>/cidra_typ_1p20V_25C.lib and/or <out>/cidra_slow_1p08V_125C.lib (default
out: lib/).  Every number in the files comes from a simulation run here; the table
grids (7x7 delay/power, 4x4 constraint, 4 min-pulse-width, 7 passive power) are read
at run time from the kit's own Liberty of the same corner.

Conventions (all stated again in the Liberty header comment):
  * input ramps are linear; a table slew s is the 20-80 % time, so the 0-100 % ramp
    lasts s/0.6; delays are 50 % -> 50 %, output transitions 20-80 % (thresholds and
    slew_derate_from_library 1 as in the kit's header);
  * loads are ideal capacitors on the output;
  * pin capacitance: charge delivered by the pin's source over a ramp (and 150 ps
    after it) divided by VDD, other inputs low, CLK low;
  * the benches are written for a cell that evaluates on CLK rising; a falling-edge
    cell (CellSpec.eval_edge "fall") gets their clock inverted on its CLK pin
    (cidra.flow.edge), and its tables are named by the pin's own edges;
  * leakage: DC operating point, total power drawn from the supply (VDD x I(VDD));
    inputs at 1 are tied to VDD, so their gate/junction current is included;
  * internal power (pJ): supply energy of the window after a CLK edge, minus the same
    window's energy in a cycle where Z does not change (that energy is the CLK pin's
    own internal power), minus C_load*VDD^2 for an output rise (the charge of the load;
    STA adds 1/2 C V^2 per output toggle);
  * setup / hold / min_pulse_width by bisection (secant-guided) on the data or pulse
    timing; failure criterion: Z must make exactly the expected 50 % crossing (or none),
    end on the right value, and (for a crossing) cross no later than 1.10 x the
    CLK->Z delay measured with the data long settled; resolution 3 ps.
A netlist other than the hand schematic (e.g. a Magic extraction) is characterised by
the same code: Dut(cell, netlist, subckt, ports) as cidra.flow.dynsim.Bench.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

_trapz = getattr(np, "trapezoid", None) or np.trapz

from .. import cores, schematic
from ..tech import pdk_dir
from ..views import liberty as lv
from . import edge as ed
from .spice import CORNERS, EXTRA_CORNERS, OMP_ENV, SIGNOFF_CORNERS, corner_stem, SpiceError, header, instance, run

ROOT = Path(__file__).resolve().parents[2]
LIB_NAMES = {c: f"cidra_{corner_stem(c)}" for c in CORNERS}
KIT_LIBS = {c: f"sg13g2_stdcell_{corner_stem(c)}" for c in CORNERS}
DELAY_T, CONS_T, MPW_T = "TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"
POWER_T, PPOWER_T = "POWER_7x7ds1", "passive_POWER_7x1ds1"
DYNAMIC = ["cidra_cpg", "cidra_dmux8", "cidra_dmux16", "cidra_sspd_mux8_x1", "cidra_sspd_mux8_x2",
           "cidra_sspd_mux16_x1", "cidra_sspd_mux16_x2"]
PUSHOUT = 0.10            # constraint failure: CLK->Z delay pushed out by more than 10 %
TOL = 4e-12               # bisection resolution (s)
# time margins scale (only margins, never results): the slow model section needs more
SLOWDOWN = {c: 1.8 if lib == "mos_ss" else 1.0 for c, (lib, _, _) in CORNERS.items()}
LO, HI, MID = 0.2, 0.8, 0.5
TMAX = None
OPTIONS = ""
CONS_STEP = 15e-12        # smallest time-step cap of the constraint benches (arcs: 5 ps)

# ------------------------------------------------------------------ bookkeeping


class CharError(RuntimeError):
    pass


class NotStatic(CharError):
    """The requested state is dynamic (held by charge only): it has no DC operating point."""


class Progress:
    def __init__(self, label=""):
        self.lock = threading.Lock()
        self.sims = 0
        self.tasks = 0
        self.done = 0
        self.t0 = time.time()
        self.label = label
        self._stop = threading.Event()
        self._thr = None

    def sim(self):
        with self.lock:
            self.sims += 1

    def reset(self, label):
        self.__init__(label)

    def start(self, quiet=False):
        if quiet:
            return
        def loop():
            while not self._stop.wait(5.0):
                self.report()
        self._thr = threading.Thread(target=loop, daemon=True)
        self._thr.start()

    def report(self):
        dt = time.time() - self.t0
        print(f"[charlib {self.label}] {self.done}/{self.tasks} tasks, {self.sims} sims, "
              f"{dt:.0f} s", file=sys.stderr, flush=True)

    def stop(self):
        self._stop.set()


PROGRESS = Progress()


@dataclass
class Dut:
    """A cell netlist to characterise: the hand schematic by default, or any netlist
    text with its .subckt name and port order (an extraction)."""
    cell: str
    netlist: str | None = None
    subckt: str | None = None
    ports: list | None = None
    edge: str | None = None       # evaluating CLK edge; default: the registered cell's

    def eval_edge(self) -> str:
        return ed.eval_edge(self.cell, self.edge)

    def text(self) -> str:
        return self.netlist or schematic.netlist(self.cell)

    def port_list(self) -> list:
        return self.ports or schematic.ports(self.subckt or self.cell)

    def line(self, nets: dict) -> str:
        return instance(self.subckt or self.cell, nets, "XDUT", ports=self.port_list())

    def pins(self) -> list:
        return [p for p in self.port_list() if p not in ("VDD", "VSS")]


@dataclass
class Grids:
    slew: list        # 7, ns (input_net_transition)
    load: list        # 7, pF
    cdata: list       # 4, ns (constrained_pin_transition)
    cclk: list        # 4, ns (related_pin_transition)
    mpw: list         # 4, ns
    pslew: list       # 7, ns (passive power)
    templates: dict


def kit_liberty(corner: str) -> Path:
    p = pdk_dir() / "libs.ref/sg13g2_stdcell/lib" / f"{KIT_LIBS[corner]}.lib"
    if not p.is_file():
        raise CharError(f"kit Liberty not found: {p}")
    return p


def grids(corner: str) -> Grids:
    t = lv.templates(kit_liberty(corner).read_text(), [DELAY_T, POWER_T, CONS_T, MPW_T, PPOWER_T])
    d, c, m, pp = t[DELAY_T], t[CONS_T], t[MPW_T], t[PPOWER_T]
    if d[1] != ["input_net_transition", "total_output_net_capacitance"]:
        raise CharError(f"unexpected kit delay template variables {d[1]}")
    if c[1] != ["constrained_pin_transition", "related_pin_transition"]:
        raise CharError(f"unexpected kit constraint template variables {c[1]}")
    return Grids(d[2][0], d[2][1], c[2][0], c[2][1], m[2][0], pp[2][0], t)

# ------------------------------------------------------------------ simulation


class Wave:
    """A piecewise-linear source: edges given by their 50 % time and 20-80 % slew."""

    def __init__(self, level: float):
        self.pts = [(0.0, level)]
        self.level = level

    def edge(self, t50: float, level: float, slew: float) -> "Wave":
        if level == self.level:
            return self
        full = slew / (HI - LO)
        t0 = t50 - full / 2
        if t0 < self.pts[-1][0] - 1e-15 or t0 < 0:
            raise CharError(f"overlapping edges in a stimulus (edge at {t50:.3e} s)")
        self.pts += [(t0, self.level), (t0 + full, level)]
        self.level = level
        return self

    def pwl_values(self) -> str:
        return " ".join(f"{t:.6e} {v:.6g}" for t, v in self.pts)

    def pwl(self) -> str:
        return f"PWL({self.pwl_values()})"

    def inverted(self, vdd: float) -> "Wave":
        w = Wave(vdd - self.pts[0][1])
        w.pts = [(t, vdd - v) for t, v in self.pts]
        w.level = vdd - self.level
        return w


DIODE_LIBS = {c: lib.replace("mos_", "dio_") for c, (lib, _, _) in CORNERS.items()}


def _head(corner: str, text: str) -> tuple:
    """spice.header(corner), plus the kit's diode corner when the netlist has a diode."""
    head, vdd = header(corner)
    if re.search(r"\bd(p)?antenna\b", text, re.I):
        head += f".lib cornerDIO.lib {DIODE_LIBS[corner]}\n"
    return head, vdd


def _net(p: str) -> str:
    return {"VDD": "vdd", "VSS": "0"}.get(p, p.lower())


class Session:
    """A persistent `ngspice -p` process on one deck: each transient after the first
    only alters the PWL sources and load capacitors and runs again, which saves the
    start-up (model loading and device set-up, about half of a short run)."""

    END = "@@END@@"

    def __init__(self, deck: str, timeout: float = 600):
        init = pdk_dir() / "libs.tech/ngspice/.spiceinit"
        if not init.is_file():
            raise CharError(f"kit file not found: {init}")
        self.dir = Path(tempfile.mkdtemp(prefix="charlib_"))
        shutil.copy(init, self.dir / ".spiceinit")
        (self.dir / "deck.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", **OMP_ENV)
        self.timeout = timeout
        self.p = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.dir, env=env, text=True,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, bufsize=1)
        self.cmd(["set wr_singlescale", "set wr_vecnames"])

    def cmd(self, lines: list) -> str:
        timer = threading.Timer(self.timeout, self.p.kill)
        timer.start()
        try:
            self.p.stdin.write("\n".join(lines) + f"\necho {self.END}\n")
            self.p.stdin.flush()
            out = []
            while True:
                line = self.p.stdout.readline()
                if not line:
                    raise SpiceError("ngspice session ended:\n" + "".join(out[-40:]))
                if line.strip() == self.END:
                    break
                out.append(line)
        finally:
            timer.cancel()
        text = "".join(out)
        if re.search(r"^\s*error|timestep too small|simulation interrupted|aborted", text, re.M | re.I):
            raise SpiceError(f"ngspice error:\n{text[-2000:]}")
        return text

    def close(self):
        try:
            if self.p.poll() is None:
                self.p.stdin.write("quit\n")
                self.p.stdin.flush()
                self.p.wait(timeout=30)
        except Exception:
            self.p.kill()
        shutil.rmtree(self.dir, ignore_errors=True)


class Bench:
    """Transients of one DUT wiring (static ties, driven pins, loaded pins, probes).
    The first run starts a Session; later runs with the same wiring alter the sources
    and loads; another wiring restarts it.  Use as a context manager.
    A CLK wave or tie is the bench clock (high = evaluate): inverted on the pin of a
    falling-edge cell, unless bench_clock is False (the pin's own levels)."""

    def __init__(self, dut: Dut, corner: str, bench_clock: bool = True):
        self.dut, self.corner = dut, corner
        self.session = None
        self.key = None
        self.flip = bench_clock and ed.inverted(dut.eval_edge())

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self.session:
            self.session.close()
        self.session = None

    def _pin(self, waves: dict, static: dict, vdd: float) -> tuple:
        """The bench clock as driven on the CLK pin."""
        if not self.flip:
            return waves, static
        waves = {p: (w.inverted(vdd) if p == "CLK" else w) for p, w in waves.items()}
        static = {p: (1 - v if p == "CLK" else v) for p, v in static.items()}
        return waves, static

    def _deck(self, waves, static, loads, vdd, head):
        waves, static = self._pin(waves, static, vdd)
        nets = {p: ("vdd" if static[p] else "0") if p in static else _net(p) for p in self.dut.port_list()}
        lines = [f"* charlib {self.dut.cell}", head, self.dut.text(), f"VDD vdd 0 DC {vdd}"]
        for p, w in waves.items():
            lines.append(f"V{_net(p)} {_net(p)} 0 {w.pwl()}")
        lines.append(self.dut.line(nets).strip())
        for p, c in loads.items():
            lines.append(f"CL{_net(p)} {_net(p)} 0 {max(c, 1e-9):.6g}p")
        return "\n".join(lines + [OPTIONS, ".end"]) + "\n"

    def run(self, waves: dict, static: dict, loads: dict, stop: float, tstep: float,
            probes: list, currents: list = ()) -> dict:
        """waves: pin -> Wave; static: pin -> 0/1 (tied to VSS/VDD); loads: pin -> pF.
        Returns arrays by lower-case name ('time', pins, 'i(vdd)', 'i(v<pin>)')."""
        head, vdd = _head(self.corner, self.dut.text())
        missing = [p for p in self.dut.pins() if p not in waves and p not in static and p not in loads]
        if missing:
            raise CharError(f"{self.dut.cell}: pins {missing} neither driven nor loaded")
        key = (tuple(sorted(static.items())), tuple(sorted(waves)), tuple(sorted(loads)))
        cmds = []
        if key != self.key or self.session is None:
            self.close()
            self.session = Session(self._deck(waves, static, loads, vdd, head))
            self.key = key
        else:
            for p, w in self._pin(waves, static, vdd)[0].items():
                cmds.append(f"alter @v{_net(p)}[pwl] = [ {w.pwl_values()} ]")
            for p, c in loads.items():
                cmds.append(f"alter cl{_net(p)} = {max(c, 1e-9) * 1e-12:.6e}")
        vec = " ".join([f"v({_net(p)})" for p in probes] + ["i(VDD)"] + [f"i(V{_net(p)})" for p in currents])
        for attempt in range(3):
            f = self.session.dir / "waves.txt"
            f.unlink(missing_ok=True)
            try:
                self.session.cmd(cmds + [f"tran {tstep:.4e} {stop:.6e} 0 {tstep:.4e}",
                                         f"wrdata waves.txt {vec}", "destroy all"])
                break
            except SpiceError as e:
                # ngspice sometimes stops with "timestep too small" on its last step; a
                # fresh process with a smaller step cap (and a stop 1 ps later) runs through
                if "timestep too small" not in str(e).lower() or attempt == 2:
                    raise
                self.close()
                self.session = Session(self._deck(waves, static, loads, vdd, head))
                self.key, cmds = key, []
                tstep, stop = tstep * 0.5, stop + 1e-12
        PROGRESS.sim()
        if not f.is_file():
            raise SpiceError(f"{self.dut.cell}: the transient wrote no data")
        names = f.read_text().split("\n", 1)[0].split()
        raw = np.loadtxt(f, skiprows=1)
        out = {}
        for k, n in enumerate(names):
            out[re.sub(r"^v\((.*)\)$", r"\1", n.lower())] = raw[:, k]
        return out


def tran(dut: Dut, corner: str, waves: dict, static: dict, loads: dict, stop: float,
         tstep: float, probes: list, currents: list = (), bench_clock: bool = True) -> dict:
    """One transient in a fresh ngspice."""
    with Bench(dut, corner, bench_clock) as b:
        return b.run(waves, static, loads, stop, tstep, probes, currents)


def op_power(dut: Dut, corner: str, static: dict, nodeset: dict | None = None) -> float:
    """Leakage (pW) at a DC state: inputs tied, outputs open; nodeset picks a latch state.
    A CLK tie is the bench clock's level (inverted on a falling-edge cell's pin)."""
    head, vdd = _head(corner, dut.text())
    if "CLK" in static:
        static = {**static, "CLK": ed.pin_level(dut.eval_edge(), static["CLK"])}
    nets = {p: ("vdd" if static[p] else "0") if p in static else _net(p) for p in dut.port_list()}
    lines = [f"* charlib leakage {dut.cell}", head, dut.text(), f"VDD vdd 0 DC {vdd}",
             dut.line(nets).strip()]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({_net(k)})={v * vdd:.4g}" for k, v in nodeset.items()))
    probes = [f"v({_net(k)})" for k in (nodeset or {})]
    lines += [".options gmin=1e-15", ".control", "op", "print i(VDD)", *[f"print {p}" for p in probes],
              ".endc", ".end"]
    out = run("\n".join(lines) + "\n")
    PROGRESS.sim()
    m = re.search(r"^\s*i\(vdd\)\s*=\s*([-+0-9.eE]+)", out, re.M | re.I)
    if not m:
        raise CharError(f"{dut.cell}: no supply current in the operating point")
    for k, v in (nodeset or {}).items():
        mv = re.search(rf"^\s*v\({_net(k)}\)\s*=\s*([-+0-9.eE]+)", out, re.M | re.I)
        if not mv or (float(mv.group(1)) > vdd / 2) != bool(v):
            raise NotStatic(f"{dut.cell}: no DC state with {k}={v}")
    return -float(m.group(1)) * vdd * 1e12


def crossings(t, v, level, t0, t1) -> list:
    """[(time, +1|-1)] of v crossing level within [t0, t1]."""
    sel = (t >= t0) & (t <= t1)
    idx = np.nonzero(sel)[0]
    if len(idx) < 2:
        return []
    tt, vv = t[idx], v[idx]
    above = vv > level
    out = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        x = tt[k] + (level - vv[k]) * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k])
        out.append((float(x), 1 if above[k + 1] else -1))
    return out


def edge_after(t, v, vdd, t0, t1, sense):
    """(t50, transition 20-80) of the first output edge of `sense` in [t0, t1], or None."""
    c = [x for x, s in crossings(t, v, MID * vdd, t0, t1) if s == sense]
    if not c:
        return None
    t50 = c[0]
    lo = [x for x, s in crossings(t, v, LO * vdd, t0, t1) if s == sense]
    hi = [x for x, s in crossings(t, v, HI * vdd, t0, t1) if s == sense]
    if sense > 0:
        a = [x for x in lo if x <= t50]
        b = [x for x in hi if x >= t50]
    else:
        a = [x for x in hi if x <= t50]
        b = [x for x in lo if x >= t50]
    if not a or not b:
        return None
    return t50, b[0] - a[-1]


def energy(w: dict, vdd: float, t0: float, t1: float) -> float:
    """Supply energy (pJ) drawn over [t0, t1]."""
    t, i = w["time"], w["i(vdd)"]
    sel = (t >= t0) & (t <= t1)
    tt = np.concatenate([[t0], t[sel], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[sel], [np.interp(t1, t, i)]])
    return float(-_trapz(ii, tt) * vdd * 1e12)


def search(test, s_lo: float, s_hi: float, tol: float = TOL, metric_tol: float = 2e-12, first=None):
    """Smallest s in [s_lo, s_hi] for which test(s) passes (pass is monotone in s).
    test(s) -> (passed, metric): metric <= 0 when passing, > 0 when failing, in seconds
    (a delay margin), or None when there is no continuous margin (a wrong value).
    Bisection, with Illinois regula-falsi steps when both ends carry a margin; stops
    when the bracket is below tol or a passing point is within metric_tol of the limit
    (always returning a passing point).  s_lo is simulated only if no failure was seen.
    Returns (s, bounded): bounded means that s_lo itself passed."""
    ok, m_hi = first if first is not None else test(s_hi)
    if not ok:
        raise CharError(f"constraint search: the safe end {s_hi:.4e} s fails")
    m_lo, lo_seen, side, k = None, False, 0, 0
    while s_hi - s_lo > tol:
        if m_hi is not None and -metric_tol <= m_hi <= 0:
            break
        w = s_hi - s_lo
        if m_hi is not None and m_lo is not None and m_lo > 0 and k % 3 != 2:
            s = s_hi - m_hi * w / (m_hi - m_lo)
            s = min(max(s, s_lo + 0.02 * w), s_hi - 0.02 * w)
        else:
            s = 0.5 * (s_lo + s_hi)
        ok, m = test(s)
        if ok:
            s_hi, m_hi = s, m
            if side == +1 and m_lo is not None:
                m_lo /= 2                  # Illinois: the fail end was kept twice
            side = +1
        else:
            s_lo, m_lo, lo_seen = s, m, True
            if side == -1 and m_hi is not None:
                m_hi_eff = m_hi / 2
                m_hi = m_hi_eff
            side = -1
        k += 1
    if not lo_seen:
        ok, _ = test(s_lo)
        if ok:
            return s_lo, True
    return s_hi, False

# ------------------------------------------------------------------ dynamic muxes


class Mux:
    """Characterisation benches of one dynamic mux (SSPD or footless) at one corner.
    Leg 0 (S0, D0) is the tested leg; the other legs are off (S=0, D=0).  Times and
    names are the bench clock's: it rises to evaluate (CLK falling on the pin of a
    falling-edge cell, see Bench)."""

    def __init__(self, dut: Dut, corner: str, g: Grids):
        self.dut, self.corner, self.g = dut, corner, g
        self.vdd = CORNERS[corner][1]
        self.f = SLOWDOWN[corner]
        pins = dut.pins()
        self.n = len([p for p in pins if re.fullmatch(r"S\d+", p)])
        if not self.n or "CLK" not in pins or "Z" not in pins:
            raise CharError(f"{dut.cell}: not a mux pin list {pins}")
        self.sspd = "sspd" in dut.cell
        self.fast = g.slew[0] * 1e-9

    def _statics(self, skip=()):
        st = {}
        for i in range(self.n):
            for p in (f"S{i}", f"D{i}"):
                if p not in skip:
                    st[p] = 0
        return st

    def _settle(self, load_pf):
        return (0.6 + 12.0 * load_pf) * 1e-9 * self.f

    def _sim(self, bench, clk, waves, static, load_pf, stop, step_hint, floor=5e-12):
        allw = {"CLK": clk, **waves}
        st = {**self._statics(skip=set(allw)), **static}
        tstep = TMAX if TMAX else min(max(step_hint / 20, floor), 40e-12)
        return bench.run(allw, st, {"Z": load_pf}, stop, tstep, ["clk", "z"])

    def _wordline(self, rises, falls):
        """Footless select: a clocked word line rising at each CLK rise (50 %) and falling
        at each CLK fall, fast edges (the zero-skew reference of the timing contract)."""
        w = Wave(0.0)
        for r, f in sorted([(r, 1) for r in rises] + [(f, 0) for f in falls]):
            w.edge(r, f * self.vdd, self.fast)
        return w

    # ---------------- arcs: one transient per (CLK slew, load)
    def arc_row(self, slew_ns: float, loads: list) -> list:
        """The arcs at one CLK slew for every load, in one ngspice session."""
        with Bench(self.dut, self.corner) as b:
            return [self.arc(slew_ns, l, bench=b) for l in loads]

    def arc(self, slew_ns: float, load_pf: float, tries: int = 3, bench=None) -> dict:
        if bench is None:
            with Bench(self.dut, self.corner) as b:
                return self.arc(slew_ns, load_pf, tries, b)
        for k in range(tries):
            try:
                return self._arc(bench, slew_ns, load_pf, 2 ** k)
            except _Unsettled:
                continue
        raise CharError(f"{self.dut.cell}: Z did not settle at slew {slew_ns} ns, load {load_pf} pF")

    def _arc(self, bench, slew_ns, load_pf, scale):
        vdd, fast = self.vdd, self.fast
        rc = slew_ns * 1e-9 / (HI - LO)
        settle = self._settle(load_pf) * scale
        H = L = rc + settle + fast
        h0 = self._settle(load_pf) * scale + fast
        r, f_ = [h0], [2 * h0]
        clk = Wave(0.0).edge(r[0], vdd, fast).edge(f_[0], 0.0, fast)
        # SSPD: c1 Z rises, c2 Z falls (right after the rise: the slower history), c3 Z
        # stays 0 (the CLK pin's energy: no data edge in that cycle), c4 Z stays 0 (D
        # rises in its low phase), c5 Z rises, c6 Z stays 1 (the pull-up pulse fights
        # the leg); footless: c1 Z rises (and falls in precharge), c2 Z stays 0
        ncyc = 6 if self.sspd else 2
        data = [0, 1, 0, 0, 0, 1, 1] if self.sspd else [0, 1, 0]
        t = f_[0]
        for _ in range(ncyc):
            t += L
            r.append(t)
            t += H
            f_.append(t)
        s = slew_ns * 1e-9
        for k in range(1, ncyc + 1):
            clk.edge(r[k], vdd, s).edge(f_[k], 0.0, s)
        d = Wave(0.0)
        for k in range(1, ncyc + 1):
            d.edge(r[k] - L / 2, data[k] * vdd, self.fast)
        stop = f_[-1] + L - rc / 2
        if self.sspd:
            waves, static = {"D0": d}, {"S0": 1}
        else:
            waves, static = {"D0": d, "S0": self._wordline(r, f_)}, {}
        w = self._sim(bench, clk, waves, static, load_pf, stop, max(rc, out_scale(load_pf)))
        t, z = w["time"], w["z"]
        st = lambda k: r[k] - rc / 2           # CLK rise starts
        sf = lambda k: f_[k] - rc / 2          # CLK fall starts
        out = {}
        e = lambda a, b: energy(w, vdd, a, b)
        cv2 = load_pf * vdd ** 2              # pJ
        if self.sspd:
            er = edge_after(t, z, vdd, st(1), sf(1), +1)
            ef = edge_after(t, z, vdd, st(2), sf(2), -1)
            held = crossings(t, z, MID * vdd, sf(1), st(2))
            z3 = z[(t > sf(3)) & (t < st(4))]
            if er is None or ef is None or held or abs(z3).max() > 0.1 * vdd:
                raise _Unsettled()
            clk_r, clk_f = e(st(3), sf(3)), e(sf(3), st(4))          # Z stays 0
            # c6 holds a 1 (NaN if the cell fails to: a Liberty then refuses to be written)
            ok = z[t > st(6)].min() > 0.5 * vdd
            out["held_rise_power"] = e(st(6), sf(6)) if ok else float("nan")
            out["held_fall_power"] = e(sf(6), stop) if ok else float("nan")
            out["rise"] = ((er[0] - r[1]) * 1e9, er[1] * 1e9)
            out["fall"] = ((ef[0] - r[2]) * 1e9, ef[1] * 1e9)
            out["rise_power"] = e(st(1), sf(1)) - clk_r - cv2
            out["fall_power"] = e(st(2), sf(2)) - clk_r
        else:
            er = edge_after(t, z, vdd, st(1), sf(1), +1)
            ef = edge_after(t, z, vdd, sf(1), st(2), -1)
            if er is None or ef is None or max(z[t >= st(2)]) > 0.5 * vdd:
                raise _Unsettled()
            clk_r, clk_f = e(st(2), sf(2)), e(sf(2), stop)
            out["rise"] = ((er[0] - r[1]) * 1e9, er[1] * 1e9)
            out["prech"] = ((ef[0] - f_[1]) * 1e9, ef[1] * 1e9)
            out["rise_power"] = e(st(1), sf(1)) - clk_r - cv2
            out["fall_power"] = e(sf(1), st(2)) - clk_f
        out["clk_rise_power"], out["clk_fall_power"] = clk_r, clk_f
        return out

    # ---------------- constraints
    def _frame(self, dslew, cslew, load_pf):
        rc, rd = cslew / (HI - LO), dslew / (HI - LO)
        settle = self._settle(load_pf)
        h0 = settle + self.fast
        fr = dict(rc=rc, rd=rd, settle=settle, r0=h0, f0=2 * h0)
        fr["Llow"] = 2 * rd + rc + settle + 0.2e-9
        fr["H"] = rc + rd + settle
        fr["Lafter"] = rc + rd + settle + 0.2e-9
        fr["r1"] = fr["f0"] + fr["Llow"]
        return fr

    def _judge(self, w, fr, f1, expect, ref, window_end):
        """(passed, metric, delay) for the test cycle starting at r1."""
        vdd = self.vdd
        t, z = w["time"], w["z"]
        r1, rc = fr["r1"], fr["rc"]
        c = crossings(t, z, MID * vdd, r1 - rc / 2, window_end)
        if expect == 0:
            return (not c), None, None
        if len(c) != 1 or c[0][1] != expect:
            return False, None, None
        delay = c[0][0] - r1
        if ref is None:
            return True, None, delay
        m = delay - (1 + PUSHOUT) * ref
        return m <= 0, m, delay

    def constraint(self, kind: str, pin: str, dslew_ns: float, cslew_ns: float) -> float:
        """Constraint value (ns) at one (data slew, CLK slew) point.
        kind: setup_rise | setup_fall | hold_rising_fall | hold_falling_rise | hold_falling_fall |
        hold_rising_held, named by the bench clock's edges (hold_rising_*: data changing
        after the evaluating edge; hold_falling_*: after the phase ends); the Liberty names
        them by the pin's.  hold_rising_held: the selected data falls after the edge with
        Z = 1 held, so the pull-up pulse fights the leg; only for the falling-edge SSPD,
        whose self-timed pulse ends within the phase (the first CPG's lasts all of it, so
        no fall inside the phase passes there: hold_falling_fall bounds that)."""
        vdd, fast = self.vdd, self.fast
        load = self.g.load[1]
        fr = self._frame(dslew_ns * 1e-9, cslew_ns * 1e-9, load)
        rc, rd, r1, H = fr["rc"], fr["rd"], fr["r1"], fr["H"]
        f1 = r1 + H
        stop = f1 + fr["Lafter"] - rc / 2
        ds = dslew_ns * 1e-9
        partner = "D0" if pin == "S0" else "S0"
        foot_s = (not self.sspd) and pin == "S0"
        foot_d = (not self.sspd) and pin == "D0"
        ref = {}

        def waves_for(pw: Wave):
            clk = Wave(0.0).edge(fr["r0"], vdd, fast).edge(fr["f0"], 0.0, fast)
            clk.edge(r1, vdd, cslew_ns * 1e-9).edge(f1, 0.0, cslew_ns * 1e-9)
            waves, static = {pin: pw}, {}
            if foot_d:
                waves["S0"] = self._wordline([fr["r0"], r1], [fr["f0"], f1])
            else:
                static[partner] = 1
            return clk, waves, static

        if kind == "setup_rise":
            expect = 1
            init = 0
        elif kind == "setup_fall":
            expect = 0 if not self.sspd else -1
            init = 1
        elif kind == "hold_rising_fall":
            expect, init = 1, 0
        elif kind == "hold_falling_rise":
            expect, init = 0, 0
        elif kind == "hold_falling_fall" and self.sspd:
            expect, init = 0, 1          # Z = 1 held; the pull-up pulse fights the leg until CLK falls
        elif kind == "hold_rising_held" and self.sspd:
            expect, init = 0, 1          # Z = 1 held: a fall while the self-timed pulse is on lets Z fall
        else:
            raise ValueError(kind)
        if foot_s and kind in ("setup_fall", "hold_falling_rise"):
            raise CharError("footless S: excluded by the timing contract (low while CLK is low)")

        def build(s):
            if foot_s:
                # the word line: low in the conditioning cycle; rises at r1 - s, falls at f1
                pw = Wave(0.0)
                if kind == "setup_rise":
                    pw.edge(r1 - s, vdd, ds).edge(f1, 0.0, fast)
                else:        # hold_rising_fall: rises with CLK, falls at r1 + s
                    pw.edge(r1, vdd, fast).edge(r1 + s, 0.0, ds)
                return pw
            pw = Wave(init * vdd)
            if kind in ("setup_rise", "setup_fall"):
                pw.edge(r1 - s, (1 - init) * vdd, ds)
            elif kind == "hold_rising_fall":
                pw.edge(fr["f0"] + fast + 0.1e-9 + rd / 2, vdd, ds).edge(r1 + s, 0.0, ds)
            elif kind == "hold_rising_held":
                pw.edge(r1 + s, 0.0, ds)
            else:
                pw.edge(f1 + s, (1 - init) * vdd, ds)
            return pw

        end = stop if (self.sspd or kind.startswith("hold_falling")) else f1 - rc / 2

        def test_of(bench):
            def test(s):
                clk, waves, static = waves_for(build(s))
                w = self._sim(bench, clk, waves, static, load, stop, min(rc, rd, fr["settle"]), CONS_STEP)
                ok, m, delay = self._judge(w, fr, f1, expect, ref.get("d"), end)
                if "d" not in ref and expect != 0:
                    if not ok:
                        raise CharError(f"{self.dut.cell} {kind} {pin}: no valid reference run")
                    ref["d"] = delay
                    return True, -PUSHOUT * delay
                return ok, m
            return test

        with Bench(self.dut, self.corner) as bench:
            return self._constraint_search(test_of(bench), kind, fr, foot_s, ref, fast) * 1e9

    def _constraint_search(self, test, kind, fr, foot_s, ref, fast):
        rc, rd, H = fr["rc"], fr["rd"], fr["H"]
        settle = fr["settle"]
        if kind in ("setup_rise", "setup_fall"):
            s_hi = 0.0 if foot_s else rd / 2 + rc / 2 + 0.2e-9
            first = test(s_hi)                   # the reference run
            dref = ref.get("d", settle)
            s_lo = -(dref + rd / 2 + 0.05e-9)
            s_lo = max(s_lo, -(H - rc / 2 - rd / 2 - 0.02e-9))
        elif kind in ("hold_rising_fall", "hold_rising_held"):
            s_hi = H - rc / 2 - rd / 2 - 0.02e-9
            first = test(s_hi)
            s_lo = fast / (HI - LO) / 2 + rd / 2 + 1e-12 if foot_s else -(rc / 2 + rd / 2)
        else:
            s_hi = rc / 2 + rd / 2 + 0.2e-9
            first = None
            s_lo = -(rc / 2 + rd / 2 + 0.3e-9)
        s, bounded = search(test, s_lo, s_hi, first=first)
        return s

    # ---------------- minimum pulse width
    def mpw(self, which: str, cslew_ns: float) -> float:
        """Smallest CLK pulse (50 %-50 %, ns) with a correct Z.  which: high_rise,
        high_fall (SSPD), low."""
        vdd, fast = self.vdd, self.fast
        load = self.g.load[1]
        fr = self._frame(self.g.cdata[0] * 1e-9, cslew_ns * 1e-9, load)
        rc, r1, H = fr["rc"], fr["r1"], fr["H"]
        cs = cslew_ns * 1e-9
        ref = {}

        def test(wd):
            clk = Wave(0.0).edge(fr["r0"], vdd, fast).edge(fr["f0"], 0.0, fast)
            waves, static = {}, {}
            if which.startswith("high"):
                f1 = r1 + wd
                clk.edge(r1, vdd, cs).edge(f1, 0.0, cs)
                stop = f1 + fr["Lafter"] - rc / 2
                rise = which == "high_rise"
                d = Wave((0 if rise else 1) * vdd).edge(r1 - fr["Llow"] / 2, (1 if rise else 0) * vdd, fast)
                waves["D0"] = d
                if self.sspd:
                    static["S0"] = 1
                else:
                    waves["S0"] = self._wordline([fr["r0"], r1], [fr["f0"], f1])
            else:
                f1 = r1 + H
                r2 = f1 + wd
                f2 = r2 + H
                clk.edge(r1, vdd, cs).edge(f1, 0.0, cs).edge(r2, vdd, cs).edge(f2, 0.0, cs)
                stop = f2 + fr["Lafter"] - rc / 2 if self.sspd else f2 - rc / 2
                # Z = 1 in c0 and c1; D0 falls at the centre of the low pulse; c2 evaluates 0
                waves["D0"] = Wave(vdd).edge(f1 + wd / 2, 0.0, fast)
                if self.sspd:
                    static["S0"] = 1
                else:
                    waves["S0"] = self._wordline([fr["r0"], r1, r2], [fr["f0"], f1, f2])
            w = self._sim(bench, clk, waves, static, load, stop, min(rc, fr["settle"]), CONS_STEP)
            t, z = w["time"], w["z"]
            if which.startswith("high"):
                c = crossings(t, z, MID * vdd, r1 - rc / 2, stop)
                if self.sspd:
                    want = +1 if which == "high_rise" else -1
                    return (len(c) == 1 and c[0][1] == want), None
                return any(s == 1 for _, s in c), None
            zend = float(np.interp(stop, t, z))
            if self.sspd:
                c = crossings(t, z, MID * vdd, f1 - rc / 2, stop)
                if not (len(c) == 1 and c[0][1] == -1 and c[0][0] > r2 and zend < LO * vdd):
                    return False, None
                d = c[0][0] - r2
                if "d" not in ref:
                    ref["d"] = d
                m = d - (1 + PUSHOUT) * ref["d"]
                return m <= 0, m
            c = crossings(t, z, MID * vdd, r2 - rc / 2, stop)
            return (zend < LO * vdd and not any(s == 1 for _, s in c)), None

        s_hi = H if which.startswith("high") else fr["Llow"]
        with Bench(self.dut, self.corner) as bench:
            s, _ = search(test, rc, s_hi)
        return s * 1e9

    # ---------------- pin capacitance and leakage
    def caps(self) -> dict:
        return pin_caps(self.dut, self.corner, self.g, order=["CLK"] + [p for p in self.dut.pins()
                                                                       if p not in ("CLK", "Z")])

    def leakage(self) -> list:
        """[(when, pW or None)], `when` in the pin's CLK levels; c is the bench clock."""
        out = []
        edge = self.dut.eval_edge()
        states = [(0, 0), (0, 1), (1, 0), (1, 1)] if self.sspd else [(0, 0), (1, 0), (1, 1)]
        for c, zv in states:
            when = ed.when(edge, c, "Z" if zv else "!Z")
            st = self._statics()
            st["CLK"] = c
            if self.sspd or c:
                st["S0"], st["D0"] = 1, zv
            if self.sspd and c:                # the CPG's latch node floats while evaluating
                out.append((when, None))
                continue
            try:
                out.append((when, op_power(self.dut, self.corner, st, {"Z": zv})))
            except NotStatic:
                out.append((when, None))       # held by charge only: no leakage state
        return out


def out_scale(load_pf: float) -> float:
    """A lower bound of an output transition at this load (s), for the time-step cap:
    the step may grow to 1/20 of the slower of the input ramp and this."""
    return (0.03 + 3.0 * load_pf) * 1e-9


class _Unsettled(Exception):
    pass


def pin_caps(dut: Dut, corner: str, g: Grids, order: list, static: dict | None = None) -> dict:
    """pin -> (rise C, fall C) in pF from charge integration, one transient for all pins."""
    _, vdd = header(corner)
    f = SLOWDOWN[corner]
    slew = g.slew[1] * 1e-9
    full = slew / (HI - LO)
    gap = full + 0.4e-9 * f
    t = 0.2e-9
    waves, wins = {}, {}
    for p in order:
        t += gap
        t_r = t
        t += gap
        t_f = t
        waves[p] = Wave(0.0).edge(t_r, vdd, slew).edge(t_f, 0.0, slew)
        wins[p] = ((t_r - full / 2 - 5e-12, t_r + full / 2 + 0.15e-9 * f),
                   (t_f - full / 2 - 5e-12, t_f + full / 2 + 0.15e-9 * f))
    stop = t + gap
    outs = [p for p in dut.pins() if p not in waves and p not in (static or {})]
    w = tran(dut, corner, waves, dict(static or {}), {p: 0.0 for p in outs}, stop,
             min(5e-12, full / 20), [], currents=order, bench_clock=False)
    res = {}
    tt = w["time"]
    for p in order:
        i = w[f"i(v{_net(p)})"]
        q = []
        for a, b in wins[p]:
            sel = (tt >= a) & (tt <= b)
            q.append(float(_trapz(i[sel], tt[sel])))
        res[p] = (-q[0] / vdd * 1e12, q[1] / vdd * 1e12)
    return res

def ac_caps(dut: Dut, corner: str, pins: list, points: int = 13) -> dict:
    """pin -> (C, C) in pF: quasi-static charge of a 0 -> VDD swing, from the small-signal
    capacitance at `points` DC biases (trapezoid over V) / VDD.  Used for junction-only
    pins (the antenna diode): a transient of the kit's dantenna model stalls in ngspice
    (its transit time tt=7e-7 s, seen on the bare darea model)."""
    head, vdd = _head(corner, dut.text())
    res = {}
    for pin in pins:
        nets = {p: ("0" if p != pin else "a") for p in dut.port_list()}
        nets["VDD"], nets["VSS"] = "vdd", "0"
        vs = [vdd * k / (points - 1) for k in range(points)]
        body = [f"* charlib ac cap {dut.cell} {pin}", head, dut.text(), f"VDD vdd 0 DC {vdd}",
                "VA a 0 DC 0 AC 1", dut.line(nets).strip(), ".control"]
        for k, v in enumerate(vs):
            body += [f"alter VA dc={v:.6g}", "ac lin 1 1e6 1e6",
                     f"let c{k} = -imag(i(VA))/(2*{math.pi}*1e6)", f"print c{k}"]
        body += [".endc", ".end"]
        out = run("\n".join(body) + "\n")
        PROGRESS.sim()
        cs = []
        for k in range(points):
            m = re.search(rf"^\s*c{k}\s*=\s*([-+0-9.eE]+)", out, re.M)
            if not m:
                raise CharError(f"{dut.cell}: AC capacitance of {pin} missing")
            cs.append(float(m.group(1)))
        c = float(_trapz(cs, vs)) / vdd * 1e12
        res[pin] = (c, c)
    return res

# ------------------------------------------------------------------ CPG


class Cpg:
    """Arcs of the conditional pulse generator, in the bench clock's terms (it rises to
    evaluate: CLK falling on the pin of the falling-edge cidra_cpg).  Each output is
    measured in a run of its own, that output loaded and the others at the smallest grid
    load, with DYN1 low at the evaluating edge (the case that pulses): CLKd and CLKi with
    DYN1 held low; PUb with DYN1 rising once the CLK ramp has passed 80 % (the latch
    has closed on the low), so that the pulse is held until the phase ends as in a mux
    whose output falls (M1 charges DYN1 during the pulse).  With DYN1 held low the
    pulse ends by itself (the timer) too soon to swing a loaded PUb: that width is
    recorded at the smallest load ("pulse")."""
    OUTS = ("CLKd", "CLKi", "PUb")
    ROWS = {"CLKd": "A", "CLKi": "B", "PUb": "C"}     # the result key arc<row> of each output
    SENSE = {"CLKd": (+1, -1), "CLKi": (+1, -1), "PUb": (-1, +1)}   # at the bench rise, fall

    def __init__(self, dut: Dut, corner: str, g: Grids):
        self.dut, self.corner, self.g = dut, corner, g
        self.vdd = CORNERS[corner][1]
        self.f = SLOWDOWN[corner]
        self.fast = g.slew[0] * 1e-9

    def arc_row(self, slew_ns: float, loads: list, out: str) -> list:
        with Bench(self.dut, self.corner) as b:
            return [self.arc(slew_ns, l, out, bench=b) for l in loads]

    def arc(self, slew_ns: float, load_pf: float, out: str, tries: int = 3, bench=None) -> dict:
        if bench is None:
            with Bench(self.dut, self.corner) as b:
                return self.arc(slew_ns, load_pf, out, tries, b)
        for k in range(tries):
            try:
                return self._arc(bench, slew_ns, load_pf, out, 2 ** k)
            except _Unsettled:
                continue
        raise CharError(f"cidra_cpg: {out} did not settle at {slew_ns} ns, {load_pf} pF")

    def _arc(self, bench, slew_ns, load_pf, out, scale):
        vdd = self.vdd
        s = slew_ns * 1e-9
        rc = s / (HI - LO)
        settle = (0.6 + 25.0 * load_pf) * 1e-9 * self.f * scale
        r1 = rc / 2 + 0.1e-9
        f1 = r1 + rc + settle
        stop = f1 + rc / 2 + settle
        clk = Wave(0.0).edge(r1, vdd, s).edge(f1, 0.0, s)
        cmin = self.g.load[0]
        loads = {o: (load_pf if o == out else cmin) for o in self.OUTS}
        waves, static = {"CLK": clk}, {"DYN1": 0}
        if out == "PUb":
            full = self.fast / (HI - LO)
            waves["DYN1"] = Wave(0.0).edge(r1 + (HI - MID) * rc + full / 2, vdd, self.fast)
            static = {}
        w = bench.run(waves, static, loads, stop,
                      min(max(max(rc, out_scale(load_pf)) / 20, 5e-12), 40e-12), [o for o in self.OUTS])
        t = w["time"]
        a, b = self.SENSE[out]
        e1 = edge_after(t, w[out.lower()], vdd, r1 - rc / 2, f1 - rc / 2, a)
        e2 = edge_after(t, w[out.lower()], vdd, f1 - rc / 2, stop, b)
        if e1 is None or e2 is None:
            raise _Unsettled()
        res = {out: {"rclk": ((e1[0] - r1) * 1e9, e1[1] * 1e9, a),
                     "fclk": ((e2[0] - f1) * 1e9, e2[1] * 1e9, b)}}
        if out == "CLKd":
            # the CLK pin's energy per bench edge (DYN1 held low: the cycle pulses), minus
            # the charge of every load that rises in that window
            def rises(t0, t1):
                return sum(loads[o] * sum(1 for _, sg in crossings(t, w[o.lower()], MID * vdd, t0, t1)
                                          if sg > 0) for o in self.OUTS) * vdd ** 2
            res["clk_rise_power"] = energy(w, vdd, r1 - rc / 2, f1 - rc / 2) - rises(r1 - rc / 2, f1 - rc / 2)
            res["clk_fall_power"] = energy(w, vdd, f1 - rc / 2, stop) - rises(f1 - rc / 2, stop)
            # the self-timed pulse (DYN1 held low): when PUb returns, from the evaluating edge
            p = [x for x, _ in crossings(t, w["pub"], MID * vdd, r1 - rc / 2, f1 - rc / 2)]
            res["pulse_end"] = (p[1] - r1) * 1e9 if len(p) == 2 else None
        return res

    def caps(self) -> dict:
        return pin_caps(self.dut, self.corner, self.g, order=["DYN1", "CLK"])

    def leakage(self) -> list:
        """Bench clock low only (the pin's CLK high on the falling-edge CPG): while it is
        high the latch node holds DYN1's old value by charge (its transmission gate is
        off), a state with no DC operating point (the solver left it mid-rail, and the
        NOR gate drew a crowbar current)."""
        edge = self.dut.eval_edge()
        return [(ed.when(edge, 0, f"{'' if d else '!'}DYN1"),
                 op_power(self.dut, self.corner, {"CLK": 0, "DYN1": d})) for d in (0, 1)] + \
            [(ed.when(edge, 1, f"{'' if d else '!'}DYN1"), None) for d in (0, 1)]

# ------------------------------------------------------------------ cells without arcs


def row_cell(name: str, dut: Dut, corner: str, g: Grids) -> dict:
    """Leakage (and pin capacitance of inputs) of a tie / spare / antenna / decap / tap."""
    from ..cells import CELLS
    pins = dut.pins()
    spec = CELLS.get(name)
    inputs = [p for p in pins if not (spec and p in spec.function)]
    res = {"caps": {}, "leakage": []}
    if inputs:
        if re.search(r"\bd(p)?antenna\b", dut.text(), re.I):
            res["caps"] = ac_caps(dut, corner, inputs)
        else:
            res["caps"] = pin_caps(dut, corner, g, order=inputs)
        for p in inputs:
            for v in (1, 0):
                res["leakage"].append((p if v else f"!{p}", op_power(dut, corner, {p: v})))
    else:
        res["leakage"].append((None, op_power(dut, corner, {})))
    return res

# ------------------------------------------------------------------ orchestration


def cell_kind(name: str) -> str:
    if name == "cidra_cpg":
        return "cpg"
    if "mux" in name:
        return "mux"
    return "row"


def area(name: str):
    from ..cells import CELLS
    if name not in CELLS:
        return None
    lay = CELLS[name].build()
    return lay.width * lay.height


class Job:
    """A unit of work for the pool: fn() -> value stored at key."""

    def __init__(self, key, fn, weight=1.0):
        self.key, self.fn, self.weight = key, fn, weight
        self.tag = None                      # (corner, netlist hash, templates, CLK edge) for the cache


def plan(name: str, dut: Dut, corner: str, g: Grids) -> list:
    kind = cell_kind(name)
    jobs = []
    if kind == "row":
        jobs.append(Job((name, "static"), lambda: row_cell(name, dut, corner, g), 1))
        return jobs
    if kind == "cpg":
        c = Cpg(dut, corner, g)
        for i, s in enumerate(g.slew):
            w = 7 * (1 + s / 0.6)
            for o, row in Cpg.ROWS.items():
                jobs.append(Job((name, f"row{row}", i), lambda s=s, o=o: c.arc_row(s, g.load, o), w))
        jobs.append(Job((name, "caps"), c.caps, 1))
        jobs.append(Job((name, "leak"), c.leakage, 1))
        return jobs
    m = Mux(dut, corner, g)
    # weights: rough simulated time (ns) x runs x circuit size, to start the long jobs first
    big = (1 + m.n / 8) / 2
    for i, s in enumerate(g.slew):
        w = big * sum(3 * (2 + s / 0.6 + 12 * l) for l in g.load)
        jobs.append(Job((name, "row", i), lambda s=s: m.arc_row(s, g.load), w))
    for pin in ("S0", "D0"):
        kinds = ["setup_rise", "setup_fall", "hold_rising_fall", "hold_falling_rise"]
        if m.sspd:
            kinds.append("hold_falling_fall")
        if m.sspd and ed.inverted(dut.eval_edge()):     # the self-timed pulse: see Mux.constraint
            kinds.append("hold_rising_held")
        if not m.sspd and pin == "S0":
            kinds = ["setup_rise", "hold_rising_fall"]
        for k in kinds:
            for i, ds in enumerate(g.cdata):
                for j, cs in enumerate(g.cclk):
                    jobs.append(Job((name, "cons", pin, k, i, j),
                                    lambda k=k, pin=pin, ds=ds, cs=cs: m.constraint(k, pin, ds, cs),
                                    big * 8 * (4 + 2.5 * (ds + cs) / 0.6)))
    whiches = ["high_rise", "high_fall", "low"] if m.sspd else ["high_rise", "low"]
    for wch in whiches:
        for i, cs in enumerate(g.mpw):
            jobs.append(Job((name, "mpw", wch, i), lambda wch=wch, cs=cs: m.mpw(wch, cs),
                            big * 6 * (4 + 2.5 * cs / 0.6)))
    jobs.append(Job((name, "caps"), m.caps, 1))
    jobs.append(Job((name, "leak"), m.leakage, 1))
    return jobs


# Development cache (--cache DIR): results keyed by corner, netlist text, job and the
# version of the bench that made them; bump a version whenever its bench changes.
KIND_VERSION = {"row": 5, "rowA": 5, "rowB": 4, "rowC": 1, "cons": 3, "mpw": 3, "caps": 1, "leak": 1,
                "static": 1}


def _cached(job: Job, cache: Path | None):
    if cache is None or job.tag is None:
        return job.fn
    import hashlib
    import pickle
    h = hashlib.sha256(repr((job.tag, job.key, KIND_VERSION.get(job.key[1]))).encode()).hexdigest()
    f = cache / f"{h}.pkl"

    def fn():
        if f.is_file():
            return pickle.loads(f.read_bytes())
        v = job.fn()
        f.write_bytes(pickle.dumps(v))
        return v
    return fn


def execute(jobs: list, workers: int, cache: Path | None = None) -> dict:
    PROGRESS.tasks += len(jobs)
    res = {}
    if cache is not None:
        cache.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(_cached(j, cache)): j for j in sorted(jobs, key=lambda j: -j.weight)}
        for fu in as_completed(futs):
            j = futs[fu]
            try:
                res[j.key] = fu.result()
            except Exception as e:
                for other in futs:
                    other.cancel()
                raise CharError(f"{j.key}: {e}") from e
            PROGRESS.done += 1
    for key in list(res):                  # rows of arcs -> one entry per (slew, load)
        if key[1] in ("row", "rowA", "rowB", "rowC"):
            tag = "arc" + key[1][3:]
            for j, v in enumerate(res.pop(key)):
                res[(key[0], tag, key[2], j)] = v
    return res

# ------------------------------------------------------------------ Liberty assembly


def _t(kind, template, g: Grids, values, two=True):
    tpl = g.templates[template]
    ix = tpl[2]
    return lv.Table(kind, template, ix[0], values, ix[1] if two and len(ix) > 1 else None)


def _grid(res, key, g, fn):
    return [[fn(res[key + (i, j)]) for j in range(len(g.load))] for i in range(len(g.slew))]


def _leak(cell: lv.Cell, states: list) -> str:
    cell.leakage = [(w, v) for w, v in states if v is not None]
    dyn = [w for w, v in states if v is None]
    return (" States held by charge only (no DC operating point, so no leakage_power group): "
            + ", ".join(dyn) + ".") if dyn else ""


def _cap_attrs(c, g):
    r, f = c
    return {"capacitance": round((r + f) / 2, 9), "rise_capacitance": r, "fall_capacitance": f,
            "max_transition": g.slew[-1]}


def build_cell(name: str, res: dict, g: Grids, dut: Dut, source: str) -> lv.Cell:
    from ..cells import CELLS
    kind = cell_kind(name)
    spec = CELLS.get(name)
    lef_class = spec.lef_class if spec else "CORE"
    cell = lv.Cell(name, area(name), name, [])
    if kind == "row":
        r = res[(name, "static")]
        cell.leakage = r["leakage"]
        if "ANTENNACELL" in lef_class:
            cell.flags = {"dont_touch": True, "dont_use": True}
        elif name.startswith("cidra_decap"):
            cell.flags = {"dont_touch": True, "dont_use": True, "is_decap_cell": True}
        elif "WELLTAP" in lef_class or "SPACER" in lef_class:
            cell.flags = {"dont_touch": True, "dont_use": True, "is_filler_cell": True}
        elif name == "cidra_spare":
            cell.flags = {"dont_touch": True, "dont_use": True}
        for p in dut.pins():
            if spec and p in spec.function:
                fn = spec.function[p].replace("1'b1", "1").replace("1'b0", "0")
                cell.pins.append(lv.Pin(p, "output", {"function": fn}))
            else:
                cell.pins.append(lv.Pin(p, "input", _cap_attrs(r["caps"][p], g)))
        what = ("constant outputs" if any(p.direction == "output" for p in cell.pins)
                else "input only" if cell.pins else "no signal pins")
        cell.comment = f"{name}: no timing arcs ({what}); leakage" + \
            (" and pin capacitance" if any(p.direction == "input" for p in cell.pins) else "") + \
            f" from ngspice ({source})"
        return cell
    cell.flags = {"dont_touch": True, "dont_use": True}
    leak_note = _leak(cell, res[(name, "leak")])
    if kind == "cpg":
        return _cpg_cell(cell, name, res, g, dut.eval_edge(), source, leak_note)
    return _mux_cell(cell, name, res, g, dut, source, leak_note)


def _clk_power(edge: str, g: Grids, energy_of, when=None) -> lv.Power:
    """The CLK pin's internal power: energy_of(i, "rise" | "fall") is the energy after the
    bench clock's edge at slew index i, put under the pin's own edge."""
    flip = ed.inverted(edge)
    return lv.Power([lv.Table(f"{k}_power", PPOWER_T, g.pslew,
                              [energy_of(i, {"rise": "fall", "fall": "rise"}[k] if flip else k)
                               for i in range(len(g.slew))]) for k in ("rise", "fall")], when=when)


def _cpg_cell(cell: lv.Cell, name: str, res: dict, g: Grids, edge: str, source: str,
              leak_note: str) -> lv.Cell:
    caps = res[(name, "caps")]
    clk = lv.Pin("CLK", "input", {"clock": True, **_cap_attrs(caps["CLK"], g)})
    clk.powers.append(_clk_power(edge, g, lambda i, k: res[(name, "arcA", i, 0)][f"clk_{k}_power"]))
    cell.pins += [clk, lv.Pin("DYN1", "input", _cap_attrs(caps["DYN1"], g))]
    ev, back = ed.pin_edge(edge, "rising"), ed.pin_edge(edge, "falling")
    for o in Cpg.OUTS:
        key = "arc" + Cpg.ROWS[o]
        p = lv.Pin(o, "output", {"max_capacitance": g.load[-1]})

        def tabs(bench_edge):
            sense = res[(name, key, 0, 0)][o][bench_edge][2]
            d = _grid(res, (name, key), g, lambda x: x[o][bench_edge][0])
            s = _grid(res, (name, key), g, lambda x: x[o][bench_edge][1])
            w = "rise" if sense > 0 else "fall"
            return [_t(f"cell_{w}", DELAY_T, g, d), _t(f"{w}_transition", DELAY_T, g, s)]
        if o == "CLKd":       # the evaluate clock: CLK delayed, or inverted on a falling-edge CPG
            p.attrs["function"] = "!CLK" if ed.inverted(edge) else "CLK"
            p.timings.append(lv.Timing("CLK", "combinational", tabs("rclk") + tabs("fclk"),
                                       timing_sense="negative_unate" if ed.inverted(edge) else "positive_unate"))
        else:
            p.timings.append(lv.Timing("CLK", f"{ev}_edge", tabs("rclk")))
            p.timings.append(lv.Timing("CLK", f"{back}_edge", tabs("fclk")))
        cell.pins.append(p)
    if ed.inverted(edge):
        end = res[(name, "arcA", 1, 0)].get("pulse_end")
        width = f" (PUb back high about {1e3 * end:.0f} ps after CLK falls, at CLK slew {g.slew[1]} ns)" \
            if end else ""
        cell.comment = (
            f"cidra_cpg ({source}): CLKd = NOT CLK (combinational, negative_unate). CLKi rises and "
            "PUb falls on CLK falling only if DYN1 was low at that edge (its latch follows DYN1 "
            "while CLK is high and holds it while CLK is low; falling_edge arcs, measured with "
            "DYN1 low); both return on CLK rising (rising_edge arcs). With DYN1 "
            f"held low PUb ends by itself, a timer delay after CLKi rises{width}; PUb's arcs "
            "are measured with DYN1 rising once falling CLK has reached 20 % of VDD (the latch "
            "has closed), which holds the pulse until CLK rises, as in a mux whose output falls. "
            "Each output's tables are measured with that output loaded, the others at the "
            "smallest grid load." + leak_note)
    else:
        cell.comment = (f"cidra_cpg ({source}): CLKd = CLK delayed (combinational); CLKi rises and PUb "
                        "falls on CLK rising only if DYN1 was low at the edge (rising_edge arcs, "
                        "measured with DYN1 low), both return on CLK falling (falling_edge arcs). "
                        "Each output's table is measured with that output loaded, the others at "
                        "the smallest grid load." + leak_note)
    return cell


def _mux_cell(cell: lv.Cell, name: str, res: dict, g: Grids, dut: Dut, source: str,
              leak_note: str) -> lv.Cell:
    """A mux's Liberty cell.  The benches' names (setup/hold kinds, arcs, mpw phases, CLK
    energies) are the bench clock's, which rises to evaluate; they are put under the
    pin's edges here: ev is the evaluating edge, back the edge that ends the phase."""
    m_sspd = "sspd" in name
    edge = dut.eval_edge()
    if ed.inverted(edge) and not m_sspd:
        raise CharError(f"{name}: no Liberty text for a footless mux evaluating on CLK falling")
    ev, back = ed.pin_edge(edge, "rising"), ed.pin_edge(edge, "falling")
    n = len([p for p in dut.pins() if re.fullmatch(r"S\d+", p)])
    caps = res[(name, "caps")]
    clk = lv.Pin("CLK", "input", {"clock": True, **_cap_attrs(caps["CLK"], g)})
    whiches = ["high_rise", "high_fall", "low"] if m_sspd else ["high_rise", "low"]
    hi = [max(res[(name, "mpw", w, i)] for w in whiches if w.startswith("high")) for i in range(len(g.mpw))]
    lo = [res[(name, "mpw", "low", i)] for i in range(len(g.mpw))]
    # min_pulse_width: rise_constraint bounds the CLK-high pulse, fall_constraint the low one
    high, low = (lo, hi) if ed.inverted(edge) else (hi, lo)
    clk.timings.append(lv.Timing("CLK", "min_pulse_width", [
        lv.Table("rise_constraint", MPW_T, g.mpw, high), lv.Table("fall_constraint", MPW_T, g.mpw, low)]))
    arc0 = lambda i: res[(name, "arc", i, 0)]
    if m_sspd:      # a held 1 costs the pull-up's fight with the leg: its own CLK energy
        clk.powers += [_clk_power(edge, g, lambda i, k: arc0(i)[f"clk_{k}_power"], "!Z"),
                       _clk_power(edge, g, lambda i, k: arc0(i)[f"held_{k}_power"], "Z")]
    else:
        clk.powers.append(_clk_power(edge, g, lambda i, k: arc0(i)[f"clk_{k}_power"]))
    cell.pins.append(clk)

    def cons(pin, k):
        return [[res[(name, "cons", pin, k, i, j)] for j in range(len(g.cclk))] for i in range(len(g.cdata))]

    def ct(kind, values):
        return lv.Table(kind, CONS_T, g.cdata, values, g.cclk)

    timing = {}
    for pin in ("S0", "D0"):
        ts = []
        if not m_sspd and pin == "S0":
            ts.append(lv.Timing("CLK", f"setup_{ev}", [ct("rise_constraint", cons(pin, "setup_rise"))]))
            ts.append(lv.Timing("CLK", f"hold_{ev}", [ct("fall_constraint", cons(pin, "hold_rising_fall"))]))
        else:
            ts.append(lv.Timing("CLK", f"setup_{ev}", [ct("rise_constraint", cons(pin, "setup_rise")),
                                                       ct("fall_constraint", cons(pin, "setup_fall"))]))
            early = cons(pin, "hold_rising_fall")
            if m_sspd and ed.inverted(edge):     # and with Z = 1 held: the larger of the two
                early = [[max(a, b) for a, b in zip(r, h)] for r, h in zip(early, cons(pin, "hold_rising_held"))]
            ts.append(lv.Timing("CLK", f"hold_{ev}", [ct("fall_constraint", early)]))
            hf = [ct("rise_constraint", cons(pin, "hold_falling_rise"))]
            if m_sspd:
                hf.append(ct("fall_constraint", cons(pin, "hold_falling_fall")))
            ts.append(lv.Timing("CLK", f"hold_{back}", hf))
        timing[pin[0]] = ts
    for i in range(n):
        for kind_ in ("S", "D"):
            p = f"{kind_}{i}"
            cell.pins.append(lv.Pin(p, "input", _cap_attrs(caps[p], g), timings=timing[kind_]))
    z = lv.Pin("Z", "output", {"max_capacitance": g.load[-1]})
    a = (name, "arc")
    rise = [_t("cell_rise", DELAY_T, g, _grid(res, a, g, lambda x: x["rise"][0])),
            _t("rise_transition", DELAY_T, g, _grid(res, a, g, lambda x: x["rise"][1]))]
    if m_sspd:
        fall = [_t("cell_fall", DELAY_T, g, _grid(res, a, g, lambda x: x["fall"][0])),
                _t("fall_transition", DELAY_T, g, _grid(res, a, g, lambda x: x["fall"][1]))]
        z.timings.append(lv.Timing("CLK", f"{ev}_edge", rise + fall))
    else:
        z.timings.append(lv.Timing("CLK", f"{ev}_edge", rise))
        z.timings.append(lv.Timing("CLK", f"{back}_edge", [
            _t("cell_fall", DELAY_T, g, _grid(res, a, g, lambda x: x["prech"][0])),
            _t("fall_transition", DELAY_T, g, _grid(res, a, g, lambda x: x["prech"][1]))]))
    z.powers.append(lv.Power([_t("rise_power", POWER_T, g, _grid(res, a, g, lambda x: x["rise_power"])),
                              _t("fall_power", POWER_T, g, _grid(res, a, g, lambda x: x["fall_power"]))],
                             related_pin="CLK"))
    cell.pins.append(z)
    if ed.inverted(edge):
        desc = ("SSPD evaluating while CLK is low: Z = OR(Si & Di) evaluated at CLK falling and held "
                "through CLK high (static-like); CLK->Z falling_edge arc for Z rise and fall. S/D "
                "settle while CLK is high (setup_falling, rise and fall). While CLK is low the cell "
                "is open one way: a selected leg that starts conducting discharges DYN1 and Z rises; "
                "one that stops during the self-timed pull-up pulse lets Z fall, after it leaves "
                "Z = 1. S/D hold until M4 opens, one inverter delay after CLK rises: hold_rising "
                "rise and fall constraints; hold_falling fall: data falling just after the "
                "evaluation began, the larger of the case where Z rises and the case where Z = 1 "
                "is held (the pulse fights the leg until its timer ends). Z = 1 held costs the pulse's fight with the selected leg: that "
                "energy is the CLK pin's internal power when Z (a cycle that holds a 1); when !Z it "
                "is a cycle that holds a 0. With CLK low the CPG's latch node floats: no leakage "
                "state then")
        cell.comment = (
            f"{name} ({source}): {desc}. Constraints measured on leg 0 (S0, D0) and given to every "
            f"leg, measured at a load of {g.load[1]} pF: setup_falling (rise/fall), hold_falling "
            "(data falling after the evaluating edge), hold_rising (data changing after CLK "
            "rises, until M4 opens). min_pulse_width: low = Z makes its evaluation; high = a "
            "data change at the centre of the high pulse is evaluated correctly at the next fall "
            "(within 1.10 x the delay); where even a triangular full-swing pulse passes, the "
            "value is the ramp time slew/0.6." + leak_note)
        return cell
    if m_sspd:
        desc = ("SSPD: Z = OR(Si & Di) evaluated at CLK rising and held (static-like); CLK->Z "
                "rising_edge arc for Z rise and fall. The cell is transparent while CLK is high in "
                "both directions (a late rising S/D discharges DYN1; with Z = 1 the pull-up pulse "
                "lasts until CLK falls, so a late falling S/D lets DYN1 rise): hold_falling rise and "
                "fall constraints. While CLK is high and Z = 1 is held, the pulse PUb fights the "
                "selected leg for the whole high phase: that energy is the CLK pin's internal "
                "power when Z (a cycle that holds a 1); when !Z it is a cycle that holds a 0. With "
                "CLK high the CPG's latch node floats: no leakage state then")
    else:
        desc = ("footless domino: Z = OR(Si & Di) during CLK high, 0 in precharge; CLK->Z rising_edge "
                "(Z rise) and falling_edge (precharge, Z fall); S is a clocked word line: the "
                "characterisation drives it rising with CLK (50 % to 50 %, zero skew) and the timing "
                "contract (S low whenever CLK is low) is not a Liberty check")
    cell.comment = (f"{name} ({source}): {desc}. Constraints measured on leg 0 (S0, D0) and given to "
                    "every leg, measured at a load of "
                    f"{g.load[1]} pF: setup_rising (rise/fall), hold_rising (data falling after the "
                    "evaluation), hold_falling (data changing after CLK falls). min_pulse_width: high "
                    "= Z makes its evaluation; low = a data change at the centre of the low pulse is "
                    "evaluated correctly at the next rise (SSPD: within 1.10 x the delay); where even "
                    "a triangular full-swing pulse passes, the value is the ramp time slew/0.6." + leak_note)
    return cell


def header_comment(corner: str, source: str) -> str:
    lib, vdd, temp = CORNERS[corner]
    return "\n".join([
        f"CIDRA cell library, corner {corner}: {lib}, {vdd} V, {temp} C. Written by cidra.flow.charlib",
        f"from ngspice runs with the IHP SG13G2 models on the {source}; table grids read from the",
        f"kit Liberty {KIT_LIBS[corner]}.lib. Input ramps linear, slew = 20-80 % time; delay 50-50 %;",
        "loads ideal capacitors. Pin capacitance: charge over the ramp / VDD. Leakage: DC operating",
        "point, VDD x I(VDD), per `when` state; cell_leakage_power = mean of the states.",
        "Internal power (pJ): supply energy after a CLK edge minus the energy of the same edge with",
        "Z unchanged (that is the CLK pin's own table) minus C_load*VDD^2 for an output rise.",
        f"Setup/hold/min_pulse_width: bisection to {TOL * 1e12:.0f} ps; FAILURE CRITERION: Z must make",
        "exactly the expected 50 % crossing (or none), end on the right value, and cross no later",
        f"than {1 + PUSHOUT:.2f} x the CLK->Z delay measured with the data long settled.",
        "A cell that evaluates on CLK falling (its comment says so) is measured with the benches'",
        "clock inverted on its CLK pin; its tables are named by the pin's own edges.",
    ])


def measure(corner: str, names: list, duts: dict | None = None, workers: int | None = None,
            cache: Path | None = None) -> dict:
    """Run every simulation of `names` at `corner`: {result key: value}."""
    import hashlib
    g = grids(corner)
    duts = duts or {}
    jobs = []
    for n in names:
        dut = duts.get(n) or Dut(n)
        tag = (corner, hashlib.sha256(dut.text().encode()).hexdigest(), repr(g.templates), dut.eval_edge())
        for j in plan(n, dut, corner, g):
            j.tag = tag
            jobs.append(j)
    return execute(jobs, workers or cores(), cache)


def assemble(corner: str, names: list, res: dict, pins: dict, source: str,
             edges: dict | None = None) -> lv.Library:
    """The Liberty of `names` from measured results (pins: cell -> signal pin list;
    edges: cell -> the CLK edge its benches were run for, checked against the cell's)."""
    g = grids(corner)
    duts = {n: Dut(n, ports=pins[n] + ["VDD", "VSS"]) for n in names}
    for n, d in duts.items():
        if edges is not None and edges.get(n, "rise") != d.eval_edge():
            raise CharError(f"{n}: its results were measured for CLK {edges.get(n, 'rise')}, the cell "
                            f"evaluates on CLK {d.eval_edge()}: characterise it again")
    cells = [build_cell(n, res, g, duts[n], source) for n in names]
    lib, vdd, temp = CORNERS[corner]
    return lv.Library(LIB_NAMES[corner], vdd, temp, 1, g.templates, cells,
                      comment=header_comment(corner, source),
                      slew_lower=LO * 100, slew_upper=HI * 100, delay_threshold=MID * 100)


def characterize(corner: str, names: list, duts: dict | None = None, workers: int | None = None,
                 source: str = "hand schematics", cache: Path | None = None) -> lv.Library:
    duts = duts or {}
    res = measure(corner, names, duts, workers, cache)
    return assemble(corner, names, res, {n: (duts.get(n) or Dut(n)).pins() for n in names}, source)

# ------------------------------------------------------------------ measured results on disk
# lib/char/<library>.json keeps every number the Liberty is made of, so that the
# Liberty (and datasheets) can be rebuilt and compared without re-running ngspice.


def save_results(path: Path, names: list, res: dict, pins: dict, source: str, edges: dict):
    """Write (or merge into) a results file: cells in `names` replace their old entries.
    edges: cell -> the evaluating CLK edge its benches were run for."""
    empty = {"source": source, "cells": {}, "pins": {}, "res": {}, "edges": {}}
    old = load_results(path) if path.is_file() else empty
    if old["source"] != source:
        old = empty
    keep = {k: v for k, v in old["res"].items() if k[0] not in names}
    keep.update(res)
    cells = [n for n in old["cells"] if n not in names] + list(names)
    data = {"source": source, "cells": cells, "pins": {**old["pins"], **pins},
            "edges": {**old["edges"], **edges},
            "res": [[list(k), v] for k, v in sorted(keep.items(), key=lambda kv: repr(kv[0]))]}
    import json
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=0, sort_keys=True) + "\n")


def load_results(path: Path) -> dict:
    import json
    if not path.is_file():
        raise CharError(f"results file not found: {path} (run python -m cidra.flow.charlib)")
    data = json.loads(path.read_text())
    data["res"] = {tuple(k): v for k, v in data["res"]}
    data.setdefault("edges", {})           # files from before the falling-edge cells: all rising
    return data


def results_path(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / "char" / f"{LIB_NAMES[corner]}.json"


def liberty_from_results(lib_dir: Path, corner: str, order: list | None = None) -> str:
    """The Liberty text rebuilt from lib/char/<library>.json (cells in `order`, default
    the registered cells that have results)."""
    from ..cells import CELLS
    d = load_results(results_path(lib_dir, corner))
    names = [n for n in (order or list(CELLS)) if n in d["cells"]]
    return lv.write_liberty(assemble(corner, names, d["res"], d["pins"], d["source"], d["edges"]))


def candidates() -> list:
    from ..cells import CELLS
    names = list(CELLS)
    names += [d for d in DYNAMIC if d not in CELLS and schematic.path(d).is_file()]
    return names


def extracted_duts(names: list, work: Path) -> dict:
    from ..cells import CELLS
    from .extract import extract_cell
    need = [n for n in names if n in CELLS and CELLS[n].kind == "logic"]    # cells with devices
    layouts = {n: CELLS[n].build() for n in set(need) | {"cidra_tap", "cidra_decap_4"} if n in CELLS}
    out = {}
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        jobs = {n: pool.submit(extract_cell, layouts[n], layouts, work / n) for n in need}
        for n, j in jobs.items():
            text, top, ports = j.result()
            out[n] = Dut(n, text, top, ports)
    return out

# ------------------------------------------------------------------ re-check of a table entry
RECHECK_TOL = 0.10        # a re-simulated entry and its table value agree within 10 %


def agrees(table: float, sim: float, tol: float = RECHECK_TOL) -> bool:
    """The gate of the re-check: the table value and the re-simulated value differ by at
    most `tol` of the smaller of the two (a factor 1 + tol either way), so a table 11 %
    above or below the simulation fails whichever side it errs on."""
    if table == sim:
        return True
    if (table > 0) != (sim > 0) or not (math.isfinite(table) and math.isfinite(sim)):
        return False
    return abs(table - sim) <= tol * min(abs(table), abs(sim))


def _delay_arc(c, kind: str | None):
    """(pin, timing group, kind, table) of the first delay table of a cell: of `kind`
    (cell_rise / cell_fall) if given, else its first arc's cell_rise (cell_fall if the
    arc has none)."""
    for pin in c.find("pin"):
        for tm in pin.find("timing"):
            for k in ([kind] if kind else ["cell_rise", "cell_fall"]):
                tabs = tm.find(k)
                if tabs:
                    return pin, tm, k, tabs[0]
    return None


def recheck(lib_text: str, cell: str, corner: str, dut: Dut | None = None, kind: str | None = None,
            cache: dict | None = None) -> tuple:
    """Re-simulate one entry of `cell` in a Liberty text: the mid-grid point of its first
    delay table if it has one (of `kind`, cell_rise or cell_fall, if given), else an
    input pin capacitance, else the leakage.  Returns (label, table value, simulated
    value); judge them with agrees().  cache: a dict kept by the caller; an arc already
    simulated there (same netlist, corner, pin, arc and grid point) is not simulated
    again (one mux transient gives both the rise and the fall of its CLK->Z arc)."""
    lib = lv.parse(lib_text)
    c = lib.one("cell", cell)
    g = grids(corner)
    dut = dut or Dut(cell)
    if kind not in (None, "cell_rise", "cell_fall"):
        raise CharError(f"recheck: kind must be cell_rise or cell_fall, not {kind!r}")
    found = _delay_arc(c, kind)
    if found is None and kind:
        raise CharError(f"recheck: {cell} has no {kind} table")
    if found:
        pin, tm, kind, tab = found
        i1, i2 = lv.floats(tab.attrs["index_1"]), lv.floats(tab.attrs["index_2"])
        i, j = len(i1) // 2, len(i2) // 2
        table = lv.table_values(tab)[i][j]
        ttype = tm.attrs.get("timing_type")
        o = pin.args[0]
        label = f"{cell} {o} {ttype} {kind} [{i}][{j}]"
        key = (cell, corner, hash((dut.text(), dut.subckt, tuple(dut.port_list()))), o, ttype,
               tm.attrs.get("related_pin"), i1[i], i2[j])
        cache = {} if cache is None else cache
        evaluating = ttype == f"{ed.word(dut.eval_edge())}_edge"     # else the phase's end
        if cell_kind(cell) == "mux":
            if key not in cache:
                cache[key] = Mux(dut, corner, g).arc(i1[i], i2[j])
            r = cache[key]
            k = "prech" if not evaluating else ("rise" if kind == "cell_rise" else "fall")
            return label, table, r[k][0]
        if key not in cache:
            cache[key] = Cpg(dut, corner, g).arc(i1[i], i2[j], o)[o]
        r = cache[key]
        edge = "rclk" if evaluating else "fclk"
        if ttype == "combinational":      # CLKd: the output's rise comes from the bench rise
            edge = "rclk" if kind == "cell_rise" else "fclk"
        return label, table, r[edge][0]
    for pin in c.find("pin"):
        if pin.attrs.get("direction") == "input" and "rise_capacitance" in pin.attrs:
            if cell_kind(cell) == "row":
                caps = row_cell(cell, dut, corner, g)["caps"]
            else:
                caps = pin_caps(dut, corner, g, order=[pin.args[0]])
            return f"{cell} {pin.args[0]} rise_capacitance", float(pin.attrs["rise_capacitance"]), \
                caps[pin.args[0]][0]
    r = row_cell(cell, dut, corner, g)
    sim = sum(v for _, v in r["leakage"]) / len(r["leakage"])
    return f"{cell} cell_leakage_power", float(c.attrs["cell_leakage_power"]), sim

# ------------------------------------------------------------------ CLI


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="all", choices=list(CORNERS) + ["all", "extra"],
                    help="all: the sign-off corners typ and slow; extra: the kit's other four")
    ap.add_argument("--cells", default=None, help="regex on cell names (default: every registered cell)")
    ap.add_argument("--schematic", action="store_true",
                    help="characterise the hand schematics instead of the Magic-extracted layouts")
    ap.add_argument("--from-results", action="store_true",
                    help="no simulation: rebuild the Liberty from <out>/char/*.json")
    ap.add_argument("--out", default=str(ROOT / "lib"))
    ap.add_argument("--jobs", type=int, default=cores())
    ap.add_argument("--report", default=None, help="write the wall times and simulation rates here")
    ap.add_argument("--cache", default=None, help="development only: reuse results kept in this folder")
    a = ap.parse_args(argv)
    from ..cells import CELLS
    corners = {"all": SIGNOFF_CORNERS, "extra": EXTRA_CORNERS}.get(a.corner, [a.corner])
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    if a.from_results:
        for corner in corners:
            path = out / f"{LIB_NAMES[corner]}.lib"
            path.write_text(liberty_from_results(out, corner))
            print(f"[charlib] rebuilt {path} from {results_path(out, corner)}", file=sys.stderr)
        return
    names = [n for n in candidates() if re.search(a.cells, n)] if a.cells else list(CELLS)
    if not names:
        raise SystemExit(f"no cells match {a.cells!r}; cells: {', '.join(candidates())}")
    unreg = [n for n in names if n not in CELLS]
    if unreg:
        print(f"[charlib] not registered in CELLS (no layout, no area): {unreg}", file=sys.stderr)
    duts, source = {}, "hand schematics (pre-layout)"
    t0 = time.time()
    if not a.schematic:
        with tempfile.TemporaryDirectory(prefix="charlib_pex_") as tmp:    # the netlist texts are kept
            duts = extracted_duts(names, Path(tmp))
        source = "Magic-extracted netlists (C parasitics, cell in its tap row)"
    rows = [f"extraction of {len(duts)} cells: {time.time() - t0:.1f} s"] if duts else []
    for corner in corners:
        PROGRESS.reset(corner)
        PROGRESS.start()
        t0 = time.time()
        res = measure(corner, names, duts, a.jobs, Path(a.cache) if a.cache else None)
        PROGRESS.stop()
        dt = time.time() - t0
        pins = {n: (duts.get(n) or Dut(n)).pins() for n in names}
        edges = {n: (duts.get(n) or Dut(n)).eval_edge() for n in names}
        save_results(results_path(out, corner), names, res, pins, source, edges)
        path = out / f"{LIB_NAMES[corner]}.lib"
        path.write_text(liberty_from_results(out, corner))
        line = (f"{corner}: {len(names)} cells, {PROGRESS.sims} simulations in {dt:.1f} s wall "
                f"({PROGRESS.sims / dt:.1f} sims/s, {a.jobs} workers)")
        rows.append(line)
        print(f"[charlib] wrote {path}: {line}", file=sys.stderr)
    if a.report:
        Path(a.report).write_text(
            "# Characterisation benchmark\n\n"
            f"`python -m cidra.flow.charlib` on {cores()} cores ({a.jobs} ngspice workers), "
            f"{source}{'' if not a.cache else ', with a results cache (not a clean run)'}:\n\n"
            + "".join(f"- {r}\n" for r in rows) + "\n" + mux_summary(out, corners))


def mux_summary(lib_dir: Path, corners: list) -> str:
    """Key numbers of each mux from the written Liberty files (Markdown)."""
    libs = {c: lv.parse((Path(lib_dir) / f"{LIB_NAMES[c]}.lib").read_text()) for c in corners}
    i, j = 1, 1                     # CLK slew 0.0966 ns, load 0.0234 pF
    out = ["## The muxes", "",
           "CLK->Z from the evaluating CLK edge (column edge) at CLK slew index 1 (0.0966 ns) and "
           "load index 1 (0.0234 pF); setup of D0 and S0 to that edge (worst of rise and fall) at "
           "the fastest edges; energy per cycle = mean of the rise and fall internal energy at "
           "that point + the CLK pin's energy of a cycle (held-0 cycle for the SSPD), load charge "
           "excluded. A footless mux's fall is its precharge (from CLK falling).", "",
           "| cell | corner | edge | CLK->Z rise ps | CLK->Z fall ps | setup D0 / S0 ps | energy fJ/cycle |",
           "|---|---|---|---|---|---|---|"]
    for c, lib in libs.items():
        for cell in lib.find("cell"):
            if "mux" not in cell.args[0]:
                continue
            z, clk = cell.one("pin", "Z"), cell.one("pin", "CLK")
            val = lambda g: lv.table_values(g)[i][j]
            ev = lv.eval_word(cell)
            rise = val(lv.eval_arc(cell).find("cell_rise")[0])
            fall = [val(t.find("cell_fall")[0]) for t in z.find("timing") if t.find("cell_fall")][0]
            pw = z.one("internal_power")
            e = (val(pw.find("rise_power")[0]) + val(pw.find("fall_power")[0])) / 2
            cp = [p for p in clk.find("internal_power") if p.attrs.get("when", "!Z") == "!Z"][0]
            e += sum(lv.table_values(cp.find(k)[0])[0][i] for k in ("rise_power", "fall_power"))
            setup = []
            for pin in ("D0", "S0"):
                t = [t for t in cell.one("pin", pin).find("timing") if t.attrs["timing_type"] == f"setup_{ev}"][0]
                setup.append(max(lv.table_values(g)[0][0] for g in t.groups))
            word = {"rising": "rise", "falling": "fall"}[ev]
            out.append(f"| {cell.args[0]} | {c} | {word} | {1e3 * rise:.0f} | {1e3 * fall:.0f} | "
                       f"{1e3 * setup[0]:.0f} / {1e3 * setup[1]:.0f} | {1e3 * e:.1f} |")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    main()
