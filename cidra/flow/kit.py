"""Thin, strict wrappers around the kit's KLayout DRC and LVS runners.

Pass/fail is decided from the result files and logs, never from exit codes:
run_lvs.py exits 0 on a mismatch.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .. import cores
from ..tech import TechError, pdk_dir


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise TechError("PYTHON_EXE is not set to the kit tools' Python (with klayout and docopt)")
    return exe


def _script(kind: str) -> Path:
    p = pdk_dir() / f"libs.tech/klayout/tech/{kind}/run_{kind}.py"
    if not p.is_file():
        raise TechError(f"kit file not found: {p}")
    return p


class FlowError(RuntimeError):
    pass


@dataclass
class Marker:
    category: str
    box: tuple  # x0, y0, x1, y1 in um


@dataclass
class DrcResult:
    markers: list = field(default_factory=list)   # every item, placed in the top cell
    items: int = 0                                 # items in the result database (ours)
    tool_items: int = 0                            # items KLayout's own reader counts
    log: str = ""


_NUM = r"-?\d+(?:\.\d+)?(?:e-?\d+)?"


def _marker_box(value: str):
    nums = [float(v) for v in re.findall(_NUM, value)]
    if len(nums) < 2:
        return None
    xs, ys = nums[0::2], nums[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def _placements(root, path) -> dict:
    """{cell: [(dx, dy) of each of its placements in the top cell]} from the database's
    cell references (benches place cells unrotated; anything else is refused)."""
    parents = {}
    for cell in root.iter("cell"):
        name = cell.findtext("name")
        refs = []
        for ref in cell.iter("ref"):
            trans = ref.findtext("trans").split()
            if trans[:2] != ["r0", "*1"]:
                raise FlowError(f"{path}: cell {name} placed with {' '.join(trans)}, not a plain shift")
            dx, dy = (float(v) for v in trans[2].split(","))
            refs.append((ref.findtext("parent"), dx, dy))
        parents[name] = refs

    def where(name, depth=0):
        if depth > 50:
            raise FlowError(f"{path}: cell references loop at {name}")
        refs = parents.get(name, [])
        if not refs:
            return [(0.0, 0.0)]
        return [(x + dx, y + dy) for parent, dx, dy in refs for x, y in where(parent, depth + 1)]

    return {name: where(name) for name in parents}


def parse_lyrdb(path: Path) -> tuple[list, int]:
    """(markers in top-cell coordinates, number of items): an item in a cell placed n
    times is n markers."""
    root = ET.parse(path).getroot()
    placements = _placements(root, path)
    markers, items = [], 0
    for item in root.iter("item"):
        items += 1
        cat = (item.findtext("category") or "").strip().strip("'")
        cell = item.findtext("cell") or ""
        vals = [v.text or "" for v in item.iter("value")]
        box = next((b for b in map(_marker_box, vals) if b), None)
        if box is None:
            raise FlowError(f"{path}: marker of {cat} without geometry")
        for dx, dy in placements.get(cell, [(0.0, 0.0)]):
            markers.append(Marker(cat, (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)))
    return markers, items


def tool_items(path: Path) -> int:
    """The number of items KLayout itself reads from a result database."""
    code = ("import sys, klayout.rdb as rdb\n"
            "db = rdb.ReportDatabase('')\ndb.load(sys.argv[1])\nprint(db.num_items())")
    p = subprocess.run([kit_python(), "-c", code, str(path)], capture_output=True, text=True)
    if p.returncode != 0 or not p.stdout.strip().isdigit():
        raise FlowError(f"KLayout could not read {path}: {p.stderr.strip()[-300:]}")
    return int(p.stdout)


def run_drc(gds: Path, topcell: str, run_dir: Path, processes: int | None = None) -> DrcResult:
    """The kit's full DRC (main and extra decks) without density, on one top cell.

    processes None: one process per rule table, as many at once as this job has cores;
    processes 1: the tables in one pass, which shares their derivations and takes half
    the CPU (the abutment benches run several such at once).  One thread each
    (--density_thr=1): KLayout 0.30.8's threaded deep mode crashed (signal 11) in 1 of 3
    runs of a bench.  The item count of our reading must equal KLayout's own."""
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(_script("drc")), f"--path={gds}", f"--topcell={topcell}", "--no_density",
           f"--run_dir={run_dir}", f"--mp={processes or cores()}", "--density_thr=1"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "drc.log").write_text(log)
    # the merged database of both decks; a deck that crashed leaves none, or (one
    # process per table) is only logged, and merged without its items
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    crashed = re.search(r"generated an exception|Traceback|Signal number", log)
    if p.returncode not in (0, 1) or len(dbs) != 1 or crashed:
        raise FlowError(f"DRC failed to run (exit {p.returncode}, {len(dbs)} merged result databases"
                        f"{', ' + crashed.group(0) if crashed else ''}); see {run_dir}/drc.log")
    markers, items = parse_lyrdb(dbs[0])
    counted = tool_items(dbs[0])
    if counted != items:
        raise FlowError(f"{dbs[0]}: {items} items read, KLayout counts {counted}")
    if p.returncode == 1 and not items:
        raise FlowError(f"DRC failed without markers (exit 1); see {run_dir}/drc.log")
    return DrcResult(markers, items, counted, log)


@dataclass
class LvsResult:
    cell: str
    match: bool
    reasons: list
    log_path: Path


def run_lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path, extra=()) -> LvsResult:
    # run_lvs.py reports errors of every old log in its run_dir: start empty.
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(_script("lvs")), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", *extra]
    p = subprocess.run(cmd, capture_output=True, text=True)
    log = p.stdout + p.stderr
    log_path = run_dir / "lvs.log"
    log_path.write_text(log)
    said_match = "Congratulations! Netlists match." in log
    said_mismatch = "Netlists don't match" in log
    reasons = [ln.strip() for ln in log.splitlines()
               if re.search(r"ERROR :|Port mismatch|don't match", ln)]
    if said_match == said_mismatch:
        raise FlowError(f"LVS of {topcell}: log says neither match nor mismatch (exit {p.returncode}); "
                        f"see {log_path}")
    return LvsResult(topcell, said_match and not said_mismatch and not reasons, reasons, log_path)
