"""Tcl that the primitives write"""

import re

from conftest import generator_calls
from nepcorr.primitives import CascodeMirror, DiffPair, NWellRing, PTapRing, ResetSwitch, SwitchQuad


def calls_of(tcl: str, device: str) -> list[dict]:
    return generator_calls(tcl, f"sky130_fd_pr__{device}_01v8")


def test_diff_pair_calls_nfet_generator_with_its_sizes():
    print("checking the default pair's generator calls")
    calls = calls_of(DiffPair().magic_tcl(), "nfet")
    assert len(calls) == 4 + 4 + 2
    for call in calls:
        assert float(call["w"]) == 2.0
        assert float(call["l"]) == 0.15
        assert call["nf"] == "1"
        assert call["guard"] == "0"


def test_pmos_pair_calls_pfet_generator_only():
    tcl = DiffPair(device="pmos", w=3.0, l=0.5, fingers=2).magic_tcl()
    assert calls_of(tcl, "nfet") == []
    calls = calls_of(tcl, "pfet")
    assert len(calls) == 2 + 2 + 2
    assert {float(call["w"]) for call in calls} == {3.0}
    assert {float(call["l"]) for call in calls} == {0.5}


def test_each_finger_has_exactly_one_gate_contact():
    for call in calls_of(SwitchQuad().magic_tcl(), "nfet"):
        assert int(call["topc"]) + int(call["botc"]) == 1


def test_quad_calls_generator_for_sixteen_fingers_and_two_dummies():
    calls = calls_of(SwitchQuad().magic_tcl(), "nfet")
    assert len(calls) == 18
    assert {float(call["l"]) for call in calls} == {0.5}
    assert {float(call["w"]) for call in calls} == {1.5}


def test_ring_draws_taps_contacts_and_metal_without_devices():
    tcl = PTapRing().magic_tcl()
    assert "_draw" not in tcl
    for layer in ("psd", "psc", "li", "mcon", "m1"):
        assert re.search(rf"^\s*paint {layer}$", tcl, re.MULTILINE), layer


def test_nwell_ring_draws_n_taps_in_nwell():
    tcl = NWellRing().magic_tcl()
    assert "_draw" not in tcl
    for layer in ("nwell", "nsd", "nsc", "li", "mcon", "m1"):
        assert re.search(rf"^\s*paint {layer}$", tcl, re.MULTILINE), layer
    assert not re.search(r"^\s*paint psd$", tcl, re.MULTILINE)


def test_reset_switch_calls_both_generators_finger_by_finger():
    tcl = ResetSwitch().magic_tcl()
    nfets, pfets = calls_of(tcl, "nfet"), calls_of(tcl, "pfet")
    assert len(nfets) == len(pfets) == 4
    assert {float(call["w"]) for call in nfets} == {1.0}
    assert {float(call["w"]) for call in pfets} == {2.0}
    assert {float(call["l"]) for call in nfets + pfets} == {0.15}


def test_every_finger_is_staged_before_any_is_moved_back():
    # A device drawn at the origin after a row is back in place would be moved with it
    lines = ResetSwitch().magic_tcl().splitlines()
    draws = [index for index, line in enumerate(lines) if "_draw " in line]
    moves_back = [index for index, line in enumerate(lines) if line.strip().startswith("move w")]
    assert moves_back and max(draws) < min(moves_back)


def test_cascode_mirror_calls_pfet_generator_for_every_finger():
    calls = calls_of(CascodeMirror().magic_tcl(), "pfet")
    assert len(calls) == 2 * (2 + 12) + 2
    assert {(float(call["w"]), float(call["l"])) for call in calls} == {(1.5, 1.0)}


def test_every_port_is_labelled_on_metal():
    for cell in (DiffPair(), DiffPair(joined_gates=True), SwitchQuad(), PTapRing(), NWellRing(),
                 CascodeMirror(), CascodeMirror(cascode=False), ResetSwitch(), ResetSwitch(kind="nmos"),
                 ResetSwitch(kind="pmos")):
        tcl = cell.magic_tcl()
        labels = re.findall(r"label (\S+) c (m1|m2)\n\s*port make (\d+)", tcl)
        assert [name for name, _, _ in labels] != []
        assert sorted(name for name, _, _ in labels) == sorted(cell.ports()), cell.cell
        assert sorted(int(index) for _, _, index in labels) == list(range(1, len(labels) + 1))
