"""Parameters that the generators can't draw"""

import pytest

from nepcorr.primitives import CascodeMirror, DiffPair, NWellRing, ParameterError, PTapRing, SwitchQuad


@pytest.mark.parametrize("factory", [DiffPair, SwitchQuad, CascodeMirror])
def test_width_just_under_minimum_fails(factory):
    print(f"trying w = 0.41 um on {factory.__name__}")
    with pytest.raises(ParameterError, match="w = 0.41 um is under the minimum of 0.42"):
        factory(w=0.41)


def test_width_at_minimum_is_checked_against_tracks():
    with pytest.raises(ParameterError, match="too narrow for 3 strap tracks"):
        DiffPair(w=0.42)
    assert DiffPair(w=1.06).w == 1.06
    with pytest.raises(ParameterError, match="too narrow"):
        DiffPair(w=1.05)


@pytest.mark.parametrize("factory", [DiffPair, SwitchQuad, CascodeMirror])
def test_length_just_under_minimum_fails(factory):
    with pytest.raises(ParameterError, match="l = 0.14 um is under the minimum of 0.15"):
        factory(l=0.14)
    assert factory(l=0.15).l == 0.15


@pytest.mark.parametrize("factory", [DiffPair, SwitchQuad])
def test_odd_finger_count_fails(factory):
    with pytest.raises(ParameterError, match="fingers = 3 is odd"):
        factory(fingers=3)


def test_size_off_grid_fails():
    with pytest.raises(ParameterError, match="not on the 0.01 um grid"):
        DiffPair(w=2.005)


@pytest.mark.parametrize("factory", [DiffPair, CascodeMirror])
def test_unknown_device_fails(factory):
    with pytest.raises(ParameterError, match="device 'nokit' is not one of nmos, pmos"):
        factory(device="nokit")


@pytest.mark.parametrize("factory", [DiffPair, SwitchQuad, CascodeMirror, PTapRing, NWellRing])
def test_unknown_kit_fails(factory):
    with pytest.raises(ParameterError, match="kit 'nokit' is not supported"):
        factory(kit="nokit")


@pytest.mark.parametrize("pattern", ["AAB", "", "ABCD", "AABB A"])
def test_pattern_that_does_not_split_evenly_fails(pattern):
    with pytest.raises(ParameterError, match="pattern"):
        DiffPair(pattern=pattern, fingers=4)


def test_non_numeric_size_fails():
    with pytest.raises(ParameterError, match="must be a number"):
        DiffPair(w="2u")
    with pytest.raises(ParameterError, match="whole number"):
        SwitchQuad(fingers=4.0)


@pytest.mark.parametrize("factory", [PTapRing, NWellRing])
def test_ring_too_small_for_contacts_fails(factory):
    with pytest.raises(ParameterError, match="under the minimum"):
        factory(width=0.53, height=10)
    assert factory(width=0.54, height=0.54).width == 0.54


def test_plan_with_crossing_gate_bars_fails():
    from nepcorr.primitives.row import TOP, Finger, MosRow

    fingers = [Finger("A", "GA", TOP), Finger("B", "GB", TOP), Finger("A", "GA", TOP), Finger("B", "GB", TOP)]
    with pytest.raises(ParameterError, match="gate metal of GA and GB would touch"):
        MosRow("nmos", 2.0, 0.5, fingers, ["S", "DA", "S", "DB", "S"], ["DA", "S", "DB"])
