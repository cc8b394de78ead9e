"""Monte Carlo of the 16-input muxes on the kit's statistical model sections (`make mc`).

    python -m cidra.study.mc [--samples 500] [--seed 1234] [--cells A,B]
                             [--populations local,global,combined] [--jobs N]
                             [--out reports/mc.md] [--png reports/mc.png]

Cells: cidra_sspd_mux16_x1 (SSPD) and cidra_dmux16 (footless), Magic-extracted
(cidra.flow.charlib.extracted_duts), typical corner (1.20 V, 25 C).

Populations (the kit's own sections of cornerMOSlv.lib, nothing copied into the repo):
  * local    -- `mos_tt_mismatch`: per-device agauss on delvto / factuo / w / l
                (sg13g2_moslv_mod_mismatch.lib), drawn for every transistor instance;
  * global   -- `mos_tt_stat`: one gauss draw per run of the global PSP parameters
                (sg13g2_moslv_stat.lib), the same for every device of the sample;
  * combined -- both at once: the `mos_tt_stat` section text read from the kit at run
                time with its `sg13g2_moslv_mod.lib` include replaced by the two
                mismatch includes of `mos_tt_mismatch`, written to a temporary folder;
  * nominal  -- plain `mos_tt` (no variation): the reference, and the zero-spread check.
The section reaches every bench through cidra.flow.spice.model_override.

Seeding (measured, see seed_check): ngspice draws agauss/gauss from the seed given by
`.option seed=<n>` in the deck; without it every run draws a new sample.  Sample k
uses the k-th integer of numpy's default_rng(--seed) in every population and cell
(common random numbers).  With one seed, the DUT's devices get the same draws in each
bench of the sample (the arc, function and noise decks instantiate the DUT first), so
a sample is one die measured three ways.

Per sample (each bench its own ngspice process):
  * CLK->Z rise and fall delay: cidra.sizing.measure.delays, i.e. the Liberty arc bench
    (charlib Mux.arc) at CLK slew SLEW_NS and load LOAD_PF; footless fall = precharge;
  * function: cidra.flow.dynsim cycle bench with 2 sg13g2_inv_1 loads, reading 1, 0
    through S0 and 1, 0, 1 (a held 1) through the last select (other rows the opposite value);
    fail = a wrong Z at the sample point (40 ps before the evaluate phase ends: before CLK
    falls, or rises for a falling-edge cell, whose benches get the clock inverted);
  * UNG: one cidra.sizing.measure.output_noise run at Vn = the sizing target
    (lib/sizing.json loop.target_ung_V); fail = output noise > Vn (UNG below target).
A bench that cannot complete (Z never settles, hold state lost) counts as a failure
of its measure and is listed as an error.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import tempfile
import threading
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .. import cores
from ..flow import dynsim
from ..flow.charlib import CORNERS, Bench, Dut, Wave
from ..flow.spice import model_override, run as spice_run
from ..sizing import measure
from ..tech import pdk_dir

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["cidra_sspd_mux16_x1", "cidra_dmux16"]
POPULATIONS = ["local", "global", "combined"]
SECTIONS = {"nominal": "mos_tt", "local": "mos_tt_mismatch", "global": "mos_tt_stat"}
COMBINED = "mos_tt_stat_mismatch"     # the section name of the composed temporary library
SEED = 1234
SAMPLES = 500
CORNER = measure.CORNER


def target_ung() -> float:
    return float(json.loads((ROOT / "lib" / "sizing.json").read_text())["loop"]["target_ung_V"])


def kit_models() -> Path:
    return pdk_dir() / "libs.tech/ngspice/models"


def compose_combined(folder: Path) -> Path:
    """The kit's mos_tt_stat section with its nominal model include replaced by the
    mismatch includes of mos_tt_mismatch, as a .lib file in `folder` (run time only)."""
    models = kit_models()
    text = (models / "cornerMOSlv.lib").read_text()
    m = re.search(r"^\.LIB\s+mos_tt_stat\s*$(.*?)^\.ENDL\s+mos_tt_stat\b", text, re.M | re.S | re.I)
    mm = re.search(r"^\.LIB\s+mos_tt_mismatch\s*$(.*?)^\.ENDL\s+mos_tt_mismatch\b", text, re.M | re.S | re.I)
    if not m or not mm:
        raise RuntimeError("cornerMOSlv.lib: sections mos_tt_stat / mos_tt_mismatch not found")
    stat, mism = m.group(1), mm.group(1)
    inc = re.compile(r"^[ \t]*\.include[ \t]+(\S+)[ \t]*$", re.M | re.I)
    mism_incs = inc.findall(mism)
    nominal = [f for f in inc.findall(stat) if f == "sg13g2_moslv_mod.lib"]
    if len(nominal) != 1 or sorted(mism_incs) != ["sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"]:
        raise RuntimeError(f"unexpected includes: mos_tt_stat {inc.findall(stat)}, mos_tt_mismatch {mism_incs}")
    stat = re.sub(r"^[ \t]*\.include[ \t]+sg13g2_moslv_mod\.lib[ \t]*$",
                  "\n".join(f"  .include {f}" for f in mism_incs), stat, flags=re.M | re.I)
    stat = inc.sub(lambda k: f"  .include {models / k.group(1)}", stat)      # absolute paths
    path = Path(folder) / "mc_combined.lib"
    path.write_text(f"* composed at run time by cidra.study.mc from {models / 'cornerMOSlv.lib'}\n"
                    f".LIB {COMBINED}\n{stat}.ENDL {COMBINED}\n")
    return path


def models_text(population: str, seed: int | None, combined: Path | None) -> str:
    """The deck lines that select the population's model section (and its seed)."""
    if CORNERS[CORNER][0] != "mos_tt":
        raise RuntimeError(f"corner {CORNER} is not mos_tt")
    if population == "nominal":
        return ".lib cornerMOSlv.lib mos_tt\n"
    if population == "combined":
        if combined is None:
            raise RuntimeError("combined population needs the composed library")
        line = f".lib {combined} {COMBINED}\n"
    else:
        line = f".lib cornerMOSlv.lib {SECTIONS[population]}\n"
    return line + f".option seed={int(seed)}\n"


