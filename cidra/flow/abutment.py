"""The DRC benches: every CIDRA cell alone between taps, and beside and across the rail
from every macro of the kit's LEF and every CIDRA cell, placed as a placer would.

Sections, each made of groups (a row, or a stack of rows sharing rails) far apart:
  cell   each cell between two cidra_tap (cells with their own ties alone).
  side   for each CIDRA cell X: chains  tap | X K X K ... X | tap  over every kit macro K,
         unmirrored and mirrored, in rows stacked N / FS / N ...: every K|X and X|K seam
         with K unmirrored and mirrored.  These are the four placements of a pair that
         differ: each of the sixteen (both row kinds, X mirrored too) is one of them seen
         in a mirror about a vertical or horizontal line, which no rule tells apart
         (tests/test_abutment.py runs all sixteen on a planted fault to show it).
  pair   CIDRA beside CIDRA: one walk through A|B for every ordered pair and A|B-mirrored
         for every unordered pair (the others are these in a mirror), in rows stacked
         N / FS ...  Where a tapless run would pass a tap gap the row ends with a tap and
         the next starts with a tap and the last cell again; a pair wider than a tap gap,
         which no legal row holds, gets taps in the rows above and below its seam.
  rail   stacks FS / N / FS, X in the middle row with the kit's one- and two-site spacers
         between its copies; every kit macro and CIDRA cell Y above it (across VDD) and
         below it (across VSS), one site apart; the first Y over each copy of X starts
         k = 0, 1, 2, 3 sites (in turn; fewer on a cell narrower than 4 sites) right of
         that copy's left edge.
  fill   the kit's one- and two-site spacers between two X, with X over the spacer in
         the rows above and below.
A tapless run never passes a tap gap (tap_pitch less a tap) between two cells with ties
(kit cells, taps, self-tapped muxes), so LU stays on and clean.

Each marker is put to the group whose box it touches and, in it, to the cells it touches
(a seam marker touches both neighbours, a rail marker the cells above and below); one
outside every group is kept as unattributed, and fails the sign-off.
"""
from __future__ import annotations

import functools
import math
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from ..cells import CELLS
from ..tech import read_macros, tech
from .benches import kit_cells

ORIENTS = {"N": ("N", "FN"), "FS": ("FS", "S")}     # row kind -> (unmirrored, mirrored)
OFFSETS = (0, 1, 2, 3)                              # rail section, in sites
ROW_LENGTH = 400.0                                  # um: a chain goes on in the next row
GAP = 6.0                                           # um between groups (>> any rule but LU)
SHELF = 2000.0                                      # um: groups are shelved in lines this long
MARGIN = 1.0                                        # um: wells and implants overhang a group


@dataclass(frozen=True)
class Master:
    name: str
    cell: gdstk.Cell
    width: float
    ties: bool          # carries its own well and substrate ties
    kit: bool


@dataclass(frozen=True)
class Placed:
    master: str
    orient: str
    box: tuple          # x0, y0, x1, y1


class Row(list):
    """One row of a group, left to right: (master, orient, x); and the tapless run since
    the last cell with ties (for LU)."""

    def __init__(self, kind: str):
        super().__init__()
        self.kind, self.run = kind, 0.0

    @property
    def end(self) -> float:
        return round(self[-1][2] + self[-1][0].width, 4) if self else 0.0

    def add(self, m: Master, mirrored: bool = False, at: float | None = None):
        x = self.end if at is None else round(at, 4)
        assert x >= self.end - 1e-6, "cells overlap"
        self.append((m, ORIENTS[self.kind][mirrored], x))
        self.run = 0.0 if m.ties else self.run + m.width

    def fill(self, to: float, spacers: list):
        """Kit spacers (widest first) from the row's end to x = to."""
        gap = round(to - self.end, 4)
        for m in spacers:
            while gap >= m.width - 1e-6:
                self.add(m)
                gap = round(gap - m.width, 4)
        assert abs(gap) < 1e-6, f"{gap} um left unfilled"


@dataclass
class Group:
    section: str
    title: str
    rows: list          # [Row], bottom first, x local to the group
    cell: str = ""      # the CIDRA cell it is built around ("": the pair benches)
    checks: int = 1     # seams or stacks it holds (see checked)
    box: tuple = ()
    placed: list = field(default_factory=list)

    @property
    def length(self) -> float:
        return max(r.end for r in self.rows)


