"""The abutment benches: they cover every kit macro and CIDRA cell, catch the planted
faults (a Metal1 stub past the edge keep-out, the pSD along VSS left out, a marker
outside every bench), pass the same stub at the keep-out, and the four placements of
each congruence class give the same markers."""
from collections import Counter, defaultdict

import pytest

from cidra.cells import CELLS
from cidra.checks import faults
from cidra.flow.abutment import (ORIENTS, build_groups, kit_macros, masters, narrow_spacers, sixteen,
                                 spacers)
from cidra.flow.benches import build_cells
from cidra.flow.signoff import Signoff, passed, run_benches
from cidra.tech import tech

STUB = "cidra_tapfill_4"        # room for a stub at its right edge
NEIGHBOUR = "sg13g2_and2_1"     # the kit macro with Metal1 nearest its edges


def _run(layouts: dict, sections, work, extra=(), stray=()) -> Signoff:
    groups = build_groups(layouts, sections) + list(extra)
    found, items = run_benches(groups, work, stray)
    return Signoff(groups, found, items, {}, 0.0, 0.0)


def _sixteen(lay):
    kit, ours = masters({lay.name: lay, "cidra_tap": CELLS["cidra_tap"].build()})
    return sixteen(ours[lay.name], kit[NEIGHBOUR], ours["cidra_tap"])


@pytest.fixture(scope="module")
def stub_near(tmp_path_factory):
    """The stub 0.05 um from the right edge, in its bench, beside every kit macro and in
    the sixteen placements beside NEIGHBOUR; plus a stray marker."""
    lay = faults.edge_stub(0.05, STUB)
    return _run({STUB: lay}, ("cell", "side"), tmp_path_factory.mktemp("stub_near"),
                _sixteen(lay), faults.stray_shapes())


def test_layout_check_flags_the_stub():
    assert faults.edge_stub(0.05, STUB).edge_problems()
    assert faults.edge_stub(tech().m1_edge_long, STUB).edge_problems() == []


@pytest.mark.parametrize("name", list(CELLS))
def test_every_cell_keeps_the_edge_keepouts(name):
    assert CELLS[name].build().edge_problems() == []


def test_stub_past_the_keepout_is_caught(stub_near):
    beside = stub_near.beside(STUB)
    rules = Counter(f.category for f in beside if f.group.section == "side")
    assert rules["M1.b"] > 0, rules
    assert stub_near.own(STUB) == []          # alone between taps it is clean


def test_sixteen_placements_agree_in_fours(stub_near):
    counts = defaultdict(list)
    for g in (g for g in stub_near.groups if g.section == "sixteen"):
        counts[g.title.split(" = ")[1]].append(sum(1 for f in stub_near.found if f.group is g))
    assert len(counts) == 4 and all(len(v) == 4 for v in counts.values()), counts
    assert all(len(set(v)) == 1 for v in counts.values()), counts
    assert any(v[0] > 0 for v in counts.values()) and any(v[0] == 0 for v in counts.values()), counts


def test_marker_outside_every_bench_fails(stub_near):
    stray = stub_near.unattributed
    assert stray and all(f.box[1] < -40 for f in stray), stray
    assert stub_near.tool_items == len(stub_near.found)          # counted, as KLayout counts
    assert not passed(stub_near)


def test_stub_at_the_keepout_passes(tmp_path):
    lay = faults.edge_stub(tech().m1_edge_long, STUB)
    s = _run({STUB: lay}, ("cell", "side"), tmp_path, _sixteen(lay))
    assert s.found == [] and s.tool_items == 0 and passed(s)


def test_rail_psd_removed_is_caught(tmp_path):
    lay = faults.rail_psd_removed("cidra_decap_4")
    s = _run({lay.name: lay}, ("cell", "fill"), tmp_path)
    rules = Counter(f.category for f in s.beside(lay.name))
    assert rules["pSD.k"] > 0, rules
    assert not passed(s)


def test_benches_hold_every_kit_macro_and_cidra_cell():
    """Beside each X: every LEF macro on both sides, in both orientations relative to X;
    across the rail: every macro and CIDRA cell over and under a copy of X; between
    two X: the 1- and 2-site spacers; beside CIDRA: every ordered pair."""
    layouts = build_cells()
    groups = build_groups(layouts)
    kit = set(kit_macros())
    ours = set(layouts)
    side, pair, over, fills = defaultdict(set), set(), defaultdict(set), defaultdict(set)
    for g in groups:
        for row in g.rows:
            for (a, oa, _), (b, ob, _) in zip(row, row[1:]):
                rel = (ORIENTS[row.kind].index(oa) != ORIENTS[row.kind].index(ob))
                if g.section == "side" and a.kit != b.kit:
                    x, k, k_left = (b, a, True) if a.kit else (a, b, False)
                    side[x.name].add((k.name, rel, k_left))
                elif g.section == "pair":
                    pair.add((a.name, b.name))
        if g.section == "rail":
            bottom, mid, top = g.rows
            xs = [(x0, x0 + m.width) for m, _, x0 in mid if m.name == g.cell]
            for r in (bottom, top):
                for m, _, y0 in r:
                    if any(a < y0 + m.width and y0 < b for a, b in xs):
                        over[g.cell, r is top].add(m.name)
        if g.section == "fill":
            fills[g.cell].add(g.rows[1][2][0].name)
    n_kit = len(kit)
    for x in ours:
        assert len(side[x]) == 4 * n_kit, (x, len(side[x]))
        assert {k for k, _, _ in side[x]} == kit
        for above in (True, False):
            assert over[x, above] >= kit | ours, (x, above, (kit | ours) - over[x, above])
        assert fills[x] == {m.name for m in narrow_spacers(spacers(masters({})[0]))}
    assert pair >= {(a, b) for a in ours for b in ours}
