"""The one list of figures not yet met (reports/not_met.md, cidra.checks.not_met).

* every target is measured again from the committed results (and OpenSTA on the
  committed Liberty) and the committed list must equal the fresh one: a target unmet
  but not listed, or listed but met, fails;
* each measurement's limit has a case just inside (met) and just outside (not met);
* `make release` (`--release`) refuses while the list holds a row and passes on an
  empty one."""
import json
import re

import pytest

from cidra.checks import not_met as nm
from libtext import set_entry


@pytest.fixture(scope="module")
def fresh():
    return nm.render(nm.measure_all())


def test_committed_list_equals_the_measured_one(fresh):
    committed = nm.REPORT.read_text()
    assert fresh == committed, (
        "reports/not_met.md is stale (run python -m cidra.checks.not_met --write):\n"
        f"listed {nm.rows(committed)}\nmeasured unmet {nm.rows(fresh)}\n\n{fresh}")


def test_a_target_met_but_listed_or_unmet_but_missing_fails(fresh):
    unmet = nm.rows(fresh)
    assert unmet, "nothing unmet: drop this test's premise"
    dropped = "\n".join(l for l in fresh.splitlines() if not l.startswith(f"| {unmet[0]} |")) + "\n"
    assert nm.rows(dropped) == unmet[1:] and dropped != fresh


def test_every_target_key_is_unique_and_has_an_issue():
    keys = [t.key for t in nm.TARGETS]
    assert len(set(keys)) == len(keys)
    assert all(t.issue and t.where and t.target for t in nm.TARGETS)


def test_release_refuses_while_the_list_holds_a_row(tmp_path, monkeypatch, capsys):
    assert nm.rows(nm.REPORT.read_text())
    assert nm.main(["--release"]) == 1
    assert "release refused" in capsys.readouterr().err
    empty = tmp_path / "not_met.md"
    met = [(t, True, "met") for t in nm.TARGETS]
    empty.write_text(nm.render(met))
    monkeypatch.setattr(nm, "REPORT", empty)
    assert nm.rows(empty.read_text()) == []
    assert nm.main(["--release"]) == 0


# ------------------------------------------------------------------ limits, both sides


def _sizing(diff):
    t = json.loads((nm.ROOT / "lib" / "sizing.json").read_text())
    for c, m in t["measured"].items():
        if "sspd" in c:
            m["fall_ns"] = m["rise_ns"] * (1 + diff)
    return t


@pytest.mark.parametrize("diff,met", [(0.0199, True), (0.0201, False), (-0.0199, True), (-0.0201, False)])
def test_equal_delay_limit(diff, met):
    assert nm.sizing_equal_delay(_sizing(diff))[0] is met


def _set_sspd_clk_to_z(text, value):
    """Every SSPD CLK->Z cell_rise/cell_fall table entry [1][1] set to `value` ns (its
    one edge arc, rising_edge or falling_edge: the cell's evaluating edge)."""
    from cidra.views import liberty as lv
    for m in re.finditer(r"cell \((cidra_sspd_\w+)\)", text):
        edge = re.compile(r"timing_type : (rising|falling)_edge").search(text, m.start()).start()
        for kind in ("cell_rise", "cell_fall"):
            text, _ = set_entry(text, edge, kind, 1, 1, value=value)
    lv.parse(text)
    return text


@pytest.fixture(scope="module")
def typ_text():
    from cidra.flow import charlib
    return (nm.ROOT / "lib" / f"{charlib.LIB_NAMES['typ']}.lib").read_text()


@pytest.mark.parametrize("value,met", [(0.300, True), (0.301, False)])
def test_clk_to_z_limit(typ_text, value, met):
    # 0.300 passes the 8:1/16:1 limit and the 32:1's; 0.301 fails the first
    got, said = nm.clk_to_z(_set_sspd_clk_to_z(typ_text, value))
    assert got is met, said


def _saving(v):
    head = "Saving of SSPD (typ): 1 - P(SSPD) / P(other), at Pout(1) = 0.1 / 0.5 / 0.9:\n\n"
    rows = ["| width | load | against footless (equal UNG) | against the kit tree |", "|---|---|---|---|"]
    rows += [f"| {w} | {l} | -10 % / -5 % / {v:+.1f} % | +1 % / +1 % / +1 % |" for w in (8, 16, 32)
             for l in ("2FO4", "3FO4")]
    return head + "\n".join(rows) + "\n\n"


@pytest.mark.parametrize("v,met", [(15.0, True), (14.9, False)])
def test_energy_saving_limit(v, met):
    assert nm.energy_saving(_saving(v))[0] is met


def _energy(sspd, footless):
    pts = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    head = ("## Energy per cycle (fJ) and average power (uW), typ (1.2 V, 25 C)\n\n"
            "| width | load | device | " + " | ".join(f"{p:g}" for p in pts) + " |\n" + "|---" * 12 + "|\n")
    rows = []
    for w in (8, 16, 32):
        for load in ("2FO4", "3FO4"):
            rows.append(f"| {w} | {load} | SSPD | " + " | ".join(f"{sspd(p):.1f} / 1.0" for p in pts) + " |")
            rows.append(f"| {w} | {load} | footless (equal UNG) | "
                        + " | ".join(f"{footless(p):.1f} / 1.0" for p in pts) + " |")
    return head + "\n".join(rows) + "\n\nSaving of SSPD (typ)\n"


