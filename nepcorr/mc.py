"""LO-only row with 300 mismatch samples"""

from __future__ import annotations

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from nepcorr import trim, trim_study

CONFIG = "signoff/nepcorr.toml"
RUNS = Path("build/signoff/nepcorr.sim.lo_only/spec")
SAMPLES = 300
CORNER = "tt"
LIMIT_MV = 10.0


class MonteCarloError(RuntimeError):
    """A sample run or a table that can't be read."""


def end_value(log: str, where: str) -> float:
    try:
        return trim.read_figures(log, ("end_mv",))["end_mv"]
    except trim.TrimError as error:
        raise MonteCarloError(f"{where}: {error}") from error


def read_samples(folder: Path, corner: str = CORNER, samples: int = SAMPLES) -> np.ndarray:
    """The end value of every sample run, in sample order; a missing or extra run fails."""
    runs = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    numbers = [int(path.name.rsplit("_", 1)[1]) for path in runs]
    if numbers != list(range(1, samples + 1)):
        raise MonteCarloError(f"{folder} holds {len(runs)} sample runs of {corner}, where {samples} are needed")
    values = []
    for path in runs:
        try:
            log = (path / "run.log").read_text()
        except OSError as error:
            raise MonteCarloError(f"can't read {path / 'run.log'}: {error.strerror}") from error
        values.append(end_value(log, str(path / "run.log")))
    return np.array(values)


def statistics(values: np.ndarray) -> dict[str, float]:
    """Mean, 3 sigma (sample standard deviation) and the worse of |mean - 3 sigma| and |mean + 3 sigma|."""
    try:
        figures = trim_study.spread(values, "end_mv")
    except trim_study.StudyError as error:
        raise MonteCarloError(str(error)) from error
    return {"mean": figures.mean, "three_sigma": figures.three_sigma, "worst": figures.worst,
            "least": float(np.min(values)), "greatest": float(np.max(values))}


def signoff_bounds(path: Path, corner: str = CORNER) -> tuple[float, float]:
    """The mean - 3 sigma and mean + 3 sigma that signoff wrote for the row."""
    try:
        rows = [row for row in csv.DictReader(path.open()) if row.get("row") == "lo_only_3sigma"
                and row.get("where", "").startswith(f"{corner}, ")]
    except OSError as error:
        raise MonteCarloError(f"can't read {path}: {error.strerror}") from error
    if len(rows) != 2:
        raise MonteCarloError(f"{path} holds {len(rows)} values of lo_only_3sigma at {corner}, where 2 are needed")
    try:
        low, high = sorted(float(row["value"]) for row in rows)
    except ValueError as error:
        raise MonteCarloError(f"{path} holds a value of lo_only_3sigma that is not a number") from error
    return low, high


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nepcorr.mc", description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corner", default=CORNER, help="corner of the specification to run")
    parser.add_argument("--no-run", action="store_true", help="read the runs of an earlier signoff sim")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of signoff sim's lo_only runs")
    args = parser.parse_args(argv)

    # Run the row through signoff
    if not args.no_run:
        command = ["signoff", "sim", CONFIG, "lo_only", "--schematic", "--corner", args.corner,
                   "--samples", str(args.samples)]
        print("running", " ".join(command), flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        print(result.stdout[-2000:], end="")
        if result.returncode != 0:
            print(result.stderr[-2000:], end="")
            print(f"FAIL mc: signoff sim exited with {result.returncode}")
            return 1

    # Read every sample and compare with signoff's own figure
    try:
        values = read_samples(args.runs / "lo_only", args.corner, args.samples)
        figures = statistics(values)
        low, high = signoff_bounds(args.runs / "values.csv", args.corner)
    except MonteCarloError as error:
        print(f"FAIL mc: {error}")
        return 1
    print(f"\n| {args.samples} samples at {args.corner} | mV |\n| --- | --- |")
    for label, key in (("mean", "mean"), ("3 sigma", "three_sigma"), ("|mean +- 3 sigma|", "worst"),
                       ("least sample", "least"), ("greatest sample", "greatest")):
        print(f"| {label} | {figures[key]:.3f} |")
    print(f"| signoff's mean - 3 sigma, mean + 3 sigma | {low:.3f}, {high:.3f} |")
    agree = math.isclose(low, figures["mean"] - figures["three_sigma"], abs_tol=0.01) and \
        math.isclose(high, figures["mean"] + figures["three_sigma"], abs_tol=0.01)
    if not agree:
        print("FAIL mc: the statistics of the sample runs disagree with signoff's")
        return 1
    if figures["worst"] > LIMIT_MV:
        print(f"\nFAIL mc: the row misses its limit of {LIMIT_MV:g} mV at {args.corner} with {args.samples} samples.")
        return 1
    print(f"\nPASS mc: the row meets its limit of {LIMIT_MV:g} mV at {args.corner} with {args.samples} samples.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
