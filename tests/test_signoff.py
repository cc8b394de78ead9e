"""Every cell is DRC clean alone between taps and in the abutment benches (beside and
across the rail from every kit macro and CIDRA cell), with every marker counted; matches
its hand schematic in LVS; and the committed LEF/Verilog/CDL and reports/abutment.md
equal regenerated ones."""
import re
from pathlib import Path

import pytest

from cidra.build import build, stale_views, views
from cidra.cells import CELLS
from cidra.flow.signoff import passed, signoff
from cidra.views.abutment import report
from cidra.views.lef import lef_vs_layout, write_lef

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("build")
    layouts = build(tmp, tmp / "lib")
    return layouts, signoff(layouts, tmp), tmp


@pytest.mark.parametrize("name", list(CELLS))
def test_drc_clean(built, name):
    _, s, _ = built
    assert s.own(name) == [], [f.category for f in s.own(name)]
    assert s.beside(name) == [], [(f.category, f.cells) for f in s.beside(name)][:20]


def test_no_marker_anywhere(built):
    """Every marker counts: none outside the benches, as many read as KLayout counts."""
    _, s, _ = built
    assert s.unattributed == [] and s.found == [] and s.tool_items == 0
    assert passed(s)


def test_abutment_report_is_current(built):
    """reports/abutment.md (make) equals the one this run writes."""
    _, s, _ = built
    assert (ROOT / "reports" / "abutment.md").read_text() == report(s), "stale: run make"


@pytest.mark.parametrize("name", list(CELLS))
def test_lvs_match(built, name):
    _, s, _ = built
    assert s.lvs[name].match, s.lvs[name].reasons


def test_committed_views_are_regenerated(built):
    layouts, _, _ = built
    assert stale_views(views(layouts), LIB) == [], "stale in lib/: run make"


def test_stale_view_is_caught(built, tmp_path):
    """Planted fault: a committed CDL whose first transistor width was edited by hand."""
    texts = views(built[0])
    for f, text in texts.items():
        (tmp_path / f).write_text(text)
    assert stale_views(texts, tmp_path) == []
    cdl = tmp_path / "cidra.cdl"
    cdl.write_text(re.sub(r"\bw=([0-9.]+)u", lambda m: f"w={float(m.group(1)) + 0.01:g}u",
                          cdl.read_text(), count=1))
    assert stale_views(texts, tmp_path) == ["cidra.cdl"]


def test_lef_matches_layout(built):
    layouts, _, _ = built
    assert lef_vs_layout(write_lef(layouts), layouts) == []
