"""block/spec.json and the checks that hold the block's files to it.

Each check returns a list of problems ([] = agrees with the spec); each reads what the
tools read, not the files' text:

  sdc_problems(written_sdc, ports, spec)   the SDC as OpenSTA reads it (sdc_as_read: the
                                           block netlist linked, read_sdc, write_sdc)
  config_problems(vars, spec, kind)        a design config as ORFS evaluates it
                                           (flow_vars: make print-VAR with its Makefile)
  liberty_problems(spec)                   each corner's Liberty: voltage, temperature
                                           and the max slew / cap / fanout defaults
  pairing_problems(tcl_by_corner, spec)    the OpenROAD scripts block/compare.py runs:
                                           which Liberty files, which OpenRCX rules, no
                                           derate, the SPEF it extracted
  rc_problems(spec)                        the nominal rules are the kit's file

Paths in the spec: '$FLOW_HOME/...' and '$PDK_ROOT/...' from the environment (a missing
variable stops with a message), anything else from the repository root.
"""
import json
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "block" / "spec.json"


class SpecError(RuntimeError):
    pass


def env_dir(var: str) -> Path:
    v = os.environ.get(var)
    if not v:
        raise SpecError(f"{var} is not set: export {var} (block/README.md, TOOLCHAIN)")
    return Path(v)


def resolve(ref: str) -> Path:
    m = re.match(r"^\$(\w+)/(.*)$", ref)
    if m:
        return env_dir(m.group(1)) / m.group(2)
    if ref.startswith("/"):
        raise SpecError(f"absolute path in the spec: {ref}")
    return ROOT / ref


def load(path: Path = SPEC) -> dict:
    return json.loads(Path(path).read_text())


# ------------------------------------------------------------------ SDC

def sdc_as_read(sdc: Path, spec: dict, netlist: Path | None = None) -> tuple[str, dict]:
    """(OpenSTA's write_sdc of the SDC, {port: direction}) with the block netlist linked
    against the typ Liberty."""
    sdc = Path(sdc).resolve()
    with tempfile.TemporaryDirectory(prefix="blockspec_") as tmp:
        tmp = Path(tmp)
        if netlist is None:
            import sys
            sys.path.insert(0, str(ROOT / "block"))
            import gen_netlist
            netlist = tmp / "rf16x8.v"
            netlist.write_text(gen_netlist.netlist())
        out = tmp / "written.sdc"
        libs = "\n".join(f"read_liberty {{{resolve(f)}}}" for f in spec["liberty"]["typ"]["files"])
        (tmp / "run.tcl").write_text(
            f"{libs}\nread_verilog {{{netlist}}}\nlink_design {spec['design']}\n"
            f"read_sdc {{{sdc}}}\nwrite_sdc -no_timestamp -digits 6 {{{out}}}\n"
            "foreach p [get_ports *] { puts \"PORT [get_full_name $p] [get_property $p direction]\" }\n")
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp / "run.tcl")],
                           capture_output=True, text=True, cwd=tmp)
        log = p.stdout + p.stderr
        if p.returncode or re.search(r"^(Error|\[ERROR)", log, re.M) or not out.is_file():
            raise SpecError(f"OpenSTA could not read {sdc}:\n{log[-2000:]}")
        ports = dict(re.findall(r"^PORT (\S+) (\w+)$", p.stdout, re.M))
        return out.read_text(), ports


def _commands(sdc_text: str) -> list:
    text = re.sub(r"\\\n", " ", sdc_text)
    return [ln.strip() for ln in text.splitlines()
            if ln.strip() and not ln.strip().startswith("#")]


