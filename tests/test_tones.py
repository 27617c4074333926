"""Tone separation for the two-tone bench at LO = 1 GHz"""

import numpy as np
import pytest

from nepcorr.analysis.tones import ToneError, amplitude, split_by_inversion

RECORD_S = 4e-9
SAMPLES = 400


def mixer(sign, gain=0.3, feedthrough=0.05, third=0.02):
    """Output of a multiplier with LO feedthrough and an LO third harmonic."""
    t = np.arange(SAMPLES) * RECORD_S / SAMPLES
    lo = np.cos(2 * np.pi * 1e9 * t)
    rf = sign * np.cos(2 * np.pi * 2e9 * t)
    return gain * rf * lo + feedthrough * lo + third * np.cos(2 * np.pi * 3e9 * t)


def test_one_run_cannot_separate_lo_from_the_difference_tone():
    print("reading the 1 GHz bin of a single run at LO = 1 GHz")
    reading = amplitude(mixer(+1), RECORD_S, 1e9)
    assert reading == pytest.approx(0.3 / 2 + 0.05)


def test_inverted_run_separates_product_and_feedthrough():
    product, even = split_by_inversion(mixer(+1), mixer(-1))
    assert amplitude(product, RECORD_S, 1e9) == pytest.approx(0.15)
    assert amplitude(product, RECORD_S, 3e9) == pytest.approx(0.15)
    assert amplitude(even, RECORD_S, 1e9) == pytest.approx(0.05)
    assert amplitude(even, RECORD_S, 3e9) == pytest.approx(0.02)


def test_separation_sees_the_sign_of_each_part():
    product, even = split_by_inversion(mixer(-1), mixer(+1))
    assert amplitude(product, RECORD_S, 1e9) == pytest.approx(0.15)
    assert amplitude(even, RECORD_S, 1e9) == pytest.approx(0.05)
    product, even = split_by_inversion(mixer(+1), mixer(+1))
    assert amplitude(product, RECORD_S, 1e9) == pytest.approx(0.0, abs=1e-12)


def test_tone_off_the_record_grid_fails():
    with pytest.raises(ToneError, match="whole number of periods"):
        amplitude(mixer(+1), RECORD_S, 1.1e9)


def test_tone_above_nyquist_fails():
    with pytest.raises(ToneError, match="Nyquist"):
        amplitude(mixer(+1)[:16], RECORD_S, 2e9)


@pytest.mark.parametrize("record", [[], [1.0, 2.0], [0.0, np.nan, 1.0, 2.0, 3.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_garbled_record_fails(record):
    with pytest.raises(ToneError):
        amplitude(np.array(record), RECORD_S, 1e9)


def test_records_of_unequal_length_fail():
    with pytest.raises(ToneError, match="differ in length"):
        split_by_inversion(mixer(+1), mixer(-1)[:-1])
