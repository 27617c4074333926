"""Noise of a trim reading"""

import math

import numpy as np
import pytest

from nepcorr import cellsim, trim_noise

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# RC plant whose time constant (5 us) is 1000 windows long
PLANT_R = 50e6
PLANT_C = 100e-15

WHITE = np.geomspace(trim_noise.START, trim_noise.STOP, 731)


def plant_deck(resistance: float = PLANT_R, capacitance: float = PLANT_C, control: str | None = None) -> str:
    """R and C across the outputs, OUTN grounded, measured by the study's own control block."""
    text = ("* RC plant for the window weighting\n"
            f"R1 OUTP OUTN {resistance:g}\nC1 OUTP OUTN {capacitance:g}\nVREF OUTN 0 0\n"
            "IAC OUTN OUTP dc 0 ac 1\n.temp 27\n")
    return text + (trim_noise.control() if control is None else control) + ".end\n"


def write_runs(folder, noise: np.ndarray, ac: np.ndarray) -> None:
    np.savetxt(folder / "noise.txt", noise)
    np.savetxt(folder / "impedance.txt", ac)


def plant_columns(points: int = 200, resistance: float = 1e6, capacitance: float = 1e-13):
    frequency = np.geomspace(1e3, 2e10, points)
    impedance = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
    current = math.sqrt(4 * BOLTZMANN * KELVIN / resistance)
    noise = np.column_stack([frequency, current * np.abs(impedance), np.full(points, current)])
    ac = np.column_stack([frequency, impedance.real, impedance.imag])
    return noise, ac


# Hand check on an RC plant

def test_rc_plant_window_variance(tmp_path):
    print(f"RC plant, R = {PLANT_R:g} ohm, C = {PLANT_C:g} F, in {tmp_path}")
    result = trim_noise.measure(plant_deck(), tmp_path, "RC plant")
    assert result["capacitance"] == pytest.approx(PLANT_C, rel=0.01)
    assert result["tau"] == pytest.approx(PLANT_R * PLANT_C, rel=0.01)

    # Thermal noise of R, 4kT/R one-sided, as a current across the outputs
    psd = 4 * BOLTZMANN * KELVIN / PLANT_R
    assert np.allclose(result["current_psd"], psd, rtol=0.01)

    low, high = trim_noise.variance(result["frequency"], result["current_psd"], result["capacitance"],
                                    result["tau"])
    expected = psd / 2 * trim_noise.WINDOW / PLANT_C ** 2
    print(f"one window: {math.sqrt(low + high) * 1e6:.4f} uV rms, (4kT/R)/2 T/C^2 gives "
          f"{math.sqrt(expected) * 1e6:.4f} uV rms, ratio of variances {(low + high) / expected:.4f}")
    assert low + high == pytest.approx(expected, rel=0.02)


def test_rc_plant_missing_noise_vector(tmp_path):
    control = trim_noise.control().replace("onoise_spectrum", "onoise_spectrun")
    print("RC plant writing a vector that the noise run does not hold")
    with pytest.raises(trim_noise.NoiseError, match="no such vector"):
        trim_noise.measure(plant_deck(control=control), tmp_path, "RC plant")


def test_rc_plant_without_end_of_control(tmp_path):
    control = trim_noise.control().replace("echo spectra = 1\n", "")
    print("RC plant whose control block echoes no end")
    with pytest.raises(trim_noise.NoiseError, match="spectra"):
        trim_noise.measure(plant_deck(control=control), tmp_path, "RC plant")


def test_rc_plant_leaves_no_stale_spectra(tmp_path):
    noise, ac = plant_columns()
    write_runs(tmp_path, noise, ac)
    control = trim_noise.control().replace("wrdata noise.txt", "print")
    print("RC plant that writes no noise file, with one left from an earlier run")
    with pytest.raises(trim_noise.NoiseError, match="noise.txt"):
        trim_noise.measure(plant_deck(control=control), tmp_path, "RC plant")


# Weighting

