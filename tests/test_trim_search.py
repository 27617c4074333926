"""Trim search on model plants"""

import re
import tomllib

import pytest

from nepcorr import gmid, trim
from tests.conftest import CASES

STEP_MV = 1.25
RATIO = 50.1
PLANT = (CASES / "trim_plant.sp").read_text()
PLANT_LINE = ".param offset_mv=60 step_mv=1.25 ratio=50.1 carry_mv=0 noise_mv=0 rail_mv=600 rail_power=6 lo_mv=0"
PLANT_KEYS = ("offset_mv", "step_mv", "ratio", "carry_mv", "noise_mv", "rail_mv", "rail_power", "lo_mv")
DEFAULTS = {"step_mv": STEP_MV, "ratio": RATIO, "carry_mv": 0, "noise_mv": 0, "rail_mv": 600, "rail_power": 6,
            "lo_mv": 0}
CASE_LIST = tomllib.loads((CASES / "trim_search.toml").read_text())["case"]
WINDOW = re.compile(r"^window (\d+) (\S+) ([01])$", re.MULTILINE)


def plant_deck(case: dict, trace: bool = False) -> str:
    """The plant with the case's parameters, followed by the LO-only bench's own search."""
    values = {key: case.get(key, DEFAULTS.get(key)) for key in PLANT_KEYS}
    text = PLANT.replace(PLANT_LINE, ".param " + " ".join(f"{key}={value:g}" for key, value in values.items()))
    assert text != PLANT, "the plant's parameter line has changed"

    # Break the plant's reading where the case asks for it
    if case.get("edit") == "drop_outn":
        text = text.replace("VNOISE OUTN 0", "VNOISE OUTX 0")
    elif case.get("edit") == "nan_outp":
        text += "BNAN OUTQ 0 V=sqrt(-1 - v(outp)*0)\nRNAN OUTQ OUTP 1\n"
    control = trim.control_block(trim.LO_ONLY.read_text())
    assert control.count(trim.SEARCH_INCLUDE) == 1, "the LO-only bench no longer includes the search"
    control = control.replace(trim.SEARCH_INCLUDE, trim.SEARCH.read_text())

    # Echo every window with the phase it was read in
    if trace:
        line = "  let cm = (window_outp + window_outn)/2\n"
        assert control.count(line) == 1, "the search's reading has changed"
        control = control.replace(line, line + "  echo \"window $code $&end $phase\"\n")
    return text + control + ".end\n"


def true_end(case: dict, code: float) -> float:
    coarse, fine = divmod(int(code), 64)
    return (case["offset_mv"] + case.get("lo_mv", 0) + case.get("carry_mv", 0) * (code >= 512)
            + case.get("step_mv", STEP_MV) * (case.get("ratio", RATIO) * (coarse - 8) + fine))


