"""The rule table reads the kit; bad set-ups stop with an error naming file and key."""
import json
from pathlib import Path

import pytest

from cidra import tech as techmod
from cidra.layout.cell import CellLayout

FIXTURES = Path(__file__).parent / "fixtures"


def test_table_from_kit():
    t = techmod.load()
    assert (t.site, t.height) == (0.48, 3.78)          # CoreSite of sg13g2_stdcell.lef
    assert round(t.height / 0.42) == 9                   # nine 0.42 tracks
    assert t.rail_w == 0.44
    assert t.edges["nwell_y0"] == 1.75 and t.edges["psd_ext_x"] == 0.07
    assert t.layers["Activ"] == (1, 0) and t.layers["Metal1_text"] == (8, 25)
    # two taps at most 2 * min(LU.a, LU.b) apart, whole sites
    assert t.tap_pitch == pytest.approx(39.84)
    # Metal1 edge keep-outs: M1.b and M1.e less the kit's nearest Metal1 (sg13g2_and2_1)
    assert (t.kit_m1_edge, t.m1_edge, t.m1_edge_long) == (0.105, 0.09, 0.115)


def test_modified_json_changes_table():
    t = techmod.load(FIXTURES / "sg13g2_tech_mod_modified.json")
    assert t.rules["M1_b"] == 0.2 and t.rules["M1.b"] == 0.2
    assert t.tap_pitch == pytest.approx(19.68)          # from LU_a = LU_b = 10
    assert t.m1_edge == 0.1                              # M1.b / 2 now above M1.b - 0.105
    # and the drawing follows the table: the NMOS band keeps pSD.j to a tie's pSD
    assert CellLayout("x", 2, t=techmod.load()).rows.n_y0 == 0.48
    assert CellLayout("x", 2, t=t).rows.n_y0 == 0.58


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(techmod.TechError, match="PDK_ROOT"):
        techmod.load()


def test_missing_file(tmp_path):
    with pytest.raises(techmod.TechError, match=str(tmp_path / "none.json")):
        techmod.load(tmp_path / "none.json")


def test_missing_key(tmp_path):
    d = json.loads((FIXTURES / "sg13g2_tech_mod_modified.json").read_text())
    del d["drc_rules"]["LU_a"]
    p = tmp_path / "rules.json"
    p.write_text(json.dumps(d))
    with pytest.raises(techmod.TechError, match=rf"rule LU_a not found in {p}"):
        techmod.load(p)


def test_wrong_kit_names_the_missing_kit(tmp_path, monkeypatch):
    """PDK_ROOT holding only a made-up kit: the error names the kit CIDRA needs and what is there."""
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(techmod.TechError, match=r"ihp-sg13g2.*holds: nokit"):
        techmod.load()
    from cidra import prereq
    said = prereq.problems({**__import__("os").environ, "PDK_ROOT": str(tmp_path)})
    assert said == [f"PDK_ROOT={tmp_path} holds no ihp-sg13g2 kit (it holds: nokit)"]
