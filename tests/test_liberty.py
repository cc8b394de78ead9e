"""The committed Liberty files (lib/cidra_*.lib, written by cidra.flow.charlib from
the Magic-extracted cells, one per kit corner) and the Verilog's specify delays taken
from them.  typ and slow are the sign-off corners; the other four come from `make corners`.

* each Liberty equals the one rebuilt from its committed results (lib/char/*.json);
  the cells whose characterisation is cheap (row cells, CPG) are characterised again
  from their extractions (sign-off corners) and must give the same Liberty text; the
  muxes (hours of CPU a corner) are re-measured by `make lib` and spot-checked here;

* OpenSTA and Yosys read each file with no warning at all (their output is parsed
  strictly: any line that is not OpenSTA's start-up banner fails the test);
* the table grids are the kit's own, and every registered cell is in each file;
* one entry per cell is simulated again on its extraction (the mid-grid point of its first delay table,
  else an input capacitance, else the leakage) and agrees with the table within 10 %
  (charlib.agrees: the difference at most 10 % of the smaller value; at the four other
  corners two cells each, in turn);
* the gate at its limit, on a real SSPD mux (cidra_sspd_mux8_x1, typ, CLK->Z arc
  simulated once): the mid-grid cell_rise and cell_fall entries set 9 % above and below
  the simulation pass, 11 % above and below fail;
* planted fault: a copy with that delay halved is caught by the same re-simulation.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cidra.cells import CELLS
from cidra.flow import charlib, sta
from cidra.views import liberty as lv
from cidra.views import verilog
from libtext import set_entry

ROOT = Path(__file__).resolve().parents[1]
LIB_DIR = Path(os.environ.get("CIDRA_LIB_DIR", ROOT / "lib"))     # another folder: for development
# all six kit corners: a missing file fails (typ and slow from `make lib`, the rest from `make corners`)
CORNERS = list(charlib.CORNERS)
LIBS = {c: LIB_DIR / f"{charlib.LIB_NAMES[c]}.lib" for c in CORNERS}
TOLERANCE = charlib.RECHECK_TOL
# re-simulated arcs, kept for the module: each (netlist, corner, arc, grid point) runs once
SIMS = {}


def _text(corner):
    p = LIBS[corner]
    assert p.is_file(), f"{p} missing: run python -m cidra.flow.charlib"
    return p.read_text()


def _cells(corner):
    return [g.args[0] for g in lv.parse(_text(corner)).find("cell")]


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warnings(corner):
    out = sta.read_check(LIBS[corner])
    assert out == [], "OpenSTA said:\n" + "\n".join(out)


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_without_warnings(corner):
    assert shutil.which("yosys"), "yosys not found on PATH: the tests need Yosys (install it)"
    p = subprocess.run(["yosys", "-p", f"read_liberty -lib {LIBS[corner]}"], capture_output=True,
                       text=True, timeout=300)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    bad = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)
           and not re.search(r"Warnings: (0|no)|Found and reported 0 problems", l, re.I)]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_grids_are_the_kits_and_every_cell_is_there(corner):
    ours = lv.parse(_text(corner))
    kit = charlib.grids(corner).templates
    for name, (_, var, ix) in kit.items():
        groups = [g for g in ours.groups if g.kind in ("lu_table_template", "power_lut_template")
                  and g.args == [name]]
        assert groups, f"template {name} missing"
        g = groups[0]
        assert [lv.floats(g.attrs[f"index_{k + 1}"]) for k in range(len(ix))] == ix, name
        assert [g.attrs[f"variable_{k + 1}"] for k in range(len(var))] == var, name
    names = _cells(corner)
    assert sorted(names) == sorted(set(names)), "a cell is written twice"
    missing = [n for n in CELLS if n not in names]
    assert not missing, f"registered cells missing from {LIBS[corner].name}: {missing}"
    footprints = [g.attrs["cell_footprint"] for g in ours.find("cell")]
    assert len(set(footprints)) == len(footprints), "cell_footprint not unique"


def _params():
    """Every cell at the sign-off corners; at each of the other four (`make corners`)
    two cells in turn, a mux and another, so that all of them are exercised across the set."""
    out = []
    for c in CORNERS:
        try:
            names = _cells(c)
        except AssertionError:
            names = ["<missing>"]
        if c not in charlib.SIGNOFF_CORNERS:
            k = charlib.EXTRA_CORNERS.index(c)
            muxes = [n for n in names if "mux" in n] or names
            others = [n for n in names if n not in muxes] or names
            names = sorted({muxes[k % len(muxes)], others[k % len(others)]})
        out += [(c, n) for n in names]
    return out


def _dut(cell, extracted):
    from cidra.cells import CELLS
    if CELLS[cell].kind != "logic":
        return charlib.Dut(cell)
    return charlib.Dut(cell, *extracted(cell))


@pytest.mark.parametrize("corner,cell", _params())
def test_one_entry_per_cell_resimulates_within_10_percent(corner, cell, extracted):
    label, table, sim = charlib.recheck(_text(corner), cell, corner, _dut(cell, extracted), cache=SIMS)
    assert charlib.agrees(table, sim, TOLERANCE), f"{label}: table {table:.6g}, re-simulated {sim:.6g}"


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_equals_rebuilt_from_results(corner):
    assert charlib.liberty_from_results(LIB_DIR, corner) == _text(corner), \
        "Liberty differs from lib/char results: run python -m cidra.flow.charlib --from-results"


@pytest.mark.parametrize("corner", charlib.SIGNOFF_CORNERS)
def test_cheap_cells_recharacterised_give_the_committed_liberty(corner, extracted):
    names = [n for n in CELLS if charlib.cell_kind(n) != "mux"]
    duts = {n: _dut(n, extracted) for n in names}
    d = charlib.load_results(charlib.results_path(LIB_DIR, corner))
    fresh = charlib.characterize(corner, names, duts, source=d["source"])
    committed = charlib.assemble(corner, names, d["res"], d["pins"], d["source"])
    assert lv.write_liberty(fresh) == lv.write_liberty(committed)


def _set(text: str, cell: str, kind: str, value=None, scale=None) -> tuple:
    """A copy of a Liberty text with the mid-grid value of `cell`'s first `kind` table set
    to `value` (or multiplied by `scale`); returns (new text, old value)."""
    return set_entry(text, text.index(f"cell ({cell})"), kind, value=value, scale=scale)


def _halve(text: str, cell: str, kind: str) -> tuple:
    return _set(text, cell, kind, scale=0.5)


BOUNDARY_CELL = "cidra_sspd_mux8_x1"


def test_planted_fault_halved_delay_is_caught(extracted):
    text, cell = _text("typ"), BOUNDARY_CELL
    dut = _dut(cell, extracted)
    label, table, sim = charlib.recheck(text, cell, "typ", dut, cache=SIMS)
    assert charlib.agrees(table, sim, TOLERANCE), f"{label}: unmodified table already off"
    bad, old = _halve(text, cell, "cell_rise")
    assert old == pytest.approx(table)
    label2, table2, sim2 = charlib.recheck(bad, cell, "typ", dut, cache=SIMS)
    assert label2 == label and sim2 == sim
    assert table2 == pytest.approx(old / 2, rel=1e-5)
    assert not charlib.agrees(table2, sim2, TOLERANCE), \
        f"halved {label2} ({table2}) not caught: re-simulated {sim2}"


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("off,passes", [(+0.09, True), (-0.09, True), (+0.11, False), (-0.11, False)])
def test_resimulation_gate_at_its_limit(extracted, kind, off, passes):
    """The mid-grid entry of the SSPD mux's CLK->Z cell_rise / cell_fall table set 9 % /
    11 % above or below the re-simulated value, judged by the same recheck and gate as
    the real test (the arc is simulated once for all eight cases)."""
    text, cell = _text("typ"), BOUNDARY_CELL
    dut = _dut(cell, extracted)
    label, table, sim = charlib.recheck(text, cell, "typ", dut, kind=kind, cache=SIMS)
    assert f" Z rising_edge {kind} " in label, label          # both kinds of the same CLK->Z arc
    assert charlib.agrees(table, sim, TOLERANCE), f"{label}: committed table already off"
    edited, old = _set(text, cell, kind, value=sim * (1 + off))
    assert old == pytest.approx(table)
    label2, table2, sim2 = charlib.recheck(edited, cell, "typ", dut, kind=kind, cache=SIMS)
    assert label2 == label and sim2 == sim
    assert table2 == pytest.approx(sim * (1 + off), rel=1e-5)
    assert charlib.agrees(table2, sim2, TOLERANCE) is passes, \
        f"{label2}: table {table2:.6g} ({100 * off:+.0f} %) against re-simulated {sim2:.6g}"


def test_gate_is_relative_to_the_smaller_value():
    """agrees() alone, on both sides of each limit and with a sign or a NaN wrong."""
    for sim in (0.4, 1.3e-3, 2.5e4):
        for f, ok in [(1.0, True), (1.0999, True), (1.1001, False), (1 / 1.0999, True),
                      (1 / 1.1001, False), (0.91, True), (0.89, False)]:
            assert charlib.agrees(sim * f, sim, 0.10) is ok, (sim, f)
            assert charlib.agrees(sim, sim * f, 0.10) is ok, (sim, f)    # symmetric
    assert not charlib.agrees(-0.4, 0.4) and not charlib.agrees(float("nan"), 0.4)
    assert not charlib.agrees(0.0, 1e-12) and charlib.agrees(0.0, 0.0)


@pytest.mark.parametrize("cell,edge", [("cidra_sspd_mux8_x1", "rising"), ("cidra_sspd_mux16_x1", "falling")])
def test_verilog_specify_delay_is_the_liberty_delay(tmp_path, cell, edge):
    """iverilog -gspecify: an SSPD mux's Z rises the Liberty's CLK->Z delay after its
    evaluating CLK edge (the 8:1 rising, the 16:1 falling)."""
    n = int(re.search(r"mux(\d+)", cell).group(1))
    c = lv.parse(_text("typ")).one("cell", cell)
    t = lv.eval_arc(c)
    assert t.attrs["timing_type"] == f"{edge}_edge"
    i, j = verilog.DELAY_POINT
    want = lv.table_values(t.find("cell_rise")[0])[i][j]
    ports = ", ".join([".CLK(clk)", ".Z(z)"] + [f".S{k}(s[{k}])" for k in range(n)]
                      + [f".D{k}(d[{k}])" for k in range(n)])
    on, off = (1, 0) if edge == "rising" else (0, 1)
    (tmp_path / "tb.v").write_text(
        f"`timescale 1ns/1ps\nmodule tb;\n  reg clk = {off}; reg [{n - 1}:0] s = 1, d = 0; wire z;\n"
        f"  {cell} dut ({ports});\n"
        # Z: 0 at 5, then 0 -> 1 at 15 (D changes while the cell is not evaluating)
        f"  initial begin #5 clk = {on}; #2 clk = {off}; #3 d = 1; #5 clk = {on}; end\n"
        "  always @(posedge z) if (z === 1'b1 && $realtime > 15) begin\n"
        "    $display(\"ZRISE %0.4f\", $realtime - 15.0); $finish; end\n"
        "  initial #30 $finish;\nendmodule\n")
    subprocess.run(["iverilog", "-gspecify", "-o", "sim", str(ROOT / "lib" / "cidra.v"), "tb.v"],
                   cwd=tmp_path, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True).stdout
    m = re.search(r"ZRISE ([\d.]+)", out)
    assert m, out
    assert float(m.group(1)) == pytest.approx(want, abs=1e-3)


def test_characterization_report_holds_every_mux_of_the_committed_results():
    """reports/characterization.md (written by `make lib`) ends with the mux table of the
    committed results at the sign-off corners: every mux, the numbers of lib/char."""
    text = (ROOT / "reports" / "characterization.md").read_text()
    table = charlib.mux_summary(LIB_DIR, list(charlib.SIGNOFF_CORNERS))
    assert text.endswith(table), "reports/characterization.md is stale: run make lib (or make bench)"
    n = len(lv.parse(_text("typ")).find("cell"))
    assert f": {n} cells, " in text, f"the run it reports did not cover all {n} cells"


def test_cpg_model_timer_is_the_measured_pulse():
    """lib/cidra.v's cidra_cpg ends its pull-up pulse when the typical
    Liberty reports from the characterisation, not the no-Liberty default."""
    from cidra.views import verilog
    text = (charlib.ROOT / "lib" / f"{charlib.LIB_NAMES['typ']}.lib").read_text()
    width = verilog.pulse_end(text)
    assert width is not None and width != verilog.TIMER_DEFAULT
    assert f"parameter TIMER = {width:.3f};" in (charlib.ROOT / "lib" / "cidra.v").read_text()
