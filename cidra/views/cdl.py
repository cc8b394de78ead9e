"""CDL view (lib/cidra.cdl): every cell's hand schematic, for LVS of a block that uses them.

The text is cidra.schematic.netlist of each cell (sizes from lib/sizing.json) with the
kit devices written as M/D cards, as in the kit's own sg13g2_stdcell.cdl, each .subckt
once (shared ones such as cidra_rfleg and cidra_cpg included), and a `*.PININFO` line
per cell from its layout's pin directions.  Never derived from the layout's devices.
"""
from __future__ import annotations

import re

from .. import schematic
from ..cells import CELLS

# Kit devices that ngspice instantiates as subcircuits (X cards) but KLayout's LVS
# reader knows only as primitive devices: prefix letter for each.
KIT_DEVICES = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "dantenna": "D", "dpantenna": "D"}
PININFO = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)([^\n]*).*?^\.ends\b[^\n]*$", re.S | re.M | re.I)


class CdlError(ValueError):
    pass


def for_klayout(spice: str) -> str:
    """Rewrite X cards of kit devices as M/D cards; everything else is unchanged."""
    out = []
    for line in spice.splitlines():
        f = line.split()
        if f and f[0][0] in "xX":
            model = next((w for w in f[1:] if "=" not in w and w.lower() in KIT_DEVICES), None)
            if model:
                line = KIT_DEVICES[model.lower()] + line.strip()[1:]
        out.append(line)
    return "\n".join(out) + "\n"


def write_cdl(layouts: dict) -> str:
    """The library's CDL text; layouts (name -> Layout) give the pin directions."""
    seen: dict[str, str] = {}
    out = ["* CIDRA standard cells for IHP SG13G2: hand schematics (schematics/*.sp, sizes from\n"
           "* lib/sizing.json), kit devices as M/D cards.  Written by cidra.views.cdl: do not edit."]
    for name in CELLS:
        for m in _SUBCKT.finditer(for_klayout(schematic.netlist(name))):
            sub, body = m.group(1), m.group(0)
            if sub in seen:
                if seen[sub].split() != body.split():
                    raise CdlError(f"two different definitions of subckt {sub}")
                continue
            seen[sub] = body
            if sub in layouts:
                pins, ports = layouts[sub].pins, m.group(2).split()
                absent = [p for p in ports if p not in pins]
                if absent:
                    raise CdlError(f"{sub}: schematic ports {absent} are not pins of the layout")
                info = " ".join(f"{p}:{PININFO[pins[p]['direction']]}" for p in ports)
                head, rest = body.split("\n", 1)
                body = f"{head}\n*.PININFO {info}\n{rest}"
            out.append(body)
    missing = [n for n in CELLS if n not in seen]
    if missing:
        raise CdlError(f"no subckt for {missing}")
    return "\n\n".join(out) + "\n"
