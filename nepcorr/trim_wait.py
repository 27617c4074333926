"""Trim wait after power-up and bias return"""

from __future__ import annotations

import argparse
import concurrent.futures
import json
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from nepcorr import cellsim, gmid, schematic, trim, trim_study

ROOT = trim.ROOT
OUTPUT = ROOT / "build" / "trim_wait"
SIZING = ROOT / "build" / "sizing.json"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODE = 520
WAITS_US = (0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
LONGEST_US = 128.0
RESOLUTION_US = 0.25
WORKERS = 2
TIMEOUT_S = 900

# Bench timing, as benches/lo_only.sp draws it
CLEAR_NS = 1.2
CENTRE_NS = 3.75
READ_NS = 6.25
PERIOD_NS = 6.5

RAMP_NS = 10.0
BIAS_OFF_NS = 100.0
STEADY_WAIT_US = 1.0

# Steps of the long transient
HOLD_STEP_NS = 5.0
TICK_PS = 10.0

# Read within half a fine step, and agree with the settled window within a tenth of one
WAIT_LIMIT_STEPS = 0.5
AGREE_STEPS = 0.1

# Changes within a few times the printed resolution (1 µV a node) don't count as a turn of the error
TURN_FLOOR_MV = 0.005

FIGURES = ("end_mv", "points", "window_points")


class WaitError(RuntimeError):
    """A deck, run or figure that the wait study can't use."""


@dataclass(frozen=True)
class Case:
    name: str
    title: str
    start_ns: float
    from_zero: bool


CASES = {
    "power_up": Case("power_up", f"power-up, VDD from 0 to {cellsim.VDD:g} V in {RAMP_NS:g} ns", 0.0, True),
    "bias_return": Case("bias_return", f"IBIAS off until {BIAS_OFF_NS:g} ns, back in {RAMP_NS:g} ns",
                        BIAS_OFF_NS, False),
}

# Same window after a hold from the DC point, which measures the stepping alone
STEADY = Case("steady", "hold from the DC point", 0.0, False)


# Figures

def finite(value, name: str) -> float:
    """A real, finite number, by the trim study's own rule; None, a flag, text or NaN fails."""
    try:
        return trim_study.finite(value, name)
    except trim_study.StudyError as error:
        raise WaitError(str(error)) from error


def read_run(log: str, names: Sequence[str] = FIGURES) -> dict[str, float]:
    try:
        return trim.read_figures(log, tuple(names))
    except trim.TrimError as error:
        raise WaitError(str(error)) from error


def ordered_errors(errors: Mapping) -> list[tuple[float, float]]:
    """(wait, error) pairs sorted by wait, each a finite number and each wait positive and given once."""
    if not errors:
        raise WaitError("no waits to judge")
    pairs = []
    for wait, error in errors.items():
        wait = finite(wait, "a wait")
        if wait <= 0:
            raise WaitError(f"a wait of {wait:g} us is not positive")
        pairs.append((wait, finite(error, f"the error after {wait:g} us")))
    pairs.sort()
    if len({wait for wait, _ in pairs}) != len(pairs):
        raise WaitError("a wait is given twice")
    return pairs


def wait_needed(errors: Mapping, limit) -> float | None:
    """The least wait after which every error is within the limit, or None when the longest is outside."""
    limit = finite(limit, "the limit")
    if limit <= 0:
        raise WaitError(f"the limit of {limit:g} mV is not positive")
    needed = None
    for wait, error in reversed(ordered_errors(errors)):
        if abs(error) > limit:
            break
        needed = wait
    return needed


def turns(errors: Mapping, floor: float = TURN_FLOOR_MV) -> list[float]:
    """Waits at which the error changes direction, ignoring changes within the floor."""
    pairs = ordered_errors(errors)
    found = []
    direction = 0
    for (_, before), (wait, after) in zip(pairs, pairs[1:]):
        change = after - before
        if abs(change) <= floor:
            continue
        sign = 1 if change > 0 else -1
        if direction and sign != direction:
            found.append(wait)
        direction = sign
    return found


def code_steps(sizing: Mapping, corners: Sequence[str]) -> dict[str, float]:
    steps = {}
    for corner in corners:
        try:
            steps[corner] = trim_study.sizing_figures(sizing, corner, ("code_step_mv",))["code_step_mv"]
        except trim_study.StudyError as error:
            raise WaitError(str(error)) from error
        if steps[corner] <= 0:
            raise WaitError(f"the sizing's {corner} code_step_mv is {steps[corner]:g}")
    return steps


# Decks

def ns(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".") + "n"


def replace_once(deck: str, pattern: str, make, what: str) -> str:
    """The deck with the one line that matches the pattern rewritten."""
    found = list(re.finditer(pattern, deck, re.MULTILINE))
    if len(found) != 1:
        raise WaitError(f"the deck holds {len(found)} {what}, not exactly one")
    match = found[0]
    return deck[:match.start()] + make(match) + deck[match.end():]


def window_start_ns(case: Case, wait_us: float) -> float:
    return case.start_ns + wait_us * 1e3


def wait_deck(deck: str, case: Case, wait_us: float, code: int = CODE, hold_step_ns: float = HOLD_STEP_NS) -> str:
    """The bench with RST held from the start of the case until the wait is over, then one window."""
    cellsim.check_code(code)
    wait_us = finite(wait_us, "the wait")
    if wait_us <= 0:
        raise WaitError(f"a wait of {wait_us:g} us is not positive")
    start = window_start_ns(case, wait_us)

    # Ramp the supply or return the bias
    if case.name == "power_up":
        deck = replace_once(deck, r"^VDD VDD 0 (\S+)[ \t]*$",
                            lambda match: f"VDD VDD 0 pwl(0 0 {ns(RAMP_NS)} {match.group(1)})", "supply line VDD")
    elif case.name == "bias_return":
        on = BIAS_OFF_NS + RAMP_NS
        deck = replace_once(deck, r"^IBIAS VDD IBIAS (\S+)[ \t]*$",
                            lambda match: f"IBIAS VDD IBIAS pwl(0 0 {ns(BIAS_OFF_NS)} 0 {ns(on)} {match.group(1)})",
                            "bias line IBIAS")
    elif case.name != STEADY.name:
        raise WaitError(f"unknown case {case.name}")

    # Hold the clear until the window, then shift the LO pulse into it
    for name, node in (("VRST", "RST"), ("VRSTB", "RSTB")):
        deck = replace_once(deck, rf"^({name} {node} 0 pulse\(\S+ \S+ ){re.escape(ns(CLEAR_NS))}( .*\))[ \t]*$",
                            lambda match: match.group(1) + ns(start + CLEAR_NS) + match.group(2),
                            f"{name} pulse whose clear ends at {ns(CLEAR_NS)}")
    deck = replace_once(deck, rf"^(\.param .*\bcentre=){re.escape(ns(CENTRE_NS))}(\s|$)",
                        lambda match: match.group(1) + ns(start + CENTRE_NS) + match.group(2),
                        f"LO centre at {ns(CENTRE_NS)}")

    # Set a breakpoint every tick from the window start, because the hold runs with coarse steps. The pulse
    # needs a width of its own, since ngspice reads a zero width as the stop time and sets no breakpoints.
    tick = TICK_PS * 1e-3
    ticks = f"VTICK TICK 0 pulse(0 1 {ns(start)} {ns(tick)} {ns(tick)} {ns(tick)} {ns(3 * tick)})\nRTICK TICK 0 1k\n"
    read = start + READ_NS
    flags = " uic" if case.from_zero else ""
    control = (".control\n"
               f"alterparam code = {code}\nreset\n"
               f"tran 10p {ns(start + PERIOD_NS)} 0 {ns(hold_step_ns)}{flags}\n"
               "let difference = v(outp) - v(outn)\n"
               f"meas tran window_end find difference at={ns(read)}\n"
               "let end_mv = window_end*1000\n"
               "let points = length(time)\n"
               f"let window_points = mean(time ge {start * 1e-9:.10g})*points\n"
               "echo \"end_mv = $&end_mv\"\necho \"points = $&points\"\necho \"window_points = $&window_points\"\n"
               ".endc\n")
    try:
        block = trim.control_block(deck)
    except trim.TrimError as error:
        raise WaitError(str(error)) from error
    return deck.replace(block, ticks + control)


# Runs

@dataclass(frozen=True)
class Job:
    case: str
    corner: str
    wait_us: float | None

    @property
    def label(self) -> str:
        if self.wait_us is None:
            return f"{self.corner} settled"
        return f"{self.corner} {self.case} {self.wait_us:g} us"

    @property
    def folder(self) -> str:
        if self.wait_us is None:
            return f"{self.corner}_settled"
        return f"{self.corner}_{self.case}_{self.wait_us:g}us"


def run_job(job: Job, out: Path, code: int, hold_step_ns: float) -> dict[str, float]:
    folder = out / job.folder
    deck = trim.cell_deck(job.corner, None)
    if job.wait_us is None:
        deck, names = trim.fixed_code(deck, code), ("end_mv",)
    else:
        case = STEADY if job.case == STEADY.name else CASES[job.case]
        deck, names = wait_deck(deck, case, job.wait_us, code, hold_step_ns), FIGURES
    start = time.monotonic()
    try:
        log = gmid.run_ngspice(deck, folder, TIMEOUT_S)
    except gmid.SimulationError as error:
        raise WaitError(f"{job.label}: {error}") from error
    try:
        figures = read_run(log, names)
    except WaitError as error:
        raise WaitError(f"{job.label} in {folder}: {error}") from error
    figures["run_s"] = time.monotonic() - start
    return figures


def run_jobs(jobs: Sequence[Job], out: Path, code: int, hold_step_ns: float, workers: int,
             results: dict[Job, dict], log=print) -> None:
    """Run the jobs, longest first, and add their figures to results."""
    order = sorted(jobs, key=lambda job: -(job.wait_us or 0))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, out, code, hold_step_ns): job for job in order}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                job = futures[future]
                figures = future.result()
                results[job] = figures
                extra = (f", {figures['points']:.0f} points, {figures['window_points']:.0f} in the window"
                         if "points" in figures else "")
                log(f"  {job.label}: end {figures['end_mv']:+.3f} mV{extra}, {figures['run_s']:.1f} s "
                    f"({done} of {len(futures)})")

        # Drop the queued runs after a failure rather than wait for them
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def extend(results: Mapping[Job, dict], corners: Sequence[str], agree_mv: Mapping[str, float],
           longest_us: float) -> list[Job]:
    """A doubled wait for every case whose longest wait still reads outside the agreement limit."""
    jobs = []
    for corner in corners:
        settled = results[Job("settled", corner, None)]["end_mv"]
        for case in CASES:
            waits = [job.wait_us for job in results if job.case == case and job.corner == corner]
            last = max(waits)
            error = results[Job(case, corner, last)]["end_mv"] - settled
            if abs(error) > agree_mv[corner] and 2 * last <= longest_us:
                jobs.append(Job(case, corner, 2 * last))
    return jobs