def test_white_mean_falls_as_root_n():
    print(f"white noise, mean of {trim_noise.WINDOWS} windows against one")
    psd = np.full(len(WHITE), 1e-23)
    for tau in (1.0, 80e-9):
        one = sum(trim_noise.variance(WHITE, psd, 70e-15, tau, 1))
        mean = sum(trim_noise.variance(WHITE, psd, 70e-15, tau, trim_noise.WINDOWS))
        print(f"  tau {tau:g} s: ratio of rms {math.sqrt(mean / one):.4f}, 1/sqrt(N) "
              f"{1 / math.sqrt(trim_noise.WINDOWS):.4f}")
        assert math.sqrt(mean / one) == pytest.approx(1 / math.sqrt(trim_noise.WINDOWS), rel=0.02)

    # Leak over the window as the closed form gives it
    expected = 1e-23 * 80e-9 * -math.expm1(-2 * trim_noise.WINDOW / 80e-9) / (4 * (70e-15) ** 2)
    assert sum(trim_noise.variance(WHITE, psd, 70e-15, 80e-9, 1)) == pytest.approx(expected, rel=0.01)


def test_flicker_mean_barely_falls():
    psd = 1e-17 / WHITE
    one = sum(trim_noise.variance(WHITE, psd, 70e-15, 80e-9, 1))
    mean = sum(trim_noise.variance(WHITE, psd, 70e-15, 80e-9, trim_noise.WINDOWS))
    print(f"1/f noise, ratio of rms {math.sqrt(mean / one):.4f} for the mean of {trim_noise.WINDOWS}")
    assert 0.75 < math.sqrt(mean / one) < 1


def test_bands_add_up():
    psd = 1e-17 / WHITE + 1e-23
    low, high = trim_noise.variance(WHITE, psd, 70e-15, 80e-9, 1)
    first, rest = trim_noise.variance(WHITE, psd, 70e-15, 80e-9, 1, edges=(1e5,))
    print(f"below and above 1 MHz: {low:.4g} and {high:.4g} V^2; split at 100 kHz: {first:.4g} and {rest:.4g} V^2")
    assert low + high == pytest.approx(first + rest, rel=1e-3)
    assert 0 < low and 0 < high


def test_average_response_peaks():
    frequency = np.array([0.0, 1 / trim_noise.PERIOD, 0.5 / trim_noise.PERIOD])
    response = trim_noise.average_response(frequency, 32, trim_noise.PERIOD)
    assert response[:2] == pytest.approx([1, 1])
    assert response[2] == pytest.approx(0, abs=1e-12)


# Limits

def test_window_must_fit_in_the_period():
    with pytest.raises(trim_noise.NoiseError, match="does not fit"):
        trim_noise.check_timing(6.5e-9, 6.5e-9)
    assert trim_noise.check_timing(6.5e-9 * (1 - 1e-9), 6.5e-9)[0] < 6.5e-9


@pytest.mark.parametrize("count", [0, -1, 1.5, 2.0, True, None])
def test_window_count_rejected(count):
    with pytest.raises(trim_noise.NoiseError):
        trim_noise.window_count(count)


def test_window_count_of_one():
    assert trim_noise.window_count(1) == 1


@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf, "70f", None, True])
def test_positive_rejected(value):
    with pytest.raises(trim_noise.NoiseError):
        trim_noise.positive(value, "C_eff")


def test_band_must_reach_past_the_window():
    top = trim_noise.TOP_PRODUCT / trim_noise.WINDOW
    for stop, passes in ((top * (1 - 1e-6), False), (top * (1 + 1e-6), True)):
        frequency = np.geomspace(1e3, stop, 400)
        psd = np.full(len(frequency), 1e-23)
        if passes:
            assert sum(trim_noise.variance(frequency, psd, 70e-15, 80e-9)) > 0
        else:
            with pytest.raises(trim_noise.NoiseError, match="ends at"):
                trim_noise.variance(frequency, psd, 70e-15, 80e-9)


