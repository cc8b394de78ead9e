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
    (6, "CPG feedback from DYN1 cut (CPG)", "simulation vs Verilog",
     _T + "test_postlayout.py::test_planted_cpg_feedback_cut_caught"),
    (6, "CPG feedback from DYN1 cut (SSPD)", "toggle counts",
     _T + "test_toggles.py::test_planted_cpg_feedback_cut_breaks_the_toggle_count"),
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
]
_outcomes = {}
_stages = {}          # test file -> [first start, last stop, tests]


def pytest_runtest_logreport(report):
    if report.when == "call" or (report.when == "setup" and report.outcome != "passed"):
        _outcomes[report.nodeid] = report.outcome
    stage = report.nodeid.split("::")[0]
    t = _stages.setdefault(stage, [report.start, report.stop, 0])
    t[0], t[1] = min(t[0], report.start), max(t[1], report.stop)
    t[2] += report.when == "call"


def pytest_terminal_summary(terminalreporter):
    w = terminalreporter
    if _stages:
        w.section("stages (test files: first start to last finish, wall seconds)")
        t0 = min(t[0] for t in _stages.values())
        for stage, (a, b, n) in sorted(_stages.items(), key=lambda kv: kv[1][0]):
            w.write_line(f"{stage:<32} {n:4d} tests  from {a - t0:7.0f} s to {b - t0:7.0f} s  ({b - a:6.0f} s)")
    w.section("planted faults")
    for num, fault, check, node in FAULTS:
        got = {"passed": "caught", None: "not run"}.get(_outcomes.get(node), "NOT CAUGHT")
        w.write_line(f"{num:>2}  {fault:<42} {check:<22} {got}")
    caught = sum(_outcomes.get(n) == "passed" for *_, n in FAULTS)
    faults = {f[0] for f in FAULTS}
    whole = sum(all(_outcomes.get(n) == "passed" for k, *_, n in FAULTS if k == f) for f in faults)
    w.write_line(f"{caught}/{len(FAULTS)} checks caught their fault; {whole}/{len(faults)} faults "
                 "caught by every check listed")
