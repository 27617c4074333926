"""Reading the 300-sample LO-only run"""

import numpy as np
import pytest

from nepcorr import mc


def write_runs(folder, values, corner="tt"):
    for index, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"window_outp = 1.1\nend_mv = {value}\ntrim_code = 512\n")


def test_samples_are_read_in_order(tmp_path):
    print("reading three sample runs")
    write_runs(tmp_path, [1.5, -2.0, 0.25])
    assert list(mc.read_samples(tmp_path, samples=3)) == [1.5, -2.0, 0.25]


@pytest.mark.parametrize("values, reason", [
    ([1.0, 2.0], "a missing sample"),
    ([1.0, "nan", 2.0], "a NaN"),
    ([1.0, "1.2.3", 2.0], "a garbled number"),
])
def test_unreadable_samples_fail(values, reason, tmp_path):
    print(f"reading sample runs with {reason}")
    write_runs(tmp_path, values)
    with pytest.raises(mc.MonteCarloError):
        mc.read_samples(tmp_path, samples=3)


def test_a_run_without_its_end_value_fails(tmp_path):
    print("reading a sample run that printed no end value")
    write_runs(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "tt_sample_2" / "run.log").write_text("trim_code = 512\n")
    with pytest.raises(mc.MonteCarloError):
        mc.read_samples(tmp_path, samples=3)


@pytest.mark.parametrize("values, worst", [
    ([1.0, 3.0, 5.0], 3.0 + 3 * 2.0),
    ([-1.0, -3.0, -5.0], 3.0 + 3 * 2.0),
])
def test_worst_side_is_taken_for_either_sign_of_the_mean(values, worst):
    print(f"statistics of {values}")
    figures = mc.statistics(np.array(values))
    assert figures["three_sigma"] == pytest.approx(6.0)
    assert figures["worst"] == pytest.approx(worst)


def test_statistics_refuse_a_nan():
    with pytest.raises(mc.MonteCarloError):
        mc.statistics(np.array([1.0, np.nan, 2.0]))


def test_signoff_bounds_need_both_rows(tmp_path):
    print("reading signoff's values of the row")
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nlo_only_3sigma,"tt, 3sigma of 300 samples",-4.5,mV,schematic\n'
                    'lo_only_3sigma,"tt, 3sigma of 300 samples",4.0,mV,schematic\n')
    assert mc.signoff_bounds(path) == (-4.5, 4.0)
    path.write_text('row,where,value,unit,netlist\nlo_only_3sigma,"tt, 3sigma of 300 samples",-4.5,mV,schematic\n')
    with pytest.raises(mc.MonteCarloError):
        mc.signoff_bounds(path)
    with pytest.raises(mc.MonteCarloError):
        mc.signoff_bounds(tmp_path / "none.csv")


def write_signoff_run(folder, values, corner="tt"):
    """Sample runs and signoff's values of the row, agreeing with each other."""
    write_runs(folder / "lo_only", values, corner)
    figures = mc.statistics(np.array(values, dtype=float))
    low, high = figures["mean"] - figures["three_sigma"], figures["mean"] + figures["three_sigma"]
    where = f'"{corner}, 3sigma of {len(values)} samples"'
    (folder / "values.csv").write_text(f"row,where,value,unit,netlist\nlo_only_3sigma,{where},{low},mV,schematic\n"
                                       f"lo_only_3sigma,{where},{high},mV,schematic\n")


@pytest.mark.parametrize("mean, code", [(6.99, 0), (7.01, 1), (-6.99, 0), (-7.01, 1)])
def test_command_fails_when_the_row_misses(mean, code, tmp_path, capsys):
    # Three samples a unit apart have a sample sigma of exactly 1, so |mean +- 3 sigma| = |mean| + 3
    values = [mean - 1.0, mean, mean + 1.0]
    print(f"reading samples {values}, whose worst side is {abs(mean) + 3:.2f} mV")
    write_signoff_run(tmp_path, values)
    assert mc.main(["--no-run", "--samples", "3", "--runs", str(tmp_path)]) == code
    out = capsys.readouterr().out
    print(out)
    assert ("PASS mc" if code == 0 else "FAIL mc: the row misses") in out


def test_command_fails_on_a_missing_sample(tmp_path, capsys):
    print("reading a signoff run with its third sample gone")
    write_signoff_run(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "lo_only" / "tt_sample_3" / "run.log").unlink()
    (tmp_path / "lo_only" / "tt_sample_3").rmdir()
    assert mc.main(["--no-run", "--samples", "3", "--runs", str(tmp_path)]) == 1
    assert "FAIL mc" in capsys.readouterr().out


def test_command_reads_the_corner_it_is_given(tmp_path, capsys):
    print("reading a signoff run at ff_hot, with and without --corner ff_hot")
    write_signoff_run(tmp_path, [1.0, 2.0, 3.0], corner="ff_hot")
    assert mc.main(["--no-run", "--samples", "3", "--runs", str(tmp_path), "--corner", "ff_hot"]) == 0
    assert "3 samples at ff_hot" in capsys.readouterr().out
    assert mc.main(["--no-run", "--samples", "3", "--runs", str(tmp_path)]) == 1
    assert "FAIL mc" in capsys.readouterr().out
