"""The CIDRA cell list: one entry per cell, with what the views need to know.

kind:
  logic   tapless cell with devices: checked between two cidra_tap
  tap     carries its own ties: checked alone
"""
from dataclasses import dataclass
from typing import Callable

from . import antenna, cpg, decap, domino, spare, sspd, tap, tie


@dataclass(frozen=True)
class CellSpec:
    name: str
    build: Callable
    lef_class: str           # CLASS line of the LEF macro
    kind: str                # logic | tap
    function: dict           # output pin -> Verilog expression of the inputs ({} = no logic);
                             # S and D name the buses {S<n-1>..S0}, {D<n-1>..D0}
    description: str
    clock: str = ""          # outputs are stored on this clock's evaluating edge (SSPD)
    behaviour: str = ""      # Verilog body used instead of `function` (state beyond a flop)
    eval_edge: str = "rise"  # the CLK edge the cell evaluates on: rise | fall (CLK low evaluates)


def _specs():
    yield CellSpec("cidra_tap", tap.tap, "CORE WELLTAP", "tap", {},
                   "Well tap: NWell and substrate ties, one per tap pitch of tapless cells")
    for n in (2, 4):
        yield CellSpec(f"cidra_tapfill_{n}", lambda n=n: tap.tapfill(n), "CORE SPACER", "tap", {},
                       f"Tap-filler, {n} site(s): rail strips that tie NWell and substrate")
    for n in (4, 8, 16):
        yield CellSpec(f"cidra_decap_{n}", lambda n=n: decap.decap(n), "CORE SPACER", "logic", {},
                       f"MOS decoupling capacitor, {n} sites")
    yield CellSpec("cidra_tiehilo", tie.tiehilo, "CORE", "logic", {"HI": "1'b1", "LO": "1'b0"},
                   "Tie-high (HI) and tie-low (LO) outputs, no gate on a rail")
    yield CellSpec("cidra_antenna", antenna.antenna, "CORE ANTENNACELL", "logic", {},
                   "Antenna diode (dantenna, N+ to substrate) on input A")
    yield CellSpec("cidra_spare", spare.spare, "CORE", "logic",
                   {"Y_INV": "1'b1", "Y_NAND": "1'b0", "Y_NOR": "1'b1"},
                   "Spare gates for metal-only ECO: INV, NAND2, NOR2 with tied inputs")
    for n in (8, 16, 32):
        yield CellSpec(f"cidra_dmux{n}", lambda n=n: domino.dmux(n), "CORE", "logic",
                       {"Z": "CLK & |(S & D)"},
                       f"Footless domino {n}:1 read mux (reference); Z = 0 while CLK is low")
    yield CellSpec("cidra_cpg", cpg.cpg, "CORE", "logic",
                   {"CLKd": "~CLK", "CLKi": "~CLK & ~L", "PUb": "~(CLKi & (TMR | DYN1))"},
                   "Conditional pulse generator of the SSPD muxes: PUb pulses after CLK falls "
                   "only if DYN1 was low",
                   # L: the transmission-gate latch, transparent while CLK is high; TMR: the
                   # pulse timer, falling TIMER ns (cidra.views.verilog fills it) after CLKi rises
                   behaviour="  wire L, TMR;\n  assign L = CLK ? DYN1 : L;\n  assign CLKd = ~CLK;\n"
                             "  assign CLKi = ~CLK & ~L;\n  assign #(0, TIMER) TMR = ~CLKi;\n"
                             "  assign PUb = ~(CLKi & (TMR | DYN1));",
                   eval_edge="fall")
    for n in (8, 16, 32):
        for d in (1, 2):
            yield CellSpec(f"cidra_sspd_mux{n}_x{d}", lambda n=n, d=d: sspd.sspd_mux(n, d),
                           "CORE", "logic", {"Z": "|(S & D)"},
                           f"SSPD {n}:1 read mux, drive x{d}; Z held between clock edges"
                           + ("; split bitline: two 16-leg halves merged at DYN1" if n == 32 else ""),
                           clock="CLK", eval_edge="fall" if n == 16 else "rise")


CELLS = {s.name: s for s in _specs()}

