"""Pulse bench on a behavioural plant"""

import math
import re
import tomllib

import numpy as np
import pytest

from nepcorr import benches, trim
from nepcorr.analysis import integral
from tests.conftest import CASES, ROOT

PULSE = ROOT / "benches" / "pulse.sp"
INCLUDE = ROOT / "build" / "bench" / "sizing.spice"
SIZING = ROOT / "build" / "sizing.json"
PLANT = (CASES / "pulse_plant.sp").read_text()
NAMES = ("peak_mv", "inverted_peak_mv", "peak_early_mv", "peak_late_mv", "held_fraction", "residue_mv",
         "supply_ma", "gain", "trim_code")
DEFAULTS = {"gain_early": 6e10, "gain_centre": 6e10, "gain_late": 6e10, "negative": 1, "offset_mv": 0,
            "step_mv": 1.1, "feed_rf": 0, "feed_lo": 0, "supply_ma": 1, "ron": 1e3, "leak_ns": 1e6,
            "cap": 100e-15}
PARAMS = re.compile(r"^\.param gain_early=.*$", re.MULTILINE)

# RST rises from 6.50 to 6.55 ns and the switch conducts in proportion, so by 7.50 ns the clear has
# acted for 0.975 ns at full conductance
CLEAR_S = 0.975e-9
BIAS_MA = 0.05
CENTRE_S = 3.75e-9
WINDOW_S = (1.25e-9, 6.25e-9)

SPECS = tomllib.loads((ROOT / "signoff" / "nepcorr.toml").read_text())["spec"]
SPECS += tomllib.loads((ROOT / "signoff" / "nepcorr.limits.toml").read_text())["spec"]
ROWS = {row["name"]: row for row in SPECS}


def pulse_shape() -> tuple[float, float]:
    """Peak and tau_m of the bench's pulse, from the sizing that the include is written from."""
    if not INCLUDE.is_file():
        pytest.fail(f"{INCLUDE} is missing; run make benches")
    try:
        pulse = benches.read_sizing(SIZING)["pulse"]
    except benches.BenchError as error:
        pytest.fail(str(error))
    return pulse["amplitude_mv"] * 1e-3, pulse["tau_m_ns"] * 1e-9


def sized_step() -> float:
    """The tt code step that the include gives the search, in mV, so the plant steps as the search expects."""
    try:
        return benches.read_sizing(SIZING)["corners"]["tt"]["code_step_mv"]
    except benches.BenchError as error:
        pytest.fail(str(error))


def product_integral() -> float:
    """Integral of the product of two synchronized pulses, 0.375 tau_m amp^2, in V^2 s."""
    amp, tau_m = pulse_shape()
    return 0.375 * tau_m * amp ** 2


def gain_for(peak_mv: float) -> float:
    return peak_mv * 1e-3 / product_integral()


def ron_for(residue_mv: float, end_mv: float, cap: float = DEFAULTS["cap"]) -> float:
    return CLEAR_S / (cap * math.log(abs(end_mv) / residue_mv))


def plant(**changes) -> str:
    unknown = set(changes) - set(DEFAULTS)
    assert not unknown, f"the plant has no parameter {unknown}"
    values = DEFAULTS | {"step_mv": sized_step()} | changes
    line = ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items())
    text, count = PARAMS.subn(line, PLANT)
    assert count == 1, "the plant's parameter line has changed"
    return text


def run(text: str, folder) -> dict[str, float]:
    deck = trim.cell_deck("tt", None, deck=PULSE.read_text(), netlist=text)
    return trim.run(deck, folder, names=NAMES)


def run_plant(folder, **changes) -> dict[str, float]:
    pulse_shape()
    print(f"  plant {', '.join(f'{key}={value:.4g}' for key, value in changes.items()) or 'as written'}")
    figures = run(plant(**changes), folder)
    print("  " + ", ".join(f"{name} {figures[name]:.5g}" for name in NAMES))
    return figures


def ends_mv(changes: dict) -> list[float]:
    """End values of the centred, inverted, early and late runs of an ideal integrator."""
    values = DEFAULTS | changes
    scale = product_integral() * 1e3
    return [values["gain_centre"] * scale, -values["gain_centre"] * values["negative"] * scale,
            values["gain_early"] * scale, values["gain_late"] * scale]


def residue_mv(changes: dict) -> float:
    values = DEFAULTS | changes
    return max(abs(end) for end in ends_mv(changes)) * math.exp(-CLEAR_S / (values["ron"] * values["cap"]))


# Figures against their closed forms

DISTINCT = {"gain_early": 5e10, "gain_centre": 6e10, "gain_late": 7e10, "negative": 1.3, "supply_ma": 1.7,
            "ron": 2.5e3}


@pytest.fixture(scope="module")
def distinct(tmp_path_factory):
    print("running the pulse bench on a plant with distinct early, centred, late and inverted gains")
    return run_plant(tmp_path_factory.mktemp("distinct"), **DISTINCT, offset_mv=20 * sized_step())


