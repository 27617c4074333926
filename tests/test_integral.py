"""Integral check of the pulse bench on synthetic waveforms"""

import math
import tomllib

import numpy as np
import pytest

from nepcorr.analysis import integral
from tests.conftest import ROOT

GAIN = 1.2e11
TAU_M = 1.4e-9
HEIGHT = 0.03
CENTRE = 3.75e-9
ROW = next(row for row in tomllib.loads((ROOT / "signoff" / "nepcorr.toml").read_text())["spec"]
           if row["name"] == "integral")


def pulse(time):
    x = (time - CENTRE) / TAU_M
    return HEIGHT * (1 - 4 * math.pi * x ** 2) * np.exp(-2 * math.pi * x ** 2)


def waveforms(scale=1.0, sign=1.0, offset=0.0, lo_feedthrough=0.0):
    """Runs with RF as it is and inverted, whose outputs integrate gain * rf * lo, times a scale, with an
    offset ramp and an LO term that do not change sign with RF."""
    time = np.linspace(0, 6.5e-9, 1301)
    lo = pulse(time)
    runs = []
    for rf_sign in (1, -1):
        rf = rf_sign * pulse(time)
        product = np.concatenate([[0.0], np.cumsum((rf * lo)[1:] * np.diff(time))])
        out = sign * scale * GAIN * product + offset * time + lo_feedthrough * lo
        runs.append({"time": time, "rf": rf, "lo": lo, "out": out})
    return runs


def write(path, wave, rows=None):
    lines = [" time rf lo out"]
    for point in zip(wave["time"], wave["rf"], wave["lo"], wave["out"]):
        lines.append(" ".join(f"{value:.10e}" for value in point))
    path.write_text("\n".join(lines[:rows]) + "\n")


def within_row(value):
    return ROW["min"] <= value <= ROW["max"]


@pytest.mark.parametrize("scale, sign, passes", [
    (1.0, 1, True),
    (2.0, 1, False),
    (0.5, 1, False),
    (1.0, -1, False),
    (1.26, 1, False),
    (1.24, 1, True),
    (0.74, 1, False),
    (0.76, 1, True),
])
def test_error_against_the_row(scale, sign, passes):
    plus, minus = waveforms(scale, sign)
    figures = integral.check(plus, minus, GAIN)
    print(f"output at {scale:g} x {sign:+d} of the integral: error {figures['integral_error_pct']:.2f}%")
    assert figures["integral_error_pct"] == pytest.approx((sign * scale - 1) * 100, abs=0.2)
    assert within_row(figures["integral_error_pct"]) == passes


def test_offset_and_lo_feedthrough_cancel():
    plus, minus = waveforms(offset=2e6, lo_feedthrough=0.5)
    figures = integral.check(plus, minus, GAIN)
    print(f"with an offset ramp and LO feedthrough: error {figures['integral_error_pct']:.3f}%")
    assert abs(figures["integral_error_pct"]) < 0.2


def test_rectangular_product_against_its_closed_form():
    # 20 mV RF and 30 mV LO for 2 ns from 2 ns integrate to 1.2e-12 V2s
    time = np.linspace(0, 6.5e-9, 6501)
    on = (time >= 2e-9) & (time <= 4e-9)
    ramp = np.clip(time - 2e-9, 0, 2e-9)
    runs = []
    for rf_sign in (1, -1):
        rf = rf_sign * 0.02 * on
        lo = 0.03 * on
        runs.append({"time": time, "rf": rf, "lo": lo, "out": rf_sign * GAIN * 0.02 * 0.03 * ramp})
    figures = integral.check(*runs, GAIN)
    expected = GAIN * 0.02 * 0.03 * 2e-9
    print(f"scaled integral {figures['integral_expected_mv']:.4f} mV against {expected * 1e3:.4f} mV by hand")
    assert figures["integral_v2s"] == pytest.approx(1.2e-12, rel=2e-3)
    assert figures["integral_expected_mv"] == pytest.approx(expected * 1e3, rel=2e-3)
    assert abs(figures["integral_error_pct"]) < 0.3


def test_runs_that_do_not_invert_rf():
    plus, _ = waveforms()
    with pytest.raises(integral.IntegralError):
        integral.check(plus, plus, GAIN)


def folder_with(tmp_path, gain_line="gain = 1.2e+11", rows=None, garble=None, drop=None):
    plus, minus = waveforms()
    write(tmp_path / "integral_plus.txt", plus, rows)
    write(tmp_path / "integral_minus.txt", minus)
    if garble:
        path = tmp_path / "integral_plus.txt"
        lines = path.read_text().splitlines()
        lines[500] = garble
        path.write_text("\n".join(lines) + "\n")
    if drop:
        (tmp_path / drop).unlink()
    (tmp_path / "run.log").write_text(f"peak_mv = 138\n{gain_line}\n")
    return tmp_path


def test_files_of_a_good_run(tmp_path):
    figures = integral.run(folder_with(tmp_path), tmp_path / "run.log")
    print(f"error {figures['integral_error_pct']:.3f}% from the written files")
    assert abs(figures["integral_error_pct"]) < 0.2


@pytest.mark.parametrize("kind, options", [
    ("missing waveform", {"drop": "integral_minus.txt"}),
    ("truncated waveform", {"rows": 800}),
    ("too few points", {"rows": 40}),
    ("garbled number", {"garble": " 3.2e-09 0.01 0.0x2 0.05"}),
    ("short row", {"garble": " 3.2e-09 0.01 0.02"}),
    ("nan value", {"garble": " 3.2e-09 nan 0.02 0.05"}),
    ("time that falls", {"garble": " 1.0e-09 0.01 0.02 0.05"}),
    ("missing gain", {"gain_line": ""}),
    ("garbled gain", {"gain_line": "gain = 1.2e+1l"}),
    ("zero gain", {"gain_line": "gain = 0"}),
    ("infinite gain", {"gain_line": "gain = inf"}),
    ("gain printed twice", {"gain_line": "gain = 1e11\ngain = 2e11"}),
])
def test_unreadable_input_fails(kind, options, tmp_path):
    print(f"running the check on a run with a {kind}")
    folder = folder_with(tmp_path, **options)
    with pytest.raises(integral.IntegralError):
        integral.run(folder, folder / "run.log")
    assert integral.main([str(folder)]) == 1


def test_missing_header_fails(tmp_path):
    folder = folder_with(tmp_path)
    path = folder / "integral_plus.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(integral.IntegralError):
        integral.run(folder, folder / "run.log")


def test_main_prints_the_figure(tmp_path, capsys):
    assert integral.main([str(folder_with(tmp_path))]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "integral_error_pct = " in printed


def test_main_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert integral.main([]) == 1
