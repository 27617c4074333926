"""ngspice runs of the correlator cell"""

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from nepcorr import cell, cellsim, pulse, sizing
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


# Common-mode step

FAST_TOLERANCE = 0.15


def hold_g(design, deck, voltage):
    """A deck whose subcircuit holds G at a fixed voltage, so that only the fast loop answers."""
    return deck.replace(".ends correlator", f"VGHOLD G 0 {voltage:.6g}\n.ends correlator", 1)


def test_cm_step_of_the_fast_loop_against_its_gm(design, point, tmp_path):
    """With G held, the step's 10 uA settles where the sinks draw it back: 2 ratio gm of one sensing device, for
    the two pairs' sensed halves summed and mirrored into both sinks."""
    sink_ratio = next(d.w for d in cell.devices(design) if d.name == "MNSA") / design.fast_sink_w
    gm = point["devices"]["MFS1"]["gm"]
    hand = 2 * 5e-6 / (2 * sink_ratio * gm) * 1e3
    deck = hold_g(design, cellsim.cm_step_deck(design, "tt"), point["nodes"]["G"])
    values = cellsim.run(deck, tmp_path / "held", "step with G held")
    shift = (cellsim.need(values, "final", "held") - cellsim.need(values, "start", "held")) * 1e3
    print(f"fast loop alone: shift {shift:.2f} mV, hand {hand:.2f} mV ({deviation(hand, shift):+.1%}); "
          f"half the sinks {deviation(2 * hand, shift):+.1%}, one pair {deviation(hand / 2, shift):+.1%}")
    assert abs(deviation(hand, shift)) < FAST_TOLERANCE
    assert abs(deviation(2 * hand, shift)) > FAST_TOLERANCE
    assert abs(deviation(hand / 2, shift)) > FAST_TOLERANCE


def test_cm_step_returns_to_the_dc_point_of_the_step(design, point, tmp_path):
    """The slow loop's DC gain takes the common mode back: the step ends where a DC point with the same currents
    lies, within a tenth of the step's peak."""
    step = cellsim.cm_step(design, "tt", tmp_path / "step")
    print(f"5 uA common-mode step at tt: peak {step['peak_mv']:.2f} mV, undershoot {step['undershoot']:.3f}, "
          f"left {step['left']:.4f} of the peak")
    deck = cellsim.op_deck(design, "tt").replace(".control\n", "ISTEPP 0 OUTP 5e-06\nISTEPN 0 OUTN 5e-06\n"
                                                                 ".control\n", 1)
    values = cellsim.run(deck, tmp_path / "dc", "DC common-mode step")
    before = (point["nodes"]["OUTP"] + point["nodes"]["OUTN"]) / 2
    after = (cellsim.need(values, "v(outp)", "DC step") + cellsim.need(values, "v(outn)", "DC step")) / 2
    shift = (after - before) * 1e3
    left = step["samples_ns_mv"][-1][1]
    print(f"  DC shift {shift:.3f} mV against the step's {left:.3f} mV at {step['samples_ns_mv'][-1][0]:g} ns")
    assert step["peak_mv"] > 5.0
    assert abs(shift) < 0.1 * step["peak_mv"]
    assert abs(left - shift) < 0.1 * step["peak_mv"]
    assert step["left"] < 0.1


# Pulse transient

