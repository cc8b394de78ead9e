"""Dynamic muxes in ngspice against their function, before and after extraction.

Every select with data 0 and 1 (other rows opposite), several cycles, at the typical
and slow corners; Z sampled at the end of each evaluate.  SSPD: DYN1 crosses VDD/2
exactly as often as Z (it toggles only when the output changes).  The 32-input muxes
are run after extraction only (tests/test_postlayout.py): their legs and head are the
16-input ones', and LVS holds their layout to the hand schematic.
"""
import pytest

from cidra.cells import CELLS
from cidra.flow.dynsim import Bench, exhaustive_cycles, expected, simulate, z_at_end_of_evaluate
from cidra.flow.vsim import verilog_samples

MUXES = [n for n in CELLS if "mux" in n and "mux32" not in n]


def inputs(name):
    return int(name.split("mux")[1].split("_")[0])


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", MUXES)
def test_schematic_function(name, corner):
    n = inputs(name)
    sspd = "sspd" in name
    b = Bench(name, n, exhaustive_cycles(n), corner=corner,
              probes=("z", "clk", "xdut.dyn1" if sspd else "xdut.dyn"))
    w = simulate(b)
    model = verilog_samples(name, n, b.cycles)
    assert model == expected(b)
    assert z_at_end_of_evaluate(w) == model
    if sspd:
        assert w.crossings("xdut.dyn1") == w.crossings("z")


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_cpg_pulses_only_after_a_discharge(corner):
    from cidra.flow.dynsim import cpg_pulses
    assert cpg_pulses(dyn1_high=False, corner=corner) == 4
    assert cpg_pulses(dyn1_high=True, corner=corner) == 0