# ---- the kit's macros and ours ------------------------------------------------
@functools.lru_cache(maxsize=None)
def kit_macros() -> dict:
    """{macro: (width, CLASS)} of every MACRO in the kit's stdcell LEF."""
    return read_macros(tech().sources["lef"])


def cidra_master(lay) -> Master:
    """A CIDRA cell as a bench master (ties: a tap cell, or self-tapped)."""
    return Master(lay.name, lay.cell, lay.width, CELLS[lay.name].kind == "tap" or bool(getattr(lay, "ties", None)),
                  False)


def masters(layouts: dict) -> tuple[dict, dict]:
    """(kit masters, CIDRA masters) by name: kit geometry from its GDS, widths from its LEF."""
    macros = kit_macros()
    gds = kit_cells(macros)
    kit = {n: Master(n, gds[n], w, True, True) for n, (w, _) in macros.items()}
    return kit, {n: cidra_master(lay) for n, lay in layouts.items()}


def spacers(kit: dict) -> list:
    """The kit's spacers (LEF CLASS CORE SPACER), widest first: they fill gaps."""
    macros = kit_macros()
    return sorted((m for n, m in kit.items() if macros[n][1] == "CORE SPACER"), key=lambda m: (-m.width, m.name))


def narrow_spacers(fill: list) -> list:
    """The one- and two-site spacers, narrowest first (the kit's fill_1 and fill_2)."""
    site = tech().site
    return [next(m for m in reversed(fill) if abs(m.width - n * site) < 1e-6) for n in (1, 2)]


def tap_gap(tap: Master) -> float:
    """Longest tapless run between two cells with ties: a tap pitch less a tap."""
    return round(tech().tap_pitch - tap.width, 4)


# ---- sections -------------------------------------------------------------------
def cell_groups(ours: dict, tap: Master) -> list:
    groups = []
    for m in ours.values():
        row = Row("N")
        for member in ([m] if m.ties else [tap, m, tap]):
            row.add(member)
        groups.append(Group("cell", m.name, [row], cell=m.name))
    return groups


def side_groups(x: Master, kit: dict, tap: Master) -> list:
    rows, row = [], None
    for k, mirrored in [(k, m) for k in kit.values() for m in (False, True)]:
        if row is None:
            row = Row("N" if len(rows) % 2 == 0 else "FS")
            row.add(tap)
            row.add(x)
        row.add(k, mirrored)
        row.add(x)
        if row.end >= ROW_LENGTH:
            row.add(tap)
            rows.append(row)
            row = None
    if row is not None:
        row.add(tap)
        rows.append(row)
    return [Group("side", x.name, rows, cell=x.name, checks=sum(len(r) - 3 for r in rows))]


def euler_walk(edges: dict) -> list:
    """A closed walk using every edge once (Hierholzer; edges: node -> [next nodes],
    in-degree = out-degree everywhere); deterministic."""
    out = {n: list(reversed(v)) for n, v in edges.items()}
    stack, walk = [next(iter(edges))], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            walk.append(stack.pop())
    assert not any(out.values()), "graph is not connected"
    return walk[::-1]


def pair_groups(ours: dict, tap: Master) -> list:
    limit = tap_gap(tap)
    # A|B for every ordered pair; A|B-mirrored and its mirror image B|A-mirrored as a
    # two-edge cycle per unordered pair, so that every node stays balanced
    names = list(ours)
    edges = {(a, False): [(b, False) for b in names] for a in names}
    edges.update({(a, True): [] for a in names})
    for i, a in enumerate(names):
        for b in names[i:]:
            edges[a, False].append((b, True))
            edges[b, True].append((a, False))
    walk = euler_walk(edges)
    groups, rows, row, prev = [], [], None, None

    def new_row():
        r = Row("N" if len(rows) % 2 == 0 else "FS")
        r.add(tap)
        return r

    for name, mirrored in walk:
        m = ours[name]
        if row is not None and (row.end >= ROW_LENGTH or (not m.ties and row.run + m.width > limit)):
            row.add(tap)
            rows.append(row)
            wide = not m.ties and not prev[0].ties and prev[0].width + m.width > limit
            if wide:
                groups.append(wide_seam(prev, (m, mirrored), tap))
            row = new_row()
            if not wide:
                row.add(*prev)
        elif row is None:
            row = new_row()
        row.add(m, mirrored)
        prev = (m, mirrored)
    row.add(tap)
    rows.append(row)
    for i in range(0, len(rows), 20):            # stacks of 20 rows
        stack = rows[i:i + 20]
        groups.append(Group("pair", f"rows {i}-{i + len(stack) - 1}", stack,
                            checks=sum(len(r) - 3 for r in stack)))
    return groups


