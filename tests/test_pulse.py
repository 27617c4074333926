"""Pulse, spectrum and integrator of the correlator"""

import math

import numpy as np
import pytest
from scipy import integrate
from scipy.special import gammainc

from nepcorr import pulse

VPP = 0.144
C_EFF = 50e-15
TAU_O = 5e-9
WINDOW = 5e-9


@pytest.fixture(scope="module")
def choice():
    print("choosing tau_m for 1 to 3 GHz")
    return pulse.choose_tau_m()


def close(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


# Pulse and band figures

def test_chosen_pulse_gives_the_plan_figures(choice):
    amplitude = pulse.amplitude_for_pp(VPP)
    integral = pulse.correlation_integral(VPP, choice.tau_m)
    print(f"tau_m {choice.tau_m * 1e9:.4f} ns, band {choice.band_low / 1e9:.4f} to "
          f"{choice.band_high / 1e9:.4f} GHz, {choice.energy_fraction:.2%} of the energy in band")
    print(f"lobe depth {pulse.lobe_depth():.5f}, peak {amplitude * 1e3:.2f} mV, integral {integral:.4e} V^2 s")
    assert round(choice.tau_m * 1e9, 2) == 0.47
    assert round(choice.band_low / 1e9, 2) == 1.05
    assert round(choice.band_high / 1e9, 2) == 2.46
    assert round(choice.energy_fraction, 2) == 0.90
    assert round(pulse.lobe_depth(), 3) == 0.446
    assert round(amplitude * 1e3, 1) == 99.6
    assert round(integral * 1e12, 2) == 1.74


def test_lobe_depth_matches_its_stationary_point():
    print("comparing the lobe depth with 2 exp(-3/2) at 4 pi u^2 = 3")
    assert pulse.lobe_depth() == pytest.approx(2 * math.exp(-1.5), rel=1e-9)
    waveform = pulse.waveform(np.linspace(-2e-9, 2e-9, 40001), VPP, 0.47e-9, centre=0.1e-9)
    assert waveform.max() - waveform.min() == pytest.approx(VPP, rel=1e-6)


def test_half_power_band_matches_closed_form(choice):
    for tau_m in (0.40e-9, choice.tau_m, 0.55e-9):
        numeric = pulse.half_power_band(tau_m)
        closed = pulse.half_power_band_closed_form(tau_m)
        errors = [abs(a / b - 1) for a, b in zip(numeric, closed)]
        print(f"tau_m {tau_m * 1e9:.3f} ns: numeric {numeric[0] / 1e9:.5f} to {numeric[1] / 1e9:.5f} GHz, "
              f"closed form {closed[0] / 1e9:.5f} to {closed[1] / 1e9:.5f} GHz")
        assert max(errors) < 0.002


def test_spectrum_matches_fft_of_the_pulse():
    tau_m = 0.47e-9
    step = 1e-12
    count = 1 << 14
    t = (np.arange(count) - count // 2) * step
    print(f"taking the FFT of {count} samples at {step * 1e12:g} ps")

    # put t = 0 at the first sample, so the transform is real
    transform = np.fft.rfft(np.fft.ifftshift(pulse.shape(t, tau_m))) * step
    f = np.fft.rfftfreq(count, step)
    expected = pulse.spectrum(f, tau_m)
    scale = expected.max()
    print(f"largest real error {np.abs(transform.real - expected).max() / scale:.2e} of the peak, "
          f"largest imaginary part {np.abs(transform.imag).max() / scale:.2e}")
    assert np.abs(transform.real - expected).max() < 1e-9 * scale
    assert np.abs(transform.imag).max() < 1e-9 * scale

    # check the proportionality to f^2 exp(-pi f^2 tau_m^2 / 2)
    band = (f > 0.2e9) & (f < 4e9)
    ratio = transform.real[band] / (f[band] ** 2 * np.exp(-np.pi * f[band] ** 2 * tau_m**2 / 2))
    assert np.ptp(ratio) < 1e-6 * ratio.mean()


def test_spectrum_holds_the_pulse_energy():
    tau_m = 0.47e-9
    print("comparing the one-sided spectral energy with 3/16 tau_m")
    total, _ = integrate.quad(lambda nu: float(pulse.energy_spectrum(nu / tau_m, tau_m)) / tau_m,
                              0, 10, epsabs=0, epsrel=1e-12)
    assert total == pytest.approx(0.375 * tau_m / 2, rel=1e-9)


# Choice of tau_m

def test_energy_fraction_matches_incomplete_gamma():
    for tau_m in (0.40e-9, 0.47e-9, 0.55e-9):
        expected = gammainc(2.5, np.pi * (3e9 * tau_m) ** 2) - gammainc(2.5, np.pi * (1e9 * tau_m) ** 2)
        print(f"tau_m {tau_m * 1e9:.2f} ns: {pulse.energy_fraction(tau_m):.6f} against {expected:.6f}")
        assert pulse.energy_fraction(tau_m) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("tau_m,band_inside", [(0.40e-9, True), (0.55e-9, False)])
def test_other_tau_m_leaves_the_band_or_holds_less_energy(choice, tau_m, band_inside):
    low, high = pulse.half_power_band(tau_m)
    fraction = pulse.energy_fraction(tau_m)
    inside = low >= 1e9 and high <= 3e9
    print(f"tau_m {tau_m * 1e9:.2f} ns: band {low / 1e9:.3f} to {high / 1e9:.3f} GHz, "
          f"inside {inside}, {fraction:.2%} of the energy")
    assert inside == band_inside
    assert fraction < choice.energy_fraction


def test_chosen_tau_m_is_best_within_the_band(choice):
    print(f"feasible tau_m {choice.tau_m_min * 1e9:.4f} to {choice.tau_m_max * 1e9:.4f} ns")
    assert choice.tau_m_min < choice.tau_m < choice.tau_m_max
    assert pulse.half_power_band(0.40e-9)[1] <= 3e9 and pulse.half_power_band(0.55e-9)[0] < 1e9

    # compare neighbours below and above, in both orders
    for neighbour in (choice.tau_m * 0.98, choice.tau_m * 1.02, choice.tau_m_min, choice.tau_m_max):
        best = pulse.energy_fraction(choice.tau_m)
        other = pulse.energy_fraction(neighbour)
        print(f"tau_m {neighbour * 1e9:.4f} ns holds {other:.4%} against {best:.4%}")
        assert other < best
        assert not best < other

    # check the edges of the feasible range
    assert pulse.half_power_band(choice.tau_m_max)[0] == pytest.approx(1e9, rel=1e-9)
    assert pulse.half_power_band(choice.tau_m_min)[1] == pytest.approx(3e9, rel=1e-9)


def test_choice_is_repeatable(choice):
    print("choosing again")
    assert pulse.choose_tau_m() == choice


def test_narrow_band_has_no_choice():
    print("asking for 1 to 2 GHz, narrower than any half-power band")
    with pytest.raises(ValueError, match="no tau_m"):
        pulse.choose_tau_m(1e9, 2e9)


# Correlation integral

def test_correlation_constant_matches_closed_form(choice):
    amplitude = pulse.amplitude_for_pp(VPP)
    numeric = pulse.correlation_integral(VPP, choice.tau_m)
    closed = pulse.correlation_integral_closed_form(amplitude, choice.tau_m)
    constant = numeric / (choice.tau_m * amplitude**2)
    print(f"numeric constant {constant:.8f}, closed form 0.375")
    assert close(numeric, closed, 0.001)

    # sum the Gaussian moments of exp(-4 pi u^2)
    moments = [1 / 2, 1 / (16 * np.pi), 3 / (128 * np.pi**2)]
    assert moments[0] - 8 * np.pi * moments[1] + 16 * np.pi**2 * moments[2] == pytest.approx(0.375)


def test_shifted_pulses_correlate_less(choice):
    aligned = pulse.correlation_integral(VPP, choice.tau_m)
    early = pulse.correlation_integral(VPP, choice.tau_m, shift=-0.1e-9)
    late = pulse.correlation_integral(VPP, choice.tau_m, shift=0.1e-9)
    print(f"aligned {aligned:.4e}, 0.1 ns early {early:.4e}, 0.1 ns late {late:.4e} V^2 s")
    assert early == pytest.approx(late, rel=1e-9)
    assert late < aligned
    assert abs(pulse.correlation_integral(VPP, choice.tau_m, shift=5e-9)) < 1e-12 * aligned


# Integrator

def rectangle(current, start, width, stop, count):
    t = np.linspace(0, stop, count)
    return t, np.where((t >= start) & (t < start + width), current, 0.0)


def test_leaky_response_matches_rectangular_pulse():
    current, width = 20e-6, 2e-9
    expected = pulse.rectangular_pulse_peak(current, width, C_EFF, TAU_O)
    t, drive = rectangle(current, 2e-9, width, 10e-9, 10001)
    response = pulse.leaky_response(t, drive, C_EFF, TAU_O)
    print(f"rectangular pulse peak {pulse.peak(response) * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
    assert close(pulse.peak(response), expected, 0.005)

    # fail the comparison with twice C_eff or the current reversed
    doubled = pulse.peak(pulse.leaky_response(t, drive, 2 * C_EFF, TAU_O))
    reversed_sign = pulse.peak(pulse.leaky_response(t, -drive, C_EFF, TAU_O))
    print(f"with 2 C_eff {doubled * 1e3:.4f} mV, with the current reversed {reversed_sign * 1e3:.4f} mV")
    assert not close(doubled, expected, 0.005)
    assert not close(reversed_sign, expected, 0.005)


def test_leaky_response_is_exact_for_steps_and_ramps():
    current, width = 20e-6, 2e-9
    t = np.array([0, 2e-9, 2e-9, 4e-9, 4e-9, 10e-9])
    drive = np.array([0, 0, current, current, 0, 0])
    response = pulse.leaky_response(t, drive, C_EFF, TAU_O)
    expected = pulse.rectangular_pulse_peak(current, width, C_EFF, TAU_O)
    print(f"stepped pulse {response[3] * 1e3:.9f} mV against {expected * 1e3:.9f} mV")
    assert response[3] == pytest.approx(expected, rel=1e-12)
    assert response[-1] == pytest.approx(expected * math.exp(-6e-9 / TAU_O), rel=1e-12)

    # ramp the current: v = (a / (2 C)) tau (t - tau (1 - exp(-t / tau)))
    slope = 1e4
    ramp_t = np.array([0.0, 3e-9])
    ramp = pulse.leaky_response(ramp_t, slope * ramp_t, C_EFF, TAU_O)
    closed = slope / (2 * C_EFF) * TAU_O * (3e-9 - TAU_O * -math.expm1(-3e-9 / TAU_O))
    print(f"one ramp step {ramp[-1] * 1e3:.9f} mV against {closed * 1e3:.9f} mV")
    assert ramp[-1] == pytest.approx(closed, rel=1e-12)


def test_ideal_response_and_held_fraction():
    current, width = 20e-6, 2e-9
    t = np.array([0, 2e-9, 2e-9, 4e-9, 4e-9, 10e-9])
    drive = np.array([0, 0, current, current, 0, 0])
    ideal = pulse.ideal_response(t, drive, C_EFF)
    print(f"ideal peak {pulse.peak(ideal) * 1e3:.3f} mV, held {pulse.held_fraction(t, ideal, 10e-9):.4f}")
    assert pulse.peak(ideal) == pytest.approx(current * width / (2 * C_EFF), rel=1e-12)
    assert pulse.held_fraction(t, ideal, 10e-9) == pytest.approx(1.0)
    assert pulse.rectangular_pulse_peak(current, width, C_EFF, math.inf) == pytest.approx(pulse.peak(ideal))

    leaky = pulse.leaky_response(t, drive, C_EFF, TAU_O)
    held = pulse.held_fraction(t, leaky, 10e-9)
    print(f"leaky peak {pulse.peak(leaky) * 1e3:.3f} mV, held {held:.4f}")
    assert held == pytest.approx(math.exp(-6e-9 / TAU_O), rel=1e-12)
    assert pulse.peak(-leaky) == pytest.approx(-pulse.peak(leaky))


def test_dc_step_and_code_step():
    current = 6.6e-6
    t = np.linspace(0, WINDOW, 51)
    response = pulse.leaky_response(t, np.full_like(t, current), C_EFF, TAU_O)
    formula = pulse.dc_step_response(current, t, C_EFF, TAU_O)
    print(f"DC step after {WINDOW * 1e9:g} ns: {response[-1] * 1e3:.4f} mV against {formula[-1] * 1e3:.4f} mV")
    assert np.allclose(response, formula, rtol=1e-12, atol=0)

    unit = 18.6e-9
    step = pulse.code_step(unit, WINDOW, C_EFF, TAU_O)
    print(f"one code step {step * 1e6:.3f} uV")
    assert step == pytest.approx(unit * TAU_O * -math.expm1(-WINDOW / TAU_O) / C_EFF, rel=1e-12)


def test_two_grounded_nodes_match_the_differential_model():
    print("driving two nodes of 2 C_eff and g_o = 2 C_eff / tau_o with +-i_d / 2")
    t, drive = rectangle(20e-6, 1e-9, 2e-9, 6e-9, 6001)
    step = t[1] - t[0]
    node = 2 * C_EFF
    conductance = node / TAU_O
    decay = math.exp(-step / TAU_O)
    positive = negative = 0.0
    difference = [0.0]
    for value in drive[:-1]:
        positive = positive * decay + value / 2 / conductance * (1 - decay)
        negative = negative * decay - value / 2 / conductance * (1 - decay)
        difference.append(positive - negative)
    model = pulse.leaky_response(t, drive, C_EFF, TAU_O)
    print(f"node pair peak {max(difference) * 1e3:.4f} mV, model {pulse.peak(model) * 1e3:.4f} mV")
    assert close(max(difference), pulse.peak(model), 0.005)


# Noise

@pytest.mark.parametrize("tau_o", [TAU_O, math.inf])
def test_window_noise_matches_simulation(tau_o):
    psd_p, psd_n = 1.7e-23, 0.8e-23
    trials, steps = 20000, 1000
    step = WINDOW / steps
    node = 2 * C_EFF
    print(f"simulating {trials} windows of {steps} steps, tau_o {tau_o:g} s, "
          f"noise bandwidth {1 / (2 * step) / 1e9:g} GHz")

    # hold each sample of white noise over its step
    generator = np.random.default_rng(20240611)
    if math.isinf(tau_o):
        decay, gain = 1.0, step / node
    else:
        decay = math.exp(-step / tau_o)
        gain = tau_o / node * (1 - decay)
    positive = np.zeros(trials)
    negative = np.zeros(trials)
    for _ in range(steps):
        noise = generator.standard_normal((2, trials))
        positive = positive * decay + gain * noise[0] * math.sqrt(psd_p / (2 * step))
        negative = negative * decay + gain * noise[1] * math.sqrt(psd_n / (2 * step))

    node_rms = pulse.window_noise_rms(psd_p, C_EFF, tau_o, WINDOW)
    differential_rms = pulse.differential_window_noise_rms(psd_p, psd_n, C_EFF, tau_o, WINDOW)
    print(f"node {positive.std() * 1e3:.4f} mV against {node_rms * 1e3:.4f} mV, "
          f"differential {(positive - negative).std() * 1e3:.4f} mV against {differential_rms * 1e3:.4f} mV")
    assert close(positive.std(), node_rms, 0.05)
    assert close((positive - negative).std(), differential_rms, 0.05)

    # check that C_eff in place of the node's 2 C_eff misses the simulation
    assert not close(positive.std(), 2 * node_rms, 0.05)


# Refusals

REFUSALS = [
    ("tau_m", lambda: pulse.shape(0.0, 0.0)),
    ("tau_m", lambda: pulse.waveform(0.0, VPP, 0.0)),
    ("tau_m", lambda: pulse.energy_spectrum(1e9, 0.0)),
    ("tau_m", lambda: pulse.half_power_band(0.0)),
    ("tau_m", lambda: pulse.half_power_band_closed_form(0.0)),
    ("tau_m", lambda: pulse.energy_fraction(0.0)),
    ("tau_m", lambda: pulse.correlation_integral(VPP, 0.0)),
    ("tau_m", lambda: pulse.correlation_integral_closed_form(0.1, 0.0)),
    ("vpp", lambda: pulse.amplitude_for_pp(0.0)),
    ("c_eff", lambda: pulse.leaky_response([0, 1e-9], [0, 1e-6], -1e-15, TAU_O)),
    ("c_eff", lambda: pulse.ideal_response([0, 1e-9], [0, 1e-6], -1e-15)),
    ("c_eff", lambda: pulse.rectangular_pulse_peak(1e-6, 1e-9, -1e-15, TAU_O)),
    ("c_eff", lambda: pulse.dc_step_response(1e-6, 1e-9, -1e-15, TAU_O)),
    ("c_eff", lambda: pulse.window_noise_rms(1e-23, -1e-15, TAU_O, WINDOW)),
    ("c_eff", lambda: pulse.differential_window_noise_rms(1e-23, 1e-23, -1e-15, TAU_O, WINDOW)),
    ("tau_o", lambda: pulse.leaky_response([0, 1e-9], [0, 1e-6], C_EFF, 0.0)),
    ("tau_o", lambda: pulse.rectangular_pulse_peak(1e-6, 1e-9, C_EFF, 0.0)),
    ("tau_o", lambda: pulse.dc_step_response(1e-6, 1e-9, C_EFF, 0.0)),
    ("tau_o", lambda: pulse.window_noise_rms(1e-23, C_EFF, 0.0, WINDOW)),
    ("window", lambda: pulse.window_noise_rms(1e-23, C_EFF, TAU_O, 0.0)),
    ("window", lambda: pulse.code_step(1e-8, 0.0, C_EFF, TAU_O)),
    ("width", lambda: pulse.rectangular_pulse_peak(1e-6, 0.0, C_EFF, TAU_O)),
    ("psd_one_sided", lambda: pulse.window_noise_rms(-1e-30, C_EFF, TAU_O, WINDOW)),
    ("f_low", lambda: pulse.choose_tau_m(0.0, 3e9)),
    ("t", lambda: pulse.shape([0.0, np.nan], 0.47e-9)),
    ("f", lambda: pulse.spectrum([np.nan], 0.47e-9)),
    ("tau_m", lambda: pulse.shape(0.0, np.nan)),
    ("vpp", lambda: pulse.correlation_integral(np.nan, 0.47e-9)),
    ("shift", lambda: pulse.correlation_integral(VPP, 0.47e-9, np.nan)),
    ("current", lambda: pulse.leaky_response([0, 1e-9], [0, np.nan], C_EFF, TAU_O)),
    ("t", lambda: pulse.leaky_response([0, np.nan], [0, 1e-6], C_EFF, TAU_O)),
    ("c_eff", lambda: pulse.leaky_response([0, 1e-9], [0, 1e-6], np.nan, TAU_O)),
    ("tau_o", lambda: pulse.window_noise_rms(1e-23, C_EFF, np.nan, WINDOW)),
    ("window", lambda: pulse.window_noise_rms(1e-23, C_EFF, TAU_O, np.nan)),
    ("psd_one_sided", lambda: pulse.window_noise_rms(np.nan, C_EFF, TAU_O, WINDOW)),
    ("v", lambda: pulse.held_fraction([0, 1e-9], [0, np.nan], 1e-9)),
    ("t_end", lambda: pulse.held_fraction([0, 1e-9], [0, 1.0], np.nan)),
]


@pytest.mark.parametrize("name,call", REFUSALS, ids=[f"{name}-{index}" for index, (name, _) in enumerate(REFUSALS)])
def test_bad_argument_is_refused_by_name(name, call):
    with pytest.raises(ValueError, match=rf"^{name} ") as caught:
        call()
    print(f"refused: {caught.value}")


def test_values_just_inside_the_limits_are_taken():
    print("passing the smallest positive values")
    assert pulse.shape(0.0, 1e-300) == 1.0
    assert pulse.window_noise_rms(0.0, 1e-300, 1e-300, 1e-300) == 0.0
    assert pulse.dc_step_response(1e-6, 0.0, 1e-15, 1e-9) == 0.0
    assert np.isfinite(pulse.leaky_response([0, 1e-9], [0, 1e-6], 1e-15, 1e-300)).all()
