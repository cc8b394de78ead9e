"""The dynamic cells after Magic extraction (C), in their tap row, at typ and slow,
against their Verilog models in Icarus: the muxes on the cycle benches (every select
with data 0 and 1), the CPG on a DYN1 sequence sampled inside its pull-up pulse and at the
end of every CLK phase (cidra.flow.dynsim.cpg_samples).
Planted faults caught by the same comparison: an inner node cut (legs 0 and 1 off the
dynamic node; the split mux's DYN2B jumper without its vias) and the CPG's DYN1 feedback cut."""
import pytest

from cidra.cells import CELLS
from cidra.checks.faults import jumper_cut, leg_cut
from cidra.flow.dynsim import Bench, cpg_samples, exhaustive_cycles, simulate, z_at_end_of_evaluate
from cidra.flow.extract import extract_cell
from cidra.flow.vsim import cpg_verilog_samples, verilog_samples

MUXES = [n for n in CELLS if "mux" in n]
DYN1_SEQUENCE = [0, 1, 1, 0, 0, 1, 0, 1]     # every transition, and each level held


def _inputs(name):
    return int(name.split("mux")[1].split("_")[0])


def _mux_matches(name, corner, ext, cycles=None):
    text, top, ports = ext
    n = _inputs(name)
    b = Bench(name, n, cycles or exhaustive_cycles(n), corner=corner, netlist=text, subckt=top, ports=ports)
    return z_at_end_of_evaluate(simulate(b)) == verilog_samples(name, n, b.cycles)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", MUXES)
def test_extracted_mux_matches_verilog(extracted, name, corner):
    assert _mux_matches(name, corner, extracted(name))


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_extracted_cpg_matches_verilog(extracted, corner):
    assert cpg_samples(DYN1_SEQUENCE, corner, *extracted("cidra_cpg")) == cpg_verilog_samples(DYN1_SEQUENCE)


def _helpers():
    return {n: CELLS[n].build() for n in ("cidra_tap", "cidra_decap_4")}


@pytest.mark.parametrize("name", ["cidra_dmux8", "cidra_sspd_mux8_x1"])
def test_planted_leg_cut_caught(name, tmp_path):
    """Inner node cut: the extracted mux with legs 0 and 1 off its dynamic node."""
    ext = extract_cell(leg_cut(name), _helpers(), tmp_path / "leg_cut")
    assert not _mux_matches(name, "typ", ext, exhaustive_cycles(_inputs(name))[:8])


def test_planted_jumper_cut_caught(tmp_path):
    """The split mux with its far half (DYN2B, S16-S31) cut off DYN1: reads there fail."""
    name = "cidra_sspd_mux32_x1"
    ext = extract_cell(jumper_cut(name), _helpers(), tmp_path / "jumper_cut")
    far = [c for c in exhaustive_cycles(32) if c[0] >= 16][:8]
    assert far and not _mux_matches(name, "typ", ext, far)


def test_planted_cpg_feedback_cut_caught(tmp_path):
    """The DYN1 feedback into the CPG cut: the extracted cell no longer follows its model."""
    from cidra.cells.cpg import cpg
    ext = extract_cell(cpg(cut_feedback=True), _helpers(), tmp_path / "cpg_cut")
    assert cpg_samples(DYN1_SEQUENCE, "typ", *ext) != cpg_verilog_samples(DYN1_SEQUENCE)
