"""reports/abutment.md: what the DRC benches check and every marker they found, by
rule, by CIDRA cell and by place (bench and the cells it touches)."""
from __future__ import annotations

from collections import Counter

from ..flow.abutment import checked
from ..tech import tech

PLACES = 40                      # places with markers listed at most


def report(s) -> str:
    """s: a cidra.flow.signoff.Signoff."""
    n = checked(s.groups)
    rail = [g for g in s.groups if g.section == "rail"]
    offsets = sum(1 for g in rail for m, _, _ in g.rows[1] if m.name == g.cell)
    rows = sum(len(g.rows) for g in s.groups)
    length = sum(r.end for g in s.groups for r in g.rows) / 1000
    cells = sorted({g.cell for g in s.groups if g.section == "cell"})
    lines = [
        "# Abutment: every CIDRA cell beside and across the rail from every kit macro and CIDRA cell",
        "",
        "Written by `python -m cidra.flow.signoff` (`make`) from the kit's DRC (`run_drc.py --no_density`, "
        "main and extra decks, LU on) on the benches of `cidra/flow/abutment.py`; every marker of the "
        "result databases is counted, one outside every bench fails.",
        "",
        "| section | what is checked | count |",
        "|---|---|---|",
        f"| side | seams X\\|K and K\\|X, K every macro of the kit's stdcell LEF, unmirrored and mirrored, "
        f"in N and FS rows | {n.get('side', 0)} |",
        f"| pair | seams between two CIDRA cells (A\\|B, and A\\|B mirrored) | {n.get('pair', 0)} |",
        f"| rail | a kit macro or CIDRA cell over and under a copy of X (across VDD and VSS) | "
        f"{n.get('rail', 0)} |",
        f"| rail, offset | of them, the first over a copy of X, starting 0, 1, 2 or 3 sites into it | {offsets} |",
        f"| fill | the kit's 1- and 2-site spacers between two X, X across the rail | {n.get('fill', 0)} |",
        f"| cell | each cell between two taps (cells with their own ties alone) | {n.get('cell', 0)} |",
        "",
        f"{len(s.groups)} benches, {rows} rows, {length:.1f} mm of row ({length * tech().height / 1000:.3f} mm2), "
        f"{len(cells)} CIDRA cells.",
        f"Markers: {len(s.found)} (KLayout counts {s.tool_items}); outside every bench: {len(s.unattributed)}.",
        "",
        "## Markers by rule",
        "",
        "| rule | markers |",
        "|---|---|",
    ]
    lines += [f"| {r} | {k} |" for r, k in sorted(Counter(f.category for f in s.found).items())] or ["| - | 0 |"]
    lines += ["", "## Markers by CIDRA cell", "", "| cell | own bench | beside and across |", "|---|---|---|"]
    lines += [f"| {c} | {len(s.own(c))} | {len(s.beside(c))} |" for c in cells]
    places = Counter((f.group.section if f.group else "-", f.group.title if f.group else "outside every bench",
                      " / ".join(f.cells) or "-", f.category) for f in s.found)
    lines += ["", f"## Places with markers ({len(places)}; the first {PLACES})", "",
              "| section | bench | cells touched | rule | markers |", "|---|---|---|---|---|"]
    lines += [f"| {sec} | {title.replace('|', '&#124;')} | {touched} | {rule} | {k} |"
              for (sec, title, touched, rule), k in sorted(places.items())[:PLACES]] or ["| - | - | - | - | 0 |"]
    return "\n".join(lines) + "\n"
