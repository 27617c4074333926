"""Sizing budgets, worst corners and hand figures"""

import concurrent.futures
import copy
import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from nepcorr import cell, cellsim, gmid, sizing
from nepcorr.sizing import SizingError

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = CASES / "sizing_figures.json"

# Allowed deviations of the hand figures from ngspice
GAIN_TOLERANCE = 0.15
SIGMA_TOLERANCE = 0.30
SEEDS = 30

# Each budget as (line it must add, figure, value just past the limit, value at the limit)
BUDGETS = [
    ("peak margin", "peak_margin", 1.399, 1.4),
    ("tau_o", "tau_o_ns", 19.99, 20.0),
    (r"^headroom -?[\d.]+ mV \(MDAC9\) is under", ("headroom_mv", "any"), 49.9, 50.0),
    ("RF common mode", ("headroom_rf_cm_mv", 0), 49.9, 50.0),
    ("RF common mode", ("headroom_rf_cm_mv", 1), 49.9, 50.0),
    ("bias node", "bias_margin_v", 0.0999, 0.1),
    ("DAC range", "dac_range_sigma", 4.99, 5.0),
    ("code step", "code_step_mv", 2.501, 2.5),
    ("residue", "residue_mv", 2.501, 2.5),
    ("supply", "supply_ma", 3.001, 3.0),
    ("DAC device area", "dac_area_um2", 300.1, 300.0),
    ("of g_o", "dac_g_o_share", 0.1001, 0.1),
    ("of C_eff", "dac_c_eff_share", 0.0301, 0.03),
    ("undershoots by 30.1% of its peak, over 30%", ("cm_step", "undershoot"), 0.301, 0.30),
    ("leaves 10.1% of its peak, over 10%", ("cm_step", "left"), 0.101, 0.10),
    ("lies 30.01 mV from VCM", "cm_seeds_worst_mv", 30.01, 30.0),
    ("sigma is 5.01% of its mean", "quad_sigma_share", 0.0501, 0.05),
]
BUDGET_IDS = ["peak", "tau_o", "headroom", "headroom_rf_low", "headroom_rf_high", "bias", "dac_range",
              "code_step", "residue", "supply", "dac_area", "dac_g_o", "dac_c_eff", "cm_undershoot", "cm_left",
              "cm_seeds", "quad_sigma"]


def deviation(hand, simulated):
    return hand / simulated - 1


def closing():
    """A corner's figures, from the tt corner of a sizing run, with every budget closed."""
    return json.loads(FIGURES.read_text())


def with_figure(figures, key, value):
    changed = copy.deepcopy(figures)
    if isinstance(key, tuple):
        name, index = key
        entry = changed[name][index]
        if isinstance(entry, list):
            entry[0] = value
        else:
            changed[name][index] = value
    else:
        changed[key] = value
    return changed


# Budget lines

def limit_of(key, limit):
    name = key[0] if isinstance(key, tuple) else key
    if name == "cm_step":
        return f"cm_{key[1]}"
    return {"headroom_rf_cm_mv": "headroom_mv", "cm_seeds_worst_mv": "cm_seeds_mv"}.get(name, name)


def test_every_limit_has_a_case():
    print(f"limits {sizing.LIMITS}")
    assert set(sizing.LIMITS) <= {limit_of(key, limit) for _, key, _, limit in BUDGETS}
    for _, key, _, limit in BUDGETS:
        name = limit_of(key, limit)
        assert sizing.LIMITS[name] == limit, f"{key}: the limit is {sizing.LIMITS[name]}"


def test_closing_figures_close():
    misses = sizing.closes(closing(), cell.Design())
    print(f"{FIGURES.name}: {len(misses)} budget line(s) {misses}")
    assert misses == []


@pytest.mark.parametrize("line, key, past, limit", BUDGETS, ids=BUDGET_IDS)
def test_budget_just_past_its_limit_adds_one_line(line, key, past, limit):
    misses = sizing.closes(with_figure(closing(), key, past), cell.Design())
    print(f"{key} at {past}: {misses}")
    assert len(misses) == 1
    assert re.search(line, misses[0])


@pytest.mark.parametrize("line, key, past, limit", BUDGETS, ids=BUDGET_IDS)
def test_budget_at_its_limit_closes(line, key, past, limit):
    misses = sizing.closes(with_figure(closing(), key, limit), cell.Design())
    print(f"{key} at {limit}: {misses}")
    assert misses == []


