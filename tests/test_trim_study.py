"""Trim study figures and decks"""

import math

import pytest

from nepcorr import trim, trim_study
from nepcorr.trim_study import Comparison, Spread, StudyError

NETLIST = """** sch_path: correlator.sch
.subckt correlator VDD VSS OUTP OUTN
XMQ1 DN LOP XA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=25.2 nf=4
XMQ2 DP LON XA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=25.2 nf=4
XMQ3 DN LON XB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=25.2 nf=4
XMQ4 DP LOP XB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=25.2 nf=4
XMCNP OUTP VCASN DP VSS sky130_fd_pr__nfet_01v8 L=0.3 W=33.18 nf=7
XMCNN OUTN VCASN DN VSS sky130_fd_pr__nfet_01v8 L=0.3 W=33.18 nf=7
.ends
"""


def record(end, cold, hot, untrimmed=-100.0, code=600, windows=3, lo_part=0.4):
    return {"end_mv": end, "end_cold_mv": cold, "end_hot_mv": hot, "untrimmed_mv": untrimmed,
            "trim_code": code, "trim_ua": (2 * code - 1023) * 0.0197, "lo_part_mv": lo_part, "windows": windows}


# Numbers

@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "1.0", True])
def test_missing_or_garbled_number_fails(value):
    print(f"reading {value!r}")
    with pytest.raises(StudyError):
        trim_study.finite(value, "end_mv")


def test_spread_is_mean_and_three_sample_sigmas():
    result = trim_study.spread([1.0, 2.0, 3.0, 4.0], "end")
    print(f"  mean {result.mean}, 3σ {result.three_sigma}")
    assert result.mean == pytest.approx(2.5)
    assert result.three_sigma == pytest.approx(3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0, math.nan, 2.0], [1.0, None, 2.0], [1.0], []])
def test_spread_of_a_missing_or_nan_value_fails(values):
    print(f"spread of {values}")
    with pytest.raises(StudyError):
        trim_study.spread(values, "end")


@pytest.mark.parametrize("mean, worst", [(1.0, 4.0), (-1.0, 4.0), (0.0, 3.0)])
def test_worst_takes_the_greater_side_whatever_the_sign(mean, worst):
    print(f"mean {mean:+g} with 3σ of 3")
    assert Spread(30, mean, 3.0).worst == pytest.approx(worst)


def test_slope_per_seed():
    print("two seeds from 22 to 32 °C")
    result = trim_study.slopes({1: 0.0, 2: 1.0}, {1: 1.0, 2: -1.0}, 22.0, 32.0, "tt")
    assert result == pytest.approx({1: 0.1, 2: -0.2})


def test_slope_with_a_seed_read_once_fails():
    with pytest.raises(StudyError, match="one temperature only"):
        trim_study.slopes({1: 0.0, 2: 1.0}, {1: 1.0}, 22.0, 32.0, "tt")


def test_slope_with_a_nan_end_fails():
    with pytest.raises(StudyError, match="nan"):
        trim_study.slopes({1: 0.0}, {1: math.nan}, 22.0, 32.0, "tt")


# Ten percent comparisons

@pytest.mark.parametrize("measured, expected, passed", [
    (10.99, 10.0, True), (11.01, 10.0, False), (9.01, 10.0, True), (8.99, 10.0, False),
    (-10.99, -10.0, True), (-11.01, -10.0, False), (10.0, -10.0, False),
])
def test_within_ten_percent(measured, expected, passed):
    print(f"{measured} against {expected}")
    assert trim_study.within(measured, expected, "case") is passed


@pytest.mark.parametrize("measured, expected", [(math.nan, 1.0), (1.0, math.nan), (None, 1.0), (1.0, None),
                                                (0.0, 0.0)])
def test_within_without_a_usable_figure_fails(measured, expected):
    print(f"{measured} against {expected}")
    with pytest.raises(StudyError):
        trim_study.within(measured, expected, "case")


def test_comparison_verdict_and_line():
    inside = Comparison("step", 1.29, 1.28, "mV")
    outside = Comparison("step", 1.45, 1.28, "mV")
    print(inside.line())
    print(outside.line())
    assert inside.passed and "PASS" in inside.line()
    assert not outside.passed and "FAIL" in outside.line()
    with pytest.raises(StudyError):
        Comparison("step", math.nan, 1.28, "mV").passed


# Period agreement, 10% or 0.5 mV whichever is larger