def sdc_problems(sdc_text: str, ports: dict, spec: dict, allow=()) -> list:
    """The written SDC against the spec: one clock (name, port, period), the input delay
    on every input but the clock, the output delay on every output, the spec's derates
    and nothing else (commands in `allow` aside, e.g. the flow's set_propagated_clock)."""
    out = []
    clk = spec["clock"]
    clocks, idel, odel, derates = [], {}, {}, []
    for c in _commands(sdc_text):
        word = c.split()[0]
        if word == "current_design":
            continue
        if word == "create_clock":
            m = re.fullmatch(r"create_clock -name (\S+) -period ([\d.]+) \[get_ports \{(\S+)\}\]", c)
            if not m:
                out.append(f"clock not as the spec has it (extra options?): {c}")
                continue
            clocks.append((m.group(1), float(m.group(2)), m.group(3)))
        elif word in ("set_input_delay", "set_output_delay"):
            m = re.fullmatch(rf"{word} (-?[\d.]+) -clock \[get_clocks \{{(\S+)\}}\] -add_delay "
                             r"\[get_ports \{(\S+)\}\]", c)
            if not m:
                out.append(f"IO delay not as the spec has it (rise/fall or min/max split, "
                           f"other options?): {c}")
                continue
            d = idel if word == "set_input_delay" else odel
            if m.group(3) in d:
                out.append(f"second {word} on {m.group(3)}")
            d[m.group(3)] = (float(m.group(1)), m.group(2))
        elif word == "set_timing_derate":
            derates.append(c)
        elif word in allow:
            continue
        else:
            out.append(f"SDC command not in the spec: {c}")
    if len(clocks) != 1:
        out.append(f"{len(clocks)} clocks, the spec has one")
    for name, period, port in clocks:
        if (name, port) != (clk["name"], clk["port"]):
            out.append(f"clock {name} on {port}, spec {clk['name']} on {clk['port']}")
        if abs(period - clk["period_ns"]) > 1e-9:
            out.append(f"clock period {period} ns, spec {clk['period_ns']} ns")
    if sorted(derates) != sorted(spec["derates"]):
        out.append(f"derates {derates}, spec {spec['derates']}")
    for what, d, want_dir, key in (("input", idel, "input", "input_delay"),
                                   ("output", odel, "output", "output_delay")):
        want = spec[key]
        expect = sorted(p for p, dr in ports.items() if dr == want_dir and p != clk["port"])
        if not expect:
            out.append(f"no {what} ports read")
        for p in expect:
            if p not in d:
                out.append(f"no {what} delay on {p}")
            elif abs(d[p][0] - want["ns"]) > 1e-9 or d[p][1] != want["clock"]:
                out.append(f"{what} delay on {p}: {d[p][0]} ns to {d[p][1]}, spec {want['ns']} ns to "
                           f"{want['clock']}")
        for p in sorted(set(d) - set(expect)):
            out.append(f"{what} delay on {p}, which the spec does not constrain")
    return out


# ------------------------------------------------------------------ flow config

FLOW_VARS = ("SDC_FILE", "LIB_FILES", "TYP_LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES",
             "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_FAST_LIBS", "RCX_RULES",
             "CORNERS", "PLATFORM", "DESIGN_NAME")


def flow_vars(config: Path, work: Path, overrides: dict | None = None) -> dict:
    """{VAR: value} as ORFS's Makefile evaluates the design config (make print-VAR)."""
    flow = env_dir("FLOW_HOME")
    cmd = ["make", "-s", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
           *[f"{k}={v}" for k, v in (overrides or {}).items()], *[f"print-{v}" for v in FLOW_VARS]]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    got = dict(re.findall(r"^([A-Z_]+): ?(.*)$", p.stdout, re.M))
    if p.returncode or set(got) < set(FLOW_VARS):
        raise SpecError(f"ORFS could not evaluate {config} (exit {p.returncode}):\n"
                        f"{(p.stdout + p.stderr)[-2000:]}")
    return {k: v.strip() for k, v in got.items()}


def _same(a, b) -> bool:
    return [os.path.realpath(x) for x in a] == [os.path.realpath(x) for x in b]


