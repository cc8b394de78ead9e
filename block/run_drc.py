"""Kit DRC on the routed rf16x8 GDS (build/block/results/ihp-sg13g2/rf16x8/base/6_final.gds).

Default: main + extra decks, --no_density, all cores, through cidra.flow.kit.run_drc
(the same call as the cell sign-off); prints the marker count per rule and exits 1 on
any marker.

--density: the kit's run_drc.py with its density deck as well (the call of
cidra.flow.kit.run_drc without --no_density: main, extra and density decks) into
build/block/drc_density/; --density-only: the density deck alone (--density_only, a few
seconds) into build/block/drc_density_only/.  Both print the wall time, the markers per
rule and each failing density rule with the density the deck measured, and exit 1 on
any marker.  density_failures(run_dir) returns the sorted failing density rules of a
finished run, density_results(run_dir) what the deck measured for each.

Run from the repository root:
    PYTHONPATH=. .venv/bin/python block/run_drc.py [--density | --density-only] [--mp N]
"""
import argparse
import collections
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cidra import cores  # noqa: E402
from cidra.flow.kit import (FlowError, _script, kit_python, parse_lyrdb, run_drc,  # noqa: E402
                            tool_items)

GDS = ROOT / "build/block/results/ihp-sg13g2/rf16x8/base/6_final.gds"
TOP = "rf16x8"


def run_density_drc(gds: Path = GDS, run_dir: Path | None = None, processes: int | None = None,
                    only: bool = False) -> tuple[list, float, Path]:
    """The kit's run_drc.py with density: (markers of the run's result database, wall s,
    that database).  only=False: main, extra and density decks (the merged *_full.lyrdb);
    only=True: --density_only (the density deck's *_density.lyrdb)."""
    run_dir = run_dir or ROOT / "build/block" / ("drc_density_only" if only else "drc_density")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(_script("drc")), f"--path={gds}", f"--topcell={TOP}",
           f"--run_dir={run_dir}", f"--mp={processes or cores()}", "--density_thr=1"]
    if only:
        cmd.append("--density_only")
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    dt = time.time() - t0
    log = p.stdout + p.stderr
    (run_dir / "drc.log").write_text(log)
    dbs = sorted(run_dir.glob("*_density.lyrdb" if only else "*_full.lyrdb"))
    crashed = re.search(r"generated an exception|Traceback|Signal number", log)
    if p.returncode not in (0, 1) or len(dbs) != 1 or crashed:
        raise FlowError(f"DRC failed to run (exit {p.returncode}, {len(dbs)} result databases"
                        f"{', ' + crashed.group(0) if crashed else ''}); see {run_dir}/drc.log")
    markers, items = parse_lyrdb(dbs[0])
    if tool_items(dbs[0]) != items:
        raise FlowError(f"{dbs[0]}: item count differs from KLayout's")
    if p.returncode == 1 and not items:
        raise FlowError(f"DRC failed without markers (exit 1); see {run_dir}/drc.log")
    if p.returncode == 0 and items:
        raise FlowError(f"DRC exit 0 with {items} items; see {run_dir}/drc.log")
    return markers, dt, dbs[0]


_VAL = re.compile(r"^(\w+)\s*:\s*(.*)$")


def result_db(run_dir: Path) -> Path:
    """The result database of a finished run: *_density.lyrdb of a --density_only run, else
    the merged *_full.lyrdb (run_drc.py deletes the per-deck databases after merging)."""
    dbs = sorted(Path(run_dir).glob("*_density.lyrdb")) or sorted(Path(run_dir).glob("*_full.lyrdb"))
    if len(dbs) != 1:
        raise FlowError(f"{run_dir}: {len(dbs)} result databases, not 1")
    return dbs[0]


def density_rules(db: Path) -> set:
    """The density deck's rules in a result database: the categories it describes as a
    density ('Min. global Metal1 density [%]: 35.00.', '... slit density ...')."""
    root = ET.parse(db).getroot()
    out = set()
    for cat in root.iter("category"):
        name = (cat.findtext("name") or "").strip().strip("'")
        if "density" in (cat.findtext("description") or "").lower():
            out.add(name)
    if not out:
        raise FlowError(f"{db}: no density rule in the database (a run without density?)")
    return out


def density_results(run_dir: Path) -> dict:
    """{rule: {key: value}} for every density marker of a finished run, from the texts the
    deck writes on it: ratio_percent, limit_percent ('35.000 (min)'), layer_area_um2, ..."""
    db = result_db(run_dir)
    dens = density_rules(db)
    out = {}
    for item in ET.parse(db).getroot().iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        if cat not in dens:
            continue
        vals = {}
        for v in item.iter("value"):
            t = (v.text or "").strip()
            if t.startswith("text:"):
                m = _VAL.match(t[5:].strip().strip("'"))
                if m:
                    vals[m.group(1)] = m.group(2).strip()
        key, k = cat, 1
        while key in out:
            k += 1
            key = f"{cat}#{k}"
        out[key] = vals
    return out


def density_failures(run_dir: Path) -> list:
    """The sorted density rules with at least one marker in a finished run (--density or
    --density-only); a --density-only database holding any other rule is an error."""
    db = result_db(run_dir)
    dens = density_rules(db)
    markers, _ = parse_lyrdb(db)
    cats = {m.category for m in markers}
    if db.name.endswith("_density.lyrdb") and cats - dens:
        raise FlowError(f"{db}: non-density markers {sorted(cats - dens)} in the density deck's database")
    return sorted(cats & dens)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--density", action="store_true", help="main, extra and density decks")
    g.add_argument("--density-only", action="store_true", help="the density deck alone")
    ap.add_argument("--mp", type=int, default=None, help="processes (default: this job's cores)")
    a = ap.parse_args()
    if not GDS.is_file():
        sys.exit(f"{GDS.relative_to(ROOT)} not found: run the block flow first (block/README.md)")
    if a.density or a.density_only:
        markers, dt, db = run_density_drc(GDS, None, a.mp, only=a.density_only)
        run_dir = db.parent
        res = density_results(run_dir)
        by = collections.Counter(m.category for m in markers)
        what = "density deck alone" if a.density_only else "main, extra and density decks"
        lines = [f"kit DRC ({what}) on {GDS.relative_to(ROOT)}: {len(markers)} markers, "
                 f"{dt:.1f} s wall, --mp={a.mp or cores()}"]
        lines += [f"  {n:6d}  {c}" for c, n in by.most_common()]
        for rule, v in res.items():
            lines.append(f"  density {rule}: {v.get('ratio_percent', '?')} %, limit "
                         f"{v.get('limit_percent', '?')} %")
        lines.append("failing density rules: " + (", ".join(density_failures(run_dir)) or "none"))
        text = "\n".join(lines) + "\n"
        (run_dir / "summary.txt").write_text(text)
        print(text, end="")
        sys.exit(1 if markers else 0)
    run_dir = ROOT / "build/block/drc"
    t0 = time.time()
    res = run_drc(GDS, TOP, run_dir, a.mp)
    dt = time.time() - t0
    by = collections.Counter(m.category for m in res.markers)
    lines = [f"kit DRC on {GDS.relative_to(ROOT)}: {len(res.markers)} markers, {dt:.0f} s wall"]
    lines += [f"  {n:6d}  {c}" for c, n in by.most_common()]
    text = "\n".join(lines) + "\n"
    (run_dir / "summary.txt").write_text(text)
    print(text, end="")
    sys.exit(1 if res.markers else 0)


if __name__ == "__main__":
    main()
