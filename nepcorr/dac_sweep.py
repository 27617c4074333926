"""Trim DAC code sweep with mismatch"""

from __future__ import annotations

import argparse
import concurrent.futures
import json
import math
import numbers
import re
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from nepcorr import cell, cellsim, gmid, sizing, trim_study

OUTPUT = sizing.ROOT / "build" / "dac_sweep"
CORNERS = ("tt", "ss_cold")
SEEDS = tuple(range(1, 31))
MIDDLE = 2 ** (cell.BITS - 1)
SPAN = 300
CODES = tuple(range(MIDDLE - SPAN, MIDDLE + SPAN + 1))
CARRY = (MIDDLE - 1, MIDDLE)
WORKERS = 2

# The carry codes are simulated again ahead of the sweep, and both runs must agree to within this current (A)
REPEAT_TOLERANCE = 1e-12

# Printed vectors: yp and yn in the sweep, rp and rn for the carry run ahead of it
NAMED = re.compile(r"^\s*(yp|yn|rp|rn)_(\d+)\b", re.IGNORECASE)
VALUE = re.compile(r"^\s*(yp|yn|rp|rn)_(\d+)\s+=\s+(\S+)\s*$", re.IGNORECASE)


class SweepError(RuntimeError):
    """A sweep run or a list of currents that can't be read or judged."""


# Deck

def trim_levels(code: int) -> list[float]:
    cellsim.check_code(code)
    return [cellsim.VDD if (code >> bit) & 1 else 0.0 for bit in range(cell.BITS)]


def sweep_deck(design: cell.Design, corner: str, seed: int, point: dict, codes: Sequence[int] = CODES,
               carry: Sequence[int] = CARRY) -> str:
    """The DAC alone with YP and YN held at the cell's load drains, one op for each code."""
    dac_parts = [device for device in cell.devices(design) if device.part == "trim DAC" or device.name == "MNREF"]
    nodes = point["nodes"]
    order = [("r", code) for code in carry] + [("y", code) for code in codes]
    text = "trim DAC code sweep\n" + cellsim.header(corner, seed)
    text += f"VDD VDD 0 {cellsim.VDD}\nVSS VSS 0 0\nIBIAS VDD IBIAS {design.ibias:g}\n"
    text += f"VYP YP 0 {nodes['YP']:g}\nVYN YN 0 {nodes['YN']:g}\n"
    levels = trim_levels(order[0][1])
    for bit, level in enumerate(levels):
        text += f"VTRIM{bit} TRIM{bit} 0 {level:g}\n"
    for device in dac_parts:
        text += device.line() + "\n"

    # Print twelve digits, because a step is about 1/500 of either side's current
    text += ".control\nset numdgt=12\n"
    for prefix, code in order:
        new_levels = trim_levels(code)
        for bit in range(cell.BITS):
            if new_levels[bit] != levels[bit]:
                text += f"alter VTRIM{bit} dc={new_levels[bit]:g}\n"
        levels = new_levels
        text += f"op\nlet {prefix}p_{code} = i(VYP)\nlet {prefix}n_{code} = i(VYN)\n"
        text += f"print {prefix}p_{code} {prefix}n_{code}\ndestroy all\n"
    return text + ".endc\n.end\n"


# Log

def read_sweep(log: str, codes: Sequence[int] = CODES, carry: Sequence[int] = CARRY) -> list[float]:
    """The difference current I(YP) - I(YN) of every code, checked against the carry run ahead of the sweep."""
    values: dict[tuple[str, int], float] = {}
    for line in log.splitlines():
        if not NAMED.match(line):
            continue
        match = VALUE.match(line)
        if not match:
            raise SweepError(f"unreadable line {line.strip()!r}")
        key = (match.group(1).lower(), int(match.group(2)))
        try:
            value = float(match.group(3))
        except ValueError as error:
            raise SweepError(f"unreadable number in {line.strip()!r}") from error
        if not math.isfinite(value):
            raise SweepError(f"{key[0]}_{key[1]} is not finite ({line.strip()!r})")
        if key in values:
            raise SweepError(f"{key[0]}_{key[1]} is printed twice")
        values[key] = value

    # Every code of the sweep and of the carry run
    def difference(prefix: str, code: int) -> float:
        for side in "pn":
            if (prefix + side, code) not in values:
                raise SweepError(f"the log holds no {prefix}{side}_{code}")
        return values[(prefix + "p", code)] - values[(prefix + "n", code)]

    differences = [difference("y", code) for code in codes]
    for code in carry:
        first = difference("r", code)
        again = differences[list(codes).index(code)]
        if abs(first - again) > REPEAT_TOLERANCE:
            raise SweepError(f"code {code} gave {first:.6e} A ahead of the sweep and {again:.6e} A in it, so the "
                             "mismatch did not hold through the run")
    return differences


# Analysis

