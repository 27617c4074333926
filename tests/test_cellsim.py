"""ngspice runs of the correlator cell"""

import math
import re
from types import SimpleNamespace

import pytest

from nepcorr import cell, cellsim, pulse
from nepcorr.analysis.switch import hand_ron
from nepcorr.cellsim import CellError

# Allowed deviations of the hand figures from ngspice
CODE_STEP_TOLERANCE = 0.15
RON_TOLERANCE = 0.25

# Time after the RST release at which the end value is read
WINDOW = 5e-9
EDGE = 50e-12


def deviation(hand, simulated):
    return hand / simulated - 1


# Headroom

def hand_point(margins):
    """An operating point with VDS - VDSAT of 0.3 V, or the given margin, on every saturated device."""
    kinds = {device.name: device.kind for device in cell.devices(cell.Design())}
    devices = {}
    for name in cellsim.SATURATED:
        margin = margins.get(name, 0.3)

        # Give the PMOS devices negative VDS and VDSAT, as ngspice prints them
        sign = -1.0 if kinds[name] == "pmos" else 1.0
        devices[name] = {"vds": sign * (0.2 + margin), "vdsat": sign * 0.2}
    return {"devices": devices, "nodes": {}}


@pytest.mark.parametrize("first, second", [(0.08, 0.05), (0.05, 0.08)])
def test_headroom_picks_the_least_margin(first, second):
    print(f"MQ2 at {first * 1e3:.0f} mV and MLP at {second * 1e3:.0f} mV over VDSAT")
    result = cellsim.headroom(hand_point({"MQ2": first, "MLP": second}))
    expected = ("MQ2", first) if first < second else ("MLP", second)
    print(f"  least: {result['any'][1]} at {result['any'][0] * 1e3:.1f} mV")
    assert result["any"][1] == expected[0]
    assert result["any"][0] == pytest.approx(expected[1], abs=1e-12)
    assert result["quad"] == pytest.approx((first, "MQ2"))
    assert result["loads"][1] == "MLP" and result["loads"][0] == pytest.approx(second)


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_headroom_picks_within_a_group(first, second):
    print(f"MQ1 at {first * 1e3:.0f} mV and MQ4 at {second * 1e3:.0f} mV over VDSAT")
    result = cellsim.headroom(hand_point({"MQ1": first, "MQ4": second}))
    expected = "MQ1" if first < second else "MQ4"
    assert result["quad"][1] == expected and result["any"][1] == expected
    assert result["quad"][0] == pytest.approx(min(first, second))


def test_headroom_counts_a_device_out_of_saturation():
    result = cellsim.headroom(hand_point({"MTAIL": -0.03}))
    print(f"MTAIL 30 mV under VDSAT gives {result['any']}")
    assert result["any"][1] == "MTAIL"
    assert result["any"][0] == pytest.approx(-0.03)


def test_bias_margins_take_the_nearer_rail():
    nodes = {node: 0.9 for node in cell.BIAS_NODES}
    nodes["G"], nodes["VCASN"] = 1.75, 0.04
    margins = cellsim.bias_margins({"nodes": nodes})
    print(f"G 50 mV under VDD and VCASN 40 mV over VSS give {margins['G']:.3f} V and {margins['VCASN']:.3f} V")
    assert margins["G"] == pytest.approx(0.05)
    assert margins["VCASN"] == pytest.approx(0.04)
    assert margins["IBIAS"] == pytest.approx(0.9)


def test_bias_margins_with_a_missing_node_fail():
    nodes = {node: 0.9 for node in cell.BIAS_NODES if node != "VDACF"}
    with pytest.raises(CellError, match="VDACF"):
        cellsim.bias_margins({"nodes": nodes})


# Printed values

def test_printed_values_read():
    log = "v(outp) = 1.200000e+00\nNo. of Data Rows : 1\nI(VDD) = -2.5e-03\n"
    values = cellsim.read_printed(log)
    print(f"read {values}")
    assert values == {"v(outp)": 1.2, "i(vdd)": -2.5e-3}
    assert cellsim.need(values, "I(VDD)", "stored log") == -2.5e-3


def test_garbled_number_fails():
    with pytest.raises(CellError, match=r"unreadable number in 'v\(outp\) = 1\.2\.3e'"):
        cellsim.read_printed("v(outp) = 1.200000e+00\nv(outp) = 1.2.3e\n")


def test_missing_name_fails():
    values = cellsim.read_printed("v(outp) = 1.2\n")
    with pytest.raises(CellError, match=r"stored log: ngspice printed no v\(outn\)"):
        cellsim.need(values, "v(outn)", "stored log")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_value_that_is_not_finite_fails(value):
    with pytest.raises(CellError, match="is not finite"):
        cellsim.need({"v(outp)": value}, "v(outp)", "stored log")


