"""What the sizing loop measures on an extracted mux: unity noise gain, CLK->Z delays
and energy, and rail droop.  Every bench runs ngspice on a Magic extraction.

Unity noise gain (UNG), defined before use:
  * state: every D at 1 (so every leg is one transistor from conducting), the previous
    cycle evaluated with every S at 0, so the gate holds DYN (SSPD: DYN1) high and Z = 0
    through the evaluate phase; the SSPD's pull-up pulse is off in that state and only
    its keeper M2 fights the noise;
  * noise: the same trapezoid on every S input at once (coupled word-line noise, the
    worst case of a wide mux): height Vn, 50 ps 0-100 % edges, 700 ps flat top,
    starting 150 ps after CLK's second rising edge (50 %): it covers most of the 1 ns
    evaluate phase, so the keeper has to hold for that long (a 200 ps pulse tested
    mostly the dynamic node's capacitance: UNG moved by 4 % over keeper ratios 1-15 %);
  * observed node: Z; output noise = the peak of Z from the noise start to CLK falling;
  * corner typ (1.20 V, 25 C), load LOAD_PF on Z, CLK period 2 ns;
  * UNG = the Vn at which the output noise equals the input noise (gain of one),
    found by bisection to UNG_RES (above it the gate flips and Z rises to VDD).
CLK->Z delay and energy: cidra.flow.charlib's arc bench (the Liberty's) at CLK slew
SLEW_NS and load LOAD_PF; energy per cycle = mean internal supply energy of a cycle
with alternating data (Pout(1) = 0.5, alpha = 1): (rise_power + fall_power) / 2 + the
CLK pin's energy of one cycle, load charge excluded.
Droop: see droop().
Every CLK here is the bench clock, high = evaluate ("rising edge" = the evaluating edge):
a falling-edge cell gets it inverted on its CLK pin (cidra.flow.edge), by charlib's Bench
and by dynsim.clock.
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

import numpy as np

from ..flow import charlib
from ..flow.charlib import Bench, Dut, Mux, Wave
from ..flow.dynsim import EDGE, _pwl, clock
from ..flow.spice import header, instance, run

CORNER = "typ"
SLEW_NS = 0.0966          # kit grid index 1
LOAD_PF = 0.0234          # kit grid index 1: about 8 sg13g2_inv_1 inputs (2 FO4)
UNG_RES = 0.002           # V
NOISE_EDGE, NOISE_TOP, NOISE_AT = 50e-12, 700e-12, 150e-12
PERIOD = 2e-9


class SizingError(RuntimeError):
    pass


def _inputs(dut: Dut) -> int:
    return len([p for p in dut.pins() if re.fullmatch(r"S\d+", p)])


def output_noise(bench: Bench, dut: Dut, vn: float, vdd: float) -> float:
    """Peak of Z (V) with noise of height vn on every S (see the module doc)."""
    n = _inputs(dut)
    edge = NOISE_EDGE * (charlib.HI - charlib.LO)       # Wave takes 20-80 % slews
    r1, r2 = PERIOD / 4, PERIOD / 4 + PERIOD
    clk = Wave(0.0).edge(r1, vdd, 30e-12).edge(r1 + PERIOD / 2, 0, 30e-12) \
                   .edge(r2, vdd, 30e-12).edge(r2 + PERIOD / 2, 0, 30e-12)
    t0 = r2 + NOISE_AT
    noise = Wave(0.0).edge(t0 + NOISE_EDGE / 2, vn, edge).edge(t0 + 1.5 * NOISE_EDGE + NOISE_TOP, 0.0, edge)
    waves = {"CLK": clk, **{f"S{i}": noise for i in range(n)}}
    static = {f"D{i}": 1 for i in range(n)}
    w = bench.run(waves, static, {"Z": LOAD_PF}, r2 + PERIOD / 2, 5e-12, ["z"])
    t, z = w["time"], w["z"]
    before = z[(t > r2 - 0.1e-9) & (t < r2)]
    if before.size and before.max() > 0.1 * vdd:
        raise SizingError(f"{dut.cell}: Z is not 0 before the noise (the hold state failed)")
    return float(z[(t >= t0) & (t <= r2 + PERIOD / 2)].max())


def ung(dut: Dut, corner: str = CORNER) -> float:
    """Unity noise gain (V) of an extracted mux, by bisection on the noise height."""
    vdd = charlib.CORNERS[corner][1]
    lo, hi = 0.0, vdd
    with Bench(dut, corner) as b:
        if output_noise(b, dut, hi, vdd) < vdd / 2:
            raise SizingError(f"{dut.cell}: Z does not flip even with Vn = VDD on every S")
        while hi - lo > UNG_RES:
            mid = (lo + hi) / 2
            if output_noise(b, dut, mid, vdd) > mid:
                hi = mid
            else:
                lo = mid
    return round((lo + hi) / 2, 4)


def delays(dut: Dut, corner: str = CORNER) -> dict:
    """{'rise', 'fall' (ns; footless: the precharge fall), 'energy' (pJ per cycle)}."""
    arc = Mux(dut, corner, charlib.grids(corner)).arc(SLEW_NS, LOAD_PF)
    fall = arc["fall"] if "fall" in arc else arc["prech"]
    e = (arc["rise_power"] + arc["fall_power"]) / 2 + arc["clk_rise_power"] + arc["clk_fall_power"]
    return {"rise": arc["rise"][0], "fall": fall[0], "energy": e}


# ------------------------------------------------------------------ droop
# Supply model (stated): a read word is WORD muxes side by side on one row, evaluating
# together, fed from the ideal supply through one Metal1 follow-pin rail segment of
# R_RAIL in VDD and R_RAIL in VSS.  R_RAIL = 10 ohm is the order of the platform PDN's
# rail (0.44 um wide, TopMetal1 straps every 75.6 um: 37.8 um to the nearest, two sides
# in parallel, ~43 squares at ~0.2 ohm/sq, rounded up).  One mux and its decaps are
# simulated behind WORD x R_RAIL (its share of the shared drop); other cells' decap and
# load are ignored.  Droop = VDD - min(VDD_cell - VSS_cell) while every leg of the mux
# discharges at once (all S and D at 1) and the next cycle restores the dynamic node.
WORD = 8
R_RAIL = 10.0
DROOP_LIMIT = 0.05        # of VDD


def droop_ok(v: float, vdd: float) -> bool:
    """The droop gate: a rail collapse of v volts is accepted up to DROOP_LIMIT of VDD."""
    return v <= DROOP_LIMIT * vdd


def droop(dut: Dut, decaps: list, corner: str = CORNER) -> float:
    """Worst rail collapse (V) of a mux with `decaps` [(Dut, count)] beside it."""
    head, vdd = header(corner)
    n = _inputs(dut)
    text = dut.text() + "".join(d.text() for d, _ in decaps)
    if re.search(r"\bd(p)?antenna\b", text, re.I):
        raise SizingError("droop bench: no diodes expected")
    r1, r2, r3 = PERIOD / 4, PERIOD / 4 + PERIOD, PERIOD / 4 + 2 * PERIOD
    e = EDGE
    clk = clock([r1, r2, r3], PERIOD, vdd, dut.eval_edge())
    sspd = "sspd" in dut.cell
    if sspd:      # selects high for the second cycle (changed while CLK is low)
        s = [(0, 0), (r2 - PERIOD / 4, 0), (r2 - PERIOD / 4 + e, vdd), (r3 - PERIOD / 4, vdd),
             (r3 - PERIOD / 4 + e, 0)]
    else:         # clocked word lines: high during the second evaluate only
        s = [(0, 0), (r2 + e, 0), (r2 + 2 * e, vdd), (r2 + PERIOD / 2 - e, vdd), (r2 + PERIOD / 2, 0)]
    nets = {p: p.lower() for p in dut.pins()}
    nets.update({"VDD": "vddc", "VSS": "vssc"})
    lines = [f"* droop {dut.cell}", head, text, f"VSUP vdd 0 DC {vdd}", f"RVDD vdd vddc {WORD * R_RAIL}",
             f"RVSS vssc 0 {WORD * R_RAIL}", f"VCLK clk 0 {_pwl(clk)}", f"VS s 0 {_pwl(s)}",
             instance(dut.subckt or dut.cell, {**nets, **{f"S{i}": "s" for i in range(n)},
                                                **{f"D{i}": "vddc" for i in range(n)}},
                      "XDUT", ports=dut.port_list()).strip(), f"CL z 0 {LOAD_PF}p"]
    k = 0
    for d, count in decaps:
        for _ in range(count):
            lines.append(instance(d.subckt or d.cell, {"VDD": "vddc", "VSS": "vssc"}, f"XDEC{k}",
                                  ports=d.port_list()).strip())
            k += 1
    lines += [f".tran 2p {r3 + PERIOD / 2:.5e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata waves.txt v(vddc) v(vssc)", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as tmp:
        run("\n".join(lines) + "\n", Path(tmp))
        data = np.loadtxt(Path(tmp) / "waves.txt", skiprows=1)
    t, rail = data[:, 0], data[:, 1] - data[:, 2]
    return float(vdd - rail[t > r2 - PERIOD / 4].min())


# ------------------------------------------------------------------ held-one contention
# An SSPD mux that read a 1 pulses M1 again at the next evaluating edge (DYN1 was low),
# and if the selected D is still 1 the pull-up fights the leg stack and M4 for the whole
# evaluate phase (the falling-edge CPG: for its self-timed pulse): the stack must win with margin, or DYN1 toggles without Z changing (the
# static-switching property lost) and Z glitches.  Bench: select 0, D0 = 1 for
# HELD_CYCLES cycles after a 0 (cidra.flow.dynsim's cycle bench, 2 sg13g2_inv_1 loads);
# the result is the highest DYN1 in the repeated cycles over VDD.  M1 is acceptable
# while it stays at most DYN1_HELD_MAX at the typical and the slow corner.
HELD_CYCLES = 3
DYN1_HELD_MAX = 0.4


def held_dyn1(dut: Dut, corner: str) -> float:
    from ..flow.dynsim import Bench as CycleBench, simulate
    n = _inputs(dut)
    cycles = [(0, 0)] + [(0, 1)] * HELD_CYCLES
    b = CycleBench(dut.cell, n, cycles, corner=corner, netlist=dut.text(), subckt=dut.subckt,
                   ports=dut.port_list(), probes=("z", "clk", "xdut.dyn1"), edge=dut.edge)
    w = simulate(b)
    return float(w.v["xdut.dyn1"][w.t >= w.rises[2]].max() / w.vdd)     # from the first repeated 1
