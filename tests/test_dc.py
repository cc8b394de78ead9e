"""Stated DC/AC tests of the cells without logic (hand schematics, kit models).

decaps: VDD-VSS capacitance at 1 MHz grows with width, at least 2 fF per um2;
tie: HI within 1 % of VDD and LO within 1 % of VSS at the typical and slow corner.
"""
import pytest

from cidra.cells import CELLS
from cidra.flow.spice import decap_capacitance, tie_levels

DECAPS = [n for n in CELLS if n.startswith("cidra_decap_")]


def test_decap_capacitance():
    caps = {}
    for n in DECAPS:
        lay = CELLS[n].build()
        caps[n] = decap_capacitance(n)
        assert caps[n] / (lay.width * lay.height) > 2e-15, (n, caps[n])
    ordered = [caps[n] for n in sorted(DECAPS, key=lambda n: int(n.rsplit("_", 1)[1]))]
    assert ordered == sorted(ordered)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_tie_levels(corner):
    v = tie_levels(corner=corner)
    assert v["HI"] > 0.99 * v["vdd"] and v["LO"] < 0.01 * v["vdd"], v
