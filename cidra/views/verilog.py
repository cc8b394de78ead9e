"""Verilog models: one module per cell, signal pins only (as the kit's models).

Functions come from the cell list (cidra.cells.CELLS[...].function).  Timing
arcs (specify paths) are added from the Liberty once cells are characterised;
a cell without input-to-output arcs gets an empty specify block.
"""
from ..cells import CELLS


def module(lay) -> str:
    spec = CELLS[lay.name]
    sig = {n: p for n, p in lay.pins.items() if p["use"] == "SIGNAL"}
    lines = [f"// {lay.name}: {spec.description}",
             f"module {lay.name} ({', '.join(sig)});"]
    for n, p in sig.items():
        lines.append(f"  {'output' if p['direction'] == 'OUTPUT' else 'input'} {n};")
    for out, expr in spec.function.items():
        lines.append(f"  assign {out} = {expr};")
    paths = [f"    ({i} => {o}) = (0, 0);" for o in spec.function for i, p in sig.items()
             if p["direction"] == "INPUT" and i in spec.function[o]]
    lines += ["  specify", *paths, "  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def write_verilog(layouts: dict) -> str:
    return "`timescale 1ns/1ps\n\n" + "\n".join(module(l) for l in layouts.values())
