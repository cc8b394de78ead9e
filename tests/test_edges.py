"""Cells that evaluate on CLK falling (cidra.cells.CellSpec.eval_edge): one place says
which, the benches drive their CLK pin with the bench clock inverted, and the views name
their arcs by the pin's own edges.  Checked without characterising anything (one short
ngspice run of the CPG):

* the cell list: the 16:1 SSPD muxes and cidra_cpg evaluate on the falling edge, every
  other cell on the rising edge;
* benches: charlib's deck and leakage ties, dynsim's cycle bench and the Icarus testbench
  drive a falling-edge cell's CLK with the bench clock inverted and a rising-edge cell's
  as it is; pin capacitance is measured on the pin's own levels; on the CPG's schematic
  the bench clock's rise is CLK falling on the pin, and CLKd (= NOT CLK) follows it;
* Liberty from synthetic results (build_cell, one distinct value per bench quantity): the
  same results give a falling-edge 16:1 falling_edge CLK->Z, setup_falling, hold_falling
  (fall) and hold_rising (rise, fall), min_pulse_width and CLK power under the swapped
  edges and leakage states with CLK inverted, and a rising-edge one the rising names with
  the tables where they were; the CPG's arcs likewise; OpenSTA reads them silently;
* Verilog: the 16:1 model samples Z at negedge CLK; while CLK is low a rise of the
  selected S&D sets Z = 1 and a fall makes it x; its specify block checks setup and the
  early hold against negedge CLK and the late hold against posedge; the CPG model's pulse
  ends TIMER after CLK falls unless DYN1 is high; iverilog -gspecify compiles every cell.
"""
import re
import subprocess

import pytest

from cidra import schematic
from cidra.cells import CELLS
from cidra.flow import charlib, dynsim, edge as ed, sta, vsim
from cidra.views import liberty as lv
from cidra.views import verilog

FALLING = {"cidra_sspd_mux16_x1", "cidra_sspd_mux16_x2", "cidra_cpg"}
MUX = "cidra_sspd_mux16_x1"


def test_the_cell_list_says_which_cells_fall():
    assert {n for n, s in CELLS.items() if s.eval_edge == "fall"} == FALLING
    assert {s.eval_edge for s in CELLS.values()} == {"rise", "fall"}
    assert ed.eval_edge("not_a_cell") == "rise" and ed.eval_edge(MUX, "rise") == "rise"
    with pytest.raises(ValueError):
        ed.eval_edge(MUX, "up")


def test_edge_names_map_to_the_pin():
    assert [ed.pin_edge("fall", b) for b in ("rising", "falling")] == ["falling", "rising"]
    assert [ed.pin_edge("rise", b) for b in ("rising", "falling")] == ["rising", "falling"]
    assert ed.when("fall", 1, "Z") == "!CLK&Z" and ed.when("rise", 1, "Z") == "CLK&Z"
    assert ed.pin_pwl("fall", [(0, 0.0), (1, 1.2)], 1.2) == [(0, 1.2), (1, 0.0)]


# ------------------------------------------------------------------ benches


def _vclk(deck: str) -> list:
    """The CLK source's PWL values, flat (t0, v0, t1, v1, ...)."""
    m = re.search(r"^V\S* clk 0 PWL\(([^)]*)\)", deck, re.M | re.I)
    return [float(x) for x in m.group(1).split()]


def _flat(points) -> list:
    return [x for p in points for x in p]


@pytest.mark.parametrize("cell", [MUX, "cidra_sspd_mux8_x1"])
def test_charlib_bench_drives_the_pin_inverted_for_a_falling_cell(cell):
    vdd = charlib.CORNERS["typ"][1]
    bench_clk = charlib.Wave(0.0).edge(1e-9, vdd, 20e-12).edge(2e-9, 0.0, 20e-12)
    dut = charlib.Dut(cell)
    deck = charlib.Bench(dut, "typ")._deck({"CLK": bench_clk}, {}, {"Z": 0.01}, vdd, "")
    want = [(t, vdd - v) for t, v in bench_clk.pts] if cell in FALLING else bench_clk.pts
    assert _vclk(deck) == pytest.approx(_flat(want))
    raw = charlib.Bench(dut, "typ", bench_clock=False)._deck({"CLK": bench_clk}, {}, {"Z": 0.01}, vdd, "")
    assert _vclk(raw) == pytest.approx(_flat(bench_clk.pts))    # pin capacitance: the pin's levels


