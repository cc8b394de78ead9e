"""Every cell is DRC clean (alone between taps and in the abutment array), matches
its hand schematic in LVS, and the committed LEF/Verilog equal regenerated ones."""
from pathlib import Path

import pytest

from cidra.build import build, typ_liberty
from cidra.cells import CELLS
from cidra.flow.signoff import signoff
from cidra.views.lef import lef_vs_layout, write_lef
from cidra.views.verilog import write_verilog

LIB = Path(__file__).resolve().parents[1] / "lib"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("build")
    layouts = build(tmp, tmp / "lib")
    return layouts, signoff(layouts, tmp), tmp


@pytest.mark.parametrize("name", list(CELLS))
def test_drc_clean(built, name):
    _, s, _ = built
    assert s.drc[name] == 0, s.drc_categories[name]
    assert s.drc[f"abut:{name}"] == 0, s.drc_categories[f"abut:{name}"]


def test_abutment_array_clean(built):
    _, s, _ = built
    assert s.drc["abutment"] == 0, s.drc_categories["abutment"]


@pytest.mark.parametrize("name", list(CELLS))
def test_lvs_match(built, name):
    _, s, _ = built
    assert s.lvs[name].match, s.lvs[name].reasons


def test_committed_views_are_regenerated(built):
    layouts, _, tmp = built
    assert (LIB / "cidra.lef").read_text() == write_lef(layouts), "lib/cidra.lef is stale: run make"
    assert (LIB / "cidra.v").read_text() == write_verilog(layouts, typ_liberty()), "lib/cidra.v is stale: run make"


def test_lef_matches_layout(built):
    layouts, _, _ = built
    assert lef_vs_layout(write_lef(layouts), layouts) == []
