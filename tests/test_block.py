"""The 16x8 read-port block (block/README.md) as CI runs it: the CIDRA cells' GDS, the
hand netlist, ORFS from floorplan to the merged GDS (CIDRA taps at the latch-up
pitch, the hand cells kept), then the checks on the routed block: detailed router
with 0 violations; worst setup and hold slack >= 0 from OpenROAD's finish metrics
(block/metrics.py; the gates of block/spec.json) and the SDC the flow wrote equal to
the spec; the kit's DRC (--no_density, main and extra decks) with 0 markers and its
density deck failing exactly the expected rules; the kit's LVS (deep) matching
lib/cidra.cdl (the CIDRA hand schematics); a planted LEF pin moved off its shape must
make the block's LVS fail.  (The same block from kit muxes and the side-by-side
report: `make block`.)

Fast, before the flow: the tap check of block/tapcell.tcl (block/tapcheck.tcl) on
small hand-made rows, a tap-centre gap of exactly the pitch passing and one site more
failing; the slack gate on hand-made copies of the finish metrics and report, 0.000
passing and -0.001 failing."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cidra import cores
from cidra.checks import not_met

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "block"
sys.path.insert(0, str(ROOT / "block"))
import blockspec  # noqa: E402
import metrics  # noqa: E402
import run_drc as block_drc  # noqa: E402

# The routed block's density DRC (kit density deck, no fill step in the flow): the rules
# it fails today.  Issue 17: this expectation moves to reports/not_met.md.


def _flow_home() -> str:
    v = os.environ.get("FLOW_HOME")
    if not v:
        pytest.fail("FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)")
    return v


# ------------------------------------------------------------------ tap check (fast)

def _pitch() -> float:
    from cidra.tech import tech
    return tech().tap_pitch


def _site() -> float:
    from cidra.tech import tech
    return tech().site


def _tap_case(tmp: Path, rows: list) -> subprocess.CompletedProcess:
    """OpenROAD on a hand-made design: the kit's tech and stdcell LEF and lib/cidra.lef,
    one row per entry of `rows` = (sites, [(master, site index), ...]), rows N / FS
    stacked; then block/tapcheck.tcl's check at the block's pitch."""
    kit = blockspec.env_dir("PDK_ROOT") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
    dbu, site, h = 1000, round(_site() * 1000), 3780
    width = max(n for n, _ in rows) * site
    comps, rowdefs = [], []
    for r, (n, cells) in enumerate(rows):
        orient = "N" if r % 2 == 0 else "FS"
        rowdefs.append(f"ROW ROW_{r} CoreSite 0 {r * h} {orient} DO {n} BY 1 STEP {site} 0 ;")
        comps += [f"- c{r}_{k} {m} + PLACED ( {i * site} {r * h} ) {orient} ;" for k, (m, i) in enumerate(cells)]
    (tmp / "case.def").write_text("\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN tapcase ;",
        f"UNITS DISTANCE MICRONS {dbu} ;", f"DIEAREA ( 0 0 ) ( {width} {len(rows) * h} ) ;", *rowdefs,
        f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS", "END DESIGN", ""]))
    (tmp / "run.tcl").write_text("\n".join([
        f"read_lef {{{kit / 'sg13g2_tech.lef'}}}", f"read_lef {{{kit / 'sg13g2_stdcell.lef'}}}",
        f"read_lef {{{ROOT / 'lib' / 'cidra.lef'}}}", "read_def case.def",
        f"source {{{ROOT / 'block' / 'tapcheck.tcl'}}}",
        "set block [ord::get_db_block]", "set dbu [$block getDefUnits]",
        f"cidra_tap_check $block [cidra_ties [ord::get_db] $dbu] [expr {{round({_pitch()} * $dbu)}}]",
        'puts "tapcase: done"', ""]))
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp,
                          capture_output=True, text=True, timeout=120)


def _tap_verdict(p) -> tuple:
    """(worst gap in um, 'PASS' or 'FAIL') from the check's own output lines."""
    out = p.stdout + p.stderr
    gap = re.findall(r"^cidra tapcheck: worst gap ([\d.]+) um", out, re.M)
    verdict = re.findall(r"^cidra tapcheck: (PASS|FAIL)\b", out, re.M)
    assert len(gap) == 1 and len(verdict) == 1, out[-2000:]
    if verdict[0] == "PASS":
        assert p.returncode == 0 and "tapcase: done" in out, out[-2000:]
    else:   # the check stopped the script: nothing after it ran, and OpenROAD failed
        assert p.returncode != 0 and "tapcase: done" not in out, out[-2000:]
    return float(gap[0]), verdict[0]


