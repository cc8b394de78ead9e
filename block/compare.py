"""Side-by-side numbers for the two rf16x8 read ports; writes reports/block.md.

  CIDRA: build/block      (block/config.mk,     8 cidra_sspd_mux16_x1 + read decoder)
  kit:   build/block_kit  (block/config_kit.mk, 40 sg13g2_mux4_1, no decoder)

Everything is read from the two ORFS runs (logs, reports, 6_final.{odb,def,sdc});
the timing, power and read-path area come from OpenROAD on 6_final.odb (one
`openroad -exit` per design and corner).  The corners (which Liberty on which RC) come
from block/spec.json: for each corner the script extracts 6_final.odb with OpenRCX and
the corner's rules (compare_<corner>.spef in the run folder) and times the corner's
Liberty on that SPEF; tests/test_block_spec.py reads the scripts it writes
(corner_tcl) and holds them to the spec.

Run from the repository root (FLOW_HOME and PDK_ROOT set):
    PYTHONPATH=. .venv/bin/python block/compare.py
"""
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockspec  # noqa: E402
import metrics  # noqa: E402
import run_drc as block_drc  # noqa: E402

SUB = Path("ihp-sg13g2") / "rf16x8" / "base"
DESIGNS = {
    "CIDRA (8 x cidra_sspd_mux16_x1)": dict(work=ROOT / "build" / "block", kind="cidra"),
    "kit (40 x sg13g2_mux4_1)": dict(work=ROOT / "build" / "block_kit", kind="kit"),
}
ACTIVITY = 0.2   # set_power_activity -input; the clock (5 ns, from the SDC) toggles as a clock
OUT = ROOT / "reports" / "block.md"
DENSITY_ROW = "kit density DRC (density deck; the flow inserts no metal fill): rules below their minimum"


def pairing(spec=None) -> dict:
    """{corner: (Liberty files, OpenRCX rules file)} from block/spec.json."""
    spec = spec or blockspec.load()
    out = {}
    for corner, c in spec["corners"].items():
        libs = [blockspec.resolve(f) for f in spec["liberty"][c["liberty"]]["files"]]
        out[corner] = (libs, blockspec.resolve(spec["rc"][c["rc"]]["rules"]))
    return out


# Tcl run inside OpenROAD.  Read path = the 8-bit read port's instances by name (u_rmux*,
# u_rinv*, u_rdec*, u_ant*; the rd32 port's are u_rd32*) plus every cell the flow inserted
# (not named u_*, not fill/tap/clock tree) that touches a read-path net.  Read-path nets:
# raddr/rdata ports and the nets on the read cells' pins except the stored-data inputs
# (SSPD D*, first-level mux4 A*) and CLK; grown through the inserted cells until nothing
# changes.
TCL = r"""
read_db {{{odb}}}
{read_libs}
read_sdc {{{sdc}}}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {{{rules}}}
write_spef {{{spef}}}
read_spef {{{spef}}}
set block [ord::get_db_block]
# the whole block, the SDC as the flow wrote it
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
# address-to-data: inputs and outputs with zero external delay
set_input_delay 0 -clock core_clock [get_ports raddr*]
set_output_delay 0 -clock core_clock [get_ports rdata*]

proc is_orig_read {{n}} {{ return [regexp {{^u_(rmux|rinv|rdec|ant)}} $n] }}
proc skip_pin {{inst mterm}} {{
  set n [$inst getName]; set p [$mterm getName]; set m [[$inst getMaster] getName]
  if {{$p eq "CLK"}} {{ return 1 }}
  if {{[string match cidra_sspd_* $m] && [regexp {{^D[0-9]+$}} $p]}} {{ return 1 }}
  if {{[string match *_l1_* $n] && [regexp {{^A[0-3]$}} $p]}} {{ return 1 }}
  return 0
}}
set rnets [dict create]
foreach bt [$block getBTerms] {{
  if {{[regexp {{^(raddr|rdata)}} [$bt getName]]}} {{ dict set rnets [[$bt getNet] getName] 1 }}
}}
set rinst [dict create]
foreach inst [$block getInsts] {{
  if {{[is_orig_read [$inst getName]]}} {{
    dict set rinst [$inst getName] orig
    foreach it [$inst getITerms] {{
      set net [$it getNet]
      if {{$net eq "NULL" || [$net getSigType] ne "SIGNAL"}} {{ continue }}
      if {{[skip_pin $inst [$it getMTerm]]}} {{ continue }}
      dict set rnets [$net getName] 1
    }}
  }}
}}
set changed 1
while {{$changed}} {{
  set changed 0
  foreach inst [$block getInsts] {{
    set n [$inst getName]
    if {{[dict exists $rinst $n] || [string match u_* $n]}} {{ continue }}
    set m [[$inst getMaster] getName]
    if {{[regexp {{fill|tap|decap|clkbuf|clkinv|clkload}} $m] || [regexp {{^clk}} $n]}} {{ continue }}
    set hit 0
    foreach it [$inst getITerms] {{
      set net [$it getNet]
      if {{$net ne "NULL" && [dict exists $rnets [$net getName]]}} {{ set hit 1 }}
    }}
    if {{$hit}} {{
      dict set rinst $n added; set changed 1
      foreach it [$inst getITerms] {{
        set net [$it getNet]
        if {{$net ne "NULL" && [$net getSigType] eq "SIGNAL"}} {{ dict set rnets [$net getName] 1 }}
      }}
    }}
  }}
}}
foreach {{n how}} $rinst {{
  set inst [$block findInst $n]; set mst [$inst getMaster]
  puts "RP $how [$mst getName] [expr {{[$mst getWidth] * [$mst getHeight] / 1.0e6}}] $n"
}}
foreach inst [$block getInsts] {{
  set mst [$inst getMaster]
  if {{[string match sg13g2_dlygate* [$mst getName]]}} {{
    puts "HOLD [$mst getName] [expr {{[$mst getWidth] * [$mst getHeight] / 1.0e6}}]"
  }}
}}
puts "RNETS [dict size $rnets]"
{timing}
{power}
"""

