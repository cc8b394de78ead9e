"""Figures in README.md that a test can keep true: the cell table's widths (sites, from
the committed LEF) and the sizing loop's command-line defaults (the committed table's
loop settings)."""
import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()


def _lef_sites() -> dict:
    text = (ROOT / "lib" / "cidra.lef").read_text()
    site = 0.48
    return {m: round(float(w) / site) for m, w in re.findall(r"MACRO (\S+)\n.*?SIZE ([\d.]+) BY", text, re.S)}


def _names(cell_col: str, known: dict) -> list:
    """'cidra_dmux8, _16, _32' / 'cidra_decap_4, _8' / 'cidra_sspd_mux8_x1/_x2' -> names:
    a '_suffix' replaces the previous name's last '_part' or its trailing number."""
    out = []
    for piece in re.split(r",\s*|/", cell_col):
        if piece.startswith("_"):
            tries = [re.sub(r"_[^_]+$", "", out[-1]) + piece, re.sub(r"\d+$", "", out[-1]) + piece[1:]]
            piece = next((t for t in tries if t in known), tries[0])
        out.append(piece)
    return out


def test_cell_table_sites_are_the_lefs():
    sites = _lef_sites()
    table = README.split("## Cells")[1].split("\n\n")[1]
    seen = []
    for row in table.splitlines()[2:]:
        cells, widths = [c.strip() for c in row.strip("|").split("|")[:2]]
        names = _names(cells, sites)
        want = [int(x) for x in re.split(r",\s*", widths)]
        assert [sites[n] for n in names] == want, (row, [sites[n] for n in names])
        seen += names
    assert sorted(seen) == sorted(sites), set(sites) ^ set(seen)


def test_sizing_command_line_defaults_are_the_committed_loops():
    loop = json.loads((ROOT / "lib" / "sizing.json").read_text())["loop"]
    m = re.search(r"\[--tol-ung ([\d.]+)\] \[--tol-delay ([\d.]+)\] \[--max-iter (\d+)\]", README)
    assert m, "sizing command line not found in README.md"
    assert (float(m.group(1)), float(m.group(2)), int(m.group(3))) == \
        (loop["tol_ung_V"], loop["tol_delay"], loop["max_iter"])
