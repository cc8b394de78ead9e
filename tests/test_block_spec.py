"""The block's timing spec (block/spec.json) against the files that set its timing, each
read the way its tool reads it (block/blockspec.py), with no ORFS run (seconds):

* block/constraint.sdc, as OpenSTA reads it on the block netlist (write_sdc): the clock
  period, the input and output delays on every port, no derate, nothing else;
* block/config.mk and block/config_kit.mk, as ORFS's Makefile evaluates them: the SDC,
  the Liberty of every corner (the CIDRA typ, slow and fast files), the flow's own
  timing corner (typ Liberty, the nominal RCX rules);
* the Liberty files: each corner's voltage and temperature, the max slew / cap /
  fanout limits the spec states;
* block/compare.py's OpenROAD scripts: which Liberty on which OpenRCX rules per corner.

Each check must also fail on a mismatched copy: a period 1 ps off, a derate, an SDC
limit or a split IO delay added; a config with the typ Liberty as its slow one or no
fast one, or the slow one as its typ (the flow's own timing); compare.py timing a
corner on another Liberty or other RC rules than the spec pairs, or the spec pairing
the slow Liberty with another RC than compare.py uses."""
import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))
import blockspec  # noqa: E402
import compare  # noqa: E402

SPEC = blockspec.load()
SDC = ROOT / "block" / "constraint.sdc"


def _sdc(text: str, tmp_path: Path) -> list:
    f = tmp_path / "constraint.sdc"
    f.write_text(text)
    written, ports = blockspec.sdc_as_read(f, SPEC)
    return blockspec.sdc_problems(written, ports, SPEC)


# ------------------------------------------------------------------ the spec itself

def test_spec_values():
    """What the spec states (block/README.md repeats none of it by hand)."""
    assert SPEC["clock"] == {"name": "core_clock", "port": "clk", "period_ns": 5.0}
    assert SPEC["input_delay"]["ns"] == SPEC["output_delay"]["ns"] == 1.0
    assert SPEC["derates"] == []
    assert set(SPEC["corners"]) == {"typ", "slow", "fast"}
    assert {c["liberty"] for c in SPEC["corners"].values()} == {"typ", "slow", "fast"}
    assert SPEC["flow_corner"]["liberty"] == "typ"
    assert not set(SPEC["rejected_rc"]) & set(SPEC["rc"])


def test_spec_paths_resolve_from_the_environment(monkeypatch):
    assert all(p.is_file() for c in compare.pairing(SPEC).values() for p in c[0] + [c[1]])
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(blockspec.SpecError, match="FLOW_HOME is not set"):
        compare.pairing(SPEC)


def test_liberty_and_rc_files_are_the_spec():
    """Each corner's Liberty: its voltage and temperature, default max transition 2.5074 ns,
    max capacitance 0.3 pF, max fanout 8 (where set); the nominal rules = the kit's file."""
    assert blockspec.liberty_problems(SPEC) == []
    assert blockspec.rc_problems(SPEC) == []


def test_liberty_check_catches_a_wrong_corner_file():
    spec = json.loads(json.dumps(SPEC))
    spec["liberty"]["slow"]["files"][1] = "lib/cidra_typ_1p20V_25C.lib"
    probs = blockspec.liberty_problems(spec)
    assert any("cidra_typ_1p20V_25C.lib nom_voltage 1.2, spec 1.08" in p for p in probs), probs


# ------------------------------------------------------------------ SDC

def test_sdc_is_the_spec():
    written, ports = blockspec.sdc_as_read(SDC, SPEC)
    assert blockspec.sdc_problems(written, ports, SPEC) == []
    assert "clk" in ports and len([p for p, d in ports.items() if d == "output"]) == 9


@pytest.mark.parametrize("name, edit, expect", [
    ("period 5.001", lambda t: t.replace("set clk_period 5.0", "set clk_period 5.001"),
     "clock period 5.001 ns, spec 5.0 ns"),
    ("period 4.999", lambda t: t.replace("set clk_period 5.0", "set clk_period 4.999"),
     "clock period 4.999 ns, spec 5.0 ns"),
    ("derate", lambda t: t + "set_timing_derate -late 1.05\n", "derates ['set_timing_derate -late 1.050000']"),
    ("max transition", lambda t: t + "set_max_transition 0.5 [current_design]\n",
     "SDC command not in the spec: set_max_transition"),
    ("uncertainty", lambda t: t + "set_clock_uncertainty 0.1 [get_clocks core_clock]\n",
     "SDC command not in the spec: set_clock_uncertainty"),
    ("input delay 0.21", lambda t: t.replace("$clk_period * 0.2] -clock core_clock [all_inputs",
                                             "$clk_period * 0.21] -clock core_clock [all_inputs"),
     "input delay on raddr[0]: 1.05 ns"),
    ("input delay -max only", lambda t: t.replace("set_input_delay [expr", "set_input_delay -max [expr"),
     "IO delay not as the spec has it"),
    ("output delay on rdata only", lambda t: t.replace("[all_outputs]", "[get_ports rdata*]"),
     "no output delay on rd32"),
])
def test_sdc_mismatch_fails(name, edit, expect, tmp_path):
    text = SDC.read_text()
    bad = edit(text)
    assert bad != text
    probs = _sdc(bad, tmp_path)
    assert any(expect in p for p in probs), probs


