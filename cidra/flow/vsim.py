"""The cells' Verilog models in Icarus on the same cycles as the ngspice benches.

The testbench follows the timing contract of cidra.flow.dynsim (inputs change
while CLK is low, Z sampled just before CLK falls) and prints Z once per cycle.
"""
from __future__ import annotations

import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class VerilogError(RuntimeError):
    pass


def verilog_samples(cell: str, n: int, cycles: list, model: Path = ROOT / "lib" / "cidra.v") -> list:
    """Z at the end of each evaluate, from the Verilog model of `cell`."""
    conns = ", ".join([".CLK(clk)", ".Z(z)"] + [f".S{i}(s[{i}])" for i in range(n)]
                      + [f".D{i}(d[{i}])" for i in range(n)])
    steps = []
    for sel, data in cycles:
        steps.append(f"    #2 d = {n}'d{data}; s = {n}'d0; #1 s = {n}'d{1 << sel};"
                     f" #2 clk = 1; #4 $display(\"%b\", z); #1 clk = 0;")
    tb = (f"`timescale 1ns/1ps\nmodule tb;\n  reg clk = 0; reg [{n - 1}:0] s = 0, d = 0; wire z;\n"
          f"  {cell} dut ({conns});\n  initial begin\n" + "\n".join(steps) +
          "\n    $finish;\n  end\nendmodule\n")
    with tempfile.TemporaryDirectory() as tmp:
        (Path(tmp) / "tb.v").write_text(tb)
        c = subprocess.run(["iverilog", "-o", "sim", str(model), "tb.v"], cwd=tmp,
                           capture_output=True, text=True)
        if c.returncode:
            raise VerilogError(f"iverilog failed:\n{c.stderr}")
        r = subprocess.run(["vvp", "-n", "sim"], cwd=tmp, capture_output=True, text=True)
    values = [ln.strip() for ln in r.stdout.splitlines() if ln.strip() in ("0", "1", "x", "z")]
    if len(values) != len(cycles):
        raise VerilogError(f"{cell}: {len(values)} samples for {len(cycles)} cycles:\n{r.stdout[-500:]}")
    return [int(v) if v in "01" else v for v in values]
