"""Why a KLayout LVS run did not match.  The kit's log says only "Netlists don't match"
(and "Port mismatch" lines); the reason is in the LVS database (KLayout's lvsdb, written
beside the log): its cross-reference section pairs every layout net, pin and device with
the reference one and a status, and carries the comparer's messages."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Device:
    name: str             # layout: M$<id> as in the extracted netlist; reference: the schematic's
    model: str
    terminals: dict       # terminal (S, G, D, B ...) -> net name


@dataclass
class LvsDetail:
    """What the comparison of one LVS run reported."""
    messages: list = field(default_factory=list)   # (severity E/W/I, text)
    ports: list = field(default_factory=list)      # (layout net, reference pin) of "Port mismatch"
    nets: list = field(default_factory=list)       # layout nets without a matching reference net
    ref_nets: list = field(default_factory=list)   # reference nets without a matching layout net
    devices: list = field(default_factory=list)    # layout Devices left unmatched
    ref_devices: list = field(default_factory=list)
    layout_devices: list = field(default_factory=list)   # every layout Device of the top circuit

    def text(self) -> str:
        return "\n".join(f"{sev} {t}" for sev, t in self.messages)


_TOKEN = re.compile(r"\s*(?:(\()|(\))|'((?:[^'\\]|\\.)*)'|([^\s()']+))")


def _sexpr(text: str) -> list:
    """An lvsdb text as nested lists: a group `K(a b)` becomes ['K', 'a', 'b'], an
    unnamed `(a b)` becomes [None, 'a', 'b']."""
    stack, cur, pos, prev_word = [], [None], 0, False
    end = len(text)
    while pos < end:
        if text[pos] in " \t\r\n":
            pos += 1
            prev_word = False
            continue
        if text[pos] == "#":                     # comment line
            pos = text.find("\n", pos)
            pos = end if pos < 0 else pos
            continue
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise ValueError(f"lvsdb: cannot read at offset {pos}: {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1):
            name = cur.pop() if prev_word else None
            stack.append(cur)
            cur = [name]
        elif m.group(2):
            if not stack:
                raise ValueError("lvsdb: unbalanced ')'")
            done, cur = cur, stack.pop()
            cur.append(done)
        elif m.group(3) is not None:
            cur.append(re.sub(r"\\(.)", r"\1", m.group(3)))
        else:
            cur.append(m.group(4))
        prev_word = m.group(4) is not None and pos < end and text[pos] == "("
    if stack:
        raise ValueError("lvsdb: unbalanced '('")
    return cur[1:]


def _groups(node: list, kind: str) -> list:
    return [g for g in node[1:] if isinstance(g, list) and g[0] == kind]


def _circuit(section: list, name: str, layout: bool) -> tuple:
    """(net id -> name, device id -> Device) of circuit `name` in a J( or H( section."""
    classes = {g[1]: g[2] for g in _groups(section, "D") if len(g) > 2}   # abstract -> class
    xs = [x for x in _groups(section, "X") if x[1] == name]
    if not xs:
        raise ValueError(f"lvsdb: circuit {name} not found")
    nets = {}
    for n in _groups(xs[0], "N"):
        label = _groups(n, "I")
        nets[n[1]] = label[0][1] if label else f"${n[1]}"
    devices = {}
    for d in _groups(xs[0], "D"):
        label = _groups(d, "I")
        dname = f"M${d[1]}" if layout else (label[0][1] if label else f"#{d[1]}")
        terms = {t[1]: nets.get(t[2], f"${t[2]}") for t in _groups(d, "T")}
        devices[d[1]] = Device(dname, classes.get(d[2], d[2]), terms)
    return nets, devices


def read_lvsdb(path: Path) -> LvsDetail:
    """The comparison result of the top circuit of a KLayout lvsdb."""
    tree = _sexpr(Path(path).read_text())
    secs = {g[0]: g for g in tree if isinstance(g, list)}
    if not {"J", "H", "Z"} <= set(secs):
        raise ValueError(f"{path}: not an LVS database (sections {sorted(secs)})")
    det = LvsDetail()
    for x in _groups(secs["Z"], "X"):
        lay, ref = x[1], x[2]
        lnets, ldevs = _circuit(secs["J"], lay, True) if lay != "()" else ({}, {})
        rnets, rdevs = _circuit(secs["H"], ref, False) if ref != "()" else ({}, {})
        det.layout_devices += list(ldevs.values())
        for log in _groups(x, "L"):
            for m in _groups(log, "M"):
                sev = m[1]
                text = " ".join(b[1] for b in _groups(m, "B") if len(b) > 1)
                det.messages.append((sev, text))
                pm = re.fullmatch(r"Port mismatch '(.*)' vs\. '(.*)'", text)
                if pm:
                    det.ports.append(pm.groups())
        for z in _groups(x, "Z"):
            for g in z[1:]:
                if not isinstance(g, list) or g[0] not in ("N", "D") or g[-1] == "1":
                    continue
                a, b = (None if isinstance(v, list) else v for v in g[1:3])
                if g[0] == "N":
                    det.nets += [lnets[a]] if a else []
                    det.ref_nets += [rnets[b]] if b else []
                else:
                    det.devices += [ldevs[a]] if a else []
                    det.ref_devices += [rdevs[b]] if b else []
    return det


def lvs_detail(result) -> LvsDetail:
    """What the comparison reported for an LvsResult (its lvsdb beside the log)."""
    path = Path(result.log_path).parent / f"{result.cell}.lvsdb"
    if not path.is_file():
        raise FileNotFoundError(f"LVS database not found: {path}")
    return read_lvsdb(path)
