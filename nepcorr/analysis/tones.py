"""Tone amplitudes of a two-tone record"""

from __future__ import annotations

import numpy as np

WHOLE_PERIOD_TOLERANCE = 1e-6


class ToneError(ValueError):
    """A record that can't give a tone's amplitude."""


def check_record(samples: np.ndarray, name: str = "record") -> np.ndarray:
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 4:
        raise ToneError(f"{name} must be a 1-D record of at least 4 samples")
    if not np.all(np.isfinite(values)):
        raise ToneError(f"{name} holds a value that is not finite")
    return values


def amplitude(samples: np.ndarray, duration_s: float, frequency_hz: float) -> float:
    """Peak amplitude of one tone in a uniformly sampled record of whole periods."""
    values = check_record(samples)
    if duration_s <= 0 or frequency_hz <= 0:
        raise ToneError("duration and frequency must be positive")
    periods = frequency_hz * duration_s
    if abs(periods - round(periods)) > WHOLE_PERIOD_TOLERANCE * max(1.0, periods):
        raise ToneError(f"{frequency_hz:g} Hz is not a whole number of periods in {duration_s:g} s")
    bin_index = int(round(periods))
    if bin_index >= values.size // 2:
        raise ToneError(f"{frequency_hz:g} Hz is above the record's Nyquist frequency")
    spectrum = np.fft.rfft(values) / values.size
    return float(2 * abs(spectrum[bin_index]))


def split_by_inversion(plain: np.ndarray, inverted: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Split two runs, the second with RF inverted, into the RF-odd and RF-even parts.

    The product and RF feedthrough change sign with RF and stay in the first part.
    LO feedthrough and its harmonics do not, and stay in the second.
    """
    first = check_record(plain, "plain record")
    second = check_record(inverted, "inverted record")
    if first.shape != second.shape:
        raise ToneError(f"the records differ in length: {first.size} and {second.size}")
    return (first - second) / 2, (first + second) / 2
