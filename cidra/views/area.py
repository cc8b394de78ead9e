"""Area of each CIDRA mux against the kit's mux4/mux2 tree for the same width
(one output bit), sizes read from the kit's LEF.  The tree (tree_levels): mux4 levels
while four or more inputs remain, a mux2 for a last pair: 8:1 = 2 mux4 + 1 mux2,
16:1 = 4 + 1 mux4, 32:1 = 8 + 2 mux4 + 1 mux2."""
import re
from collections import Counter

from ..tech import tech


def tree_levels(n: int) -> list:
    """[(kit mux cell, count)] per level, first level first."""
    levels = []
    while n > 1:
        cell, k = ("sg13g2_mux4_1", 4) if n >= 4 else ("sg13g2_mux2_1", 2)
        n //= k
        levels.append((cell, n))
    return levels


def tree(n: int) -> dict:
    """{kit cell: count} of the n:1 tree."""
    c = Counter()
    for cell, k in tree_levels(n):
        c[cell] += k
    return dict(c)


def kit_area(cell: str) -> float:
    text = tech().sources["lef"].read_text()
    m = re.search(rf"MACRO {cell}\b.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)
    return float(m.group(1)) * float(m.group(2))


def area_table(layouts: dict) -> str:
    rows = ["| cell | inputs | width um | area um2 | kit tree | tree area um2 | CIDRA / tree |",
            "|---|---|---|---|---|---|---|"]
    for name, lay in layouts.items():
        if "mux" not in name:
            continue
        n = int(name.split("mux")[1].split("_")[0])
        kit = tree(n)
        tree_area = sum(kit_area(c) * k for c, k in kit.items())
        area = lay.width * lay.height
        desc = " + ".join(f"{k} x {c}" for c, k in kit.items())
        rows.append(f"| {name} | {n} | {lay.width:.2f} | {area:.2f} | {desc} | {tree_area:.2f} "
                    f"| {area / tree_area:.2f} |")
    return "\n".join(rows) + "\n"