def config_problems(v: dict, spec: dict, kind: str) -> list:
    """A design config (kind 'cidra' = block/config.mk, 'kit' = block/config_kit.mk) as ORFS
    evaluated it: the spec's SDC; the flow's Liberty = the spec's flow corner; the CIDRA
    Liberty of each corner in its ADDITIONAL_*_LIBS (kit: none); RCX_RULES = the flow
    corner's RC; no CORNERS (ORFS would time others)."""
    out = []
    if v["DESIGN_NAME"] != spec["design"]:
        out.append(f"DESIGN_NAME {v['DESIGN_NAME']}, spec {spec['design']}")
    if not _same([v["SDC_FILE"]], [resolve(spec["sdc"])]):
        out.append(f"SDC_FILE {v['SDC_FILE']}, spec {spec['sdc']}")
    fc = spec["flow_corner"]
    for corner, lib in spec["liberty"].items():
        files = [resolve(f) for f in lib["files"]]
        platform = [f for f in files if not str(f).startswith(str(ROOT))]
        cidra = [f for f in files if str(f).startswith(str(ROOT))]
        want = files if kind == "cidra" else platform
        var = {"typ": "TYP_LIB_FILES", "slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}[corner]
        if not _same(v[var].split(), want):
            out.append(f"{var} = {v[var]}, spec ({kind}) {' '.join(map(str, want))}")
        add = v[lib["flow_variable"]].split()
        if not _same(add, cidra if kind == "cidra" else []):
            out.append(f"{lib['flow_variable']} = {' '.join(add) or '(empty)'}, spec ({kind}) "
                       f"{' '.join(map(str, cidra)) if kind == 'cidra' else '(empty)'}")
    want = [resolve(f) for f in spec["liberty"][fc["liberty"]]["files"]]
    if kind == "kit":
        want = [f for f in want if not str(f).startswith(str(ROOT))]
    if not _same(v["LIB_FILES"].split(), want):
        out.append(f"LIB_FILES (the flow's timing) = {v['LIB_FILES']}, spec flow corner "
                   f"{fc['liberty']}: {' '.join(map(str, want))}")
    if not _same([v["RCX_RULES"]], [resolve(spec["rc"][fc["rc"]]["rules"])]):
        out.append(f"RCX_RULES = {v['RCX_RULES']}, spec flow corner RC {fc['rc']}: "
                   f"{spec['rc'][fc['rc']]['rules']}")
    if v["CORNERS"]:
        out.append(f"CORNERS = {v['CORNERS']}: the spec times one flow corner")
    return out


# ------------------------------------------------------------------ Liberty

def _lib_header(path: Path) -> dict:
    with open(path) as f:
        head = f.read(20000)
    get = {}
    for key in ("nom_voltage", "nom_temperature", "default_max_transition", "default_max_capacitance",
                "default_max_fanout"):
        m = re.search(rf"^\s*{key}\s*:\s*(-?[\d.]+)\s*;", head, re.M)
        get[key] = float(m.group(1)) if m else None
    return get


def liberty_problems(spec: dict) -> list:
    """Each corner's Liberty files: their voltage and temperature are the corner's, their
    default max transition / capacitance are the spec's limits, and the max fanout (where
    a file sets one) is the spec's."""
    out = []
    lim = spec["limits"]
    for corner, lib in spec["liberty"].items():
        for ref in lib["files"]:
            f = resolve(ref)
            if not f.is_file():
                out.append(f"{corner}: {ref} not found")
                continue
            h = _lib_header(f)
            if h["nom_voltage"] is None or abs(h["nom_voltage"] - lib["voltage"]) > 1e-6:
                out.append(f"{corner}: {f.name} nom_voltage {h['nom_voltage']}, spec {lib['voltage']}")
            if h["nom_temperature"] is None or abs(h["nom_temperature"] - lib["temperature"]) > 1e-6:
                out.append(f"{corner}: {f.name} nom_temperature {h['nom_temperature']}, "
                           f"spec {lib['temperature']}")
            if h["default_max_transition"] != lim["max_transition_ns"]:
                out.append(f"{corner}: {f.name} default_max_transition {h['default_max_transition']}, "
                           f"spec {lim['max_transition_ns']}")
            if h["default_max_capacitance"] != lim["max_capacitance_pf"]:
                out.append(f"{corner}: {f.name} default_max_capacitance {h['default_max_capacitance']}, "
                           f"spec {lim['max_capacitance_pf']}")
            if h["default_max_fanout"] not in (None, lim["max_fanout"]):
                out.append(f"{corner}: {f.name} default_max_fanout {h['default_max_fanout']}, "
                           f"spec {lim['max_fanout']}")
    return out


def rc_problems(spec: dict) -> list:
    """Each used RC's rules file exists and is byte-equal to the kit file it names."""
    out = []
    for name, rc in spec["rc"].items():
        f = resolve(rc["rules"])
        if not f.is_file():
            out.append(f"rc {name}: {rc['rules']} not found")
            continue
        if "same_as" in rc:
            g = resolve(rc["same_as"])
            if not g.is_file() or g.read_bytes() != f.read_bytes():
                out.append(f"rc {name}: {rc['rules']} differs from {rc['same_as']}")
    return out


# ------------------------------------------------------------------ compare.py

def pairing_problems(tcl_by_corner: dict, spec: dict) -> list:
    """The OpenROAD scripts of block/compare.py, {corner: Tcl text}: every spec corner has
    one; it reads exactly the corner's Liberty files, extracts with exactly the corner's
    RC rules, reads back the SPEF it wrote (and no other), and sets no derate."""
    out = []
    if set(tcl_by_corner) != set(spec["corners"]):
        out.append(f"compare.py corners {sorted(tcl_by_corner)}, spec {sorted(spec['corners'])}")
    for corner, tcl in tcl_by_corner.items():
        if corner not in spec["corners"]:
            continue
        c = spec["corners"][corner]
        libs = re.findall(r"^\s*read_liberty\s+\{?([^}\s]+)\}?", tcl, re.M)
        want = [resolve(f) for f in spec["liberty"][c["liberty"]]["files"]]
        if not _same(libs, want):
            out.append(f"{corner}: compare.py reads Liberty {[Path(x).name for x in libs]}, "
                       f"spec {c['liberty']}: {[p.name for p in want]}")
        rules = re.findall(r"extract_parasitics\s+(?:.*\s)?-ext_model_file\s+\{?([^}\s]+)\}?", tcl)
        want_rc = resolve(spec["rc"][c["rc"]]["rules"])
        if not _same(rules, [want_rc]):
            out.append(f"{corner}: compare.py extracts with {[Path(x).name for x in rules]}, "
                       f"spec RC {c['rc']}: {want_rc.name}")
        wrote = re.findall(r"^\s*write_spef\s+\{?([^}\s]+)\}?", tcl, re.M)
        read = re.findall(r"^\s*read_spef\s+\{?([^}\s]+)\}?", tcl, re.M)
        if len(read) != 1 or read != wrote:
            out.append(f"{corner}: compare.py reads SPEF {read}, not (only) the one it extracted {wrote}")
        der = re.findall(r"^\s*set_timing_derate.*$", tcl, re.M)
        if sorted(x.strip() for x in der) != sorted(spec["derates"]):
            out.append(f"{corner}: compare.py sets derates {der}, spec {spec['derates']}")
    return out
