"""Trim wait decks, wait picking and an RC plant"""

import math
import re

import pytest

from nepcorr import gmid, trim, trim_wait
from nepcorr.trim_wait import CASES, STEADY, WaitError

# Bench-shaped plant: OUTP sums an RC on the supply (1 us) and one on the bias node (100 ns), OUTN integrates
# 10 uA into 1 pF while RST is low and is cleared while it is high
PLANT = """* trim wait plant
.param vdd=1.8
VDD VDD 0 1.8
VSS VSS 0 0
IBIAS VDD IBIAS 50u
.param lo_on=1 lo_cm=1.4 centre=3.75n
BLOP LOP 0 V={lo_cm} + {lo_on}*0.05*exp(-((time - {centre})/0.5n)^2)
RLOP LOP 0 1k
VRST RST 0 pulse(1.8 0 1.2n 50p 50p 5.25n 6.5n)
VRSTB RSTB 0 pulse(0 1.8 1.2n 50p 50p 5.25n 6.5n)
.param code=512
RS VDD SUP 1meg
CS SUP 0 1p
RB IBIAS 0 10k
CB IBIAS 0 10p
BP OUTP 0 V=v(sup) + v(ibias)
BINT 0 OUTN I=10u*(1 - v(rst)/1.8)
BCLEAR OUTN 0 I=1m*v(outn)*v(rst)/1.8
CN OUTN 0 1p
.control
tran 10p 6.5n
.endc
.end
"""

SUPPLY_TAU_NS = 1000.0
BIAS_TAU_NS = 100.0
BIAS_V = 0.5

# OUTN integrates from the middle of the RST fall to the read
WINDOW_MV = 10 * (trim_wait.READ_NS - trim_wait.CLEAR_NS - 0.025)


def ramp_response(t_ns: float, tau_ns: float, final: float, ramp_ns: float = trim_wait.RAMP_NS) -> float:
    """An RC driven by a ramp from 0 to final over ramp_ns, after the ramp has ended."""
    return final * (1 - tau_ns / ramp_ns * (math.exp(-(t_ns - ramp_ns) / tau_ns) - math.exp(-t_ns / tau_ns)))


def expected_end_mv(case_name: str, wait_us: float) -> float:
    read = wait_us * 1e3 + trim_wait.READ_NS
    if case_name == "power_up":
        supply = ramp_response(read, SUPPLY_TAU_NS, 1.8)
        bias = BIAS_V * -math.expm1(-read / BIAS_TAU_NS)
    else:
        supply = 1.8
        bias = ramp_response(read, BIAS_TAU_NS, BIAS_V)
    return (supply + bias) * 1e3 - WINDOW_MV


def pulse_delay(deck: str, name: str) -> str:
    return re.search(rf"^{name} \w+ 0 pulse\(\S+ \S+ (\S+) ", deck, re.MULTILINE).group(1)


# Deck transformation

@pytest.mark.parametrize("case_name", ["power_up", "bias_return"])
def test_hold_and_window_times(case_name):
    print(f"placing a 2 µs hold for {case_name}")
    case = CASES[case_name]
    deck = trim_wait.wait_deck(PLANT, case, 2.0)
    start = case.start_ns + 2000
    assert pulse_delay(deck, "VRST") == trim_wait.ns(start + 1.2)
    assert pulse_delay(deck, "VRSTB") == trim_wait.ns(start + 1.2)
    assert f"centre={trim_wait.ns(start + 3.75)}" in deck
    assert f"at={trim_wait.ns(start + 6.25)}\n" in deck
    assert re.search(rf"^tran 10p {re.escape(trim_wait.ns(start + 6.5))} 0 5n", deck, re.MULTILINE)
    assert f"pulse(0 1 {trim_wait.ns(start)} " in deck
    if case_name == "power_up":
        assert "VDD VDD 0 pwl(0 0 10n 1.8)\n" in deck and " uic\n" in deck
        assert "IBIAS VDD IBIAS 50u\n" in deck
    else:
        assert "IBIAS VDD IBIAS pwl(0 0 100n 0 110n 50u)\n" in deck and " uic" not in deck
        assert "VDD VDD 0 1.8\n" in deck
    assert trim_wait.ns(16001.2) == "16001.2n"


