"""Noise of a trim reading"""

from __future__ import annotations

import argparse
import concurrent.futures
import json
import math
import numbers
import sys
import threading
import time
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from nepcorr import cell, cellsim, gmid, trim, trim_study

ROOT = trim.ROOT
OUTPUT = ROOT / "build" / "trim_noise"
COMMAND = "python -m nepcorr.trim_noise"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODE = 512
WORKERS = 2

WINDOW = 5e-9
PERIOD = 6.5e-9
WINDOWS = 32
SPLIT = 1e6

START = 1e3
STOP = 20e9
PER_DECADE = 100

# Frequencies at which the AC run gives the leak and C_eff, as in the sizing
LEAK_FREQUENCY = 1e5
CAP_FREQUENCY = 1e8

# The band must reach this many times 1/T, so the white tail left out stays below 1/(pi^2 x 20) = 0.5 %
TOP_PRODUCT = 20.0

# Samples per lobe of the averaging response in the dense grid, and its log spacing below that
SAMPLES_PER_LOBE = 32
DENSE_PER_DECADE = 400

# Agreement of ngspice's own input-referred noise with S_v / |Z|^2, and of the output common mode with VCM
INPUT_TOLERANCE = 0.01
CM_LIMIT = 0.1

SIZING_FIGURES = ("noise_mv", "code_step_mv", "c_eff_ff", "tau_o_ns")


class NoiseError(RuntimeError):
    """A noise run or a figure that the study can't use."""


def positive(value, name: str) -> float:
    """A real, finite number above zero."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise NoiseError(f"{name} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} is {value:g}, and it must be positive and finite")
    return value


def window_count(count) -> int:
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise NoiseError(f"the number of windows must be a whole number of at least 1, not {count!r}")
    return int(count)


def check_timing(window, period) -> tuple[float, float]:
    """The window and the period; windows must not overlap, because the mean assumes separate windows."""
    window = positive(window, "the window")
    period = positive(period, "the period")
    if not window < period:
        raise NoiseError(f"a window of {window * 1e9:g} ns does not fit in a period of {period * 1e9:g} ns")
    return window, period


# Deck

def bench(code: int = CODE) -> str:
    """The cell in the integrate phase with its inputs at their common modes, a 1 A AC current from OUTN into
    OUTP, and the difference held at DC by an inductor."""
    cellsim.check_code(code)
    text = ("* correlator output noise in the integrate phase\n"
            "VDD VDD 0 {vdd}\nVSS VSS 0 0\nIBIAS VDD IBIAS 50u\n"
            f"VCM VCM 0 {cellsim.VCM:g}\n"
            f"VRFP RFP 0 {cellsim.RF_CM:g}\nVRFN RFN 0 {cellsim.RF_CM:g}\n"
            f"VLOP LOP 0 {cellsim.LO_CM:g}\nVLON LON 0 {cellsim.LO_CM:g}\n"
            "VRST RST 0 0\nVRSTB RSTB 0 {vdd}\n")
    for bit in range(cell.BITS):
        text += f"VT{bit} T{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}\n"
    bits = " ".join(f"T{bit}" for bit in reversed(range(cell.BITS)))
    text += f"XDUT VDD VSS RFP RFN LOP LON OUTP OUTN RST RSTB {bits} IBIAS VCM correlator\n"
    text += f"CLP OUTP 0 {cellsim.LOAD_CAP:g}\nCLN OUTN 0 {cellsim.LOAD_CAP:g}\n"

    # Hold the DC difference, which would otherwise run to a rail; the inductor is noiseless and opens above a kHz
    text += "LHOLD OUTP OUTN 1e6\n"
    text += "IAC OUTN OUTP dc 0 ac 1\n"
    return text + control() + ".end\n"


def control(start: float = START, stop: float = STOP, per_decade: int = PER_DECADE) -> str:
    """The noise and AC runs of a deck whose outputs are OUTP and OUTN and whose 1 A AC source is IAC."""
    if not 0 < start < stop:
        raise NoiseError(f"the band {start:g} to {stop:g} Hz is empty")
    sweep = f"dec {per_decade:d} {start:g} {stop:g}"
    text = ".control\nset wr_singlescale\nop\nprint v(outp) v(outn)\n"

    # Refer the noise to IAC, so ngspice's input noise is the current that the weighting needs
    text += f"noise v(outp,outn) IAC {sweep}\nsetplot noise1\nwrdata noise.txt onoise_spectrum inoise_spectrum\n"
    text += f"ac {sweep}\nlet zr = real(v(outp) - v(outn))\nlet zi = imag(v(outp) - v(outn))\n"
    text += "wrdata impedance.txt zr zi\necho spectra = 1\n"
    return text + ".endc\n"


def deck(corner: str, code: int = CODE) -> str:
    """The bench with the corner's models and the netlist, as the trim runs assemble it."""
    return trim.cell_deck(corner, None, deck=bench(code))


