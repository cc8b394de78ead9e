"""The 16x8 read-port block (block/README.md) as CI runs it: the CIDRA cells' GDS, the
hand netlist, ORFS from floorplan to the merged GDS (CIDRA taps at the latch-up
pitch, the hand cells kept), then the checks on the routed block: detailed router
with 0 violations, the kit's DRC (--no_density, main and extra decks) with 0 markers,
and the kit's LVS (deep) matching lib/cidra.cdl (the CIDRA hand schematics); a
planted LEF pin moved off its shape must make the block's LVS fail.
(The same block from kit muxes and the side-by-side report: `make block`.)"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cidra import cores

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "block"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")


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
    flow = _run(["make", "-f", f"{FLOW_HOME}/Makefile", f"DESIGN_CONFIG={ROOT}/block/config.mk",
                 f"WORK_HOME={RUN}", f"NUM_CORES={cores()}"], "flow.out")
    assert flow.returncode == 0, (flow.stdout + flow.stderr)[-3000:]
    return RUN / "results/ihp-sg13g2/rf16x8/base"


def test_detailed_route_has_no_violations(routed):
    metrics = json.loads((RUN / "logs/ihp-sg13g2/rf16x8/base/5_2_route.json").read_text())
    assert metrics["detailedroute__route__drc_errors"] == 0


def test_every_cidra_cell_is_in_the_routed_block(routed):
    from cidra.cells import CELLS
    text = (routed / "6_final.def").read_text()          # physical-only cells too (taps, decaps)
    assert [c for c in CELLS if f" {c} " not in text] == []


def test_kit_drc_on_the_merged_gds(routed):
    p = _run([sys.executable, "block/run_drc.py"], "drc.out")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]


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