@pytest.mark.parametrize("cross,met", [(0.7, True), (0.8, False)])
def test_break_even_limit(cross, met):
    # the SSPD costs 50 fJ throughout; the footless mux 100 * Pout: break-even at Pout 0.5,
    # or shifted so that the first point where SSPD <= footless is `cross`
    text = _energy(lambda p: 50.0, lambda p: 50.0 if p >= cross - 1e-9 else 40.0)
    assert nm.energy_break_even(text)[0] is met


def _energy_first(first):
    """A typ energy table with the 16:1 SSPD at 50 fJ and the first circuit at `first`(p)."""
    pts = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    head = ("## Energy per cycle (fJ) and average power (uW), typ (1.2 V, 25 C)\n\n"
            "| width | load | device | " + " | ".join(f"{p:g}" for p in pts) + " |\n" + "|---" * 12 + "|\n")
    rows = []
    for load in ("2FO4", "3FO4"):
        rows.append(f"| 16 | {load} | SSPD | " + " | ".join("50.0 / 1.0" for p in pts) + " |")
        rows.append(f"| 16 | {load} | {nm.FIRST} | " + " | ".join(f"{first(p):.1f} / 1.0" for p in pts) + " |")
    return head + "\n".join(rows) + "\n\nSaving of SSPD (typ)\n"


@pytest.mark.parametrize("first,met", [(50.0, True), (49.9, False)])
def test_energy_vs_first_circuit_limit(first, met):
    # equal at every point passes; the first circuit 0.1 fJ cheaper at Pout 0.9 alone fails
    text = _energy_first(lambda p: first if p == 0.9 else 60.0)
    assert nm.energy_vs_first(text)[0] is met


def _holds(worst_ps, clkq_ps=154.0):
    from cidra.study import hold
    st = " | ".join("-100 / -100" for _ in hold.STATES)
    rows = [f"| cidra_sspd_mux16_x1 | {c} | {st} | {worst_ps:.0f} (held0 D0) | {clkq_ps:.0f} | "
            f"{clkq_ps - worst_ps:.0f} | - |" for c in ("typ", "slow")]
    return "\n".join([hold.HEADER, "", "| head |", "|---|", *rows]) + "\n"


@pytest.mark.parametrize("worst,met", [(104.0, True), (105.0, False)])
def test_hold_margin_limit(worst, met):
    # 50 ps below a 154 ps CLK->Q: 104 ps passes, 105 ps fails
    assert nm.hold_margin(_holds(worst))[0] is met


def _mc(ung_fails, fun_fails=0):
    return "\n".join(
        f"| cidra_sspd_mux16_x1 | {p} | 500 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | {fun_fails}/500 (0.0 %) "
        f"| {ung_fails}/500 (1.0 %) | 0 | 0.1 / 0.2 |" for p in ("local", "global"))


@pytest.mark.parametrize("ung,fun,met", [(143, 0, True), (144, 0, False), (0, 1, False)])
def test_mc_limit(ung, fun, met):
    assert nm.mc_ung(_mc(ung, fun))[0] is met


def _block(cidra, kit, label="routed Metal2 wirelength (um)"):
    return f"| | CIDRA | kit |\n|---|---|---|\n| {label} | {cidra} | {kit} |\n"


@pytest.mark.parametrize("cidra,met", [(85.0, True), (85.1, False)])
def test_block_metal2_limit(cidra, met):
    assert nm.block_metal2(_block(cidra, 100.0))[0] is met


@pytest.mark.parametrize("n,met", [(0, True), (1, False)])
def test_block_hold_cells_limit(n, met):
    text = _block(f"{n} (0.0 um^2)", "0 (0.0 um^2)", "hold-repair `dlygate` cells (whole block)")
    assert nm.block_hold_cells(text)[0] is met


@pytest.mark.parametrize("drop,met", [(False, True), (True, False)])
def test_lef_antenna_limit(tmp_path, drop, met):
    pin = "  PIN {p}\n    DIRECTION INPUT ;\n{a}    PORT\n    END\n  END {p}\n"
    lef = "MACRO x\n" + pin.format(p="A", a="    ANTENNAGATEAREA 0.1 ;\n") + \
        pin.format(p="B", a="" if drop else "    ANTENNAGATEAREA 0.1 ;\n") + "END x\n"
    (tmp_path / "x.lef").write_text(lef)
    assert nm.lef_antenna(tmp_path / "x.lef")[0] is met


@pytest.mark.parametrize("cell,met", [("0 / 0 / 0", True), ("0 / 0 / 1", False), ("1 / 0 / 0", False)])
def test_block_limits(cell, met):
    assert nm.block_limits(_block(cell, "0 / 0 / 0", "max slew / cap / fanout violations (x)"))[0] is met


@pytest.mark.parametrize("cell,met,rules", [("0: ", True, []), ("1: M1.j 34.99 % (min 35)", False, ["M1.j"])])
def test_block_density(cell, met, rules):
    text = _block(cell, "0: ", "kit density DRC (x)")
    assert nm.block_density(text)[0] is met and nm.block_density_rules(text) == rules
