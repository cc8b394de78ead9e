"""Liberty view: a writer for the characterisation results of cidra.flow.charlib, and a
small reader (for the kit's templates and for re-checking our own tables).

The library header follows the kit's sg13g2_stdcell Liberty (units, thresholds,
nom_* values, operating_conditions, lu_table_template names); the values of the
header come from the corner that was simulated and from the templates read from the
kit file at run time.  Units: time ns, capacitance pF, leakage pW, energy pJ
(internal power tables: capacitive_load_unit x voltage_unit^2).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

# ------------------------------------------------------------------ data model


@dataclass
class Table:
    kind: str                 # cell_rise, rise_transition, rise_constraint, rise_power ...
    template: str             # lu_table_template / power_lut_template name
    index_1: list
    values: list              # 1-D (one index) or 2-D (rows over index_1)
    index_2: list | None = None


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    tables: list                      # [Table]
    timing_sense: str | None = None
    when: str | None = None
    sdf_cond: str | None = None


@dataclass
class Power:
    tables: list                      # [Table] rise_power / fall_power
    related_pin: str | None = None
    when: str | None = None


@dataclass
class Pin:
    name: str
    direction: str                    # input | output
    attrs: dict = field(default_factory=dict)   # ordered: capacitance, clock, function ...
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float | None
    footprint: str
    leakage: list                     # [(when or None, pW)]
    pins: list = field(default_factory=list)
    flags: dict = field(default_factory=dict)   # dont_touch, dont_use, is_decap_cell ...
    comment: str = ""


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    process: float
    templates: dict                   # name -> ("lu"|"power", [variables], [indices])
    cells: list
    comment: str = ""
    slew_lower: float = 20
    slew_upper: float = 80
    delay_threshold: float = 50

# ------------------------------------------------------------------ writer


def _num(x: float) -> str:
    if x != x:                        # NaN must never reach a table
        raise ValueError("NaN in a Liberty table")
    if x == 0:
        x = 0.0                       # no "-0"
    return f"{x:.6g}"


def _idx(v) -> str:
    return '("' + ", ".join(_num(x) for x in v) + '")'


def _q(s: str) -> str:
    return '"' + s.replace('"', "'") + '"'


def _table(t: Table, ind: str) -> list:
    out = [f"{ind}{t.kind} ({t.template}) {{", f"{ind}  index_1 {_idx(t.index_1)};"]
    if t.index_2 is not None:
        out.append(f"{ind}  index_2 {_idx(t.index_2)};")
    rows = t.values if isinstance(t.values[0], (list, tuple)) else [t.values]
    out.append(f"{ind}  values ( \\")
    for k, r in enumerate(rows):
        out.append(f'{ind}    "{", ".join(_num(x) for x in r)}"' + (", \\" if k < len(rows) - 1 else " \\"))
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def _attr(k, v) -> str:
    if isinstance(v, bool):
        return f"{k} : {'true' if v else 'false'};"
    if isinstance(v, (int, float)):
        return f"{k} : {_num(v)};"
    if isinstance(v, tuple):          # complex attribute, e.g. rise_capacitance_range
        return f"{k} ({', '.join(_num(x) for x in v)});"
    if k in ("timing_type", "timing_sense"):
        return f"{k} : {v};"
    return f"{k} : {_q(str(v))};"


def _pin(p: Pin) -> list:
    ind = "    "
    out = [f"{ind}pin ({p.name}) {{", f"{ind}  direction : {_q(p.direction)};"]
    out += [f"{ind}  {_attr(k, v)}" for k, v in p.attrs.items()]
    for t in p.timings:
        out.append(f"{ind}  timing () {{")
        out.append(f"{ind}    related_pin : {_q(t.related_pin)};")
        if t.sdf_cond:
            out.append(f"{ind}    sdf_cond : {_q(t.sdf_cond)};")
        if t.timing_sense:
            out.append(f"{ind}    timing_sense : {t.timing_sense};")
        out.append(f"{ind}    timing_type : {t.timing_type};")
        if t.when:
            out.append(f"{ind}    when : {_q(t.when)};")
        for tb in t.tables:
            out += _table(tb, ind + "    ")
        out.append(f"{ind}  }}")
    for pw in p.powers:
        out.append(f"{ind}  internal_power () {{")
        if pw.related_pin:
            out.append(f"{ind}    related_pin : {_q(pw.related_pin)};")
        if pw.when:
            out.append(f"{ind}    when : {_q(pw.when)};")
        for tb in pw.tables:
            out += _table(tb, ind + "    ")
        out.append(f"{ind}  }}")
    out.append(f"{ind}}}")
    return out


def _cell(c: Cell) -> list:
    out = []
    if c.comment:
        out.append("  /* " + c.comment.replace("*/", "* /").replace("\n", "\n     ") + " */")
    out.append(f"  cell ({c.name}) {{")
    if c.area is not None:
        out.append(f"    area : {_num(c.area)};")
    out.append(f"    cell_footprint : {_q(c.footprint)};")
    total = sum(v for _, v in c.leakage) / len(c.leakage) if c.leakage else 0.0
    out.append(f"    cell_leakage_power : {_num(total)};")
    out += [f"    {_attr(k, v)}" for k, v in c.flags.items()]
    for when, v in c.leakage:
        if when is None:
            continue
        out += ["    leakage_power () {", f"      value : {_num(v)};",
                f"      when : {_q(when)};", "    }"]
    for p in c.pins:
        out += _pin(p)
    out.append("  }")
    return out


def write_liberty(lib: Library) -> str:
    v, t, p = lib.voltage, lib.temperature, lib.process
    maxslew = max(max(ix[-1]) for _, _, ix in lib.templates.values())
    loads = [ix[1] for kind, var, ix in lib.templates.values()
             if kind == "lu" and len(ix) == 2 and var[1] == "total_output_net_capacitance"]
    maxcap = max(l[-1] for l in loads)
    out = ["/*", *(" " + l for l in lib.comment.splitlines()), "*/", "",
           f"library ({lib.name}) {{",
           f"  comment : {_q('CIDRA standard cells, characterised with ngspice and the IHP SG13G2 models')};",
           "  delay_model : table_lookup;",
           "  capacitive_load_unit (1,pf);",
           '  current_unit : "1uA";',
           '  leakage_power_unit : "1pW";',
           '  pulling_resistance_unit : "1kohm";',
           '  time_unit : "1ns";',
           '  voltage_unit : "1V";',
           "  default_cell_leakage_power : 0;",
           "  default_fanout_load : 1;",
           "  default_inout_pin_cap : 0;",
           "  default_input_pin_cap : 0;",
           "  default_leakage_power_density : 0;",
           f"  default_max_capacitance : {_num(maxcap)};",
           f"  default_max_transition : {_num(maxslew)};",
           "  default_output_pin_cap : 0;",
           "  in_place_swap_mode : match_footprint;",
           f"  input_threshold_pct_fall : {_num(lib.delay_threshold)};",
           f"  input_threshold_pct_rise : {_num(lib.delay_threshold)};",
           f"  nom_process : {_num(p)};",
           f"  nom_temperature : {_num(t)};",
           f"  nom_voltage : {_num(v)};",
           f"  output_threshold_pct_fall : {_num(lib.delay_threshold)};",
           f"  output_threshold_pct_rise : {_num(lib.delay_threshold)};",
           "  slew_derate_from_library : 1;",
           f"  slew_lower_threshold_pct_fall : {_num(lib.slew_lower)};",
           f"  slew_lower_threshold_pct_rise : {_num(lib.slew_lower)};",
           f"  slew_upper_threshold_pct_fall : {_num(lib.slew_upper)};",
           f"  slew_upper_threshold_pct_rise : {_num(lib.slew_upper)};",
           f"  operating_conditions ({lib.name}) {{",
           f"    process : {_num(p)};", f"    temperature : {_num(t)};", f"    voltage : {_num(v)};",
           "  }",
           f"  default_operating_conditions : {lib.name};"]
    for name, (kind, var, ix) in lib.templates.items():
        out.append(f"  {'power_lut_template' if kind == 'power' else 'lu_table_template'} ({name}) {{")
        out += [f"    variable_{k + 1} : {vv};" for k, vv in enumerate(var)]
        out += [f"    index_{k + 1} {_idx(i)};" for k, i in enumerate(ix)]
        out.append("  }")
    for c in lib.cells:
        out += _cell(c)
    out.append("}")
    return "\n".join(out) + "\n"

# ------------------------------------------------------------------ reader


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple and complex attributes
    groups: list = field(default_factory=list)

    def find(self, kind, name=None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None) -> "Group":
        got = self.find(kind, name)
        if len(got) != 1:
            raise KeyError(f"{self.kind} {self.args}: {len(got)} {kind} {name or ''} groups")
        return got[0]


_TOK = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


def parse(text: str) -> Group:
    """A Liberty file as a tree of groups (enough for templates and tables)."""
    toks = [t for t in _TOK.findall(text) if not t.startswith("/*") and t != "\\\n"]
    pos = 0

    def val(t):
        return t[1:-1] if t.startswith('"') else t

    def group_body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            pos += 1
            if toks[pos] == ":":                   # simple attribute
                v = toks[pos + 1]
                pos += 2
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
                g.attrs[name] = val(v)
            elif toks[pos] == "(":                 # complex attribute or group
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(val(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g.groups.append(group_body(Group(name, args)))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs[name] = args
            else:
                raise ValueError(f"Liberty parse error near {toks[pos - 2:pos + 3]}")
        return g

    root = Group("root", [])
    group_body(root)
    return root.groups[0]


def floats(s) -> list:
    if isinstance(s, list):
        return [x for part in s for x in floats(part)]
    return [float(x) for x in s.replace(",", " ").split()]


def table_values(tab: Group) -> list:
    """Rows of a table group (list of lists of float)."""
    return [floats(r) for r in tab.attrs["values"]]


def templates(text: str, names: list) -> dict:
    """Named lu_table_template / power_lut_template groups of a Liberty file (read as
    text, without parsing the whole file): name -> (kind, [variables], [indices])."""
    out = {}
    for name in names:
        m = re.search(rf"^\s*(lu_table_template|power_lut_template)\s*\(\s*{re.escape(name)}\s*\)\s*\{{(.*?)\}}",
                      text, re.M | re.S)
        if not m:
            raise KeyError(f"template {name} not found")
        body = m.group(2)
        var = re.findall(r"variable_\d\s*:\s*(\w+)", body)
        ix = [floats(s) for s in re.findall(r'index_\d\s*\(\s*"([^"]*)"\s*\)', body)]
        out[name] = ("power" if m.group(1) == "power_lut_template" else "lu", var, ix)
    return out


def eval_arc(cell: Group, out: str = "Z", clock: str = "CLK") -> Group:
    """The timing group of `out` on the clock's evaluating edge: the edge arc with a
    cell_rise (a mux's output rises only by evaluating; a footless mux's other edge arc
    is its precharge fall).  Its timing_type names the edge: rising_edge | falling_edge."""
    pins = [p for p in cell.find("pin") if p.args[0] == out]
    arcs = [t for p in pins for t in p.find("timing") if t.attrs.get("related_pin") == clock
            and t.attrs.get("timing_type") in ("rising_edge", "falling_edge") and t.find("cell_rise")]
    if len(arcs) != 1:
        raise KeyError(f"cell {cell.args}: {len(arcs)} evaluating {clock}->{out} arcs")
    return arcs[0]


def eval_word(cell: Group, out: str = "Z") -> str:
    """"rising" / "falling": the clock edge `out` is evaluated on (see eval_arc)."""
    return eval_arc(cell, out).attrs["timing_type"].split("_")[0]
