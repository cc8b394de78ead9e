"""The rule table: every figure CIDRA draws with, read at run time from the kit.

Sources (all under $PDK_ROOT/ihp-sg13g2):
  * site and power rails   libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
                            (SITE CoreSite SIZE; the VSS/VDD RECT of a kit macro)
  * NWell and pSD edges     libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds, measured
                            on EDGE_CELLS (they must all agree, else we stop)
  * rule values by name     libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json
  * GDS layer numbers       libs.tech/klayout/tech/sg13g2.lyp
  * tap pitch               derived from LU.a / LU.b
  * Metal1 edge keep-outs   M1.b and M1.e less the kit's nearest Metal1 to a cell
                            edge (measured on every macro of the stdcell LEF)

Nothing here is a typed-in figure of the process: a missing file or key stops
with a TechError naming both.
"""
from __future__ import annotations

import functools
import json
import math
import os
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

# Kit cells whose NWell and pSD edges define the template: two logic cells and a
# filler, which must agree (sg13g2_decap_4 widens its pSD to the left: not used).
EDGE_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1")
# Kit macro whose rail RECTs give the rail geometry.
RAIL_CELL = "sg13g2_inv_1"
# Layer purposes CIDRA draws on, as named in the kit's .lyp.
LAYER_NAMES = {
    "Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing", "Metal1_pin": "Metal1.pin", "Metal1_text": "Metal1.text",
    "Via1": "Via1.drawing", "Metal2": "Metal2.drawing",
    "pSD": "pSD.drawing", "nSD": "nSD.drawing", "NWell": "NWell.drawing",
    "Recog_diode": "Recog.diode", "prBoundary": "prBoundary.boundary",
}


class TechError(RuntimeError):
    """A kit file or key the rule table needs is missing or malformed."""


def _need(path: Path) -> Path:
    if not path.is_file():
        raise TechError(f"kit file not found: {path}")
    return path


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set (it must point at the folder holding ihp-sg13g2)")
    d = Path(root) / "ihp-sg13g2"
    if not d.is_dir():
        there = sorted(p.name for p in Path(root).iterdir()) if Path(root).is_dir() else []
        raise TechError(f"kit folder not found: {d} (from PDK_ROOT, which holds: "
                        f"{', '.join(there) or 'nothing'})")
    return d


class Rules(dict):
    """Rule values keyed by the kit's rule names ('M1.b' or 'M1_b')."""

    def __init__(self, values: dict, source: Path):
        super().__init__(values)
        self.source = source

    def __getitem__(self, name: str) -> float:
        key = name.replace(".", "_")
        if not dict.__contains__(self, key):
            raise TechError(f"rule {key} not found in {self.source}")
        return float(dict.__getitem__(self, key))


def read_rules(path: Path) -> Rules:
    try:
        data = json.loads(_need(path).read_text())
    except json.JSONDecodeError as e:
        raise TechError(f"{path}: not valid JSON ({e})") from None
    if "drc_rules" not in data:
        raise TechError(f"key drc_rules not found in {path}")
    return Rules(data["drc_rules"], path)


def read_layers(path: Path) -> dict[str, tuple[int, int]]:
    found = {}
    for props in ET.parse(_need(path)).getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if name and src and re.fullmatch(r"\d+/\d+", src.strip()):
            found[name.strip()] = tuple(int(v) for v in src.strip().split("/"))
    out = {}
    for ours, kit in LAYER_NAMES.items():
        if kit not in found:
            raise TechError(f"layer {kit} not found in {path}")
        out[ours] = found[kit]
    return out