@pytest.mark.parametrize("case_name, line", [
    ("power_up", "VRST RST 0 pulse(1.8 0 1.2n 50p 50p 5.25n 6.5n)\n"),
    ("power_up", "VRSTB RSTB 0 pulse(0 1.8 1.2n 50p 50p 5.25n 6.5n)\n"),
    ("power_up", "VDD VDD 0 1.8\n"),
    ("bias_return", "IBIAS VDD IBIAS 50u\n"),
    ("bias_return", ".param lo_on=1 lo_cm=1.4 centre=3.75n\n"),
])
def test_missing_line_fails(case_name, line):
    print(f"dropping {line.strip()!r} from the deck of {case_name}")
    assert line in PLANT
    with pytest.raises(WaitError):
        trim_wait.wait_deck(PLANT.replace(line, ""), CASES[case_name], 1.0)


def test_moved_clear_and_doubled_line_fail():
    print("moving the clear to 1.5 ns, then doubling the supply line")
    with pytest.raises(WaitError):
        trim_wait.wait_deck(PLANT.replace("pulse(1.8 0 1.2n", "pulse(1.8 0 1.5n"), CASES["power_up"], 1.0)
    with pytest.raises(WaitError):
        trim_wait.wait_deck(PLANT.replace("VDD VDD 0 1.8\n", "VDD VDD 0 1.8\nVDD VDD 0 1.8\n"),
                            CASES["power_up"], 1.0)
    with pytest.raises(WaitError):
        trim_wait.wait_deck(PLANT.replace(".control\n", ""), CASES["power_up"], 1.0)
    with pytest.raises(WaitError):
        trim_wait.wait_deck(PLANT, CASES["power_up"], 0.0)


# Plant runs

@pytest.mark.parametrize("case_name, wait_us", [("power_up", 0.5), ("bias_return", 0.3)])
def test_plant_reads_at_the_window_end(case_name, wait_us, tmp_path):
    print(f"{case_name} on the RC plant after {wait_us:g} µs")
    log = gmid.run_ngspice(trim_wait.wait_deck(PLANT, CASES[case_name], wait_us), tmp_path, 60)
    figures = trim_wait.read_run(log)
    expected = expected_end_mv(case_name, wait_us)
    print(f"  end {figures['end_mv']:.3f} mV, expected {expected:.3f} mV, {figures['points']:.0f} points, "
          f"{figures['window_points']:.0f} in the window")
    assert figures["end_mv"] == pytest.approx(expected, abs=0.3)
    assert figures["window_points"] >= trim_wait.PERIOD_NS * 1e3 / trim_wait.TICK_PS
    assert figures["points"] - figures["window_points"] <= wait_us * 1e3 / trim_wait.HOLD_STEP_NS + 100


def test_steady_hold_matches_the_fixed_window(tmp_path):
    print("settled plant window against a 1 µs hold from the DC point")
    fixed = trim.run(trim.fixed_code(PLANT, 520), tmp_path / "fixed", ("end_mv",))["end_mv"]
    held = trim_wait.read_run(gmid.run_ngspice(trim_wait.wait_deck(PLANT, STEADY, 1.0), tmp_path / "held", 60))
    print(f"  fixed {fixed:.3f} mV, held {held['end_mv']:.3f} mV")
    assert held["end_mv"] == pytest.approx(fixed, abs=0.05)
    assert fixed == pytest.approx(2300 - WINDOW_MV, abs=0.3)


# Wait picking

LIMIT = 0.5


@pytest.mark.parametrize("errors, needed", [
    ({0.25: 0.6, 0.5: 0.5000001, 1: 0.4}, 1),
    ({0.25: 0.6, 0.5: 0.5, 1: 0.4}, 0.5),
    ({0.25: 3.0, 0.5: 0.2, 1: 0.8, 2: 0.3, 4: 0.1}, 2),
    ({0.25: 0.1, 0.5: -0.2, 1: -0.7}, None),
    ({1: -0.7, 2: 0.3}, 2),
    ({1: 0.3, 2: -0.7}, None),
    ({1: 0.3, 2: 0.2}, 1),
])
def test_wait_needed(errors, needed):
    print(f"errors {errors}, limit {LIMIT} mV")
    assert trim_wait.wait_needed(errors, LIMIT) == needed
    assert trim_wait.wait_needed(dict(reversed(list(errors.items()))), LIMIT) == needed