@pytest.mark.parametrize("cell", [MUX, "cidra_sspd_mux8_x1"])
def test_leakage_ties_and_states_are_the_pins(cell, monkeypatch):
    """Mux.leakage through op_power's own deck (ngspice replaced by a stub): the CLK tie of
    a static state is the pin's high for a falling-edge cell, and `when` says so."""
    decks = []

    def fake_run(deck, *a, **k):
        decks.append(deck)
        z = float(re.search(r"v\(z\)=([-\d.eE+]+)", deck).group(1))
        return f"i(vdd) = -1e-10\nv(z) = {z}\n"
    monkeypatch.setattr(charlib, "run", fake_run)
    got = charlib.Mux(charlib.Dut(cell), "typ", charlib.grids("typ")).leakage()
    k = schematic.ports(cell).index("CLK")
    ties = [re.search(r"^XDUT (.*)$", d, re.M).group(1).split()[k] for d in decks]
    if cell in FALLING:      # bench clock low = CLK high on the pin: the static states
        assert [w for w, v in got if v is not None] == ["CLK&!Z", "CLK&Z"]
        assert [w for w, v in got if v is None] == ["!CLK&!Z", "!CLK&Z"]
        assert ties == ["vdd", "vdd"]
    else:
        assert [w for w, v in got if v is not None] == ["!CLK&!Z", "!CLK&Z"]
        assert ties == ["0", "0"]


@pytest.mark.parametrize("cell", [MUX, "cidra_sspd_mux8_x1"])
def test_cycle_bench_clock_is_inverted_for_a_falling_cell(cell):
    b = dynsim.Bench(cell, 16 if "16" in cell else 8, [(0, 1), (1, 2)])
    text, vdd = dynsim.deck(b, "w.txt")
    rises = [b.period / 2 + k * b.period for k in range(2)]
    bench = dynsim.clock(rises, b.period, vdd)
    want = [(t, vdd - v) for t, v in bench] if cell in FALLING else bench
    assert _vclk(text) == pytest.approx(_flat(want), abs=1e-4)      # the deck's 4 digits


def test_icarus_bench_clock_is_inverted_for_a_falling_cell(monkeypatch):
    seen = []
    monkeypatch.setattr(vsim, "_icarus", lambda tb, model: seen.append(tb) or ["0"])
    vsim.verilog_samples(MUX, 16, [(0, 1)])
    vsim.verilog_samples("cidra_sspd_mux8_x1", 8, [(0, 1)])
    assert "reg clk = 1;" in seen[0] and "#2 clk = 0; #4 $display" in seen[0]
    assert "reg clk = 0;" in seen[1] and "#2 clk = 1; #4 $display" in seen[1]


def test_cpg_bench_rise_is_clk_falling_on_the_pin():
    """One short run of the falling-edge CPG schematic: the bench clock's rise reaches the
    pin as CLK falling, CLKd (NOT CLK) follows the bench clock and PUb pulses once."""
    vdd = charlib.CORNERS["typ"][1]
    clk = charlib.Wave(0.0).edge(0.3e-9, vdd, 20e-12).edge(1.3e-9, 0.0, 20e-12)
    w = charlib.tran(charlib.Dut("cidra_cpg"), "typ", {"CLK": clk}, {"DYN1": 0},
                     {"CLKd": 0.001, "CLKi": 0.001, "PUb": 0.001}, 2e-9, 5e-12, ["clk", "clkd", "pub"])
    assert [s for _, s in charlib.crossings(w["time"], w["clk"], vdd / 2, 0, 2e-9)] == [-1, +1]
    assert [s for _, s in charlib.crossings(w["time"], w["clkd"], vdd / 2, 0, 2e-9)] == [+1, -1]
    assert [s for _, s in charlib.crossings(w["time"], w["pub"], vdd / 2, 0, 2e-9)] == [-1, +1]


