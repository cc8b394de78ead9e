"""Pin-access check: how many vertical Metal2 tracks can drop a legal Via1 on each input pin.

A track counts when, at some y on the manufacturing grid, one of the kit's default single-cut
Via1 Metal1 pads centred on it lies inside the pin's Metal1, keeps Metal1 spacing from the
cell's other Metal1, and no foreign Metal2 covers the track over the cut.  Counts depend on
where the cell sits on the track grid, so they are taken over every distinct site placement
(mod the pitch) in both x orientations (N, FN): min and mean.  Grids: the ORFS track file and
the tech LEF Metal2 PITCH/OFFSET; via pads, spacing and grid come from the tech LEF.  All
geometry is integer nanometres.
"""
from __future__ import annotations

import argparse
import functools
import itertools
import math
import os
import re
import statistics
import sys
from collections import namedtuple
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

KIT_LEF_DIR = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef")
TRACK_FILE = ("platforms", "ihp-sg13g2", "make_tracks.tcl")
# Line-start keywords that open an END-terminated block when alone on their line.
OPENERS = {"MACRO", "PIN", "PORT", "OBS", "LAYER", "VIA", "VIARULE", "SITE", "UNITS",
           "PROPERTYDEFINITIONS", "NONDEFAULTRULE", "SPACING"}


class PinAccessError(RuntimeError):
    """Malformed or missing input (LEF, track file, environment)."""


@dataclass
class Block:
    """A LEF block (MACRO, PIN, PORT, LAYER, VIA ...): items are Blocks or (tokens, line)."""
    kind: str
    name: str
    line: int
    items: list = field(default_factory=list)


Pin = namedtuple("Pin", "name direction use m1 m2")  # m1/m2: rects (x0, y0, x1, y1) in nm
Macro = namedtuple("Macro", "name width height site pins obs_m1 obs_m2")  # site: width in nm
Grid = namedtuple("Grid", "name offset pitch")  # vertical Metal2 tracks at offset + k*pitch
# pads: distinct Metal1 landing rects of the default single-cut Via1s, relative to the cut
# centre; cut: the Via1 cut rect; spacing: Metal1 min spacing; mfg: manufacturing grid.
Via = namedtuple("Via", "pads cut spacing mfg")


def _nm(tok: str, where: str) -> int:
    try:
        v = Decimal(tok) * 1000
    except InvalidOperation:
        raise PinAccessError(f"{where}: expected a number, got {tok!r}") from None
    if v != v.to_integral_value():
        raise PinAccessError(f"{where}: {tok} is finer than 1 nm")
    return int(v)


def _env_file(var: str, *parts) -> Path:
    root = os.environ.get(var)
    if not root:
        raise PinAccessError(f"{var} is not set (needed for {'/'.join(parts)})")
    p = Path(root).joinpath(*parts)
    if not p.is_file():
        raise PinAccessError(f"file not found: {p} (from ${var})")
    return p


def kit_lef(name: str) -> Path:
    return _env_file("PDK_ROOT", *KIT_LEF_DIR, name)


