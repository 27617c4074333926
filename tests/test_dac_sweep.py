"""Trim DAC code sweep"""

import json
from pathlib import Path

import pytest

from nepcorr import cell, dac_sweep
from nepcorr.dac_sweep import SweepError

CASES = Path(__file__).resolve().parent / "cases"
LOG_CODES = range(509, 515)
CARRY = (511, 512)


@pytest.fixture(scope="module")
def lists():
    return json.loads((CASES / "dac_sweep_currents.json").read_text())


def read_case(name):
    print(f"reading {name}")
    return dac_sweep.read_sweep((CASES / name).read_text(), LOG_CODES, CARRY)


# Log reader

def test_log_gives_the_difference_of_every_code():
    differences = read_case("dac_sweep_log_good.txt")
    print("  " + ", ".join(f"{value * 1e9:.0f}" for value in differences) + " nA")
    assert differences == pytest.approx([-200e-9, -120e-9, -40e-9, -80e-9, 0.0, 80e-9], abs=1e-15)


@pytest.mark.parametrize("name, message", [
    ("dac_sweep_log_missing.txt", "no yn_513"),
    ("dac_sweep_log_nan.txt", "not finite"),
    ("dac_sweep_log_garbled.txt", "unreadable"),
    ("dac_sweep_log_redrawn.txt", "did not hold"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(SweepError, match=message) as error:
        read_case(name)
    print(f"  {error.value}")


def test_value_printed_twice_fails():
    log = (CASES / "dac_sweep_log_good.txt").read_text() + "yp_510 = 9.94e-06\n"
    with pytest.raises(SweepError, match="twice"):
        dac_sweep.read_sweep(log, LOG_CODES, CARRY)


def test_log_reader_needs_every_code_of_the_sweep():
    print("asking for code 515, which the log does not hold")
    with pytest.raises(SweepError, match="no yp_515"):
        dac_sweep.read_sweep((CASES / "dac_sweep_log_good.txt").read_text(), range(509, 516), CARRY)


# Step errors and monotonicity

def test_ramp_is_monotonic_with_no_error(lists):
    result = dac_sweep.summarize("tt", lists["codes"], {1: lists["ramp"]})
    print(f"ramp: largest error {result.largest.error:.2e} codes, carry {result.carry.error:.2e}")
    assert result.monotonic and result.falling == {}
    assert result.largest.error == pytest.approx(0, abs=1e-9)
    assert result.carry.error == pytest.approx(0, abs=1e-9)
    assert result.mean_step == pytest.approx(40e-9)


def test_reversed_step_is_reported_with_its_seed_and_code(lists):
    result = dac_sweep.summarize("tt", lists["codes"], {4: lists["ramp"], 7: lists["reversed"]})
    print(f"reversed: falling {result.falling}, largest {result.largest}")
    assert not result.monotonic
    assert result.falling == {7: [512]}
    assert (result.largest.seed, result.largest.code) == (7, 512)
    assert result.largest.error == pytest.approx(-1.25)
    table = dac_sweep.table([result])
    print(table)
    assert "512 to 513: seeds 7" in table


def test_zero_step_is_not_monotonic(lists):
    result = dac_sweep.summarize("tt", lists["codes"], {2: lists["zero_step"]})
    print(f"zero step: falling {result.falling}, carry error {result.carry.error:.6f}")
    assert result.falling == {2: [511]}
    assert result.carry.error == -1.0


def test_step_just_above_zero_is_monotonic(lists):
    result = dac_sweep.summarize("tt", lists["codes"], {2: lists["small_step"]})
    print(f"1e-17 A step: falling {result.falling}, carry error {result.carry.error:.10f}")
    assert result.monotonic
    assert -1.0 < result.carry.error < -0.999


@pytest.mark.parametrize("order", [(3, 8), (8, 3)])
def test_worst_does_not_depend_on_the_seed_order(lists, order):
    currents = {seed: lists[f"seed_{seed}"] for seed in order}
    result = dac_sweep.summarize("tt", lists["codes"], currents)
    print(f"seeds in order {order}: largest {result.largest}, carry {result.carry}")
    assert (result.largest.seed, result.largest.code) == (8, 513)
    assert result.largest.error == pytest.approx(1.05)
    assert result.carry.seed == 3 and result.carry.error == pytest.approx(0.5)


def test_worst_off_the_coarse_carries_skips_them(lists):
    result = dac_sweep.summarize("tt", lists["codes"], {8: lists["seed_8"]}, coarse_unit=2)
    print(f"coarse unit of 2 codes: largest off the carries {result.largest_off_coarse}")
    assert (result.largest_off_coarse.code, result.largest_off_coarse.error) == (512, pytest.approx(-0.8))


@pytest.mark.parametrize("name, message", [
    ("missing", "missing"),
    ("short", "5 currents for 6 codes"),
    ("not_finite", "not finite"),
    ("garbled", "not a number"),
    ("falling", "does not rise"),
])
def test_bad_currents_fail(lists, name, message):
    with pytest.raises(SweepError, match=message) as error:
        dac_sweep.summarize("tt", lists["codes"], {1: lists["ramp"], 2: lists[name]})
    print(f"{name}: {error.value}")


def test_no_seed_fails(lists):
    with pytest.raises(SweepError, match="no seed"):
        dac_sweep.summarize("tt", lists["codes"], {})


def test_seeds_without_mismatch_fail(lists):
    print("two seeds with the same currents")
    with pytest.raises(SweepError, match="mismatch is not on"):
        dac_sweep.check_mismatch("tt", {1: lists["ramp"], 2: list(lists["ramp"])})
    dac_sweep.check_mismatch("tt", {1: lists["ramp"], 2: lists["reversed"]})


def test_ranges():
    assert dac_sweep.ranges([8, 1, 2, 3, 5, 7]) == "1-3, 5, 7-8"
    assert dac_sweep.ranges([4]) == "4"


# Deck

def test_deck_sets_every_code_before_its_op():
    point = {"nodes": {"YP": 1.49, "YN": 1.49}}
    deck = dac_sweep.sweep_deck(cell.Design(), "tt", 5, point)
    print(f"deck of {len(deck.splitlines())} lines")
    assert ".param MC_MM_SWITCH=1" in deck and ".option seed=5" in deck

    # Replay the alters and read the code at each op
    levels = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("VTRIM"):
            levels[words[0]] = float(words[3])
    seen = []
    for line in deck.split(".control", 1)[1].splitlines():
        if line.startswith("alter VTRIM"):
            name, value = line.split()[1], float(line.split("dc=")[1])
            levels[name] = value
        elif line.startswith("let ") and "= i(VYP)" in line:
            code = sum(1 << bit for bit in range(cell.BITS) if levels[f"VTRIM{bit}"] > 0.9)
            assert int(line.split("_")[1].split()[0]) == code
            seen.append(code)
    assert seen == list(CARRY) + list(range(212, 813))


# Mean step against the sizing

@pytest.mark.parametrize("unit_na, passed", [(20.0, True), (18.19, True), (18.17, False), (22.23, False),
                                             (22.21, True)])
def test_mean_step_against_twice_the_sizings_lsb(lists, unit_na, passed):
    result = dac_sweep.summarize("tt", lists["codes"], {1: lists["ramp"]})
    comparison = dac_sweep.unit_comparisons([result], {"corners": {"tt": {"dac_unit_na": unit_na}}})[0]
    print(comparison.line())
    assert comparison.passed is passed


@pytest.mark.parametrize("record", [{"corners": {}}, {"corners": {"tt": {"dac_unit_na": None}}},
                                    {"corners": {"tt": {"dac_unit_na": "20"}}}, {}])
def test_mean_step_without_the_sizings_lsb_fails(lists, record):
    result = dac_sweep.summarize("tt", lists["codes"], {1: lists["ramp"]})
    print(f"comparing with the sizing record {record}")
    with pytest.raises(SweepError):
        dac_sweep.unit_comparisons([result], record)
