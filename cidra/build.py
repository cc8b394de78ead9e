"""`python -m cidra.build`: draw every cell, write GDS (build/) and LEF/Verilog/CDL (lib/)."""
from pathlib import Path

from .flow.benches import build_cells, write_library
from .views.area import area_table
from .views.cdl import write_cdl
from .views.lef import write_lef
from .views.verilog import write_verilog

ROOT = Path(__file__).resolve().parents[1]


def typ_liberty() -> str | None:
    """The committed typical-corner Liberty (the Verilog's specify delays), if any."""
    from .flow.charlib import LIB_NAMES
    p = ROOT / "lib" / f"{LIB_NAMES['typ']}.lib"
    return p.read_text() if p.is_file() else None


def views(layouts: dict) -> dict:
    """The committed text views written from the layouts: file name -> text."""
    return {"cidra.lef": write_lef(layouts), "cidra.v": write_verilog(layouts, typ_liberty()),
            "cidra.cdl": write_cdl(layouts)}


def stale_views(texts: dict, lib_dir: Path = ROOT / "lib") -> list[str]:
    """The views in lib_dir that differ from their regeneration `texts` (views()) or are missing."""
    return [n for n, text in texts.items()
            if not (lib_dir / n).is_file() or (lib_dir / n).read_text() != text]


def build(build_dir: Path = ROOT / "build", lib_dir: Path = ROOT / "lib") -> dict:
    layouts = build_cells()
    write_library(layouts, build_dir / "gds" / "cidra.gds")
    lib_dir.mkdir(exist_ok=True)
    for name, text in views(layouts).items():
        (lib_dir / name).write_text(text)
    if any("mux" in n for n in layouts):
        (ROOT / "reports").mkdir(exist_ok=True)
        (ROOT / "reports" / "area.md").write_text(
            "# Area: CIDRA muxes against the kit's mux4/mux2 tree (one output bit)\n\n"
            + area_table(layouts))
    return layouts


if __name__ == "__main__":
    for name, lay in build().items():
        print(f"built {name}: {lay.sites} sites")
