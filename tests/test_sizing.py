"""The sizing loop (cidra.sizing): the committed table comes from it and re-running it
from the committed seed gives the same table; bad input stops with a clear message
and leaves the table untouched."""
import json
import shutil

import pytest

from cidra.sizing import loop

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


def test_default_target_is_the_footless_reference_at_its_seed():
    seed = json.loads(loop.SEED.read_text())["cells"]
    assert loop.keeper_ratio(seed[loop.REFERENCE], loop.REFERENCE) == pytest.approx(0.07, abs=0.001)
    ung = loop.reference_ung(seed, TABLE["loop"]["corner"], loop.Path(loop.tempfile.mkdtemp()))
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