# Spectra

def read_table(path: Path, columns: int) -> np.ndarray:
    try:
        return cellsim.read_columns(path, columns)
    except cellsim.CellError as error:
        raise NoiseError(str(error)) from error


def spectra(folder: Path) -> dict[str, np.ndarray]:
    """Frequency, output noise density S_v, ngspice's input noise and Z(f) on the noise run's grid."""
    noise = read_table(folder / "noise.txt", 3)
    ac = read_table(folder / "impedance.txt", 3)
    return join(noise, ac, str(folder))


def join(noise: np.ndarray, ac: np.ndarray, where: str) -> dict[str, np.ndarray]:
    """Check the two runs and put Z on the noise grid; the two analyses step the frequency slightly apart."""
    frequency = noise[:, 0]
    for name, axis in (("noise", frequency), ("AC", ac[:, 0])):
        if len(axis) < 10 or axis[0] <= 0 or not np.all(np.diff(axis) > 0):
            raise NoiseError(f"{where}: the {name} run holds no rising frequency axis")
    if frequency[0] < ac[0, 0] * (1 - 1e-9) or frequency[-1] > ac[-1, 0] * (1 + 1e-9):
        raise NoiseError(f"{where}: the AC run ({ac[0, 0]:g} to {ac[-1, 0]:g} Hz) does not span the noise run "
                         f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(noise[:, 1] <= 0) or np.any(noise[:, 2] <= 0):
        raise NoiseError(f"{where}: the noise run holds a density of zero or less")

    # Interpolate Z's real and imaginary parts on a log frequency axis
    log_ac = np.log(ac[:, 0])
    log_f = np.clip(np.log(frequency), log_ac[0], log_ac[-1])
    impedance = np.interp(log_f, log_ac, ac[:, 1]) + 1j * np.interp(log_f, log_ac, ac[:, 2])
    if np.any(np.abs(impedance) == 0):
        raise NoiseError(f"{where}: Z is zero at some frequency")
    return {"frequency": frequency, "voltage_psd": noise[:, 1] ** 2, "input_noise": noise[:, 2],
            "impedance": impedance}


def current_psd(data: Mapping[str, np.ndarray], where: str, tolerance: float = INPUT_TOLERANCE) -> np.ndarray:
    """S_i = S_v / |Z|^2, checked against ngspice's input-referred noise of the same run."""
    psd = data["voltage_psd"] / np.abs(data["impedance"]) ** 2
    deviation = float(np.max(np.abs(np.sqrt(psd) / data["input_noise"] - 1)))
    if not deviation <= tolerance:
        raise NoiseError(f"{where}: S_v/|Z|^2 departs from ngspice's input noise by {deviation:.1%}, more than "
                         f"{tolerance:.0%}")
    return psd


def pole(frequency: np.ndarray, impedance: np.ndarray, where: str) -> tuple[float, float]:
    """C_eff from the susceptance at CAP_FREQUENCY and tau_o = C_eff / g from the conductance at LEAK_FREQUENCY
    of the admittance across the outputs."""
    for point in (LEAK_FREQUENCY, CAP_FREQUENCY):
        if not frequency[0] <= point <= frequency[-1]:
            raise NoiseError(f"{where}: the AC run does not reach {point:g} Hz")
    admittance = 1 / impedance
    log_f = np.log(frequency)
    conductance = float(np.interp(math.log(LEAK_FREQUENCY), log_f, admittance.real))
    susceptance = float(np.interp(math.log(CAP_FREQUENCY), log_f, admittance.imag))
    capacitance = positive(susceptance / (2 * math.pi * CAP_FREQUENCY), f"{where}: C_eff")
    return capacitance, capacitance / positive(conductance, f"{where}: the conductance across the outputs")


# Window weighting

def window_response(frequency: np.ndarray, capacitance: float, tau: float, window: float) -> np.ndarray:
    """|G(f)|^2 of one window's end value, the current integrated on C through a leak of time constant tau."""
    omega = 2 * math.pi * frequency
    decay = math.exp(-window / tau)

    # Write |1 - decay e^(j w T)|^2 without the difference of two numbers near 1, which a long tau would bring
    numerator = math.expm1(-window / tau) ** 2 + 4 * decay * np.sin(omega * window / 2) ** 2
    return numerator / (capacitance ** 2 * (tau ** -2 + omega ** 2))


def average_response(frequency: np.ndarray, count: int, period: float) -> np.ndarray:
    """(sin(N pi f Tp) / (N sin(pi f Tp)))^2, the mean of N windows one period apart."""
    count = window_count(count)
    if count == 1:
        return np.ones_like(frequency)
    below = np.sin(math.pi * frequency * period)
    above = np.sin(count * math.pi * frequency * period)
    safe = np.abs(below) > 1e-12
    ratio = np.where(safe, above / (count * np.where(safe, below, 1.0)), 1.0)
    return ratio ** 2


def dense_grid(low: float, high: float, step: float) -> np.ndarray:
    """Log-spaced points while their spacing is below step, then evenly spaced by step."""
    growth = 10 ** (1 / DENSE_PER_DECADE)
    knee = step / (growth - 1)
    if knee >= high:
        return np.geomspace(low, high, max(int(math.ceil(math.log10(high / low) * DENSE_PER_DECADE)), 2) + 1)
    if knee <= low:
        return np.linspace(low, high, int(math.ceil((high - low) / step)) + 1)
    logarithmic = np.geomspace(low, knee, max(int(math.ceil(math.log10(knee / low) * DENSE_PER_DECADE)), 2) + 1)
    linear = np.linspace(knee, high, int(math.ceil((high - knee) / step)) + 1)
    return np.concatenate([logarithmic, linear[1:]])


def variance(frequency: np.ndarray, psd: np.ndarray, capacitance: float, tau: float, count: int = 1,
             window: float = WINDOW, period: float = PERIOD, edges: Sequence[float] = (SPLIT,)) -> list[float]:
    """The variance of the mean of `count` window end values in V^2, for each band between the spectrum's ends
    and the given edges. S_i is interpolated log-log on a grid fine enough for every lobe."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    capacitance = positive(capacitance, "C_eff")
    tau = positive(tau, "tau_o")
    count = window_count(count)
    window, period = check_timing(window, period)
    if frequency.ndim != 1 or frequency.shape != psd.shape or len(frequency) < 2:
        raise NoiseError("the spectrum needs one frequency for each density and at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0) or np.any(psd <= 0):
        raise NoiseError("the spectrum needs rising positive frequencies and positive densities")
    if not frequency[-1] * window >= TOP_PRODUCT:
        raise NoiseError(f"the spectrum ends at {frequency[-1]:g} Hz, below {TOP_PRODUCT:g}/T = "
                         f"{TOP_PRODUCT / window:g} Hz")
    bounds = [float(frequency[0]), *map(float, edges), float(frequency[-1])]
    if not all(low < high for low, high in zip(bounds, bounds[1:])):
        raise NoiseError(f"the band edges {', '.join(f'{edge:g}' for edge in edges)} Hz do not lie in rising order "
                         f"inside {bounds[0]:g} to {bounds[-1]:g} Hz")

    # Resolve the averaging's lobes, 1/(N Tp) wide, and the window's, 1/T wide
    step = 1 / (max(count * period, window) * SAMPLES_PER_LOBE)
    log_f, log_psd = np.log(frequency), np.log(psd)
    parts = []
    for low, high in zip(bounds, bounds[1:]):
        grid = dense_grid(low, high, step)
        density = np.exp(np.interp(np.log(grid), log_f, log_psd))
        weight = window_response(grid, capacitance, tau, window) * average_response(grid, count, period)
        parts.append(float(np.trapezoid(density * weight, grid)))
    return parts


# Corner runs

def corner_figures(frequency: np.ndarray, psd: np.ndarray, capacitance: float, tau: float) -> dict[str, float]:
    """The rms of one window and of the mean of WINDOWS, each below and above SPLIT, in mV."""
    figures: dict[str, float] = {"c_eff_ff": capacitance * 1e15, "tau_o_ns": tau * 1e9}
    for name, count in (("one", 1), ("mean", WINDOWS)):
        low, high = variance(frequency, psd, capacitance, tau, count)
        figures[f"{name}_mv"] = math.sqrt(low + high) * 1e3
        figures[f"{name}_low_mv"] = math.sqrt(low) * 1e3
        figures[f"{name}_high_mv"] = math.sqrt(high) * 1e3

    # Keep the first decade's share, which tells how much each decade below the band would add
    first, _ = variance(frequency, psd, capacitance, tau, 1, edges=(frequency[0] * 10,))
    figures["first_decade_mv"] = math.sqrt(first) * 1e3
    return figures


def outputs(log: str, where: str) -> tuple[float, float]:
    """The outputs' DC voltages, from a log that ran to the end of the control block."""
    values = cellsim.read_printed(log)
    try:
        cellsim.need(values, "spectra", where)
        return cellsim.need(values, "v(outp)", where), cellsim.need(values, "v(outn)", where)
    except cellsim.CellError as error:
        raise NoiseError(str(error)) from error


def common_mode(outp: float, outn: float, where: str, limit: float = CM_LIMIT) -> float:
    """The output common mode, which the CMFB must hold near VCM for the noise to be that of the cell in use."""
    middle = (outp + outn) / 2
    if not abs(middle - cellsim.VCM) <= limit:
        raise NoiseError(f"{where}: the output common mode is {middle:.4f} V, more than {limit * 1e3:g} mV from "
                         f"VCM = {cellsim.VCM:g} V")
    return middle


def measure(text: str, folder: Path, where: str) -> dict:
    """Run a deck that ends in control(), and return its spectra, S_i, C_eff, tau_o and DC outputs."""
    # Remove the files of an earlier run, so a run that writes none can't be read as this one
    for name in ("noise.txt", "impedance.txt"):
        (Path(folder) / name).unlink(missing_ok=True)
    try:
        log = gmid.run_ngspice(text, folder, cellsim.TIMEOUT_S)
    except gmid.SimulationError as error:
        raise NoiseError(f"{where}: {error}") from error
    outp, outn = outputs(log, where)

    # Refer the output noise to a current across the outputs and read the pole
    data = spectra(folder)
    psd = current_psd(data, where)
    capacitance, tau = pole(data["frequency"], data["impedance"], where)
    return {**data, "current_psd": psd, "capacitance": capacitance, "tau": tau, "outp": outp, "outn": outn}


def run_corner(corner: str, folder: Path, log=print) -> dict:
    where = f"{corner} in {folder}"
    log(f"  {corner}: noise and AC runs in {folder}")
    result = measure(deck(corner), folder, where)
    middle = common_mode(result["outp"], result["outn"], where)
    figures = corner_figures(result["frequency"], result["current_psd"], result["capacitance"], result["tau"])
    figures["output_cm_v"] = middle
    figures["output_difference_mv"] = (result["outp"] - result["outn"]) * 1e3
    return {"figures": figures, "spectrum": {"frequency_hz": result["frequency"].tolist(),
                                             "current_psd_a2_per_hz": result["current_psd"].tolist()}}


def run_corners(out: Path, jobs: int, corners: Sequence[str] = CORNERS, log=print) -> dict[str, dict]:
    results = {}

    # Print one line at a time, because the runs report from their own threads
    lock = threading.Lock()

    def say(message: str) -> None:
        with lock:
            log(message)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_corner, corner, out / corner, say): corner for corner in corners}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                corner = futures[future]
                results[corner] = future.result()
                figures = results[corner]["figures"]
                say(f"  {corner}: {figures['one_mv']:.3f} mV for one window, {figures['mean_mv']:.3f} mV for the "
                    f"mean of {WINDOWS} ({done} of {len(futures)})")

        # Drop the queued runs after a failure rather than wait for them
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return {corner: results[corner] for corner in corners}


