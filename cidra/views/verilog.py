"""Verilog models: one module per cell, signal pins only (as the kit's models).

Functions come from the cell list (cidra.cells.CELLS[...].function, or a hand-written
`behaviour`); indexed pins S0.. and D0.. are gathered into buses S and D.  A cell
with a `clock` stores its outputs on that clock's evaluating edge (the SSPD muxes hold
Z between edges).  A falling-edge SSPD mux is open one way while CLK is low: a rise of
its function sets the output to 1, a fall makes it unknown (x), as the circuit leaves
Z at 1 or lets it fall depending on when the leg stops conducting.

Specify blocks carry the typical-corner Liberty's numbers (ns), so that a simulator
run with specify delays (iverilog -gspecify) sees the characterised cell: each path
delay is its table entry at DELAY_POINT, each setup/hold/width at CONSTRAINT_POINT.
An arc that the Liberty does not have gets no specify line.  Setup and hold to the
evaluating edge go in one $setuphold on that edge; the hold past the end of the phase
(data changing after the other edge) in a $hold on the other edge.
"""
import re

from ..cells import CELLS
from ..flow import edge as ed
from . import liberty as lv

# The pulse generator's timer (ns) when no Liberty is given (a model without specify
# data still needs a pulse that ends); with the Liberty, the measured end of the pulse.
TIMER_DEFAULT = 0.3


def pulse_end(liberty_text: str, cell: str = "cidra_cpg") -> float | None:
    """When the self-timed pull-up pulse ends (ns after CLK falls; the model's TIMER, its
    pulse starting at the edge), as the cell's Liberty comment gives it from the
    characterisation (CLK slew index 1, smallest load)."""
    m = re.search(rf"/\*\s*{cell} \((?:(?!\*/).)*?PUb back high about (\d+) ps after CLK falls",
                  liberty_text, re.S)
    return int(m.group(1)) / 1e3 if m else None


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
            elif tt.startswith(("setup_", "hold_")):
                worst = max(x for x in (_entry(t, "rise_constraint", CONSTRAINT_POINT),
                                        _entry(t, "fall_constraint", CONSTRAINT_POINT)) if x is not None)
                checks.append((name, tt, worst))
            elif tt == "min_pulse_width":
                for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    w = _entry(t, kind, CONSTRAINT_POINT)
                    if w is not None:
                        paths.append(f"    $width({edge} {name}, {_ns(w)});")
    paths = [f"    ({rel} => {out}) = ({_ns(r)}, {_ns(f)});" for (rel, out), (r, f) in delays.items()] + paths
    # the evaluating edge is the one the setup is checked against
    setups = {tt for _, tt, _ in checks if tt.startswith("setup_")}
    if len(setups) > 1:
        raise ValueError(f"cell {cell.args}: setup checks on both edges {sorted(setups)}")
    ev = setups.pop()[len("setup_"):] if setups else "rising"
    back = {"rising": "falling", "falling": "rising"}[ev]
    event = {"rising": "posedge", "falling": "negedge"}
    for name in dict.fromkeys(n for n, _, _ in checks):
        def worst(tt):
            return max([v for n, t, v in checks if n == name and t == tt], default=None)
        setup, hold, late = worst(f"setup_{ev}"), worst(f"hold_{ev}"), worst(f"hold_{back}")
        # $setuphold takes negative limits only with delayed nets; a negative limit
        # means "no constraint" at this point, so it is written as 0
        if setup is not None or hold is not None:
            paths.append(f"    $setuphold({event[ev]} CLK, {name}, {_ns(max(setup or 0, 0))}, "
                         f"{_ns(max(hold or 0, 0))});")
        if late is not None and late > 0:
            paths.append(f"    $hold({event[back]} CLK, {name}, {_ns(late)});")
    return paths


def module(lay, lib_cell=None, timer: float | None = None) -> str:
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
    falling = ed.inverted(spec.eval_edge)
    if "TIMER" in spec.behaviour:       # the pulse generator's timer: the measured end
        lines.append(f"  parameter TIMER = {timer if timer is not None else TIMER_DEFAULT:.3f};")
    if spec.behaviour:
        lines.append(spec.behaviour)
    else:
        for out, expr in spec.function.items():
            if spec.clock and falling:
                c = spec.clock
                lines += [f"  reg {out}_q;", f"  wire {out}_d = {expr};",
                          f"  always @(negedge {c}) {out}_q <= {out}_d;",
                          f"  // open one way while {c} is low: a rise sets 1, a fall leaves it unknown",
                          f"  always @({out}_d) if ({c} === 1'b0) {out}_q <= ({out}_d === 1'b1) ? 1'b1 : 1'bx;",
                          f"  assign {out} = {out}_q;"]
            elif spec.clock:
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
    timer = pulse_end(liberty_text) if liberty_text else None    # None: TIMER_DEFAULT
    return head + "\n".join(module(l, cells.get(n), timer) for n, l in layouts.items())
