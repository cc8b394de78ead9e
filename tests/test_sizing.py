"""The sizing loop (cidra.sizing): the committed table comes from it and re-running it
from the committed seed gives the same table; bad input stops with a clear message
and leaves the table untouched.  Its gates at their limits, without a simulation:
an error of 0.9 x the UNG tolerance (V) or the delay tolerance (relative) converges and
1.1 x does not (solve alone, and each step of size_cell on synthetic measurements); a
droop just under 5 % of VDD is accepted and just over it rejected (choose_decap)."""
import json
import shutil

import pytest

from cidra.flow import charlib
from cidra.sizing import loop, measure

TABLE = json.loads(loop.TABLE.read_text())
CELL = "cidra_sspd_mux8_x1"


def test_rerun_from_the_seed_reproduces_the_committed_table():
    cfg = TABLE["loop"]
    got = loop.run([CELL], loop.SEED, cfg["target_ung_V"], cfg["corner"], cfg["tol_ung_V"],
                   cfg["tol_delay"], cfg["max_iter"], None, jobs=1)["cells"][CELL]
    want = TABLE["measured"][CELL]
    assert got["sizes"] == TABLE["cells"][CELL]
    m = got["measured"]
    assert abs(m["ung_V"] - want["ung_V"]) <= cfg["tol_ung_V"]
    for k in ("rise_ns", "fall_ns"):
        assert m[k] == pytest.approx(want[k], rel=cfg["tol_delay"])
    assert (m["decap"], m["count"]) == (want["decap"], want["count"])


def test_default_target_is_the_footless_reference_at_its_seed(tmp_path):
    seed = json.loads(loop.SEED.read_text())["cells"]
    assert loop.keeper_ratio(seed[loop.REFERENCE], loop.REFERENCE) == pytest.approx(0.07, abs=0.001)
    ung = loop.reference_ung(seed, TABLE["loop"]["corner"], tmp_path)
    assert abs(ung - TABLE["loop"]["target_ung_V"]) <= TABLE["loop"]["tol_ung_V"]


@pytest.mark.parametrize("args,message", [
    (["--cell", "sspd_mux8_x1", "--tol-ung", "0"], "tolerance"),
    (["--cell", "dmux8", "--target-ung", "2.0"], "outside"),
    (["--cell", "dmux8", "--target-ung", "0.9"], "not reachable"),
    (["--cell", "cidra_tap"], "no mux to size"),
])
def test_bad_input_stops_clearly_and_leaves_the_table(tmp_path, capsys, args, message):
    out = tmp_path / "sizing.json"
    shutil.copy(loop.TABLE, out)
    before = out.read_bytes()
    assert loop.main(args + ["--out", str(out), "--logs", ""]) == 2
    err = capsys.readouterr().err
    assert message in err and "unchanged" in err, err
    assert out.read_bytes() == before


# ------------------------------------------------------------------ the gates at their limits
TOLS = {"UNG (V)": TABLE["loop"]["tol_ung_V"], "delay (relative)": TABLE["loop"]["tol_delay"]}
SEED_CELLS = json.loads(loop.SEED.read_text())["cells"]
EDGES = [(+0.9, True), (-0.9, True), (+1.1, False), (-1.1, False)]


@pytest.mark.parametrize("which", list(TOLS))
@pytest.mark.parametrize("k,converges", EDGES)
def test_solve_converges_inside_the_tolerance_only(which, k, converges):
    tol = TOLS[which]
    calls = []

    def f(x):
        calls.append(x)
        return k * tol, {"x": x}
    x, p, why = loop.solve(f, 1.0, 0.5, 2.0, tol, 1, lambda v: round(v, 6))
    assert len(calls) == 1
    if converges:
        assert (x, p, why) == (1.0, {"x": 1.0}, "converged")
    else:
        assert x is None and why == "iteration cap", why


def _fake_evaluate(monkeypatch, ung, delay_error=0.0, held=0.1):
    """loop.evaluate without layout, extraction or simulation: every candidate measures
    the given UNG (V) and (rise - fall) / rise."""
    seen = []

    def evaluate(cell, sizes, corner, work):
        seen.append(dict(sizes))
        return loop.Point(dict(sizes), ung, 0.5, 0.5 * (1 - delay_error), 0.01, 100.0,
                          held if "sspd" in cell else None)
    monkeypatch.setattr(loop, "evaluate", evaluate)
    return seen


