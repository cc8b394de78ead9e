"""Sign-off of the whole library: the DRC benches (cidra/flow/abutment.py) in one
batch of kit DRC runs on every core, and parallel LVS runs.

LVS of a tapless cell: its NMOS and PMOS bulks are only joined to VSS/VDD by the
ties of a tap cell, so the cell is compared inside a flat wrapper
tap | cell | tap against a wrapper subcircuit that instantiates the hand
schematics of both (KLayout's align flattens the schematic to match).

Why an LVS run did not match: lvs_detail(result) reads the run's lvsdb (cidra.flow.lvsdb).
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import cores, schematic
from ..cells import CELLS
from ..views.abutment import report as abutment_report
from ..views.cdl import for_klayout
from .abutment import attribute, build_groups, chunks, place
from .kit import run_drc, run_lvs

PROBE = "cidra_decap_4"      # the devices whose bulks prove a tap cell's ties
ROOT = Path(__file__).resolve().parents[2]


def lvs_wrapper(lay, layouts: dict, out_dir: Path):
    """(gds, netlist, top) for the LVS of one cell, always in a flat three-cell row.

    A tapless cell sits between two cidra_tap.  A tap cell has no devices of its
    own: it is proven by the bulks of a decap between two copies of it."""
    name = lay.name
    out_dir.mkdir(parents=True, exist_ok=True)
    if CELLS[name].kind == "logic":
        row = (layouts["cidra_tap"], lay, layouts["cidra_tap"])
    else:
        row = (lay, layouts[PROBE], lay)
    top = f"LVS_{name}"
    cell = gdstk.Cell(top)
    x = 0.0
    for member in row:
        cell.add(gdstk.Reference(member.cell, (x, 0)))
        x += member.width
    cell.flatten()
    gds = out_dir / f"{top}.gds"
    lib = gdstk.Library("LVS", unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(gds))
    ports = schematic.ports(name)
    calls = [f"X{k} {' '.join(schematic.ports(m.name))} {m.name}" for k, m in enumerate(row)]
    texts = [schematic.netlist(n) for n in dict.fromkeys(m.name for m in row)]
    net = out_dir / f"{top}.cir"
    net.write_text(for_klayout(
        f"* LVS row: {' | '.join(m.name for m in row)}\n" + "\n".join(texts) +
        f"\n.subckt {top} {' '.join(ports)}\n" + "\n".join(calls) + f"\n.ends {top}\n"))
    return gds, net, top


@dataclass
class Signoff:
    groups: list          # the DRC benches (cidra.flow.abutment)
    found: list           # every marker, with its bench and the cells it touches
    tool_items: int       # items KLayout counts in the result databases
    lvs: dict             # cell -> LvsResult
    drc_seconds: float
    lvs_seconds: float

    def own(self, cell: str) -> list:
        """Markers in the cell's own bench (between two taps)."""
        return [f for f in self.found if f.group is not None and f.group.section == "cell"
                and f.group.cell == cell]

    def beside(self, cell: str) -> list:
        """Markers of the abutment benches that touch a copy of the cell or lie in its benches."""
        return [f for f in self.found if f.group is not None and f.group.section != "cell"
                and (f.group.cell == cell or any(c.split(" ")[0] == cell for c in f.cells))]

    @property
    def unattributed(self) -> list:
        return [f for f in self.found if f.group is None]


def run_benches(groups: list, work: Path, stray=()) -> tuple[list, int]:
    """The benches in as many parts as this job has cores, one kit DRC run each, all at
    once; returns (every marker attributed, KLayout's item count).  stray: shapes added
    to the first part outside every bench (a planted fault)."""
    parts = chunks(groups, cores())
    jobs = []
    for i, part in enumerate(parts):
        top = gdstk.Cell(f"CIDRA_DRC_{i}")
        place(part, top)
        top.flatten()
        if i == 0:
            top.add(*stray)
        lib = gdstk.Library("CIDRA_DRC", unit=1e-6, precision=1e-9)
        lib.add(top)
        path = work / f"bench_{i}.oas"
        path.parent.mkdir(parents=True, exist_ok=True)
        lib.write_oas(str(path))
        jobs.append((path, top.name, work / f"run_{i}"))
    t0 = time.time()
    length = sum(r.end for g in groups for r in g.rows) / 1000
    print(f"[drc] {len(groups)} benches, {length:.1f} mm of row, in {len(jobs)} runs at once", file=sys.stderr)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {pool.submit(run_drc, *job, processes=1): i for i, job in enumerate(jobs)}
        results = [None] * len(jobs)
        for n, f in enumerate(as_completed(futures), 1):
            results[futures[f]] = r = f.result()
            print(f"[drc] run {n}/{len(jobs)} done: {r.items} markers, {time.time() - t0:.0f} s", file=sys.stderr)
    found = [f for part, r in zip(parts, results) for f in attribute(r.markers, part)]
    return found, sum(r.tool_items for r in results)


def lvs_all(layouts: dict, work: Path) -> dict:
    helpers = {n: layouts.get(n) or CELLS[n].build() for n in ("cidra_tap", PROBE)}
    jobs = {n: lvs_wrapper(lay, {**helpers, **layouts}, work / n)
            for n, lay in layouts.items()}
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        futures = {n: pool.submit(run_lvs, g, net, top, work / n / "run") for n, (g, net, top) in jobs.items()}
        return {n: f.result() for n, f in futures.items()}


def signoff(layouts: dict, build: Path) -> Signoff:
    t0 = time.time()
    groups = build_groups(layouts)
    found, items = run_benches(groups, build / "drc")
    t1 = time.time()
    lvs = lvs_all(layouts, build / "lvs")
    t2 = time.time()
    return Signoff(groups, found, items, lvs, t1 - t0, t2 - t1)


def passed(s: Signoff) -> bool:
    """No marker anywhere (run_drc has checked the count against KLayout's own) and
    every cell matches in LVS."""
    return not s.found and all(r.match for r in s.lvs.values())


def main(build_dir: Path = ROOT / "build"):
    from ..build import build
    layouts = build(build_dir)
    s = signoff(layouts, build_dir)
    t = layouts[next(iter(layouts))].t
    print(f"{'cell':24} {'sites':>5} {'area um2':>9} {'DRC':>4} {'abut':>5}  LVS")
    for n, lay in layouts.items():
        print(f"{n:24} {lay.sites:5d} {lay.width * t.height:9.3f} {len(s.own(n)):4d} {len(s.beside(n)):5d}"
              f"  {'match' if s.lvs[n].match else 'MISMATCH'}")
    report = abutment_report(s)
    (ROOT / "reports" / "abutment.md").write_text(report)
    print("\n".join([ln for ln in report.splitlines() if ln.startswith(("|", "Markers"))][:8]))
    print(f"DRC {s.drc_seconds:.0f} s ({cores()} runs at once), LVS {s.lvs_seconds:.1f} s ({len(layouts)} cells)")
    return 0 if passed(s) else 1


if __name__ == "__main__":
    raise SystemExit(main())