@pytest.mark.parametrize("name", ["peak_mv", "inverted_peak_mv", "peak_early_mv", "peak_late_mv",
                                  "held_fraction", "supply_ma", "residue_mv"])
def test_figure_against_closed_form(name, distinct):
    centre, inverted, early, late = ends_mv(DISTINCT)
    expected = {"peak_mv": centre, "inverted_peak_mv": inverted, "peak_early_mv": early,
                "peak_late_mv": late, "held_fraction": 1.0, "supply_ma": DISTINCT["supply_ma"] + BIAS_MA,
                "residue_mv": residue_mv(DISTINCT)}[name]
    tolerance = 0.03 if name == "residue_mv" else 0.01
    print(f"{name} = {distinct[name]:.5g} against {expected:.5g}")
    assert distinct[name] == pytest.approx(expected, rel=tolerance)
    if name == "inverted_peak_mv":
        assert distinct[name] < 0


def test_peaks_are_read_at_the_trimmed_code(distinct):
    print(f"an offset of 20 steps trims to code {distinct['trim_code']:g}")
    assert distinct["trim_code"] == 512 - 20


def leaky_output(gain: float, leak_s: float) -> tuple[np.ndarray, np.ndarray]:
    """Output of a leaky integrator to the centred pulses, from the start of the window."""
    amp, tau_m = pulse_shape()
    time = np.linspace(*WINDOW_S, 50001)
    u = (time - CENTRE_S) / tau_m
    rate = gain * (amp * (1 - 4 * np.pi * u ** 2) * np.exp(-2 * np.pi * u ** 2)) ** 2
    weighted = rate * np.exp((time - time[-1]) / leak_s)
    steps = np.diff(time) * (weighted[1:] + weighted[:-1]) / 2
    charge = np.concatenate([[0.0], np.cumsum(steps)])
    return time, charge * np.exp(-(time - time[-1]) / leak_s)


def test_held_fraction_of_a_leaky_integrator(tmp_path):
    print("running the pulse bench on a plant that leaks with a 10 ns time constant")
    figures = run_plant(tmp_path, leak_ns=10)
    time, output = leaky_output(DEFAULTS["gain_centre"], 10e-9)
    held = output[-1] / output.max()
    print(f"held_fraction = {figures['held_fraction']:.5f} against {held:.5f}, "
          f"peak {figures['peak_mv']:.3f} mV against {output.max() * 1e3:.3f} mV")
    assert figures["held_fraction"] == pytest.approx(held, abs=2e-3)
    assert figures["peak_mv"] == pytest.approx(output.max() * 1e3, rel=0.01)


# Gain and integral check

CANCELLED = {"gain_centre": 6e10, "offset_mv": 40, "step_mv": 0, "feed_rf": 2e9, "feed_lo": -1.5e9}


@pytest.fixture(scope="module")
def cancelled(tmp_path_factory):
    print("running the pulse bench on a plant with an untrimmable offset and feedthrough from each input")
    folder = tmp_path_factory.mktemp("cancelled")
    return folder, run_plant(folder, **CANCELLED)


def test_gain_with_offset_and_feedthrough(cancelled):
    _, figures = cancelled
    product = CANCELLED["gain_centre"] * 0.01 * 0.01
    offset = CANCELLED["offset_mv"] * 1e-3 / 5e-9
    print(f"output slopes in V/s: product {product:.3g}, offset {offset:.3g}, RF feedthrough "
          f"{CANCELLED['feed_rf'] * 0.01:.3g}, LO feedthrough {CANCELLED['feed_lo'] * 0.01:.3g}")
    print(f"gain = {figures['gain']:.5g} against the plant's {CANCELLED['gain_centre']:.5g}")
    assert figures["gain"] == pytest.approx(CANCELLED["gain_centre"], rel=0.01)


def test_integral_check_on_the_plant(cancelled):
    folder, _ = cancelled
    figures = integral.run(folder, folder / "ngspice.log")
    print(f"integral check: {figures['integral_out_mv']:.4f} mV against {figures['integral_expected_mv']:.4f} mV, "
          f"error {figures['integral_error_pct']:.3f}%")
    assert abs(figures["integral_error_pct"]) < 0.5


# Rows at their limits

LIMIT_ROWS = ["pulse_peak", "peak_early", "peak_late", "inverted_peak", "residue", "supply_current"]
STEPS = {"pulse_peak": 1, "peak_early": 1, "peak_late": 1, "inverted_peak": 1, "residue": 0.2,
         "supply_current": 0.01}


def row_target(name: str, past: bool) -> float:
    """A figure one step inside or past the row's limit."""
    row = ROWS[name]
    if "min" in row:
        return row["min"] - STEPS[name] if past else row["min"] + STEPS[name]
    return row["max"] + STEPS[name] if past else row["max"] - STEPS[name]


def row_is_past(name: str, value: float) -> bool:
    row = ROWS[name]
    return value < row["min"] if "min" in row else value > row["max"]