TIMING_KIT = r"""
puts "BEGIN_A"
report_checks -path_delay max -from [get_ports raddr*] -to [get_ports rdata*] -digits 4 -format full
puts "END_A"
"""
TIMING_CIDRA = r"""
puts "BEGIN_A"
report_checks -path_delay max -from [get_ports raddr*] -to [get_pins u_rmux*/S*] -digits 4 -format full
puts "END_A"
puts "BEGIN_B"
report_checks -path_delay max -through [get_pins u_rmux*/Z] -to [get_ports rdata*] -digits 4 -format full
puts "END_B"
"""
POWER = r"""
set_power_activity -input -activity {act}
puts "BEGIN_P"
report_power -digits 6
puts "END_P"
"""


def corner_tcl(work, kind, corner, pair=None) -> str:
    """The OpenROAD script for one design and corner: the corner's Liberty (block/spec.json),
    an OpenRCX extraction of 6_final.odb with the corner's rules into compare_<corner>.spef,
    then the whole block's worst slacks, the read path and (typ) power."""
    libs, rules = (pair or pairing())[corner]
    res = work / "results" / SUB
    return TCL.format(odb=res / "6_final.odb", read_libs="\n".join(f"read_liberty {{{p}}}" for p in libs),
                      sdc=res / "6_final.sdc", rules=rules, spef=work / f"compare_{corner}.spef",
                      timing=TIMING_CIDRA if kind == "cidra" else TIMING_KIT,
                      power=POWER.format(act=ACTIVITY) if corner == "typ" else "")


def run_openroad(work, kind, corner):
    tcl = corner_tcl(work, kind, corner)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as f:
        f.write(tcl)
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", f.name],
                       capture_output=True, text=True)
    os.unlink(f.name)
    (work / f"compare_{corner}.log").write_text(p.stdout + p.stderr)
    if p.returncode or re.search(r"^\[ERROR|^Error", p.stdout + p.stderr, re.M):
        sys.exit(f"openroad failed ({work}, {corner}):\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}")
    return p.stdout


def extract_totals(work, rules_by_name) -> dict:
    """{name: total net capacitance (pF)} of 6_final.odb extracted with each rules file."""
    res = work / "results" / SUB
    lines = [f"read_db {{{res / '6_final.odb'}}}", "define_process_corner -ext_model_index 0 X"]
    for name, rules in rules_by_name.items():
        lines += [f"extract_parasitics -ext_model_file {{{rules}}}",
                  f"write_spef {{{work / f'rcx_{name}.spef'}}}"]
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as f:
        f.write("\n".join(lines) + "\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", f.name],
                       capture_output=True, text=True)
    os.unlink(f.name)
    if p.returncode or re.search(r"^\[ERROR|^Error", p.stdout + p.stderr, re.M):
        sys.exit(f"openroad extraction failed ({work}):\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}")
    return {name: metrics.spef_total_cap(work / f"rcx_{name}.spef") for name in rules_by_name}


