"""Tests for cidra.checks.pin_access (needs $PDK_ROOT and $FLOW_HOME of this machine)."""
import math
import statistics
from pathlib import Path

import pytest

from cidra.checks import pin_access as pa

CASES = Path(__file__).parent / "cases" / "pin_access"
GOOD, MOVED = CASES / "good.lef", CASES / "pin_moved.lef"
# the gate at its limit: input A reaches exactly 2 / exactly 1 track at its worst placement
TWO, ONE = CASES / "pin_two_tracks.lef", CASES / "pin_one_track.lef"


@pytest.fixture(scope="module")
def via():
    return pa.read_tech()[1]


@pytest.fixture(scope="module")
def kit():
    return {m.name: m for m in pa.read_lef(pa.kit_lef("sg13g2_stdcell.lef"))}


def test_kit_rules_read_from_files(via):
    grid_t, grid_l = pa.read_track_grid(), pa.read_tech()[0]
    assert grid_t.pitch > 0 and grid_l.pitch > 0
    cut = via.cut
    assert cut[2] - cut[0] == cut[3] - cut[1] > 0  # square Via1 cut
    for x0, y0, x1, y1 in via.pads:  # every Metal1 pad encloses the cut
        assert x0 <= cut[0] and y0 <= cut[1] and x1 >= cut[2] and y1 >= cut[3]
    assert via.spacing > 0 and via.mfg > 0


def test_kit_inv_1(kit, via):
    inv = kit["sg13g2_inv_1"]
    assert inv.site > 0 and inv.width % inv.site == 0
    tr = pa.count_access(inv, pa.read_track_grid(), via)["A"]
    tl = pa.count_access(inv, pa.read_tech()[0], via)["A"]
    # every distinct placement: lcm(site, pitch) / site positions, two x orientations
    g = pa.read_track_grid()
    assert len(tr["per_placement"]) == 2 * math.lcm(inv.site, g.pitch) // inv.site
    assert max(tr["per_placement"].values()) >= 1 and tr["mean"] > 0
    assert tl["min"] >= 1  # on the kit's own (tech-LEF) grid the pin is always reachable
    print(f"\nsg13g2_inv_1/A: tracks grid min {tr['min']} mean {tr['mean']:.2f}; "
          f"tech-LEF grid min {tl['min']} mean {tl['mean']:.2f}")


def test_kit_summary(kit, via):
    for g in pa.grids("both"):
        mins = [r["min"] for m in kit.values() for p, r in pa.count_access(m, g, via).items()
                if m.pins[p].direction == "INPUT"]
        assert len(mins) > 100
        print(f"\nkit, {g.name} grid: {len(mins)} INPUT pins, per-pin min tracks: "
              f"min {min(mins)}, median {statistics.median(mins)}, max {max(mins)}")
    # power/ground and outputs are not reported
    assert set(pa.count_access(kit["sg13g2_inv_1"], g, via)) == {"A"}


def test_good_cell_passes():
    assert pa.check([GOOD], 2, grid="both") == []
    assert pa.main(["--lef", str(GOOD), "--min", "2"]) == 0


def test_moved_pin_fails(tmp_path):
    fails = pa.check([MOVED], 2, grid="both")
    assert {(c, p) for c, p, _, _ in fails} == {("cidra_test_wide", "A")}
    assert [low for *_, low in fails] == [0, 0]       # both grids
    report = tmp_path / "r.md"
    assert pa.main(["--lef", str(MOVED), "--report", str(report)]) == 1
    assert "FAIL" in report.read_text()
    assert pa.main(["--lef", str(MOVED), "--compare-only"]) == 0


def _min_tracks(lef, via):
    m = pa.read_lef(lef)[0]
    return {g.name: pa.count_access(m, g, via)["A"] for g in pa.grids("both")}


def test_pin_at_exactly_two_tracks_passes(via):
    """A bar whose worst placement reaches exactly 2 tracks on both grids passes at min 2,
    and fails at min 3 (the same count on the other side of the limit)."""
    for grid, r in _min_tracks(TWO, via).items():
        assert r["min"] == 2, (grid, r["per_placement"])
    assert pa.check([TWO], 2, grid="both") == []
    assert pa.main(["--lef", str(TWO), "--min", "2"]) == 0
    assert sorted(pa.check([TWO], 3, grid="both")) == \
        [("cidra_test_wide", "A", "techlef", 2), ("cidra_test_wide", "A", "tracks", 2)]


