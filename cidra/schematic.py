"""Hand-written schematics (schematics/<cell>.sp) made ready for a simulator or LVS.

The files are written by hand; sizes of the dynamic cells appear as {name}
placeholders whose values (um) come from the sizing table lib/sizing.json.
`netlist()` inlines `.include` files (each once) and substitutes the sizes.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "schematics"
SIZING = ROOT / "lib" / "sizing.json"


def path(name: str) -> Path:
    p = SCHEMATICS / f"{name}.sp"
    if not p.is_file():
        raise FileNotFoundError(f"hand schematic missing: {p}")
    return p


def sizes(name: str, table: Path = SIZING) -> dict:
    cells = json.loads(table.read_text())["cells"]
    return dict(cells.get(name, {}))


def netlist(name: str, params: dict | None = None) -> str:
    """Flat text of the cell's schematic: includes inlined, sizes substituted."""
    params = sizes(name) if params is None else params
    seen, out = set(), []

    def add(p: Path):
        if p in seen:
            return
        seen.add(p)
        for line in p.read_text().splitlines():
            m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if m:
                add((p.parent / m.group(1).strip("'\"")).resolve())
            else:
                out.append(line)

    add(path(name).resolve())
    text = "\n".join(out) + "\n"

    def value(m):
        key = m.group(1)
        if key not in params:
            raise KeyError(f"{name}: size {{{key}}} not in the sizing table {SIZING}")
        return f"{params[key]:g}u"
    return re.sub(r"\{(\w+)\}", value, text)


def ports(name: str) -> list:
    m = re.search(rf"^\.subckt\s+{name}\b([^\n]*)", path(name).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{path(name)}: no .subckt {name}")
    return m.group(1).split()
