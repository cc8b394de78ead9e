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
  else an input capacitance, else the leakage) and lands within 10 % of the table (at
  the four other corners two cells each, in turn);
* planted fault: a copy with that delay halved is caught by the same re-simulation;
* OpenSTA times a register -> dynamic mux -> register path (kit flip-flops around a
  CIDRA mux) with setup checks on the mux's data pins, at every corner.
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

ROOT = Path(__file__).resolve().parents[1]
LIB_DIR = Path(os.environ.get("CIDRA_LIB_DIR", ROOT / "lib"))     # another folder: for development
# all six kit corners: a missing file fails (typ and slow from `make lib`, the rest from `make corners`)
CORNERS = list(charlib.CORNERS)
LIBS = {c: LIB_DIR / f"{charlib.LIB_NAMES[c]}.lib" for c in CORNERS}
TOLERANCE = 0.10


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


@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys not installed")
@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_without_warnings(corner):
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
    label, table, sim = charlib.recheck(_text(corner), cell, corner, _dut(cell, extracted))
    assert abs(sim - table) <= TOLERANCE * abs(table) + 1e-9, \
        f"{label}: table {table:.6g}, re-simulated {sim:.6g}"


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


def _halve(text: str, cell: str, kind: str) -> tuple:
    """A copy of a Liberty text with the mid-grid value of `cell`'s first `kind` table
    halved; returns (new text, old value)."""
    start = text.index(f"cell ({cell})")
    t = text.index(f"{kind} (", start)
    v0 = text.index("values (", t)
    v1 = text.index(");", v0)
    rows = re.findall(r'"([^"]*)"', text[v0:v1])
    i = len(rows) // 2
    vals = rows[i].split(", ")
    j = len(vals) // 2
    old = float(vals[j])
    vals[j] = f"{old / 2:.6g}"
    block = text[v0:v1].replace(f'"{rows[i]}"', f'"{", ".join(vals)}"', 1)
    return text[:v0] + block + text[v1:], old


def test_planted_fault_halved_delay_is_caught(extracted):
    text, cell = _text("typ"), "cidra_sspd_mux8_x1"
    dut = _dut(cell, extracted)
    label, table, sim = charlib.recheck(text, cell, "typ", dut)
    assert abs(sim - table) <= TOLERANCE * abs(table), f"{label}: unmodified table already off"
    bad, old = _halve(text, cell, "cell_rise")
    assert old == pytest.approx(table)
    label2, table2, sim2 = charlib.recheck(bad, cell, "typ", dut)
    assert table2 == pytest.approx(old / 2, rel=1e-5)
    assert abs(sim2 - table2) > TOLERANCE * abs(table2), \
        f"halved {label2} ({table2}) not caught: re-simulated {sim2}"


def test_verilog_specify_delay_is_the_liberty_delay(tmp_path):
    """iverilog -gspecify: an SSPD mux's Z rises the Liberty's CLK->Z delay after CLK."""
    cell = "cidra_sspd_mux8_x1"
    c = lv.parse(_text("typ")).one("cell", cell)
    t = [t for t in c.one("pin", "Z").find("timing") if t.attrs["timing_type"] == "rising_edge"][0]
    i, j = verilog.DELAY_POINT
    want = lv.table_values(t.find("cell_rise")[0])[i][j]
    ports = ", ".join([".CLK(clk)", ".Z(z)"] + [f".S{k}(s[{k}])" for k in range(8)]
                      + [f".D{k}(d[{k}])" for k in range(8)])
    (tmp_path / "tb.v").write_text(
        "`timescale 1ns/1ps\nmodule tb;\n  reg clk = 0; reg [7:0] s = 1, d = 0; wire z;\n"
        f"  {cell} dut ({ports});\n"
        "  initial begin #5 clk = 1; #3 d = 1; #2 clk = 0; #5 clk = 1; end\n"   # Z: 0, then 0 -> 1
        "  always @(posedge z) if (z === 1'b1 && $realtime > 15) begin\n"
        "    $display(\"ZRISE %0.4f\", $realtime - 15.0); $finish; end\n"
        "  initial #30 $finish;\nendmodule\n")
    subprocess.run(["iverilog", "-gspecify", "-o", "sim", str(ROOT / "lib" / "cidra.v"), "tb.v"],
                   cwd=tmp_path, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True).stdout
    m = re.search(r"ZRISE ([\d.]+)", out)
    assert m, out
    assert float(m.group(1)) == pytest.approx(want, abs=1e-3)


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_a_path_through_a_dynamic_mux(corner, tmp_path):
    muxes = [n for n in CELLS if "mux" in n]
    mux = min(muxes, key=lambda n: (int(re.search(r"mux(\d+)", n).group(1)), n))
    n = int(re.search(r"mux(\d+)", mux).group(1))
    out = "\n".join(sta.mux_path(charlib.kit_liberty(corner), LIBS[corner], mux, n, tmp_path))
    assert not re.search(r"warning|error", out, re.I), out
    reports = out.split("Startpoint:")[1:]
    assert len(reports) == 3, out
    through, setup, hold = reports
    assert "u_mux/Z" in through and "r_out/D" in through, through
    assert re.search(r"u_mux/Z \(" + mux + r"\)", through), through
    assert "library setup time" in setup and "u_mux/D0" in setup, setup
    assert "library hold time" in hold, hold
    for r in reports:
        m = re.search(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", r)
        assert m, r
