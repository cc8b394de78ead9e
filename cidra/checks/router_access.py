"""Cross-check pin access with OpenROAD's detailed router (drt `pin_access`).

Our own checker (pin_access.py) counts Metal2 tracks geometrically; this asks the real router.
A throw-away DEF holds every macro of the LEF under test (plus a few kit cells for comparison)
at 7 site offsets (7 * 0.48 = 8 * 0.42, so 7 offsets cover every site/track phase) in four
orientations (N, FN on N rows; FS, S on FS rows), each instance in its own slot with empty
sites and an empty row around it so that neighbours cannot interact.  Every signal pin gets
its own single-pin net, as a pin in a real design would.  Tracks come from the ORFS platform's
make_tracks.tcl.  Pins that drt reports without access point (DRT-0073) are returned.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .. import cores

ROOT = Path(__file__).resolve().parents[2]
CIDRA_LEF = ROOT / "lib" / "cidra.lef"
# mux4_1 alone costs drt ~3 min CPU at 28 placements (7 pins): mux2_1 is the multi-pin sample
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_mux2_1")
OFFSETS = 7                       # lcm(0.48, 0.42) / 0.48 site phases against Metal2 tracks
ORIENTS = (("N", ("N", "FN")), ("FS", ("FS", "S")))  # row orient -> cell orients it accepts
GAP_SITES = 4                     # free sites between slots (>= 1.9 um, beyond any via rule)
DBU = 1000
# drt 26Q2: "[ERROR DRT-0073] No access point for i5/A (cidra_antenna)." -- an error, so the
# run stops after the stage that found it (all pins of that stage are listed first).
NO_AP = re.compile(r"DRT-0073\]\s*No access point for\s+([^/\s]+)/(\S+?)(?:\s+\((\S+)\))?\.?\s*$", re.M)
NO_AP_COUNT = re.compile(r"#stdCellPinNoAp\s*=\s*(\d+)")
DONE = "DRT-0166"                 # "Complete pin access."
# Routing layers as the platform (MIN/MAX_ROUTING_LAYER); ORFS runs plain `pin_access` too.
TCL = """\
read_lef {{{tech}}}
read_lef {{{kit}}}
read_lef {{{lef}}}
read_def {{{deff}}}
source {{{tracks}}}
set_thread_count {threads}
set_routing_layers -signal Metal2-Metal5
pin_access -verbose 1
"""


class RouterAccessError(RuntimeError):
    pass


def _env(var, *parts) -> Path:
    p = Path(os.environ.get(var, "/nonexistent")).joinpath(*parts)
    if not p.is_file():
        raise RouterAccessError(f"not found: {p} (check ${var})")
    return p


def kit_lef(name):
    return _env("PDK_ROOT", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", name)


def macros(lef, only=None) -> dict:
    """{name: (width_dbu, [signal pin names])} from a LEF (flat MACRO/PIN blocks, as ours)."""
    out = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", Path(lef).read_text(), re.M | re.S):
        name, body = m.group(1), m.group(2)
        if only is not None and name not in only:
            continue
        w = re.search(r"\bSIZE\s+([\d.]+)\s+BY", body)
        pins = [p.group(1) for p in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.M | re.S)
                if not re.search(r"\bUSE\s+(POWER|GROUND)\b", p.group(2))]
        out[name] = (round(float(w.group(1)) * DBU), pins)
    return out


def site_size():
    t = kit_lef("sg13g2_stdcell.lef").read_text()
    m = re.search(r"^SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", t, re.M | re.S)
    return round(float(m.group(1)) * DBU), round(float(m.group(2)) * DBU)


def write_def(cells: dict, path) -> dict:
    """Place every cell at each site offset and orientation; return {inst: master}."""
    sw, sh = site_size()
    # slot: a multiple of 7 sites wide (so offset k is phase k mod 7), room for the widest
    # cell shifted by up to 6 sites plus the gap
    need = max(w for w, _ in cells.values()) + (OFFSETS - 1 + GAP_SITES) * sw
    slot = -(-need // (OFFSETS * sw)) * OFFSETS * sw
    per_row = 2 * OFFSETS                       # two orientations x 7 offsets
    width = per_row * slot + GAP_SITES * sw
    rows, comps, nets, where = [], [], [], {}
    for r, (name, rori, oris) in enumerate((n, ro, os_) for n in cells for ro, os_ in ORIENTS):
        y = (2 * r + 1) * sh                    # an empty row between used rows
        rows.append(f"ROW row{r} CoreSite 0 {y} {rori} DO {width // sw} BY 1 STEP {sw} 0 ;")
        for j, (ori, k) in enumerate((o, k) for o in oris for k in range(OFFSETS)):
            inst = f"i{len(where)}"
            where[inst] = name
            comps.append(f"- {inst} {name} + PLACED ( {GAP_SITES * sw + j * slot + k * sw} {y} ) {ori} ;")
            nets += [f"- n_{inst}_{p} ( {inst} {p} ) + USE SIGNAL ;" for p in cells[name][1]]
    Path(path).write_text("\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN ra ;",
        f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {width} {(2 * len(rows) + 1) * sh} ) ;",
        *rows, f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS",
        f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""]))
    return where


def run(lef=CIDRA_LEF, kit_cells=KIT_CELLS, workdir=None, threads=None) -> tuple:
    """Run drt pin_access on all macros of `lef` plus `kit_cells`.

    Returns (sorted [(master, pin)] without access point, {master: (width, pins)} analysed).
    """
    cells = macros(lef)
    if not cells:
        raise RouterAccessError(f"no MACRO in {lef}")
    kit = macros(kit_lef("sg13g2_stdcell.lef"), kit_cells)
    if set(kit_cells) - set(kit):
        raise RouterAccessError(f"not in the kit LEF: {sorted(set(kit_cells) - set(kit))}")
    cells.update({k: v for k, v in kit.items() if k not in cells})
    with tempfile.TemporaryDirectory(prefix="router_access_") as tmp:
        wd = Path(workdir or tmp)
        wd.mkdir(parents=True, exist_ok=True)
        where = write_def(cells, wd / "ra.def")
        (wd / "ra.tcl").write_text(TCL.format(
            tech=kit_lef("sg13g2_tech.lef"), kit=kit_lef("sg13g2_stdcell.lef"),
            lef=Path(lef).resolve(), deff=wd / "ra.def", threads=threads or cores(),
            tracks=_env("FLOW_HOME", "platforms", "ihp-sg13g2", "make_tracks.tcl")))
        try:
            p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(wd / "ra.tcl")],
                               capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise RouterAccessError("openroad not on PATH") from None
        log = p.stdout + p.stderr
        (wd / "ra.log").write_text(log)
    bad = sorted({(where.get(i, m), pin) for i, pin, m in NO_AP.findall(log)})
    # Anything else going wrong must not pass silently as "no pin without access".
    if not bad and (p.returncode or DONE not in log):
        raise RouterAccessError(f"openroad failed (rc {p.returncode}):\n{log[-2000:]}")
    n = NO_AP_COUNT.search(log)
    if n and int(n.group(1)) and not bad:
        raise RouterAccessError(f"drt counts {n.group(1)} pins without access point but names none")
    return bad, cells


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("lef", nargs="?", default=CIDRA_LEF, help="LEF under test (default lib/cidra.lef)")
    ap.add_argument("--workdir", help="keep DEF, Tcl and log here")
    ap.add_argument("--kit", nargs="*", default=KIT_CELLS, help="kit cells for comparison")
    a = ap.parse_args(argv)
    try:
        bad, cells = run(a.lef, a.kit, workdir=a.workdir)
    except RouterAccessError as e:
        print(f"router_access: {e}", file=sys.stderr)
        return 2
    kit = set(a.kit) - set(macros(a.lef))
    print(f"{'master':20} {'pins':>4}  no access point")
    for name, (_, pins) in cells.items():
        miss = [p for m, p in bad if m == name]
        tag = " (kit, comparison)" if name in kit else ""
        print(f"{name:20} {len(pins):4}  {', '.join(miss) or '-'}{tag}")
    fail = [b for b in bad if b[0] not in kit]
    print(f"{len(fail)} CIDRA pin(s) without access point" if fail else "all CIDRA pins accessible")
    return 1 if fail else 0


if __name__ == "__main__":
    sys.exit(main())
