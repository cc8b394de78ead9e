"""LEF writer and the LEF-versus-layout check.

Every Metal1 rectangle a cell draws is sorted by connectivity: rectangles
connected (through Metal1) to a pin shape become that pin's PORT, the rest OBS,
with any Via1 and Metal2 (inner nets only).
So the router sees the whole net of a pin, as in the kit's LEF.
"""
from __future__ import annotations

import re

import gdstk

from ..cells import CELLS

# CIDRA_TIES: on a cell wider than a tap gap, which carries its own ties, the tie centres
# (um from the left edge) for a block's tap step (block/tapcell.tcl reads it).
HEADER = ('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
          'PROPERTYDEFINITIONS\n  MACRO CIDRA_TIES STRING ;\nEND PROPERTYDEFINITIONS\n')


def _f(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".")


def layer_rects(lay, layer: str = "Metal1") -> list:
    lay_no, dt = lay.t.layers[layer]
    rects = []
    for p in lay.cell.polygons:
        if p.layer == lay_no and p.datatype == dt:
            (x0, y0), (x1, y1) = p.bounding_box()
            rects.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return rects


def _touch(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def classify(lay) -> tuple[dict, list]:
    """({pin: [rects]}, [obs rects]) by flood fill over touching Metal1 rectangles."""
    rects = layer_rects(lay)
    owner = [None] * len(rects)
    for name, pin in lay.pins.items():
        stack = [i for i, r in enumerate(rects) if any(_touch(r, p) for p in pin["rects"])]
        while stack:
            i = stack.pop()
            if owner[i] is not None:
                if owner[i] != name:
                    raise ValueError(f"{lay.name}: pins {owner[i]} and {name} are shorted on Metal1")
                continue
            owner[i] = name
            stack += [j for j, r in enumerate(rects) if owner[j] is None and _touch(rects[i], r)]
    ports = {n: sorted({r for r, o in zip(rects, owner) if o == n}) for n in lay.pins}
    obs = sorted({r for r, o in zip(rects, owner) if o is None})
    return ports, obs


def macro(lay) -> str:
    spec = CELLS[lay.name]
    ports, obs = classify(lay)
    out = [f"MACRO {lay.name}", f"  CLASS {spec.lef_class} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {lay.name} 0 0 ;", f"  SIZE {_f(lay.width)} BY {_f(lay.height)} ;",
           "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    if getattr(lay, "ties", None):
        out.append(f'  PROPERTY CIDRA_TIES "{" ".join(_f(x) for x in lay.ties)}" ;')
    for name, pin in lay.pins.items():
        out += [f"  PIN {name}", f"    DIRECTION {pin['direction']} ;", f"    USE {pin['use']} ;"]
        if pin["use"] in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")
        for kind, area in getattr(lay, "antenna", {}).get(name, {}).items():
            out.append(f"    ANTENNA{kind}AREA {area:.4f} LAYER Metal1 ;")
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        RECT {' '.join(_f(v) for v in r)} ;" for r in ports[name]]
        out += ["    END", f"  END {name}"]
    # Via1/Metal2 only carry inner nets (the split muxes' DYN2B jumper): all OBS
    upper = {layer: sorted(layer_rects(lay, layer)) for layer in ("Via1", "Metal2")}
    if obs or any(upper.values()):
        out.append("  OBS")
        for layer, rects in (("Metal1", obs), *upper.items()):
            if rects:
                out.append(f"    LAYER {layer} ;")
                out += [f"      RECT {' '.join(_f(v) for v in r)} ;" for r in rects]
        out.append("  END")
    out.append(f"END {lay.name}")
    return "\n".join(out) + "\n"


def write_lef(layouts: dict) -> str:
    return HEADER + "\n" + "\n".join(macro(l) for l in layouts.values()) + "\nEND LIBRARY\n"


# ---- LEF versus layout -------------------------------------------------------
def parse_pins(lef: str) -> dict:
    """{macro: {pin: [rects]}} from LEF text (Metal1 PORT rectangles)."""
    result = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\b", lef, re.S | re.M):
        pins = {}
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\b", m.group(2), re.S | re.M):
            pins[p.group(1)] = [tuple(float(v) for v in r.split())
                                for r in re.findall(r"RECT ([-\d. ]+) ;", p.group(2))]
        result[m.group(1)] = pins
    return result


def lef_vs_layout(lef: str, layouts: dict) -> list:
    """Problems where a LEF pin is not on its own net's Metal1 in the layout."""
    problems = []
    parsed = parse_pins(lef)
    for name, lay in layouts.items():
        if name not in parsed:
            problems.append(f"{name}: no MACRO in LEF")
            continue
        ports, _ = classify(lay)
        for pin, rects in parsed[name].items():
            if pin not in ports:
                problems.append(f"{name}: LEF pin {pin} has no pin in the layout")
                continue
            own = [gdstk.rectangle(r[:2], r[2:]) for r in ports[pin]]
            for r in rects:
                outside = gdstk.boolean(gdstk.rectangle(r[:2], r[2:]), own, "not")
                if any(p.area() > 1e-6 for p in outside):
                    problems.append(f"{name}: LEF pin {pin} RECT {r} is off the layout's {pin} Metal1")
        for pin in ports:
            if pin not in parsed[name]:
                problems.append(f"{name}: layout pin {pin} missing from LEF")
    return problems