def test_split_must_lie_inside_the_band():
    psd = np.full(len(WHITE), 1e-23)
    with pytest.raises(trim_noise.NoiseError, match="band edges"):
        trim_noise.variance(WHITE, psd, 70e-15, 80e-9, edges=(WHITE[0],))
    with pytest.raises(trim_noise.NoiseError, match="band edges"):
        trim_noise.variance(WHITE, psd, 70e-15, 80e-9, edges=(WHITE[-1],))
    assert len(trim_noise.variance(WHITE, psd, 70e-15, 80e-9, edges=(WHITE[0] * 1.001,))) == 2


def test_spectrum_with_a_nan_or_zero_fails():
    psd = np.full(len(WHITE), 1e-23)
    psd[5] = math.nan
    with pytest.raises(trim_noise.NoiseError, match="not finite"):
        trim_noise.variance(WHITE, psd, 70e-15, 80e-9)
    psd[5] = 0.0
    with pytest.raises(trim_noise.NoiseError, match="positive densities"):
        trim_noise.variance(WHITE, psd, 70e-15, 80e-9)


@pytest.mark.parametrize("offset, passes", [(0.1 + 1e-4, False), (0.1 - 1e-4, True),
                                            (-0.1 - 1e-4, False), (-0.1 + 1e-4, True)])
def test_common_mode_limit(offset, passes):
    level = cellsim.VCM + offset
    if passes:
        assert trim_noise.common_mode(level, level, "test") == pytest.approx(level)
    else:
        with pytest.raises(trim_noise.NoiseError, match="common mode"):
            trim_noise.common_mode(level, level, "test")


# Garbled runs

def test_spectra_of_a_plant(tmp_path):
    noise, ac = plant_columns()
    write_runs(tmp_path, noise, ac)
    data = trim_noise.spectra(tmp_path)
    psd = trim_noise.current_psd(data, "test")
    assert np.allclose(psd, 4 * BOLTZMANN * KELVIN / 1e6, rtol=1e-6)
    capacitance, tau = trim_noise.pole(data["frequency"], data["impedance"], "test")
    assert capacitance == pytest.approx(1e-13, rel=1e-3)
    assert tau == pytest.approx(1e-7, rel=1e-3)


def test_input_noise_tolerance(tmp_path):
    noise, ac = plant_columns()
    for scale, passes in ((1 + 0.0101, False), (1 + 0.0099, True), (1 - 0.0101, False), (1 - 0.0099, True)):
        changed = noise.copy()
        changed[7, 2] /= scale
        write_runs(tmp_path, changed, ac)
        data = trim_noise.spectra(tmp_path)
        if passes:
            trim_noise.current_psd(data, "test")
        else:
            with pytest.raises(trim_noise.NoiseError, match="departs"):
                trim_noise.current_psd(data, "test")


def test_nan_in_the_noise_file(tmp_path):
    noise, ac = plant_columns()
    noise[10, 1] = math.nan
    write_runs(tmp_path, noise, ac)
    with pytest.raises(trim_noise.NoiseError, match="finite"):
        trim_noise.spectra(tmp_path)


def test_missing_or_short_files(tmp_path):
    noise, ac = plant_columns()
    write_runs(tmp_path, noise, ac)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(trim_noise.NoiseError, match="noise.txt"):
        trim_noise.spectra(tmp_path)
    np.savetxt(tmp_path / "noise.txt", noise[:, :2])
    with pytest.raises(trim_noise.NoiseError, match="3 finite columns"):
        trim_noise.spectra(tmp_path)


def test_ac_run_must_span_the_noise_run(tmp_path):
    noise, ac = plant_columns()
    write_runs(tmp_path, noise, ac[:-1])
    with pytest.raises(trim_noise.NoiseError, match="does not span"):
        trim_noise.spectra(tmp_path)


def test_zero_noise_density(tmp_path):
    noise, ac = plant_columns()
    noise[3, 1] = 0.0
    write_runs(tmp_path, noise, ac)
    with pytest.raises(trim_noise.NoiseError, match="zero or less"):
        trim_noise.spectra(tmp_path)


