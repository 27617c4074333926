"""Trim drift and hand checks"""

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

from nepcorr import cell, cellsim, gmid, schematic, trim

ROOT = trim.ROOT
OUTPUT = ROOT / "build" / "trim_study"
SIZING = ROOT / "build" / "sizing.json"
OP_BENCH = ROOT / "benches" / "op.sp"

DRIFT_CORNERS = ("tt", "ss_cold", "ff_cold")
SEEDS = tuple(range(1, 31))
TEMP_STEP = 5.0
WORKERS = 2
MOST_WORKERS = 3

WINDOW_NS = 5.0
PERIOD_NS = 6.5
READ_NS = 6.25
MIDDLE = 2 ** (cell.BITS - 1)
TOLERANCE = 0.10
AGREE_FLOOR_MV = 0.5
HAND_CURRENT_UA = 1.0
THREE_PERIOD_SEED = 1
OP_FIGURES = ("tail_v", "quad_source_v", "headroom_mv", "bias_margin_mv", "tau_o_ns")


class StudyError(RuntimeError):
    """A run or a figure that the study can't use."""


# Figures

def finite(value, name: str) -> float:
    """A real, finite number; None, a flag, text or NaN fails rather than reading as zero."""
    if value is None:
        raise StudyError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise StudyError(f"{name} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise StudyError(f"{name} is {value}")
    return value


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    three_sigma: float

    @property
    def worst(self) -> float:
        """The greater of |mean + 3σ| and |mean - 3σ|."""
        return max(abs(self.mean + self.three_sigma), abs(self.mean - self.three_sigma))


def spread(values: Sequence, name: str) -> Spread:
    """Mean and three sample standard deviations."""
    numbers_ = [finite(value, f"{name} [{index}]") for index, value in enumerate(values)]
    if len(numbers_) < 2:
        raise StudyError(f"{name}: {len(numbers_)} value(s), and a spread needs at least two")
    array = np.array(numbers_)
    return Spread(len(array), float(array.mean()), float(3 * array.std(ddof=1)))


def slopes(low: Mapping[int, float], high: Mapping[int, float], low_temp: float, high_temp: float,
           name: str) -> dict[int, float]:
    """Each seed's change from low_temp to high_temp, in mV/°C."""
    if set(low) != set(high):
        raise StudyError(f"{name}: seeds {sorted(set(low) ^ set(high))} are read at one temperature only")
    if not high_temp != low_temp:
        raise StudyError(f"{name}: a slope needs two temperatures, not {low_temp:g} and {high_temp:g} °C")
    return {seed: (finite(high[seed], f"{name} seed {seed} at {high_temp:g} °C")
                   - finite(low[seed], f"{name} seed {seed} at {low_temp:g} °C")) / (high_temp - low_temp)
            for seed in sorted(low)}


def within(measured, expected, name: str, tolerance: float = TOLERANCE) -> bool:
    """True when measured is within a fraction of expected; an expected zero can't be judged."""
    measured = finite(measured, f"{name}: the measured value")
    expected = finite(expected, f"{name}: the expected value")
    if expected == 0:
        raise StudyError(f"{name}: the expected value is zero, so a relative tolerance can't be judged")
    return abs(measured - expected) <= tolerance * abs(expected)


def agree_limit_mv(first, floor_mv: float = AGREE_FLOOR_MV, tolerance: float = TOLERANCE) -> float:
    """The larger of a fraction of the first period's value and a floor."""
    return max(tolerance * abs(finite(first, "the first period's value")), floor_mv)


def agree(first, third, floor_mv: float = AGREE_FLOOR_MV, tolerance: float = TOLERANCE) -> bool:
    limit = agree_limit_mv(first, floor_mv, tolerance)
    return abs(finite(third, "the third period's value") - float(first)) <= limit


def window_mv(difference_ua, tau_ns, c_eff_ff, window_ns: float = WINDOW_NS) -> float:
    """Differential end value of a DC difference current over the window, ΔI·τ_o·(1 - e^(-T/τ_o))/(2·C_eff)."""
    difference_ua = finite(difference_ua, "the difference current")
    tau_ns = finite(tau_ns, "tau_o")
    c_eff_ff = finite(c_eff_ff, "C_eff")
    if tau_ns <= 0 or c_eff_ff <= 0:
        raise StudyError(f"tau_o = {tau_ns:g} ns and C_eff = {c_eff_ff:g} fF must both be positive")
    charge_fc = difference_ua * tau_ns * -math.expm1(-window_ns / tau_ns)
    return charge_fc / (2 * c_eff_ff) * 1e3


def sizing_figures(sizing: Mapping, corner: str, names: Sequence[str]) -> dict[str, float]:
    try:
        figures = sizing["corners"][corner]
    except (KeyError, TypeError) as error:
        raise StudyError(f"the sizing holds no corner {corner}") from error
    return {name: finite(figures.get(name), f"the sizing's {corner} {name}") for name in names}


def read_sizing(path: Path = SIZING) -> dict:
    return schematic.load_json(path, StudyError)


# Decks

def at_temperature(deck: str, temp: float) -> str:
    """Check that cell_deck's temperature reached the deck, because a header without .temp keeps its own."""
    if not re.search(rf"^\.temp {re.escape(f'{temp:g}')}\s*$", deck, re.MULTILINE):
        raise StudyError(f"the deck holds no .temp {temp:g} line")
    return deck


def netlist_nodes(netlist: str) -> tuple[str, str]:
    """The drains of the quad, DP under MCNP and DN under MCNN."""
    lines = {words[0].upper(): words for words in (line.split() for line in netlist.splitlines()) if words}
    missing = [name for name in ("XMQ1", "XMQ2", "XMQ3", "XMQ4", "XMCNP", "XMCNN") if name not in lines]
    if missing:
        raise StudyError(f"the netlist holds no {', '.join(missing)}")
    drains = {lines[f"XMQ{index}"][1].upper() for index in range(1, 5)}
    positive, negative = lines["XMCNP"][3].upper(), lines["XMCNN"][3].upper()
    if drains != {positive, negative}:
        raise StudyError(f"the quad drains {sorted(drains)} are not the sources of MCNP ({positive}) "
                         f"and MCNN ({negative})")
    return positive, negative


def with_hand_source(deck: str, netlist: str, current_ua: float = HAND_CURRENT_UA) -> str:
    """The deck with a DC current from the positive quad drain to the negative one, inside the cell."""
    if deck.count(netlist) != 1:
        raise StudyError("the deck does not hold the netlist exactly once")
    positive, negative = netlist_nodes(netlist)
    match = re.search(r"^\.subckt correlator\b.*?^(\.ends\b)", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise StudyError("the netlist holds no .subckt correlator closed by .ends")
    source = f"IHAND {positive} {negative} dc {current_ua:g}u\n"
    changed = netlist[:match.start(1)] + source + netlist[match.start(1):]
    return deck.replace(netlist, changed)


def periodic_lo(deck: str, periods: int = 3) -> str:
    """The LO wavelet repeated in every period, by summing copies shifted by the period."""
    pattern = re.compile(r"^(B\w+ \w+ 0 V=\{lo_cm\} [+-] )(.*\{centre\}.*)$", re.MULTILINE)
    lines = pattern.findall(deck)
    if len(lines) != 2:
        raise StudyError(f"the deck holds {len(lines)} LO sources written around {{centre}}, not 2")

    def repeat(match: re.Match) -> str:
        terms = [match.group(2).replace("{centre}", f"({{centre}} + {index * PERIOD_NS:g}n)")
                 for index in range(periods)]
        return match.group(1) + "(" + " + ".join(terms) + ")"

    return pattern.sub(repeat, deck)


def check_reset_period(deck: str) -> None:
    for name in ("VRST", "VRSTB"):
        if not re.search(rf"^{name} \w+ 0 pulse\(.* {PERIOD_NS:g}n\)\s*$", deck, re.MULTILINE):
            raise StudyError(f"{name} is not a pulse with a period of {PERIOD_NS:g} ns")


def three_period_deck(deck: str, code: int, periods: int = 3) -> str:
    """Several periods in one run at a fixed code, with the end of every window echoed."""
    cellsim.check_code(code)
    check_reset_period(deck)
    deck = periodic_lo(deck, periods)
    control = f".control\nalterparam code = {code}\nreset\ntran 10p {periods * PERIOD_NS:g}n\n"
    for index in range(periods):
        at = index * PERIOD_NS + READ_NS
        control += (f"meas tran outp_{index + 1} find v(outp) at={at:g}n\n"
                    f"meas tran outn_{index + 1} find v(outn) at={at:g}n\n"
                    f"let period_{index + 1}_mv = (outp_{index + 1} - outn_{index + 1})*1000\n"
                    f"echo \"period_{index + 1}_mv = $&period_{index + 1}_mv\"\n")
    return deck.replace(trim.control_block(deck), control + ".endc\n")


# Drift runs

def drift_seed(corner: str, seed: int, trim_temp: float, step: float = TEMP_STEP) -> dict:
    """Search the code at the trim temperature, then read the window at that code below and above it."""
    folder = gmid.worker_folder()
    try:
        record = trim.run(trim.cell_deck(corner, seed), folder)
        code = int(record["trim_code"])
        if code != record["trim_code"]:
            raise StudyError(f"the search printed a code of {record['trim_code']}")
        for side, temp in (("cold", trim_temp - step), ("hot", trim_temp + step)):
            deck = at_temperature(trim.fixed_code(trim.cell_deck(corner, seed, temp=temp), code), temp)
            record[f"end_{side}_mv"] = trim.run(deck, folder, ("end_mv",))["end_mv"]
    except (trim.TrimError, cellsim.CellError) as error:
        raise StudyError(f"{corner} seed {seed} in {folder}: {error}") from error
    return record


def drift_runs(out: Path, jobs: int, corners: Sequence[str] = DRIFT_CORNERS, seeds: Sequence[int] = SEEDS,
               log=print) -> dict[str, dict[int, dict]]:
    records: dict[str, dict[int, dict]] = {corner: {} for corner in corners}
    with gmid.worker_pool(out, jobs) as pool:
        futures = {pool.submit(drift_seed, corner, seed, gmid.CORNERS[corner].temp): (corner, seed)
                   for corner in corners for seed in seeds}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                corner, seed = futures[future]
                record = future.result()
                records[corner][seed] = record
                log(f"  {corner} seed {seed}: code {record['trim_code']:.0f}, end {record['end_mv']:+.3f} mV, "
                    f"{record['end_cold_mv']:+.3f} and {record['end_hot_mv']:+.3f} mV at -/+{TEMP_STEP:g} °C "
                    f"({done} of {len(futures)})")

        # Drop the queued runs after a failure rather than wait for them
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return {corner: dict(sorted(by_seed.items())) for corner, by_seed in records.items()}


# Drift summary

def summarize_drift(corner: str, trim_temp: float, records: Mapping[int, Mapping], code_step_mv: float,
                    step: float = TEMP_STEP) -> dict:
    if not records:
        raise StudyError(f"{corner}: no seed to summarize")
    temps = (trim_temp - step, trim_temp, trim_temp + step)

    def column(name: str) -> dict[int, float]:
        return {seed: finite(record.get(name), f"{corner} seed {seed} {name}") for seed, record in records.items()}

    ends = dict(zip(temps, (column("end_cold_mv"), column("end_mv"), column("end_hot_mv"))))
    rows = []
    for temp in temps:
        end = spread(list(ends[temp].values()), f"{corner} end at {temp:g} °C")
        row = {"temp": temp, "end_mv": {**asdict(end), "worst": end.worst}}
        if temp != trim_temp:
            row["drift_mv_per_c"] = asdict(spread(list(slopes(ends[trim_temp], ends[temp], trim_temp, temp,
                                                              corner).values()), f"{corner} drift to {temp:g} °C"))
        rows.append(row)
    across = slopes(ends[temps[0]], ends[temps[2]], temps[0], temps[2], corner)
    trim_ua = list(column("trim_ua").values())
    lo_part = list(column("lo_part_mv").values())
    band = 0.6 * finite(code_step_mv, f"{corner} code step")
    return {
        "corner": corner, "trim_temp": trim_temp, "seeds": len(records), "rows": rows,
        "drift_mv_per_c": asdict(spread(list(across.values()), f"{corner} drift")),
        "untrimmed_mv": asdict(spread(list(column("untrimmed_mv").values()), f"{corner} untrimmed")),
        "windows_mean": float(np.mean(list(column("windows").values()))),
        "windows_most": max(column("windows").values()),
        "trim_ua_range": [min(trim_ua), max(trim_ua)],
        "lo_part_mv": {"mean": float(np.mean(lo_part)), "range": [min(lo_part), max(lo_part)]},
        "band_mv": band,
        "outside_band": [seed for seed, value in ends[trim_temp].items() if abs(value) > band],
    }


def drift_table(summary: Mapping) -> str:
    corner, trim_temp = summary["corner"], summary["trim_temp"]
    header = (f"{'temp °C':>8}{'mean mV':>10}{'3σ mV':>9}{'|mean±3σ| mV':>14}"
              f"{'drift mean mV/°C':>18}{'drift 3σ mV/°C':>16}")
    lines = [f"{corner}: {summary['seeds']} seeds trimmed at {trim_temp:g} °C, end of the window at the same code",
             header, "-" * len(header)]
    for row in summary["rows"]:
        end = row["end_mv"]
        drift = row.get("drift_mv_per_c")
        drift_text = (f"{drift['mean']:>18.4f}{drift['three_sigma']:>16.4f}" if drift
                      else f"{'(trim)':>18}{'':>16}")
        lines.append(f"{row['temp']:>8g}{end['mean']:>10.3f}{end['three_sigma']:>9.3f}{end['worst']:>14.3f}"
                     + drift_text)
    drift = summary["drift_mv_per_c"]
    untrimmed = summary["untrimmed_mv"]
    low, high = summary["trim_ua_range"]
    lo_part = summary["lo_part_mv"]
    first, last = summary["rows"][0]["temp"], summary["rows"][-1]["temp"]
    lines += [
        f"drift from {first:g} to {last:g} °C: mean {drift['mean']:.4f} mV/°C, 3σ {drift['three_sigma']:.4f} mV/°C",
        f"untrimmed at code {MIDDLE}: mean {untrimmed['mean']:.2f} mV, 3σ {untrimmed['three_sigma']:.2f} mV",
        f"windows: mean {summary['windows_mean']:.2f}, most {summary['windows_most']:.0f}",
        f"correction current: {low:+.3f} to {high:+.3f} µA",
        f"LO part: mean {lo_part['mean']:+.3f} mV, from {lo_part['range'][0]:+.3f} to {lo_part['range'][1]:+.3f} mV",
        f"outside the band of ±{summary['band_mv']:.3f} mV at {trim_temp:g} °C: "
        + (", ".join(f"seed {seed}" for seed in summary["outside_band"]) or "none"),
    ]
    return "\n".join(lines)


def drift_command(out: Path, jobs: int) -> int:
    sizing = read_sizing()
    steps = {corner: sizing_figures(sizing, corner, ("code_step_mv",))["code_step_mv"] for corner in DRIFT_CORNERS}
    print(f"seeds {SEEDS[0]} to {SEEDS[-1]} at {', '.join(DRIFT_CORNERS)}, each trimmed at its corner's "
          f"temperature and read {TEMP_STEP:g} °C below and above, {jobs} workers in {out}")
    start = time.monotonic()
    records = drift_runs(out, jobs)
    elapsed = time.monotonic() - start
    summaries = [summarize_drift(corner, gmid.CORNERS[corner].temp, records[corner], steps[corner])
                 for corner in DRIFT_CORNERS]
    for summary in summaries:
        print()
        print(drift_table(summary))
    record = {"seeds": list(SEEDS), "temp_step": TEMP_STEP, "jobs": jobs, "run_time_s": elapsed,
              "summaries": summaries,
              "runs": {corner: {str(seed): values for seed, values in by_seed.items()}
                       for corner, by_seed in records.items()}}
    (out / "drift.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"\n{sum(len(by_seed) for by_seed in records.values())} seeds, each a search and two windows, "
          f"in {elapsed:.1f} s with {jobs} workers")
    print(f"wrote {out / 'drift.json'}")
    return 0


# Hand checks

@dataclass(frozen=True)
class Comparison:
    name: str
    measured: float
    expected: float
    unit: str
    judged: bool = True

    @property
    def passed(self) -> bool:
        return within(self.measured, self.expected, self.name)

    def line(self) -> str:
        error = (self.measured / self.expected - 1) * 100 if self.expected else math.nan
        verdict = ("PASS" if self.passed else "FAIL") if self.judged else "(on record)"
        return (f"{self.name:<52}{self.measured:>11.4f}{self.expected:>11.4f} {self.unit:<5}"
                f"{error:>+8.2f}%  {verdict}")


def fixed_end(deck: str, code: int, folder: Path) -> float:
    return trim.run(trim.fixed_code(deck, code), folder, ("end_mv",))["end_mv"]


def checks_command(out: Path) -> int:
    sizing = read_sizing()
    sized = sizing_figures(sizing, "tt", ("tau_o_ns", "tail_v", "c_eff_ff", "dac_fine_step_na", "dac_unit_na"))
    coarse_bits = sizing.get("design", {}).get("coarse_bits")
    fine_unit = 2 ** (cell.BITS - int(finite(coarse_bits, "the sizing's coarse_bits")))
    folder = out / "checks"
    start = time.monotonic()

    # Read tau_o and the tail from the op bench
    print(f"op bench at tt without mismatch in {folder}")
    op = trim.run(trim.cell_deck("tt", None, deck=OP_BENCH.read_text()), folder, OP_FIGURES)
    tau = op["tau_o_ns"]
    comparisons = [Comparison("op bench tau_o against the sizing", tau, sized["tau_o_ns"], "ns"),
                   Comparison("op bench tail against the sizing", op["tail_v"], sized["tail_v"], "V")]

    # Shift the end value by a current between the quad drains
    netlist = trim.NETLIST.read_text()
    plain = trim.cell_deck("tt", None)
    print(f"LO-only window at code {MIDDLE}, without and with {HAND_CURRENT_UA:g} µA from "
          f"{' to '.join(netlist_nodes(netlist))}")
    without = fixed_end(plain, MIDDLE, folder)
    with_source = fixed_end(with_hand_source(plain, netlist), MIDDLE, folder)
    shift = with_source - without
    expected_shift = -window_mv(2 * HAND_CURRENT_UA, tau, sized["c_eff_ff"])
    comparisons.append(Comparison(f"shift by {HAND_CURRENT_UA:g} µA between the quad drains", shift,
                                  expected_shift, "mV"))

    # Step the code within the fine DAC and across carries
    codes = sorted({MIDDLE, MIDDLE + 1, MIDDLE + 8, MIDDLE - 64, MIDDLE + 64})
    print(f"LO-only window at codes {', '.join(map(str, codes))}")
    ends = {code: fixed_end(plain, code, folder) for code in codes}
    fine_mv = window_mv(2 * sized["dac_fine_step_na"] * 1e-3, tau, sized["c_eff_ff"])
    unit_mv = window_mv(2 * sized["dac_unit_na"] * 1e-3, tau, sized["c_eff_ff"])
    if (MIDDLE + 8) // fine_unit != MIDDLE // fine_unit:
        raise StudyError(f"codes {MIDDLE} to {MIDDLE + 8} cross a carry of the fine DAC")
    one = ends[MIDDLE + 1] - ends[MIDDLE]
    comparisons += [
        Comparison(f"code step {MIDDLE} to {MIDDLE + 1}, fine step current", one, fine_mv, "mV"),
        Comparison(f"code step ({MIDDLE} to {MIDDLE + 8})/8, fine step current",
                   (ends[MIDDLE + 8] - ends[MIDDLE]) / 8, fine_mv, "mV"),
        Comparison(f"code step ({MIDDLE - 64} to {MIDDLE + 64})/128, mean unit current",
                   (ends[MIDDLE + 64] - ends[MIDDLE - 64]) / 128, unit_mv, "mV"),
        Comparison(f"code step {MIDDLE} to {MIDDLE + 1}, mean unit current", one, unit_mv, "mV", judged=False),
    ]
    elapsed = time.monotonic() - start

    # Print the figures and the verdicts
    print()
    print(f"tt without mismatch, T = {WINDOW_NS:g} ns, tau_o = {tau:.3f} ns from the op bench (least of codes "
          f"0, {MIDDLE} and 1023; the sizing gives {sized['tau_o_ns']:.3f} ns), C_eff = {sized['c_eff_ff']:.3f} fF")
    print(f"end at code {MIDDLE}: {without:+.3f} mV without the source, {with_source:+.3f} mV with it; the source "
          f"pulls DP and pushes DN, so OUTP - OUTN is expected to fall")
    print(f"fine step {sized['dac_fine_step_na']:.3f} nA, mean unit {sized['dac_unit_na']:.3f} nA; fine DAC carries "
          f"every {fine_unit} codes")
    print("ends: " + ", ".join(f"{code}: {value:+.3f} mV" for code, value in ends.items()))
    print()
    print(f"{'comparison':<52}{'measured':>11}{'formula':>11} {'':<5}{'error':>9}")
    for comparison in comparisons:
        print(comparison.line())
    sign_ok = shift < 0
    print(f"{'sign of the shift (expected negative)':<52}{shift:>+11.4f}{'':>11} {'mV':<5}{'':>9}  "
          f"{'PASS' if sign_ok else 'FAIL'}")
    print(f"\n{2 + len(codes)} runs in {elapsed:.1f} s")
    misses = [comparison.name for comparison in comparisons if comparison.judged and not comparison.passed]
    if not sign_ok:
        misses.append("sign of the shift")
    if misses:
        print("FAIL: " + "; ".join(misses))
        return 1
    print("PASS: every comparison is within 10%")
    return 0


# Three periods

def three_period_command(out: Path, seed: int = THREE_PERIOD_SEED) -> int:
    folder = out / "three_period"
    start = time.monotonic()
    print(f"trim search at tt, seed {seed}, in {folder}")
    search = trim.run(trim.cell_deck("tt", seed), folder)
    code = int(search["trim_code"])
    print(f"  code {code}, end {search['end_mv']:+.3f} mV after {search['windows']:.0f} windows")
    print(f"three periods at code {code}, the LO pulse in each")
    deck = three_period_deck(trim.cell_deck("tt", seed), code)
    names = ("period_1_mv", "period_2_mv", "period_3_mv")
    ends = trim.run(deck, folder, names)
    first, third = ends["period_1_mv"], ends["period_3_mv"]
    limit = agree_limit_mv(first)
    passed = agree(first, third)
    print()
    for index, name in enumerate(names):
        print(f"period {index + 1}, end at {index * PERIOD_NS + READ_NS:g} ns: {ends[name]:+.4f} mV")
    print(f"third - first: {third - first:+.4f} mV, limit ±{limit:.4f} mV (10% of the first or "
          f"{AGREE_FLOOR_MV:g} mV, whichever is larger)  {'PASS' if passed else 'FAIL'}")

    # Repeat at the middle code for the record, because a trimmed end near zero hides a residue of the reset
    print(f"\nthree periods at code {MIDDLE}, untrimmed, on record")
    untrimmed = trim.run(three_period_deck(trim.cell_deck("tt", seed), MIDDLE), folder, names)
    elapsed = time.monotonic() - start
    for index, name in enumerate(names):
        print(f"period {index + 1}, end at {index * PERIOD_NS + READ_NS:g} ns: {untrimmed[name]:+.4f} mV")
    first_untrimmed, third_untrimmed = untrimmed["period_1_mv"], untrimmed["period_3_mv"]
    print(f"third - first: {third_untrimmed - first_untrimmed:+.4f} mV, limit "
          f"±{agree_limit_mv(first_untrimmed):.4f} mV  "
          f"({'within' if agree(first_untrimmed, third_untrimmed) else 'outside'}, not judged)")
    print(f"\n3 runs in {elapsed:.1f} s")
    return 0 if passed else 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nepcorr.trim_study",
                                     description="Trim drift over temperature and hand checks of the cell")
    parser.add_argument("study", choices=("drift", "checks", "three-period"))
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--jobs", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    problem = gmid.runner_problem(args.jobs, MOST_WORKERS)
    if problem:
        print(f"FAIL: {problem}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.study == "drift":
            return drift_command(out, args.jobs)
        if args.study == "checks":
            return checks_command(out)
        return three_period_command(out)
    except (StudyError, trim.TrimError, cellsim.CellError, gmid.SimulationError,
            concurrent.futures.process.BrokenProcessPool) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