def test_joined_outputs_read_twice_the_source_current(design, tmp_path):
    """The held difference I(OUTP) - I(OUTN) moves by twice a current driven from OUTN round to OUTP."""
    differences = {}
    for current in (0.0, 1e-6):
        deck = cellsim.op_deck(design, "tt", reset=False, held=True)
        deck = deck.replace(".control\n", f"IEXTRA OUTN OUTP {current:g}\n.control\n", 1)
        values = cellsim.run(deck, tmp_path / f"extra{current:g}", "held difference")
        differences[current] = cellsim.need(values, "held_difference", "held difference")
    moved = differences[1e-6] - differences[0.0]
    print(f"1 uA from OUTN to OUTP moved the held difference by {moved * 1e6:+.4f} uA")
    assert moved == pytest.approx(2e-6, rel=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_pulse_current_with_damaged_output_fails(design, monkeypatch, tmp_path, damage):
    print(f"reading a pulse transient whose output is {damage}")
    monkeypatch.setattr(cellsim, "run", lambda deck, folder, what: {"pulse": 1.0})
    rows = "\n".join(f"{index * 1e-11:g} {index * 1e-6:g}" for index in range(200))
    if damage == "garbled":
        rows = rows.replace("1e-06", "one", 1)
    if damage == "short":
        rows = "\n".join(rows.splitlines()[:20])
    for name in ("pulse_plus.txt", "pulse_minus.txt"):
        if damage != "missing" or name == "pulse_plus.txt":
            (tmp_path / name).write_text(rows + "\n")
    with pytest.raises(CellError):
        cellsim.pulse_current(design, "tt", tmp_path, 0.1, 0.5e-9, 3.75e-9, 6.25e-9)


def test_small_pulse_gain_agrees_with_the_cells_dc_gain(design, point, tmp_path):
    """At 10 mV the pulse barely compresses the multiplier, so the transient's K lies between 0.7 and 1.05 of the
    cell's own DC K, under it by the cell's bandwidth."""
    choice = pulse.choose_tau_m()
    amplitude = pulse.amplitude_for_pp(0.010)
    print("10 mV p-p pulses at tt with the outputs joined")
    run = cellsim.pulse_current(design, "tt", tmp_path / "pulse", amplitude, choice.tau_m, sizing.CENTRE,
                                sizing.WINDOW_END)
    charge = np.trapezoid(np.array(run["current"]), np.array(run["t"]))
    transient = charge / pulse.correlation_integral(0.010, choice.tau_m)

    print("DC K of the cell from four operating points at +-5 mV")
    dc = cellsim.dc_gain(design, "tt", tmp_path / "dc")
    ratios = {"as run": transient / dc, "twice": 2 * transient / dc, "negated": -transient / dc}
    print(f"  K transient {transient * 1e3:.2f} mA/V2, DC {dc * 1e3:.2f} mA/V2, ratios "
          + ", ".join(f"{name} {value:.3f}" for name, value in ratios.items()))
    assert 0.7 < ratios["as run"] < 1.05
    assert not 0.7 < ratios["twice"] < 1.05
    assert not 0.7 < ratios["negated"] < 1.05


def test_dc_gain_deck_refuses_a_large_step(design):
    for step in (0.1, 0.0, -0.005):
        print(f"DC gain with a {step} V step")
        with pytest.raises(CellError):
            cellsim.dc_gain_deck(design, "tt", step)


# Clear of the outputs

def decay(tau, start=0.1, floor=0.0, edge=35e-12, end=2e-9):
    """A clear that starts at the middle of RST's edge, as a run's odd and even parts."""
    t = np.linspace(0.0, end, 4001)
    odd = start * np.exp(-np.clip(t - edge, 0.0, None) / tau)
    return {"t": t.tolist(), "odd": odd.tolist(), "even": [floor] * len(t), "start_v": start}


@pytest.mark.parametrize("tau", [0.05e-9, 0.1e-9, 0.2e-9])
def test_clear_time_constant_of_an_exponential(tau):
    measured = cellsim.clear_time_constant(decay(tau))
    print(f"exponential of {tau * 1e9:.3f} ns reads {measured * 1e9:.4f} ns")
    assert measured == pytest.approx(tau, rel=0.01)


def test_clear_left_reads_from_the_middle_of_the_edge():
    result = decay(0.1e-9)
    left = cellsim.clear_left(result, 0.2e-9)
    print(f"left after 2 time constants: {left * 1e3:.3f} mV of 100 mV")
    assert left == pytest.approx(0.1 * math.exp(-2), rel=0.01)
    with pytest.raises(CellError, match="ends at"):
        cellsim.clear_left(result, 2e-9)


@pytest.mark.parametrize("damage", ["negative", "no_fall", "nan", "short"])
def test_clear_time_constant_with_a_damaged_run_fails(damage):
    result = decay(0.1e-9)
    if damage == "negative":
        result["odd"] = [-value for value in result["odd"]]
    elif damage == "no_fall":
        result["odd"] = [0.1] * len(result["t"])
    elif damage == "nan":
        result["odd"][10] = math.nan
    else:
        result["odd"] = result["odd"][:5]
    print(f"reading a clear run that is {damage}")
    with pytest.raises(CellError):
        cellsim.clear_time_constant(result)


def test_clear_deck_refuses_a_start_or_g_outside_the_supply(design):
    for start, g in ((1.0, 0.6), (0.0, 0.6), (0.02, 0.0), (0.02, cellsim.VDD)):
        print(f"clear from {start} V with G at {g} V")
        with pytest.raises(CellError):
            cellsim.clear_deck(design, "tt", start, 2e-9, g)


def test_clear_of_the_cell_decays_with_r_on_c_eff(design, point, tmp_path):
    """The cell's clear from 20 mV at tt, against R_on of the switch alone and C_eff of the AC run."""
    r_on = cellsim.switch_resistance(design, "tt", tmp_path / "switch")
    c_eff = cellsim.admittance(design, "tt", tmp_path / "ac")["c_eff"]
    result = cellsim.clear(design, "tt", tmp_path / "clear", 0.02, point["nodes"]["G"])
    measured = cellsim.clear_time_constant(result)
    print(f"clear time constant {measured * 1e12:.1f} ps, R_on C_eff {r_on * c_eff * 1e12:.1f} ps, "
          f"even part at the end {result['even'][-1] * 1e3:+.3f} mV")
    assert 0.8 < measured / (r_on * c_eff) < 1.2
    assert abs(result["even"][-1]) < 0.002
