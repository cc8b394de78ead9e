"""The one list of figures the project states but does not yet meet: reports/not_met.md.

Every stated target (../shared/MISSION.md and the open issues) that can be judged from
committed results has a row in TARGETS: the target, where its figure comes from, the
issue whose work will meet it, and a function that measures it again from the committed
files (lib/, reports/) or cheap runs (OpenSTA).  The report lists the unmet ones, with
the measured value, and then the ones checked and met.

    python -m cidra.checks.not_met            # print the list (CI does, at the end)
    python -m cidra.checks.not_met --write    # rewrite reports/not_met.md
    python -m cidra.checks.not_met --release  # exit 1 while the list holds a row

tests/test_not_met.py recomputes the report and fails when it differs from the committed
one (a target unmet but not listed, or listed but met)."""
from __future__ import annotations

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "not_met.md"
SIGNOFF = ("typ", "slow")


class NotMetError(RuntimeError):
    pass


@dataclass
class Target:
    key: str
    target: str
    where: str
    issue: str
    measure: Callable[[], tuple]       # -> (met, measured value as text)


def _pct(x: float) -> str:
    return f"{100 * x:+.1f} %"


# ------------------------------------------------------------------ measurements


def sizing_equal_delay(table: dict | None = None) -> tuple:
    """Step two of the loop: every SSPD's |fall - rise| / rise within the loop's tol_delay."""
    t = table or json.loads((ROOT / "lib" / "sizing.json").read_text())
    tol = t["loop"]["tol_delay"]
    d = {c: (m["fall_ns"] - m["rise_ns"]) / m["rise_ns"] for c, m in t["measured"].items() if "sspd" in c}
    bad = {c: v for c, v in d.items() if abs(v) > tol}
    if not bad:
        return True, f"all {len(d)} SSPD cells within {100 * tol:g} %"
    lo, hi = min(bad, key=bad.get), max(bad, key=bad.get)
    return False, (f"fall - rise {_pct(bad[lo])} ({lo}) to {_pct(bad[hi])} ({hi}) in {len(bad)} of {len(d)} "
                   f"SSPD cells, against {100 * tol:g} %")


def _liberty(corner: str):
    from ..flow import charlib
    from ..views import liberty as lv
    return lv.parse((ROOT / "lib" / f"{charlib.LIB_NAMES[corner]}.lib").read_text())


def clk_to_z(text: str | None = None) -> tuple:
    """SSPD CLK->Z rise and fall at typ, CLK slew index 1, load index 1 (0.0966 ns,
    0.0234 pF = 2 FO4): <= 300 ps at 8 and 16 inputs, <= 380 ps at 32."""
    from ..views import liberty as lv
    lib = lv.parse(text) if text is not None else _liberty("typ")
    worst, bad, n = {}, [], 0
    for c in lib.find("cell"):
        name = c.args[0]
        if "sspd" not in name:
            continue
        limit = 0.380 if "mux32" in name else 0.300
        # the one CLK->Z arc, on the cell's evaluating edge (rising, or falling for a cell
        # that evaluates while CLK is low)
        t = [t for t in c.one("pin", "Z").find("timing")
             if t.attrs.get("timing_type") in ("rising_edge", "falling_edge")][0]
        for kind in ("cell_rise", "cell_fall"):
            tab = t.find(kind)[0]
            i1, i2 = lv.floats(tab.attrs["index_1"]), lv.floats(tab.attrs["index_2"])
            if (round(i1[1], 4), round(i2[1], 4)) != (0.0966, 0.0234):
                raise NotMetError(f"{name} {kind}: index 1 is ({i1[1]}, {i2[1]}), not (0.0966, 0.0234)")
            v = lv.table_values(tab)[1][1]
            n += 1
            worst[(name, kind)] = v
            if v > limit:
                bad.append((name, kind, v, limit))
    if not n:
        raise NotMetError("no SSPD cell in the typ Liberty")
    if not bad:
        return True, f"all {n} arcs within their limits"
    b = max(bad, key=lambda r: r[2] - r[3])
    fast = min(bad, key=lambda r: r[2] - r[3])
    return False, (f"{len(bad)} of {n} arcs over: {1000 * fast[2]:.0f} ps ({fast[0]} {fast[1]}) to "
                   f"{1000 * b[2]:.0f} ps ({b[0]} {b[1]}, limit {1000 * b[3]:.0f})")


