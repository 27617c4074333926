"""Trim search on model plants"""

import tomllib

import pytest

from nepcorr import trim
from tests.conftest import CASES

SIZED_MV = 1.25
PLANT = (CASES / "trim_plant.sp").read_text()
CASE_LIST = tomllib.loads((CASES / "trim_search.toml").read_text())["case"]


def plant_deck(case: dict) -> str:
    """The plant with the case's parameters, followed by the LO-only bench's own search."""
    values = {"offset_mv": case["offset_mv"], "gain_mv": case.get("gain_mv", SIZED_MV), "sized_mv": SIZED_MV,
              "noise_mv": case.get("noise_mv", 0), "rail_mv": case.get("rail_mv", 600),
              "rail_power": case.get("rail_power", 6), "lo_mv": case.get("lo_mv", 0)}
    text = PLANT.replace(".param offset_mv=60 gain_mv=1.25 sized_mv=1.25 noise_mv=0 rail_mv=600 rail_power=6 lo_mv=0",
                         ".param " + " ".join(f"{key}={value:g}" for key, value in values.items()))
    assert text != PLANT, "the plant's parameter line has changed"

    # Break the plant's reading where the case asks for it
    if case.get("edit") == "drop_outn":
        text = text.replace("VNOISE OUTN 0", "VNOISE OUTX 0")
    elif case.get("edit") == "nan_outp":
        text += "BNAN OUTQ 0 V=sqrt(-1 - v(outp)*0)\nRNAN OUTQ OUTP 1\n"
    return text + trim.control_block(trim.LO_ONLY.read_text()) + ".end\n"


def true_end(case: dict, code: float) -> float:
    return case["offset_mv"] + case.get("lo_mv", 0) + case.get("gain_mv", SIZED_MV) * (code - 512)


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_search_on_plant(case, tmp_path):
    print(f"searching on the plant {case['name']}")
    if case["expect"] == "void":
        with pytest.raises(trim.TrimError) as error:
            trim.run(plant_deck(case), tmp_path)
        print(f"  the run is void: {error.value}")
        return
    figures = trim.run(plant_deck(case), tmp_path)
    code, windows = figures["trim_code"], figures["windows"]
    print(f"  code {code:g} after {windows:g} windows, end {figures['end_mv']:.3f} mV, "
          f"untrimmed {figures['untrimmed_mv']:.1f} mV")
    assert 1 <= windows <= 4
    assert figures["trim_ua"] == pytest.approx((2 * code - 1023) * 20e-3, abs=1e-3)
    if case["expect"] == "converges":
        reached = abs(figures["end_mv"]) <= 0.6 * SIZED_MV
        if not reached and "miss_allowed" in case:
            pytest.xfail(f"listed miss: {case['miss_allowed']}; ended at {figures['end_mv']:.2f} mV")
        assert reached
        assert abs(true_end(case, code)) <= 0.6 * SIZED_MV + 1e-6
    elif case["expect"] == "near":
        assert abs(true_end(case, code)) <= 3 * SIZED_MV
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
    case = {"offset_mv": -SIZED_MV * (code - 512), "rail_mv": 900}
    figures = trim.run(plant_deck(case), tmp_path)
    print(f"code {figures['trim_code']:g} gives {figures['trim_ua']:.3f} uA against the row's 19 uA")
    assert figures["trim_code"] == code
    assert (abs(figures["trim_ua"]) > 19) == past
