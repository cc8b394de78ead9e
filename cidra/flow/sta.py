"""OpenSTA on the CIDRA Liberty: a strict read, and register -> mux -> register paths.

Both parse OpenSTA's output strictly: any line that is not its start-up banner is
returned, so a caller can require silence (no warning at all)."""
from __future__ import annotations

import re
import subprocess
import tempfile
from dataclasses import dataclass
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


FLOP = "sg13g2_dfrbpq_1"        # the block's storage flop (issue 18's hold reference)
CHECKS = ("through", "setup", "hold", "hold_out")


@dataclass
class Check:
    """One OpenSTA path report: slack and arrival (ns), OpenSTA's verdict word and the
    endpoint pin.  `met` is the gate: slack >= 0, and OpenSTA must say the same."""
    slack: float
    arrival: float
    word: str
    endpoint: str

    @property
    def met(self) -> bool:
        if (self.slack >= 0) != (self.word == "MET"):
            raise StaError(f"OpenSTA says {self.word} at slack {self.slack}")
        return self.slack >= 0


def parse_check(report: str) -> Check:
    """The slack, arrival and endpoint of one `report_checks` path."""
    arr = re.search(r"(-?\d+\.\d+)\s+data arrival time", report)
    sl = re.search(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", report)
    end = re.search(r"[v^] (\S+) \([^)]*\)\s*\n\s*-?\d+\.\d+\s+data arrival time", report)
    if not (arr and sl and end):
        raise StaError(f"no arrival/slack/endpoint in OpenSTA report:\n{report}")
    return Check(float(sl.group(1)), float(arr.group(1)), sl.group(2), end.group(1))


def mux_timing(kit_lib: Path, lib: Path, mux: str, n: int, period: float = 5.0,
               hold_uncertainty: float = 0.0, workdir: Path | None = None) -> dict:
    """Kit flip-flops (FLOP) on every S and D pin of `mux` (n inputs) and on its Z, one
    clock of `period` ns: {"through": the max path through Z into the output flop,
    "setup" / "hold": the worst setup / hold check over the mux's S and D pins,
    "hold_out": the min path through Z into the output flop} as Checks.  Any OpenSTA
    warning or error stops with StaError.  For a mux that evaluates on CLK falling the
    setup is to CLK falling (half a cycle after the flops launch), Z is launched by CLK
    falling, and the worst hold is its hold_rising check against the launching edge."""
    regs = [f"  {FLOP} r{p}{k} (.CLK(clk), .RESET_B(rst_n), .D(in{p}[{k}]), .Q({p.lower()}{k}));"
            for k in range(n) for p in ("S", "D")]
    ports = ", ".join(f".S{k}(s{k}), .D{k}(d{k})" for k in range(n))
    wires = ", ".join(f"s{k}, d{k}" for k in range(n))
    nl = "\n"
    kit_lib, lib = Path(kit_lib).resolve(), Path(lib).resolve()
    v = (f"module top (clk, rst_n, inS, inD, q);\n  input clk, rst_n;\n  input [{n - 1}:0] inS, inD;\n"
         f"  output q;\n  wire {wires}, z;\n{nl.join(regs)}\n  {mux} u_mux (.CLK(clk), {ports}, .Z(z));\n"
         f"  {FLOP} r_out (.CLK(clk), .RESET_B(rst_n), .D(z), .Q(q));\nendmodule\n")
    pins = "[get_pins {u_mux/S* u_mux/D*}]"
    with tempfile.TemporaryDirectory() as tmp:
        d = Path(workdir or tmp)
        (d / "top.v").write_text(v)
        out = run(f"""read_liberty {kit_lib}
read_liberty {lib}
read_verilog {d / 'top.v'}
link_design top
create_clock -name clk -period {period} [get_ports clk]
set_clock_uncertainty -hold {hold_uncertainty} [get_clocks clk]
set_input_delay 0 -clock clk [get_ports {{rst_n inS* inD*}}]
set_output_delay 0 -clock clk [get_ports q]
set_load 0.01 [get_nets z]
report_checks -path_delay max -through [get_pins u_mux/Z] -digits 4
report_checks -path_delay max -to {pins} -digits 4
report_checks -path_delay min -to {pins} -digits 4
report_checks -path_delay min -through [get_pins u_mux/Z] -digits 4
""", d)
    text = "\n".join(out)
    bad = [l for l in out if re.search(r"warning|error", l, re.I)]
    reports = text.split("Startpoint:")[1:]
    if bad or len(reports) != len(CHECKS):
        raise StaError(f"OpenSTA on {mux}:\n{text}")
    return {k: parse_check(r) for k, r in zip(CHECKS, reports)}