# ------------------------------------------------------------------ Liberty from synthetic results
ARC = {"rise": (0.20, 0.10), "fall": (0.25, 0.12), "rise_power": 0.005, "fall_power": 0.006,
       "clk_rise_power": 0.011, "clk_fall_power": 0.022, "held_rise_power": 0.033, "held_fall_power": 0.044}
CONS = {"setup_rise": 0.05, "setup_fall": 0.06, "hold_rising_fall": 0.07, "hold_falling_rise": 0.08,
        "hold_falling_fall": 0.09, "hold_rising_held": 0.075}
MPW = {"high_rise": 0.30, "high_fall": 0.31, "low": 0.10}


def _mux_results(name, g):
    pins = [p for p in schematic.ports(name) if p not in ("VDD", "VSS")]
    res = {(name, "caps"): {p: (0.002, 0.002) for p in pins},
           (name, "leak"): [("CLK&Z", 1.0), ("CLK&!Z", 2.0)]}
    for i in range(len(g.slew)):
        for j in range(len(g.load)):
            res[(name, "arc", i, j)] = dict(ARC)
    for pin in ("S0", "D0"):
        for k, v in CONS.items():
            for i in range(len(g.cdata)):
                for j in range(len(g.cclk)):
                    res[(name, "cons", pin, k, i, j)] = v
    for w, v in MPW.items():
        for i in range(len(g.mpw)):
            res[(name, "mpw", w, i)] = v
    return res, pins


def _cell(name, edge, monkeypatch, results):
    monkeypatch.setattr(charlib, "area", lambda n: 10.0)     # no layout needed for the names
    g = charlib.grids("typ")
    res, pins = results(name, g)
    return charlib.build_cell(name, res, g, charlib.Dut(name, ports=pins + ["VDD", "VSS"], edge=edge),
                              "synthetic"), g


def _lib(cells, g, tmp_path):
    text = lv.write_liberty(lv.Library("synthetic", 1.2, 25, 1, g.templates, cells))
    p = tmp_path / "synthetic.lib"
    p.write_text(text)
    return lv.parse(text), p


def _timing(cell, pin, tt):
    got = [t for t in cell.one("pin", pin).find("timing") if t.attrs["timing_type"] == tt]
    assert len(got) == 1, (pin, tt, [t.attrs["timing_type"] for t in cell.one("pin", pin).find("timing")])
    return {g.kind: lv.table_values(g)[0][0] for g in got[0].groups}


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_mux_liberty_names_follow_the_edge(edge, monkeypatch, tmp_path):
    c, g = _cell(MUX, edge, monkeypatch, _mux_results)
    lib, path = _lib([c], g, tmp_path)
    cell = lib.one("cell", MUX)
    ev, back = ("falling", "rising") if edge == "fall" else ("rising", "falling")
    z = _timing(cell, "Z", f"{ev}_edge")
    assert (z["cell_rise"], z["cell_fall"]) == (ARC["rise"][0], ARC["fall"][0])
    assert [t.attrs["timing_type"] for t in cell.one("pin", "Z").find("timing")] == [f"{ev}_edge"]
    for pin in ("D0", "S15"):
        assert _timing(cell, pin, f"setup_{ev}") == {"rise_constraint": CONS["setup_rise"],
                                                     "fall_constraint": CONS["setup_fall"]}
        # falling edge: the larger of Z rising and Z = 1 held (the self-timed pulse)
        early = CONS["hold_rising_held"] if edge == "fall" else CONS["hold_rising_fall"]
        assert _timing(cell, pin, f"hold_{ev}") == {"fall_constraint": early}
        assert _timing(cell, pin, f"hold_{back}") == {"rise_constraint": CONS["hold_falling_rise"],
                                                      "fall_constraint": CONS["hold_falling_fall"]}
    mpw = _timing(cell, "CLK", "min_pulse_width")
    evaluate, other = max(MPW["high_rise"], MPW["high_fall"]), MPW["low"]
    # rise_constraint bounds the CLK-high pulse: the evaluation for a rising-edge cell
    assert (mpw["rise_constraint"], mpw["fall_constraint"]) == \
        ((other, evaluate) if edge == "fall" else (evaluate, other))
    powers = {p.attrs["when"]: {t.kind: lv.table_values(t)[0][0] for t in p.groups}
              for p in cell.one("pin", "CLK").find("internal_power")}
    on_ev, on_back = ("clk_rise_power", "clk_fall_power")        # bench: after its rise / fall
    want = {"rise_power": ARC[on_back], "fall_power": ARC[on_ev]} if edge == "fall" else \
        {"rise_power": ARC[on_ev], "fall_power": ARC[on_back]}
    assert powers["!Z"] == want
    assert sta.read_check(path) == []


