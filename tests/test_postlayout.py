"""The dynamic cells after Magic extraction (C), in their tap row, at typ and slow:
the same cycle benches as before layout, compared with the Verilog model in Icarus,
and the CPG's conditional pulse."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from cidra.cells import CELLS
from cidra.flow.dynsim import Bench, exhaustive_cycles, simulate, z_at_end_of_evaluate
from cidra.flow.vsim import verilog_samples
from cidra.flow.extract import extract_cell

MUXES = [n for n in CELLS if "mux" in n]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    work = tmp_path_factory.mktemp("pex")
    layouts = {n: CELLS[n].build() for n in [*MUXES, "cidra_tap", "cidra_decap_4"]}
    with ThreadPoolExecutor() as pool:
        jobs = {n: pool.submit(extract_cell, layouts[n], layouts, work / n) for n in MUXES}
        return {n: j.result() for n, j in jobs.items()}


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", MUXES)
def test_extracted_function(extracted, name, corner):
    text, top, ports = extracted[name]
    n = int(name.split("mux")[1].split("_")[0])
    b = Bench(name, n, exhaustive_cycles(n), corner=corner, netlist=text, subckt=top, ports=ports)
    assert z_at_end_of_evaluate(simulate(b)) == verilog_samples(name, n, b.cycles)


def _cpg_extracted(tmp_path, cut_feedback=False):
    from cidra.cells.cpg import cpg
    layouts = {n: CELLS[n].build() for n in ("cidra_tap", "cidra_decap_4")}
    return extract_cell(cpg(cut_feedback=cut_feedback), layouts, tmp_path)


@pytest.mark.skipif("cidra_cpg" not in CELLS, reason="cidra_cpg not registered")
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_extracted_cpg(tmp_path, corner):
    from cidra.flow.dynsim import cpg_pulses
    text, top, ports = _cpg_extracted(tmp_path)
    assert cpg_pulses(False, corner, netlist=text, subckt=top, ports=ports) == 4
    assert cpg_pulses(True, corner, netlist=text, subckt=top, ports=ports) == 0


@pytest.mark.skipif("cidra_cpg" not in CELLS, reason="cidra_cpg not registered")
def test_cut_feedback_caught_by_simulation(tmp_path):
    """Planted fault: the DYN1 feedback into the CPG cut; the extracted cell no longer
    pulses exactly when DYN1 was low."""
    from cidra.flow.dynsim import cpg_pulses
    text, top, ports = _cpg_extracted(tmp_path, cut_feedback=True)
    got = (cpg_pulses(False, netlist=text, subckt=top, ports=ports),
           cpg_pulses(True, netlist=text, subckt=top, ports=ports))
    assert got != (4, 0)