@pytest.mark.parametrize("first, third, passed", [
    (0.0, 0.49, True), (0.0, 0.51, False), (0.0, -0.51, False),
    (4.0, 4.49, True), (4.0, 4.51, False),
    (10.0, 10.99, True), (10.0, 11.01, False), (10.0, 8.99, False),
    (-10.0, -10.99, True), (-10.0, -11.01, False),
])
def test_periods_agree(first, third, passed):
    print(f"first {first}, third {third}, limit {trim_study.agree_limit_mv(first)}")
    assert trim_study.agree(first, third) is passed


@pytest.mark.parametrize("first, limit", [(2.0, 0.5), (20.0, 2.0), (-20.0, 2.0), (5.0, 0.5), (5.1, 0.51)])
def test_agree_limit_is_the_larger_rule(first, limit):
    assert trim_study.agree_limit_mv(first) == pytest.approx(limit)


@pytest.mark.parametrize("first, third", [(math.nan, 0.0), (0.0, math.nan), (None, 0.0), (0.0, None)])
def test_agree_without_a_value_fails(first, third):
    with pytest.raises(StudyError):
        trim_study.agree(first, third)


# Window formula

def test_window_formula_against_the_sizing_figures():
    difference, tau, c_eff = 2 * 28.709220539e-9, 119.51130491058673e-9, 109.59616282733934e-15
    # Integrate the leaky output by hand: a forward-Euler run of dv/dt = I/(2 C) - v/tau in 100000 steps
    v, dt = 0.0, 5e-9 / 100000
    for _ in range(100000):
        v += (difference / (2 * c_eff) - v / tau) * dt
    step = trim_study.window_mv(difference * 1e6, tau * 1e9, c_eff * 1e15)
    print(f"  fine step {step:.5f} mV, hand integration {v * 1e3:.5f} mV")
    assert step == pytest.approx(v * 1e3, rel=1e-4)


def test_window_formula_without_leak_is_the_ideal_ramp():
    assert trim_study.window_mv(2.0, 1e9, 100.0) == pytest.approx(2.0 * 5.0 / 200.0 * 1e3, rel=1e-6)


@pytest.mark.parametrize("tau, c_eff", [(0.0, 100.0), (100.0, -1.0), (math.nan, 100.0), (100.0, None)])
def test_window_formula_with_a_bad_figure_fails(tau, c_eff):
    with pytest.raises(StudyError):
        trim_study.window_mv(2.0, tau, c_eff)


def test_sizing_figure_missing_or_nan_fails():
    sizing = {"corners": {"tt": {"tau_o_ns": 119.5, "c_eff_ff": math.nan}}}
    assert trim_study.sizing_figures(sizing, "tt", ["tau_o_ns"]) == {"tau_o_ns": 119.5}
    for names in (["c_eff_ff"], ["tail_v"]):
        with pytest.raises(StudyError):
            trim_study.sizing_figures(sizing, "tt", names)
    with pytest.raises(StudyError, match="no corner"):
        trim_study.sizing_figures(sizing, "ss_cold", ["tau_o_ns"])


# Drift summary

def test_drift_summary_rows_and_slopes():
    records = {1: record(0.2, 0.0, 1.0, untrimmed=-90.0, windows=2),
               2: record(-0.2, -1.0, 0.0, untrimmed=-110.0, windows=4, code=640)}
    summary = trim_study.summarize_drift("tt", 27.0, records, code_step_mv=1.28)
    print(trim_study.drift_table(summary))
    cold, middle, hot = summary["rows"]
    assert [row["temp"] for row in summary["rows"]] == [22.0, 27.0, 32.0]
    assert middle["end_mv"]["mean"] == pytest.approx(0.0)
    assert "drift_mv_per_c" not in middle
    assert cold["drift_mv_per_c"]["mean"] == pytest.approx(0.1)
    assert cold["drift_mv_per_c"]["three_sigma"] == pytest.approx(3 * 0.12 / math.sqrt(2))
    assert hot["drift_mv_per_c"]["mean"] == pytest.approx(0.1)
    assert summary["drift_mv_per_c"]["mean"] == pytest.approx(0.1)
    assert summary["windows_mean"] == pytest.approx(3.0)
    assert summary["trim_ua_range"][0] < summary["trim_ua_range"][1]
    assert summary["outside_band"] == []


def test_drift_summary_lists_seeds_outside_the_band():
    records = {1: record(0.9, 0.0, 1.0), 2: record(-0.2, -1.0, 0.0), 3: record(-0.8, -1.0, 0.0)}
    summary = trim_study.summarize_drift("tt", 27.0, records, code_step_mv=1.28)
    print(f"  outside ±{summary['band_mv']:.3f} mV: {summary['outside_band']}")
    assert summary["outside_band"] == [1, 3]


