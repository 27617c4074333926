"""Cascode mirror: finger plan, netlist and parameters"""

from collections import Counter

import pytest

from conftest import devices
from nepcorr.primitives import CascodeMirror, ParameterError
from nepcorr.primitives.cascode_mirror import centred_sequence


def test_default_ports_and_ratio():
    print("reading the default mirror's netlist")
    mirror = CascodeMirror()
    circuit, rows = devices(mirror)
    assert circuit.ports == ["IN", "OUT", "VC", "S", "VDD"]
    assert mirror.ratio == 6
    counts = Counter(row["name"].split("_")[0] for row in rows)
    assert counts == {"XMR": 2, "XCR": 2, "XMO": 12, "XCO": 12, "XD": 2}
    assert {row["model"] for row in rows} == {"sky130_fd_pr__pfet_01v8"}
    assert {(row["W"], row["L"]) for row in rows} == {("1.5", "1")}
    assert {row["b"] for row in rows} == {"VDD"}


def test_each_mirror_finger_feeds_its_own_cascode():
    _, rows = devices(CascodeMirror())
    mirrors = [row for row in rows if row["name"].startswith("XM")]
    cascodes = [row for row in rows if row["name"].startswith("XC")]
    for mirror in mirrors:
        assert mirror["g"] == "IN"
        inner = ({mirror["d"], mirror["s"]} - {"S"}).pop()
        partners = [row for row in cascodes if inner in (row["d"], row["s"])]
        assert len(partners) == 1, inner
        cascode = partners[0]
        assert cascode["g"] == "VC"
        drain = ({cascode["d"], cascode["s"]} - {inner}).pop()
        assert drain == ("IN" if mirror["name"].startswith("XMR") else "OUT")


def test_mirror_without_cascodes_is_diode_connected():
    circuit, rows = devices(CascodeMirror(device="nmos", cascode=False, ref_fingers=2, out_fingers=4))
    assert circuit.ports == ["IN", "OUT", "S", "VSS"]
    for row in rows:
        if row["name"].startswith("XMR"):
            assert row["g"] == "IN" and {row["d"], row["s"]} == {"IN", "S"}
        elif row["name"].startswith("XMO"):
            assert row["g"] == "IN" and {row["d"], row["s"]} == {"OUT", "S"}
        else:
            assert (row["d"], row["g"], row["s"]) == ("S", "S", "S")


@pytest.mark.parametrize("reference, output", [(1, 6), (2, 4), (2, 1), (4, 4), (1, 2), (3, 4), (6, 1)])
def test_reference_and_output_share_a_centroid(reference, output):
    sequence = centred_sequence(reference, output)
    print(f"{reference}:{output} -> {sequence}")
    assert sequence.count("R") == reference and sequence.count("O") == output
    assert sequence == sequence[::-1]


@pytest.mark.parametrize("reference, output", [(1, 5), (3, 1)])
def test_odd_reference_with_even_total_is_refused(reference, output):
    with pytest.raises(ParameterError, match="can't share one centroid"):
        centred_sequence(reference, output)


def test_finger_counts_must_be_even():
    with pytest.raises(ParameterError, match="ref_fingers = 1 is under the minimum of 2"):
        CascodeMirror(ref_fingers=1)
    with pytest.raises(ParameterError, match="out_fingers = 11 is odd"):
        CascodeMirror(out_fingers=11)
    with pytest.raises(ParameterError, match="can't share one centroid"):
        CascodeMirror(ref_fingers=2, out_fingers=10)


def test_width_needs_three_tracks():
    with pytest.raises(ParameterError, match="too narrow for 3 strap tracks"):
        CascodeMirror(w=1.05)
    assert CascodeMirror(w=1.06).w == 1.06


def test_footprint_grows_with_the_output_by_the_pitch():
    small, large = CascodeMirror(out_fingers=12), CascodeMirror(out_fingers=16)
    assert large.bbox().width - small.bbox().width == pytest.approx(4 * 2 * 1.29)
