"""Timing as a gate: OpenSTA times kit sg13g2_dfrbpq_1 flip-flops -> a CIDRA mux ->
flip-flop (every S and D pin launched from a flop, Z captured by one; 5 ns clock) with
the committed Liberty and the kit Liberty of the same corner, at typ and slow, through
an SSPD mux and a footless mux.

* the max path through Z, the worst setup at the mux's S/D pins and the min path from
  Z must be met;
* the worst hold at the S/D pins must be met unless reports/not_met.md lists it
  (tests/test_not_met.py checks that list against the same OpenSTA runs);
* the verdict (slack >= 0, and OpenSTA's own word) on both sides of the limit: the
  clock period or the hold uncertainty set 1 ps inside and 1 ps outside;
* reports/corners.md's OpenSTA table is the one these runs give at all six corners."""
import re

import pytest

from cidra.checks import not_met
from cidra.flow import charlib, corners, sta

MUXES = {"cidra_sspd_mux16_x1": "sspd_hold", "cidra_dmux16": "footless_hold"}


def _timing(mux, corner, **kw):
    n = int(re.search(r"mux(\d+)", mux).group(1))
    return sta.mux_timing(charlib.kit_liberty(corner), charlib.ROOT / "lib" / f"{charlib.LIB_NAMES[corner]}.lib",
                          mux, n, **kw)


@pytest.mark.parametrize("corner", charlib.SIGNOFF_CORNERS)
@pytest.mark.parametrize("mux", list(MUXES))
def test_flop_mux_flop_path(mux, corner):
    t = _timing(mux, corner)
    for k in ("through", "setup", "hold_out"):
        assert t[k].met, f"{mux} {corner} {k}: slack {t[k].slack} ns at {t[k].endpoint}"
    assert t["through"].endpoint == "r_out/D"
    assert re.fullmatch(r"u_mux/[SD]\d+", t["setup"].endpoint)
    assert re.fullmatch(r"u_mux/[SD]\d+", t["hold"].endpoint)
    listed = not_met.rows(not_met.REPORT.read_text())
    assert t["hold"].met or MUXES[mux] in listed, \
        f"{mux} {corner} hold slack {t['hold'].slack} ns, not in reports/not_met.md"


@pytest.mark.parametrize("corner", charlib.SIGNOFF_CORNERS)
def test_setup_verdict_one_ps_either_side(corner):
    mux = "cidra_sspd_mux16_x1"
    s = _timing(mux, corner)["setup"]
    # the slack moves with the period at the rate of the capture edge: 1 for a full-cycle
    # path, 1/2 for this falling-edge mux's half-cycle path from flops on CLK rising
    rate = round((_timing(mux, corner, period=5.1)["setup"].slack - s.slack) / 0.1, 3)
    assert rate in (0.5, 1.0), rate
    edge = 5.0 - s.slack / rate             # the period at which the worst setup slack is 0
    inside = _timing(mux, corner, period=round(edge + 0.001 / rate, 4))["setup"]
    outside = _timing(mux, corner, period=round(edge - 0.001 / rate, 4))["setup"]
    assert inside.slack == pytest.approx(0.001, abs=1e-4) and inside.met
    assert outside.slack == pytest.approx(-0.001, abs=1e-4) and not outside.met


@pytest.mark.parametrize("corner", charlib.SIGNOFF_CORNERS)
def test_hold_verdict_one_ps_either_side(corner):
    mux = "cidra_dmux8"                     # the mux whose hold is met: room for an uncertainty
    h = _timing(mux, corner)["hold"]
    assert h.met and h.slack > 0.002, h
    inside = _timing(mux, corner, hold_uncertainty=round(h.slack - 0.001, 4))["hold"]
    outside = _timing(mux, corner, hold_uncertainty=round(h.slack + 0.001, 4))["hold"]
    assert inside.slack == pytest.approx(0.001, abs=1e-4) and inside.met
    assert outside.slack == pytest.approx(-0.001, abs=1e-4) and not outside.met


def test_verdict_disagreeing_with_opensta_stops():
    with pytest.raises(sta.StaError, match="says MET at slack -0.001"):
        sta.Check(-0.001, 0.1, "MET", "u_mux/D0").met


def test_corners_report_table_is_current():
    table, ok = corners.check(charlib.ROOT / "lib")
    assert ok, table
    assert corners.report_table((charlib.ROOT / "reports" / "corners.md").read_text()) == table, \
        "reports/corners.md is stale: run python -m cidra.flow.corners --check-only"