def test_footless_falling_mux_has_no_liberty_text(monkeypatch):
    with pytest.raises(charlib.CharError, match="footless"):
        _cell("cidra_dmux8", "fall", monkeypatch, _mux_results)


def _cpg_results(name, g):
    row = {"CLKd": {"rclk": (0.03, 0.02, +1), "fclk": (0.04, 0.03, -1)},
           "CLKi": {"rclk": (0.05, 0.04, +1), "fclk": (0.06, 0.05, -1)},
           "PUb": {"rclk": (0.07, 0.06, -1), "fclk": (0.08, 0.07, +1)}}
    res = {(name, "caps"): {"CLK": (0.004, 0.004), "DYN1": (0.002, 0.002)},
           (name, "leak"): [("CLK&DYN1", 1.0)]}
    for o, r in charlib.Cpg.ROWS.items():
        for i in range(len(g.slew)):
            for j in range(len(g.load)):
                res[(name, f"arc{r}", i, j)] = {o: row[o], "clk_rise_power": 0.011, "clk_fall_power": 0.022,
                                                 "pulse_end": 0.2}
    return res, ["CLK", "DYN1", "CLKd", "CLKi", "PUb"]


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_cpg_liberty_names_follow_the_edge(edge, monkeypatch, tmp_path):
    c, g = _cell("cidra_cpg", edge, monkeypatch, _cpg_results)
    lib, path = _lib([c], g, tmp_path)
    cell = lib.one("cell", "cidra_cpg")
    ev, back = ("falling", "rising") if edge == "fall" else ("rising", "falling")
    clkd = cell.one("pin", "CLKd")
    assert clkd.attrs["function"] == ("!CLK" if edge == "fall" else "CLK")
    assert clkd.one("timing").attrs["timing_sense"] == ("negative_unate" if edge == "fall" else "positive_unate")
    assert _timing(cell, "CLKd", "combinational")["cell_rise"] == 0.03
    assert _timing(cell, "CLKi", f"{ev}_edge") == {"cell_rise": 0.05, "rise_transition": 0.04}
    assert _timing(cell, "CLKi", f"{back}_edge") == {"cell_fall": 0.06, "fall_transition": 0.05}
    assert _timing(cell, "PUb", f"{ev}_edge") == {"cell_fall": 0.07, "fall_transition": 0.06}
    assert _timing(cell, "PUb", f"{back}_edge") == {"cell_rise": 0.08, "rise_transition": 0.07}
    p = cell.one("pin", "CLK").one("internal_power")
    assert lv.table_values(p.one("rise_power"))[0][0] == (0.022 if edge == "fall" else 0.011)
    assert sta.read_check(path) == []


# ------------------------------------------------------------------ Verilog


class _Pins:
    """What verilog.module reads of a layout: its name and signal pins (from the hand
    schematic, which LVS holds the layout to)."""

    def __init__(self, name):
        spec = CELLS[name]
        outs = set(spec.function) | {"Z"}
        self.name = name
        self.pins = {p: {"use": "SIGNAL", "direction": "OUTPUT" if p in outs else "INPUT"}
                     for p in schematic.ports(name) if p not in ("VDD", "VSS")}