def _sites(um: float) -> int:
    n = round(um / _site())
    assert abs(n * _site() - um) < 1e-6, f"{um} um is not whole sites"
    return n


@pytest.mark.parametrize("extra_sites, verdict", [(0, "PASS"), (1, "FAIL")])
def test_tap_check_between_taps(extra_sites, verdict, tmp_path):
    """Two rows; in the second, the tap centres are the pitch (39.84 um) apart, or the
    pitch + one site (40.32 um): passes, fails.  The first row is at the pitch."""
    p, tapw = _sites(_pitch()), 3
    good = (p + tapw, [("cidra_tap", 0), ("cidra_tap", p)])
    case = (p + extra_sites + tapw, [("cidra_tap", 0), ("cidra_tap", p + extra_sites)])
    gap, got = _tap_verdict(_tap_case(tmp_path, [good, case]))
    assert (round(gap, 3), got) == (round((p + extra_sites) * _site(), 3), verdict)


@pytest.mark.parametrize("offset_sites, verdict", [(0, "PASS"), (1, "FAIL")])
def test_tap_check_row_ends(offset_sites, verdict, tmp_path):
    """One tap in a row one pitch long: centred (each end half a pitch away; mirrored, a
    gap of the pitch) passes; one site to the right fails.  A row end counts twice the
    distance to the first tap centre, so here the nearest gap past the pitch is the
    pitch + two sites (40.80 um)."""
    p = _sites(_pitch())
    x = (p - 3) // 2 + offset_sites                      # tap 3 sites; centre at p/2 sites
    gap, got = _tap_verdict(_tap_case(tmp_path, [(p, [("cidra_tap", x)])]))
    assert (round(gap, 3), got) == (round(_pitch() + 2 * offset_sites * _site(), 3), verdict)


@pytest.mark.parametrize("extra_sites, verdict", [(0, "PASS"), (1, "FAIL")])
def test_tap_check_counts_self_tapped_ties(extra_sites, verdict, tmp_path):
    """A cidra_sspd_mux32_x1 (its tie centres from the LEF's CIDRA_TIES) between two
    taps: its last tie to the right tap's centre at the pitch passes, + one site fails."""
    text = (ROOT / "lib" / "cidra.lef").read_text()
    m = re.search(r"MACRO cidra_sspd_mux32_x1\b.*?SIZE ([\d.]+) BY.*?PROPERTY CIDRA_TIES \"([^\"]+)\"",
                  text, re.S)
    width, ties = _sites(float(m.group(1))), [float(x) for x in m.group(2).split()]
    p = _sites(_pitch())
    last = 3 + _sites(ties[-1] - 0.72) + 1.5           # last tie centre, in sites (mux at site 3)
    right = int(last + p - 1.5) + extra_sites           # right tap's left edge: centre = last + pitch
    row = (right + 3, [("cidra_tap", 0), ("cidra_sspd_mux32_x1", 3), ("cidra_tap", right)])
    assert right >= 3 + width
    gap, got = _tap_verdict(_tap_case(tmp_path, [row]))
    assert (round(gap, 3), got) == (round(_pitch() + extra_sites * _site(), 3), verdict)


# ------------------------------------------------------------------ slack gate (fast)

def _finish_copy(setup: float, hold: float) -> tuple:
    """Hand-made 6_report.json and 6_finish.rpt texts in ORFS's layout."""
    rj = json.dumps({metrics.KEYS["setup_ws"]: setup, metrics.KEYS["hold_ws"]: hold,
                     metrics.KEYS["setup_violations"]: int(setup < 0),
                     metrics.KEYS["hold_violations"]: int(hold < 0),
                     metrics.KEYS["max_slew"]: 0, metrics.KEYS["max_cap"]: 0, metrics.KEYS["max_fanout"]: 0})

    def sec(title, body):
        return f"\n{'=' * 74}\nfinish {title}\n{'-' * 74}\n{body}\n"

    def path(s):
        return f"Startpoint: a\nEndpoint: b\n  data arrival time\n  {s:12.2f}   slack ({'MET' if s >= 0 else 'VIOLATED'})\n"
    rpt = (sec("report_worst_slack", f"worst slack max {setup:.2f}")
           + sec("report_checks -path_delay min", path(1.08) + "\n" + path(hold))
           + sec("report_checks -path_delay max", path(3.26) + "\n" + path(setup))
           + sec("setup_violation_count", f"setup violation count {int(setup < 0)}")
           + sec("hold_violation_count", f"hold violation count {int(hold < 0)}"))
    return rj, rpt


