"""Planted fault: a CIDRA LEF pin moved off its layout shape must make the block fail LVS.

Steps (all outputs under build/):
1. copy lib/cidra.lef to build/block_fault/cidra_fault.lef and move every RECT of pin D0 of
   cidra_sspd_mux16_x1 by (DX, DY) (cidra.checks.faults.lef_pin_moved, once per RECT), to an
   empty Metal1 spot of the cell: the router then connects D0 where the GDS has no metal;
2. run the ORFS flow with that LEF (ADDITIONAL_LEFS overridden on the make command line)
   into WORK_HOME=build/block_fault;
3. run block/run_lvs.py's LVS on build/block_fault's 6_final.gds (and optionally the kit DRC).

Run from the repository root: PYTHONPATH=. .venv/bin/python block/lvs_fault.py [--skip-flow] [--drc]
Exit 0 when the fault IS caught (LVS mismatch), 1 when it escapes.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "block"))
from cidra import cores  # noqa: E402
from cidra.checks.faults import lef_pin_moved  # noqa: E402
from cidra.flow.kit import FlowError, run_drc  # noqa: E402
import run_lvs  # noqa: E402

MACRO, PIN = "cidra_sspd_mux16_x1", "D0"
DX, DY = -7.22, -1.44          # D0 (14.67..15.92, 2.04..2.25) -> (7.45..8.70, 0.60..0.81): no Metal1 there
WORK = ROOT / "build/block_fault"


def flow_home() -> str:
    v = os.environ.get("FLOW_HOME")
    if not v:
        raise FlowError("FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)")
    return v


def faulty_lef(dst: Path) -> Path:
    lef = (ROOT / "lib/cidra.lef").read_text()
    m = re.search(rf"MACRO {MACRO}\n.*?\nEND {MACRO}\n", lef, re.S)
    macro = m.group(0)
    pin = re.search(rf"  PIN {PIN}\n.*?  END {PIN}\n", macro, re.S).group(0)
    n = pin.count("RECT ")
    # lef_pin_moved shifts the first RECT of the pin; rotate so each RECT is shifted once
    moved_pin = pin
    for _ in range(n):
        shifted = lef_pin_moved(f"MACRO {MACRO}\n{moved_pin}", MACRO, PIN, DX, DY)
        body = shifted[len(f"MACRO {MACRO}\n"):]
        # move the shifted first RECT line to the end of the PORT so the next call shifts the next one
        lines = body.splitlines(keepends=True)
        i = next(k for k, ln in enumerate(lines) if "RECT " in ln)
        end = next(k for k, ln in enumerate(lines) if ln.strip() == "END")
        lines.insert(end - 1, lines.pop(i))
        moved_pin = "".join(lines)
    new = lef.replace(macro, macro.replace(pin, moved_pin))
    assert new != lef
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(new)
    print(f"{dst}: {MACRO}/{PIN} {n} RECTs moved by ({DX}, {DY})")
    print(moved_pin)
    return dst


def flow(lef: Path) -> float:
    for d in ("results", "logs", "objects", "reports"):
        shutil.rmtree(WORK / d, ignore_errors=True)
    cmd = ["make", "-f", f"{flow_home()}/Makefile",
           f"DESIGN_CONFIG={ROOT}/block/config.mk", f"WORK_HOME={WORK}",
           f"ADDITIONAL_LEFS={lef}", f"NUM_CORES={cores()}"]
    print(" ".join(cmd))
    t0 = time.time()
    with open(WORK / "flow.log", "w") as log:
        p = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=flow_home())
    dt = time.time() - t0
    print(f"ORFS flow exit {p.returncode}, {dt:.0f} s wall (log {WORK / 'flow.log'})")
    if p.returncode != 0:
        raise FlowError("flow failed before a GDS (the fault was caught by the flow itself)")
    return dt


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--skip-flow", action="store_true", help="reuse build/block_fault results")
    ap.add_argument("--drc", action="store_true", help="also run the kit DRC on the faulty GDS")
    a = ap.parse_args(argv)
    lef = faulty_lef(WORK / "cidra_fault.lef")
    if not a.skip_flow:
        flow(lef)
    res, t_cdl, t_lvs = run_lvs.lvs(WORK)
    print(f"LVS of the faulty block: {'MATCH' if res.match else 'MISMATCH'} "
          f"(write_cdl {t_cdl:.1f} s, LVS {t_lvs:.1f} s); log {res.log_path}")
    for r in res.reasons[:20]:
        print("  " + r)
    caught = not res.match
    if a.drc:
        gds = WORK / "results/ihp-sg13g2/rf16x8/base/6_final.gds"
        d = run_drc(gds, "rf16x8", WORK / "drc")
        print(f"kit DRC on the faulty GDS: {len(d.markers)} markers")
        caught |= bool(d.markers)
    print("FAULT CAUGHT" if caught else "FAULT ESCAPED")
    return 0 if caught else 1


if __name__ == "__main__":
    raise SystemExit(main())
