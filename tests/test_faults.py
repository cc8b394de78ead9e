"""Planted faults: each damaged copy must be caught by its check, and an LVS fault for
the reason planted: the comparer's report (the lvsdb beside the kit's log, read by
cidra.flow.lvsdb.lvs_detail) must name the net, pin or devices the fault touched."""
import re

import pytest

from cidra.cells import CELLS
from cidra.checks import faults
from cidra.flow.abutment import build_groups
from cidra.flow.benches import build_cells
from cidra.flow.lvsdb import lvs_detail
from cidra.flow.signoff import lvs_all, run_benches
from cidra.views.lef import lef_vs_layout, write_lef


def test_drc_catches_spacing_cut(tmp_path):
    bad = faults.drc_spacing()
    found, _ = run_benches(build_groups({bad.name: bad}, ("cell",)), tmp_path)
    assert "M1.b" in {f.category for f in found if f.group and f.group.cell == bad.name}


LVS_FAULTS = {"cut_contact": faults.cut_contact, "leg_cut": faults.leg_cut, "jumper_cut": faults.jumper_cut}
if "cidra_tiehilo" in CELLS:
    LVS_FAULTS["tie_swap"] = faults.tie_swap
if "cidra_spare" in CELLS:
    LVS_FAULTS["spare_swap"] = faults.spare_swap
if "cidra_cpg" in CELLS:
    LVS_FAULTS["cpg_feedback_cut"] = faults.cpg_feedback_cut
    LVS_FAULTS["sspd_feedback_cut"] = faults.sspd_feedback_cut
    LVS_FAULTS["sspd16_feedback_cut"] = faults.sspd16_feedback_cut


RAILS = {"VDD", "VSS"}


def _unnamed(net):
    return net.startswith("$")


def _names(devices):
    return {d.name for d in devices}


def _reason_cut_contact(d):
    # the decap's gates lost their only contact: every device is left unmatched, and its
    # gate sits on an unlabelled layout net that reaches nothing but gates (floating)
    assert _names(d.ref_devices) == {"1.MN0", "1.MP0"}, d.ref_devices
    assert len(d.devices) == len(d.layout_devices) == 2
    gates = {x.terminals["G"] for x in d.devices}
    assert all(_unnamed(g) for g in gates) and gates <= set(d.nets), (gates, d.nets)
    for g in gates:
        assert all(t == "G" for x in d.layout_devices for t, n in x.terminals.items() if n == g), g
    assert {x.terminals["G"] for x in d.ref_devices} == RAILS      # where the gates belong


def _reason_leg_cut(d):
    # legs 0 and 1 off DYN: their select devices unmatched, the piece they share named as
    # the one that would match DYN if joined to it
    assert _names(d.ref_devices) == {"1.L0.S", "1.L1.S"}, d.ref_devices
    assert {x.terminals["G"] for x in d.devices} == {"S0", "S1"}, d.devices
    assert "DYN" in d.nets and "1.DYN" in d.ref_nets, (d.nets, d.ref_nets)
    assert any(re.search(r"Connecting nets (\$\d+ and DYN|DYN and \$\d+) .* net 1\.DYN\b", t)
               for _, t in d.messages), d.text()


def _reason_jumper_cut(d):
    # the split mux's far half cut off: DYN2B named, its keeper and isolation devices unmatched
    assert "DYN2B" in d.nets and "1.DYN2B" in d.ref_nets, (d.nets, d.ref_nets)
    assert ("E", "Net DYN2B is not matching any net from reference netlist") in d.messages, d.text()
    assert _names(d.ref_devices) == {"1.MN2B", "1.M4B"}, d.ref_devices
    assert all("DYN2B" in x.terminals.values() for x in d.devices), d.devices


def _reason_tie_swap(d):
    assert sorted(d.ports) == [("HI", "LO"), ("LO", "HI")], d.text()