def refine(results: Mapping[Job, dict], corners: Sequence[str], limits: Mapping[str, float],
           resolution_us: float) -> list[Job]:
    """A wait halfway between the wait needed and the one before it, where they lie further apart than the
    resolution."""
    jobs = []
    for corner in corners:
        settled = results[Job("settled", corner, None)]["end_mv"]
        for case in CASES:
            errors = {job.wait_us: figures["end_mv"] - settled for job, figures in results.items()
                      if job.case == case and job.corner == corner}
            needed = wait_needed(errors, limits[corner])
            before = [wait for wait in errors if needed is not None and wait < needed]
            if before and needed - max(before) > resolution_us:
                jobs.append(Job(case, corner, (needed + max(before)) / 2))
    return jobs


# Summary

def summarize(results: Mapping[Job, dict], corners: Sequence[str], steps: Mapping[str, float]) -> dict:
    summary = {}
    for case in CASES:
        rows = []
        for corner in corners:
            settled = finite(results[Job("settled", corner, None)]["end_mv"], f"{corner} settled end")
            ends = {job.wait_us: finite(figures["end_mv"], f"{job.label} end")
                    for job, figures in results.items() if job.case == case and job.corner == corner}
            errors = {wait: end - settled for wait, end in sorted(ends.items())}
            limit = WAIT_LIMIT_STEPS * steps[corner]
            agree = AGREE_STEPS * steps[corner]
            longest = max(errors)
            rows.append({
                "corner": corner, "settled_mv": settled, "code_step_mv": steps[corner], "limit_mv": limit,
                "wait_needed_us": wait_needed(errors, limit),
                "errors_mv": {f"{wait:g}": error for wait, error in errors.items()},
                "turns_us": turns(errors),
                "longest_us": longest, "agree_limit_mv": agree, "agrees": abs(errors[longest]) <= agree,
                "points": {f"{job.wait_us:g}": figures["points"] for job, figures in results.items()
                           if job.case == case and job.corner == corner},
            })
        summary[case] = rows
    return summary