def sample_seeds(seed: int, n: int) -> list:
    return [int(s) for s in np.random.default_rng(seed).integers(1, 2 ** 31 - 1, size=n)]


# ------------------------------------------------------------------ one sample


def function_cycles(n: int) -> list:
    mask = (1 << n) - 1
    a, b = 0, n - 1
    return [(a, 1 << a), (a, mask ^ (1 << a)), (b, 1 << b), (b, mask ^ (1 << b)), (b, mask)]


def measure_sample(dut: Dut, text: str, vn: float) -> dict:
    """Delays (ns), function and output noise (V) of `dut` with model lines `text`."""
    vdd = CORNERS[CORNER][1]
    n = measure._inputs(dut)
    r = {"rise": math.nan, "fall": math.nan, "func_ok": False, "noise": math.nan,
         "ung_fail": True, "errors": []}
    with model_override(text):
        try:
            d = measure.delays(dut, CORNER)
            r["rise"], r["fall"] = d["rise"], d["fall"]
        except Exception as e:                       # noqa: BLE001 -- a sample that fails is data
            r["errors"].append(f"delay: {str(e).splitlines()[0][:120]}")
        try:
            b = dynsim.Bench(dut.cell, n, function_cycles(n), corner=CORNER, netlist=dut.text(),
                             subckt=dut.subckt, ports=dut.port_list())
            r["func_ok"] = dynsim.z_at_end_of_evaluate(dynsim.simulate(b)) == dynsim.expected(b)
        except Exception as e:                       # noqa: BLE001
            r["errors"].append(f"function: {str(e).splitlines()[0][:120]}")
        try:
            with Bench(dut, CORNER) as bench:
                r["noise"] = measure.output_noise(bench, dut, vn, vdd)
            r["ung_fail"] = r["noise"] > vn
        except Exception as e:                       # noqa: BLE001
            r["errors"].append(f"UNG: {str(e).splitlines()[0][:120]}")
    return r


_W = {}


def _init(duts, vn, combined):
    _W.update(duts=duts, vn=vn, combined=combined)


def _task(args):
    cell, pop, k, seed = args
    text = models_text(pop, seed, _W["combined"])
    return (cell, pop, k), measure_sample(_W["duts"][cell], text, _W["vn"])


class _Progress:
    def __init__(self, total):
        self.total, self.done, self.t0 = total, 0, time.time()
        self._stop = threading.Event()
        threading.Thread(target=self._loop, daemon=True).start()

    def _loop(self):
        while not self._stop.wait(10.0):
            self.report()

    def report(self):
        dt = time.time() - self.t0
        eta = f"{dt / self.done * (self.total - self.done):.0f} s" if self.done else "?"
        print(f"[mc] {self.done}/{self.total} samples, {dt:.0f} s, ETA {eta}", file=sys.stderr, flush=True)

    def stop(self):
        self._stop.set()
        self.report()