def test_pin_at_exactly_one_track_fails(tmp_path, via):
    """The same bar one grid step (5 nm) shorter: exactly 1 track at its worst placement,
    on both grids: fails at min 2 (and passes at min 1)."""
    for grid, r in _min_tracks(ONE, via).items():
        assert r["min"] == 1, (grid, r["per_placement"])
    assert sorted(pa.check([ONE], 2, grid="both")) == \
        [("cidra_test_wide", "A", "techlef", 1), ("cidra_test_wide", "A", "tracks", 1)]
    report = tmp_path / "r.md"
    assert pa.main(["--lef", str(ONE), "--min", "2", "--report", str(report)]) == 1
    assert "| cidra_test_wide | A | INPUT | 1 |" in report.read_text()
    assert pa.check([ONE], 1, grid="both") == []
    assert pa.main(["--lef", str(ONE), "--min", "1"]) == 0


def test_gate_predicate():
    assert not pa.too_few(2, 2) and pa.too_few(1, 2) and pa.too_few(0, 2) and not pa.too_few(3, 2)


def test_polygon_pin_equals_rects(tmp_path, via):
    # the good cell's bar drawn as an L-shaped POLYGON plus the equivalent two RECTs
    poly = GOOD.read_text().replace(
        "RECT 0.20 1.50 1.72 1.80 ;",
        "POLYGON 0.20 1.50 1.72 1.50 1.72 1.80 0.60 1.80 0.60 2.10 0.20 2.10 ;")
    rects = GOOD.read_text().replace(
        "RECT 0.20 1.50 1.72 1.80 ;", "RECT 0.20 1.50 1.72 1.80 ;\n RECT 0.20 1.80 0.60 2.10 ;")
    (tmp_path / "p.lef").write_text(poly)
    (tmp_path / "r.lef").write_text(rects)
    g = pa.read_track_grid()
    a = pa.count_access(pa.read_lef(tmp_path / "p.lef")[0], g, via)["A"]
    b = pa.count_access(pa.read_lef(tmp_path / "r.lef")[0], g, via)["A"]
    assert a["per_placement"] == b["per_placement"]


@pytest.mark.parametrize("old,new,msg", [
    ("END cidra_test_wide\n", "", "unterminated MACRO cidra_test_wide"),
    ("RECT 0.20 1.50 1.72 1.80 ;", "RECT 0.20 1.50 abc 1.80 ;", "expected a number"),
    ("RECT 0.20 1.50 1.72 1.80 ;", "RECT 0.20 1.50 1.72 ;", "RECT needs 4 numbers"),
    ("  SIZE 1.92 BY 3.78 ;\n", "", "has no SIZE"),
    ("RECT 0.20 1.50 1.72 1.80 ;", "RECT 0.20 1.50 1.72 1.80", "missing ';'"),
])
def test_malformed_lef(tmp_path, old, new, msg):
    text = GOOD.read_text()
    assert old in text
    bad = tmp_path / "bad.lef"
    bad.write_text(text.replace(old, new))
    with pytest.raises(pa.PinAccessError, match=msg) as e:
        pa.read_lef(bad)
    assert "bad.lef:" in str(e.value)  # names file and line


def test_missing_lef():
    with pytest.raises(pa.PinAccessError, match="LEF file not found"):
        pa.read_lef(CASES / "nope.lef")


def test_track_file_errors(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(pa.PinAccessError, match="FLOW_HOME is not set"):
        pa.read_track_grid()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(pa.PinAccessError, match="file not found.*make_tracks.tcl"):
        pa.read_track_grid()
    f = tmp_path / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    f.parent.mkdir(parents=True)
    f.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n")
    with pytest.raises(pa.PinAccessError, match="no 'make_tracks Metal2' line"):
        pa.read_track_grid()
    f.write_text("make_tracks Metal2 -x_offset 0.0 -x_pitch zz -y_offset 0.0 -y_pitch 0.42\n")
    with pytest.raises(pa.PinAccessError, match=r"make_tracks.tcl:1: expected a number"):
        pa.read_track_grid()
    f.write_text("make_tracks Metal2 -y_offset 0.0 -y_pitch 0.42\n")
    with pytest.raises(pa.PinAccessError, match="lacks -x_offset/-x_pitch"):
        pa.read_track_grid()
    assert pa.main(["--lef", str(GOOD), "--grid", "tracks"]) == 2


def test_unterminated_macro_at_eof(tmp_path):
    bad = tmp_path / "eof.lef"
    bad.write_text(GOOD.read_text().replace("END cidra_test_wide\n", "").replace("END LIBRARY", ""))
    with pytest.raises(pa.PinAccessError, match=r"eof.lef: unterminated MACRO cidra_test_wide"
                                                r" \(opened line \d+\)"):
        pa.read_lef(bad)


def test_cidra_inputs_reach_two_tracks():
    """Every CIDRA input pin, committed LEF, both grids, every placement."""
    lef = Path(__file__).resolve().parents[1] / "lib" / "cidra.lef"
    assert pa.check([lef], min_tracks=2, grid="both") == []