def section(text, tag):
    m = re.search(rf"BEGIN_{tag}\n(.*?)END_{tag}", text, re.S)
    if not m:
        sys.exit(f"no {tag} section in OpenROAD output")
    return m.group(1)


def arrival(rep):
    m = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", rep, re.M)
    if not m:
        sys.exit("no path found:\n" + rep)
    return float(m.group(1))


def cum_at(rep, pin_re):
    """Cumulative time column of the first line whose pin matches pin_re."""
    for line in rep.splitlines():
        if re.search(pin_re, line):
            nums = re.findall(r"-?\d+\.\d+", line.split("^")[0].split("v ")[0])
            return float(nums[-1])
    sys.exit(f"pin {pin_re} not in report:\n{rep}")


def read_delay(out, kind):
    """(total, detail) in ns."""
    a = section(out, "A")
    if kind == "kit":
        t = arrival(a)
        return t, f"raddr->rdata {t:.3f}"
    arr_s = arrival(a)
    m = re.search(r"^\s*(-?[\d.]+)\s+[-\d.]+\s+library setup time", a, re.M)
    setup = abs(float(m.group(1)))
    b = section(out, "B")
    clk_pin = cum_at(b, r"u_rmux\d+/CLK \(")
    clk2q = arrival(b) - clk_pin
    return arr_s + setup + clk2q, (f"raddr->S {arr_s:.3f} + setup {setup:.3f} + "
                                   f"CLK->rdata {clk2q:.3f}")


def power(out):
    p = section(out, "P")
    m = re.search(r"^Total\s+([-\d.e]+)\s+([-\d.e]+)\s+([-\d.e]+)\s+([-\d.e]+)", p, re.M)
    return [float(x) for x in m.groups()]


def def_wirelength(defp):
    """Routed (regular NETS) wirelength per layer in um, from the DEF path segments."""
    text = defp.read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    nets = text[text.index("\nNETS "):text.index("END NETS")]
    per = {}
    for m in re.finditer(r"(?:ROUTED|NEW)\s+(\w+)(?:\s+TAPER)?\s+\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)"
                         r"\s+\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", nets):
        layer, x1, y1, x2, y2 = m.groups()
        x2 = x1 if x2 == "*" else x2
        y2 = y1 if y2 == "*" else y2
        d = abs(int(x2) - int(x1)) + abs(int(y2) - int(y1))
        per[layer] = per.get(layer, 0) + d / units
    return per


def grt_usage(log, layer="Metal2"):
    text = log.read_text()
    reps = text.split("Final congestion report:")
    if len(reps) < 2:
        return None
    m = re.search(rf"^{layer}\s+(\d+)\s+(\d+)\s+([\d.]+)%", reps[-1], re.M)
    return int(m.group(1)), int(m.group(2)), float(m.group(3))


def drt_violations(log):
    v = [int(x) for x in re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log.read_text())]
    return v


