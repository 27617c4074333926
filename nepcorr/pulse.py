"""UWB pulse and output integrator"""

from __future__ import annotations

import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize, special

# Ramp weights switch to a series below this step-to-leak ratio, where 1 - (1 - e^-z)/z cancels.
SERIES_LIMIT = 1e-3


def _positive(name: str, value: float, infinite: bool = False) -> float:
    number = float(value)
    if math.isnan(number):
        raise ValueError(f"{name} is NaN")
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number:g}")
    if math.isinf(number) and not infinite:
        raise ValueError(f"{name} must be finite")
    return number


def _not_negative(name: str, value: float) -> float:
    number = float(value)
    if math.isnan(number):
        raise ValueError(f"{name} is NaN")
    if number < 0 or math.isinf(number):
        raise ValueError(f"{name} must be finite and not negative, got {number:g}")
    return number


def _finite(name: str, values) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if np.isnan(array).any():
        raise ValueError(f"{name} holds NaN")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds a value that is not finite")
    return array


# Pulse

def shape(t, tau_m: float):
    """Gaussian second derivative of equation 10, with a peak of 1 at t = 0."""
    tau_m = _positive("tau_m", tau_m)
    u = _finite("t", t) / tau_m
    return (1 - 4 * np.pi * u**2) * np.exp(-2 * np.pi * u**2)


@functools.cache
def lobe_depth() -> float:
    """Depth of each negative lobe relative to the peak, found by minimising the shape."""
    result = optimize.minimize_scalar(lambda u: float(shape(u, 1.0)), bounds=(0.0, 1.0),
                                      method="bounded", options={"xatol": 1e-12})
    return -float(result.fun)


def amplitude_for_pp(vpp: float) -> float:
    """Peak of a pulse of the given peak-to-peak swing."""
    vpp = _positive("vpp", vpp)
    return vpp / (1 + lobe_depth())


def waveform(t, vpp: float, tau_m: float, centre: float = 0.0):
    """Pulse of peak-to-peak swing vpp centred at `centre`."""
    centre = float(_finite("centre", centre))
    return amplitude_for_pp(vpp) * shape(_finite("t", t) - centre, tau_m)


# Spectrum

def spectrum(f, tau_m: float):
    """Fourier transform of the unit-peak pulse (real, in seconds)."""
    tau_m = _positive("tau_m", tau_m)
    f = _finite("f", f)
    return np.pi * tau_m**3 / np.sqrt(2) * f**2 * np.exp(-np.pi * f**2 * tau_m**2 / 2)


def energy_spectrum(f, tau_m: float):
    """Energy spectral density |S(f)|^2 of the unit-peak pulse."""
    return spectrum(f, tau_m) ** 2


def _relative_energy(nu: float) -> float:
    # energy spectrum in normalised frequency f tau_m, with a peak near 1
    return float(energy_spectrum(nu, 1.0) / energy_spectrum(np.sqrt(2 / np.pi), 1.0))


def half_power_band(tau_m: float) -> tuple[float, float]:
    """Half-power band of the energy spectrum, by root finding."""
    tau_m = _positive("tau_m", tau_m)

    # find the peak in normalised frequency
    top = optimize.minimize_scalar(lambda nu: -_relative_energy(nu), bounds=(0.05, 5.0),
                                   method="bounded", options={"xatol": 1e-12})
    level = -top.fun / 2

    # solve for the edge on each side
    low = optimize.brentq(lambda nu: _relative_energy(nu) - level, 1e-6, top.x, xtol=1e-15)
    high = optimize.brentq(lambda nu: _relative_energy(nu) - level, top.x, 10.0, xtol=1e-15)
    return low / tau_m, high / tau_m


def half_power_band_closed_form(tau_m: float) -> tuple[float, float]:
    """Half-power band from x^2 e^-x = (2/e)^2 / 2 with x = pi f^2 tau_m^2.

    Taking the root gives (-x/2) e^(-x/2) = -1 / (sqrt(2) e), so x = -2 W(-1 / (sqrt(2) e)),
    with the principal branch for the lower edge and branch -1 for the upper one.
    """
    tau_m = _positive("tau_m", tau_m)
    argument = -1 / (np.sqrt(2) * np.e)
    edges = [-2 * special.lambertw(argument, branch).real for branch in (0, -1)]
    low, high = (float(np.sqrt(x / np.pi)) / tau_m for x in edges)
    return low, high


