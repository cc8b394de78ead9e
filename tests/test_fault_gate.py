"""The planted-fault table (tests/conftest.py FAULTS) is a gate: a run that selects any
test of a file must run and catch every fault listed for that file, else the run fails."""
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import FAULTS, fault_gate

ROOT = Path(__file__).resolve().parents[1]
NODE = "tests/test_pin_access.py::test_moved_pin_fails"


def test_every_fault_node_exists():
    """A renamed fault test would never run: each listed node id is one pytest collects."""
    files = sorted({f[3].split("::")[0] for f in FAULTS})
    rc, out = _pytest("--collect-only", *files)
    assert rc == 0, out[-3000:]
    collected = set(out.splitlines())
    assert [f[3] for f in FAULTS if f[3] not in collected] == []


@pytest.mark.parametrize("outcome,gated", [("passed", False), ("failed", True), (None, True)])
def test_gate_on_one_fault(outcome, gated):
    outcomes = {NODE: outcome} if outcome else {}
    got = fault_gate({"tests/test_pin_access.py"}, outcomes)
    assert (NODE in [f[3] for f in got]) is gated
    assert fault_gate({"tests/test_tech.py"}, outcomes) == []        # a file without faults


def _pytest(*args):
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                        *args], cwd=ROOT, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def test_a_deselected_fault_fails_the_run_and_a_caught_one_passes():
    rc, out = _pytest(*[f[3] for f in FAULTS if f[3].startswith("tests/test_pin_access.py::")])
    assert rc == 0 and "FAULT GATE FAILED" not in out, out[-3000:]
    rc, out = _pytest("tests/test_pin_access.py", "-k", "test_kit_rules_read_from_files")
    assert rc == 1 and "FAULT GATE FAILED" in out and NODE in out, out[-3000:]


def test_a_skipped_test_fails_the_run(tmp_path):
    case = ROOT / "tests" / "test_zz_skip_probe.py"
    case.write_text("import pytest\n\ndef test_probe():\n    pytest.skip('a tool is missing')\n")
    try:
        rc, out = _pytest(str(case))
    finally:
        case.unlink()
    assert rc == 1 and "SKIPPED OR XFAILED" in out, out[-3000:]