def flow_time(logdir):
    tot = 0.0
    for f in sorted(logdir.glob("*.log")):
        for m in re.finditer(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec", f.read_text()):
            h, mi, s = m.groups()
            tot += int(h or 0) * 3600 + int(mi) * 60 + float(s)
    return tot


def collect(work, kind):
    d = {}
    logs, res = work / "logs" / SUB, work / "results" / SUB
    rj = json.loads((logs / "6_report.json").read_text())
    d["core"] = rj["finish__design__core__area"]
    d["die"] = rj["finish__design__die__area"]
    d["inst_area"] = rj["finish__design__instance__area__stdcell"]
    d["m2_grt"] = grt_usage(logs / "5_1_grt.log")
    d["drt"] = drt_violations(logs / "5_2_route.log")
    d["flow_s"] = flow_time(logs)
    wl = def_wirelength(res / "6_final.def")
    d["wl"], d["wl_m2"] = sum(wl.values()), wl.get("Metal2", 0.0)
    m = re.findall(r"Total wire length on LAYER Metal2 = (\d+) um", (logs / "5_2_route.log").read_text())
    d["wl_m2_drt"] = int(m[-1]) if m else None
    d["finish"] = metrics.block_metrics(work)
    _, _, db = block_drc.run_density_drc(res / "6_final.gds", work / "drc_density_only", only=True)
    d["density"] = {r: v for r, v in block_drc.density_results(db.parent).items()
                    if r in block_drc.density_failures(db.parent)}
    spec = blockspec.load()
    for corner in spec["corners"]:
        out = run_openroad(work, kind, corner)
        d[f"delay_{corner}"] = read_delay(out, kind)
        d[f"ws_{corner}"] = worst_slacks(out)
        if corner == "typ":
            d["power"] = power(out)
            rp = [l.split() for l in out.splitlines() if l.startswith("RP ")]
            d["rp_area"] = sum(float(r[3]) for r in rp)
            cnt = {}
            for r in rp:
                k = (r[1], r[2])
                cnt[k] = cnt.get(k, 0) + 1
            d["rp_cells"] = cnt
            hold = [l.split() for l in out.splitlines() if l.startswith("HOLD ")]
            d["hold"] = (len(hold), sum(float(h[2]) for h in hold))
    rules = {name: blockspec.resolve(r["rules"]) for name, r in spec["rc"].items()}
    rules.update({name: blockspec.resolve(r["rules"]) for name, r in spec.get("rejected_rc", {}).items()})
    d["rc_totals"] = extract_totals(work, rules)
    return d


def worst_slacks(out):
    """(setup, hold) worst slack of the whole block from report_worst_slack."""
    got = dict(re.findall(r"^worst slack (max|min) (-?[\d.]+)", out, re.M))
    if set(got) != {"max", "min"}:
        sys.exit("no worst slack in the OpenROAD output")
    return float(got["max"]), float(got["min"])


def lib_name(spec, corner):
    lib = spec["liberty"][spec["corners"][corner]["liberty"]]
    return f"{lib['voltage']:.2f} V {lib['temperature']} C"


def main():
    data = {}
    for name, cfg in DESIGNS.items():
        if not (cfg["work"] / "results" / SUB / "6_final.odb").exists():
            sys.exit(f"{cfg['work']}: no 6_final.odb; run the flow first")
        data[name] = collect(cfg["work"], cfg["kind"])
    names = list(data)
    spec = blockspec.load()

    def row(label, f):
        return f"| {label} | " + " | ".join(f(data[n]) for n in names) + " |"

    def fmt_density(d):
        return f"{len(d['density'])}: " + ", ".join(
            f"{r} {float(v['ratio_percent']):.2f} % (min {float(v['limit_percent'].split()[0]):g})"
            for r, v in sorted(d["density"].items()))

    def fmt_cells(d):
        return ", ".join(f"{c} {m}" + ("" if how == "orig" else " (inserted)")
                         for (how, m), c in sorted(d["rp_cells"].items()))

    L = ["# rf16x8: CIDRA SSPD read port vs. kit mux4 read port", "",
         "Generated by `block/compare.py` from the ORFS runs in `build/block` (block/config.mk) "
         "and `build/block_kit` (block/config_kit.mk). Both blocks have the same storage "
         "(128 `sg13g2_dfrbpq_1` + `sg13g2_mux2_1` feedback) and write port; both read ports "
         "drive the `rdata` output ports directly (no output register). Both also carry the "
         "1-bit, 32-entry port `rd32` (bits 1:0 of every word; CIDRA: one cidra_sspd_mux32_x1 "
         "behind its own decoder, kit: 10 x sg13g2_mux4_1 + sg13g2_mux2_1), which the read-path "
         "rows below leave out; the whole-block rows include it. Same constraint.sdc "
         "(5 ns clock), CORE_UTILIZATION 35, PLACE_DENSITY 0.60.", "",
         "| | " + " | ".join(names) + " |", "|---|" + "---|" * len(names),
         row("read-path cell area (um^2)", lambda d: f"{d['rp_area']:.1f}"),
         row("read-path cells", fmt_cells),
         row("hold-repair `dlygate` cells (whole block)", lambda d: f"{d['hold'][0]} ({d['hold'][1]:.1f} um^2)"),
         row("all std-cell area excl. fill (um^2)", lambda d: f"{d['inst_area']:.1f}"),
         row("core area (um^2)", lambda d: f"{d['core']:.1f}"),
         row("routed wirelength, all layers (um)", lambda d: f"{d['wl']:.0f}"),
         row("routed Metal2 wirelength (um)", lambda d: f"{d['wl_m2']:.0f} (DRT log: {d['wl_m2_drt']})"),
         row("Metal2 global-route usage (demand / resource)",
             lambda d: f"{d['m2_grt'][2]:.2f} % ({d['m2_grt'][1]} / {d['m2_grt'][0]})"),
         *[row(f"read delay {c} {lib_name(spec, c)}, {spec['corners'][c]['rc']} RC (ns)",
               lambda d, c=c: f"**{d['delay_' + c][0]:.3f}** ({d['delay_' + c][1]})") for c in spec["corners"]],
         *[row(f"worst setup / hold slack, whole block, {c} Liberty, {spec['corners'][c]['rc']} RC (ns)",
               lambda d, c=c: f"{d['ws_' + c][0]:.3f} / {d['ws_' + c][1]:.3f}") for c in spec["corners"]],
         row("flow's own worst setup / hold slack (6_report.json, typ, nom RC; ns)",
             lambda d: f"{d['finish']['setup_ws']:.3f} / {d['finish']['hold_ws']:.3f}"),
         row("max slew / cap / fanout violations (6_report.json)",
             lambda d: f"{d['finish']['max_slew']} / {d['finish']['max_cap']} / {d['finish']['max_fanout']}"),
         row(DENSITY_ROW, fmt_density),
         row("total power typ (mW): internal / switching / leakage / total",
             lambda d: " / ".join(f"{x*1e3:.4f}" for x in d["power"])),
         row("detailed-route violations per iteration", lambda d: " -> ".join(map(str, d["drt"]))),
         row("flow time, sum of step `Elapsed time` (s)", lambda d: f"{d['flow_s']:.0f}"),
         "", "What is counted:", "",
         "* Read-path cells: the read-port instances by name (`u_rmux*`, `u_rinv*`, `u_rdec*`, "
         "`u_ant*`: muxes, read decoder, CIDRA antenna cells) plus every cell the flow inserted "
         "(buffers, antenna diodes; fill, taps and clock tree excluded) on a read-path net "
         "(raddr/rdata and the read cells' select/output nets, not the stored-data inputs). "
         "Areas are LEF width x height from the final odb. The CIDRA block's spare cells "
         "and decaps are not counted (they are not on the read path). "
         "The `dlygate` row is listed apart: in the CIDRA block these are the hold repairs "
         "caused by the SSPD mux's D hold time.",
         "* Wirelength: sum of the routed segments of the regular NETS in `6_final.def` "
         "(power grid excluded), checked against DRT's per-layer total.",
         "* Metal2 usage: last `Final congestion report` in `5_1_grt.log`.",
         "* Density: the kit's `run_drc.py --density_only` on `6_final.gds` (`block/run_drc.py`); "
         "each failing rule with the block's density and the rule's minimum.",
         "* Corners (`block/spec.json`): " + "; ".join(
             f"{c}: {', '.join(Path(f).name for f in spec['liberty'][v['liberty']]['files'])} on the "
             f"`{v['rc']}` RC (`{Path(spec['rc'][v['rc']]['rules']).name}`)" for c, v in spec["corners"].items())
         + ". For each, OpenROAD extracts `6_final.odb` with OpenRCX and the corner's rules "
         "(`compare_<corner>.spef` in the run folder) and reads `6_final.sdc` (the clock "
         "propagated). Why no min/max RC: `block/spec.json` (pairing_note) and the table below.",
         "* Worst slack rows: `report_worst_slack -max` / `-min` over the whole block with the "
         "SDC as the flow wrote it. The flow's own row is ORFS's finish stage (typ Liberty, "
         "platform RCX rules), which `tests/test_block.py` holds to >= 0.",
         "* Read delay: OpenROAD as above, raddr input and rdata output delays set to 0. Kit: the "
         "worst `raddr -> rdata` arrival. CIDRA (a clocked mux, no combinational S->Z arc): "
         "worst `raddr -> S` arrival + the S setup time + `CLK -> rdata` (from the mux CLK pin "
         "to the port), i.e. the shortest time from an address change to valid data.",
         f"* Power: `set_power_activity -input -activity {ACTIVITY}`, clock 5 ns from the SDC, "
         "typ corner, `report_power` with the typ corner's SPEF.",
         "", "OpenRCX rules on the routed blocks: total net capacitance (sum of the SPEF's "
         "`*D_NET` totals, pF), every rules file of `block/spec.json` (`rc` used, "
         "`rejected_rc` not used):", "",
         "| rules | used | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names),
         *[f"| `{Path(blockspec.resolve(r['rules'])).name}` | {'yes' if k in spec['rc'] else 'no'} | "
           + " | ".join(f"{data[n]['rc_totals'][k]:.3f}" for n in names) + " |"
           for k, r in list(spec["rc"].items()) + list(spec.get("rejected_rc", {}).items())],
         ]
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(L) + "\n")
    print("\n".join(L))
    print(f"\nwrote {OUT}")


if __name__ == "__main__":
    try:
        main()
    except (blockspec.SpecError, metrics.MetricsError) as e:
        sys.exit(f"compare.py: {e}")
