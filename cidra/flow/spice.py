"""ngspice with the kit's models, and the DC/AC checks of cells without logic.

Each run gets its own folder with the kit's .spiceinit (it loads the PSP103 OSDI
models, and needs PDK=ihp-sg13g2 in the environment).  Results are read from
`.measure`/`print` lines; a missing value is an error, never a zero.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..tech import TechError, pdk_dir
from .. import schematic

CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125)}


class SpiceError(RuntimeError):
    pass


def run(deck: str, workdir: Path | None = None) -> str:
    init = pdk_dir() / "libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise TechError(f"kit file not found: {init}")
    with tempfile.TemporaryDirectory() as tmp:
        d = Path(workdir or tmp)
        d.mkdir(parents=True, exist_ok=True)
        shutil.copy(init, d / ".spiceinit")
        (d / "deck.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env,
                           capture_output=True, text=True, timeout=1800)
    out = p.stdout + p.stderr
    if p.returncode != 0 or re.search(r"^\s*Error", out, re.M | re.I):
        raise SpiceError(f"ngspice failed (exit {p.returncode}):\n{out[-2000:]}")
    return out


def measured(out: str, name: str) -> float:
    m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", out, re.M | re.I)
    if not m:
        raise SpiceError(f"measurement {name} missing from ngspice output")
    return float(m.group(1))


def instance(name: str, nets: dict, ref: str = "X1", ports: list | None = None) -> str:
    """An X line for cell `name`, ports connected by name, in its .subckt order
    (the hand schematic's, unless an extracted netlist's ports are given)."""
    ports = ports or schematic.ports(name)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise SpiceError(f"{name}: no net given for port(s) {missing}")
    return f"{ref} {' '.join(nets[p] for p in ports)} {name}\n"


def header(corner: str) -> tuple[str, float]:
    lib, vdd, temp = CORNERS[corner]
    return f".lib cornerMOSlv.lib {lib}\n.temp {temp}\n", vdd


def decap_capacitance(name: str, corner: str = "typ", freq: float = 1e6) -> float:
    """Small-signal VDD-to-VSS capacitance (F) of a decap's hand schematic."""
    head, vdd = header(corner)
    deck = (f"* {name} capacitance\n{head}{schematic.netlist(name)}"
            f"{instance(name, {'VDD': 'vdd', 'VSS': '0'})}V1 vdd 0 DC {vdd} AC 1\n"
            f".ac lin 1 {freq} {freq}\n.control\nrun\n"
            f"let c = -imag(i(V1)) / (2*{math.pi}*{freq})\nprint c\n.endc\n.end\n")
    return measured(run(deck), "c")


def tie_levels(name: str = "cidra_tiehilo", corner: str = "typ") -> dict:
    """DC operating point of HI and LO at a corner (V), outputs unloaded."""
    head, vdd = header(corner)
    deck = (f"* {name} levels\n{head}{schematic.netlist(name)}"
            f"{instance(name, {'HI': 'hi', 'LO': 'lo', 'VDD': 'vdd', 'VSS': '0'})}V1 vdd 0 DC {vdd}\n"
            f".op\n.control\nrun\nprint v(hi) v(lo)\n.endc\n.end\n")
    out = run(deck)
    return {"vdd": vdd, "HI": measured(out, r"v\(hi\)"), "LO": measured(out, r"v\(lo\)")}