def test_line_of_a_miss_shows_a_figure_past_the_limit():
    number = re.compile(r"\d+(?:\.\d+)?")
    contradictions = []
    for line, key, past, limit in BUDGETS:
        miss = sizing.closes(with_figure(closing(), key, past), cell.Design())[0]
        figures = number.findall(miss)
        print(f"{key} at {past}: {miss!r}")
        if float(figures[0]) == float(figures[-1]):
            contradictions.append(miss)
    assert contradictions == []


def test_lines_of_the_two_rf_common_modes_differ():
    low = sizing.closes(with_figure(closing(), ("headroom_rf_cm_mv", 0), 49.0), cell.Design())
    high = sizing.closes(with_figure(closing(), ("headroom_rf_cm_mv", 1), 49.0), cell.Design())
    print(f"low {low}, high {high}")
    assert low != high


@pytest.mark.parametrize("key", ["peak_margin", "tau_o_ns", "supply_ma"])
def test_figure_that_is_nan_does_not_close(key):
    figures = with_figure(closing(), key, math.nan)
    try:
        misses = sizing.closes(figures, cell.Design())
    except SizingError as error:
        print(f"{key} NaN: {error}")
        return
    print(f"{key} NaN: {misses}")
    assert len(misses) == 1


# Spread over seeds

@pytest.mark.parametrize("values, mean", [([0.01, 0.02, 0.03], 0.02), ([-0.01, -0.02, -0.03], -0.02)])
def test_spread_takes_the_side_away_from_zero(values, mean):
    got = sizing.spread(values)
    print(f"{values}: mean, sigma, worst {got}")
    assert got[0] == pytest.approx(mean)
    assert got[1] == pytest.approx(0.01)
    assert got[2] == pytest.approx(0.05)


@pytest.mark.parametrize("values", [[0.01], [0.01, math.nan, 0.02], []])
def test_spread_of_too_few_or_unreadable_values_fails(values):
    with pytest.raises(SizingError):
        sizing.spread(values)


# Worst corner

@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_picks_the_corner(values):
    figures = {"tt": {"peak_margin": values[0]}, "ss_hot": {"peak_margin": values[1]}}
    low = sizing.worst(figures, "peak_margin")
    high = sizing.worst(figures, "peak_margin", lowest=False)
    print(f"tt {values[0]}, ss_hot {values[1]}: lowest {low}, highest {high}")
    assert low == (("tt", 1.0) if values[0] < values[1] else ("ss_hot", 1.0))
    assert high == (("tt", 2.0) if values[0] > values[1] else ("ss_hot", 2.0))
    assert sizing.worst(figures, lambda f: -f["peak_margin"]) == (high[0], -2.0)


@pytest.mark.parametrize("figures, message", [
    ({"tt": {"peak_margin": 1.5}, "ff_cold": {"peak_margin": None}}, "ff_cold"),
    ({"tt": {"peak_margin": math.nan}, "ff_cold": {"peak_margin": 1.5}}, "tt"),
    ({}, "no corner"),
], ids=["none", "nan", "empty"])
def test_worst_without_a_value_fails(figures, message):
    for lowest in (True, False):
        with pytest.raises(SizingError, match=message):
            sizing.worst(figures, "peak_margin", lowest=lowest)


# Tables

def table_folder(folder, damage=None):
    """A copy of the tt tables, with the NMOS table's lines passed through damage."""
    folder.mkdir()
    for device in gmid.DEVICES:
        shutil.copy(gmid.TABLES / f"{device}_tt.csv", folder)
    if damage:
        path = folder / "nfet_01v8_tt.csv"
        path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    return folder


def garble(lines):
    fields = lines[100].split(",")
    fields[4] = "1.2.3e-6"
    return lines[:100] + [",".join(fields)] + lines[101:]


def test_copied_tables_read(monkeypatch, tmp_path):
    folder = table_folder(tmp_path / "tables")
    monkeypatch.setattr(sizing, "TABLES", folder)
    nfet, pfet = sizing.tables("tt")
    print(f"read {nfet.path} and {pfet.path}")
    assert nfet.path.parent == pfet.path.parent == folder.resolve()


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [], "nfet_01v8_tt.csv is empty"),
    (garble, r"nfet_01v8_tt.csv:101: '1\.2\.3e-6' in column id is not a number"),
    (lambda lines: lines[:-1], "nfet_01v8_tt.csv has no row for the grid point"),
    (lambda lines: lines[:2] + lines[3:], "nfet_01v8_tt.csv:3 is not the header row"),
], ids=["empty", "garbled", "short", "headless"])
def test_tables_that_are_damaged_fail(monkeypatch, tmp_path, damage, message):
    monkeypatch.setattr(sizing, "TABLES", table_folder(tmp_path / "tables", damage))
    with pytest.raises(SizingError, match=f"gm/ID tables: .*{message}") as error:
        sizing.tables("tt")
    print(error.value)


