"""Tcl that the primitives write"""

import re

from nepcorr.primitives import DiffPair, PTapRing, SwitchQuad


def generator_calls(tcl: str, device: str) -> list[dict]:
    pattern = re.compile(
        rf"sky130::sky130_fd_pr__{device}_01v8_draw \[dict merge "
        rf"\[sky130::sky130_fd_pr__{device}_01v8_defaults\] \[dict create ([^\]]*)\]\]")
    calls = []
    for match in pattern.finditer(tcl):
        words = match.group(1).split()
        calls.append(dict(zip(words[::2], words[1::2])))
    return calls


def test_diff_pair_calls_nfet_generator_with_its_sizes():
    print("checking the default pair's generator calls")
    calls = generator_calls(DiffPair().magic_tcl(), "nfet")
    assert len(calls) == 4 + 4 + 2
    for call in calls:
        assert float(call["w"]) == 2.0
        assert float(call["l"]) == 0.15
        assert call["nf"] == "1"
        assert call["guard"] == "0"


def test_pmos_pair_calls_pfet_generator_only():
    tcl = DiffPair(device="pmos", w=3.0, l=0.5, fingers=2).magic_tcl()
    assert generator_calls(tcl, "nfet") == []
    calls = generator_calls(tcl, "pfet")
    assert len(calls) == 2 + 2 + 2
    assert {float(call["w"]) for call in calls} == {3.0}
    assert {float(call["l"]) for call in calls} == {0.5}


def test_each_finger_has_exactly_one_gate_contact():
    for call in generator_calls(SwitchQuad().magic_tcl(), "nfet"):
        assert int(call["topc"]) + int(call["botc"]) == 1


def test_quad_calls_generator_for_sixteen_fingers_and_two_dummies():
    calls = generator_calls(SwitchQuad().magic_tcl(), "nfet")
    assert len(calls) == 18
    assert {float(call["l"]) for call in calls} == {0.5}
    assert {float(call["w"]) for call in calls} == {1.5}


def test_ring_draws_taps_contacts_and_metal_without_devices():
    tcl = PTapRing().magic_tcl()
    assert "_draw" not in tcl
    for layer in ("psd", "psc", "li", "mcon", "m1"):
        assert re.search(rf"^\s*paint {layer}$", tcl, re.MULTILINE), layer


def test_every_port_is_labelled_on_metal():
    for cell in (DiffPair(), DiffPair(joined_gates=True), SwitchQuad(), PTapRing()):
        tcl = cell.magic_tcl()
        labels = re.findall(r"label (\S+) c (m1|m2)\n\s*port make (\d+)", tcl)
        assert [name for name, _, _ in labels] != []
        assert sorted(name for name, _, _ in labels) == sorted(cell.ports()), cell.cell
        assert sorted(int(index) for _, _, index in labels) == list(range(1, len(labels) + 1))
