"""Reset switch: dummies, netlist and parameters"""

from collections import Counter

import pytest

from conftest import devices
from nepcorr.primitives import ParameterError, ResetSwitch


def test_default_ports_and_devices():
    print("reading the default switch's netlist")
    circuit, rows = devices(ResetSwitch())
    assert circuit.ports == ["A", "B", "CLK", "CLKB", "VDD", "VSS"]
    counts = Counter(row["name"].split("_")[0] for row in rows)
    assert counts == {"XN": 2, "XNDA": 1, "XNDB": 1, "XP": 2, "XPDA": 1, "XPDB": 1}


def total_width(rows, prefix):
    return sum(float(row["W"]) for row in rows if row["name"].split("_")[0] == prefix)


@pytest.mark.parametrize("half, wide", [("N", 2.0), ("P", 4.0)])
def test_each_node_has_a_half_size_dummy(half, wide):
    _, rows = devices(ResetSwitch())
    assert total_width(rows, "X" + half) == pytest.approx(wide)
    assert total_width(rows, "X" + half + "DA") == pytest.approx(wide / 2)
    assert total_width(rows, "X" + half + "DB") == pytest.approx(wide / 2)
    for row in rows:
        name = row["name"].split("_")[0]
        if name == "X" + half + "DA":
            assert row["d"] == row["s"] == "A"
        if name == "X" + half + "DB":
            assert row["d"] == row["s"] == "B"


def test_dummies_take_the_complementary_clock():
    _, rows = devices(ResetSwitch())
    gates = {row["name"].split("_")[0]: row["g"] for row in rows}
    assert gates["XN"] == "CLK" and gates["XNDA"] == gates["XNDB"] == "CLKB"
    assert gates["XP"] == "CLKB" and gates["XPDA"] == gates["XPDB"] == "CLK"
    bodies = {row["name"][:2]: row["b"] for row in rows}
    assert bodies == {"XN": "VSS", "XP": "VDD"}


def test_switch_joins_a_and_b():
    _, rows = devices(ResetSwitch())
    for row in rows:
        if row["name"].split("_")[0] in ("XN", "XP"):
            assert {row["d"], row["s"]} == {"A", "B"}
            assert row["L"] == "0.15"


@pytest.mark.parametrize("kind, ports, models", [
    ("nmos", ["A", "B", "CLK", "CLKB", "VSS"], {"sky130_fd_pr__nfet_01v8"}),
    ("pmos", ["A", "B", "CLK", "CLKB", "VDD"], {"sky130_fd_pr__pfet_01v8"}),
])
def test_single_device_switches(kind, ports, models):
    circuit, rows = devices(ResetSwitch(kind=kind))
    assert circuit.ports == ports
    assert {row["model"] for row in rows} == models


def test_more_fingers_keep_the_widths():
    _, rows = devices(ResetSwitch(wp=8.0, wn=4.0, fingers=4))
    assert total_width(rows, "XP") == pytest.approx(8.0)
    assert total_width(rows, "XPDA") == pytest.approx(4.0)
    assert total_width(rows, "XNDB") == pytest.approx(2.0)


def test_parameters_just_past_each_limit():
    with pytest.raises(ParameterError, match="kind 'nokit' is not one of"):
        ResetSwitch(kind="nokit")
    with pytest.raises(ParameterError, match="l = 0.14 um is under the minimum"):
        ResetSwitch(l=0.14)
    with pytest.raises(ParameterError, match="wn = 1.55 um does not split into 2 fingers"):
        ResetSwitch(wn=1.55)
    with pytest.raises(ParameterError, match="too narrow for 2 strap tracks"):
        ResetSwitch(wn=1.3)
    assert ResetSwitch(wn=1.32).wn == 1.32
    with pytest.raises(ParameterError, match="fingers = 3 is odd"):
        ResetSwitch(fingers=3)
    with pytest.raises(ParameterError, match="kit 'nokit' is not supported"):
        ResetSwitch(kit="nokit")


def test_halves_sit_side_by_side_without_overlap():
    switch = ResetSwitch()
    (nmos, _), (pmos, dx) = switch.halves
    gap = pmos.outline().moved(dx).x0 - nmos.outline().x1
    assert gap == pytest.approx(0.05)
    assert switch.bbox().width == pytest.approx(nmos.outline().width + 0.05 + pmos.outline().width)
