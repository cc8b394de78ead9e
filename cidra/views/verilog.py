"""Verilog models: one module per cell, signal pins only (as the kit's models).

Functions come from the cell list (cidra.cells.CELLS[...].function); indexed pins
S0.. and D0.. are gathered into buses S and D.  A cell with a `clock` stores its
outputs on that clock's rising edge (the SSPD muxes hold Z between edges).
Timing arcs (specify paths) carry zero delays until the cells are characterised.
"""
import re

from ..cells import CELLS


def module(lay) -> str:
    spec = CELLS[lay.name]
    sig = {n: p for n, p in lay.pins.items() if p["use"] == "SIGNAL"}
    lines = [f"// {lay.name}: {spec.description}",
             f"module {lay.name} ({', '.join(sig)});"]
    for n, p in sig.items():
        lines.append(f"  {'output' if p['direction'] == 'OUTPUT' else 'input'} {n};")
    buses = {}
    for n in sig:
        m = re.fullmatch(r"([SD])(\d+)", n)
        if m:
            buses.setdefault(m.group(1), []).append(int(m.group(2)))
    for b, idx in buses.items():
        lines.append(f"  wire [{max(idx)}:0] {b} = {{{', '.join(f'{b}{i}' for i in sorted(idx, reverse=True))}}};")
    inputs = [i for i, p in sig.items() if p["direction"] == "INPUT"]
    paths = []
    for out, expr in spec.function.items():
        used = [i for i in inputs if re.search(rf"\b({i}|{i.rstrip('0123456789')})\b", expr)]
        if spec.clock:
            lines += [f"  reg {out}_q;", f"  always @(posedge {spec.clock}) {out}_q <= {expr};",
                      f"  assign {out} = {out}_q;"]
            paths.append(f"    (posedge {spec.clock} => ({out} +: 1'b0)) = (0, 0);")
            paths += [f"    $setuphold(posedge {spec.clock}, {i}, 0, 0);" for i in used
                      if i != spec.clock]
        else:
            lines.append(f"  assign {out} = {expr};")
            paths += [f"    ({i} => {out}) = (0, 0);" for i in used]
    lines += ["  specify", *paths, "  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def write_verilog(layouts: dict) -> str:
    return "`timescale 1ns/1ps\n\n" + "\n".join(module(l) for l in layouts.values())
