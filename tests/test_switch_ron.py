"""Reset switch on-resistance, by hand and in ngspice"""

import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CASES
from nepcorr.analysis.switch import (
    TOLERANCE, SwitchError, agreement, hand_calculation, hand_ron, read_results, simulate_ron,
)
from nepcorr.primitives.reset_switch import ResetSwitch

GOOD_LOG = CASES / "switch_ngspice.txt"
GARBLED_LOG = CASES / "switch_garbled.txt"
LOG_CASES = ["full", "pmos", "nmos", "half"]


def without(netlist, model):
    """A copy of the netlist with every device of one model removed."""
    return "\n".join(line for line in netlist.splitlines() if model not in line) + "\n"


def halved(netlist):
    """A copy of the netlist with every finger at half its width."""
    return re.sub(r"\bW=([\d.]+)", lambda match: f"W={float(match.group(1)) / 2:g}", netlist)


def netlists():
    full = ResetSwitch().spice()
    return {"full": full, "pmos": without(full, "nfet_01v8"), "nmos": without(full, "pfet_01v8"),
            "half": halved(full)}


def small_kit(folder, old="", new=""):
    """A kit folder with the tt section cut down to the PMOS card, with one text edit."""
    source = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    target = folder / "sky130A" / "libs.tech" / "combined"
    (target / "continuous").mkdir(parents=True)
    models = (source / "models_fet.spice").read_text()
    start = models.index(".subckt  sky130_fd_pr__pfet_01v8  d g s b")
    end = models.index(".ends sky130_fd_pr__pfet_01v8", start)
    files = {
        "parameters_fet_tt.spice": (source / "parameters_fet_tt.spice").read_text(),
        "models_global.spice": (source / "models_global.spice").read_text(),
        "models_fet.spice": models[start:end] + ".ends sky130_fd_pr__pfet_01v8\n",
    }
    assert not old or any(old in text for text in files.values()), f"{old!r} is not in the kit"
    for name, text in files.items():
        (target / "continuous" / name).write_text(text.replace(old, new) if old else text)
    library = [".lib tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
               ".param process_mc_factor=1", ".param mismatch_factor=1"]
    library += [f".include continuous/{name}" for name in files] + [".endl tt"]
    (target / "sky130.lib.spice").write_text("\n".join(library) + "\n")
    return folder


