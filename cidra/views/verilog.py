"""Verilog models: one module per cell, signal pins only (as the kit's models).

Functions come from the cell list (cidra.cells.CELLS[...].function, or a hand-written
`behaviour`); indexed pins S0.. and D0.. are gathered into buses S and D.  A cell
with a `clock` stores its outputs on that clock's rising edge (the SSPD muxes hold Z
between edges).

Specify blocks carry the typical-corner Liberty's numbers (ns), so that a simulator
run with specify delays (iverilog -gspecify) sees the characterised cell: each path
delay is its table entry at DELAY_POINT, each setup/hold/width at CONSTRAINT_POINT.
An arc that the Liberty does not have gets no specify line.
"""
import re

from ..cells import CELLS
from . import liberty as lv

DELAY_POINT = (1, 1)        # input slew 0.0966 ns, load 0.0234 pF (8 sg13g2_inv_1 inputs)
CONSTRAINT_POINT = (0, 0)   # fastest data and clock edges


def _entry(timing, kind, point):
    tabs = timing.find(kind)
    if not tabs:
        return None
    v = lv.table_values(tabs[0])
    i, j = point
    return v[min(i, len(v) - 1)][min(j, len(v[0]) - 1)]


def _ns(x):
    return f"{x:.4f}"


def specify(cell) -> list:
    """Specify lines of one Liberty cell group."""
    paths, checks, delays = [], [], {}
    for pin in cell.find("pin"):
        name = pin.args[0]
        for t in pin.find("timing"):
            rel, tt = t.attrs["related_pin"], t.attrs.get("timing_type", "combinational")
            if tt in ("rising_edge", "falling_edge", "combinational"):
                # one path per pin pair: the output's rise and fall delays, whichever
                # clock edge makes them (Z of a footless mux rises on CLK rising and
                # falls on CLK falling; an SSPD's Z does both on CLK rising)
                d = delays.setdefault((rel, name), [0.0, 0.0])
                for k, kind in enumerate(("cell_rise", "cell_fall")):
                    v = _entry(t, kind, DELAY_POINT)
                    d[k] = max(d[k], v) if v is not None else d[k]
            elif tt in ("setup_rising", "hold_rising"):
                worst = max(x for x in (_entry(t, "rise_constraint", CONSTRAINT_POINT),
                                        _entry(t, "fall_constraint", CONSTRAINT_POINT)) if x is not None)
                checks.append((name, tt, worst))
            elif tt == "min_pulse_width":
                for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    w = _entry(t, kind, CONSTRAINT_POINT)
                    if w is not None:
                        paths.append(f"    $width({edge} {name}, {_ns(w)});")
    paths = [f"    ({rel} => {out}) = ({_ns(r)}, {_ns(f)});" for (rel, out), (r, f) in delays.items()] + paths
    for name in dict.fromkeys(n for n, _, _ in checks):
        setup = max([v for n, tt, v in checks if n == name and tt == "setup_rising"], default=0.0)
        hold = max([v for n, tt, v in checks if n == name and tt == "hold_rising"], default=0.0)
        # $setuphold takes negative limits only with delayed nets; a negative limit
        # means "no constraint" at this point, so it is written as 0
        paths.append(f"    $setuphold(posedge CLK, {name}, {_ns(max(setup, 0))}, {_ns(max(hold, 0))});")
    return paths


def module(lay, lib_cell=None) -> str:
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
    if spec.behaviour:
        lines.append(spec.behaviour)
    else:
        for out, expr in spec.function.items():
            if spec.clock:
                lines += [f"  reg {out}_q;", f"  always @(posedge {spec.clock}) {out}_q <= {expr};",
                          f"  assign {out} = {out}_q;"]
            else:
                lines.append(f"  assign {out} = {expr};")
    lines += ["  specify", *(specify(lib_cell) if lib_cell is not None else []), "  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def write_verilog(layouts: dict, liberty_text: str | None = None) -> str:
    """All modules; specify delays from `liberty_text` (the typical corner) if given."""
    cells = {}
    if liberty_text:
        cells = {g.args[0]: g for g in lv.parse(liberty_text).find("cell")}
    head = ("`timescale 1ns/1ps\n"
            "// Specify values: typical-corner Liberty, delays at input slew index "
            f"{DELAY_POINT[0]} and load index {DELAY_POINT[1]} of the kit grid,\n"
            f"// constraints at index {CONSTRAINT_POINT}; use iverilog -gspecify to simulate with them.\n\n")
    return head + "\n".join(module(l, cells.get(n)) for n, l in layouts.items())
