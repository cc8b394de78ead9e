"""Dynamic-node toggle counts (../shared/MISSION.md, Acceptance) on the extracted
16-input muxes (and the split 32-input SSPD) at typ: every one-hot select once with a
fixed data word.

* SSPD: DYN1 crosses VDD/2 exactly as often as Z changes, and the pull-up pulse fires
  only in the cycles that follow a 1 (16 and 32 inputs);
* footless: DYN crosses twice per vector that reads a 1 (discharge, then precharge),
  the count worked out by hand from the data word;
* planted fault: the SSPD with its CPG feedback from DYN1 cut breaks the SSPD counts.
"""
import tempfile
from pathlib import Path

import pytest

from cidra.cells import CELLS
from cidra.checks.faults import sspd_feedback_cut
from cidra.flow.charlib import Dut
from cidra.flow.extract import extract_cell
from cidra.study.acceptance import TOGGLE_DATA, toggle_counts


@pytest.mark.parametrize("cell", ["cidra_sspd_mux16_x1", "cidra_sspd_mux32_x1"])
def test_sspd_dyn1_toggles_only_when_the_output_changes(cell, extracted):
    t = toggle_counts(Dut(cell, *extracted(cell)))
    assert t["z_crossings"] == t["z_changes"]
    assert t["node_crossings"] == t["z_changes"], t
    assert t["pulses"] == t["after_a_one"], t


def test_footless_dyn_toggles_as_counted_by_hand(extracted):
    t = toggle_counts(Dut("cidra_dmux16", *extracted("cidra_dmux16")))
    ones = bin(TOGGLE_DATA & 0xFFFF).count("1")
    assert t["ones"] == ones
    assert t["node_crossings"] == 2 * ones, t


def test_planted_cpg_feedback_cut_breaks_the_toggle_count():
    helpers = {n: CELLS[n].build() for n in ("cidra_tap", "cidra_decap_4")}
    lay = sspd_feedback_cut()
    text, top, ports = extract_cell(lay, helpers, Path(tempfile.mkdtemp(prefix="cut_")))
    t = toggle_counts(Dut(lay.name, text, top, ports))
    assert (t["node_crossings"], t["z_crossings"], t["pulses"]) != \
        (t["z_changes"], t["z_changes"], t["after_a_one"]), t