def hold_slacks(cells: list, corners: list) -> dict:
    """{(cell, corner): sta.Check} of the worst S/D hold from same-edge kit flip-flops."""
    from ..flow import charlib, sta

    def one(cc):
        cell, corner = cc
        n = int(re.search(r"mux(\d+)", cell).group(1))
        lib = ROOT / "lib" / f"{charlib.LIB_NAMES[corner]}.lib"
        return sta.mux_timing(charlib.kit_liberty(corner), lib, cell, n)["hold"]
    pairs = [(c, k) for c in cells for k in corners]
    with ThreadPoolExecutor(4) as ex:
        return dict(zip(pairs, ex.map(one, pairs)))


def _hold(family: str, margin: dict) -> tuple:
    from ..cells import CELLS
    from ..flow import charlib
    cells = [c for c in CELLS if ("sspd" in c) == (family == "sspd") and "mux" in c]
    slacks = hold_slacks(cells, list(charlib.CORNERS))
    bad = {k: v.slack for k, v in slacks.items() if v.slack < margin.get(k[1], 0.0) or not v.met}
    if not bad:
        return True, f"{len(slacks)} cell-corners, worst {min(v.slack for v in slacks.values()):.3f} ns"
    (c, k), w = min(bad.items(), key=lambda kv: kv[1])
    at = {k2: min(v for (c2, k3), v in bad.items() if k3 == k2) for k2 in SIGNOFF}
    return False, (f"{len(bad)} of {len(slacks)} cell-corners short; worst {w:.3f} ns ({c}, {k}); "
                   + ", ".join(f"worst at {k2} {v:.3f} ns" for k2, v in at.items()))


def hold_sspd() -> tuple:
    return _hold("sspd", {"typ": 0.050, "slow": 0.050})


def hold_footless() -> tuple:
    return _hold("footless", {})


def _acceptance() -> str:
    return (ROOT / "reports" / "acceptance.md").read_text()


def energy_saving(text: str | None = None) -> tuple:
    """SSPD against the footless mux at equal UNG, typ, Pout(1) = 0.9, every width and
    load: a saving of at least 15 % (the report's saving table)."""
    text = text or _acceptance()
    sec = text.split("Saving of SSPD (typ)")[1].split("\n\n", 2)[1]
    got = {}
    for row in sec.splitlines()[2:]:
        cols = [c.strip() for c in row.strip("|").split("|")]
        got[(int(cols[0]), cols[1])] = float(cols[2].split("/")[2].strip(" %")) / 100
    if not got:
        raise NotMetError("no saving table in reports/acceptance.md")
    bad = {k: v for k, v in got.items() if v < 0.15}
    if not bad:
        return True, f"{len(got)} width/load pairs at >= 15 %"
    lo, hi = min(bad, key=bad.get), max(bad, key=bad.get)
    return False, (f"{_pct(bad[lo])} ({lo[0]}:1, {lo[1]}) to {_pct(bad[hi])} ({hi[0]}:1, {hi[1]}) "
                   f"in {len(bad)} of {len(got)} width/load pairs")


def _energy_table(text: str) -> tuple:
    """(Pout(1) points, {(width, load, device): fJ per point}) of the acceptance study's
    typ energy table."""
    sec = text.split("Energy per cycle (fJ) and average power (uW), typ")[1].split("Saving of SSPD")[0]
    rows = [[c.strip() for c in r.strip("|").split("|")] for r in sec.splitlines() if r.startswith("| ") and
            r[2].isdigit()]
    head = [float(x) for x in sec.split("| device |")[1].splitlines()[0].strip(" |").split("|")]
    return head, {(int(r[0]), r[1], r[2]): [float(v.split("/")[0]) for v in r[3:]] for r in rows}