@pytest.mark.parametrize("errors", [
    {1: None, 2: 0.1}, {1: "0.1", 2: 0.1}, {1: math.nan, 2: 0.1}, {1: True, 2: 0.1}, {}, {0: 0.1}, {-1: 0.1},
])
def test_unusable_error_fails(errors):
    print(f"errors {errors}")
    with pytest.raises(WaitError):
        trim_wait.wait_needed(errors, LIMIT)


@pytest.mark.parametrize("limit", [0, -0.5, None, math.inf])
def test_unusable_limit_fails(limit):
    with pytest.raises(WaitError):
        trim_wait.wait_needed({1: 0.1}, limit)


def test_turns():
    print("monotone, an overshoot and a wobble under the floor")
    assert trim_wait.turns({0.25: 40, 0.5: 20, 1: 5, 2: 0.1}) == []
    assert trim_wait.turns({0.25: 40, 0.5: -3, 1: -1, 2: -0.1}) == [1]
    assert trim_wait.turns({0.25: 1, 0.5: 0.5, 1: 0.502, 2: 0.1}) == []


# Figures of a run

GOOD_LOG = "end_mv = -0.923\npoints = 3073\nwindow_points = 2857\n"


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("end_mv = -0.923\n", ""),
    GOOD_LOG.replace("-0.923", "-0.9.23"),
    GOOD_LOG.replace("-0.923", "nan"),
    GOOD_LOG.replace("-0.923", ""),
    GOOD_LOG + "Error: no such vector as difference\n",
    GOOD_LOG + "end_mv = 0\n",
])
def test_missing_or_garbled_figure_fails(log):
    print(f"reading {log!r}")
    with pytest.raises(WaitError):
        trim_wait.read_run(log)


def test_good_figures_read():
    assert trim_wait.read_run(GOOD_LOG) == {"end_mv": -0.923, "points": 3073, "window_points": 2857}


# Agreement with the settled window

def results(settled: float, ends: dict) -> dict:
    found = {trim_wait.Job("settled", "tt", None): {"end_mv": settled}}
    for case in CASES:
        for wait, end in ends.items():
            found[trim_wait.Job(case, "tt", wait)] = {"end_mv": end, "points": 1}
    return found


def test_longest_wait_against_settled():
    print("a longest wait within a tenth of a step, then one outside")
    steps = {"tt": 1.0}
    summary = trim_wait.summarize(results(-1.0, {1: 5.0, 2: -0.95}), ["tt"], steps)
    assert all(summary[case][0]["agrees"] for case in CASES)
    assert summary["power_up"][0]["wait_needed_us"] == 2
    assert not trim_wait.agreement_misses(summary, [])
    summary = trim_wait.summarize(results(-1.0, {1: 5.0, 2: -0.85}), ["tt"], steps)
    assert not any(summary[case][0]["agrees"] for case in CASES)
    assert summary["power_up"][0]["wait_needed_us"] == 2
    assert len(trim_wait.agreement_misses(summary, [])) == 2


def test_extend_doubles_until_the_cap():
    print("doubling the longest wait of an unsettled case")
    agree = {"tt": 0.1}
    more = trim_wait.extend(results(0.0, {8: 1.0, 16: 0.5}), ["tt"], agree, 128)
    assert sorted((job.case, job.wait_us) for job in more) == [("bias_return", 32), ("power_up", 32)]
    assert trim_wait.extend(results(0.0, {64: 1.0, 128: 0.5}), ["tt"], agree, 128) == []
    assert trim_wait.extend(results(0.0, {8: 1.0, 16: 0.05}), ["tt"], agree, 128) == []


def test_refine_bisects_toward_the_wait_needed():
    print("bisecting between the last wait outside the limit and the wait needed")
    limits = {"tt": 0.5}
    more = trim_wait.refine(results(0.0, {2: 40.0, 4: 8.0, 8: 0.0, 16: 0.0}), ["tt"], limits, 0.25)
    assert sorted((job.case, job.wait_us) for job in more) == [("bias_return", 6), ("power_up", 6)]
    assert trim_wait.refine(results(0.0, {4: 8.0, 4.25: 0.1, 8: 0.0}), ["tt"], limits, 0.25) == []
    assert trim_wait.refine(results(0.0, {0.25: 0.1, 8: 0.0}), ["tt"], limits, 0.25) == []
    assert trim_wait.refine(results(0.0, {4: 8.0, 8: 1.0}), ["tt"], limits, 0.25) == []
