"""OpenSTA on the CIDRA Liberty: a strict read, and a register -> mux -> register path.

Both parse OpenSTA's output strictly: any line that is not its start-up banner is
returned, so a caller can require silence (no warning at all)."""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

BANNER = [r"OpenSTA \S+ .*Copyright.*", r"License GPLv3.*", r"This is free software.*",
          r"under certain conditions.*", r"This program comes with ABSOLUTELY NO WARRANTY.*", r""]


class StaError(RuntimeError):
    pass


def run(script: str, workdir: Path | None = None) -> list:
    """Run OpenSTA on a Tcl script; its output lines after the banner."""
    with tempfile.TemporaryDirectory() as tmp:
        d = Path(workdir or tmp)
        (d / "s.tcl").write_text(script)
        p = subprocess.run(["sta", "-no_init", "-exit", str(d / "s.tcl")], capture_output=True,
                           text=True, timeout=300, cwd=d)
    if p.returncode != 0:
        raise StaError(f"OpenSTA exit {p.returncode}:\n{p.stdout}{p.stderr}")
    lines = (p.stdout + p.stderr).splitlines()
    k = 0
    while k < len(lines) and any(re.fullmatch(b, lines[k].strip()) for b in BANNER):
        k += 1
    return lines[k:]


def read_check(lib: Path) -> list:
    """What OpenSTA says when it reads `lib` (an empty list: read silently)."""
    out = run(f"read_liberty {Path(lib).resolve()}\nputs CIDRA_READ_OK\n")
    return [l for l in out if l != "CIDRA_READ_OK"] + ([] if "CIDRA_READ_OK" in out else ["no read"])


def mux_path(kit_lib: Path, lib: Path, mux: str, n: int, workdir: Path | None = None) -> list:
    """Three reports of kit sg13g2_dfrbp_1 -> `mux` (n inputs) -> sg13g2_dfrbp_1 at a 5 ns
    clock: max through the mux's Z, setup and hold at its D0.  Returns OpenSTA's lines."""
    regs = [f"  sg13g2_dfrbp_1 r{p}{k} (.CLK(clk), .RESET_B(rst_n), .D(in{p}[{k}]), "
            f".Q({p.lower()}{k}), .Q_N());" for k in range(n) for p in ("S", "D")]
    ports = ", ".join(f".S{k}(s{k}), .D{k}(d{k})" for k in range(n))
    wires = ", ".join(f"s{k}, d{k}" for k in range(n))
    nl = "\n"
    kit_lib, lib = Path(kit_lib).resolve(), Path(lib).resolve()
    v = (f"module top (clk, rst_n, inS, inD, q);\n  input clk, rst_n;\n  input [{n - 1}:0] inS, inD;\n"
         f"  output q;\n  wire {wires}, z;\n{nl.join(regs)}\n  {mux} u_mux (.CLK(clk), {ports}, .Z(z));\n"
         "  sg13g2_dfrbp_1 r_out (.CLK(clk), .RESET_B(rst_n), .D(z), .Q(q), .Q_N());\nendmodule\n")
    with tempfile.TemporaryDirectory() as tmp:
        d = Path(workdir or tmp)
        (d / "top.v").write_text(v)
        return run(f"""read_liberty {kit_lib}
read_liberty {lib}
read_verilog {d / 'top.v'}
link_design top
create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {{rst_n inS* inD*}}]
set_output_delay 0 -clock clk [get_ports q]
set_load 0.01 [get_nets z]
report_checks -path_delay max -through [get_pins u_mux/Z] -digits 4
report_checks -path_delay max -to [get_pins u_mux/D0] -digits 4
report_checks -path_delay min -to [get_pins u_mux/D0] -digits 4
""", d)