def run(duts: dict, samples: int = SAMPLES, seed: int = SEED, populations=POPULATIONS,
        jobs: int | None = None, vn: float | None = None, quiet: bool = False) -> dict:
    """{(cell, population): [sample result, ...]} in sample order."""
    vn = target_ung() if vn is None else vn
    seeds = sample_seeds(seed, samples)
    with tempfile.TemporaryDirectory(prefix="mc_models_") as tmp:
        combined = compose_combined(Path(tmp)) if "combined" in populations else None
        tasks = [(c, p, k, seeds[k]) for p in populations for c in duts for k in range(samples)]
        out = {(c, p): [None] * samples for p in populations for c in duts}
        prog = None if quiet else _Progress(len(tasks))
        with ProcessPoolExecutor(max_workers=jobs or cores(), initializer=_init,
                                 initargs=(duts, vn, combined)) as pool:
            futs = [pool.submit(_task, t) for t in tasks]
            for f in as_completed(futs):
                (c, p, k), r = f.result()
                out[(c, p)][k] = r
                if prog:
                    prog.done += 1
        if prog:
            prog.stop()
    for (c, p), rs in out.items():        # a set-up fault (bad model text), not variation
        if samples > 1 and all(r["errors"] for r in rs):
            raise RuntimeError(f"{c}, {p}: every sample failed to simulate: {rs[0]['errors']}")
    return out


def stats(rs: list) -> dict:
    n = len(rs)
    s = {"n": n}
    for key in ("rise", "fall"):
        v = np.array([r[key] for r in rs if math.isfinite(r[key])]) * 1e3     # ps
        s[key] = (float(v.mean()), float(v.std(ddof=1)) if v.size > 1 else 0.0,
                  float(v.min()), float(v.max())) if v.size else (math.nan,) * 4
    s["func_fail"] = sum(not r["func_ok"] for r in rs)
    s["ung_fail"] = sum(r["ung_fail"] for r in rs)
    s["errors"] = sum(bool(r["errors"]) for r in rs)
    noise = np.array([r["noise"] for r in rs if math.isfinite(r["noise"])])
    s["noise"] = (float(noise.mean()), float(noise.max())) if noise.size else (math.nan, math.nan)
    return s


# ------------------------------------------------------------------ seed check


def seed_check(dut: Dut, seed: int, combined: Path | None = None) -> list:
    """delvto (V) of the DUT's first NMOS in the arc-bench deck and the function-bench
    deck (operating point only), for `seed`, `seed` again and `seed + 1`:
    rows (population, bench, seed, value)."""
    first = re.search(r"^(X\S+)\s.*\bsg13_lv_nmos\b", dut.text(), re.M | re.I)
    if not first:
        raise RuntimeError(f"{dut.cell}: no sg13_lv_nmos instance")
    vec = f"@n.xdut.{first.group(1).lower()}.nsg13_lv_nmos[delvto]"
    probe = f".control\nop\nprint {vec}\n.endc\n.end\n"
    n = measure._inputs(dut)
    rows = []
    for pop in ("local", "combined") if combined else ("local",):
        for s in (seed, seed, seed + 1):
            with model_override(models_text(pop, s, combined)):
                fb = dynsim.Bench(dut.cell, n, function_cycles(n)[:1], corner=CORNER, netlist=dut.text(),
                                  subckt=dut.subckt, ports=dut.port_list())
                fdeck = dynsim.deck(fb, "w.txt")[0]
                fdeck = fdeck[:fdeck.index(".tran")] + probe
                from ..flow.charlib import _head
                head, vdd = _head(CORNER, dut.text())
                static = {p: 0 for p in dut.pins() if p not in ("CLK", "Z")}
                adeck = Bench(dut, CORNER)._deck({"CLK": Wave(0.0)}, static, {"Z": measure.LOAD_PF}, vdd, head)
                adeck = adeck.replace("\n.end\n", "\n" + probe)
                for bench, deck in (("arc", adeck), ("function", fdeck)):
                    out = spice_run(deck)
                    m = re.search(r"=\s*([-+0-9.eE]+)\s*$", [l for l in out.splitlines() if "delvto" in l][-1])
                    rows.append((pop, bench, s, float(m.group(1))))
    return rows