def wide_seam(a, b, tap: Master) -> Group:
    """tap | A | B | tap with a tap over and under the A|B seam, in the rows above and
    below: each half is then within LU of a tie."""
    site = tech().site
    mid = Row("N")
    for m, mirrored in ((tap, False), a, b, (tap, False)):
        mid.add(m, mirrored)
    x = round(round((tap.width + a[0].width - tap.width / 2) / site) * site, 4)
    rows = []
    for _ in range(2):
        r = Row("FS")
        r.add(tap, at=x)
        rows.append(r)
    return Group("pair", f"{a[0].name}|{b[0].name} (wider than a tap gap)", [rows[0], mid, rows[1]])


def rail_groups(x: Master, ys: list, fill: list) -> list:
    site = tech().site
    one, two = narrow_spacers(fill)
    bottom, mid, top = Row("FS"), Row("N"), Row("FS")
    offsets = [k for k in OFFSETS if k * site < x.width - 1e-6]      # a Y starting over X
    controlled = 0
    queue = list(ys)
    while queue:
        k = offsets[controlled % len(offsets)]
        spacer = (one, two)[controlled % 2]
        p = mid.end + spacer.width               # every copy between two spacers (ties)
        if top:                                  # the first Y k sites in, a site after the last Y
            p = max(p, top.end + site - k * site)
        p = round(math.ceil(round(p / site, 6)) * site, 4)
        mid.fill(p, fill)
        mid.add(x)
        controlled += 1
        at = round(p + k * site, 4)
        while queue and at < p + x.width - 1e-6:             # each Y starts over this copy
            y = queue.pop(0)
            for r in (bottom, top):
                r.fill(at, fill)
                r.add(y)
            at = round(top.end + site, 4)
    end = round(max(r.end for r in (bottom, mid, top)) + site, 4)
    for r in (bottom, mid, top):
        r.fill(end, fill)
    return [Group("rail", x.name, [bottom, mid, top], cell=x.name, checks=len(ys))]


def fill_groups(x: Master, tap: Master, fill: list) -> list:
    site = tech().site
    groups = []
    for spacer in narrow_spacers(fill):
        mid = Row("N")
        for m in (tap, x, spacer, x, tap):
            mid.add(m)
        left = math.floor(round((tap.width + x.width + spacer.width / 2 - x.width / 2) / site, 6)) * site
        rows = []
        for _ in range(2):
            r = Row("FS")
            r.add(tap)
            r.fill(round(left, 4), fill)
            r.add(x)
            r.fill(round(mid.end - tap.width, 4), fill)
            r.add(tap)
            rows.append(r)
        groups.append(Group("fill", f"{x.name} | {spacer.name} | {x.name}", [rows[0], mid, rows[1]],
                            cell=x.name))
    return groups


def sixteen(x: Master, k: Master, tap: Master) -> list:
    """The sixteen placements of a pair: K|X and X|K, each cell unmirrored and mirrored,
    in N and FS rows; one row each, titled with its mirror class (the placement seen,
    through mirrors, as K on the left in an N row: K's and X's orientation)."""
    groups = []
    for kind in ORIENTS:
        for x_m in (False, True):
            for k_m in (False, True):
                for k_left in (True, False):
                    row = Row(kind)
                    pair = [(k, k_m), (x, x_m)] if k_left else [(x, x_m), (k, k_m)]
                    for m, mirrored in [(tap, False)] + pair + [(tap, False)]:
                        row.add(m, mirrored)
                    cls = (x_m, k_m) if k_left else (not x_m, not k_m)
                    name = " | ".join(f"{m.name} {ORIENTS[kind][mm]}" for m, mm in pair)
                    groups.append(Group("sixteen", f"{name} = class {ORIENTS['N'][cls[1]]}|{ORIENTS['N'][cls[0]]}",
                                        [row], cell=x.name))
    return groups