def test_pole_outside_the_run(tmp_path):
    noise, ac = plant_columns()
    keep = noise[:, 0] > trim_noise.LEAK_FREQUENCY * 1.01
    write_runs(tmp_path, noise[keep], ac[keep])
    data = trim_noise.spectra(tmp_path)
    with pytest.raises(trim_noise.NoiseError, match="does not reach"):
        trim_noise.pole(data["frequency"], data["impedance"], "test")


def test_log_without_outputs():
    with pytest.raises(trim_noise.NoiseError, match="v\\(outn\\)"):
        trim_noise.outputs("v(outp) = 1.2\nspectra = 1\n", "test")
    with pytest.raises(trim_noise.NoiseError, match="not finite"):
        trim_noise.outputs("v(outp) = 1.2\nv(outn) = nan\nspectra = 1\n", "test")
    assert trim_noise.outputs("v(outp) = 1.2\nv(outn) = 1.1\nspectra = 1\n", "test") == (1.2, 1.1)


# Sizing figures

SIZED = {"noise_mv": 3.3, "code_step_mv": 1.7, "c_eff_ff": 70.0, "tau_o_ns": 81.5}


def test_missing_sizing_figure():
    for name in SIZED:
        figures = {key: value for key, value in SIZED.items() if key != name}
        with pytest.raises(trim_noise.NoiseError, match=name):
            trim_noise.sized({"corners": {"tt": figures}}, ["tt"])
    with pytest.raises(trim_noise.NoiseError, match="noise_mv"):
        trim_noise.sized({"corners": {"tt": {**SIZED, "noise_mv": "nan"}}}, ["tt"])
    with pytest.raises(trim_noise.NoiseError, match="ss_cold"):
        trim_noise.sized({"corners": {"tt": SIZED}}, ["tt", "ss_cold"])
    assert trim_noise.sized({"corners": {"tt": SIZED}}, ["tt"])["tt"] == SIZED


# Summary

def test_noisiest_in_both_orders():
    assert trim_noise.noisiest({"tt": {"mean_mv": 1.9}, "ff_cold": {"mean_mv": 2.5}}) == "ff_cold"
    assert trim_noise.noisiest({"ff_cold": {"mean_mv": 2.5}, "tt": {"mean_mv": 1.9}}) == "ff_cold"
    assert trim_noise.noisiest({"tt": {"mean_mv": 2.5}, "ff_cold": {"mean_mv": 1.9}}) == "tt"
    with pytest.raises(trim_noise.NoiseError, match="ff_cold"):
        trim_noise.noisiest({"tt": {"mean_mv": 1.9}, "ff_cold": {"mean_mv": math.nan}})
    with pytest.raises(trim_noise.NoiseError):
        trim_noise.noisiest({})


def test_table_rejects_a_missing_figure():
    figures = {name: 1.0 for _, name in trim_noise.COLUMNS[1:]}
    assert trim_noise.table({"tt": figures}).count("\n") == 2
    del figures["mean_low_mv"]
    with pytest.raises(trim_noise.NoiseError, match="tt"):
        trim_noise.table({"tt": figures})


# Deck and command line

def test_bench_holds_the_integrate_phase():
    text = trim_noise.bench()
    print("bench at code 512")
    for line in ("VRST RST 0 0", "LHOLD OUTP OUTN 1e6", "IAC OUTN OUTP dc 0 ac 1", "VT9 T9 0 {vdd}", "VT0 T0 0 0",
                 "IBIAS VDD IBIAS 50u", "CLP OUTP 0 1e-14"):
        assert line + "\n" in text
    assert "noise v(outp,outn) IAC dec 100 1000 2e+10" in text
    with pytest.raises(cellsim.CellError):
        trim_noise.bench(1024)


@pytest.mark.parametrize("jobs", ["0", "3"])
def test_jobs_outside_the_limit(jobs, tmp_path, capsys):
    assert trim_noise.main(["--jobs", jobs, "--out", str(tmp_path)]) == 1
    assert "--jobs must be 1 to 2" in capsys.readouterr().err
