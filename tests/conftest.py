import functools
import os
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PYTHONPATH", str(ROOT))


@functools.lru_cache(None)
def _extracted(name: str) -> tuple:
    from cidra.flow.charlib import extracted_duts
    with tempfile.TemporaryDirectory(prefix=f"pex_{name}_") as tmp:     # the text is kept
        d = extracted_duts([name], Path(tmp))[name]
    return d.netlist, d.subckt, d.ports


@pytest.fixture(scope="session")
def extracted():
    """extracted(cell) -> (netlist text, subckt, ports) of the cell's Magic extraction in
    its tap row, made once per test process."""
    return _extracted


# ------------------------------------------------------------------ the planted-fault table
# (number, fault, check, test node id): each test passes only when its check catches
# the fault; the table is printed at the end of every run.
_T = "tests/"
FAULTS = [
    (1, "Metal1 one grid step under M1.b", "DRC", _T + "test_faults.py::test_drc_catches_spacing_cut"),
    (2, "the only contact of a gate node removed", "LVS", _T + "test_faults.py::test_lvs_catches[cut_contact]"),
    (3, "inner node cut (legs 0-1 off DYN)", "LVS", _T + "test_faults.py::test_lvs_catches[leg_cut]"),
    (3, "inner node cut, footless", "simulation vs Verilog",
     _T + "test_postlayout.py::test_planted_leg_cut_caught[cidra_dmux8]"),
    (3, "inner node cut, SSPD", "simulation vs Verilog",
     _T + "test_postlayout.py::test_planted_leg_cut_caught[cidra_sspd_mux8_x1]"),
    (3, "inner node cut (split mux DYN2B jumper)", "LVS", _T + "test_faults.py::test_lvs_catches[jumper_cut]"),
    (3, "inner node cut (split mux DYN2B jumper)", "simulation vs Verilog",
     _T + "test_postlayout.py::test_planted_jumper_cut_caught"),
    (4, "a LEF pin moved off its shape", "LEF vs layout", _T + "test_faults.py::test_lef_check_catches_moved_pin"),
    (4, "a LEF pin moved off its shape", "block LVS", _T + "test_block.py::test_planted_lef_pin_moved_fails_the_block"),
    (5, "a Liberty CLK->Z delay halved", "re-simulated arc",
     _T + "test_liberty.py::test_planted_fault_halved_delay_is_caught"),
    (6, "CPG feedback from DYN1 cut (CPG)", "LVS", _T + "test_faults.py::test_lvs_catches[cpg_feedback_cut]"),
    (6, "CPG feedback from DYN1 cut (SSPD)", "LVS", _T + "test_faults.py::test_lvs_catches[sspd_feedback_cut]"),
    (6, "CPG feedback from DYN1 cut (16:1 SSPD)", "LVS", _T + "test_faults.py::test_lvs_catches[sspd16_feedback_cut]"),
    (6, "CPG feedback from DYN1 cut (CPG)", "simulation vs Verilog",
     _T + "test_postlayout.py::test_planted_cpg_feedback_cut_caught"),
    (6, "CPG feedback from DYN1 cut (SSPD)", "toggle counts",
     _T + "test_toggles.py::test_planted_cpg_feedback_cut_breaks_the_toggle_count[8]"),
    (6, "CPG feedback from DYN1 cut (16:1 SSPD)", "toggle counts",
     _T + "test_toggles.py::test_planted_cpg_feedback_cut_breaks_the_toggle_count[16]"),
    (7, "tie-high and tie-low outputs swapped", "LVS", _T + "test_faults.py::test_lvs_catches[tie_swap]"),
    (8, "spare NAND2 and NOR2 inputs exchanged", "LVS", _T + "test_faults.py::test_lvs_catches[spare_swap]"),
    (9, "a pin moved onto a spot with < 2 tracks", "pin access", _T + "test_pin_access.py::test_moved_pin_fails"),
    (10, "a renamed copy of a kit cell", "XOR", _T + "test_faults.py::test_xor_finds_no_copy_and_catches_one"),
    (11, "a committed CDL width edited by hand", "views regenerated",
     _T + "test_signoff.py::test_stale_view_is_caught"),
    (12, "a Metal1 stub 0.05 um from a cell's edge", "abutment benches (DRC)",
     _T + "test_abutment.py::test_stub_past_the_keepout_is_caught"),
    (12, "a Metal1 stub 0.05 um from a cell's edge", "layout edge check",
     _T + "test_abutment.py::test_layout_check_flags_the_stub"),
    (13, "a cell's pSD along VSS removed", "abutment benches (DRC)",
     _T + "test_abutment.py::test_rail_psd_removed_is_caught"),
    (14, "a marker outside every bench", "sign-off verdict",
     _T + "test_abutment.py::test_marker_outside_every_bench_fails"),
    # each gate just past its limit (the case just inside it passes in the same test file)
    (15, "a Liberty CLK->Z rise 11 % above the sim", "re-simulated arc",
     _T + "test_liberty.py::test_resimulation_gate_at_its_limit[0.11-False-cell_rise]"),
    (15, "a Liberty CLK->Z fall 11 % below the sim", "re-simulated arc",
     _T + "test_liberty.py::test_resimulation_gate_at_its_limit[-0.11-False-cell_fall]"),
    (16, "a pin reaching exactly 1 track", "pin access", _T + "test_pin_access.py::test_pin_at_exactly_one_track_fails"),
    (17, "a tap-centre gap one site over the pitch", "tap step (OpenROAD)",
     _T + "test_block.py::test_tap_check_between_taps[1-FAIL]"),
    (18, "setup / hold slack of -1 ps", "OpenSTA path gate", _T + "test_timing.py::test_setup_verdict_one_ps_either_side[typ]"),
    (18, "setup / hold slack of -1 ps", "OpenSTA path gate", _T + "test_timing.py::test_hold_verdict_one_ps_either_side[typ]"),
    (18, "setup / hold slack of -0.001 ns", "routed block slack gate",
     _T + "test_block.py::test_slack_gate_boundary[-0.001-0.16-expect1]"),
    (19, "block SDC period 5.001 ns", "block spec",
     _T + "test_block_spec.py::test_sdc_mismatch_fails[period 5.001-<lambda>-clock period 5.001 ns, spec 5.0 ns]"),
    (19, "a slow Liberty paired with the wrong RC", "block spec", _T + "test_block_spec.py::test_compare_pairing_mismatch_fails"),
    (20, "a figure unmet but not in the not-met list", "not-met list",
     _T + "test_not_met.py::test_a_target_met_but_listed_or_unmet_but_missing_fails"),
    (21, "a check failing inside a make pipe", "make exit status",
     _T + "test_setup.py::test_make_fails_when_a_check_fails[cidra.checks.pin_access-4]"),
    (22, "a planted-fault test deselected", "fault gate",
     _T + "test_fault_gate.py::test_a_deselected_fault_fails_the_run_and_a_caught_one_passes"),
    (22, "a test skipped", "fault gate", _T + "test_fault_gate.py::test_a_skipped_test_fails_the_run"),
    (23, "the 16:1 SSPD evaluating on the flop's own edge", "hold against the kit flop",
     _T + "test_hold.py::test_flop_edge_evaluation_misses_the_margin"),
    (23, "a hold 1 ps past the 50 ps margin", "hold against the kit flop", _T + "test_hold.py::test_margin_gate[0.105-False]"),
]
_outcomes = {}
_stages = {}          # test file -> [first start, last stop, tests]
_gate = []            # fault rows that the run had to catch and did not
_skipped = []         # nothing may be skipped or xfailed: a missing tool is a failure