@pytest.mark.parametrize("setup, hold, expect", [
    (0.000, 0.160, []), (-0.001, 0.160, ["setup"]),
    (3.108, 0.000, []), (3.108, -0.001, ["hold"])])
def test_slack_gate_boundary(setup, hold, expect):
    """The gate on hand-made copies of the finish metrics and report: a worst slack of
    0.000 ns passes, -0.001 ns fails (setup, then hold, the other slack positive)."""
    gates = blockspec.load()["gates"]
    assert (gates["setup_ws_min_ns"], gates["hold_ws_min_ns"]) == (0.0, 0.0)
    m = metrics.parse_finish(*_finish_copy(setup, hold))
    assert (m["setup_ws"], m["hold_ws"]) == (setup, hold)
    got = metrics.slack_problems(m, gates["setup_ws_min_ns"], gates["hold_ws_min_ns"])
    assert [g.split()[1] for g in got] == expect, got


def test_slack_parser_refuses_disagreeing_files():
    """6_report.json and 6_finish.rpt must agree (to the report's 2 decimals), and the
    violation counts must follow the slack; a missing metric is an error, not a pass."""
    rj, rpt = _finish_copy(0.0, 0.16)
    with pytest.raises(metrics.MetricsError):
        metrics.parse_finish(rj, rpt.replace("0.16   slack", "0.20   slack"))
    with pytest.raises(metrics.MetricsError):
        metrics.parse_finish(rj.replace(metrics.KEYS["hold_ws"], "x"), rpt)
    with pytest.raises(metrics.MetricsError):
        metrics.parse_finish(rj.replace('"finish__timing__drv__setup_violation_count": 0',
                                        '"finish__timing__drv__setup_violation_count": 1'),
                             rpt.replace("setup violation count 0", "setup violation count 1"))


# ------------------------------------------------------------------ the routed block

def _run(args, log):
    p = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    (RUN / log).write_text(p.stdout + p.stderr)
    return p


@pytest.fixture(scope="module")
def routed():
    from cidra.flow.benches import build_cells, write_library
    write_library(build_cells(), ROOT / "build" / "gds" / "cidra.gds")      # lib/ views are committed
    for d in ("results", "logs", "objects", "reports"):
        shutil.rmtree(RUN / d, ignore_errors=True)
    RUN.mkdir(parents=True, exist_ok=True)
    gen = _run([sys.executable, "block/gen_netlist.py"], "gen_netlist.out")
    assert gen.returncode == 0, gen.stdout + gen.stderr
    flow = _run(["make", "-f", f"{_flow_home()}/Makefile", f"DESIGN_CONFIG={ROOT}/block/config.mk",
                 f"WORK_HOME={RUN}", f"NUM_CORES={cores()}"], "flow.out")
    assert flow.returncode == 0, (flow.stdout + flow.stderr)[-3000:]
    return RUN / "results/ihp-sg13g2/rf16x8/base"


def test_detailed_route_has_no_violations(routed):
    route = json.loads((RUN / "logs/ihp-sg13g2/rf16x8/base/5_2_route.json").read_text())
    assert route["detailedroute__route__drc_errors"] == 0


def test_every_cidra_cell_is_in_the_routed_block(routed):
    from cidra.cells import CELLS
    text = (routed / "6_final.def").read_text()          # physical-only cells too (taps, decaps)
    assert [c for c in CELLS if f" {c} " not in text] == []


def test_routed_block_meets_setup_and_hold(routed):
    """Worst setup and hold slack of the routed block (typ Liberty, nominal RC, as the
    flow's finish stage times it) at least the spec's gates, from OpenROAD's
    6_report.json checked against 6_finish.rpt."""
    gates = blockspec.load()["gates"]
    m = metrics.block_metrics(RUN)
    print(f"\nrouted block: worst setup slack {m['setup_ws']:.4f} ns, worst hold slack {m['hold_ws']:.4f} ns, "
          f"{m['dlygate_count']} sg13g2_dlygate*, {m['tap_count']} cidra_tap, max slew/cap/fanout "
          f"violations {m['max_slew']}/{m['max_cap']}/{m['max_fanout']}")
    assert metrics.slack_problems(m, gates["setup_ws_min_ns"], gates["hold_ws_min_ns"]) == []
    assert m["tap_count"] > 0