def energy_break_even(text: str | None = None) -> tuple:
    """The lowest Pout(1) from which the SSPD uses no more energy than the footless mux at
    equal UNG (typ, every width and load): at or below 0.75."""
    head, e = _energy_table(text or _acceptance())
    worst = {}
    for (w, load, dev), vals in e.items():
        if dev != "SSPD":
            continue
        ref = e[(w, load, "footless (equal UNG)")]
        even = [p for p, s, f in zip(head, vals, ref) if s <= f]
        worst[(w, load)] = min(even) if even else None
    bad = {k: v for k, v in worst.items() if v is None or v > 0.75}
    if not bad:
        return True, f"break-even at or below 0.75 in all {len(worst)} width/load pairs"
    never = [k for k, v in bad.items() if v is None]
    return False, (f"no break-even up to Pout(1) 0.9 in {len(never)} of {len(worst)} width/load pairs"
                   if len(never) == len(bad) else
                   f"break-even above 0.75 in {len(bad)} of {len(worst)} width/load pairs")


FIRST = "SSPD, first circuit"         # cidra.study.acceptance.FIRST (checked by a test)


def energy_vs_first(text: str | None = None) -> tuple:
    """The 16:1 SSPD's energy per cycle at or below the first circuit's at every Pout(1),
    2 and 3 FO4, typ (the acceptance study's energy table)."""
    _, rows = _energy_table(text or _acceptance())
    pairs = [(load, rows[(16, load, "SSPD")], rows.get((16, load, FIRST))) for load in ("2FO4", "3FO4")]
    if any(o is None for _, _, o in pairs):
        raise NotMetError(f"reports/acceptance.md: no '{FIRST}' rows at 16:1")
    over = [(load, (n - o) / o) for load, new, old in pairs for n, o in zip(new, old) if n > o]
    if not over:
        worst = max((n - o) / o for _, new, old in pairs for n, o in zip(new, old))
        return True, f"every Pout(1) at 2 and 3 FO4, at most {_pct(worst)} against the first circuit"
    load, w = max(over, key=lambda x: x[1])
    return False, f"{len(over)} of 18 points above the first circuit, up to {_pct(w)} ({load})"


def hold_margin(text: str | None = None) -> tuple:
    """Worst-state S/D hold of the falling-edge 16:1 SSPD muxes at least 50 ps below the
    minimum CLK->Q of sg13g2_dfrbpq_1, typ and slow (the acceptance study's hold table)."""
    from ..study import hold
    rows = hold.read_section(text or _acceptance())
    if {k for _, k in rows} != set(SIGNOFF):
        raise NotMetError(f"reports/acceptance.md: hold table corners {sorted(rows)}, not typ and slow")
    bad = {k: v for k, v in rows.items() if not hold.margin_ok(*v)}
    worst = min(rows.items(), key=lambda kv: kv[1][1] - kv[1][0])
    (c, k), (h, q) = worst if not bad else min(bad.items(), key=lambda kv: kv[1][1] - kv[1][0])
    msg = f"worst {1e3 * h:.0f} ps against {1e3 * q:.0f} ps ({c}, {k}): margin {1e3 * (q - h):.0f} ps"
    return not bad, (msg if not bad else f"{len(bad)} of {len(rows)} cell-corners short; " + msg)


def random_read_energy(text: str | None = None) -> tuple:
    """SSPD energy per read in a random-read workload <= 0.7 x the kit tree's."""
    text = text or _acceptance()
    if "random-read" not in text.lower():
        return False, "not measured yet (no random-read workload in reports/acceptance.md)"
    raise NotMetError("reports/acceptance.md has a random-read section: teach not_met.random_read_energy to read it")