def read_site_and_rails(path: Path) -> tuple[float, float, float, float]:
    """(site width, row height, VSS rail y0, VDD rail y1) from the stdcell LEF."""
    text = _need(path).read_text()
    m = re.search(r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise TechError(f"SITE CoreSite SIZE not found in {path}")
    macro = re.search(rf"MACRO {RAIL_CELL}\b(.*?)END {RAIL_CELL}\b", text, re.S)
    if not macro:
        raise TechError(f"MACRO {RAIL_CELL} not found in {path}")

    def first_rect(pin):
        r = re.search(rf"PIN {pin}\b.*?RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)",
                      macro.group(1), re.S)
        if not r:
            raise TechError(f"PIN {pin} RECT of {RAIL_CELL} not found in {path}")
        return [float(v) for v in r.groups()]

    vss, vdd = first_rect("VSS"), first_rect("VDD")
    return float(m.group(1)), float(m.group(2)), vss[1], vdd[3]


def read_macros(path: Path) -> dict:
    """{macro: (width, CLASS)} of every MACRO in a stdcell LEF."""
    found = {m.group(1): (float(m.group(3)), m.group(2).strip())
             for m in re.finditer(r"^MACRO (\S+)\n(?:.*\n)*?\s*CLASS ([^;]+);(?:.*\n)*?\s*SIZE ([\d.]+) BY",
                                  _need(path).read_text(), re.M)}
    if not found:
        raise TechError(f"no MACRO with CLASS and SIZE found in {path}")
    return found


def read_cells(gds: Path) -> dict:
    """{cell name: gdstk.Cell} of a GDS library."""
    import gdstk

    return {c.name: c for c in gdstk.read_gds(str(_need(gds))).cells}


def measure_edges(gds: Path, cells: dict, layers: dict) -> dict[str, float]:
    """NWell and pSD edges of EDGE_CELLS (cells: read from gds), relative to each cell's
    prBoundary."""
    import gdstk

    results = []
    for name in EDGE_CELLS:
        if name not in cells:
            raise TechError(f"cell {name} not found in {gds}")
        c = cells[name]

        def boxes(key):
            lay, dt = layers[key]
            polys = gdstk.boolean(c.get_polygons(layer=lay, datatype=dt), [], "or")
            return sorted((tuple(map(tuple, p.bounding_box())) for p in polys), key=lambda b: b[0][1])

        bound = boxes("prBoundary")
        nwell = boxes("NWell")
        psd = boxes("pSD")
        if len(bound) != 1 or len(nwell) != 1 or len(psd) < 2:
            raise TechError(f"{gds}: {name} lacks one prBoundary, one NWell and two pSD regions")
        (bx0, by0), (bx1, by1) = bound[0]
        (nx0, ny0), (nx1, ny1) = nwell[0]
        (tx0, ty0), (tx1, ty1) = psd[0]       # substrate-tie strip on the VSS rail
        (px0, py0), (px1, py1) = psd[-1]      # PMOS region
        results.append(dict(
            nwell_y0=ny0 - by0, nwell_y1=ny1 - by0, nwell_ext_x=bx0 - nx0,
            psd_y0=py0 - by0, psd_y1=py1 - by0, psd_ext_x=bx0 - px0,
            tie_psd_half=ty1 - by0))
    ref = {k: round(v, 4) for k, v in results[0].items()}
    for name, r in zip(EDGE_CELLS, results):
        for k, v in r.items():
            if abs(v - ref[k]) > 1e-6:
                raise TechError(f"{gds}: {k} of {name} ({v}) differs from {EDGE_CELLS[0]} ({ref[k]})")
    return ref


def measure_m1_clearance(gds: Path, cells: dict, lef: Path, layers: dict, rail_w: float) -> float:
    """The kit's nearest Metal1 to a cell's left or right edge (rails excluded), over
    every macro of the stdcell LEF (cells: read from gds): what a neighbour of a CIDRA
    cell may bring to the seam."""
    import gdstk

    names = read_macros(lef)
    m1, bound = layers["Metal1"], layers["prBoundary"]
    nearest = math.inf
    for name in names:
        if name not in cells:
            raise TechError(f"macro {name} of {lef} not found in {gds}")
        c = cells[name]
        w = max(p.bounding_box()[1][0] for p in c.get_polygons(layer=bound[0], datatype=bound[1]))
        h = max(p.bounding_box()[1][1] for p in c.get_polygons(layer=bound[0], datatype=bound[1]))
        band = gdstk.rectangle((-1, rail_w / 2), (w + 1, h - rail_w / 2))
        for p in gdstk.boolean(c.get_polygons(layer=m1[0], datatype=m1[1]), band, "and"):
            (x0, _), (x1, _) = p.bounding_box()
            nearest = min(nearest, x0, w - x1)
    if nearest == math.inf:
        raise TechError(f"{gds}: no Metal1 found in the macros of {lef}")
    return round(nearest, 4)


@dataclass(frozen=True)
class Tech:
    rules: Rules
    layers: dict
    site: float          # site width
    height: float        # row height
    rail_w: float        # Metal1 rail width, centred on each row edge
    edges: dict          # measured NWell/pSD edges (see measure_edges)
    tap_pitch: float     # max centre-to-centre distance of two tap cells (site multiple)
    kit_m1_edge: float   # the kit's nearest Metal1 (rails excluded) to a cell edge
    sources: dict = field(default_factory=dict)

    @property
    def grid(self) -> float:
        return self.rules["grid"]

    @property
    def m1_edge(self) -> float:
        """M1.b keep-out of Metal1 from a cell's left and right edges: a kit neighbour's
        nearest Metal1 or a CIDRA neighbour's keep-out stays M1.b away."""
        r = self.rules
        return self.snap(max(r["M1_b"] / 2, r["M1_b"] - self.kit_m1_edge))

    @property
    def m1_edge_long(self) -> float:
        """M1.e keep-out, for Metal1 running more than M1_e_cr along the edge (it may be,
        or face, a line wider than M1_e_w)."""
        r = self.rules
        return self.snap(max(r["M1_e"] / 2, r["M1_e"] - self.kit_m1_edge))

    def snap(self, v: float, up: bool = True) -> float:
        """Round v onto the manufacturing grid (outwards when up)."""
        g = self.grid
        n = v / g
        n = math.ceil(n - 1e-6) if up else math.floor(n + 1e-6)
        return round(n * g, 4)


def load(rules_json: Path | None = None) -> Tech:
    kit = pdk_dir()
    lef = kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    gds = kit / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    lyp = kit / "libs.tech/klayout/tech/sg13g2.lyp"
    rules_json = Path(rules_json) if rules_json else \
        kit / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    rules = read_rules(rules_json)
    layers = read_layers(lyp)
    site, height, vss_y0, vdd_y1 = read_site_and_rails(lef)
    rail_w = round(-2 * vss_y0, 4)
    if abs((vdd_y1 - height) * 2 - rail_w) > 1e-6:
        raise TechError(f"{lef}: VDD and VSS rails of {RAIL_CELL} differ in width")
    cells = read_cells(gds)
    edges = measure_edges(gds, cells, layers)
    # A tap serves both sides: any Activ must lie within LU.a (P+ in NWell to NWell
    # tie) and LU.b (N+ in PWell to substrate tie) of a tie, so two taps may stand
    # at most 2*min(LU.a, LU.b) apart, counted in whole sites.
    lu = min(rules["LU_a"], rules["LU_b"])
    tap_pitch = round(math.floor(2 * lu / site) * site, 4)
    return Tech(rules, layers, site, height, rail_w, edges, tap_pitch,
                measure_m1_clearance(gds, cells, lef, layers, rail_w),
                dict(lef=lef, gds=gds, lyp=lyp, rules=rules_json))


@functools.lru_cache(maxsize=None)
def tech() -> Tech:
    """The kit's table, read once per process."""
    return load()
