"""Datasheets: one Markdown page per cell (function, pins, size, layout picture, key
numbers at the typ and slow corners, delays and leakage at all six kit corners, the kit
cells it replaces) and an index, read from the Liberty files in lib/, the cell list and
the layouts.  Deterministic output.

    python -m cidra.views.datasheet [--lib-dir lib] [--out lib/datasheets]
"""
from __future__ import annotations

import argparse
import io
import re
from functools import lru_cache
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from PIL import Image  # noqa: E402

from . import liberty as lv  # noqa: E402
from .area import tree as kit_tree, tree_levels  # noqa: E402
from ..cells import CELLS  # noqa: E402
from ..flow import edge as ed  # noqa: E402
from ..flow.spice import CORNERS as SPICE_CORNERS, SIGNOFF_CORNERS, corner_stem  # noqa: E402

CORNERS = {c: f"cidra_{corner_stem(c)}" for c in SPICE_CORNERS}
LABELS = {c: f"{c.split('_')[0]} {vdd:.2f} V {temp} C" for c, (_, vdd, temp) in SPICE_CORNERS.items()}
DELAY_I, CONS_I = 3, 1          # grid points used: delay slew/load 3 of 0..6; constraint slew 1 of 0..3
LAYERS = {"NWell": "#b6e3a8", "pSD": "#f3e38c", "Activ": "#2ca02c", "GatPoly": "#d62728",
          "Metal1": "#1f5fd0", "Cont": "#111111", "Via1": "#7a3fbf", "Metal2": "#e377c2"}
REPLACES = {"cidra_tiehilo": {"sg13g2_tiehi": 1, "sg13g2_tielo": 1},
            "cidra_decap_4": {"sg13g2_decap_4": 1}, "cidra_decap_8": {"sg13g2_decap_8": 1},
            "cidra_decap_16": {"sg13g2_decap_8": 2}, "cidra_antenna": {"sg13g2_antennanp": 1},
            "cidra_spare": {"sg13g2_inv_1": 1, "sg13g2_nand2_1": 1, "sg13g2_nor2_1": 1}}
NO_KIT = {"cidra_cpg": "none: the CPG is part of the SSPD muxes, with no kit equivalent",
          "tap": "none: the kit's cells are self-tapped, so there is no kit tap cell to replace"}

# ------------------------------------------------------------------ Liberty access


def read_lib(path: Path) -> dict:
    """cell name -> cell Group ({} if the file is missing)."""
    return {g.args[0]: g for g in lv.parse(path.read_text()).find("cell")} if path.is_file() else {}


@lru_cache(maxsize=None)
def kit_cell(corner: str, name: str) -> lv.Group:
    from ..flow.charlib import kit_liberty
    text = kit_liberty(corner).read_text()
    m = re.search(rf"^\s*cell \({name}\) \{{.*?(?=^\s*cell \(|\Z)", text, re.M | re.S)
    return lv.parse(f"library (kit) {{\n{m.group(0)}\n}}\n").one("cell", name)


def pin(cell, name):
    got = cell.find("pin", name) if cell is not None else []
    return got[0] if got else None


def timings(p, ttype=None, related=None) -> list:
    return [t for t in (p.find("timing") if p is not None else [])
            if (ttype is None or t.attrs.get("timing_type") == ttype)
            and (related is None or re.fullmatch(related, t.attrs.get("related_pin", "")))]


def axes(tab) -> tuple:
    return lv.floats(tab.attrs["index_1"]), lv.floats(tab.attrs.get("index_2", ["0"]))