def fine_windows_hold_the_carry(windows: list[tuple[int, float, int]]) -> bool:
    """Between fine windows the coarse code moves only from the end of a fine range, by one, to mid-range."""
    fine = [(code, phase) for code, _, phase in windows]
    for (before, phase_before), (after, phase_after) in zip(fine, fine[1:]):
        if not (phase_before and phase_after):
            continue
        coarse_before, fine_before = divmod(before, 64)
        coarse_after, fine_after = divmod(after, 64)
        if coarse_after == coarse_before:
            continue
        if fine_after != 32 or (coarse_after - coarse_before, fine_before) not in ((1, 63), (-1, 0)):
            return False
    return True


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_search_on_plant(case, tmp_path):
    print(f"searching on the plant {case['name']}")
    if case["expect"] == "void":
        with pytest.raises(trim.TrimError) as error:
            trim.run(plant_deck(case), tmp_path)
        print(f"  the run is void: {error.value}")
        return
    log = gmid.run_ngspice(plant_deck(case, trace=True), tmp_path, trim.TIMEOUT_S)
    figures = trim.read_figures(log)
    windows = [(int(code), float(end), int(phase)) for code, end, phase in WINDOW.findall(log)]
    code = figures["trim_code"]
    print("  windows " + ", ".join(f"{window}: {end:.1f}" for window, end, _ in windows))
    print(f"  code {code:g} after {figures['windows']:g} windows, end {figures['end_mv']:.3f} mV, "
          f"untrimmed {figures['untrimmed_mv']:.1f} mV")
    assert 1 <= figures["windows"] <= 10 and len(windows) == figures["windows"]
    assert fine_windows_hold_the_carry(windows)
    if case.get("coarse_step"):
        moves = [(before, after) for before, after in zip(windows, windows[1:])
                 if before[2] and after[2] and before[0] // 64 != after[0] // 64]
        print(f"  fine search moved the coarse code {len(moves)} times")
        assert moves
    assert figures["trim_ua"] == pytest.approx((2 * code - 1023) * 20e-3, abs=1e-3)

    # Keep the code that read nearest zero
    nearest = min(windows, key=lambda window: abs(window[1]))
    assert code == nearest[0] and figures["end_mv"] == pytest.approx(nearest[1], abs=1e-3)
    step = case.get("step_mv", STEP_MV)
    if case["expect"] == "converges":
        end = true_end(case, code)
        neighbour = true_end(case, code - 1 if end > 0 else code + 1)
        assert abs(end) <= 0.6 * step + 1e-6 or (end * neighbour <= 0 and abs(end) <= abs(neighbour))
    elif case["expect"] == "gap":
        sides = {511: abs(true_end(case, 511)), 512: abs(true_end(case, 512))}
        assert code == min(sides, key=sides.get) and figures["windows"] < 10
    elif case["expect"] == "near":
        assert abs(true_end(case, code)) <= case["near_mv"]
    elif case["expect"] == "code_0":
        assert code == 0 and figures["end_mv"] > 0
    elif case["expect"] == "code_1023":
        assert code == 1023 and figures["end_mv"] < 0
    else:
        pytest.fail(f"unknown expectation {case['expect']!r}")


def test_untrimmed_is_the_first_window(tmp_path):
    case = {"offset_mv": -45}
    figures = trim.run(plant_deck(case), tmp_path)
    print(f"untrimmed {figures['untrimmed_mv']:.3f} mV against the plant's {case['offset_mv']} mV")
    assert figures["untrimmed_mv"] == pytest.approx(case["offset_mv"], abs=0.5)


@pytest.mark.parametrize("lo_mv", [3.0, -3.0, 0.0])
def test_lo_part_is_the_part_that_goes_with_the_lo(lo_mv, tmp_path):
    case = {"offset_mv": 40, "lo_mv": lo_mv}
    figures = trim.run(plant_deck(case), tmp_path)
    print(f"LO part {figures['lo_part_mv']:+.4f} mV against the plant's {lo_mv:+g} mV, end {figures['end_mv']:+.3f} mV")
    assert figures["lo_part_mv"] == pytest.approx(lo_mv, abs=0.01)


@pytest.mark.parametrize("log, reason", [
    ("end_mv = 1.2\ntrim_code = 512\n", "missing"),
    ("end_mv = nan\ntrim_code = 512\ntrim_ua = 0\nuntrimmed_mv = 1\nlo_part_mv = 0\nwindows = 1\n", "nan"),
    ("end_mv = 1.2x\ntrim_code = 512\ntrim_ua = 0\nuntrimmed_mv = 1\nlo_part_mv = 0\nwindows = 1\n", "garbled"),
    ("Error: no such vector window_outp\nend_mv = 1\n", "error line"),
])
def test_unreadable_log_voids_the_run(log, reason):
    print(f"reading a log with a {reason} figure")
    with pytest.raises(trim.TrimError):
        trim.read_figures(log)


@pytest.mark.parametrize("code, past", [(30, True), (40, False), (993, True), (983, False)])
def test_correction_current_at_the_row_limit(code, past, tmp_path):
    coarse, fine = divmod(code, 64)
    case = {"offset_mv": -STEP_MV * (RATIO * (coarse - 8) + fine), "rail_mv": 900}
    figures = trim.run(plant_deck(case), tmp_path)
    print(f"code {figures['trim_code']:g} gives {figures['trim_ua']:.3f} uA against the row's 19 uA")
    assert figures["trim_code"] == code
    assert (abs(figures["trim_ua"]) > 19) == past
