"""The acceptance study (../shared/MISSION.md, Acceptance): power against Pout(1) at
2 and 3 FO4, SSPD against footless at equal UNG and against the kit's mux tree, and
the dynamic nodes' toggle counts.  Every number comes from ngspice on a Magic
extraction (CIDRA) or on the kit's own SPICE netlist (the tree).

    python -m cidra.study.acceptance [--corner typ,slow] [--out reports/acceptance]

Definitions (repeated in the report):
  * a run is N_CYCLES clock cycles at PERIOD after one warm-up cycle; the read selects
    row 0 throughout (SSPD: S0 static high; footless: S0 a clocked word line, high
    during every evaluate; tree: the selects static), other rows' S and D at 0, and
    D0 carries the output sequence, changing in the phase before the evaluating edge
    (CLK low; CLK high for a falling-edge cell, whose CLK pin gets the bench clock
    inverted: cidra.flow.dynsim.clock);
  * the output sequence has exactly N_CYCLES * Pout(1) ones and N_CYCLES * alpha
    output changes counted cyclically, alpha = 2 min(Pout(1), 1 - Pout(1)): for
    Pout(1) <= 0.5 the ones are isolated (each 1 between two 0s), above 0.5 the zeros
    are; the warm-up cycle repeats the last value, so the measured run has the cyclic
    count of changes;
  * 1 FO4 = four sg13g2_inv_1 inputs (the kit's SPICE subcircuit); 2 FO4 and 3 FO4 are
    8 and 12 real inverter instances on Z, powered from their own supply;
  * energy per cycle = (energy from the cell's VDD + energy delivered by the CLK
    source into the CLK pin) / N_CYCLES: the pulse generator is inside the SSPD cell
    and counted; the load inverters' own supply, the D/S sources (input drivers, for
    the footless word line too) and the load's charging through the cell from VDD
    (counted: it flows from the cell's VDD) are as stated; average power = energy per
    cycle / PERIOD.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import cores
from ..flow.charlib import CORNERS, Dut, _trapz
from ..flow.dynsim import EDGE, Bench, _pwl, clock, simulate
from ..flow.spice import header, instance, run
from ..schematic import SIZING
from ..views.area import tree_levels
from . import hold

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 2e-9                         # 500 MHz
N_CYCLES = 20
POUT = [round(0.1 * k, 1) for k in range(1, 10)]
FO4 = {"2FO4": 8, "3FO4": 12}
WIDTHS = (8, 16, 32)
PAIR = "2 x SSPD16 + mux2"            # the 32:1 alternative to the split bitline
FIRST = "SSPD, first circuit"         # the 16:1 on the first pulse generator (rising edge)
DELAY_SLEW, DELAY_LOAD = 0.0966, 0.0234   # ns, pF: the delay grid's index 1 (2 FO4)
TOGGLE_DATA = 0x65CAB38D              # the data word of the toggle test (n:1 reads its low n bits)


# ------------------------------------------------------------------ sequences


def alpha(p: float) -> float:
    return round(2 * min(p, 1 - p), 6)


def sequence(p: float, n: int = N_CYCLES) -> list:
    """Output bits with exactly n*p ones and n*alpha(p) cyclic changes."""
    k = round(n * min(p, 1 - p))
    minority = {int(i * n / k) for i in range(k)} if k else set()   # spaced >= 2 apart
    bits = [1 if i in minority else 0 for i in range(n)]
    if p > 0.5:
        bits = [1 - b for b in bits]
    ones = sum(bits)
    changes = sum(bits[i] != bits[i - 1] for i in range(n))
    assert ones == round(n * p) and changes == round(n * alpha(p)), (p, bits)
    return bits


# ------------------------------------------------------------------ devices


def tree_netlist(n: int) -> tuple:
    """(subckt text, name, ports) of the kit's n:1 tree (cidra.views.area.tree_levels):
    binary selects A0.. from the first level on (a mux4 takes two, a mux2 one)."""
    name = f"kit_tree{n}"
    lines, ins, a = [], [f"D{i}" for i in range(n)], 0
    for lev, (cell, count) in enumerate(tree_levels(n)):
        k = len(ins) // count
        sel = [f"A{a + j}" for j in range(k // 2)]
        a += len(sel)
        outs = ["Z"] if count == 1 else [f"Y{lev}_{j}" for j in range(count)]
        for j, y in enumerate(outs):
            lines.append(f"X{lev}_{j} {y} {' '.join(ins[k * j:k * j + k])} {' '.join(sel)} VDD VSS {cell}")
        ins = outs
    head = f".subckt {name} {' '.join(f'D{i}' for i in range(n))} {' '.join(f'A{i}' for i in range(a))} Z VDD VSS"
    lines = [head] + lines + [f".ends {name}"]
    return "\n".join(lines) + "\n", name, head.split()[2:]


def pair_netlist(half: Dut) -> Dut:
    """The 32:1 mux as two 16:1 SSPD muxes and a kit sg13g2_mux2_1 on their outputs
    (select static at half A: reading rows 0-15), as one subcircuit with the 32:1 pins."""
    n = 2 * len([p for p in half.pins() if re.fullmatch(r"S\d+", p)])
    ports = ["CLK"] + [f"S{i}" for i in range(n)] + [f"D{i}" for i in range(n)] + ["Z", "VDD", "VSS"]
    lines = [half.text(), f".subckt sspd_pair{n} {' '.join(ports)}"]
    for h, z in enumerate(("za", "zb")):
        nets = {"CLK": "CLK", "Z": z, "VDD": "VDD", "VSS": "VSS"}
        nets.update({f"{p}{i}": f"{p}{i + h * n // 2}" for p in "SD" for i in range(n // 2)})
        lines.append(instance(half.subckt or half.cell, nets, f"XH{h}", ports=half.port_list()).strip())
    lines += ["XMUX2 Z za zb VSS VDD VSS sg13g2_mux2_1", f".ends sspd_pair{n}"]
    return Dut(f"{half.cell}_pair", "\n".join(lines) + "\n", f"sspd_pair{n}", ports, edge=half.eval_edge())


def devices(n: int, table: dict, work: Path) -> dict:
    """label -> Dut (or tree tuple) of the devices compared at width n."""
    from ..sizing.loop import extracted
    sspd, foot = f"cidra_sspd_mux{n}_x1", f"cidra_dmux{n}"
    out = {"SSPD": extracted(sspd, table["cells"][sspd], work / sspd)[0]}
    eq = table.get("equal_ung", {}).get(foot)
    if eq is None:
        raise RuntimeError(f"{foot} has no equal-UNG sizing in {SIZING}: run make size")
    out["footless (equal UNG)"] = extracted(foot, eq["sizes"], work / f"{foot}_eq")[0]
    out["kit tree"] = tree_netlist(n)
    if n == 16:
        out[FIRST] = first_circuit(table, work / "first_circuit")
    if n == 32:
        half = "cidra_sspd_mux16_x1"
        out[PAIR] = pair_netlist(extracted(half, table["cells"][half], work / f"{half}_pair")[0])
    return out


def first_circuit(table: dict, work: Path) -> Dut:
    """The 16:1 SSPD as first built, the reference of the new circuit: the first pulse
    generator (cidra_cpg_phase: pulse for the whole CLK-high phase, evaluating on CLK
    rising) and head, drawn with the sizes the loop gave it then (lib/sizing.json,
    first_circuit), extracted like the library cells."""
    from ..cells import CELLS
    from ..cells.sspd import sspd_mux
    from ..flow.extract import extract_cell
    name = "cidra_sspd_mux16_x1"
    sizes = table.get("first_circuit", {}).get(name, {}).get("sizes")
    if sizes is None:
        raise RuntimeError(f"{SIZING}: no first_circuit sizes of {name}")
    lay = sspd_mux(16, 1, sizes=sizes, first=True)
    helpers = {c: CELLS[c].build() for c in ("cidra_tap", "cidra_decap_4")}
    text, top, ports = extract_cell(lay, helpers, work)
    return Dut(name, text, top, ports, edge="rise")


def clk_to_z(dev, n: int, corner: str) -> dict:
    """{'rise', 'fall'} (ns) at CLK slew DELAY_SLEW and DELAY_LOAD: CLK->Z of a CIDRA mux from
    its evaluating edge (charlib's arc bench; a footless mux's fall is its precharge),
    the kit tree's select->Z from the kit Liberty (cidra.views.datasheet.kit_tree_delay)."""
    from ..flow import charlib
    from ..views.datasheet import kit_tree_delay
    if isinstance(dev, tuple):
        return {k: kit_tree_delay(corner, n, f"cell_{k}", DELAY_SLEW, DELAY_LOAD) for k in ("rise", "fall")}
    arc = charlib.Mux(dev, corner, charlib.grids(corner)).arc(DELAY_SLEW, DELAY_LOAD)
    return {"rise": arc["rise"][0], "fall": (arc["fall"] if "fall" in arc else arc["prech"])[0]}