def pytest_runtest_logreport(report):
    if report.when == "call" or (report.when == "setup" and report.outcome != "passed"):
        _outcomes[report.nodeid] = report.outcome
    if report.skipped or hasattr(report, "wasxfail"):
        _skipped.append(report.nodeid)
    stage = report.nodeid.split("::")[0]
    t = _stages.setdefault(stage, [report.start, report.stop, 0])
    t[0], t[1] = min(t[0], report.start), max(t[1], report.stop)
    t[2] += report.when == "call"


_collected = set()    # test files with at least one selected test in this run


def pytest_collection_finish(session):
    _collected.update(i.nodeid.split("::")[0] for i in session.items)


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_node_collection_finished(node, ids):
    _collected.update(i.split("::")[0] for i in ids)


def _verdict(node, outcomes=None):
    got = (_outcomes if outcomes is None else outcomes).get(node)
    return {"passed": "caught", None: "not run"}.get(got, "NOT CAUGHT")


def fault_gate(files: set, outcomes: dict) -> list:
    """The FAULTS rows of the test files in `files` not caught: not run (deselected,
    renamed, skipped) or failed."""
    return [f for f in FAULTS if f[3].split("::")[0] in files and _verdict(f[3], outcomes) != "caught"]


def pytest_sessionfinish(session, exitstatus):
    """The fault table is a gate: every fault whose test file has a test selected in this
    run must have run and been caught (a deselected, renamed or failing fault test fails
    the run); and a skipped or xfailed test fails it too."""
    if hasattr(session.config, "workerinput") or session.config.option.collectonly:
        return                                           # an xdist worker: the controller decides
    _gate[:] = fault_gate(_collected, _outcomes)
    if (_gate or _skipped) and session.exitstatus == 0:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter):
    w = terminalreporter
    if w.config.option.collectonly:
        return
    if _stages:
        w.section("stages (test files: first start to last finish, wall seconds)")
        t0 = min(t[0] for t in _stages.values())
        for stage, (a, b, n) in sorted(_stages.items(), key=lambda kv: kv[1][0]):
            w.write_line(f"{stage:<32} {n:4d} tests  from {a - t0:7.0f} s to {b - t0:7.0f} s  ({b - a:6.0f} s)")
    w.section("planted faults (a gate: each fault of a test file the run selected from must be caught)")
    for num, fault, check, node in FAULTS:
        w.write_line(f"{num:>2}  {fault:<42} {check:<22} {_verdict(node)}")
    caught = sum(_verdict(n) == "caught" for *_, n in FAULTS)
    faults = {f[0] for f in FAULTS}
    whole = sum(all(_verdict(n) == "caught" for k, *_, n in FAULTS if k == f) for f in faults)
    w.write_line(f"{caught}/{len(FAULTS)} checks caught their fault; {whole}/{len(faults)} faults "
                 "caught by every check listed")
    if _gate:
        w.write_line(f"FAULT GATE FAILED: {len(_gate)} fault checks of the test files run were not caught: "
                     + "; ".join(f"{f[3]} ({_verdict(f[3])})" for f in _gate), red=True)
    if _skipped:
        w.write_line(f"SKIPPED OR XFAILED (not allowed): {', '.join(sorted(set(_skipped)))}", red=True)
    from cidra.checks import not_met
    w.section("figures not yet met (reports/not_met.md; make release refuses while a row is listed)")
    w.write_line(not_met.REPORT.read_text().split("\n## Checked and met")[0].rstrip())