def fake_ngspice(folder, log, code=0):
    """Put a stand-in ngspice first and alone on PATH that prints a stored log."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n/bin/cat '{log}'\nexit {code}\n")
    script.chmod(0o755)
    return str(folder)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("ron")
    print(f"simulating {', '.join(netlists())} in one ngspice run in {run_dir}")
    figures = simulate_ron(netlists(), run_dir=run_dir)
    for case, ohm in figures.items():
        print(f"  simulated R_on {case}: {ohm:.1f} ohm")
    return figures


@pytest.fixture(scope="module")
def hand():
    print("working out R_on by hand from the tt model cards")
    figure = hand_ron(ResetSwitch())
    for half in figure.halves.values():
        print("\n".join(half.describe()))
    print(f"  hand R_on: {figure.ohm:.1f} ohm (PMOS part {figure.part_ohm('pmos'):.1f} ohm, "
          f"NMOS part {figure.part_ohm('nmos'):.4g} ohm)")
    return figure


# Hand figure against ngspice

def test_hand_agrees_with_simulation(hand, simulated):
    deviation = agreement(hand.ohm, simulated["full"])
    print(f"hand {hand.ohm:.1f} ohm, simulated {simulated['full']:.1f} ohm, "
          f"deviation {deviation:+.1%} within {TOLERANCE:.0%}")


def test_pmos_half_carries_the_conductance(simulated):
    share = simulated["pmos"] / simulated["full"] - 1
    print(f"PMOS alone {simulated['pmos']:.1f} ohm is {share:+.3%} from the full switch; "
          f"NMOS alone {simulated['nmos']:.4g} ohm")
    assert abs(share) < 0.02
    assert simulated["nmos"] > 100 * simulated["full"]


def test_hand_nmos_half_is_below_threshold(hand):
    nmos = hand.halves["nmos"]
    print(f"NMOS |VT| {nmos.vt:.3f} V against 0.6 V of gate drive")
    assert nmos.overdrive < 0 and nmos.siemens == 0
    assert hand.halves["pmos"].overdrive > 0


def test_half_width_in_simulation_falls_outside(hand, simulated):
    print(f"hand {hand.ohm:.1f} ohm against the half-width netlist's {simulated['half']:.1f} ohm")
    with pytest.raises(SwitchError, match="past the"):
        agreement(hand.ohm, simulated["half"])


def test_half_width_by_hand_falls_outside(simulated):
    # Hand the sizes over as plain figures, because a 0.5 um NMOS finger is too narrow to draw
    switch = ResetSwitch()
    narrow = hand_ron(SimpleNamespace(wp=switch.wp / 2, wn=switch.wn / 2, l=switch.l, fingers=switch.fingers))
    print(f"half-width hand {narrow.ohm:.1f} ohm against the simulated {simulated['full']:.1f} ohm")
    with pytest.raises(SwitchError, match="past the"):
        agreement(narrow.ohm, simulated["full"])


# Tolerance

@pytest.mark.parametrize("ratio, passes", [
    (1 + TOLERANCE - 1e-4, True), (1 + TOLERANCE + 1e-4, False),
    (1 - TOLERANCE + 1e-4, True), (1 - TOLERANCE - 1e-4, False),
])
def test_tolerance_edges_in_both_directions(ratio, passes):
    print(f"hand at {ratio:.4f} of the simulated figure")
    if passes:
        assert agreement(1000.0 * ratio, 1000.0) == pytest.approx(ratio - 1)
    else:
        with pytest.raises(SwitchError, match="past the"):
            agreement(1000.0 * ratio, 1000.0)


@pytest.mark.parametrize("hand_ohm, simulated_ohm", [
    (0.0, 1000.0), (1000.0, 0.0), (-1000.0, 1000.0), (math.nan, 1000.0), (1000.0, math.inf), (None, 1000.0),
])
def test_figure_that_is_no_resistance_fails(hand_ohm, simulated_ohm):
    with pytest.raises(SwitchError, match="not a positive number"):
        agreement(hand_ohm, simulated_ohm)


# Simulation failures

def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    print("simulating with an empty PATH")
    with pytest.raises(SwitchError, match="not on PATH"):
        simulate_ron(netlists())


def test_garbled_ngspice_output_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", GARBLED_LOG))
    print(f"simulating with a stand-in ngspice that prints {GARBLED_LOG.name}")
    with pytest.raises(SwitchError, match=r"unparsed ngspice result: ron_full = 2\.26#733e\+03"):
        simulate_ron(netlists(), run_dir=tmp_path / "run")


def test_ngspice_exit_code_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", GOOD_LOG, code=1))
    print("simulating with a stand-in ngspice that prints a good log and exits with 1")
    with pytest.raises(SwitchError, match="exited with 1.*last line: Note: Simulation executed"):
        simulate_ron(netlists(), run_dir=tmp_path / "run")


def test_stored_log_reads():
    figures = read_results(GOOD_LOG.read_text(), LOG_CASES)
    print(f"stored log gives {figures}")
    assert figures["full"] == pytest.approx(2265.733)


@pytest.mark.parametrize("old, new, message", [
    ("ron_pmos = 2.266231e+03", "ron_pmos = nan", "not a positive resistance"),
    ("ron_pmos = 2.266231e+03", "ron_pmos = -2.266231e+03", "not a positive resistance"),
    ("ron_pmos = 2.266231e+03", "ron_pmos = 2.266231e+03 ohm", "unparsed"),
    ("ron_pmos = 2.266231e+03\n", "", "no parsable R_on for pmos"),
    ("ron_pmos = 2.266231e+03", "ron_pmos = 2.266231e+03\nron_pmos = 2.3e+03", "twice"),
    ("ron_pmos = 2.266231e+03", "ron_pmos = 2.266231e+03\nron_other = 1.0e+03", "unknown case"),
    ("No. of Data Rows : 3", "Error: no such vector i(vmpmos)", "reports an error"),
])
def test_garbled_log_fails(old, new, message):
    log = GOOD_LOG.read_text()
    assert old in log
    print(f"reading the stored log with {old.strip()!r} changed to {new.strip()!r}")
    with pytest.raises(SwitchError, match=message):
        read_results(log.replace(old, new), LOG_CASES)


def test_empty_log_fails():
    with pytest.raises(SwitchError, match=r"no parsable R_on.*\(empty log\)"):
        read_results("", LOG_CASES)


# Kit failures

def test_missing_kit_fails_by_hand(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    print("working out R_on with PDK_ROOT at an empty folder")
    with pytest.raises(SwitchError, match="sky130.lib.spice is missing"):
        hand_ron(ResetSwitch())


def test_missing_kit_fails_in_simulation(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    print("simulating with PDK_ROOT at an empty folder")
    with pytest.raises(SwitchError, match="no ngspice model library"):
        simulate_ron(netlists(), run_dir=tmp_path / "run")


def test_cut_down_kit_gives_the_same_figure(tmp_path):
    print("working out the PMOS half from a kit cut down to its card")
    arguments = ("sky130_fd_pr__pfet_01v8", 4.0, 0.15, 2, 0.0, 1.2, 1.8)
    whole = hand_calculation(*arguments).siemens
    cut = hand_calculation(*arguments, pdk_root=small_kit(tmp_path)).siemens
    print(f"  {whole * 1e6:.3f} uS from the kit, {cut * 1e6:.3f} uS from the cut-down copy")
    assert cut == pytest.approx(whole, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("vth0 = -0.804969765443255", "vth0 = -0.80496#9765443255", "can't evaluate"),
    (".param sw_activecd", "* .param sw_activecd", "sw_activecd is not defined"),
    ("lint = {-1.3994E-8-sw_polycd}", "lint = {-1.3994E-8-sw_polycd*sw_nofunction(1)}", "function sw_nofunction"),
    ("+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7", "+ level = 54 lmin = 1.6E-7 lmax = 1.8E-7", "no bin for L = 0.15 um"),
    (".option scale=1.0u\n.options parser scale=1.0u", "", "set no .option scale"),
])
def test_garbled_kit_fails(tmp_path, old, new, message):
    print(f"working out the PMOS half with {old.strip()!r} changed to {new.strip()!r}")
    kit = small_kit(tmp_path, old, new)
    with pytest.raises(SwitchError, match=message):
        hand_calculation("sky130_fd_pr__pfet_01v8", 4.0, 0.15, 2, 0.0, 1.2, 1.8, pdk_root=kit)


def test_length_under_every_bin_fails():
    print("working out a PMOS of L = 0.149 um, 0.001 um under the shortest bin")
    with pytest.raises(SwitchError, match="no bin for L = 0.149 um"):
        hand_calculation("sky130_fd_pr__pfet_01v8", 4.0, 0.149, 2, 0.0, 1.2, 1.8)


def test_unknown_model_fails():
    with pytest.raises(SwitchError, match="not a subcircuit"):
        hand_calculation("sky130_fd_pr__nokit", 4.0, 0.15, 2, 0.0, 1.2, 1.8)