def energy_fraction(tau_m: float, f_low: float = 1e9, f_high: float = 3e9) -> float:
    """Fraction of the pulse energy between f_low and f_high."""
    tau_m = _positive("tau_m", tau_m)
    f_low = _positive("f_low", f_low)
    f_high = _positive("f_high", f_high)
    if f_high <= f_low:
        raise ValueError(f"f_high ({f_high:g}) must lie above f_low ({f_low:g})")

    # integrate in normalised frequency, so that the tolerances are relative
    inside, _ = integrate.quad(_relative_energy, f_low * tau_m, f_high * tau_m,
                               epsabs=0, epsrel=1e-12)
    total, _ = integrate.quad(_relative_energy, 0, np.inf, epsabs=0, epsrel=1e-12)
    return inside / total


@dataclass(frozen=True)
class PulseChoice:
    tau_m: float
    band_low: float
    band_high: float
    energy_fraction: float
    tau_m_min: float
    tau_m_max: float


def choose_tau_m(f_low: float = 1e9, f_high: float = 3e9) -> PulseChoice:
    """The tau_m that puts most energy in f_low to f_high with the half-power band inside it."""
    f_low = _positive("f_low", f_low)
    f_high = _positive("f_high", f_high)
    if f_high <= f_low:
        raise ValueError(f"f_high ({f_high:g}) must lie above f_low ({f_low:g})")

    # bound tau_m by the band edges, searching in units of 1 / f_low
    def lower_edge(x):
        return half_power_band(x / f_low)[0] - f_low

    def upper_edge(x):
        return half_power_band(x / f_low)[1] - f_high

    start, stop = 0.05 * f_low / f_high, 5.0
    largest = optimize.brentq(lower_edge, start, stop, xtol=1e-13)
    smallest = optimize.brentq(upper_edge, start, stop, xtol=1e-13)
    if smallest > largest:
        raise ValueError(f"no tau_m keeps the half-power band inside {f_low:g} to {f_high:g} Hz")

    # maximise the energy fraction, keeping a bound if it beats the interior point
    result = optimize.minimize_scalar(lambda x: -energy_fraction(x / f_low, f_low, f_high),
                                      bounds=(smallest, largest), method="bounded",
                                      options={"xatol": 1e-10})
    candidates = [float(result.x), smallest, largest]
    best = max(candidates, key=lambda x: energy_fraction(x / f_low, f_low, f_high))
    tau_m = best / f_low
    band = half_power_band(tau_m)
    return PulseChoice(tau_m, band[0], band[1], energy_fraction(tau_m, f_low, f_high),
                       smallest / f_low, largest / f_low)


# Correlation

def correlation_integral(vpp: float, tau_m: float, shift: float = 0.0) -> float:
    """Integral of v_RF(t) v_LO(t + shift) for two equal pulses centred at t = 0."""
    tau_m = _positive("tau_m", tau_m)
    shift = float(_finite("shift", shift))
    amplitude = amplitude_for_pp(vpp)

    # integrate in units of tau_m over both pulses
    offset = shift / tau_m
    start = min(0.0, -offset) - 6
    stop = max(0.0, -offset) + 6
    value, _ = integrate.quad(lambda u: float(shape(u, 1.0) * shape(u + offset, 1.0)),
                              start, stop, points=[0.0, -offset], epsabs=0, epsrel=1e-12,
                              limit=200)
    return amplitude**2 * tau_m * value


def correlation_integral_closed_form(amplitude: float, tau_m: float) -> float:
    """Integral of the square of a pulse of peak `amplitude`, 3/8 tau_m A^2.

    With u = t / tau_m, the moments of exp(-4 pi u^2) are 1/2, 1/(16 pi) and 3/(128 pi^2),
    so the integral of (1 - 8 pi u^2 + 16 pi^2 u^4) exp(-4 pi u^2) is 1/2 - 1/2 + 3/8.
    """
    amplitude = float(_finite("amplitude", amplitude))
    tau_m = _positive("tau_m", tau_m)
    return 0.375 * tau_m * amplitude**2


# Integrator
#
# C_eff is the capacitance seen between OUTP and OUTN and g_o the conductance of each output,
# so a difference current i_d = i_p - i_n gives dv/dt = i_d / (2 C_eff) - v / tau_o with
# tau_o = 2 C_eff / g_o. Each output then behaves as a node of 2 C_eff to ground.

def _ramp_weights(step: np.ndarray, tau_o: float):
    # weigh the end points of a linear current over each step
    z = step / tau_o
    positive = z > 0
    mean = np.where(positive, -np.expm1(-z) / np.where(positive, z, 1.0), 1.0)
    direct = z > SERIES_LIMIT
    small = np.minimum(z, SERIES_LIMIT)
    series = 0.5 - small / 6 + small**2 / 24 - small**3 / 120
    late = step * np.where(direct, (1 - mean) / np.where(direct, z, 1.0), series)
    early = step * mean - late
    return np.exp(-z), early, late