def test_sdc_boundary_period_passes_unchanged(tmp_path):
    """The same SDC rewritten (period as a literal 5.000, delays as literals): passes."""
    text = ("current_design rf16x8\ncreate_clock -name core_clock -period 5.000 [get_ports clk]\n"
            "set_input_delay 1.000 -clock core_clock [all_inputs -no_clocks]\n"
            "set_output_delay 1.000 -clock core_clock [all_outputs]\n")
    assert _sdc(text, tmp_path) == []


# ------------------------------------------------------------------ flow configs

@pytest.mark.parametrize("config, kind", [("config.mk", "cidra"), ("config_kit.mk", "kit")])
def test_flow_config_is_the_spec(config, kind, tmp_path):
    v = blockspec.flow_vars(ROOT / "block" / config, tmp_path / "work")
    assert blockspec.config_problems(v, SPEC, kind) == []


@pytest.mark.parametrize("name, edit, expect", [
    ("slow Liberty = typ", lambda t: t.replace("lib/cidra_slow_1p08V_125C.lib", "lib/cidra_typ_1p20V_25C.lib"),
     "ADDITIONAL_SLOW_LIBS"),
    ("no fast Liberty", lambda t: re.sub(r"^export ADDITIONAL_FAST_LIBS.*\n", "", t, flags=re.M),
     "ADDITIONAL_FAST_LIBS = (empty)"),
    ("other SDC", lambda t: t.replace("$(BLOCK_DIR)/constraint.sdc", "$(BLOCK_DIR)/other.sdc"), "SDC_FILE"),
    ("typ Liberty = slow", lambda t: t.replace("ADDITIONAL_TYP_LIBS  = $(CIDRA_ROOT)/lib/cidra_typ_1p20V_25C.lib",
                                               "ADDITIONAL_TYP_LIBS  = $(CIDRA_ROOT)/lib/cidra_slow_1p08V_125C.lib"),
     "LIB_FILES (the flow's timing)"),
])
def test_flow_config_mismatch_fails(name, edit, expect, tmp_path):
    """A copy of block/config.mk, edited, evaluated by ORFS with CIDRA_ROOT set to the
    repository (the copy lives elsewhere)."""
    text = (ROOT / "block" / "config.mk").read_text()
    bad = edit(text)
    assert bad != text
    f = tmp_path / "config.mk"
    f.write_text(bad)
    v = blockspec.flow_vars(f, tmp_path / "work", {"CIDRA_ROOT": ROOT})
    probs = blockspec.config_problems(v, SPEC, "cidra")
    assert any(expect in p for p in probs), probs


# ------------------------------------------------------------------ compare.py's pairing

def _tcl(pair=None, kind="cidra") -> dict:
    return {c: compare.corner_tcl(ROOT / "build" / "block", kind, c, pair) for c in SPEC["corners"]}


@pytest.mark.parametrize("kind", ["cidra", "kit"])
def test_compare_pairing_is_the_spec(kind):
    tcl = _tcl(kind=kind)
    assert blockspec.pairing_problems(tcl, SPEC) == []
    for corner, (libs, rules) in compare.pairing(SPEC).items():     # and it names real files
        assert f"-ext_model_file {{{rules}}}" in tcl[corner]
        assert all(f"read_liberty {{{lib}}}" in tcl[corner] for lib in libs)


def _spec_with(**corners) -> dict:
    spec = json.loads(json.dumps(SPEC))
    for corner, pair in corners.items():
        spec["corners"][corner] = dict(zip(("liberty", "rc"), pair))
    spec["rc"].update({k: v for k, v in spec["rejected_rc"].items()})
    return spec


def test_compare_pairing_mismatch_fails():
    # compare.py timing the slow corner on the typ Liberty (its pairing built from a spec copy)
    probs = blockspec.pairing_problems(_tcl(compare.pairing(_spec_with(slow=("typ", "nom")))), SPEC)
    assert any(p.startswith("slow: compare.py reads Liberty") for p in probs), probs
    # ... on the kit's max magic rules instead of the nominal ones
    probs = blockspec.pairing_problems(_tcl(compare.pairing(_spec_with(slow=("slow", "max_magic")))), SPEC)
    assert any(p.startswith("slow: compare.py extracts with ['ihp-sg13g2.max.magic.rules']") for p in probs), probs
    # a spec that pairs the slow Liberty with the max RC, against compare.py's slow Liberty on nominal
    probs = blockspec.pairing_problems(_tcl(), _spec_with(slow=("slow", "max_magic")))
    assert any(p.startswith("slow: compare.py extracts with ['rcx_patterns.rules']") for p in probs), probs
    # a corner missing; the flow's SPEF read instead of the corner's extraction; a derate
    tcl = _tcl()
    assert blockspec.pairing_problems({k: v for k, v in tcl.items() if k != "fast"}, SPEC)
    spef = tcl["slow"].replace("read_spef {", "read_spef {/x/6_final.spef} ;#{")
    assert any("reads SPEF" in p for p in blockspec.pairing_problems({**tcl, "slow": spef}, SPEC))
    der = tcl["typ"].replace("read_sdc", "set_timing_derate -late 1.05\nread_sdc")
    assert any("derates" in p for p in blockspec.pairing_problems({**tcl, "typ": der}, SPEC))
