"""Area of each CIDRA mux against the kit's mux4/mux2 tree for the same width
(one output bit): 16:1 = five sg13g2_mux4_1, 8:1 = two sg13g2_mux4_1 + one
sg13g2_mux2_1, sizes read from the kit's LEF."""
import re

from ..tech import tech

TREES = {8: {"sg13g2_mux4_1": 2, "sg13g2_mux2_1": 1}, 16: {"sg13g2_mux4_1": 5}}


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
        tree = TREES[n]
        tree_area = sum(kit_area(c) * k for c, k in tree.items())
        area = lay.width * lay.height
        desc = " + ".join(f"{k} x {c}" for c, k in tree.items())
        rows.append(f"| {name} | {n} | {lay.width:.2f} | {area:.2f} | {desc} | {tree_area:.2f} "
                    f"| {area / tree_area:.2f} |")
    return "\n".join(rows) + "\n"