def _reason_spare_swap(d):
    # the NAND2 and NOR2 inputs exchanged: their outputs named, the inverter untouched; the
    # unmatched layout devices are the NAND2's with gates on VSS and the NOR2's on VDD
    # (the schematic has them the other way round)
    named = {n for n in d.nets if not _unnamed(n)} - RAILS
    assert named == {"Y_NAND", "Y_NOR"}, d.nets
    assert {n for n in d.ref_nets if "." not in n} - RAILS == {"Y_NAND", "Y_NOR"}, d.ref_nets
    refs = _names(d.ref_devices)
    assert refs and all(re.fullmatch(r"1\.M[NP][1-4]", r) for r in refs), refs     # not MN0/MP0
    assert {"1.MN1", "1.MN2"} & refs and {"1.MP3", "1.MP4"} & refs, refs
    assert all("Y_INV" not in x.terminals.values() for x in d.devices), d.devices
    internal = {}
    for x in d.devices:                        # a stack's inner node belongs to its output
        out = {"Y_NAND", "Y_NOR"} & set(x.terminals.values())
        for n in x.terminals.values():
            if _unnamed(n) and out:
                internal[n] = out.pop()
    for x in d.devices:
        sd = {x.terminals["S"], x.terminals["D"]}
        out = {"Y_NAND", "Y_NOR"} & sd or {internal[n] for n in sd if n in internal}
        assert len(out) == 1, x
        want = {"Y_NAND": "VSS", "Y_NOR": "VDD"}[out.pop()]
        assert x.terminals["G"] == want, x


def _reason_cpg_feedback_cut(d):
    # the CPG's DYN1 pin no longer reaches the feedback: its reference pin pairs with an
    # unlabelled layout net
    assert len(d.ports) == 1 and _unnamed(d.ports[0][0]) and d.ports[0][1] == "DYN1", d.text()


def _reason_sspd_feedback_cut(d):
    # in the mux: DYN1 named, and the unmatched devices are the CPG's DYN1 feedback pair
    assert "DYN1" in d.nets and "1.DYN1" in d.ref_nets, (d.nets, d.ref_nets)
    assert _names(d.ref_devices) == {"1.CPG.TN", "1.CPG.TP"}, d.ref_devices
    assert all(x.terminals["S"] == "1.DYN1" for x in d.ref_devices)
    assert all("DYN1" not in x.terminals.values() for x in d.devices), d.devices


def _reason_sspd16_feedback_cut(d):
    # the 16:1: the cut leaves the CPG's latch and sense gates on a net of their own, so
    # the head's devices on DYN1 (its label) no longer match the schematic's DYN1
    assert "DYN1" in d.nets and "1.DYN1" in d.ref_nets, (d.nets, d.ref_nets)
    assert _names(d.ref_devices) == {"1.INVN1", "1.INVP1", "1.K1", "1.M1", "1.M2", "1.M4", "1.MN2"}, \
        d.ref_devices
    assert all("DYN1" in x.terminals.values() for x in d.devices), d.devices


REASONS = {f: globals()[f"_reason_{f}"] for f in LVS_FAULTS}


@pytest.mark.parametrize("fault", list(LVS_FAULTS))
def test_lvs_catches(tmp_path, fault):
    bad = LVS_FAULTS[fault]()
    result = lvs_all({bad.name: bad}, tmp_path)[bad.name]
    assert not result.match, f"{fault} passed LVS"
    detail = lvs_detail(result)
    assert detail.messages, f"{fault}: LVS failed without a reason in {result.log_path.parent}"
    REASONS[fault](detail)


def test_lvs_detail_of_a_clean_cell_is_empty(tmp_path):
    """The same reader on an unplanted cell: a match, and nothing reported."""
    name = "cidra_tiehilo"
    result = lvs_all({name: CELLS[name].build()}, tmp_path)[name]
    assert result.match, result.reasons
    d = lvs_detail(result)
    assert (d.messages, d.ports, d.nets, d.ref_nets, d.devices, d.ref_devices) == ([],) * 6
    assert len(d.layout_devices) == 3


def test_lef_check_catches_moved_pin():
    layouts = build_cells()
    lef = write_lef(layouts)
    assert lef_vs_layout(lef, layouts) == []
    moved = faults.lef_pin_moved(lef, "cidra_decap_4", "VDD")
    problems = lef_vs_layout(moved, layouts)
    assert problems and "cidra_decap_4: LEF pin VDD" in problems[0]


def test_xor_finds_no_copy_and_catches_one():
    import gdstk
    from cidra.checks.xor import closest_kit_cells
    from cidra.flow.benches import kit_cells
    ours = {n: lay.cell for n, lay in build_cells().items()}
    assert [r.cell for r in closest_kit_cells(ours) if r.equal] == []
    copy = kit_cells(["sg13g2_fill_2"])["sg13g2_fill_2"].copy("cidra_fill_renamed")
    assert closest_kit_cells({"cidra_fill_renamed": copy})[0].equal
