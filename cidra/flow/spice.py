"""ngspice with the kit's models, and the DC/AC checks of cells without logic.

Each run gets its own folder with the kit's .spiceinit (it loads the PSP103 OSDI
models, and needs PDK=ihp-sg13g2 in the environment).  Results are read from
`.measure`/`print` lines; a missing value is an error, never a zero.
"""
from __future__ import annotations

import contextlib
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..tech import TechError, pdk_dir
from .. import schematic

# ngspice links libgomp; its idle OpenMP thread spins, and with several ngspice processes
# on the cores each run became up to 20x slower (8 parallel runs of one deck: 18-22 s
# against 0.96 s with a passive wait policy).
OMP_ENV = {"OMP_WAIT_POLICY": "PASSIVE", "OMP_NUM_THREADS": "1"}

# The kit's six Liberty corners: key -> (MOS model section, VDD, temperature C).
# typ and slow are signed off in CI; the other four come from `make corners`.
CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125), "fast": ("mos_ff", 1.32, -40),
           "typ_1p50": ("mos_tt", 1.50, 25), "slow_1p35": ("mos_ss", 1.35, 125),
           "fast_1p65": ("mos_ff", 1.65, -40)}
SIGNOFF_CORNERS = ["typ", "slow"]
EXTRA_CORNERS = [c for c in CORNERS if c not in SIGNOFF_CORNERS]


def corner_stem(corner: str) -> str:
    """The kit's Liberty name stem of a corner, e.g. slow_1p08V_125C, fast_1p32V_m40C."""
    lib, vdd, temp = CORNERS[corner]
    kind = {"mos_tt": "typ", "mos_ss": "slow", "mos_ff": "fast"}[lib]
    return f"{kind}_{vdd:.2f}V_{temp}C".replace(".", "p").replace("-", "m")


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
        env = dict(os.environ, PDK="ihp-sg13g2", **OMP_ENV)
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


# Monte Carlo hook (cidra.study.mc): while set, this text replaces the corner's MOS
# `.lib` line in every deck header() builds; None (the default) leaves decks unchanged.
MODEL_OVERRIDE: str | None = None


@contextlib.contextmanager
def model_override(text: str):
    """Route every bench built inside the block to other model text (e.g. a statistical
    section and an `.option seed=`)."""
    global MODEL_OVERRIDE
    old, MODEL_OVERRIDE = MODEL_OVERRIDE, text
    try:
        yield
    finally:
        MODEL_OVERRIDE = old


def header(corner: str) -> tuple[str, float]:
    lib, vdd, temp = CORNERS[corner]
    models = f".lib cornerMOSlv.lib {lib}\n" if MODEL_OVERRIDE is None else MODEL_OVERRIDE
    return f"{models}.temp {temp}\n", vdd


def _cell_text(name: str, extracted: tuple | None):
    """(netlist text, subckt, ports): the hand schematic, or an extraction's
    (text, subckt, ports) as cidra.flow.extract.extract_cell returns it."""
    return extracted or (schematic.netlist(name), name, None)


def decap_capacitance(name: str, corner: str = "typ", freq: float = 1e6,
                      extracted: tuple | None = None) -> tuple[float, float]:
    """(small-signal VDD-to-VSS capacitance in F, leakage current in A) of a decap."""
    head, vdd = header(corner)
    text, sub, ports = _cell_text(name, extracted)
    deck = (f"* {name} capacitance\n{head}{text}\n"
            f"{instance(sub, {'VDD': 'vdd', 'VSS': '0'}, ports=ports)}V1 vdd 0 DC {vdd} AC 1\n"
            f".control\nop\nlet leak = -i(V1)\nprint leak\nac lin 1 {freq} {freq}\n"
            f"let c = -imag(i(V1)) / (2*{math.pi}*{freq})\nprint c\n.endc\n.end\n")
    out = run(deck)
    return measured(out, "c"), measured(out, "leak")


def dc_levels(name: str, outputs: list, corner: str = "typ", extracted: tuple | None = None) -> dict:
    """DC operating point of a cell's outputs (V), unloaded, with no inputs (tie, spare)."""
    head, vdd = header(corner)
    text, sub, ports = _cell_text(name, extracted)
    nets = {"VDD": "vdd", "VSS": "0", **{o: o.lower() for o in outputs}}
    deck = (f"* {name} levels\n{head}{text}\n{instance(sub, nets, ports=ports)}V1 vdd 0 DC {vdd}\n"
            f".op\n.control\nrun\nprint {' '.join(f'v({o.lower()})' for o in outputs)}\n.endc\n.end\n")
    out = run(deck)
    return {"vdd": vdd, **{o: measured(out, rf"v\({o.lower()}\)") for o in outputs}}