def leaky_response(t, current, c_eff: float, tau_o: float):
    """Differential output for a piecewise-linear difference current, starting cleared at t[0].

    The current may carry leading axes, with time on the last one. Repeated times make steps.
    """
    c_eff = _positive("c_eff", c_eff)
    tau_o = _positive("tau_o", tau_o, infinite=True)
    times = _finite("t", t)
    drive = _finite("current", current)
    if times.ndim != 1 or times.size < 2:
        raise ValueError("t must be a 1-D record of at least 2 times")
    if drive.shape[-1:] != times.shape:
        samples = drive.shape[-1] if drive.ndim else 1
        raise ValueError(f"current has {samples} samples on its last axis, t has {times.size}")
    step = np.diff(times)
    if (step < 0).any():
        raise ValueError("t must not decrease")

    # weigh each step's charge through the leak
    decay, early, late = _ramp_weights(step, tau_o)
    charge = (early * drive[..., :-1] + late * drive[..., 1:]) / (2 * c_eff)

    # accumulate step by step
    output = np.zeros_like(drive)
    for index in range(step.size):
        output[..., index + 1] = decay[index] * output[..., index] + charge[..., index]
    return output


def ideal_response(t, current, c_eff: float):
    """Differential output of a lossless integrator."""
    return leaky_response(t, current, c_eff, math.inf)


def rectangular_pulse_peak(current: float, width: float, c_eff: float, tau_o: float) -> float:
    """Output at the end of a rectangular current pulse."""
    current = float(_finite("current", current))
    width = _positive("width", width)
    return float(dc_step_response(current, width, c_eff, tau_o))


def dc_step_response(current: float, t, c_eff: float, tau_o: float):
    """Output after a constant difference current has flowed for t."""
    current = float(_finite("current", current))
    c_eff = _positive("c_eff", c_eff)
    tau_o = _positive("tau_o", tau_o, infinite=True)
    times = _finite("t", t)
    if (times < 0).any():
        raise ValueError("t must not be negative")
    if math.isinf(tau_o):
        return current * times / (2 * c_eff)
    return current * tau_o * -np.expm1(-times / tau_o) / (2 * c_eff)


def code_step(unit_current: float, window: float, c_eff: float, tau_o: float) -> float:
    """Output step of one trim code at the end of a window.

    One code moves the difference current by 2 I_unit.
    """
    unit_current = float(_finite("unit_current", unit_current))
    window = _positive("window", window)
    return float(dc_step_response(2 * unit_current, window, c_eff, tau_o))


def peak(v) -> float:
    """Sample of largest magnitude, with its sign."""
    values = _finite("v", v)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("v must be a 1-D record with at least one sample")
    return float(values[np.argmax(np.abs(values))])


def held_fraction(t, v, t_end: float) -> float:
    """Output at t_end as a fraction of its peak."""
    times = _finite("t", t)
    values = _finite("v", v)
    t_end = float(_finite("t_end", t_end))
    if times.shape != values.shape or times.ndim != 1:
        raise ValueError("t and v must be 1-D records of one length")
    if not times[0] <= t_end <= times[-1]:
        raise ValueError(f"t_end ({t_end:g}) lies outside the record")
    top = peak(values)
    if top == 0:
        raise ValueError("v is zero throughout")
    return float(np.interp(t_end, times, values) / top)


# Noise

def window_noise_rms(psd_one_sided: float, c_eff: float, tau_o: float, window: float) -> float:
    """RMS output noise after one window from one output's white current noise.

    The output is a node of 2 C_eff to ground, so its variance is
    (S_i / 2) (tau_o / 2) (1 - exp(-2 T / tau_o)) / (2 C_eff)^2, or (S_i / 2) T / (2 C_eff)^2
    without leak.
    """
    psd = _not_negative("psd_one_sided", psd_one_sided)
    c_eff = _positive("c_eff", c_eff)
    tau_o = _positive("tau_o", tau_o, infinite=True)
    window = _positive("window", window)
    if math.isinf(tau_o):
        spread = window
    else:
        spread = tau_o / 2 * -math.expm1(-2 * window / tau_o)
    return math.sqrt(psd / 2 * spread) / (2 * c_eff)


def differential_window_noise_rms(psd_p: float, psd_n: float, c_eff: float, tau_o: float,
                                  window: float) -> float:
    """RMS noise of OUTP - OUTN after one window, the outputs' noise being independent."""
    positive = window_noise_rms(psd_p, c_eff, tau_o, window)
    negative = window_noise_rms(psd_n, c_eff, tau_o, window)
    return math.hypot(positive, negative)