def mc_ung(text: str | None = None) -> tuple:
    """Monte Carlo of cidra_sspd_mux16_x1 (500 local and 500 global samples): no function
    failure, UNG failure rate below the first circuit's 144/500 (28.8 %) in every population."""
    text = text or (ROOT / "reports" / "mc.md").read_text()
    rows = {}
    for r in text.splitlines():
        cols = [c.strip() for c in r.strip().strip("|").split("|")]
        if len(cols) > 6 and cols[0] == "cidra_sspd_mux16_x1" and cols[1] in ("local", "global", "combined"):
            rows[cols[1]] = (int(cols[2]), [int(x) for x in re.findall(r"^(\d+)/", cols[5])][0],
                             [int(x) for x in re.findall(r"^(\d+)/", cols[6])][0])
    if set(rows) < {"local", "global"}:
        raise NotMetError("reports/mc.md: no local/global rows for cidra_sspd_mux16_x1")
    fun = sum(f for _, f, _ in rows.values())
    bad = {p: (u, n) for p, (n, f, u) in rows.items() if u / n >= 144 / 500 or n < 500}
    if not bad and not fun:
        return True, ", ".join(f"{p} {u}/{n}" for p, (n, f, u) in rows.items())
    p, (n, _, u) = max(rows.items(), key=lambda kv: kv[1][2] / kv[1][0])
    return False, (f"UNG failures {u}/{n} ({100 * u / n:.1f} %, {p}); function failures {fun}")


def _block_rows(text: str | None = None) -> dict:
    text = text or (ROOT / "reports" / "block.md").read_text()
    rows = {}
    for r in text.splitlines():
        cols = [c.strip() for c in r.strip().strip("|").split("|")]
        if len(cols) >= 3 and r.startswith("| ") and not cols[0].startswith("-"):
            rows[cols[0]] = cols[1:]
    return rows


def _first(s: str) -> float:
    return float(re.search(r"-?\d+(?:\.\d+)?", s.replace("*", "")).group(0))


def _block_row(label: str, text: str | None = None) -> list:
    """The cells (CIDRA, kit, ...) of the reports/block.md row whose label starts with `label`."""
    rows = _block_rows(text)
    key = next((k for k in rows if k.startswith(label)), None)
    if key is None:
        raise NotMetError(f"reports/block.md has no row '{label}'")
    return rows[key]


def _block_cell(label: str, text: str | None = None) -> str:
    return _block_row(label, text)[0]


def _block(label: str, limit: float, what: str, text: str | None = None) -> tuple:
    cidra, kit = (_first(v) for v in _block_row(label, text)[:2])
    r = cidra / kit
    return r <= limit, f"{cidra:g} against {kit:g} ({r:.2f} x), limit {limit:g} x {what}"


def block_area(text: str | None = None) -> tuple:
    return _block("all std-cell area excl. fill", 1.0, "the kit-mux block", text)


def block_metal2(text: str | None = None) -> tuple:
    return _block("routed Metal2 wirelength", 0.85, "the kit-mux block", text)


def block_read_delay(text: str | None = None) -> tuple:
    return _block("read delay typ", 0.8, "the kit-mux block", text)


def block_hold_cells(text: str | None = None) -> tuple:
    cell = _block_cell("hold-repair", text)
    n = int(_first(cell))
    return n == 0, f"{cell} in the CIDRA block"


def block_density_rules(text: str | None = None) -> list:
    """The density rules the routed CIDRA block fails (reports/block.md)."""
    return re.findall(r"(\S+) [\d.]+ % \(min", _block_cell("kit density DRC", text))


def block_density(text: str | None = None) -> tuple:
    cell = _block_cell("kit density DRC", text)
    n = int(_first(cell))
    return n == 0, (f"{n} rules below their minimum: {cell.split(': ', 1)[1]}" if n else "none")


def block_limits(text: str | None = None) -> tuple:
    """(slew, cap, fanout) violations of the routed CIDRA block, from the flow's finish report."""
    counts = tuple(int(x) for x in _block_cell("max slew / cap / fanout violations", text).split(" / "))
    return sum(counts) == 0, "max slew / cap / fanout violations {} / {} / {}".format(*counts)


