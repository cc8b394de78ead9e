"""Cross-check with OpenROAD's detailed router: every CIDRA pin has a drt access point.

Needs openroad on PATH, $PDK_ROOT and $FLOW_HOME (as on this machine)."""
import re
from pathlib import Path

from cidra.checks import router_access as ra

LEF = Path(__file__).resolve().parents[1] / "lib" / "cidra.lef"


def test_cidra_pins_have_access_points():
    bad, cells = ra.run(LEF)
    cidra = {m for m in cells if m.startswith("cidra_")}
    assert cidra == set(ra.macros(LEF)) and len(cidra) >= 1
    assert {"sg13g2_inv_1", "sg13g2_nand2_1"} <= set(cells)  # kit cells were placed too
    assert [b for b in bad if b[0] in cidra] == [], bad
    print("\nkit cells without access point (comparison):", [b for b in bad if b[0] not in cidra])


def test_def_covers_offsets_and_orients(tmp_path):
    cells = ra.macros(LEF, ["cidra_antenna"])
    where = ra.write_def(cells, tmp_path / "t.def")
    sw = ra.site_size()[0]
    placed = re.findall(r"cidra_antenna \+ PLACED \( (\d+) \d+ \) (\S+)", (tmp_path / "t.def").read_text())
    assert len(placed) == len(where) == 28
    assert {int(x) // sw % 7 for x, _ in placed} == set(range(7))
    assert {o for _, o in placed} == {"N", "FN", "FS", "S"}


def test_planted_fault_is_reported(tmp_path):
    # cidra_antenna/A shrunk to one 0.16 um Metal1 square, buried under a Metal2 OBS over the
    # whole cell: no Via1 can land, and Metal1 is not a routing layer, so no access point.
    text = LEF.read_text()
    bad_text, n = re.subn(
        r"(MACRO cidra_antenna\b.*?PIN A\b.*?PORT\s+LAYER Metal1 ;).*?(END\s+END A\b)(.*?)(END cidra_antenna)",
        r"\1\n        RECT 0.64 1.81 0.8 1.97 ;\n    \2\3"
        r"  OBS\n    LAYER Metal2 ;\n      RECT 0 0.3 1.44 3.48 ;\n  END\n\4",
        text, flags=re.S)
    assert n == 1
    lef = tmp_path / "bad.lef"
    lef.write_text(bad_text)
    bad, _ = ra.run(lef, kit_cells=())
    assert ("cidra_antenna", "A") in bad
    assert ra.main([str(lef), "--kit"]) == 1  # the CLI fails on it (kit cells skipped: time)