# ------------------------------------------------------------------ report


def plot(res: dict, cells: list, populations: list, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(len(populations), 2, figsize=(10, 2.6 * len(populations)), squeeze=False)
    for i, p in enumerate(populations):
        for j, key in enumerate(("rise", "fall")):
            ax = axes[i][j]
            for c in cells:
                v = np.array([r[key] for r in res[(c, p)] if math.isfinite(r[key])]) * 1e3
                if v.size:
                    ax.hist(v, bins=30, histtype="stepfilled", alpha=0.55,
                            label=f"{c} ({'SSPD' if 'sspd' in c else 'footless'})")
            ax.set_title(f"{p}: CLK->Z {key}" + (" (footless: precharge)" if key == "fall" else ""),
                         fontsize=9)
            ax.set_xlabel("ps", fontsize=8)
            ax.tick_params(labelsize=8)
            if i == 0 and j == 0:
                ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)


def report(res: dict, nominal: dict, cells: list, populations: list, samples: int, seed: int,
           vn: float, checks: list, png: Path | None, seconds: float, jobs: int) -> str:
    f = lambda t: " / ".join(f"{x:.1f}" for x in t)
    pct = lambda k, n: f"{k}/{n} ({100 * k / n:.1f} %)"
    L = ["# Monte Carlo: CLK->Z delay, function and UNG under the kit's variation (`make mc`)", "",
         f"Cells {', '.join(cells)} (Magic-extracted), corner {CORNER} ({CORNERS[CORNER][1]:.2f} V, "
         f"{CORNERS[CORNER][2]} C); N = {samples} samples per cell and population, seed {seed} "
         "(sample k: the k-th integer of numpy default_rng(seed), given to ngspice as "
         "`.option seed=`; the same seeds in every cell and population).", "",
         "Method (cidra/study/mc.py): each sample runs three benches, each its own ngspice: the "
         f"Liberty CLK->Z arc (charlib Mux.arc via measure.delays, CLK slew {measure.SLEW_NS} ns, "
         f"load {measure.LOAD_PF} pF; footless fall = precharge from CLK falling); a 5-cycle function "
         "run (dynsim, 2 sg13g2_inv_1 loads: 1 and 0 through S0, 1, 0 and a held 1 through the last select; fail = "
         f"wrong Z 40 ps before the evaluate phase ends); one measure.output_noise run at Vn = {vn:.4f} V (the "
         "sizing loop's UNG target, lib/sizing.json loop.target_ung_V); UNG fail = output noise > Vn. A bench that cannot finish "
         "counts as a failure of its measure (column errors).", "",
         "Populations, from the kit's cornerMOSlv.lib: **local** = `mos_tt_mismatch` (per-device "
         "agauss on delvto, factuo, w, l; the kit inverter loads vary too); **global** = `mos_tt_stat` "
         "(one draw of the global PSP parameters per sample); **combined** = both: the `mos_tt_stat` "
         "section read at run time with its `sg13g2_moslv_mod.lib` include replaced by the two "
         "mismatch includes of `mos_tt_mismatch`, written to a temporary folder (no kit text in the "
         "repository). It ran cleanly, so it is reported: local and global are what the kit offers "
         "separately; a die sees both.", "",
         "| cell | population | N | rise ps mean / sigma / min / max | fall ps mean / sigma / min / max "
         "| function fail | UNG fail | errors | output noise at Vn, mean / max V |",
         "|---|---|---|---|---|---|---|---|---|"]
    for c in cells:
        s = nominal[c]
        L.append(f"| {c} | nominal (mos_tt) | 1 | {s['rise'][0]:.1f} | {s['fall'][0]:.1f} | "
                 f"{pct(s['func_fail'], 1)} | {pct(s['ung_fail'], 1)} | {s['errors']} | {s['noise'][0]:.4f} |")
        for p in populations:
            s = stats(res[(c, p)])
            L.append(f"| {c} | {p} | {s['n']} | {f(s['rise'])} | {f(s['fall'])} | {pct(s['func_fail'], s['n'])} "
                     f"| {pct(s['ung_fail'], s['n'])} | {s['errors']} | {s['noise'][0]:.4f} / {s['noise'][1]:.4f} |")
    errs = {}
    for (c, p), rs in res.items():
        for r in rs:
            for e in r["errors"]:
                key = (c, p, re.sub(r"[-+]?\d[\d.e+-]*", "#", e))
                errs[key] = errs.get(key, 0) + 1
    if errs:
        L += ["", "Errors (benches that did not finish):", ""]
        L += [f"- {c}, {p}: {e} (x{k})" for (c, p, e), k in sorted(errs.items())]
    if png:
        L += ["", f"![CLK->Z delay histograms]({png.name})"]
    if checks:
        pops = sorted({p for p, *_ in checks})
        by = lambda p, b: [v for q, bb, s, v in checks if q == p and bb == b]     # seed, seed, seed + 1
        repeat = all(by(p, b)[0] == by(p, b)[1] for p in pops for b in ("arc", "function"))
        change = all(by(p, b)[0] != by(p, b)[2] for p in pops for b in ("arc", "function"))
        same = all(by(p, "arc") == by(p, "function") for p in pops)
        yes = lambda ok: "yes" if ok else "NO"
        L += ["", f"Seed check (measured, {cells[-1]}): delvto of the DUT's first NMOS in the arc deck and "
              f"in the function deck, seeds {seed}, {seed} again and {seed + 1}. Same seed repeats the "
              f"draw: {yes(repeat)}; another seed changes it: {yes(change)}; both benches of a sample "
              f"draw the same value: {yes(same)}.", "",
              "| population | bench | seed | delvto mV |", "|---|---|---|---|"]
        L += [f"| {p} | {b} | {s} | {1e3 * v:+.4f} |" for p, b, s, v in checks]
    L += ["", f"Wall time {seconds:.0f} s on {cores()} cores ({jobs} ngspice worker processes)."]
    return "\n".join(L) + "\n"