# Summary

def sized(sizing: Mapping, corners: Sequence[str]) -> dict[str, dict[str, float]]:
    try:
        return {corner: trim_study.sizing_figures(sizing, corner, SIZING_FIGURES) for corner in corners}
    except trim_study.StudyError as error:
        raise NoiseError(str(error)) from error


def noisiest(figures: Mapping[str, Mapping[str, float]], name: str = "mean_mv") -> str:
    """The corner with the greatest figure."""
    if not figures:
        raise NoiseError("no corner to compare")
    values = {corner: positive(values.get(name), f"{corner} {name}") for corner, values in figures.items()}
    return max(values, key=values.get)


COLUMNS = (("corner", None), ("C_eff fF", "c_eff_ff"), ("tau_o ns", "tau_o_ns"),
           ("1 window mV", "one_mv"), ("1 window < 1 MHz", "one_low_mv"), ("1 window > 1 MHz", "one_high_mv"),
           ("1 window, 1 to 10 kHz", "first_decade_mv"),
           (f"mean of {WINDOWS} mV", "mean_mv"), (f"mean of {WINDOWS} < 1 MHz", "mean_low_mv"),
           (f"mean of {WINDOWS} > 1 MHz", "mean_high_mv"),
           ("sizing noise_mv", "sizing_noise_mv"), ("code step mV", "code_step_mv"))


