"""Stated DC/AC tests of the cells without logic, on their Magic-extracted netlists at
the typical and slow corners (the hand schematics too for the decap ordering).

decaps: VDD-VSS capacitance at 1 MHz at least 2 fF per um2, growing with width, and
        a DC leakage under 0.2 nA per um2 (measured: 64-87 pA per um2 at typ);
tie, spare: every output's DC level within 1 % of the rail its Verilog model gives.
(The antenna cell's only number, its pin capacitance, is re-simulated against the
Liberty in tests/test_liberty.py.)
"""
import pytest

from cidra.cells import CELLS
from cidra.flow.spice import dc_levels, decap_capacitance
from cidra.flow.vsim import verilog_constants

DECAPS = sorted((n for n in CELLS if n.startswith("cidra_decap_")), key=lambda n: int(n.rsplit("_", 1)[1]))
CONSTANT = [n for n in CELLS if CELLS[n].function and not CELLS[n].clock and "mux" not in n
            and n != "cidra_cpg"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_decap_capacitance_and_leakage(extracted, corner):
    caps = []
    for n in DECAPS:
        lay = CELLS[n].build()
        area = lay.width * lay.height * 1e-12
        c, leak = decap_capacitance(n, corner, extracted=extracted(n))
        assert c / area > 2e-15 / 1e-12, (n, c)
        assert 0 <= leak < 0.2e-9 * area / 1e-12, (n, leak)
        caps.append(c)
    assert caps == sorted(caps)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", CONSTANT)
def test_constant_outputs_match_verilog(extracted, name, corner):
    outs = list(CELLS[name].function)
    model = verilog_constants(name, outs)
    v = dc_levels(name, outs, corner, extracted=extracted(name))
    for o in outs:
        want = model[o] * v["vdd"]
        assert abs(v[o] - want) < 0.01 * v["vdd"], (o, v[o], model[o])