def parse_blocks(path) -> Block:
    """Read a LEF file into a tree of blocks and ';'-terminated statements."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"LEF file not found: {path}")
    toks = [(t, ln) for ln, text in enumerate(path.read_text().splitlines(), 1)
            for t in text.split("#", 1)[0].replace(";", " ; ").split()]
    semi_lines = {ln for t, ln in toks if t == ";"}
    cur, stack, i = Block("FILE", path.name, 0), [], 0
    while i < len(toks):
        t, ln = toks[i]
        u = t.upper()
        if u == "END":
            name = toks[i + 1][0] if i + 1 < len(toks) and toks[i + 1][1] == ln else ""
            i += 2 if name else 1
            if name.upper() == "LIBRARY":
                if stack:
                    raise PinAccessError(f"{path}:{ln}: unterminated {cur.kind} {cur.name} "
                                         f"(opened line {cur.line}) at END LIBRARY")
                break
            if not stack:
                raise PinAccessError(f"{path}:{ln}: END {name} without an open block")
            if name and cur.name and name != cur.name:
                raise PinAccessError(f"{path}:{ln}: END {name} closes {cur.kind} {cur.name} "
                                     f"(opened line {cur.line})")
            cur = stack.pop()
        elif u in OPENERS and ln not in semi_lines:  # block header: rest of the line
            if u == "MACRO" and stack:
                raise PinAccessError(f"{path}:{ln}: MACRO inside unterminated {cur.kind} "
                                     f"{cur.name} (opened line {cur.line})")
            head = [x for x, _ in itertools.takewhile(lambda tl: tl[1] == ln, toks[i:i + 9])]
            stack.append(cur)
            cur.items.append(Block(u, head[1] if len(head) > 1 else "", ln))
            cur, i = cur.items[-1], i + len(head)
        else:
            j = i
            while j < len(toks) and toks[j][0] != ";":
                if j > i and toks[j][0].upper() in ("END", "MACRO"):
                    raise PinAccessError(f"{path}:{ln}: missing ';' after {t}")
                j += 1
            if j == len(toks):
                raise PinAccessError(f"{path}:{ln}: statement {t} not terminated by ';'")
            cur.items.append(([x for x, _ in toks[i:j]], ln))
            i = j + 1
    if stack:
        raise PinAccessError(f"{path}: unterminated {cur.kind} {cur.name} (opened line {cur.line})")
    return cur


def _blocks(blk, kind):
    return [b for b in blk.items if isinstance(b, Block) and b.kind == kind]


def _stmts(blk):
    return [(it[0][0].upper(), it[0], it[1]) for it in blk.items if not isinstance(it, Block)]


def _rects(blk: Block, where: str) -> dict:
    """Layer name -> rects (nm) of a PORT/OBS/VIA block; POLYGONs are cut into rects."""
    out, layer = {}, None
    for kw, tk, ln in _stmts(blk):
        at = f"{where}:{ln}"
        if kw == "LAYER":
            layer = tk[1]
            out.setdefault(layer, [])
        elif kw in ("RECT", "POLYGON"):
            if layer is None:
                raise PinAccessError(f"{at}: {kw} before any LAYER")
            nums = [_nm(v, at) for v in (tk[3:] if tk[1:2] == ["MASK"] else tk[1:])]
            if kw == "RECT" and len(nums) != 4:
                raise PinAccessError(f"{at}: RECT needs 4 numbers, got {len(nums)}")
            if kw == "POLYGON" and (len(nums) < 8 or len(nums) % 2):
                raise PinAccessError(f"{at}: POLYGON needs at least 4 x y pairs")
            if kw == "RECT":
                x0, y0, x1, y1 = nums
                out[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
            else:
                out[layer] += _poly_rects(list(zip(nums[::2], nums[1::2])), at)
    return out


def _poly_rects(pts, at) -> list:
    """Cut a rectilinear polygon into horizontal slabs of rects (even-odd rule)."""
    edges = list(zip(pts, pts[1:] + pts[:1]))
    if any(a[0] != b[0] and a[1] != b[1] for a, b in edges):
        raise PinAccessError(f"{at}: POLYGON is not rectilinear")
    vert = [(a[0], min(a[1], b[1]), max(a[1], b[1])) for a, b in edges if a[0] == b[0]]
    ys, out = sorted({p[1] for p in pts}), []
    for y0, y1 in zip(ys, ys[1:]):
        xs = sorted(x for x, lo, hi in vert if lo <= y0 and hi >= y1)
        out += [(xa, y0, xb, y1) for xa, xb in zip(xs[::2], xs[1::2])]
    return out


def _sites(root, where) -> dict:
    return {b.name: _nm(tk[1], f"{where}:{ln}") for b in _blocks(root, "SITE")
            for kw, tk, ln in _stmts(b) if kw == "SIZE"}


@functools.lru_cache(None)
def _kit_sites() -> dict:
    p = kit_lef("sg13g2_stdcell.lef")
    return _sites(parse_blocks(p), p)


def read_lef(path) -> list:
    """Macros of a LEF; site widths from its own SITEs, else from the kit stdcell LEF."""
    root, where = parse_blocks(path), str(path)
    sites, macros = _sites(root, where), []
    for m in _blocks(root, "MACRO"):
        st = {kw: (tk, ln) for kw, tk, ln in _stmts(m)}
        if "SIZE" not in st:
            raise PinAccessError(f"{where}:{m.line}: MACRO {m.name} has no SIZE")
        tk, ln = st["SIZE"]
        if len(tk) != 4 or tk[2].upper() != "BY":
            raise PinAccessError(f"{where}:{ln}: SIZE must read 'SIZE w BY h ;'")
        w, h = _nm(tk[1], f"{where}:{ln}"), _nm(tk[3], f"{where}:{ln}")
        tk, ln = st.get("ORIGIN", (["ORIGIN", "0", "0"], m.line))
        ox, oy = _nm(tk[1], f"{where}:{ln}"), _nm(tk[2], f"{where}:{ln}")
        shift = lambda rs: [(a + ox, b + oy, c + ox, d + oy) for a, b, c, d in rs]
        site = st["SITE"][0][1] if "SITE" in st else "CoreSite"
        if site not in sites:
            sites = {**_kit_sites(), **sites}
        if site not in sites:
            raise PinAccessError(f"{where}:{m.line}: SITE {site} of {m.name} not defined")
        pins, obs = {}, {}
        for b in _blocks(m, "OBS"):
            for lay, rs in _rects(b, where).items():
                obs.setdefault(lay, []).extend(shift(rs))
        for b in _blocks(m, "PIN"):
            kv = {kw: tk[1].upper() for kw, tk, _ in _stmts(b) if kw in ("DIRECTION", "USE")}
            ports = [_rects(x, where) for x in _blocks(b, "PORT")]
            pins[b.name] = Pin(b.name, kv.get("DIRECTION", ""), kv.get("USE", "SIGNAL"),
                               *(shift([r for d in ports for r in d.get(lay, [])])
                                 for lay in ("Metal1", "Metal2")))
        macros.append(Macro(m.name, w, h, sites[site], pins,
                            obs.get("Metal1", []), obs.get("Metal2", [])))
    return macros


def read_track_grid(layer: str = "Metal2") -> Grid:
    """Vertical-track grid of `layer` from $FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl."""
    path = _env_file("FLOW_HOME", *TRACK_FILE)
    for ln, text in enumerate(path.read_text().splitlines(), 1):
        tk, at = text.split("#", 1)[0].split(), f"{path}:{ln}"
        if tk[:2] == ["make_tracks", layer]:
            opts = dict(zip(tk[2::2], tk[3::2]))
            if "-x_offset" not in opts or "-x_pitch" not in opts:
                raise PinAccessError(f"{at}: {layer} line lacks -x_offset/-x_pitch")
            return Grid("tracks", _nm(opts["-x_offset"], at), _nm(opts["-x_pitch"], at))
    raise PinAccessError(f"{path}: no 'make_tracks {layer}' line")


@functools.lru_cache(None)
def read_tech(path=None) -> tuple:
    """(Metal2 Grid, Via) from the tech LEF (default: the kit's sg13g2_tech.lef)."""
    path = Path(path) if path else kit_lef("sg13g2_tech.lef")
    root, w = parse_blocks(path), str(path)
    layers = {b.name: {kw: tk for kw, tk, _ in reversed(_stmts(b))}  # first statement wins
              for b in _blocks(root, "LAYER")}
    m1, m2 = layers.get("Metal1"), layers.get("Metal2")
    mfg = [_nm(tk[1], w) for kw, tk, _ in _stmts(root) if kw == "MANUFACTURINGGRID"]
    if not m1 or not m2 or m2.get("DIRECTION", ["", ""])[1].upper() != "VERTICAL" \
            or "PITCH" not in m2 or not mfg:
        raise PinAccessError(f"{w}: need MANUFACTURINGGRID, LAYER Metal1 and a VERTICAL "
                             "LAYER Metal2 with PITCH")
    grid = Grid("techlef", _nm(m2.get("OFFSET", ["", "0"])[1], w), _nm(m2["PITCH"][1], w))
    if "SPACING" in m1:
        sp = _nm(m1["SPACING"][1], w)
    elif "SPACINGTABLE" in m1:  # first entry of the first WIDTH row is the minimum spacing
        tk = [t.upper() for t in m1["SPACINGTABLE"]]
        sp = _nm(tk[tk.index("WIDTH") + 2], w)
    else:
        raise PinAccessError(f"{w}: LAYER Metal1 has no SPACING")
    pads, cut = [], None
    for b in _blocks(root, "VIA"):  # the single-cut Via1 variants: each Metal1 pad shape
        g = _rects(b, w)
        if len(g.get("Via1", [])) == 1 and g.get("Metal1"):
            cut = cut or g["Via1"][0]
            if g["Via1"][0] == cut and g["Metal1"][0] not in pads:
                pads.append(g["Metal1"][0])
    if not pads:
        raise PinAccessError(f"{w}: no single-cut Via1 VIA definition")
    return grid, Via(tuple(pads), cut, sp, mfg[0])


def _merge(iv):
    out = []
    for a, b in sorted(iv):
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return out


def _track_ok(pin, others_m1, others_m2, x, via) -> bool:
    """Is there a grid y where some Via1 pad centred at x lands legally on `pin`?"""
    for px0, py0, px1, py1 in via.pads:
        xl, xh = x + px0, x + px1
        # centre ys keeping the pad inside the pin union: intersect over elementary x-slabs
        cuts = sorted({xl, xh} | {v for r in pin.m1 for v in (r[0], r[2]) if xl < v < xh})
        ok = [[-10**9, 10**9]]
        for a, b in zip(cuts, cuts[1:]):
            cov = _merge([(r[1], r[3]) for r in pin.m1 if r[0] <= a and r[2] >= b])
            ok = [[max(lo, c - py0), min(hi, d - py1)] for lo, hi in ok for c, d in cov]
            ok = [iv for iv in ok if iv[0] <= iv[1]]
        bad = []  # open intervals of forbidden centre ys
        for ox0, oy0, ox1, oy1 in others_m1:  # Metal1 spacing, euclidean at corners
            dx = max(0, ox0 - xh, xl - ox1)
            if dx < via.spacing:
                v = via.spacing ** 2 - dx ** 2
                dy = math.isqrt(v) + (math.isqrt(v) ** 2 < v) if dx else via.spacing
                bad.append((oy0 - py1 - dy, oy1 - py0 + dy))
        bad += [(oy0 - via.cut[3], oy1 - via.cut[1])  # foreign Metal2 over the cut
                for ox0, oy0, ox1, oy1 in others_m2 if ox0 <= x <= ox1]
        g = via.mfg
        for lo, hi in ok:
            y = -(-lo // g) * g
            while y <= hi:
                hit = max((b for a, b in bad if a < y < b), default=None)
                if hit is None:
                    return True
                y = -(-hit // g) * g  # first grid y past the forbidden interval
    return False


def reported_pins(macro):
    return [p for p in macro.pins.values()
            if p.use not in ("POWER", "GROUND") and p.direction in ("INPUT", "INOUT")]


def count_access(macro: Macro, tracks: Grid, via: Via) -> dict:
    """Per INPUT/INOUT signal pin: {min, mean, per_placement{(n, 'N'|'FN'): tracks}}."""
    period = math.lcm(macro.site, tracks.pitch) // macro.site  # placements repeat after this
    res = {p.name: {} for p in reported_pins(macro)}
    for orient in ("N", "FN"):
        w = macro.width
        fl = (lambda rs: [(w - x1, y0, w - x0, y1) for x0, y0, x1, y1 in rs]) \
            if orient == "FN" else (lambda rs: rs)
        pins = {n: p._replace(m1=fl(p.m1), m2=fl(p.m2)) for n, p in macro.pins.items()}
        for name in res:
            pin, cache = pins[name], {}
            om1 = [r for q in pins.values() if q is not pin for r in q.m1] + fl(macro.obs_m1)
            # OBS rects that merely repeat the pin's own metal are not foreign shapes
            om1 = [r for r in om1 if not any(p[0] <= r[0] and p[1] <= r[1] and p[2] >= r[2]
                                             and p[3] >= r[3] for p in pin.m1)]
            om2 = [r for q in pins.values() if q is not pin for r in q.m2] + fl(macro.obs_m2)
            for n in range(period):
                first = (tracks.offset - n * macro.site) % tracks.pitch  # local x, 1st track
                res[name][(n, orient)] = sum(
                    cache.setdefault(x, _track_ok(pin, om1, om2, x, via))
                    for x in range(first, w + 1, tracks.pitch))
    return {k: {"min": min(v.values()), "mean": sum(v.values()) / len(v), "per_placement": v}
            for k, v in res.items()}


def grids(which: str = "both") -> list:
    return ([read_track_grid()] if which in ("tracks", "both") else []) + \
        ([read_tech()[0]] if which in ("techlef", "both") else [])


def too_few(low: int, min_tracks: int) -> bool:
    """The gate: a pin whose minimum over placements is below min_tracks fails (exactly
    min_tracks passes)."""
    return low < min_tracks


def check(lef_paths, min_tracks=2, grid="tracks", cells=None) -> list:
    """(cell, pin, grid, min) for each INPUT pin below min_tracks on a selected grid."""
    via, gs = read_tech()[1], grids(grid)
    return [(m.name, pin, g.name, r["min"]) for path in lef_paths for m in read_lef(path)
            if not cells or re.search(cells, m.name) for g in gs
            for pin, r in count_access(m, g, via).items()
            if m.pins[pin].direction == "INPUT" and too_few(r["min"], min_tracks)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cidra.checks.pin_access",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--lef", action="append", default=[], help="cell LEF (repeatable)")
    ap.add_argument("--kit", action="store_true", help="also report the kit LEF (never enforced)")
    ap.add_argument("--grid", choices=("tracks", "techlef", "both"), default="both")
    ap.add_argument("--min", type=int, default=2, help="required min tracks per INPUT pin")
    ap.add_argument("--cells", help="regex selecting macros")
    ap.add_argument("--report", help="also write the table to this markdown file")
    ap.add_argument("--compare-only", action="store_true", help="report, never fail")
    a = ap.parse_args(argv)
    if not a.lef and not a.kit:
        ap.error("give --lef and/or --kit")
    try:
        gs, via = grids(a.grid), read_tech()[1]
        srcs = [(p, not a.compare_only) for p in a.lef] + \
            ([(kit_lef("sg13g2_stdcell.lef"), False)] if a.kit else [])
        cols = " | ".join(f"{g.name} min | {g.name} mean" for g in gs)
        rows = [f"| lef | cell | pin | dir | {cols} | status |", "|" + "---|" * (5 + 2 * len(gs))]
        fail, mins = 0, {}  # (lef, grid) -> per-pin min over placements, INPUT pins
        for path, enforce in srcs:
            lef = Path(path).name
            for m in (m for m in read_lef(path) if not a.cells or re.search(a.cells, m.name)):
                res = [count_access(m, g, via) for g in gs]
                for pin in res[0]:
                    d, lows = m.pins[pin].direction, [r[pin]["min"] for r in res]
                    bad = d == "INPUT" and too_few(min(lows), a.min)
                    fail += bad and enforce
                    for g, low in zip(gs, lows if d == "INPUT" else []):
                        mins.setdefault((lef, g), []).append(low)
                    cols = " | ".join(f"{r[pin]['min']} | {r[pin]['mean']:.2f}" for r in res)
                    st = ("FAIL" if enforce else "low") if bad else "ok" if d == "INPUT" else "info"
                    rows.append(f"| {lef} | {m.name} | {pin} | {d} | {cols} | {st} |")
        rows += [f"\n{lef}, {g.name} grid (offset {g.offset} nm, pitch {g.pitch} nm): {len(v)} "
                 f"INPUT pins; per-pin min tracks: min {min(v)}, median {statistics.median(v)}"
                 for (lef, g), v in mins.items()]
        print("\n".join(rows))
        if a.report:
            Path(a.report).write_text("\n".join(rows) + "\n")
    except PinAccessError as e:
        print(f"pin_access: error: {e}", file=sys.stderr)
        return 2
    print(f"\n{fail} enforced INPUT pin(s) below {a.min} tracks" if fail
          else "\nall enforced pins pass")
    return 1 if fail else 0


if __name__ == "__main__":
    sys.exit(main())
