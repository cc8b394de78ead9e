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
    markers: list = field(default_factory=list)
    log: str = ""

    def count_in(self, box) -> int:
        x0, y0, x1, y1 = box
        return sum(1 for m in self.markers
                   if m.box[0] < x1 and m.box[2] > x0 and m.box[1] < y1 and m.box[3] > y0)

    def categories_in(self, box) -> list:
        x0, y0, x1, y1 = box
        return sorted({m.category for m in self.markers
                       if m.box[0] < x1 and m.box[2] > x0 and m.box[1] < y1 and m.box[3] > y0})


_NUM = r"-?\d+(?:\.\d+)?(?:e-?\d+)?"


def _marker_box(value: str):
    nums = [float(v) for v in re.findall(_NUM, value)]
    if len(nums) < 2:
        return None
    xs, ys = nums[0::2], nums[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def parse_lyrdb(path: Path) -> list:
    root = ET.parse(path).getroot()
    markers = []
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        vals = [v.text or "" for v in item.iter("value")]
        box = next((b for b in map(_marker_box, vals) if b), None)
        if box is None:
            raise FlowError(f"{path}: marker of {cat} without geometry")
        markers.append(Marker(cat, box))
    return markers


def run_drc(gds: Path, topcell: str, run_dir: Path) -> DrcResult:
    """The kit's full DRC (main + extra decks) without density, on one top cell."""
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(_script("drc")), f"--path={gds}", f"--topcell={topcell}",
           "--no_density", f"--run_dir={run_dir}", f"--mp={cores()}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "drc.log").write_text(log)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise FlowError(f"DRC wrote no result database in {run_dir} (exit {p.returncode}); see drc.log")
    markers = [m for db in dbs for m in parse_lyrdb(db)]
    if p.returncode not in (0, 1) or (p.returncode == 1 and not markers):
        raise FlowError(f"DRC failed to run (exit {p.returncode}); see {run_dir}/drc.log")
    return DrcResult(markers, log)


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
