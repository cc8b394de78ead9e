"""What CIDRA needs on the machine, checked before anything runs (`make`, `make test`
and .ci/run call it first).  Standard library only, so it runs before the venv exists.

    python3 cidra/prereq.py      # exit 0, or 1 with one line per missing thing

Needs: PDK_ROOT (the folder holding ihp-sg13g2), PYTHON_EXE (the kit tools' Python,
with the klayout and docopt modules), FLOW_HOME (OpenROAD-flow-scripts' flow/ folder,
with the ihp-sg13g2 platform), and on PATH: magic, ngspice, iverilog, vvp, sta, yosys,
openroad, make."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
TOOLS = ("magic", "ngspice", "iverilog", "vvp", "sta", "yosys", "openroad", "make")


def problems(env=os.environ) -> list:
    out = []
    root = env.get("PDK_ROOT")
    if not root:
        out.append(f"PDK_ROOT is not set (it must point at the folder holding {KIT})")
    elif not (Path(root) / KIT).is_dir():
        there = sorted(p.name for p in Path(root).iterdir()) if Path(root).is_dir() else []
        out.append(f"PDK_ROOT={root} holds no {KIT} kit (it holds: {', '.join(there) or 'nothing'})")
    exe = env.get("PYTHON_EXE")
    if not exe:
        out.append("PYTHON_EXE is not set (the kit tools' Python, with the klayout and docopt modules)")
    else:
        try:
            p = subprocess.run([exe, "-c", "import klayout.db, docopt"], capture_output=True, text=True,
                               timeout=60)
            if p.returncode:
                out.append(f"PYTHON_EXE={exe} cannot import klayout and docopt: {p.stderr.strip()[-200:]}")
        except OSError as e:
            out.append(f"PYTHON_EXE={exe} does not run: {e}")
    flow = env.get("FLOW_HOME")
    if not flow:
        out.append("FLOW_HOME is not set (OpenROAD-flow-scripts' flow/ folder)")
    elif not (Path(flow) / "Makefile").is_file() or not (Path(flow) / "platforms" / KIT).is_dir():
        out.append(f"FLOW_HOME={flow} has no Makefile and platforms/{KIT}")
    path = env.get("PATH", "")
    out += [f"{t} not found on PATH" for t in TOOLS if not shutil.which(t, path=path)]
    return out


def main() -> int:
    bad = problems()
    for line in bad:
        print(f"cidra prerequisites: {line}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