def steady_checks(results: Mapping[Job, dict], corners: Sequence[str], steps: Mapping[str, float]) -> list[dict]:
    checks = []
    for corner in corners:
        settled = results[Job("settled", corner, None)]["end_mv"]
        figures = results[Job(STEADY.name, corner, STEADY_WAIT_US)]
        difference = figures["end_mv"] - settled
        checks.append({"corner": corner, "settled_mv": settled, "held_mv": figures["end_mv"],
                       "difference_mv": difference, "limit_mv": AGREE_STEPS * steps[corner],
                       "agrees": abs(difference) <= AGREE_STEPS * steps[corner],
                       "window_points": figures["window_points"]})
    return checks


def case_table(case: Case, rows: Sequence[Mapping], grid: Sequence[float] = WAITS_US) -> str:
    """Errors in mV at the grid waits, with the extended and bisected waits listed apart."""
    waits = sorted(set(grid) | {float(wait) for row in rows for wait in row["errors_mv"] if float(wait) > max(grid)})
    head = ["corner", "½ step mV", "wait needed"] + [f"{wait:g} µs" for wait in waits] + ["bisected", "turns at"]
    lines = [f"### {case.title}", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        needed = row["wait_needed_us"]
        cells = [row["corner"], f"{row['limit_mv']:.3f}",
                 f"{needed:g} µs" if needed is not None else f"> {row['longest_us']:g} µs"]
        for wait in waits:
            error = row["errors_mv"].get(f"{wait:g}")
            cells.append("" if error is None else f"{error:+.3f}")
        cells.append(", ".join(f"{float(wait):g} µs {error:+.3f}" for wait, error in row["errors_mv"].items()
                               if float(wait) not in waits) or "none")
        cells.append(", ".join(f"{wait:g} µs" for wait in row["turns_us"]) or "monotone")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def check_table(rows: Sequence[Mapping], title: str, value: str) -> str:
    lines = [f"### {title}", "", "| corner | settled mV | long transient mV | difference mV | limit mV | verdict |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['settled_mv']:+.3f} | {row[value]:+.3f} | "
                     f"{row['difference_mv']:+.4f} | {row['limit_mv']:.3f} | {'PASS' if row['agrees'] else 'FAIL'} |")
    return "\n".join(lines)


def agreement_rows(summary: Mapping, case: str) -> list[dict]:
    rows = []
    for row in summary[case]:
        longest = row["longest_us"]
        error = row["errors_mv"][f"{longest:g}"]
        rows.append({"corner": row["corner"], "settled_mv": row["settled_mv"], "longest_mv": row["settled_mv"] + error,
                     "difference_mv": error, "limit_mv": row["agree_limit_mv"], "agrees": row["agrees"]})
    return rows


def agreement_misses(summary: Mapping, steady: Sequence[Mapping]) -> list[str]:
    """The longest waits and steady holds that read apart from the settled window."""
    misses = [f"{row['corner']} {name} at {row['longest_us']:g} µs" for name in CASES for row in summary[name]
              if not row["agrees"]]
    return misses + [f"{row['corner']} steady hold" for row in steady if not row["agrees"]]


# Command

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nepcorr.trim_wait",
                                     description="Wait before the first trim reading after power-up and bias return")
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(gmid.CORNERS))
    parser.add_argument("--code", type=int, default=CODE)
    parser.add_argument("--hold-step-ns", type=float, default=HOLD_STEP_NS)
    parser.add_argument("--jobs", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    problem = gmid.runner_problem(args.jobs, WORKERS)
    if problem:
        print(f"FAIL: {problem}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        return study(out, args.corners, args.code, args.hold_step_ns, args.jobs)
    except (WaitError, trim.TrimError, cellsim.CellError, gmid.SimulationError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1


def study(out: Path, corners: Sequence[str], code: int, hold_step_ns: float, workers: int) -> int:
    cellsim.check_code(code)
    steps = code_steps(schematic.load_json(SIZING, WaitError), corners)
    agree_mv = {corner: AGREE_STEPS * step for corner, step in steps.items()}
    print(f"trim wait at code {code}, corners {', '.join(corners)}, hold steps up to {hold_step_ns:g} ns, "
          f"a breakpoint every {TICK_PS:g} ps through the window, {workers} ngspice runs at once, in {out}")
    start = time.monotonic()

    # Run the settled windows, the steady holds and every case at the first waits
    jobs = [Job("settled", corner, None) for corner in corners]
    jobs += [Job(STEADY.name, corner, STEADY_WAIT_US) for corner in corners]
    jobs += [Job(case, corner, wait) for case in CASES for corner in corners for wait in WAITS_US]
    results: dict[Job, dict] = {}
    print(f"{len(jobs)} runs: the settled window and a {STEADY_WAIT_US:g} µs hold from the DC point at each corner, "
          f"then each case at waits of {', '.join(f'{wait:g}' for wait in WAITS_US)} µs")
    run_jobs(jobs, out, code, hold_step_ns, workers, results)

    # Double the longest wait while it reads outside the agreement limit, then bisect toward the least wait
    # that reads within the limit
    limits = {corner: WAIT_LIMIT_STEPS * step for corner, step in steps.items()}
    for what, more_jobs in (("extending", lambda: extend(results, corners, agree_mv, LONGEST_US)),
                            ("bisecting", lambda: refine(results, corners, limits, RESOLUTION_US))):
        while more := more_jobs():
            print(f"{what} {len(more)} case(s): {', '.join(job.label for job in more)}")
            run_jobs(more, out, code, hold_step_ns, workers, results)
    elapsed = time.monotonic() - start

    # Print the tables
    summary = summarize(results, corners, steps)
    steady = steady_checks(results, corners, steps)
    print()
    for name, case in CASES.items():
        print(case_table(case, summary[name]))
        print()
    for name, case in CASES.items():
        print(check_table(agreement_rows(summary, name), f"Longest wait against the settled window, {case.title}",
                          "longest_mv"))
        print()
    print(check_table(steady, f"Steady {STEADY_WAIT_US:g} µs hold against the settled window (stepping only)",
                      "held_mv"))
    print()
    machine_s = sum(figures["run_s"] for figures in results.values())
    print(f"{len(results)} runs in {elapsed:.1f} s, {machine_s:.1f} s of ngspice time")

    # Write the record
    record = {
        "code": code, "corners": list(corners), "hold_step_ns": hold_step_ns, "tick_ps": TICK_PS,
        "waits_us": list(WAITS_US), "longest_us": LONGEST_US, "resolution_us": RESOLUTION_US, "wait_limit_steps": WAIT_LIMIT_STEPS,
        "agree_steps": AGREE_STEPS, "workers": workers, "run_time_s": elapsed, "ngspice_s": machine_s,
        "cases": {name: {"title": case.title, "rows": summary[name]} for name, case in CASES.items()},
        "steady": steady,
        "runs": [{"case": job.case, "corner": job.corner, "wait_us": job.wait_us, "folder": job.folder, **figures}
                 for job, figures in results.items()],
    }
    path = out / "trim_wait.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {path}")

    # Judge the agreement with the settled window
    misses = agreement_misses(summary, steady)
    if misses:
        print(f"FAIL: the long transient reads apart from the settled window by more than {AGREE_STEPS:g} "
              f"fine step: {'; '.join(misses)}")
        return 1
    print(f"PASS: every longest wait and steady hold reads within {AGREE_STEPS:g} fine step of the settled window")
    return 0


if __name__ == "__main__":
    sys.exit(main())