def _run(tmp_path, model: str, tb: str, specify=False) -> list:
    (tmp_path / "m.v").write_text(model)
    (tmp_path / "tb.v").write_text(tb)
    args = ["iverilog"] + (["-gspecify"] if specify else []) + ["-o", "sim", "m.v", "tb.v"]
    c = subprocess.run(args, cwd=tmp_path, capture_output=True, text=True)
    assert c.returncode == 0, c.stderr
    out = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True).stdout
    return " ".join(l for l in out.splitlines() if "$finish" not in l).split()


def test_falling_mux_model_samples_at_negedge_and_goes_x_on_a_fall(tmp_path):
    model = "`timescale 1ns/1ps\n" + verilog.module(_Pins(MUX))
    assert "always @(negedge CLK)" in model and "posedge" not in model
    conns = ", ".join([".CLK(clk)", ".Z(z)"] + [f".S{k}(s[{k}])" for k in range(16)]
                      + [f".D{k}(d[{k}])" for k in range(16)])
    show = '$display("%b", z);'
    tb = ("`timescale 1ns/1ps\nmodule tb;\n  reg clk = 1; reg [15:0] s = 1, d = 0; wire z;\n"
          f"  {MUX} dut ({conns});\n  initial begin\n"
          f"    #1 d = 1; #1 {show}\n"                      # CLK high: held (x before any edge)
          f"    #1 clk = 0; #1 {show}\n"                    # negedge: sampled 1
          f"    #1 clk = 1; #1 d = 0; #1 {show}\n"          # CLK high: a change is not seen
          f"    #1 clk = 0; #1 {show}\n"                    # negedge: sampled 0
          f"    #1 d = 1; #1 {show}\n"                      # CLK low, 0 -> 1: Z = 1
          f"    #1 d = 0; #1 {show}\n"                      # CLK low, 1 -> 0: unknown
          f"    #1 clk = 1; #1 {show}\n"                    # held through CLK high
          f"    #1 clk = 0; #1 {show}\n"                    # next evaluation: 0
          f"    #1 s = 2; d = 2; #1 {show}\n"               # CLK low, another leg starts: 1
          "    $finish;\n  end\nendmodule\n")
    assert _run(tmp_path, model, tb) == ["x", "1", "1", "0", "1", "x", "x", "0", "1"]


def test_falling_mux_specify_checks_the_right_edges(monkeypatch, tmp_path):
    c, g = _cell(MUX, "fall", monkeypatch, _mux_results)
    lib, _ = _lib([c], g, tmp_path)
    lines = verilog.specify(lib.one("cell", MUX))
    assert "    $setuphold(negedge CLK, D0, 0.0600, 0.0750);" in lines
    assert "    $hold(posedge CLK, D0, 0.0900);" in lines
    assert "    (CLK => Z) = (0.2000, 0.2500);" in lines
    assert "    $width(negedge CLK, 0.3100);" in lines and "    $width(posedge CLK, 0.1000);" in lines
    assert not any("posedge CLK" in x and "setuphold" in x for x in lines)


def test_cpg_model_pulse_ends_by_the_timer_unless_dyn1_is_high(tmp_path):
    model = "`timescale 1ns/1ps\n" + verilog.module(_Pins("cidra_cpg"))
    timer = float(re.search(r"parameter TIMER = ([\d.]+);", model).group(1))
    tb = ("`timescale 1ns/1ps\nmodule tb;\n  reg clk = 1, dyn1 = 0; wire clkd, clki, pub;\n"
          "  cidra_cpg dut (.CLK(clk), .DYN1(dyn1), .CLKd(clkd), .CLKi(clki), .PUb(pub));\n"
          '  always @(pub) $display("%0.3f %b%b%b", $realtime, clkd, clki, pub);\n'
          "  initial begin #1 clk = 0; #2 clk = 1; #1 clk = 0; #0.1 dyn1 = 1; #2 clk = 1;\n"
          "    #1 clk = 0; #2 $finish; end\nendmodule\n")
    out = _run(tmp_path, model, tb)
    rows = [(float(t), v) for t, v in zip(out[0::2], out[1::2])]
    assert rows[:3] == [(0.0, "001"), (1.0, "110"), (pytest.approx(1.0 + timer), "111")]
    # DYN1 rises during the second pulse: held until CLK rises; DYN1 high at the third edge: none
    assert rows[3:] == [(4.0, "110"), (6.1, "001")]


