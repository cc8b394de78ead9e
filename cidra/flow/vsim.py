"""The cells' Verilog models in Icarus on the same cycles as the ngspice benches.

The testbench follows the timing contract of cidra.flow.dynsim (inputs change
while CLK is low, Z sampled just before CLK falls) and prints Z once per cycle.  As
there, that clock is the bench's: a falling-edge cell gets it inverted on its CLK pin.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from . import edge as ed
from .dynsim import PULSE_SAMPLE

ROOT = Path(__file__).resolve().parents[2]


class VerilogError(RuntimeError):
    pass


def _icarus(tb: str, model: Path) -> list:
    """Compile a testbench with the models and run it: its output lines, stripped."""
    with tempfile.TemporaryDirectory() as tmp:
        (Path(tmp) / "tb.v").write_text(tb)
        c = subprocess.run(["iverilog", "-o", "sim", str(model), "tb.v"], cwd=tmp,
                           capture_output=True, text=True)
        if c.returncode:
            raise VerilogError(f"iverilog failed:\n{c.stderr}")
        r = subprocess.run(["vvp", "-n", "sim"], cwd=tmp, capture_output=True, text=True)
    return [ln.strip() for ln in r.stdout.splitlines()]


def _levels(cell: str, edge: str | None) -> tuple:
    """The CLK pin's levels (evaluate, other phase) for the bench clock's high and low."""
    e = ed.eval_edge(cell, edge)
    return ed.pin_level(e, 1), ed.pin_level(e, 0)


def verilog_samples(cell: str, n: int, cycles: list, model: Path = ROOT / "lib" / "cidra.v",
                    edge: str | None = None) -> list:
    """Z at the end of each evaluate, from the Verilog model of `cell`."""
    conns = ", ".join([".CLK(clk)", ".Z(z)"] + [f".S{i}(s[{i}])" for i in range(n)]
                      + [f".D{i}(d[{i}])" for i in range(n)])
    on, off = _levels(cell, edge)
    steps = []
    for sel, data in cycles:
        steps.append(f"    #2 d = {n}'d{data}; s = {n}'d0; #1 s = {n}'d{1 << sel};"
                     f" #2 clk = {on}; #4 $display(\"%b\", z); #1 clk = {off};")
    tb = (f"`timescale 1ns/1ps\nmodule tb;\n  reg clk = {off}; reg [{n - 1}:0] s = 0, d = 0; wire z;\n"
          f"  {cell} dut ({conns});\n  initial begin\n" + "\n".join(steps) +
          "\n    $finish;\n  end\nendmodule\n")
    lines = _icarus(tb, model)
    values = [ln for ln in lines if ln in ("0", "1", "x", "z")]
    if len(values) != len(cycles):
        raise VerilogError(f"{cell}: {len(values)} samples for {len(cycles)} cycles:\n{lines[-20:]}")
    return [int(v) if v in "01" else v for v in values]


def cpg_verilog_samples(dyn1: list, model: Path = ROOT / "lib" / "cidra.v", edge: str | None = None) -> list:
    """The Verilog model of cidra_cpg on the cycles of cidra.flow.dynsim.cpg_samples:
    (CLKd, CLKi, PUb) PULSE_SAMPLE after the evaluating edge and at the end of each phase."""
    on, off = _levels("cidra_cpg", edge)
    show = "$display(\"%b%b%b\", clkd, clki, pub);"
    p = PULSE_SAMPLE * 1e9
    steps = [f"    #1 dyn1 = {v}; #3 clk = {on}; #{p:g} {show} #{4 - p:g} {show} "
             f"#4 clk = {off}; #4 {show}" for v in dyn1]
    tb = (f"`timescale 1ns/1ps\nmodule tb;\n  reg clk = {off}, dyn1 = 0; wire clkd, clki, pub;\n"
          "  cidra_cpg dut (.CLK(clk), .DYN1(dyn1), .CLKd(clkd), .CLKi(clki), .PUb(pub));\n"
          "  initial begin\n" + "\n".join(steps) + "\n    $finish;\n  end\nendmodule\n")
    rows = [r for r in _icarus(tb, model) if re.fullmatch(r"[01xz]{3}", r)]
    if len(rows) != 3 * len(dyn1) or any(set(r) - set("01") for r in rows):
        raise VerilogError(f"cidra_cpg: unexpected model output {rows}")
    return [tuple(int(c) for c in r) for r in rows]


def verilog_constants(cell: str, outputs: list, model: Path = ROOT / "lib" / "cidra.v") -> dict:
    """Output values of a cell with no inputs (tie, spare) in its Verilog model."""
    conns = ", ".join(f".{o}(o{k})" for k, o in enumerate(outputs))
    shows = " ".join(f'$display("{o}=%b", o{k});' for k, o in enumerate(outputs))
    tb = (f"`timescale 1ns/1ps\nmodule tb;\n  wire {', '.join(f'o{k}' for k in range(len(outputs)))};\n"
          f"  {cell} dut ({conns});\n  initial begin #1 {shows} $finish; end\nendmodule\n")
    got = dict(r.split("=") for r in _icarus(tb, model) if "=" in r)
    return {o: int(v) if v in "01" else v for o, v in got.items()}