def table(figures: Mapping[str, Mapping[str, float]]) -> str:
    """A Markdown table with one row per corner."""
    lines = ["| " + " | ".join(title for title, _ in COLUMNS) + " |",
             "|" + "|".join(["---"] + ["---:"] * (len(COLUMNS) - 1)) + "|"]
    for corner, values in figures.items():
        cells = [corner]
        for title, name in COLUMNS[1:]:
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise NoiseError(f"{corner}: {title} is {value!r}")
            cells.append(f"{value:.2f}" if name in ("c_eff_ff", "tau_o_ns") else f"{value:.3f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def study(out: Path, jobs: int, corners: Sequence[str] = CORNERS) -> int:
    sizing = sized(trim_study.read_sizing(), corners)
    if not trim.NETLIST.is_file():
        raise NoiseError(f"{trim.NETLIST} is missing; run make netlists")
    print(f"{COMMAND}: corners {', '.join(corners)}, code {CODE}, RST low, {START:g} to {STOP:g} Hz at "
          f"{PER_DECADE} points per decade, {jobs} ngspice run(s) at once in {out}")
    start = time.monotonic()
    results = run_corners(out, jobs, corners)
    elapsed = time.monotonic() - start

    # Put the sizing's figures beside the measured ones
    figures = {}
    for corner in corners:
        figures[corner] = dict(results[corner]["figures"])
        figures[corner]["sizing_noise_mv"] = sizing[corner]["noise_mv"]
        figures[corner]["code_step_mv"] = sizing[corner]["code_step_mv"]
        figures[corner]["sizing_c_eff_ff"] = sizing[corner]["c_eff_ff"]
        figures[corner]["sizing_tau_o_ns"] = sizing[corner]["tau_o_ns"]
    worst = noisiest(figures)
    print()
    print(f"Window end noise (OUTP - OUTN at {WINDOW * 1e9:g} ns of integration), rms, from {COMMAND}")
    print()
    print(table(figures))
    print()
    print(f"noisiest mean of {WINDOWS}: {worst}, {figures[worst]['mean_mv']:.3f} mV")
    print(f"{len(corners)} runs in {elapsed:.1f} s")

    # Write the figures and the spectra
    record = {"command": COMMAND, "netlist": str(trim.NETLIST), "code": CODE, "window_ns": WINDOW * 1e9,
              "period_ns": PERIOD * 1e9, "windows": WINDOWS, "split_hz": SPLIT, "band_hz": [START, STOP],
              "per_decade": PER_DECADE, "jobs": jobs, "run_time_s": elapsed, "noisiest": worst,
              "corners": {corner: {"figures": figures[corner], "spectrum": results[corner]["spectrum"]}
                          for corner in corners}}
    path = out / "trim_noise.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {path}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Noise of a window end value at every corner")
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--jobs", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    problem = gmid.runner_problem(args.jobs, WORKERS)
    if problem:
        print(f"FAIL: {problem}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        return study(out, args.jobs)
    except (NoiseError, trim.TrimError, cellsim.CellError, gmid.SimulationError, trim_study.StudyError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