def check_currents(codes: Sequence[int], currents: Sequence[float], where: str) -> np.ndarray:
    codes = list(codes)
    if len(codes) < 3 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise SweepError(f"{where}: the codes must be at least three consecutive ones")
    if len(currents) != len(codes):
        raise SweepError(f"{where}: {len(currents)} currents for {len(codes)} codes")
    for code, value in zip(codes, currents):
        if value is None:
            raise SweepError(f"{where}: the current of code {code} is missing")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise SweepError(f"{where}: the current of code {code} is not a number ({value!r})")
    array = np.array(currents, dtype=float)
    if not np.all(np.isfinite(array)):
        raise SweepError(f"{where}: a current is not finite")
    return array


def step_errors(currents: np.ndarray, where: str = "sweep") -> np.ndarray:
    """Each step over the mean step across the span, less one, in codes."""
    mean = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not mean > 0:
        raise SweepError(f"{where}: the difference current does not rise across the span (mean step {mean:.3e} A)")
    return np.diff(currents) / mean - 1


@dataclass(frozen=True)
class Worst:
    error: float
    seed: int
    code: int


@dataclass(frozen=True)
class CornerResult:
    corner: str
    seeds: int
    mean_step: float
    carry: Worst
    largest: Worst
    largest_off_coarse: Worst | None
    falling: dict[int, list[int]]

    @property
    def monotonic(self) -> bool:
        return not self.falling


def worst(candidates: list[Worst]) -> Worst:
    """The largest |error|; on a tie, the lowest seed and then the lowest code."""
    if not candidates:
        raise SweepError("no step to judge")
    return min(candidates, key=lambda item: (-abs(item.error), item.seed, item.code))


def summarize(corner: str, codes: Sequence[int], currents: Mapping[int, Sequence[float]],
              carry: int = CARRY[0], coarse_unit: int = 2 ** cell.Design().fine_bits) -> CornerResult:
    """Step errors of every seed, with the step from `carry` apart, and the steps that fall."""
    if not currents:
        raise SweepError(f"{corner}: no seed to judge")
    codes = list(codes)
    if carry not in codes[:-1]:
        raise SweepError(f"{corner}: the carry step from {carry} is not in the sweep")
    carry_index = codes.index(carry)
    steps_all, carries, off_coarse, means = [], [], [], []
    falling: dict[int, list[int]] = {}
    for seed in sorted(currents):
        where = f"{corner} seed {seed}"
        array = check_currents(codes, currents[seed], where)
        errors = step_errors(array, where)
        means.append((array[-1] - array[0]) / (len(array) - 1))

        # Falling steps from the raw currents, so that rounding can't hide a step of zero
        down = [codes[index] for index, step in enumerate(np.diff(array)) if not step > 0]
        if down:
            falling[seed] = down
        for index, error in enumerate(errors):
            item = Worst(float(error), seed, codes[index])
            steps_all.append(item)
            if (codes[index] + 1) % coarse_unit:
                off_coarse.append(item)
        carries.append(Worst(float(errors[carry_index]), seed, carry))
    return CornerResult(corner, len(currents), float(np.mean(means)), worst(carries), worst(steps_all),
                        worst(off_coarse) if off_coarse else None, falling)


def check_mismatch(corner: str, currents: Mapping[int, Sequence[float]]) -> None:
    """Fail when every seed gave the same currents, because the mismatch is then not on."""
    rows = [tuple(values) for values in currents.values()]
    if len(rows) < 2 or len(set(rows)) < 2:
        raise SweepError(f"{corner}: the {len(rows)} seeds gave one set of currents, so the mismatch is not on")


def unit_comparisons(results: Sequence[CornerResult], sizing_record: Mapping) -> list[trim_study.Comparison]:
    """Each corner's mean step against twice the sizing's LSB, because the step is of the difference current,
    which moves by one unit on each side."""
    comparisons = []
    for result in results:
        try:
            unit = trim_study.sizing_figures(sizing_record, result.corner, ("dac_unit_na",))["dac_unit_na"]
        except trim_study.StudyError as error:
            raise SweepError(str(error)) from error
        comparisons.append(trim_study.Comparison(f"{result.corner}: mean step, twice the sizing's LSB",
                                                 result.mean_step * 1e9, 2 * unit, "nA"))
    return comparisons


# Table

def ranges(numbers: Sequence[int]) -> str:
    """Sorted integers with runs written as first-last."""
    numbers = sorted(numbers)
    parts = []
    start = previous = None
    for number in numbers + [None]:
        if start is not None and number == previous + 1:
            previous = number
            continue
        if start is not None:
            parts.append(f"{start}" if start == previous else f"{start}-{previous}")
        start = previous = number
    return ", ".join(parts)


