"""Timing and cell counts of a routed rf16x8 run, read from OpenROAD's own outputs.

    block_metrics(run_dir) -> {setup_ws, hold_ws, dlygate_count, tap_count, ...}

run_dir is an ORFS WORK_HOME (build/block, build/block_kit).  The slacks are ORFS's
finish-stage metrics (logs/.../6_report.json: finish__timing__setup__ws and
finish__timing__hold__ws, OpenROAD's report_worst_slack_metric), checked against the
finish report (reports/.../6_finish.rpt: the slack lines of `report_checks -path_delay
max` / `min` and `report_worst_slack`, printed to 2 decimals) and against the violation
counts; a disagreement raises MetricsError.  The cell counts are the instances of each
master in results/.../6_final.def.  slack_problems() is the gate (tests/test_block.py):
a slack equal to the limit passes.

From the repository root:
    PYTHONPATH=. .venv/bin/python block/metrics.py [RUN_DIR]
"""
import json
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUB = Path("ihp-sg13g2") / "rf16x8" / "base"

KEYS = {
    "setup_ws": "finish__timing__setup__ws",
    "hold_ws": "finish__timing__hold__ws",
    "setup_violations": "finish__timing__drv__setup_violation_count",
    "hold_violations": "finish__timing__drv__hold_violation_count",
    "max_slew": "finish__timing__drv__max_slew",
    "max_cap": "finish__timing__drv__max_cap",
    "max_fanout": "finish__timing__drv__max_fanout",
}
RPT_DIGITS = 2           # report_checks / report_worst_slack in 6_finish.rpt


class MetricsError(RuntimeError):
    pass


def _section(rpt: str, title: str) -> str:
    """The text of one `finish <title>` section of 6_finish.rpt (up to the next ==== rule)."""
    m = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", rpt, re.M | re.S)
    if not m:
        raise MetricsError(f"6_finish.rpt has no section 'finish {title}'")
    return m.group(1)


def _path_slacks(section: str) -> list:
    return [float(x) for x in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", section, re.M)]


def parse_finish(report_json: str, finish_rpt: str) -> dict:
    """{setup_ws, hold_ws (ns), setup_violations, hold_violations, max_slew, max_cap,
    max_fanout} from the texts of 6_report.json and 6_finish.rpt; MetricsError when a
    value is missing or the two files disagree."""
    try:
        j = json.loads(report_json)
    except ValueError as e:
        raise MetricsError(f"6_report.json does not parse: {e}") from None
    missing = [k for k in KEYS.values() if k not in j]
    if missing:
        raise MetricsError(f"6_report.json lacks {', '.join(missing)}")
    m = {name: j[k] for name, k in KEYS.items()}
    for name in ("setup_ws", "hold_ws"):
        if not isinstance(m[name], (int, float)) or isinstance(m[name], bool):
            raise MetricsError(f"6_report.json: {KEYS[name]} = {m[name]!r} is not a number")
        m[name] = float(m[name])
    for name in ("setup_violations", "hold_violations", "max_slew", "max_cap", "max_fanout"):
        if not isinstance(m[name], int) or isinstance(m[name], bool) or m[name] < 0:
            raise MetricsError(f"6_report.json: {KEYS[name]} = {m[name]!r} is not a count")
    # the report, as OpenROAD printed it
    tol = 0.5 * 10 ** -RPT_DIGITS + 1e-9
    ws = re.search(r"^worst slack max (-?\d+\.\d+)", _section(finish_rpt, "report_worst_slack"), re.M)
    if not ws:
        raise MetricsError("6_finish.rpt: no 'worst slack max' line")
    for name, title in (("setup_ws", "report_checks -path_delay max"),
                        ("hold_ws", "report_checks -path_delay min")):
        slacks = _path_slacks(_section(finish_rpt, title))
        if not slacks:
            raise MetricsError(f"6_finish.rpt: no path slack under '{title}'")
        if abs(min(slacks) - m[name]) > tol:
            raise MetricsError(f"{KEYS[name]} = {m[name]} but '{title}' in 6_finish.rpt "
                               f"gives {min(slacks)}")
        m[f"rpt_{name}"] = min(slacks)
    if abs(float(ws.group(1)) - m["setup_ws"]) > tol:
        raise MetricsError(f"{KEYS['setup_ws']} = {m['setup_ws']} but 6_finish.rpt says "
                           f"'worst slack max {ws.group(1)}'")
    for name, label in (("setup_violations", "setup violation count"),
                        ("hold_violations", "hold violation count")):
        c = re.search(rf"^{label} (\d+)", finish_rpt, re.M)
        if not c or int(c.group(1)) != m[name]:
            raise MetricsError(f"{KEYS[name]} = {m[name]} but 6_finish.rpt says "
                               f"'{c.group(0) if c else 'nothing'}'")
    for kind in ("setup", "hold"):
        if (m[f"{kind}_ws"] < 0) != (m[f"{kind}_violations"] > 0):
            raise MetricsError(f"{kind}: worst slack {m[f'{kind}_ws']} with "
                               f"{m[f'{kind}_violations']} violations")
    return m


def slack_problems(m: dict, setup_min: float = 0.0, hold_min: float = 0.0) -> list:
    """The gate: [] when the worst setup and hold slack are at least the limits (ns)."""
    out = []
    if m["setup_ws"] < setup_min:
        out.append(f"worst setup slack {m['setup_ws']:.4f} ns < {setup_min:.3f} ns")
    if m["hold_ws"] < hold_min:
        out.append(f"worst hold slack {m['hold_ws']:.4f} ns < {hold_min:.3f} ns")
    return out


def def_masters(def_text: str) -> Counter:
    """Instances per master in a DEF's COMPONENTS."""
    m = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", def_text, re.M | re.S)
    if not m:
        raise MetricsError("DEF has no COMPONENTS")
    comps = re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(2), re.M)
    if len(comps) != int(m.group(1)):
        raise MetricsError(f"DEF COMPONENTS {m.group(1)} but {len(comps)} read")
    return Counter(comps)


def spef_total_cap(spef: Path) -> float:
    """Sum of the *D_NET total capacitances of a SPEF, in pF."""
    text = Path(spef).read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", text, re.M)
    if not unit:
        raise MetricsError(f"{spef}: no *C_UNIT")
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3, "NF": 1e3}[unit.group(2).upper()]
    caps = re.findall(r"^\*D_NET\s+\S+\s+([\d.eE+-]+)", text, re.M)
    if not caps:
        raise MetricsError(f"{spef}: no *D_NET")
    return scale * sum(float(c) for c in caps)


def block_metrics(run_dir: Path = ROOT / "build" / "block") -> dict:
    """The routed block's gate values and cell counts (see the module docstring)."""
    run_dir = Path(run_dir)
    paths = (run_dir / "logs" / SUB / "6_report.json", run_dir / "reports" / SUB / "6_finish.rpt",
             run_dir / "results" / SUB / "6_final.def")
    for p in paths:
        if not p.is_file():
            raise MetricsError(f"{p} not found: run the block flow first")
    m = parse_finish(paths[0].read_text(), paths[1].read_text())
    masters = def_masters(paths[2].read_text())
    m["dlygate_count"] = sum(n for c, n in masters.items() if c.startswith("sg13g2_dlygate"))
    m["tap_count"] = masters.get("cidra_tap", 0)
    return m


if __name__ == "__main__":
    d = block_metrics(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "block")
    for k, v in d.items():
        print(f"{k:18s} {v}")