def test_routed_block_figures_are_the_not_met_lists(routed):
    """The hold-repair cells and the slew/cap/fanout violations of CI's routed block are
    the ones reports/block.md gives and reports/not_met.md judges (listed iff not met)."""
    m = metrics.block_metrics(RUN)
    listed = not_met.rows(not_met.REPORT.read_text())
    cells = int(not_met._first(not_met._block_cell("hold-repair")))
    assert m["dlygate_count"] == cells and (cells > 0) == ("block_hold_cells" in listed)
    counts = (m["max_slew"], m["max_cap"], m["max_fanout"])
    assert not_met.block_limits()[1].endswith(" / ".join(map(str, counts)))
    assert (sum(counts) > 0) == ("block_limits" in listed)


def test_routed_block_sdc_is_the_spec(routed):
    """The SDC the flow wrote with the final database, as OpenSTA reads it, is the spec's
    (the flow adds only set_propagated_clock)."""
    spec = blockspec.load()
    text, ports = blockspec.sdc_as_read(routed / "6_final.sdc", spec)
    assert blockspec.sdc_problems(text, ports, spec, allow=("set_propagated_clock",)) == []


def test_kit_drc_on_the_merged_gds(routed):
    p = _run([sys.executable, "block/run_drc.py"], "drc.out")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    assert re.search(r"^kit DRC on \S+: 0 markers", p.stdout, re.M), p.stdout[-3000:]


def test_kit_density_drc_on_the_merged_gds(routed):
    """The kit's density deck (run_drc.py --density_only, a few seconds) on the routed
    block: exactly the rules reports/block.md names fail (no fill step in the flow), and
    reports/not_met.md lists them."""
    markers, _, db = block_drc.run_density_drc(routed / "6_final.gds", RUN / "drc_density_only",
                                               only=True)
    got = block_drc.density_failures(db.parent)
    res = block_drc.density_results(db.parent)
    print("\n" + "\n".join(f"density {r}: {v.get('ratio_percent')} %, limit {v.get('limit_percent')} %"
                            for r, v in res.items()))
    assert got == not_met.block_density_rules()
    assert bool(got) == ("block_density" in not_met.rows(not_met.REPORT.read_text()))


def test_kit_lvs_on_the_merged_gds(routed):
    p = _run([sys.executable, "block/run_lvs.py"], "lvs.out")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]


def test_planted_lef_pin_moved_fails_the_block(routed):
    """A cidra_sspd_mux16_x1 LEF pin moved off its shape: the router lands where the GDS
    has no metal, and the block's LVS must fail (block/lvs_fault.py: flow + LVS)."""
    p = _run([sys.executable, "block/lvs_fault.py"], "lvs_fault.out")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]


def _tb(netlist: Path, tmp_path: Path) -> str:
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    vvp = tmp_path / "tb.vvp"
    c = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(vvp), "block/tb_rf16x8.v",
                        str(netlist), "lib/cidra.v", str(kit / "sg13g2_stdcell.v"),
                        str(kit / "sg13g2_udp.v")], cwd=ROOT, capture_output=True, text=True)
    assert c.returncode == 0, c.stderr[-2000:]
    return subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True).stdout


@pytest.mark.parametrize("flag", ["", "--kit-mux"])
def test_block_netlist_reads_back_every_word_and_rd32_entry(flag, tmp_path):
    """Both block netlists (CIDRA and kit read ports) through the Icarus testbench; the
    CIDRA one again with two rd32 data inputs swapped, which the testbench must catch."""
    sys.path.insert(0, str(ROOT / "block"))
    import gen_netlist
    text = gen_netlist.netlist_kit() if flag else gen_netlist.netlist()
    good = tmp_path / "good.v"
    good.write_text(text)
    assert "PASS" in _tb(good, tmp_path)
    if not flag:
        bad = tmp_path / "bad.v"
        # word 2 holds 85 = 0b1010101: its bits 0 and 1 differ
        bad.write_text(text.replace(".D4(q2[0]), .S5(rsel32[5]), .D5(q2[1])",
                                    ".D4(q2[1]), .S5(rsel32[5]), .D5(q2[0])"))
        assert bad.read_text() != text
        assert "FAILED" in _tb(bad, tmp_path)