# ------------------------------------------------------------------ energy bench


def energy_run(dev, n: int, bits: list, loads: int, corner: str) -> float:
    """Energy per cycle (J) of one device on one output sequence (see the module doc)."""
    head, vdd = header(corner)
    T, nc = PERIOD, len(bits) + 1
    seq = [bits[-1]] + list(bits)                       # warm-up cycle first
    rises = [T / 2 + k * T for k in range(nc)]
    change = [r - T / 2 + T / 8 for r in rises]
    pts, prev = [(0.0, seq[0] * vdd)], seq[0]
    for b, t in zip(seq[1:], change[1:]):
        if b != prev:
            pts += [(t, prev * vdd), (t + EDGE, b * vdd)]
            prev = b
    lines = [f"* energy {n}", head, f"VDD vdd 0 DC {vdd}", f"VDDL vddl 0 DC {vdd}", f"VD0 d0 0 {_pwl(pts)}"]
    if isinstance(dev, tuple):                           # the kit tree: static selects
        text, name, ports = dev
        nets = {f"D{i}": ("d0" if i == 0 else "0") for i in range(n)}
        nets.update({p: "0" for p in ports if re.fullmatch(r"A\d", p)})
        nets.update({"Z": "z", "VDD": "vdd", "VSS": "0"})
        lines += [text, instance(name, nets, "XDUT", ports=ports).strip()]
        clk_probe = []
    else:
        clk = clock(rises, T, vdd, dev.eval_edge())
        nets = {p: "0" for p in dev.pins()}
        nets.update({"CLK": "clk", "D0": "d0", "Z": "z", "VDD": "vdd", "VSS": "0"})
        if "sspd" in dev.cell:
            nets["S0"] = "vdd"
        else:
            wl = [(0.0, 0.0)]
            for r in rises:
                wl += [(r + EDGE, 0.0), (r + 2 * EDGE, vdd), (r + T / 2 - EDGE, vdd), (r + T / 2, 0.0)]
            lines.append(f"VS0 s0 0 {_pwl(wl)}")
            nets["S0"] = "s0"
        lines += [dev.text(), f"VCLK clk 0 {_pwl(clk)}",
                  instance(dev.subckt or dev.cell, nets, "XDUT", ports=dev.port_list()).strip()]
        clk_probe = ["v(clk)", "i(VCLK)"]
    lines += [".include sg13g2_stdcell.spice"]
    lines += [f"XLOAD{k} zl{k} z vddl 0 sg13g2_inv_1" for k in range(loads)]
    lines += [f".tran 5p {nc * T + T / 2:.4e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata waves.txt i(VDD) {' '.join(clk_probe)}", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as tmp:
        run("\n".join(lines) + "\n", Path(tmp))
        names = (Path(tmp) / "waves.txt").read_text().split("\n", 1)[0].split()
        data = np.loadtxt(Path(tmp) / "waves.txt", skiprows=1)
    col = {nm.lower(): data[:, k] for k, nm in enumerate(names)}
    t = col["time"]
    sel = (t >= change[1] - T / 8) & (t <= change[1] - T / 8 + len(bits) * T)   # the N measured cycles
    tt = t[sel]
    e = -_trapz(col["i(vdd)"][sel], tt) * vdd
    if clk_probe:
        e += -_trapz(col["v(clk)"][sel] * col["i(vclk)"][sel], tt)
    return float(e / len(bits))


# ------------------------------------------------------------------ toggle counts


def crossings(t, v, level: float, start: float, falling_only: bool = False) -> int:
    """Crossings of `level` by a sampled waveform from time `start` on: changes between
    strictly above the level and not above it (only those going down if falling_only)."""
    hi = np.asarray(v)[np.asarray(t) >= start] > level
    edges = hi[1:] != hi[:-1]
    return int(np.count_nonzero(edges & hi[:-1] if falling_only else edges))


def expected_toggles(t: dict) -> dict:
    """What each toggle count of toggle_counts() must be, worked out by hand from the data
    word: SSPD: Z and DYN1 cross VDD/2 once per output change and the pull-up pulses once
    per vector after a 1; footless: DYN crosses twice per 1 read (discharge, precharge)."""
    if t["kind"] == "sspd":
        return {"z_crossings": t["z_changes"], "node_crossings": t["z_changes"],
                "pulses": t["after_a_one"]}
    if t["kind"] == "footless":
        return {"node_crossings": 2 * t["ones"]}
    raise ValueError(f"toggle counts of an unknown kind {t.get('kind')!r}")


def toggle_mismatches(t: dict) -> dict:
    """The gate: count name -> (counted, expected) for every count that is not exactly as
    expected (one more or one fewer fails); empty when all match."""
    return {k: (t[k], want) for k, want in expected_toggles(t).items() if t[k] != want}


def toggle_counts(dut: Dut, corner: str = "typ", data: int = TOGGLE_DATA) -> dict:
    """Every one-hot select once (row k in cycle k) with a fixed data word, after one
    warm-up cycle reading a 0, counted from the first vector on: Z changes (from the
    data word) and Z's crossings of VDD/2; the dynamic node's crossings (DYN1 of an
    SSPD mux, DYN of a footless one); for an SSPD mux also its pull-up pulses (PUb
    falling below VDD/2) against the cycles that follow a 1 (the CPG fires only when
    DYN1 was low at the edge).  Judge them with toggle_mismatches()."""
    n = len([p for p in dut.pins() if re.fullmatch(r"S\d+", p)])
    data &= (1 << n) - 1
    sspd = "sspd" in dut.cell
    probes = ("z", "clk", "xdut.dyn1", "xdut.pub") if sspd else ("z", "clk", "xdut.dyn")
    cycles = [(0, 0)] + [(k, data) for k in range(n)]
    b = Bench(dut.cell, n, cycles, corner=corner, netlist=dut.text(), subckt=dut.subckt,
              ports=dut.port_list(), probes=probes, edge=dut.edge)
    w = simulate(b)
    start = w.rises[1] - w.period / 2                  # the low phase before the first vector
    zs = [0] + [(data >> k) & 1 for k in range(n)]
    mid = w.vdd / 2
    out = {"kind": "sspd" if sspd else "footless",
           "z_changes": sum(a != b for a, b in zip(zs, zs[1:])),
           "z_crossings": crossings(w.t, w.v["z"], mid, start),
           "node_crossings": crossings(w.t, w.v[probes[2]], mid, start), "ones": bin(data).count("1"),
           "node": probes[2][5:].upper()}
    if sspd:
        out["pulses"] = crossings(w.t, w.v["xdut.pub"], mid, start, falling_only=True)
        out["after_a_one"] = sum(zs[:-1])              # vectors whose previous read was a 1
    return out


# ------------------------------------------------------------------ report


def study(corners: list, jobs: int) -> dict:
    table = json.loads(SIZING.read_text())
    from ..sizing.loop import extracted
    with tempfile.TemporaryDirectory(prefix="acceptance_") as work:     # the netlist texts are kept
        devs = {n: devices(n, table, Path(work)) for n in WIDTHS}
        x2 = "cidra_sspd_mux16_x2"
        hold_duts = {"cidra_sspd_mux16_x1": devs[16]["SSPD"],
                     x2: extracted(x2, table["cells"][x2], Path(work) / x2)[0]}
    tasks = [(c, n, label, load, p) for c in corners for n in WIDTHS for label in devs[n]
             for load in FO4 for p in POUT]
    out, t0 = {}, time.time()

    def one(task):
        c, n, label, load, p = task
        return task, energy_run(devs[n][label], n, sequence(p), FO4[load], c)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for k, (task, e) in enumerate(pool.map(one, tasks), 1):
            out[task] = e
            if k % 20 == 0 or k == len(tasks):
                print(f"[acceptance] {k}/{len(tasks)} runs, {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    delays = {(c, label): clk_to_z(devs[16][label], 16, c) for c in corners for label in devs[16]}
    holds = {(name, c): hold.worst(dut, c, jobs) for name, dut in hold_duts.items() for c in corners}
    print(f"[acceptance] CLK->Z and holds of the 16:1 muxes, {time.time() - t0:.0f} s", file=sys.stderr)
    toggles = {}
    for n in WIDTHS:
        for label in ("SSPD", "footless (equal UNG)"):
            toggles[(n, label)] = toggle_counts(devs[n][label])
    return {"energy": out, "toggles": toggles, "table": table, "delays": delays, "holds": holds,
            "seconds": time.time() - t0}


def labels(res: dict, n: int) -> list:
    """The devices compared at width n, in the order they were run."""
    return list(dict.fromkeys(k[2] for k in res["energy"] if k[1] == n))


def plot(res: dict, corner: str, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    styles = {"SSPD": "-o", "footless (equal UNG)": "--s", "kit tree": ":^", PAIR: "-.v", FIRST: "-.x"}
    colors = {8: "tab:blue", 16: "tab:red", 32: "tab:green"}
    for ax, load in zip(axs, FO4):
        for n in WIDTHS:
            for label in labels(res, n):
                st = styles[label]
                ys = [res["energy"][(corner, n, label, load, p)] / PERIOD * 1e6 for p in POUT]
                ax.plot(POUT, ys, st, color=colors[n], ms=3, lw=1, label=f"{n}:1 {label}")
        ax.set_title(f"{load} load ({FO4[load]} x sg13g2_inv_1), {corner}", fontsize=9)
        ax.set_xlabel("Pout(1)  (alpha = 2 min(Pout, 1 - Pout))")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel(f"average power (uW) at {1e-6 / PERIOD:.0f} MHz")
    axs[1].legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)


def split_vs_pair(corner: str, slew: float = 0.0966, load: float = 0.0234) -> dict:
    """CLK->Z delays (ns) from the Liberty files: cidra_sspd_mux32_x1 at `load`, against
    cidra_sspd_mux16_x1 driving a kit sg13g2_mux2_1's A0, then that mux2's A0->X at `load`
    with the 16-input mux's output transition as its input slew.  Each mux's delay is
    from its own evaluating edge."""
    from ..flow.charlib import LIB_NAMES
    from ..views import liberty as lv
    from ..views.datasheet import interp, kit_cap, kit_cell, pin, read_lib, timings
    lib = read_lib(ROOT / "lib" / f"{LIB_NAMES[corner]}.lib")
    mux2 = pin(kit_cell(corner, "sg13g2_mux2_1"), "X")
    cin = kit_cap(corner, "sg13g2_mux2_1", "A0")
    out = {}
    for kind, tr in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        def clk_z(cell, c):
            t = lv.eval_arc(lib[cell])
            return interp(t.find(kind)[0], slew, c), interp(t.find(tr)[0], slew, c)
        d32, _ = clk_z("cidra_sspd_mux32_x1", load)
        d16, s16 = clk_z("cidra_sspd_mux16_x1", cin)
        d2 = max(interp(t.find(kind)[0], s16, load) for t in timings(mux2, "combinational", "A0"))
        out[kind[5:]] = {"split": d32, "pair": d16 + d2, "mux16": d16, "mux2": d2}
    return out


def areas16(table: dict) -> dict:
    """Area (um2) of each 16:1 device: the drawn layouts (the footless one at its equal-UNG
    sizes), the kit tree from the kit LEF."""
    from ..cells.sspd import sspd_mux
    from ..sizing.loop import layout
    from ..views.area import kit_area, tree
    area = lambda lay: lay.width * lay.height
    return {"SSPD": area(layout("cidra_sspd_mux16_x1", table["cells"]["cidra_sspd_mux16_x1"])),
            FIRST: area(sspd_mux(16, 1, sizes=table["first_circuit"]["cidra_sspd_mux16_x1"]["sizes"],
                                 first=True)),
            "footless (equal UNG)": area(layout("cidra_dmux16", table["equal_ung"]["cidra_dmux16"]["sizes"])),
            "kit tree": sum(kit_area(c) * k for c, k in tree(16).items())}


def sixteen_section(res: dict, corners: list) -> list:
    """The 16:1 side by side: the new SSPD, the first circuit, the footless mux at equal UNG
    and the kit tree (delays, energy at three Pout(1), area)."""
    e, labs = res["energy"], ["SSPD", FIRST, "footless (equal UNG)", "kit tree"]
    area = areas16(res["table"])
    L = ["", "## 16:1 side by side: the new circuit, the first one, the footless mux and the kit tree", "",
         f"CLK->Z at CLK slew {DELAY_SLEW} ns and {DELAY_LOAD} pF (2 FO4): the SSPD from its evaluating "
         "edge (the new circuit: CLK falling; the first: CLK rising), charlib's arc bench on the "
         "extraction; the footless mux's fall is its precharge (CLK falling); the kit tree's is "
         "select->Z, chained through the kit Liberty. Energy per cycle (fJ) from the tables above.", "",
         "| figure | " + " | ".join(labs) + " |", "|---|" + "---|" * len(labs)]
    for c in corners:
        L.append(f"| CLK->Z rise / fall ps, {c} | " + " | ".join(
            f"{1e3 * res['delays'][(c, l)]['rise']:.0f} / {1e3 * res['delays'][(c, l)]['fall']:.0f}" for l in labs) + " |")
    for c in corners:
        for load in FO4:
            L.append(f"| energy fJ, Pout(1) 0.1 / 0.5 / 0.9, {load}, {c} | " + " | ".join(
                " / ".join(f"{1e15 * e[(c, 16, l, load, p)]:.1f}" for p in (0.1, 0.5, 0.9)) for l in labs) + " |")
    tree_a = area["kit tree"]
    L.append("| area um2 (x the kit tree) | " + " | ".join(
        f"{area[l]:.1f} ({area[l] / tree_a:.2f})" for l in labs) + " |")
    return L


def write_report(res: dict, corners: list, out: Path) -> Path:
    e = res["energy"]
    L = ["# Acceptance study: power against Pout(1), and dynamic-node toggles", "",
         "Made by `make report` (`python -m cidra.study.acceptance`); every number from ngspice on "
         "a Magic extraction (CIDRA) or the kit's SPICE netlist (tree). Definitions: "
         "`cidra/study/acceptance.py`.", "",
         f"* clock {1e-6 / PERIOD:.0f} MHz, {N_CYCLES} measured cycles after a warm-up, row 0 read "
         "throughout, D0 carrying the output sequence (changing in the phase before the evaluating "
         "edge: CLK low, or CLK high for a mux that evaluates on CLK falling), other rows 0;",
         "* sequences: exactly 20 Pout(1) ones and 20 alpha cyclic output changes, alpha = 2 min(Pout(1), "
         "1 - Pout(1)) (isolated ones below 0.5, isolated zeros above);",
         "* 1 FO4 = 4 sg13g2_inv_1 inputs: 2 FO4 = 8 and 3 FO4 = 12 kit inverter instances on Z, on their "
         "own supply (their energy is excluded);",
         "* counted: the cell's VDD (pulse generator inside the SSPD cell, the load's charge) and the "
         "energy the CLK source delivers into the CLK pin; excluded: the D/S input drivers (also the "
         "footless word line's driver) and the loads' own supply;",
         "* devices: the x1 SSPD muxes as committed; the footless muxes re-sized by the sizing loop to "
         "the UNG their SSPD counterpart reached (`lib/sizing.json`, `equal_ung`); the kit tree "
         "(8:1 = 2 x sg13g2_mux4_1 + sg13g2_mux2_1, 16:1 = 5 x sg13g2_mux4_1, 32:1 = 10 x "
         "sg13g2_mux4_1 + sg13g2_mux2_1), selects static; at 32:1 also the split bitline's "
         f"alternative, {PAIR}: two cidra_sspd_mux16_x1 (both clocked, the unselected half with "
         "every S low) and a kit sg13g2_mux2_1 (select static) on their outputs; at 16:1 also the "
         f"{FIRST}: the 16:1 on the first pulse generator (pull-up pulse for the whole CLK-high "
         "phase, evaluating on CLK rising) with the sizes the loop first gave it "
         "(`lib/sizing.json`, `first_circuit`).", ""]
    eq = res["table"].get("equal_ung", {})
    meas = res["table"]["measured"]
    L += ["| width | SSPD keeper ratio / UNG | footless (equal UNG) keeper ratio / UNG |", "|---|---|---|"]
    for n in WIDTHS:
        s, f = meas[f"cidra_sspd_mux{n}_x1"], eq[f"cidra_dmux{n}"]["measured"]
        L.append(f"| {n} | {100 * s['keeper_ratio']:.1f} % / {s['ung_V']:.3f} V | "
                 f"{100 * f['keeper_ratio']:.1f} % / {f['ung_V']:.3f} V |")
    for c in corners:
        L += ["", f"## Energy per cycle (fJ) and average power (uW), {c} ({CORNERS[c][1]} V, {CORNERS[c][2]} C)", ""]
        hdr = "| width | load | device | " + " | ".join(f"{p}" for p in POUT) + " |"
        L += [hdr, "|" + "---|" * (3 + len(POUT))]
        for n in WIDTHS:
            for load in FO4:
                for label in labels(res, n):
                    vals = [e[(c, n, label, load, p)] for p in POUT]
                    L.append(f"| {n} | {load} | {label} | " + " | ".join(
                        f"{1e15 * v:.1f} / {1e6 * v / PERIOD:.1f}" for v in vals) + " |")
        png = out.parent / f"{out.stem}_{c}.png"
        plot(res, c, png)
        L += ["", f"![power against Pout(1), {c}]({png.name})", ""]
        L += [f"Saving of SSPD ({c}): 1 - P(SSPD) / P(other), at Pout(1) = 0.1 / 0.5 / 0.9:", "",
              f"| width | load | against footless (equal UNG) | against the kit tree | against {PAIR} "
              f"| against the {FIRST} |", "|---|---|---|---|---|---|"]
        for n in WIDTHS:
            for load in FO4:
                cells = []
                for other in ("footless (equal UNG)", "kit tree", PAIR, FIRST):
                    cells.append(" / ".join(
                        f"{100 * (1 - e[(c, n, 'SSPD', load, p)] / e[(c, n, other, load, p)]):+.0f} %"
                        for p in (0.1, 0.5, 0.9)) if (c, n, other, load, 0.1) in e else "-")
                L.append(f"| {n} | {load} | {' | '.join(cells)} |")
    L += sixteen_section(res, corners)
    L += [""] + hold.section(res["holds"])
    L += ["", f"## 32:1: the split bitline against {PAIR}", "",
          "CLK->Z delay (ps, from each mux's evaluating edge) from the Liberty files at CLK slew "
          "0.0966 ns and 0.0234 pF (2 FO4): the "
          "split cidra_sspd_mux32_x1, against cidra_sspd_mux16_x1 loaded by a kit sg13g2_mux2_1 "
          "(A0) plus that mux2's A0->X arc at the same load, with the 16:1 output transition as "
          "its input slew. Energy per cycle (fJ, simulated above, 2 FO4) at Pout(1) = 0.1 / 0.5 / 0.9.", "",
          "| corner | split rise / fall | pair rise / fall (16:1 + mux2) | split energy | pair energy |",
          "|---|---|---|---|---|"]
    for c in corners:
        d = split_vs_pair(c)
        en = {lab: " / ".join(f"{1e15 * e[(c, 32, lab, '2FO4', p)]:.0f}" for p in (0.1, 0.5, 0.9))
              for lab in ("SSPD", PAIR)}
        L.append(f"| {c} | {1e3 * d['rise']['split']:.0f} / {1e3 * d['fall']['split']:.0f} | "
                 f"{1e3 * d['rise']['pair']:.0f} / {1e3 * d['fall']['pair']:.0f} "
                 f"({1e3 * d['rise']['mux16']:.0f} + {1e3 * d['rise']['mux2']:.0f} / "
                 f"{1e3 * d['fall']['mux16']:.0f} + {1e3 * d['fall']['mux2']:.0f}) | {en['SSPD']} | {en[PAIR]} |")
    L += ["", "## Dynamic-node toggles (typ, 2 sg13g2_inv_1 on Z)", "",
          f"Every one-hot select once (row k in cycle k) with data word 0b{TOGGLE_DATA:032b} (bit k read "
          "in cycle k; an n-input mux reads its low n bits), after a warm-up cycle reading a 0. "
          "By hand, as the lecture's NOR4 example: the footless dynamic node discharges in every "
          "evaluate whose output is 1 and is precharged after it, so it crosses VDD/2 twice per 1 read "
          "(activity = P(out = 1)); the SSPD's DYN1 moves only when the output changes (activity = "
          "P(change)). Its pulse generator fires only in a cycle that follows a 1 (DYN1 low at the "
          "evaluating edge).", "",
          "| width | device | node | vectors with Z = 1 | Z changes | expected node crossings | "
          "simulated node crossings | pull-up pulses expected / simulated |", "|---|---|---|---|---|---|---|---|"]
    for (n, label), t in res["toggles"].items():
        want = expected_toggles(t)["node_crossings"]
        pulses = f"{t['after_a_one']} / {t['pulses']}" if "pulses" in t else "-"
        L.append(f"| {n} | {label} | {t['node']} | {t['ones']} | {t['z_changes']} | {want} | "
                 f"{t['node_crossings']} | {pulses} |")
    L += ["", f"Wall time: {res['seconds']:.0f} s on {cores()} cores."]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="CIDRA acceptance study: power against Pout(1), toggles")
    ap.add_argument("--corner", default="typ,slow")
    ap.add_argument("--out", default=str(ROOT / "reports" / "acceptance.md"))
    ap.add_argument("--jobs", type=int, default=cores())
    a = ap.parse_args(argv)
    corners = a.corner.split(",")
    bad = [c for c in corners if c not in CORNERS]
    if bad:
        raise SystemExit(f"unknown corner(s) {bad}; corners: {', '.join(CORNERS)}")
    res = study(corners, a.jobs)
    print(f"[acceptance] wrote {write_report(res, corners, Path(a.out))}", file=sys.stderr)


if __name__ == "__main__":
    main()