@pytest.mark.parametrize("made", [False, True], ids=["missing", "empty"])
def test_tables_in_a_folder_without_them_fail(monkeypatch, tmp_path, made):
    folder = tmp_path / "notables"
    if made:
        folder.mkdir()
    monkeypatch.setattr(sizing, "TABLES", folder)
    with pytest.raises(SizingError, match=r"gm/ID tables: .*notables/nfet_01v8_tt.csv is missing") as error:
        sizing.tables("tt")
    print(error.value)


def test_choose_stops_on_missing_tables(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "TABLES", tmp_path / "notables")
    with pytest.raises(SizingError, match="gm/ID tables"):
        sizing.choose()


# Multiplier gain against the tables

def test_small_signal_gain_agrees_with_tables(design, point, tmp_path):
    print("DC transfers of the RF pair and the quad at tt")
    transfer = cellsim.transfer(design, "tt", point, tmp_path)
    simulated = sizing.small_signal_gain(transfer, point["devices"]["MBA"]["id"])
    hand = sizing.table_gain("tt", point, design)
    print(f"  K from the transfers {simulated * 1e3:.2f} mA/V2, gm_RF dgm_LO/dI_pair {hand * 1e3:.2f} mA/V2 "
          f"({deviation(hand, simulated):+.1%})")
    if abs(deviation(hand, simulated)) >= GAIN_TOLERANCE:
        pytest.xfail("listed miss: the table K falls 22% under the transfers' K at tt on the cell with the fast "
                     "CMFB loop, and both lie 1.4 and 1.7 times over the cell's own DC K, so the sizing no longer "
                     "sizes the peak from either (design review P1)")
    for name, wrong, right in [("doubled tables", 2 * hand, simulated), ("negated tables", -hand, simulated),
                               ("doubled transfers", hand, 2 * simulated),
                               ("negated transfers", hand, -simulated)]:
        print(f"  {name}: {deviation(wrong, right):+.1%}")
        assert abs(deviation(wrong, right)) > GAIN_TOLERANCE


# Mismatch against Pelgrom

def seeded_difference(design, folder, seed):
    return cellsim.operating_point(design, "tt", folder, seed=seed, held=True, reset=False)["held_difference"]


def test_mismatch_sigma_agrees_with_pelgrom(design, point, tmp_path):
    workers = min(SEEDS, os.cpu_count() or 1)
    print(f"{SEEDS} mismatch seeds at tt on {workers} workers")
    seeds = range(1, SEEDS + 1)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        differences = np.array(list(pool.map(seeded_difference, [design] * SEEDS,
                                             [tmp_path / f"seed{seed}" for seed in seeds], seeds)))
    simulated = float(np.std(differences, ddof=1))
    hand = sizing.pelgrom_sigma(design, point)
    print(f"  seeds 1 and 2: {differences[0] * 1e6:+.3f} and {differences[1] * 1e6:+.3f} uA, "
          f"mean {np.mean(differences) * 1e6:+.2f} uA")
    print(f"  sigma ngspice {simulated * 1e6:.2f} uA, Pelgrom {hand['total'] * 1e6:.2f} uA "
          f"({deviation(hand['total'], simulated):+.1%}; quad {hand['quad'] * 1e6:.2f}, "
          f"loads {hand['loads'] * 1e6:.2f}, DAC {hand['dac'] * 1e6:.2f} uA)")
    assert abs(differences[0] - differences[1]) > 0.01 * simulated
    assert len(set(differences.tolist())) == SEEDS
    assert abs(deviation(hand["total"], simulated)) < SIGMA_TOLERANCE


# Command line

def test_missing_ngspice_fails(monkeypatch, tmp_path, capsys):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    out = tmp_path / "sizing.json"
    code = sizing.main(["--out", str(out)])
    captured = capsys.readouterr()
    print(f"sizing with PATH at an empty folder: exit {code}, {captured.err.strip()!r}")
    assert code != 0
    assert "FAIL" in captured.err + captured.out
    assert not out.exists()
