"""The CLK edge a cell evaluates on (cidra.cells.CellSpec.eval_edge), and how the benches
drive it.

Every bench is written around the evaluating edge: its clock rises to evaluate and
falls to end the phase, as a rising-edge cell's CLK does.  A cell that evaluates on the
falling edge (CLK low is its evaluate phase) gets that clock inverted on its CLK pin,
so the same measurement code serves both; the names that reach a view (Liberty timing
types, table edges, `when` states, Verilog events) are translated back to the pin's
edges here.
"""
from __future__ import annotations

EDGES = ("rise", "fall")


def eval_edge(cell: str, given: str | None = None) -> str:
    """`given` if set, else the registered cell's edge; a netlist not in the cell list
    (a schematic-only cell, a test's composite) evaluates on the rising edge unless its
    edge is given."""
    if given is None:
        from ..cells import CELLS           # late: the cell list builds layouts' modules
        given = CELLS[cell].eval_edge if cell in CELLS else "rise"
    if given not in EDGES:
        raise ValueError(f"{cell}: evaluating edge {given!r}, not one of {EDGES}")
    return given


def inverted(edge: str) -> bool:
    """Whether the CLK pin is driven with the bench clock inverted."""
    if edge not in EDGES:
        raise ValueError(f"evaluating edge {edge!r}, not one of {EDGES}")
    return edge == "fall"


def pin_level(edge: str, level):
    """The CLK pin's logic level (0/1) for the bench clock's `level`."""
    return 1 - level if inverted(edge) else level


def pin_pwl(edge: str, points: list, vdd: float) -> list:
    """PWL points [(t, V)] of the bench clock as driven on the CLK pin."""
    return [(t, vdd - v) for t, v in points] if inverted(edge) else list(points)


def pin_edge(edge: str, bench: str) -> str:
    """The pin's edge ("rising" / "falling") for an edge of the bench clock."""
    other = {"rising": "falling", "falling": "rising"}
    if bench not in other:
        raise ValueError(bench)
    return other[bench] if inverted(edge) else bench


def word(edge: str) -> str:
    """"rising" / "falling": the evaluating edge as Liberty and prose name it."""
    return pin_edge(edge, "rising")


def when(edge: str, bench_level: int, rest: str = "") -> str:
    """A Liberty `when` state with CLK at the pin level of the bench's `bench_level`."""
    clk = "CLK" if pin_level(edge, bench_level) else "!CLK"
    return clk + (f"&{rest}" if rest else "")