@pytest.mark.parametrize("name, value", [("end_hot_mv", math.nan), ("end_cold_mv", None), ("untrimmed_mv", "x")])
def test_drift_summary_with_a_missing_figure_fails(name, value):
    records = {1: record(0.2, 0.0, 1.0), 2: record(-0.2, -1.0, 0.0)}
    records[2][name] = value
    print(f"seed 2 with {name} = {value!r}")
    with pytest.raises(StudyError, match=f"seed 2 {name}"):
        trim_study.summarize_drift("tt", 27.0, records, code_step_mv=1.28)


def test_drift_summary_of_one_seed_fails():
    with pytest.raises(StudyError):
        trim_study.summarize_drift("tt", 27.0, {1: record(0.2, 0.0, 1.0)}, code_step_mv=1.28)


# Decks

def test_hand_source_goes_inside_the_cell():
    deck = "title\n.param vdd=1.8\n" + NETLIST + "XDUT VDD VSS OUTP OUTN correlator\n.end\n"
    changed = trim_study.with_hand_source(deck, NETLIST)
    print(changed)
    assert "IHAND DP DN dc 1u\n.ends\n" in changed
    assert changed.count("IHAND") == 1


def test_hand_source_needs_the_quad_drains_under_the_cascodes():
    netlist = NETLIST.replace("XMCNN OUTN VCASN DN", "XMCNN OUTN VCASN DX")
    with pytest.raises(StudyError, match="quad drains"):
        trim_study.netlist_nodes(netlist)
    with pytest.raises(StudyError, match="no XMQ4"):
        trim_study.netlist_nodes(NETLIST.replace("XMQ4", "XMQ5"))


def test_hand_source_needs_the_netlist_in_the_deck():
    with pytest.raises(StudyError, match="exactly once"):
        trim_study.with_hand_source("title\n.end\n", NETLIST)


def test_temperature_must_reach_the_deck():
    assert trim_study.at_temperature("t\n.temp -45\n.end\n", -45.0)
    with pytest.raises(StudyError, match=".temp 32"):
        trim_study.at_temperature("t\n.temp 27\n.end\n", 32.0)


def test_three_period_deck_repeats_the_lo_and_reads_every_window():
    deck = trim_study.three_period_deck(trim.LO_ONLY.read_text(), 621)
    lo_lines = [line for line in deck.splitlines() if line.startswith(("BLOP", "BLON"))]
    print("\n".join(lo_lines))
    for line in lo_lines:
        for shift in ("+ 0n)", "+ 6.5n)", "+ 13n)"):
            assert line.count(shift) == 2
    assert "tran 10p 19.5n" in deck
    for at in ("6.25n", "12.75n", "19.25n"):
        assert f"at={at}" in deck
    assert "alterparam code = 621" in deck
    assert "repeat 4" not in deck


def test_three_period_deck_needs_a_periodic_reset():
    deck = trim.LO_ONLY.read_text().replace("5.25n 6.5n)", "5.25n 1)", 1)
    with pytest.raises(StudyError, match="VRST"):
        trim_study.three_period_deck(deck, 621)


def test_three_period_deck_needs_the_lo_sources():
    deck = trim.LO_ONLY.read_text().replace("BLON LON", "* BLON LON", 1)
    with pytest.raises(StudyError, match="1 LO sources"):
        trim_study.three_period_deck(deck, 621)


def test_drift_summary_ranges_in_both_orders():
    early = {1: record(0.2, 0.0, 1.0, code=500, windows=2, lo_part=-0.3),
             2: record(-0.2, -1.0, 0.0, code=640, windows=4, lo_part=0.9)}
    late = {1: record(0.2, 0.0, 1.0, code=640, windows=4, lo_part=0.9),
            2: record(-0.2, -1.0, 0.0, code=500, windows=2, lo_part=-0.3)}
    for records in (early, late):
        summary = trim_study.summarize_drift("tt", 27.0, records, code_step_mv=1.28)
        print(f"  windows most {summary['windows_most']}, trim {summary['trim_ua_range']} µA, "
              f"LO part {summary['lo_part_mv']}")
        assert summary["windows_most"] == 4
        assert summary["trim_ua_range"] == pytest.approx([(2 * 500 - 1023) * 0.0197, (2 * 640 - 1023) * 0.0197])
        assert summary["lo_part_mv"]["range"] == pytest.approx([-0.3, 0.9])
        assert summary["lo_part_mv"]["mean"] == pytest.approx(0.3)


def test_comparison_on_record_is_not_judged_in_its_line():
    line = Comparison("step, mean unit", 1.29, 0.88, "mV", judged=False).line()
    print(line)
    assert "on record" in line and "FAIL" not in line