def table(results: Sequence[CornerResult]) -> str:
    header = (f"{'corner':<9}{'seeds':>6}{'mean step':>11}{f'carry {CARRY[0]}-{CARRY[1]}':>15}{'seed':>6}"
              f"{'largest':>9}{'seed':>6}{'step':>6}{'off carries':>13}{'seed':>6}{'step':>6}  monotonic")
    lines = ["Step errors in codes (signed, largest magnitude), mean step in nA, steps named by their lower code",
             header, "-" * len(header)]
    for result in results:
        off = result.largest_off_coarse
        off_text = f"{off.error:>13.3f}{off.seed:>6}{off.code:>6}" if off else f"{'-':>13}{'-':>6}{'-':>6}"
        lines.append(f"{result.corner:<9}{result.seeds:>6}{result.mean_step * 1e9:>11.3f}"
                     f"{result.carry.error:>15.3f}{result.carry.seed:>6}"
                     f"{result.largest.error:>9.3f}{result.largest.seed:>6}{result.largest.code:>6}"
                     f"{off_text}  {'yes' if result.monotonic else 'no'}")
    for result in results:
        if result.monotonic:
            lines.append(f"\n{result.corner}: every step of every seed rises")
            continue
        by_code: dict[int, list[int]] = {}
        for seed, codes in result.falling.items():
            for code in codes:
                by_code.setdefault(code, []).append(seed)
        lines.append(f"\n{result.corner}: falling steps in seeds {ranges(list(result.falling))}")
        for code in sorted(by_code):
            lines.append(f"  {code} to {code + 1}: seeds {ranges(by_code[code])}")
    return "\n".join(lines)


# Runs

def run_point(design: cell.Design, corner: str) -> dict:
    return cellsim.operating_point(design, corner, gmid.worker_folder())


def run_seed(design: cell.Design, corner: str, seed: int, point: dict, logs: Path) -> list[float]:
    deck = sweep_deck(design, corner, seed, point)
    try:
        log = gmid.run_ngspice(deck, gmid.worker_folder(), cellsim.TIMEOUT_S)
    except gmid.SimulationError as error:
        raise SweepError(f"{corner} seed {seed}: {error}") from error
    (logs / f"{corner}_seed{seed:02d}.log").write_text(log)
    try:
        return read_sweep(log)
    except SweepError as error:
        raise SweepError(f"{corner} seed {seed} in {gmid.worker_folder()}: {error}") from error


def sweep(design: cell.Design, out: Path, workers: int = WORKERS, seeds: Sequence[int] = SEEDS,
          corners: Sequence[str] = CORNERS, log=print) -> dict[str, dict[int, list[float]]]:
    """Every seed at every corner, each run in the folder of the worker that takes it."""
    logs = out / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    with gmid.worker_pool(out, workers) as pool:
        # Load drains of each corner from its nominal operating point
        points = dict(zip(corners, pool.map(run_point, [design] * len(corners), corners)))
        for corner in corners:
            log(f"{corner}: YP at {points[corner]['nodes']['YP']:.4f} V, YN at {points[corner]['nodes']['YN']:.4f} V")

        jobs = {pool.submit(run_seed, design, corner, seed, points[corner], logs): (corner, seed)
                for corner in corners for seed in seeds}
        currents: dict[str, dict[int, list[float]]] = {corner: {} for corner in corners}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(jobs), start=1):
                corner, seed = jobs[future]
                currents[corner][seed] = future.result()
                log(f"  {corner} seed {seed} done ({done} of {len(jobs)})")

        # Drop the queued runs after a failure rather than wait for them
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return {corner: dict(sorted(by_seed.items())) for corner, by_seed in currents.items()}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nepcorr.dac_sweep",
                                     description="Sweep the trim DAC's codes around the middle with mismatch")
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--jobs", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    problem = gmid.runner_problem(args.jobs, WORKERS)
    if problem:
        print(f"FAIL: {problem}", file=sys.stderr)
        return 1
    out = Path(args.out)
    print(f"codes {CODES[0]} to {CODES[-1]}, seeds {ranges(list(SEEDS))} at {', '.join(CORNERS)}, "
          f"{args.jobs} workers in {out}")
    start = time.monotonic()
    try:
        design = sizing.choose()
        currents = sweep(design, out, args.jobs)
        results = []
        for corner in CORNERS:
            check_mismatch(corner, currents[corner])
            results.append(summarize(corner, CODES, currents[corner], coarse_unit=2 ** design.fine_bits))
        comparisons = unit_comparisons(results, trim_study.read_sizing())
        verdicts = [comparison.passed for comparison in comparisons]
    except (SweepError, trim_study.StudyError, cellsim.CellError, gmid.SimulationError, gmid.TableError,
            concurrent.futures.process.BrokenProcessPool) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - start

    # Keep the currents beside the summary
    record = {"codes": [CODES[0], CODES[-1]], "seeds": list(SEEDS), "run_time_s": elapsed,
              "results": [asdict(result) for result in results],
              "currents": {corner: {str(seed): values for seed, values in by_seed.items()}
                           for corner, by_seed in currents.items()}}
    (out / "dac_sweep.json").write_text(json.dumps(record) + "\n")
    print()
    print(table(results))
    print(f"\n{len(CORNERS) * len(SEEDS)} runs of {len(CODES) + len(CARRY)} ops in {elapsed:.1f} s "
          f"with {args.jobs} workers")
    print(f"wrote {out / 'dac_sweep.json'}\n")
    for comparison in comparisons:
        print(comparison.line())
    if not all(verdicts):
        print("FAIL: the sweep's mean step disagrees with the sizing's LSB")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
