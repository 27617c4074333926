"""Pulse bench figures of a finished sign-off run against the sizing"""

import csv
import json
import math

import pytest

from nepcorr import sizing
from nepcorr.analysis.integral import printed
from tests.conftest import ROOT

SPEC = ROOT / "build" / "signoff" / "nepcorr" / "spec"
SIZING = ROOT / "build" / "sizing.json"


class FigureError(ValueError):
    """A sign-off output that the comparison can't be read from."""


def row_values(text: str, row: str) -> dict[str, float]:
    """A row's value at each corner on the schematic, from sign-off's values.csv."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise FigureError("values.csv does not have the columns row, where, value and netlist")
    values = {}
    for line in reader:
        if line["row"] != row or line["netlist"] != "schematic":
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as error:
            raise FigureError(f"{row} at {line['where']} is {line['value']!r}") from error
        if not math.isfinite(value):
            raise FigureError(f"{row} at {line['where']} is {line['value']}")
        if line["where"] in values:
            raise FigureError(f"{row} is given twice at {line['where']}")
        values[line["where"]] = value
    if not values:
        raise FigureError(f"values.csv holds no {row} on the schematic")
    return values


# Readers on written inputs

GOOD_CSV = "row,where,value,unit,netlist\npulse_peak,tt,138.4,mV,schematic\npulse_peak,ss_hot,97.0,mV,schematic\n"


def test_row_values_of_a_good_file():
    assert row_values(GOOD_CSV, "pulse_peak") == {"tt": 138.4, "ss_hot": 97.0}


@pytest.mark.parametrize("text, reason", [
    ("", "an empty file"),
    ("row,where,value\npulse_peak,tt,138.4\n", "no netlist column"),
    (GOOD_CSV.replace("97.0", "97.O"), "a garbled value"),
    (GOOD_CSV.replace("97.0", "nan"), "a value that is not finite"),
    (GOOD_CSV + "pulse_peak,tt,139,mV,schematic\n", "a corner given twice"),
    (GOOD_CSV.replace("pulse_peak", "residue"), "no such row"),
])
def test_row_values_of_a_bad_file(text, reason):
    print(f"reading values.csv with {reason}")
    with pytest.raises(FigureError):
        row_values(text, "pulse_peak")


# Comparisons after sign-off

def signed_off(row: str) -> dict[str, float]:
    path = SPEC / "values.csv"
    if not path.is_file():
        pytest.fail(f"no sign-off values at {path}; run signoff first")
    return row_values(path.read_text(), row)


def bench_log(corner: str) -> str:
    path = SPEC / "pulse" / corner / "run.log"
    if not path.is_file():
        pytest.fail(f"no pulse bench log at {path}; run signoff first")
    return path.read_text()


def sized(corner: str) -> dict:
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make sizing")
    return json.loads(SIZING.read_text())["corners"][corner]


@pytest.mark.after_signoff
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_peak_against_the_sizing(corner):
    peak = signed_off("pulse_peak")[corner]
    figures = sized(corner)
    print(f"{corner}: peak {peak:.1f} mV on the schematic, sizing's ideal {figures['v_ideal_mv']:.1f} mV and "
          f"leaky {figures['peak_mv']:.1f} mV ({(peak / figures['peak_mv'] - 1) * 100:+.1f}%)")
    assert abs(peak / figures["peak_mv"] - 1) <= 0.10


@pytest.mark.after_signoff
def test_residue_against_the_clear_of_r_on_c_eff():
    """The centred run's end value, leaked to the clear and cleared for 0.975 ns through R_on C_eff.

    The residue goes as exp(-0.975 ns / (R_on C_eff)), so a band of a factor of 3 is 18% of R_on C_eff at
    ss_cold, and a doubled R_on C_eff would move the residue twenty times.
    """
    corner = "ss_cold"
    figures = sized(corner)
    log = bench_log(corner)
    end_mv = printed(log, "peak_mv") * printed(log, "held_fraction")
    time_constant = figures["r_on_ohm"] * figures["c_eff_ff"] * 1e-15
    held = end_mv * math.exp(-(sizing.PERIOD - sizing.WINDOW_END) / (figures["tau_o_ns"] * 1e-9))
    hand = held * math.exp(-sizing.CLEAR / time_constant)
    residue = signed_off("residue")[corner]
    print(f"{corner}: residue {residue:.3f} mV on the schematic, {hand:.3f} mV from {end_mv:.1f} mV through "
          f"R_on C_eff = {time_constant * 1e9:.3f} ns")
    assert 1 / 3 < residue / hand < 3


@pytest.mark.after_signoff
def test_supply_against_the_branches():
    corner = "tt"
    parts = sized(corner)["supply_parts_ua"]
    total = sum(parts.values()) * 1e-3
    supply = signed_off("supply_current")[corner]
    print(f"{corner}: supply {supply:.4f} mA on the schematic, {total:.4f} mA by the sizing's branches")
    assert supply == pytest.approx(total, rel=0.02)


@pytest.mark.after_signoff
def test_gain_against_the_small_signal_k():
    """The bench's gain against the sizing's small-signal K / (2 C_eff), within a factor of 1.5."""
    corner = "tt"
    figures = sized(corner)
    hand = figures["k_small_ma_v2"] * 1e-3 / (2 * figures["c_eff_ff"] * 1e-15)
    gain = printed(bench_log(corner), "gain")
    print(f"{corner}: gain {gain:.4g} V/V2s on the schematic, {hand:.4g} by the sizing's K / (2 C_eff)")
    assert 1 / 1.5 < gain / hand < 1.5