def test_every_cell_model_compiles_with_specify(monkeypatch, tmp_path):
    """Every cell's model with its specify block: the falling-edge cells' from synthetic
    Liberty cells, the others' from the committed typical-corner Liberty."""
    lib = {g.args[0]: g for g in lv.parse((charlib.ROOT / "lib" / f"{charlib.LIB_NAMES['typ']}.lib")
                                          .read_text()).find("cell")}
    for n in FALLING:
        c, g = _cell(n, "fall", monkeypatch, _cpg_results if n == "cidra_cpg" else _mux_results)
        lib[n] = _lib([c], g, tmp_path)[0].one("cell", n)
    text = "`timescale 1ns/1ps\n" + "\n".join(verilog.module(_Pins(n), lib.get(n)) for n in CELLS)
    assert text.count("$setuphold(negedge CLK") == 2 * 2 * 16        # the two 16:1 muxes' S and D
    (tmp_path / "all.v").write_text(text)
    c = subprocess.run(["iverilog", "-gspecify", "-o", "sim", "all.v"], cwd=tmp_path, capture_output=True, text=True)
    assert c.returncode == 0, c.stderr


def test_mux_summary_names_the_evaluating_edge(monkeypatch, tmp_path):
    """charlib.mux_summary (the mux table of reports/characterization.md) on synthetic
    Liberty cells: the edge column and the setup to that edge."""
    cells = []
    for name, edge in ((MUX, "fall"), ("cidra_sspd_mux8_x1", "rise")):
        c, g = _cell(name, edge, monkeypatch, _mux_results)
        cells.append(c)
    text = lv.write_liberty(lv.Library("synthetic", 1.2, 25, 1, g.templates, cells))
    (tmp_path / f"{charlib.LIB_NAMES['typ']}.lib").write_text(text)
    rows = {r.split("|")[1].strip(): [x.strip() for x in r.split("|")[2:-1]]
            for r in charlib.mux_summary(tmp_path, ["typ"]).splitlines() if r.startswith("| cidra_")}
    setup = f"{1e3 * CONS['setup_fall']:.0f} / {1e3 * CONS['setup_fall']:.0f}"
    assert rows[MUX][:5] == ["typ", "fall", "200", "250", setup]
    assert rows["cidra_sspd_mux8_x1"][:5] == ["typ", "rise", "200", "250", setup]


def test_results_carry_their_edge(monkeypatch, tmp_path):
    """lib/char results record the edge their benches ran for: a rebuild for a cell whose
    edge has changed since (results of the rising-edge 16:1) stops instead of naming
    them by the new edge."""
    monkeypatch.setattr(charlib, "area", lambda n: 10.0)
    g = charlib.grids("typ")
    res, pins = _mux_results(MUX, g)
    path = charlib.results_path(tmp_path, "typ")
    charlib.save_results(path, [MUX], res, {MUX: pins}, "synthetic", {MUX: "fall"})
    assert "timing_type : falling_edge" in charlib.liberty_from_results(tmp_path, "typ")
    charlib.save_results(path, [MUX], res, {MUX: pins}, "synthetic", {MUX: "rise"})
    with pytest.raises(charlib.CharError, match="measured for CLK rise"):
        charlib.liberty_from_results(tmp_path, "typ")
    import json
    data = json.loads(path.read_text())
    del data["edges"]                               # a file written before edges were kept
    path.write_text(json.dumps(data))
    with pytest.raises(charlib.CharError, match="characterise it again"):
        charlib.liberty_from_results(tmp_path, "typ")