def study(duts: dict, samples: int = SAMPLES, seed: int = SEED, populations=POPULATIONS,
          jobs: int | None = None, out: Path | None = None, png: Path | None = None,
          data: Path | None = None, vn: float | None = None) -> str:
    """The whole study on `duts` ({cell: Dut}): runs, writes the report (and PNG, data).
    vn: the UNG target (default: lib/sizing.json loop.target_ung_V)."""
    t0 = time.time()
    jobs = jobs or cores()
    vn = target_ung() if vn is None else vn
    cells = list(duts)
    nominal = {c: stats([r]) for (c, _), [r] in run(duts, 1, seed, ["nominal"], jobs, vn, quiet=True).items()}
    res = run(duts, samples, seed, populations, jobs, vn)
    with tempfile.TemporaryDirectory(prefix="mc_models_") as tmp:
        combined = compose_combined(Path(tmp)) if "combined" in populations else None
        checks = seed_check(duts[cells[-1]], seed, combined)
    if png:
        plot(res, cells, populations, png)
    if data:
        data.parent.mkdir(parents=True, exist_ok=True)
        data.write_text(json.dumps({f"{c}|{p}": rs for (c, p), rs in res.items()}, indent=0) + "\n")
    text = report(res, nominal, cells, populations, samples, seed, vn, checks, png, time.time() - t0, jobs)
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--populations", default=",".join(POPULATIONS),
                    help="comma list of nominal, local, global, combined")
    ap.add_argument("--jobs", type=int, default=cores())
    ap.add_argument("--out", default=str(ROOT / "reports" / "mc.md"))
    ap.add_argument("--png", default=str(ROOT / "reports" / "mc.png"))
    ap.add_argument("--data", default=str(ROOT / "build" / "mc" / "samples.json"))
    a = ap.parse_args(argv)
    pops = [p for p in a.populations.split(",") if p]
    bad = [p for p in pops if p not in ("nominal", *POPULATIONS)]
    if bad or a.samples < 1:
        ap.error(f"unknown population(s) {bad}" if bad else "--samples must be >= 1")
    from ..flow.charlib import extracted_duts
    cells = [c for c in a.cells.split(",") if c]
    with tempfile.TemporaryDirectory(prefix="mc_pex_") as tmp:          # the netlist texts are kept
        duts = extracted_duts(cells, Path(tmp))
    missing = [c for c in cells if c not in duts]
    if missing:
        ap.error(f"no extraction for {missing} (not registered logic cells)")
    text = study({c: duts[c] for c in cells}, a.samples, a.seed, pops, a.jobs, Path(a.out),
                 Path(a.png) if a.png else None, Path(a.data) if a.data else None)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
