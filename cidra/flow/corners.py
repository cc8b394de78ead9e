"""`make corners`: the kit's four other corners (typ 1.50 V, slow 1.35 V, fast 1.32 V and
1.65 V), characterised like typ and slow, and every corner's Liberty checked with OpenSTA.

    python -m cidra.flow.corners [--check-only] [--jobs N]

Writes lib/cidra_<corner>.lib and lib/char/*.json for the four corners (cidra.flow.charlib
--corner extra) and reports/corners.md: per corner whether OpenSTA reads the file
silently, the timing of a kit flip-flop -> cidra_sspd_mux16_x1 -> flip-flop path
against the kit Liberty of the same corner, and the muxes' key numbers."""
from __future__ import annotations

import argparse
import re
import shutil
import sys
import time
from pathlib import Path

from .. import cores
from . import charlib, sta

ROOT = Path(__file__).resolve().parents[2]
PATH_MUX = "cidra_sspd_mux16_x1"


def _slack(report: str) -> tuple:
    arr = re.search(r"(-?\d+\.\d+)\s+data arrival time", report)
    sl = re.search(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", report)
    if not (arr and sl):
        raise sta.StaError(f"no arrival/slack in OpenSTA report:\n{report}")
    return float(arr.group(1)), float(sl.group(1)), sl.group(2)


def check(lib_dir: Path) -> tuple[str, bool]:
    """(Markdown table, all clean) of the OpenSTA checks over the six corners."""
    rows = ["| corner | Liberty | OpenSTA read | max path through Z: arrival ns (slack) "
            "| setup at D0: slack ns | hold at D0: slack ns |", "|---|---|---|---|---|---|"]
    ok = True
    n = int(re.search(r"mux(\d+)", PATH_MUX).group(1))
    for c in charlib.CORNERS:
        lib = lib_dir / f"{charlib.LIB_NAMES[c]}.lib"
        if not lib.is_file():
            rows.append(f"| {c} | {lib.name} | MISSING | - | - | - |")
            ok = False
            continue
        said = sta.read_check(lib)
        out = "\n".join(sta.mux_path(charlib.kit_liberty(c), lib, PATH_MUX, n))
        warn = re.findall(r".*(?:warning|error).*", out, re.I)
        reports = out.split("Startpoint:")[1:]
        clean = not said and not warn and len(reports) == 3
        ok &= clean
        if len(reports) != 3:
            rows.append(f"| {c} | {lib.name} | {'silent' if not said else said[0]} | no paths | - | - |")
            continue
        (a1, s1, m1), (_, s2, m2), (_, s3, m3) = (_slack(r) for r in reports)
        rows.append(f"| {c} | {lib.name} | {'silent' if not said else '; '.join(said[:2])} "
                    f"| {a1:.3f} ({s1:.3f} {m1}) | {s2:.3f} {m2} | {s3:.3f} {m3} |")
    return "\n".join(rows) + "\n", ok


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check-only", action="store_true", help="no characterisation: check the files")
    ap.add_argument("--jobs", type=int, default=cores())
    ap.add_argument("--out", default=str(ROOT / "lib"))
    ap.add_argument("--report", default=str(ROOT / "reports" / "corners.md"))
    a = ap.parse_args(argv)
    out = Path(a.out)
    bench = ROOT / "build" / "corners" / "characterization.md"
    t0 = time.time()
    if not a.check_only:
        shutil.rmtree(bench.parent, ignore_errors=True)
        bench.parent.mkdir(parents=True, exist_ok=True)
        charlib.main(["--corner", "extra", "--out", str(out), "--jobs", str(a.jobs), "--report", str(bench)])
    table, ok = check(out)
    lines = ["# All six kit corners (`make corners`)", "",
             "The sign-off corners typ and slow are characterised by `make lib` and checked in CI; "
             "the other four by `make corners` (cidra.flow.charlib --corner extra), from the same "
             "Magic extractions and benches, table grids read from the kit Liberty of each corner. "
             f"Each file is read by OpenSTA (any message fails) and times kit sg13g2_dfrbp_1 -> "
             f"{PATH_MUX} -> sg13g2_dfrbp_1 at a 5 ns clock against the kit Liberty of the same corner.",
             "", table]
    runs = sorted(bench.parent.glob("characterization*.md"))
    if runs:      # this machine's runs (`make corners`, or per corner / per cell set)
        lines += ["## Characterisation runs", ""]
        for r in runs:
            lines += [r.read_text().split("\n", 2)[2].split("## The muxes")[0].strip(), ""]
    have = [c for c in charlib.CORNERS if (out / f"{charlib.LIB_NAMES[c]}.lib").is_file()]
    lines += [charlib.mux_summary(out, have)]
    if not a.check_only:
        lines.append(f"Wall time of `make corners`: {time.time() - t0:.0f} s on {cores()} cores.")
    Path(a.report).write_text("\n".join(lines) + "\n")
    print(f"[corners] wrote {a.report}: {'all corners clean' if ok else 'PROBLEMS: see the table'}",
          file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