@pytest.mark.parametrize("printed", ["nan", "-nan", "NaN"])
def test_printed_nan_fails(printed):
    values = cellsim.read_printed(f"v(outp) = {printed}\n")
    print(f"'v(outp) = {printed}' reads as {values}")
    with pytest.raises(CellError, match=r"v\(outp\)"):
        cellsim.need(values, "v(outp)", "stored log")


# Trim code

@pytest.mark.parametrize("code", [-1, 1024, 512.0, "512"])
def test_code_outside_the_range_fails(code):
    with pytest.raises(CellError, match="outside 0 to 1023"):
        cellsim.check_code(code)


@pytest.mark.parametrize("code", [0, 1023])
def test_code_at_either_end_passes(code):
    assert cellsim.check_code(code) == code


# Reset switch against the hand figure

def hand_switch(design, scale=1.0):
    sizes = SimpleNamespace(wp=design.switch_pw * scale, wn=design.switch_nw * scale, l=design.switch_l,
                            fingers=design.switch_fingers)
    return hand_ron(sizes).ohm


def test_switch_resistance_agrees_with_hand(design, tmp_path):
    simulated = cellsim.switch_resistance(design, "tt", tmp_path)
    hand = hand_switch(design)
    wide = hand_switch(design, 2.0)
    print(f"reset switch {design.switch_pw:g}/{design.switch_nw:g}/{design.switch_l:g} um, "
          f"{design.switch_fingers} fingers")
    print(f"  R_on ngspice {simulated:.1f} ohm, hand {hand:.1f} ohm ({deviation(hand, simulated):+.1%}), "
          f"hand at twice the width {wide:.1f} ohm ({deviation(wide, simulated):+.1%})")
    assert abs(deviation(hand, simulated)) < RON_TOLERANCE
    assert abs(deviation(wide, simulated)) > RON_TOLERANCE


# Code step against a transient of the whole cell

def release_deck(design, code):
    """The cell from its DC point with RST asserted, released at t = 0."""
    lines = cellsim.sources(design, code, reset=True)
    released = {
        "VRST": f"VRST RST 0 pulse({cellsim.VDD:g} 0 0 {EDGE:g} {EDGE:g} 1 2)",
        "VRSTB": f"VRSTB RSTB 0 pulse(0 {cellsim.VDD:g} 0 {EDGE:g} {EDGE:g} 1 2)",
    }
    for name, line in released.items():
        lines, count = re.subn(rf"^{name} .*$", line, lines, flags=re.M)
        assert count == 1, f"cellsim.sources wrote {count} lines for {name}"
    text = f"code step at code {code}\n" + cellsim.header("tt") + cell.subcircuit(design) + lines
    text += f"CLOADP OUTP 0 {cellsim.LOAD_CAP:g}\nCLOADN OUTN 0 {cellsim.LOAD_CAP:g}\n"
    text += cell.instance() + "\n.control\n"
    text += f"tran 2p {WINDOW + 0.2e-9:g}\nlet difference = v(OUTP) - v(OUTN)\n"
    text += f"meas tran start find difference at=0\nmeas tran finish find difference at={WINDOW:g}\n"
    return text + ".endc\n.end\n"


def end_value(design, code, folder):
    values = cellsim.run(release_deck(design, code), folder, f"release at code {code}")
    where = f"release at code {code} in {folder}"
    start, finish = cellsim.need(values, "start", where), cellsim.need(values, "finish", where)
    print(f"  code {code}: OUTP - OUTN {start * 1e3:+.3f} mV at the release, {finish * 1e3:+.3f} mV "
          f"{WINDOW * 1e9:.1f} ns later")
    return finish


def test_code_step_agrees_with_transient(design, point, tmp_path):
    print("admittance and trim DAC at tt")
    admittance = cellsim.admittance(design, "tt", tmp_path / "ac")
    dac = cellsim.dac_currents(design, "tt", point, tmp_path / "dac")
    fine = dac["bit_steps"][0] / 2
    formula = pulse.code_step(fine, WINDOW, admittance["c_eff"], admittance["tau_o"])
    print(f"  fine step {fine * 1e9:.2f} nA, C_eff {admittance['c_eff'] * 1e15:.1f} fF, "
          f"tau_o {admittance['tau_o'] * 1e9:.1f} ns, formula {formula * 1e3:.3f} mV")

    print("releasing RST at codes 512 and 513")
    simulated = end_value(design, 513, tmp_path / "code513") - end_value(design, 512, tmp_path / "code512")
    print(f"  code step ngspice {simulated * 1e3:.3f} mV, formula {formula * 1e3:.3f} mV "
          f"({deviation(formula, simulated):+.1%}); twice the formula {deviation(2 * formula, simulated):+.1%}, "
          f"negated {deviation(-formula, simulated):+.1%}")
    assert abs(deviation(formula, simulated)) < CODE_STEP_TOLERANCE
    assert abs(deviation(2 * formula, simulated)) > CODE_STEP_TOLERANCE
    assert abs(deviation(-formula, simulated)) > CODE_STEP_TOLERANCE
