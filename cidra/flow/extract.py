"""Parasitic extraction with Magic (C to substrate and coupling) for post-layout runs.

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


class ExtractError(RuntimeError):
    pass


def magic_extract(gds: Path, top: str, work: Path) -> Path:
    rc = pdk_dir() / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise TechError(f"kit file not found: {rc}")
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}_pex.spice"
    out.unlink(missing_ok=True)
    (work / "extract.tcl").write_text(SCRIPT.format(gds=gds.resolve(), top=top, out=out.name))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                       cwd=work, capture_output=True, text=True, timeout=600)
    (work / "magic.log").write_text(p.stdout + p.stderr)
    if not out.is_file() or f".subckt {top}" not in out.read_text():
        raise ExtractError(f"Magic wrote no netlist for {top}; see {work}/magic.log")
    return out


def extract_cell(lay, layouts: dict, work: Path) -> tuple[str, str, list]:
    """(netlist text, subckt name, ports) of the cell extracted in its sign-off row."""
    gds, _, top = lvs_wrapper(lay, layouts, work)
    text = re.sub(r"\n\+", " ", magic_extract(gds, top, work).read_text())   # join continuations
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
    text = text[:head.start()] + f".subckt {top} {' '.join(ports)}" + text[head.end():]
    return text, top, ports