def interp(tab, x: float, y: float) -> float:
    """2-D table value at (slew x, load y), linear in each axis (end segments extrapolate)."""
    i1, i2 = axes(tab)
    rows = lv.table_values(tab)

    def seg(ix, q):
        k = max(0, min(len(ix) - 2, sum(1 for a in ix if a <= q) - 1))
        return k, (q - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    lo = [rows[a][j] + fa * (rows[a + 1][j] - rows[a][j]) for j in (b, b + 1)]
    return lo[0] + fb * (lo[1] - lo[0])


def delay_grid(cell) -> tuple:
    """(slews, loads) of the cell's first delay table."""
    for p in cell.find("pin"):
        for t in timings(p):
            for k in ("cell_rise", "cell_fall"):
                if t.find(k):
                    return axes(t.find(k)[0])
    raise KeyError("no delay table")


def kit_cap(corner: str, cell: str, p: str) -> float:
    return float(pin(kit_cell(corner, cell), p).attrs["capacitance"])


def kit_tree_delay(corner: str, n: int, kind: str, slew: float, load: float) -> float:
    """The kit n:1 tree (area.tree_levels), worst S->X arc of each level at `slew`; each
    level drives the next level's data pin capacitance, the last one `load`."""
    def worst(cell, c):
        x = pin(kit_cell(corner, cell), "X")
        return max(interp(t.find(kind)[0], slew, c) for t in timings(x, "combinational", r"S\d*"))
    cells = [c for c, _ in tree_levels(n)]
    loads = [kit_cap(corner, nxt, "A0") for nxt in cells[1:]] + [load]
    return sum(worst(c, l) for c, l in zip(cells, loads))

# ------------------------------------------------------------------ pictures


def _save(fig, path: Path):
    """PNG at a fixed dpi, without version strings, reduced to a 128-colour palette (size)."""
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100, metadata={"Software": None})
    plt.close(fig)
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buf).convert("RGB").quantize(128, dither=Image.Dither.NONE).save(path, optimize=True)


def layout_png(lay, path: Path):
    w, h = lay.width, lay.t.height
    scale = min(560 / w, 300 / h)                     # px per um
    leg = 0.25                                        # legend strip, inches
    fig = plt.figure(figsize=(6, (h * scale + 24) / 100 + leg))
    ax = fig.add_axes([0.02, leg / fig.get_figheight() + 0.02, 0.96, 1 - leg / fig.get_figheight() - 0.04])
    by = {}
    for poly in lay.cell.polygons:
        by.setdefault((poly.layer, poly.datatype), []).append(poly.points)
    handles = []
    for name, color in LAYERS.items():
        polys = by.get(lay.t.layers.get(name))
        if name in lay.t.layers and polys:
            ax.add_collection(PolyCollection(polys, facecolors=color, edgecolors=color,
                                             alpha=0.45, linewidths=0.3))
            handles.append(Patch(facecolor=color, alpha=0.45, label=name))
    ax.plot([0, w, w, 0, 0], [0, 0, h, h, 0], color="k", lw=0.6)
    for name, p in lay.pins.items():
        x0, y0, x1, y1 = p["rects"][0]
        ax.text((x0 + x1) / 2, (y0 + y1) / 2, name, ha="center", va="center", fontsize=6 if w < 20 else 5,
                color="k", rotation=90 if x1 - x0 < y1 - y0 and w > 4 else 0)
    ax.set_xlim(-0.3, w + 0.3)
    ax.set_ylim(-0.35, h + 0.35)
    ax.set_aspect("equal")
    ax.axis("off")
    fig.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=6, frameon=False)
    _save(fig, path)


