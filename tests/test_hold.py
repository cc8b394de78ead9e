"""The worst-state hold of the falling-edge 16:1 SSPD muxes against the kit flip-flop
(cidra.study.hold, reports/acceptance.md's hold table):

* the gate: a hold 50 ps below the flop's minimum CLK->Q passes, 1 ps more fails;
* the flop's minimum CLK->Q is the smallest entry of its Liberty's CLK->Q tables;
* the committed table's worst entry of cidra_sspd_mux16_x1 at typ is measured again on
  the extraction (within two bisection steps);
* the bench can fail: the same cell clocked as if it evaluated on CLK rising (the flop's
  own edge, the first circuit's contract) holds for more than half a phase."""
import re

import pytest

from cidra.checks import not_met as nm
from cidra.flow import charlib
from cidra.study import acceptance, hold
from cidra.views import liberty as lv

REPORT = nm.ROOT / "reports" / "acceptance.md"


@pytest.mark.parametrize("h,ok", [(0.104, True), (0.105, False)])
def test_margin_gate(h, ok):
    assert hold.margin_ok(h, 0.154) is ok


def test_flop_clk_to_q_is_the_smallest_table_entry():
    text = charlib.kit_liberty("typ").read_text()
    body = text[text.index(f"cell ({hold.FLOP})"):]
    body = body[:body.index("\n  cell (")] if "\n  cell (" in body else body
    cell = lv.parse("library (x) {\n" + body + "\n}\n").one("cell")
    q = cell.one("pin", "Q")
    vals = [v for t in q.find("timing") for k in ("cell_rise", "cell_fall") for g in t.find(k)
            for row in lv.table_values(g) for v in row]
    assert hold.flop_min_clk_to_q("typ") == min(vals)


def test_report_names_the_first_circuit_as_not_met_does():
    assert nm.FIRST == acceptance.FIRST


def test_committed_worst_hold_remeasured(extracted):
    rows = hold.read_section(REPORT.read_text())
    worst, _ = rows[("cidra_sspd_mux16_x1", "typ")]
    line = [l for l in REPORT.read_text().split(hold.HEADER)[1].splitlines()
            if l.startswith("| cidra_sspd_mux16_x1 | typ |")][0]
    state, pin = re.search(r"\((\w+) ([SD]0)\)", line).groups()
    dut = charlib.Dut("cidra_sspd_mux16_x1", *extracted("cidra_sspd_mux16_x1"))
    got, _ = hold.hold(dut, "typ", state, pin)
    assert got == pytest.approx(worst, abs=2 * charlib.TOL * 1e9 + 1e-3)


def test_flop_edge_evaluation_misses_the_margin(extracted):
    """Planted fault: cidra_sspd_mux16_x1 driven with its CLK inverted (Dut edge "rise"):
    its evaluation then starts at the flop's edge, and a late 1 after a held 0 lands
    inside it."""
    dut = charlib.Dut("cidra_sspd_mux16_x1", *extracted("cidra_sspd_mux16_x1"), edge="rise")
    with pytest.raises(charlib.CharError, match="exceeds half a phase"):
        hold.hold(dut, "typ", "held0", "D0")
