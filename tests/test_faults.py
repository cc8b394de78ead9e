"""Planted faults: each damaged copy must be caught by its check."""
import pytest

from cidra.cells import CELLS
from cidra.checks import faults
from cidra.flow.abutment import build_groups
from cidra.flow.benches import build_cells
from cidra.flow.signoff import lvs_all, run_benches
from cidra.views.lef import lef_vs_layout, write_lef


def test_drc_catches_spacing_cut(tmp_path):
    bad = faults.drc_spacing()
    found, _ = run_benches(build_groups({bad.name: bad}, ("cell",)), tmp_path)
    assert "M1.b" in {f.category for f in found if f.group and f.group.cell == bad.name}


LVS_FAULTS = {"cut_contact": faults.cut_contact, "leg_cut": faults.leg_cut, "jumper_cut": faults.jumper_cut}
if "cidra_tiehilo" in CELLS:
    LVS_FAULTS["tie_swap"] = faults.tie_swap
if "cidra_spare" in CELLS:
    LVS_FAULTS["spare_swap"] = faults.spare_swap
if "cidra_cpg" in CELLS:
    LVS_FAULTS["cpg_feedback_cut"] = faults.cpg_feedback_cut
    LVS_FAULTS["sspd_feedback_cut"] = faults.sspd_feedback_cut


@pytest.mark.parametrize("fault", list(LVS_FAULTS))
def test_lvs_catches(tmp_path, fault):
    bad = LVS_FAULTS[fault]()
    result = lvs_all({bad.name: bad}, tmp_path)[bad.name]
    assert not result.match, f"{fault} passed LVS"


def test_lef_check_catches_moved_pin():
    layouts = build_cells()
    lef = write_lef(layouts)
    assert lef_vs_layout(lef, layouts) == []
    moved = faults.lef_pin_moved(lef, "cidra_decap_4", "VDD")
    problems = lef_vs_layout(moved, layouts)
    assert problems and "cidra_decap_4: LEF pin VDD" in problems[0]


def test_xor_finds_no_copy_and_catches_one():
    import gdstk
    from cidra.checks.xor import closest_kit_cells
    from cidra.flow.benches import kit_cells
    ours = {n: lay.cell for n, lay in build_cells().items()}
    assert [r.cell for r in closest_kit_cells(ours) if r.equal] == []
    copy = kit_cells(["sg13g2_fill_2"])["sg13g2_fill_2"].copy("cidra_fill_renamed")
    assert closest_kit_cells({"cidra_fill_renamed": copy})[0].equal