def _size(cell, target, tmp_path, max_iter=3):
    return loop.size_cell(cell, SEED_CELLS[cell], target, "typ", TOLS["UNG (V)"], TOLS["delay (relative)"],
                          max_iter, loop.Log(None, cell, quiet=True), tmp_path)


@pytest.mark.parametrize("k,converges", EDGES)
def test_keeper_step_at_the_ung_tolerance(monkeypatch, tmp_path, k, converges):
    target, tol = 0.45, TOLS["UNG (V)"]
    seen = _fake_evaluate(monkeypatch, target + k * tol)
    if k < 0 and not converges:          # every keeper short of the target by 1.1 tol
        with pytest.raises(measure.SizingError, match="not reachable"):
            _size("cidra_dmux8", target, tmp_path)
        return
    m = _size("cidra_dmux8", target, tmp_path)["measured"]
    if converges:
        assert m["step1"] == "converged" and len(seen) == 1, m
    else:                                # every keeper beats the target by 1.1 tol: the smallest
        assert m["step1"].startswith("met at the range end"), m
        assert loop.keeper_ratio(seen[-1], "cidra_dmux8") == pytest.approx(
            loop.k_range("cidra_dmux8", SEED_CELLS["cidra_dmux8"]["wleg"])[0], rel=0.02)


@pytest.mark.parametrize("k,converges", EDGES)
def test_m1_step_at_the_delay_tolerance(monkeypatch, tmp_path, k, converges):
    target, tol = 0.45, TOLS["delay (relative)"]
    seen = _fake_evaluate(monkeypatch, target, delay_error=k * tol)
    m = _size("cidra_sspd_mux8_x1", target, tmp_path)["measured"]
    assert m["step1"] == "converged", m
    if converges:
        assert m["step2"] == "converged" and len(seen) == 1, m
    else:
        assert m["step2"] != "converged" and m["step2"].startswith("range end"), m


def _fake_droop(monkeypatch, volts):
    """choose_decap without extraction or simulation: measure.droop returns volts[option]."""
    monkeypatch.setattr(loop, "extracted", lambda cell, sizes, work: (charlib.Dut(cell), 1.0))
    monkeypatch.setattr(charlib, "extracted_duts", lambda names, work: {n: charlib.Dut(n) for n in names})
    asked = []

    def droop(dut, decaps, corner):
        key = (decaps[0][0].cell, decaps[0][1]) if decaps else (None, 0)
        asked.append(key)
        return volts.get(key, 0.0)
    monkeypatch.setattr(measure, "droop", droop)
    return asked


@pytest.mark.parametrize("k,accepted", [(0.998, True), (1.002, False)])
def test_droop_gate(k, accepted):
    vdd = charlib.CORNERS["typ"][1]
    assert measure.droop_ok(k * measure.DROOP_LIMIT * vdd, vdd) is accepted
    assert measure.DROOP_LIMIT == 0.05


@pytest.mark.parametrize("k", [0.998, 1.002])
def test_choose_decap_at_the_droop_limit(monkeypatch, tmp_path, k):
    """No decap with a droop of k x 5 % of VDD: taken just under the limit; just over it,
    the first (smallest) decap option is measured and taken at 4.99 %."""
    vdd = charlib.CORNERS["typ"][1]
    limit = measure.DROOP_LIMIT * vdd
    first = ("cidra_decap_4", 1)
    asked = _fake_droop(monkeypatch, {(None, 0): k * limit, first: 0.998 * limit})
    got = loop.choose_decap("cidra_sspd_mux8_x1", {}, "typ", tmp_path, loop.Log(None, "x", quiet=True))
    if k < 1:
        assert asked == [(None, 0)] and (got["decap"], got["count"]) == (None, 0), got
    else:
        assert asked == [(None, 0), first] and (got["decap"], got["count"]) == first, got
        assert got["droop_mV"] == pytest.approx(1000 * 0.998 * limit, abs=0.01)
