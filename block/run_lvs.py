"""LVS of the routed rf16x8 block with the kit's KLayout deck (run_lvs.py --run_mode=deep).

1. lib/cidra.cdl: the library's CDL view, the CIDRA masters from the HAND schematics
   (cidra.views.cdl; tests/test_signoff.py checks that it equals its regeneration).
2. OpenROAD (batch Tcl): read 6_final.odb, write_cdl -include_fillers -masters
   {kit sg13g2_stdcell.cdl, lib/cidra.cdl} -> rf16x8.cdl (the top only); the LVS netlist
   is kit CDL + cidra.cdl + that top.
3. build/<work>/lvs/6_final_lvs.gds: 6_final.gds with the instances of CIDRA cells flattened
   into the top (geometry unchanged; kit cells stay hierarchical).  CIDRA logic cells are
   tapless: their NMOS/PMOS bulks join VSS/VDD only through the cidra_tap cells in the
   parent, so as separate circuits they extract with floating bulk pins and can never match
   their schematics (the cell sign-off compares them in a flat tap|cell|tap row for the same
   reason).  KLayout then flattens the CIDRA schematic sub-circuits to match.  The CIDRA
   cells' texts are removed first (texts only): flattened into the top they would name
   internal nets as top-level ports, which the deck's strict port check flags.
4. The kit's run_lvs.py --run_mode=deep on that GDS in an emptied run folder, judged
   strictly by cidra.flow.kit.run_lvs (match needs "Congratulations! Netlists match." and no
   "ERROR :", "Port mismatch" or "Netlists don't match").

Run from the repository root: PYTHONPATH=. .venv/bin/python block/run_lvs.py [--work build/block]
Prints MATCH or MISMATCH (with reasons); exit 0 only on MATCH.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cidra.flow.kit import FlowError, kit_python, run_lvs  # noqa: E402
from cidra.tech import pdk_dir  # noqa: E402

DESIGN = "rf16x8"
CIDRA_CDL = ROOT / "lib" / "cidra.cdl"


def kit_cdl_dir() -> Path:
    return pdk_dir() / "libs.ref/sg13g2_stdcell/cdl"     # PDK_ROOT unset: TechError naming it


def write_netlist(odb: Path, out_dir: Path) -> Path:
    kit = sorted(kit_cdl_dir().glob("*.cdl"))
    if not kit:
        raise FlowError(f"no kit CDL in {kit_cdl_dir()}")
    masters = [*kit, CIDRA_CDL]
    top = out_dir / f"{DESIGN}_top.cdl"
    tcl = out_dir / "write_cdl.tcl"
    tcl.write_text(f"read_db {odb}\n"
                   f"write_cdl -include_fillers -masters {{{' '.join(map(str, masters))}}} {top}\n"
                   "exit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True)
    (out_dir / "write_cdl.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not top.is_file() or re.search(r"\[ERROR", p.stdout + p.stderr):
        raise FlowError(f"write_cdl failed (exit {p.returncode}); see {out_dir}/write_cdl.log")
    # write_cdl writes only the top subckt (it reads the masters for pin order): the LVS
    # netlist needs the master definitions too.
    full = out_dir / f"{DESIGN}.cdl"
    full.write_text("\n".join(m.read_text() for m in masters) + "\n" + top.read_text())
    return full


FLATTEN = """
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.cell(sys.argv[3])
# the CIDRA cells' own pin texts would become top-level labels (extra top "ports" that the
# strict port check rejects): drop texts only, never geometry
for c in ly.each_cell():
    if c.name.startswith("cidra_"):
        for li in ly.layer_indexes():
            for sh in list(c.shapes(li).each(db.Shapes.STexts)):
                c.shapes(li).erase(sh)
n = 0
for inst in list(top.each_inst()):
    if inst.cell.name.startswith("cidra_"):
        inst.flatten(); n += 1
ly.write(sys.argv[2])
print(n)
"""


def flatten_cidra(gds: Path, out: Path) -> int:
    """Copy of gds with every CIDRA instance of the top flattened (kit Python has klayout)."""
    script = out.parent / "flatten_cidra.py"
    script.write_text(FLATTEN)
    p = subprocess.run([kit_python(), str(script), str(gds), str(out), DESIGN],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise FlowError(f"flattening CIDRA instances failed: {p.stderr[-500:]}")
    return int(p.stdout.split()[-1])


def lvs(work: Path, extra=()):
    base = work / f"results/ihp-sg13g2/{DESIGN}/base"
    odb, gds = base / "6_final.odb", base / "6_final.gds"
    out = work / "lvs"
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    net = write_netlist(odb, out)
    flat = out / "6_final_lvs.gds"
    n = flatten_cidra(gds, flat)
    print(f"{n} CIDRA instances flattened into {flat}")
    t1 = time.time()
    res = run_lvs(flat, net, DESIGN, out / "run", extra=("--run_mode=deep", *extra))
    t2 = time.time()
    return res, t1 - t0, t2 - t1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=str(ROOT / "build/block"), help="ORFS WORK_HOME")
    a = ap.parse_args(argv)
    work = Path(a.work).resolve()
    try:
        res, t_cdl, t_lvs = lvs(work)
    except FlowError as e:
        print(f"MISMATCH (error): {e}")
        return 2
    print(f"write_cdl + flatten {t_cdl:.1f} s, run_lvs.py --run_mode=deep {t_lvs:.1f} s wall; log {res.log_path}")
    if res.match:
        print("MATCH")
        return 0
    print("MISMATCH")
    for r in res.reasons[:40]:
        print("  " + r)
    if not res.reasons:
        print("  (log says \"Netlists don't match\"; see the lvsdb in the run folder)")
    return 1


if __name__ == "__main__":
    raise SystemExit(main())