def lef_antenna(lef: Path | None = None) -> tuple:
    """Every signal pin of lib/cidra.lef carries antenna data (ANTENNAGATEAREA on inputs,
    ANTENNADIFFAREA on outputs)."""
    text = (lef or ROOT / "lib" / "cidra.lef").read_text()
    pins = re.findall(r"\n\s*PIN (\S+)\n(.*?)\n\s*END \1\b", text, re.S)
    sig = [(p, b) for p, b in pins if "USE POWER" not in b and "USE GROUND" not in b]
    have = [p for p, b in sig if "ANTENNAGATEAREA" in b or "ANTENNADIFFAREA" in b]
    if not sig:
        raise NotMetError("no signal pin in the LEF")
    return len(have) == len(sig), f"{len(have)} of {len(sig)} signal pins carry antenna data"


def sspd16_area() -> tuple:
    """cidra_sspd_mux16_x1 area <= 0.61 x the kit's 5 x sg13g2_mux4_1 tree (from the LEFs)."""
    from ..views.area import kit_area, tree
    text = (ROOT / "lib" / "cidra.lef").read_text()
    m = re.search(r"MACRO cidra_sspd_mux16_x1\b.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)
    area = float(m.group(1)) * float(m.group(2))
    r = area / sum(kit_area(c) * k for c, k in tree(16).items())
    return r <= 0.61, f"{r:.4f} x the tree"


TARGETS = [
    Target("sizing_equal_delay", "sizing step two: extracted fall = rise within the loop's tolerance "
           "(lib/sizing.json loop.tol_delay) in every SSPD cell", "lib/sizing.json (make size)", "20",
           sizing_equal_delay),
    Target("sspd_clk_to_z", "SSPD CLK->Z rise and fall <= 300 ps (8:1, 16:1), <= 380 ps (32:1), typ, "
           "CLK slew 0.0966 ns, 0.0234 pF", "lib/cidra_typ_1p20V_25C.lib (make lib)", "20",
           clk_to_z),
    Target("sspd_hold", "SSPD S/D hold met from same-edge sg13g2_dfrbpq_1 flip-flops with no repair: "
           "slack >= 0.050 ns at typ and slow, >= 0 at the other four corners",
           "OpenSTA on lib/*.lib (cidra.flow.sta.mux_timing)", "20", hold_sspd),
    Target("footless_hold", "footless S/D hold met from same-edge sg13g2_dfrbpq_1 flip-flops: slack >= 0 "
           "at all six corners", "OpenSTA on lib/*.lib (cidra.flow.sta.mux_timing)",
           "none open (reference cells)", hold_footless),
    Target("sspd16_area", "cidra_sspd_mux16_x1 area <= 0.61 x the kit mux4 tree", "lib/cidra.lef, kit LEF",
           "20", sspd16_area),
    Target("energy_vs_footless", "SSPD energy >= 15 % below the footless mux at equal UNG at Pout(1) 0.9, "
           "8/16/32 inputs, 2 and 3 FO4, typ", "reports/acceptance.md (make report)", "20, 21", energy_saving),
    Target("energy_vs_first_circuit", "16:1 SSPD energy per cycle <= the first circuit's at every Pout(1), "
           "2 and 3 FO4, typ", "reports/acceptance.md (make report)", "20", energy_vs_first),
    Target("sspd16_hold_margin", "16:1 SSPD worst-state S/D hold (after Z held 0, held 1, rose, fell) at "
           "least 50 ps below the minimum CLK->Q of sg13g2_dfrbpq_1, typ and slow",
           "reports/acceptance.md (make report; cidra/study/hold.py)", "18", hold_margin),
    Target("energy_break_even", "SSPD break-even with the footless mux at equal UNG at Pout(1) <= 0.75, typ",
           "reports/acceptance.md (make report)", "21", energy_break_even),
    Target("random_read_energy", "SSPD energy per read in a random-read workload <= 0.7 x the kit tree's, "
           "input drivers counted", "reports/acceptance.md (make report)", "21", random_read_energy),
    Target("mc_ung", "Monte Carlo, cidra_sspd_mux16_x1, 500 local and 500 global samples: 0 function "
           "failures, UNG failure rate below 144/500 (28.8 %)", "reports/mc.md (make mc; measured on the "
           "first 16:1 circuit, the self-timed one not yet)", "21", mc_ung),
    Target("block_area", "CIDRA block std-cell area (excl. fill) <= the kit-mux block's",
           "reports/block.md (make block)", "22", block_area),
    Target("block_metal2", "CIDRA block routed Metal2 wirelength <= 0.85 x the kit-mux block's",
           "reports/block.md (make block)", "22", block_metal2),
    Target("block_read_delay", "CIDRA block read delay (typ) <= 0.8 x the kit-mux block's",
           "reports/block.md (make block)", "22", block_read_delay),
    Target("block_hold_cells", "0 hold-repair cells in the CIDRA block", "reports/block.md (make block); "
           "CI's routed block (tests/test_block.py)", "20, 22", block_hold_cells),
    Target("block_limits", "0 max slew / cap / fanout violations in the routed CIDRA block (the Liberty "
           "limits, block/spec.json)", "reports/block.md (make block); CI's routed block (tests/test_block.py)",
           "22", block_limits),
    Target("block_density", "the routed CIDRA block passes the kit's density rules (run_drc.py with density)",
           "reports/block.md (make block); CI's routed block (tests/test_block.py)", "22", block_density),
    Target("lef_antenna", "antenna data (ANTENNAGATEAREA / ANTENNADIFFAREA) on every CIDRA signal pin",
           "lib/cidra.lef", "23", lef_antenna),
]


# ------------------------------------------------------------------ the report


def measure_all(targets=TARGETS) -> list:
    """[(Target, met, measured)] in TARGETS order."""
    return [(t, *t.measure()) for t in targets]


def render(results: list) -> str:
    def table(rows):
        out = ["| key | target | measured | where measured | issue |", "|---|---|---|---|---|"]
        return out + [f"| {t.key} | {t.target} | {m} | {t.where} | {t.issue} |" for t, _, m in rows]
    unmet = [r for r in results if not r[1]]
    met = [r for r in results if r[1]]
    lines = ["# Figures not yet met", "",
             "The one list of the targets the project states (../shared/MISSION.md and the open issues) "
             "that the committed results do not meet. Written by `python -m cidra.checks.not_met --write`; "
             "`tests/test_not_met.py` measures every target again and fails when this file differs "
             "(a target unmet but not listed, or listed but met). CI prints the list at the end of "
             "every run, and `make release` refuses while it holds a row.", "",
             f"## Not met ({len(unmet)})", ""]
    lines += table(unmet) if unmet else ["None."]
    lines += ["", f"## Checked and met ({len(met)})", ""]
    lines += table(met) if met else ["None."]
    return "\n".join(lines) + "\n"


def rows(text: str) -> list:
    """The keys of the 'Not met' section of a report text."""
    sec = text.split("## Not met", 1)[1].split("\n## ", 1)[0]
    return [l.split("|")[1].strip() for l in sec.splitlines() if l.startswith("| ") and not l.startswith("| key")]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--write", action="store_true", help="measure every target and rewrite the report")
    ap.add_argument("--release", action="store_true", help="exit 1 while the committed list holds a row")
    a = ap.parse_args(argv)
    if a.write:
        REPORT.write_text(render(measure_all()))
        print(f"wrote {REPORT.relative_to(ROOT)}", file=sys.stderr)
    text = REPORT.read_text()
    unmet = rows(text)
    print(text.split("\n## Checked and met")[0].rstrip())
    if a.release and unmet:
        print(f"\nrelease refused: {len(unmet)} figures not yet met ({', '.join(unmet)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