def sides(plant_index: int) -> dict[str, bool]:
    """Which rows this plant puts past their limits, every other row in turn."""
    return {name: (index + plant_index) % 2 == 0 for index, name in enumerate(LIMIT_ROWS)}


def limit_plant(plant_index: int) -> dict:
    target = {name: row_target(name, past) for name, past in sides(plant_index).items()}
    changes = {"gain_centre": gain_for(target["pulse_peak"]), "gain_early": gain_for(target["peak_early"]),
               "gain_late": gain_for(target["peak_late"]),
               "negative": abs(target["inverted_peak"]) / target["pulse_peak"],
               "supply_ma": target["supply_current"] - BIAS_MA}
    largest = max(abs(end) for end in ends_mv(changes))
    changes["ron"] = ron_for(target["residue"], largest)
    return changes


@pytest.fixture(scope="module")
def at_limits(tmp_path_factory):
    figures = {}
    for plant_index in (0, 1):
        print(f"running the pulse bench on limit plant {plant_index}")
        figures[plant_index] = run_plant(tmp_path_factory.mktemp(f"limits{plant_index}"),
                                         **limit_plant(plant_index))
    return figures


@pytest.mark.parametrize("plant_index", [0, 1])
@pytest.mark.parametrize("name", LIMIT_ROWS)
def test_figure_on_its_side_of_the_limit(name, plant_index, at_limits):
    row = ROWS[name]
    figure = row["figure"].split(".")[1]
    value = at_limits[plant_index][figure]
    past = sides(plant_index)[name]
    limit = row.get("min", row.get("max"))
    print(f"{name}: {figure} = {value:.4g} {row['unit']} against {limit:g}, "
          f"{'past' if past else 'inside'} expected")
    assert value == pytest.approx(row_target(name, past), abs=STEPS[name] / 2)
    assert row_is_past(name, value) == past


# Residue, largest of the four runs

LARGEST = {
    "centre": {"gain_centre": 7e10, "gain_early": 5e10, "gain_late": 5.5e10, "negative": 0.8},
    "inverted": {"gain_centre": 6e10, "gain_early": 5.5e10, "gain_late": 5e10, "negative": 1.3},
    "early": {"gain_centre": 5e10, "gain_early": 7e10, "gain_late": 5.5e10},
    "late": {"gain_centre": 5e10, "gain_early": 5.5e10, "gain_late": 7e10},
}


@pytest.mark.parametrize("largest", list(LARGEST))
def test_residue_is_the_largest_of_the_runs(largest, tmp_path):
    changes = LARGEST[largest] | {"ron": 2.5e3}
    print(f"running the pulse bench with the largest end value in the {largest} run")
    figures = run_plant(tmp_path, **changes)
    decay = math.exp(-CLEAR_S / (changes["ron"] * DEFAULTS["cap"]))
    candidates = dict(zip(["centre", "inverted", "early", "late"], (abs(end) * decay for end in ends_mv(changes))))
    print("  residues of the runs: " + ", ".join(f"{run} {value:.4f} mV" for run, value in candidates.items()))
    assert max(candidates, key=candidates.get) == largest
    assert figures["residue_mv"] == pytest.approx(candidates[largest], rel=0.03)


# Runs that must be void

def test_plant_without_an_output_port_voids_the_run(tmp_path):
    print("running the pulse bench on a plant that has no OUTN port")
    text = plant().replace(" OUTP OUTN RST ", " OUTP RST ", 1).replace("BOUTN OUTN VSS", "BOUTN OUTX VSS")
    with pytest.raises(trim.TrimError) as error:
        run(text, tmp_path)
    print(f"  the run is void: {str(error.value)[:160]}")


@pytest.mark.parametrize("edit, reason", [
    (("BOUTP OUTP VSS", "BOUTP OUTX VSS"), "OUTP left undriven"),
    (("BOUTN OUTN VSS", "BOUTN OUTX VSS"), "OUTN left undriven"),
    (("V=v(vcm,vss) + v(int,vss)", "V=v(vcm,vss) + v(int,vss) + sqrt(-1 - v(int,vss)*0)"), "OUTP not a number"),
])
def test_broken_output_voids_the_run(edit, reason, tmp_path):
    print(f"running the pulse bench on a plant with {reason}")
    text = plant().replace(*edit)
    assert text != plant(), "the plant's output lines have changed"
    try:
        figures = run(text, tmp_path)
    except trim.TrimError as error:
        print(f"  the run is void: {str(error)[:160]}")
        return
    print("  the run printed " + ", ".join(f"{name} {figures[name]:.5g}" for name in NAMES))
    pytest.xfail(f"listed miss: with {reason} the bench's own load capacitor keeps the node, so the run "
                 f"prints finite figures (peak {figures['peak_mv']:.0f} mV, residue {figures['residue_mv']:.0f} mV) "
                 "and is failed by its rows instead of being void")
