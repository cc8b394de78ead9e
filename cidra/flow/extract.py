"""Parasitic extraction with Magic (C to substrate and coupling) for post-layout runs.

C only is the default: R+C (Magic's extresist) moved the CLK->Z delay of the widest
cell, cidra_sspd_mux16_x1, by less than 2 % (reports/extraction.md, made by
`python -m cidra.flow.extract --compare-rc CELL`).

A tapless cell is extracted inside its sign-off row (tap | cell | tap), so that its
bulks are tied as in a real row; the netlist's .subckt line gives the port order,
and benches instantiate it by name (cidra.flow.spice.instance with ports=...).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ..tech import TechError, pdk_dir
from .. import schematic
from .signoff import lvs_wrapper

SCRIPT = """gds readonly true
gds read {gds}
load {top}
extract style ngspice()
extract do local
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""
# R+C: resistor networks from extresist on top of the C extraction
RC_STEPS = ("extract do resistance\nextract all\next2sim labels on\next2sim\n"
            "extresist tolerance 10\nextresist all\n")


class ExtractError(RuntimeError):
    pass


def magic_extract(gds: Path, top: str, work: Path, resistance: bool = False) -> Path:
    rc = pdk_dir() / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise TechError(f"kit file not found: {rc}")
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}_pex.spice"
    out.unlink(missing_ok=True)
    script = SCRIPT.format(gds=gds.resolve(), top=top, out=out.name)
    if resistance:
        script = script.replace("extract all\n", RC_STEPS).replace(
            "ext2spice subcircuit", "ext2spice extresist on\next2spice subcircuit")
    (work / "extract.tcl").write_text(script)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                       cwd=work, capture_output=True, text=True, timeout=600)
    (work / "magic.log").write_text(p.stdout + p.stderr)
    if not out.is_file() or f".subckt {top}" not in out.read_text():
        raise ExtractError(f"Magic wrote no netlist for {top}; see {work}/magic.log")
    return out


def extract_cell(lay, layouts: dict, work: Path, resistance: bool = False) -> tuple[str, str, list]:
    """(netlist text, subckt name, ports) of the cell extracted in its sign-off row."""
    gds, _, top = lvs_wrapper(lay, layouts, work)
    text = re.sub(r"\n\+", " ", magic_extract(gds, top, work, resistance).read_text())   # joined lines
    # a gate of zero length is poly touching Activ where no device was drawn
    bad = re.findall(r"^\S+ .*\bl=0(?:\s|$)", text, re.M)
    if bad:
        raise ExtractError(f"{lay.name}: Magic extracted a zero-length device: {bad[0][:80]}")
    head = re.search(rf"^\.subckt {top}\b(.*)$", text, re.M)
    ports = head.group(1).split()
    # Magic does not always make a labelled net a port (seen on a pin bar at the
    # row's right end); a schematic port that is a named net of the body is added.
    body = text[head.end():]
    for p in schematic.ports(lay.name):
        if p not in ports:
            if not re.search(rf"(?<![\w#]){re.escape(p)}(?![\w#])", body):
                raise ExtractError(f"{lay.name}: port {p} not found in the extracted netlist")
            ports.append(p)
    text = text[:head.start()] + f".subckt {top} {' '.join(ports)}" + _sorted_caps(text[head.end():])
    return text, top, ports


def _sorted_caps(body: str) -> str:
    """Magic writes the parasitic capacitors in a different order on each run: sort
    them by their nodes (and renumber), so one layout always gives one netlist text
    (and ngspice the same numbers); zero-valued capacitors are left out."""
    lines = body.split("\n")
    caps = sorted((l.split()[1:] for l in lines if re.match(r"C\S* \S+ \S+ \S+$", l)
                   and not re.fullmatch(r"0+(\.0*)?f?", l.split()[3])), key=lambda f: (f[0], f[1], f[2]))
    rest = [l for l in lines if not re.match(r"C\S* \S+ \S+ \S+$", l)]
    k = next(i for i, l in enumerate(rest) if l.startswith(".ends"))
    return "\n".join(rest[:k] + [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(caps)] + rest[k:])


def compare_rc(name: str, corner: str = "typ") -> str:
    """A Markdown table: the mid-grid CLK->Z arc of a mux on its C and its R+C extraction."""
    import tempfile
    from ..cells import CELLS
    from . import charlib
    lays = {n: CELLS[n].build() for n in (name, "cidra_tap", "cidra_decap_4")}
    g = charlib.grids(corner)
    slew, load = g.slew[3], g.load[3]
    rows = {}
    for label, rc in (("C", False), ("R+C", True)):
        with tempfile.TemporaryDirectory(prefix="rc_") as tmp:
            text, top, ports = extract_cell(lays[name], lays, Path(tmp), rc)
        n_r = len(re.findall(r"^R", text, re.M))
        arc = charlib.Mux(charlib.Dut(name, text, top, ports), corner, g).arc(slew, load)
        rows[label] = (n_r, arc["rise"][0], arc["fall"][0])
    c = rows["C"]
    out = [f"CLK->Z of {name} at {corner}, CLK slew {slew} ns, load {load} pF:", "",
           "| extraction | resistors | rise ns | fall ns | rise change | fall change |", "|---|---|---|---|---|---|"]
    for label, (n_r, r, f) in rows.items():
        out.append(f"| {label} | {n_r} | {r:.4f} | {f:.4f} | {100 * (r / c[1] - 1):+.2f} % | "
                   f"{100 * (f / c[2] - 1):+.2f} % |")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="Magic extraction: compare C and R+C on one mux")
    ap.add_argument("--compare-rc", required=True, metavar="CELL")
    ap.add_argument("--corner", default="typ")
    a = ap.parse_args()
    print(compare_rc(a.compare_rc, a.corner))
