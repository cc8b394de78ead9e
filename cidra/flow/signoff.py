"""Sign-off of the whole library: one batched DRC run and parallel LVS runs.

LVS of a tapless cell: its NMOS and PMOS bulks are only joined to VSS/VDD by the
ties of a tap cell, so the cell is compared inside a flat wrapper
tap | cell | tap against a wrapper subcircuit that instantiates the hand
schematics of both (KLayout's align flattens the schematic to match).
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import cores, schematic
from ..cells import CELLS
from ..views.cdl import for_klayout
from .benches import drc_bench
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
    drc: dict          # bench name -> error count
    drc_categories: dict
    lvs: dict          # cell -> LvsResult
    drc_seconds: float
    lvs_seconds: float


def lvs_all(layouts: dict, work: Path) -> dict:
    helpers = {n: layouts.get(n) or CELLS[n].build() for n in ("cidra_tap", PROBE)}
    jobs = {n: lvs_wrapper(lay, {**helpers, **layouts}, work / n)
            for n, lay in layouts.items()}
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        futures = {n: pool.submit(run_lvs, g, net, top, work / n / "run") for n, (g, net, top) in jobs.items()}
        return {n: f.result() for n, f in futures.items()}


def signoff(layouts: dict, build: Path) -> Signoff:
    t0 = time.time()
    gds, top, regions = drc_bench(layouts, build / "drc" / "bench.gds")
    result = run_drc(gds, top, build / "drc" / "run")
    t1 = time.time()
    lvs = lvs_all(layouts, build / "lvs")
    t2 = time.time()
    return Signoff({n: result.count_in(b) for n, b in regions.items()},
                   {n: result.categories_in(b) for n, b in regions.items()},
                   lvs, t1 - t0, t2 - t1)


def main(build_dir: Path = ROOT / "build"):
    from ..build import build
    layouts = build(build_dir)
    s = signoff(layouts, build_dir)
    t = layouts[next(iter(layouts))].t
    print(f"{'cell':24} {'sites':>5} {'area um2':>9} {'DRC':>4} {'abut':>5}  LVS")
    ok = True
    for n, lay in layouts.items():
        lvs = s.lvs[n]
        ok &= s.drc[n] == 0 and s.drc[f"abut:{n}"] == 0 and lvs.match
        print(f"{n:24} {lay.sites:5d} {lay.width * t.height:9.3f} {s.drc[n]:4d} {s.drc[f'abut:{n}']:5d}"
              f"  {'match' if lvs.match else 'MISMATCH'}")
    print(f"abutment array: {s.drc['abutment']} DRC errors")
    print(f"DRC {s.drc_seconds:.1f} s (one run), LVS {s.lvs_seconds:.1f} s ({len(layouts)} cells)")
    ok &= s.drc["abutment"] == 0
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