SECTIONS = ("cell", "side", "pair", "rail", "fill")


def build_groups(layouts: dict, sections=SECTIONS) -> list:
    """The groups of the given sections for every cell of `layouts` (pair: among them)."""
    kit, cidra = masters(layouts)
    tap = cidra.get("cidra_tap") or cidra_master(CELLS["cidra_tap"].build())
    fill = spacers(kit)
    ys = list(kit.values()) + list(cidra.values())
    groups = cell_groups(cidra, tap) if "cell" in sections else []
    for x in cidra.values():
        if "side" in sections:
            groups += side_groups(x, kit, tap)
        if "rail" in sections:
            groups += rail_groups(x, ys, fill)
        if "fill" in sections:
            groups += fill_groups(x, tap, fill)
    if "pair" in sections:
        groups += pair_groups(cidra, tap)
    return groups


def checked(groups: list) -> dict:
    """What the groups check, by section: seams beside a CIDRA cell (side: with a kit
    macro; pair: two CIDRA cells), cells stacked over and under a copy of X (rail), and
    spacer stacks (fill)."""
    n = defaultdict(int)
    for g in groups:
        n[g.section] += g.checks
    return dict(n)


# ---- layout ---------------------------------------------------------------------
def reference(cell, x, y, width, orient):
    h = tech().height
    if orient == "N":
        return gdstk.Reference(cell, (x, y))
    if orient == "FN":
        return gdstk.Reference(cell, (x + width, y), rotation=math.pi, x_reflection=True)
    if orient == "FS":
        return gdstk.Reference(cell, (x, y + h), x_reflection=True)
    if orient == "S":
        return gdstk.Reference(cell, (x + width, y + h), rotation=math.pi)
    raise ValueError(orient)


def place(groups: list, top: gdstk.Cell):
    """Shelve the groups in `top` (lines SHELF long, GAP apart); sets each group's box
    and placed cells (coordinates of top)."""
    h = tech().height
    x = y = shelf = 0.0
    for g in groups:
        if x > 0 and x + g.length > SHELF:
            x, y, shelf = 0.0, y + shelf + GAP, 0.0
        ox, oy = round(x, 4), round(y, 4)
        for i, row in enumerate(g.rows):
            ry = round(oy + i * h, 4)
            for m, orient, rx in row:
                top.add(reference(m.cell, ox + rx, ry, m.width, orient))
                g.placed.append(Placed(m.name, orient, (round(ox + rx, 4), ry, round(ox + rx + m.width, 4),
                                                         round(ry + h, 4))))
        g.box = (ox, oy, round(ox + g.length, 4), round(oy + len(g.rows) * h, 4))
        x += g.length + GAP
        shelf = max(shelf, len(g.rows) * h)


def chunks(groups: list, n: int) -> list:
    """Split groups into n lists of about equal row length (longest first, deterministic)."""
    load, out = [0.0] * n, [[] for _ in range(n)]
    for g in sorted(groups, key=lambda g: -sum(r.end for r in g.rows)):
        i = load.index(min(load))
        out[i].append(g)
        load[i] += sum(r.end for r in g.rows)
    return [c for c in out if c]


# ---- markers --------------------------------------------------------------------
@dataclass
class Found:
    category: str
    box: tuple
    group: Group | None          # None: outside every group
    cells: tuple                 # "name orient" of each cell it touches, bottom-left first


def _touch(a, b, margin=0.0) -> bool:
    return a[0] - margin <= b[2] and b[0] - margin <= a[2] and a[1] - margin <= b[3] and b[1] - margin <= a[3]


def attribute(markers: list, groups: list) -> list:
    """Each marker (category, box) with the group and cells it touches; markers of one
    chunk against that chunk's groups."""
    found = []
    for mk in markers:
        hits = [g for g in groups if _touch(g.box, mk.box, MARGIN)]
        if len(hits) > 1:                        # never: groups are GAP apart
            raise ValueError(f"marker {mk.category} at {mk.box} touches {len(hits)} groups")
        g = hits[0] if hits else None
        cells = ()
        if g is not None:
            touched = sorted((p for p in g.placed if _touch(p.box, mk.box)), key=lambda p: (p.box[1], p.box[0]))
            cells = tuple(f"{p.master} {p.orient}" for p in touched)
        found.append(Found(mk.category, mk.box, g, cells))
    return found
