"""Dynamic-node toggle counts (../shared/MISSION.md, Acceptance) on the extracted
16-input muxes (and the split 32-input SSPD) at typ: every one-hot select once with a
fixed data word, judged by cidra.study.acceptance.toggle_mismatches (the report's gate).

* SSPD: DYN1 crosses VDD/2 exactly as often as Z changes, and the pull-up pulse fires
  only in the cycles that follow a 1 (16 and 32 inputs);
* footless: DYN crosses twice per vector that reads a 1 (discharge, then precharge),
  the count worked out by hand from the data word;
* planted fault: the SSPD with its CPG feedback from DYN1 cut breaks the SSPD counts;
* the gate at its limit: each count exactly as expected passes, one more or one fewer
  fails (synthetic counts), and the crossing counter counts a synthetic waveform's
  crossings exactly (a peak at VDD/2 is none, one just above it is two).
"""
import numpy as np
import pytest

from cidra.cells import CELLS
from cidra.checks.faults import sspd_feedback_cut
from cidra.flow.charlib import Dut
from cidra.flow.extract import extract_cell
from cidra.study.acceptance import (TOGGLE_DATA, crossings, expected_toggles, toggle_counts,
                                    toggle_mismatches)


@pytest.mark.parametrize("cell", ["cidra_sspd_mux16_x1", "cidra_sspd_mux32_x1"])
def test_sspd_dyn1_toggles_only_when_the_output_changes(cell, extracted):
    t = toggle_counts(Dut(cell, *extracted(cell)))
    assert t["kind"] == "sspd" and set(expected_toggles(t)) == {"z_crossings", "node_crossings", "pulses"}
    assert toggle_mismatches(t) == {}, t


def test_footless_dyn_toggles_as_counted_by_hand(extracted):
    t = toggle_counts(Dut("cidra_dmux16", *extracted("cidra_dmux16")))
    ones = bin(TOGGLE_DATA & 0xFFFF).count("1")
    assert t["kind"] == "footless" and t["ones"] == ones
    assert expected_toggles(t) == {"node_crossings": 2 * ones}
    assert toggle_mismatches(t) == {}, t


@pytest.mark.parametrize("n", [8, 16])
def test_planted_cpg_feedback_cut_breaks_the_toggle_count(tmp_path, n):
    helpers = {c: CELLS[c].build() for c in ("cidra_tap", "cidra_decap_4")}
    lay = sspd_feedback_cut(n)
    text, top, ports = extract_cell(lay, helpers, tmp_path / "cut")
    t = toggle_counts(Dut(lay.name, text, top, ports))
    assert toggle_mismatches(t), t


# ------------------------------------------------------------------ the gate at its limit
SSPD = {"kind": "sspd", "z_changes": 9, "z_crossings": 9, "node_crossings": 9, "pulses": 8,
        "after_a_one": 8, "ones": 8, "node": "DYN1"}
FOOTLESS = {"kind": "footless", "z_changes": 9, "z_crossings": 16, "node_crossings": 16, "ones": 8,
            "node": "DYN"}
COUNTS = [(SSPD, "z_crossings"), (SSPD, "node_crossings"), (SSPD, "pulses"), (FOOTLESS, "node_crossings")]


@pytest.mark.parametrize("base,count", COUNTS, ids=[f"{b['kind']}-{c}" for b, c in COUNTS])
@pytest.mark.parametrize("delta", [-1, 0, +1])
def test_toggle_gate_exact_count(base, count, delta):
    t = dict(base)
    assert toggle_mismatches(t) == {}
    t[count] += delta
    want = base[count]
    assert toggle_mismatches(t) == ({} if delta == 0 else {count: (want + delta, want)})


def test_toggle_gate_expectations_follow_the_data():
    """The expected values move with what they are worked out from."""
    t = dict(SSPD, z_changes=10)
    assert toggle_mismatches(t) == {"z_crossings": (9, 10), "node_crossings": (9, 10)}
    t = dict(SSPD, after_a_one=7)
    assert toggle_mismatches(t) == {"pulses": (8, 7)}
    t = dict(FOOTLESS, ones=9)
    assert toggle_mismatches(t) == {"node_crossings": (16, 18)}
    with pytest.raises(ValueError, match="unknown kind"):
        expected_toggles(dict(SSPD, kind="other"))


def _pulses(peaks):
    """Samples from 0 V with one pulse of each peak height (the peak sampled exactly),
    1 ns apart."""
    v = [x for p in peaks for x in (0.0, 0.25 * p, 0.5 * p, p, 0.5 * p, 0.25 * p)] + [0.0]
    return np.arange(len(v)) * (1e-9 / 6), np.array(v)


@pytest.mark.parametrize("peaks,count", [
    ([1.2, 1.2, 1.2], 6),                 # three full pulses: six crossings
    ([1.2, 0.6, 1.2], 4),                 # a peak exactly at VDD/2 crosses nothing
    ([1.2, 0.6001, 1.2], 6),              # just above it: two crossings
    ([0.5999, 0.6], 0),
])
def test_crossing_counter_on_synthetic_waves(peaks, count):
    t, v = _pulses(peaks)
    assert list(v[3::6]) == peaks          # each peak is a sample, exactly
    assert crossings(t, v, 0.6, 0.0) == count
    assert crossings(t, v, 0.6, 0.0, falling_only=True) == count // 2
    assert crossings(t, v, 0.6, 1e-9) == count - 2 * (peaks[0] > 0.6)   # counted from `start` on