def delay_png(name: str, libs: dict, n: int, path: Path):
    fig, ax = plt.subplots(figsize=(6, 3.4))
    colors = {"cell_rise": "tab:red", "cell_fall": "tab:blue", "precharge fall": "tab:green"}
    for corner, ls in (("typ", "-"), ("slow", "--")):
        cell = libs[corner].get(name)
        if cell is None:
            continue
        slews, loads = delay_grid(cell)
        ev = lv.eval_arc(cell).attrs["timing_type"]
        for t in timings(pin(cell, "Z"), None, "CLK"):
            for g in [g for g in t.groups if g.kind.startswith("cell_")]:
                # a footless mux's arc on the other edge is its precharge
                what = "precharge fall" if t.attrs["timing_type"] != ev else g.kind
                ax.plot(loads, lv.table_values(g)[DELAY_I], ls, color=colors[what], marker=".",
                        label=f"CIDRA {what.replace('cell_', '')}, {corner}")
        for kind, color in (("cell_rise", "0.45"), ("cell_fall", "0.7")):
            ax.plot(loads, [kit_tree_delay(corner, n, kind, slews[DELAY_I], c) for c in loads], ls,
                    color=color, label=f"kit tree {kind[5:]}, {corner}")
    ax.set_title(f"{name}: CLK->Z at input slew {slews[DELAY_I]} ns (typ solid, slow dashed)", fontsize=8)
    ax.set_xlabel("output load (pF)")
    ax.set_ylabel("CLK->Z delay (ns)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    _save(fig, path)

# ------------------------------------------------------------------ pages


def fmt(v, unit="", scale=1.0) -> str:
    x = None if v is None else v * scale
    return "-" if x is None else f"{x:.4g}{unit}" if abs(x) < 1e4 else f"{x:.0f}{unit}"


def table(cell, p: str, ttype: str | None, kind: str, when: str | None = None) -> lv.Group:
    """The `kind` table of pin p's first timing arc of type ttype, or (ttype None) of its
    internal_power group with that `when`."""
    if ttype is None:
        g = [w for w in pin(cell, p).find("internal_power") if w.attrs.get("when") == when][0]
    else:
        g = timings(pin(cell, p), ttype)[0]
    return g.find(kind)[0]


def key_rows(name: str, libs: dict) -> list:
    """[(quantity, condition, {corner: value text})] for the side-by-side table."""
    rows = []

    def add(q, cond, get, unit=" ps", scale=1e3):
        vals = {}
        for c, lib in libs.items():
            try:
                vals[c] = fmt(get(lib[name]), unit, scale) if name in lib else "not characterised"
            except (KeyError, IndexError, AttributeError):
                vals[c] = "-"
        rows.append((q, cond, vals))

    ref = next((lib[name] for lib in libs.values() if name in lib), None)
    pins = ref.find("pin") if ref is not None else []
    mux = pin(ref, "CLK") is not None and pin(ref, "Z") is not None
    if any(timings(p) for p in pins if p.args[0] != "CLK"):
        slews, loads = delay_grid(ref)
        s, c = slews[DELAY_I], loads[DELAY_I]
        fo4 = 8 * kit_cap("typ", "sg13g2_inv_1", "A")
        points = ((c, f"{c} pF"), (fo4, f"{fo4:.4f} pF (2 x FO4)")) if mux else ((c, f"{c} pF"),)
        ev = lv.eval_arc(ref).attrs["timing_type"] if mux else None
        for p in pins:
            for t in timings(p, None, "CLK"):
                tt = t.attrs["timing_type"]
                for kind in [g.kind for g in t.groups if g.kind in ("cell_rise", "cell_fall")]:
                    label = "precharge fall" if mux and tt != ev else kind[5:]
                    for load, what in points:
                        add(f"CLK->{p.args[0]} {label} ({tt})", f"slew {s} ns, load {what}",
                            lambda cell, o=p.args[0], tt=tt, k=kind, b=load: interp(table(cell, o, tt, k), s, b))
    if mux:
        n = int(re.search(r"mux(\d+)", name).group(1))
        for kind in ("cell_rise", "cell_fall"):
            for load, what in points:
                rows.append((f"kit tree S->X {kind[5:]} (reference)", f"slew {s} ns, load {what}",
                             {k: fmt(kit_tree_delay(k, n, kind, s, load), " ps", 1e3) for k in libs}))
        for p in ("D0", "S0"):
            for t in timings(pin(ref, p), None, "CLK"):
                for g in t.groups:
                    tt, (cd, cc) = t.attrs["timing_type"], axes(g)
                    add(f"{p} {tt} {g.kind.split('_')[0]}", f"{p} slew {cd[CONS_I]} ns, CLK slew {cc[CONS_I]} ns",
                        lambda cell, p=p, tt=tt, k=g.kind: lv.table_values(table(cell, p, tt, k))[CONS_I][CONS_I])
        mpw = timings(pin(ref, "CLK"), "min_pulse_width")
        for k, what in (("rise_constraint", "high"), ("fall_constraint", "low")) if mpw else ():
            add(f"CLK min_pulse_width {what}", f"CLK slew {axes(mpw[0].groups[0])[0][CONS_I]} ns",
                lambda cell, k=k: lv.table_values(table(cell, "CLK", "min_pulse_width", k))[0][CONS_I])
    for pw in pin(ref, "CLK").find("internal_power") if pin(ref, "CLK") is not None else []:
        when = pw.attrs.get("when")
        ps = axes(pw.find("rise_power")[0])[0][DELAY_I]
        state = {"Z": ", a cycle holding Z = 1", "!Z": ", a cycle holding Z = 0"}.get(when, "")
        for k in ("rise_power", "fall_power"):
            add(f"CLK pin energy ({k[:4]}{state})", f"CLK slew {ps} ns",
                lambda cell, k=k, w=when: lv.table_values(table(cell, "CLK", None, k, w))[0][DELAY_I], " fJ")
    add("leakage", "mean of the leakage states", lambda cell: float(cell.attrs["cell_leakage_power"]), " nW", 1e-3)
    return rows


def corners_section(rows: list) -> list:
    """The delays (at 2 x FO4 for a mux) and the leakage of the key table at all six corners."""
    fo4 = any("2 x FO4" in c for _, c, _ in rows)
    keep = [r for r in rows if r[0] == "leakage" or (r[0].startswith(("CLK->", "kit tree"))
                                                      and (not fo4 or "2 x FO4" in r[1]))]
    if not keep:
        return []
    return ["", "## All six kit corners", "", "| quantity | condition | " + " | ".join(
        LABELS[c] for c in CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)] + [
        f"| {q} | {c} | " + " | ".join(v[k] for k in CORNERS) + " |" for q, c, v in keep]


def sizing_section(name: str) -> list:
    """What the sizing loop chose and measured (lib/sizing.json), for the muxes."""
    import json
    from ..schematic import SIZING
    m = json.loads(SIZING.read_text()).get("measured", {}).get(name)
    if not m:
        return []
    decap = f"{m['count']} x {m['decap']}" if m["decap"] else "none"
    held = "" if m.get("dyn1_held") is None else f"; DYN1 with a held 1: {m['dyn1_held']:.2f} VDD"
    return ["", "## Sizing (typ, extracted; `lib/sizing.json`)", "",
            f"Keeper ratio {100 * m['keeper_ratio']:.2f} %, unity noise gain {m['ung_V']:.3f} V, "
            f"CLK->Z rise {1e3 * m['rise_ns']:.0f} ps / fall {1e3 * m['fall_ns']:.0f} ps at 0.0966 ns, "
            f"0.0234 pF; energy {1e3 * m['energy_pJ']:.1f} fJ per cycle (alternating data){held}.",
            f"Place {decap} beside each instance (rail droop {m['droop_mV']:.1f} mV of the 60 mV "
            f"allowed in a word of 8 muxes evaluating together). Step one: {m['step1']}; step two: "
            f"{m['step2']}."]


def replaces(name: str, area: float) -> list:
    spec = CELLS[name]
    m = re.search(r"mux(\d+)", name)
    tree = kit_tree(int(m.group(1))) if m else REPLACES.get(name)
    if tree is None:
        return [NO_KIT.get("tap" if spec.kind == "tap" else name, "none")]
    kit = sum(float(kit_cell("typ", c).attrs["area"]) * k for c, k in tree.items())
    what = " + ".join(f"{k} x {c}" for c, k in tree.items())
    return ["| | cells | area um2 |", "|---|---|---|", f"| kit | {what} | {kit:.2f} |",
            f"| CIDRA | {name} | {area:.2f} |", "",
            f"CIDRA / kit = {area / kit:.2f} (kit areas from its typ Liberty)."]


def page(name: str, libs: dict, out: Path) -> tuple:
    spec, lay = CELLS[name], CELLS[name].build()
    typ = libs["typ"].get(name)
    lib_area = typ is not None and "area" in typ.attrs
    area = float(typ.attrs["area"]) if lib_area else lay.width * lay.t.height
    L = [f"# {name}", "", spec.description + ".", ""]
    missing = [CORNERS[c] + ".lib" for c, lib in libs.items() if name not in lib]
    if missing:
        L += [f"*Not characterised in {', '.join(missing)}: those numbers are missing.*", ""]
    L += ["## Function", ""]
    L += [f"    {o} = {e}" for o, e in spec.function.items()] or ["no logic"]
    if spec.clock:
        L += ["", f"Outputs evaluated on the {ed.word(spec.eval_edge)} edge of {spec.clock} and held "
              "until the next."]
    L += ["", "## Pins", "", "| pin | direction | capacitance (typ) fF |", "|---|---|---|"]
    for p, d in lay.pins.items():
        cap = pin(typ, p).attrs.get("capacitance") if pin(typ, p) is not None else None
        L.append(f"| {p} | {d['direction'].lower()} | {fmt(float(cap) if cap else None, '', 1e3)} |")
    src = "Liberty" if lib_area else "layout: not in the typ Liberty"
    L += ["", "## Size", "", f"{lay.sites} sites, {lay.width:.2f} x {lay.t.height:.2f} um, "
          f"area {area:.2f} um2 ({src})", "", f"![layout of {name}](img/{name}.png)", "",
          "Drawn: " + ", ".join(k for k in LAYERS if k in lay.t.layers and any(
              (q.layer, q.datatype) == lay.t.layers[k] for q in lay.cell.polygons))
          + "; pin names on their Metal1 shapes.", ""]
    layout_png(lay, out / "img" / f"{name}.png")
    rows = key_rows(name, libs)
    L += ["## Key numbers", "", "| quantity | condition | "
          + " | ".join(LABELS[c] for c in SIGNOFF_CORNERS) + " |", "|---|---|---|---|"]
    L += [f"| {q} | {c} | " + " | ".join(v[k] for k in SIGNOFF_CORNERS) + " |" for q, c, v in rows]
    if "mux" in name and typ is not None:
        n = int(re.search(r"mux(\d+)", name).group(1))
        slews, _ = delay_grid(typ)
        delay_png(name, libs, n, out / "img" / f"{name}_delay.png")
        tree = " + ".join(f"{k} x {c}" for c, k in kit_tree(n).items())
        L += ["", "Slews and loads are grid points of the Liberty tables (delay: middle point, index 3 of 0..6; "
              "constraints: index 1 of 0..3, the point nearest the delay slew, as the higher ones are "
              "dominated by the slow ramp itself); 2 x FO4 = 8 x the A capacitance of sg13g2_inv_1 (typ), "
              "interpolated.", "", f"![CLK->Z delay of {name}](img/{name}_delay.png)", "",
              f"Kit reference: the tree {tree} ({len(tree_levels(n))} levels), delay = the worst S->X "
              "arc of each level, loaded by the next level's A0 capacitance, the last level by the "
              f"plotted load, all at input slew {slews[DELAY_I]} ns, from the "
              "kit's Liberty of the same corner. It assumes the selects arrive together and "
              "ignores the first level's output slew."]
    L += corners_section(rows)
    L += sizing_section(name)
    L += ["", "## Replaces", ""] + replaces(name, area)
    (out / f"{name}.md").write_text("\n".join(L) + "\n")
    key = next((r for r in rows if r[0].startswith(("CLK->Z", "CLK->PUb"))), rows[-1])
    key = f"{key[0]}: {key[2]['typ']}" if typ is not None else "not characterised"
    return lay.sites, area, key, [out / f"{name}.md", out / "img" / f"{name}.png"] + \
        ([out / "img" / f"{name}_delay.png"] if "mux" in name and typ is not None else [])


def write_datasheets(lib_dir: Path, out_dir: Path) -> list[Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    libs = {c: read_lib(Path(lib_dir) / f"{f}.lib") for c, f in CORNERS.items()}
    idx = ["# CIDRA datasheets", "", "Read from " + ", ".join(f"{f}.lib" for f in CORNERS.values())
           + "; key number at typ (1.20 V, 25 C).", "",
           "| cell | sites | area um2 | key number (typ) | page |", "|---|---|---|---|---|"]
    written = [out_dir / "README.md"]
    for name in CELLS:
        sites, area, key, files = page(name, libs, out_dir)
        idx.append(f"| {name} | {sites} | {area:.2f} | {key} | [{name}.md]({name}.md) |")
        written += files
    written[0].write_text("\n".join(idx) + "\n")
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--lib-dir", default="lib")
    ap.add_argument("--out", default="lib/datasheets")
    a = ap.parse_args(argv)
    for p in write_datasheets(Path(a.lib_dir), Path(a.out)):
        print(p)


if __name__ == "__main__":
    main()
