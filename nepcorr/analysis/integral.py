"""Integral check of the pulse bench"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "rf", "lo", "out")
FILES = ("integral_plus.txt", "integral_minus.txt")

# The check's pulses are centred at 3.75 ns with tau_m = 1.4 ns, so their product has died out by 6.0 ns
START_S = 1.25e-9
READ_S = 6.0e-9
LEAST_POINTS = 100
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class IntegralError(ValueError):
    """A waveform or gain that the check can't be made from."""


def read_waveform(path: str | Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file with one time column and the names time, rf, lo and out."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise IntegralError(f"can't read {path}: {error.strerror}") from error
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise IntegralError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise IntegralError(f"{path} line {number} holds {len(words)} values, not {len(COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise IntegralError(f"{path} line {number} is not numeric: {line.strip()!r}") from error
    data = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
    if len(data) < LEAST_POINTS:
        raise IntegralError(f"{path} holds {len(data)} points, fewer than {LEAST_POINTS}")
    if not np.all(np.isfinite(data)):
        raise IntegralError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise IntegralError(f"{path}: time does not rise at every point")
    if time[0] > START_S or time[-1] < READ_S:
        raise IntegralError(f"{path} covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, not "
                            f"{START_S * 1e9:g} to {READ_S * 1e9:g} ns")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def printed(log: str, name: str) -> float:
    """A figure that a run printed exactly once as "name = number"."""
    found = [value for key, value in PRINTED.findall(log) if key == name]
    if len(found) != 1:
        raise IntegralError(f"the run printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise IntegralError(f"{name} is printed as {found[0]!r}") from error
    if not math.isfinite(value):
        raise IntegralError(f"{name} is {found[0]}")
    return value


def read_gain(log: str) -> float:
    """The gain that the deck printed, in V/s for each V^2 of input product."""
    gain = printed(log, "gain")
    if gain == 0:
        raise IntegralError("the gain is 0")
    return gain


def window(wave: dict[str, np.ndarray]) -> tuple[float, float]:
    """The integral of rf * lo from START_S to READ_S, and the output's change over the same span."""
    time = wave["time"]
    inside = (time > START_S) & (time < READ_S)
    grid = np.concatenate([[START_S], time[inside], [READ_S]])
    product = np.interp(grid, time, wave["rf"] * wave["lo"])
    out = np.interp([START_S, READ_S], time, wave["out"])
    return float(np.trapezoid(product, grid)), float(out[1] - out[0])


def check(plus: dict[str, np.ndarray], minus: dict[str, np.ndarray], gain: float) -> dict[str, float]:
    """The output's RF-odd part against the gain times the integral of the applied product.

    Half the difference of the runs with RF as it is and inverted cancels the offset and the LO's own
    feedthrough, which do not change sign with RF.
    """
    integral_plus, out_plus = window(plus)
    integral_minus, out_minus = window(minus)
    integral = (integral_plus - integral_minus) / 2
    if not integral > 0:
        raise IntegralError(f"the applied product integrates to {integral:g} V2s, so the runs do not hold "
                            "the check's pulses with RF as it is and then inverted")
    expected = gain * integral
    measured = (out_plus - out_minus) / 2
    return {"integral_error_pct": (measured / expected - 1) * 100, "integral_out_mv": measured * 1e3,
            "integral_expected_mv": expected * 1e3, "integral_v2s": integral}


def run(folder: str | Path, log: str | Path) -> dict[str, float]:
    folder = Path(folder)
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise IntegralError(f"can't read {log}: {error.strerror}") from error
    gain = read_gain(text)
    plus, minus = (read_waveform(folder / name) for name in FILES)
    return check(plus, minus, gain)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Integral check of the pulse bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--log", help="the deck's log (default: run.log in the folder)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("FAIL integral: no run folder given, and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    try:
        figures = run(folder, args.log or folder / "run.log")
    except IntegralError as error:
        print(f"FAIL integral: {error}", file=sys.stderr)
        return 1
    print(f"integral_out_mv = {figures['integral_out_mv']:.6g}")
    print(f"integral_expected_mv = {figures['integral_expected_mv']:.6g}")
    print(f"integral_error_pct = {figures['integral_error_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
