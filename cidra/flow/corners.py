"""`make corners`: the kit's four other corners (typ 1.50 V, slow 1.35 V, fast 1.32 V and
1.65 V), characterised like typ and slow, and every corner's Liberty checked with OpenSTA.

    python -m cidra.flow.corners [--check-only] [--jobs N]

Writes lib/cidra_<corner>.lib and lib/char/*.json for the four corners (cidra.flow.charlib
--corner extra) and reports/corners.md: per corner whether OpenSTA reads the file
silently, the timing of kit flip-flops -> cidra_sspd_mux16_x1 -> flip-flop against the
kit Liberty of the same corner, and the muxes' key numbers.  --check-only rewrites only
the OpenSTA table of an existing report."""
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


def check(lib_dir: Path) -> tuple[str, bool]:
    """(Markdown table, every file read silently) of the OpenSTA checks over the six
    corners: the path kit flip-flops -> PATH_MUX -> flip-flop (sta.mux_timing).  Slacks
    are reported, not judged here: the hold that is not met is in reports/not_met.md."""
    rows = ["| corner | Liberty | OpenSTA read | max path through Z: arrival ns (slack) "
            "| worst setup at S/D: slack ns | worst hold at S/D: slack ns |", "|---|---|---|---|---|---|"]
    ok = True
    n = int(re.search(r"mux(\d+)", PATH_MUX).group(1))
    for c in charlib.CORNERS:
        lib = lib_dir / f"{charlib.LIB_NAMES[c]}.lib"
        if not lib.is_file():
            rows.append(f"| {c} | {lib.name} | MISSING | - | - | - |")
            ok = False
            continue
        said = sta.read_check(lib)
        ok &= not said
        t = sta.mux_timing(charlib.kit_liberty(c), lib, PATH_MUX, n)
        th, su, ho = t["through"], t["setup"], t["hold"]
        rows.append(f"| {c} | {lib.name} | {'silent' if not said else '; '.join(said[:2])} "
                    f"| {th.arrival:.3f} ({th.slack:.3f} {th.word}) | {su.slack:.3f} {su.word} ({su.endpoint}) "
                    f"| {ho.slack:.3f} {ho.word} ({ho.endpoint}) |")
    return "\n".join(rows) + "\n", ok


def report_table(text: str) -> str:
    """The OpenSTA table of a corners report (its first Markdown table)."""
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("| corner | Liberty"))
    end = next((i for i in range(k, len(lines)) if not lines[i].startswith("|")), len(lines))
    return "\n".join(lines[k:end]) + "\n"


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
    report = Path(a.report)
    if a.check_only and report.is_file():      # only the OpenSTA table changes
        text = report.read_text()
        report.write_text(text.replace(report_table(text), table))
        print(f"[corners] table of {a.report} rewritten: {'all files read silently' if ok else 'PROBLEMS'}",
              file=sys.stderr)
        return 0 if ok else 1
    lines = ["# All six kit corners (`make corners`)", "",
             "The sign-off corners typ and slow are characterised by `make lib` and checked in CI; "
             "the other four by `make corners` (cidra.flow.charlib --corner extra), from the same "
             "Magic extractions and benches, table grids read from the kit Liberty of each corner. "
             f"Each file is read by OpenSTA (any message fails) and times kit {sta.FLOP} flip-flops on every "
             f"S and D pin of {PATH_MUX} and on its Z at a 5 ns clock against the kit Liberty of the "
             "same corner (`cidra.flow.sta.mux_timing`); the hold that is not met is listed in "
             "reports/not_met.md.",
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
