"""Bench decks and their sized include"""

import json
import math
import re

import pytest

from nepcorr import benches, cell, cellsim, gmid, trim
from tests.conftest import CASES, ROOT

SIZING = ROOT / "build" / "sizing.json"
INCLUDE = ROOT / "build" / "bench" / "sizing.spice"
OP = ROOT / "benches" / "op.sp"


def sizing():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make sizing")
    return json.loads(SIZING.read_text())


def op_deck(corner: str) -> str:
    return trim.cell_deck(corner, None, deck=OP.read_text())


@pytest.mark.parametrize("corner", list(gmid.CORNERS))
def test_include_gives_every_corner_the_nominal_figures(corner, tmp_path):
    if not INCLUDE.is_file():
        pytest.fail(f"{INCLUDE} is missing; run make benches")
    print(f"reading the nominal step ratio and unit current at {corner}")
    deck = (f"include probe\n{gmid.corner_header(corner)}.include {INCLUDE}\n"
            ".control\nop\nlet ratio = v(fine_per_coarse)\nlet unit = v(nominal_unit)\n"
            "echo \"ratio = $&ratio\"\necho \"unit = $&unit\"\n.endc\n.end\n")
    figures = trim.run(deck, tmp_path, names=("ratio", "unit"))
    expected = sizing()["corners"][benches.NOMINAL]
    ratio = expected["dac_coarse_step_na"] / expected["dac_fine_step_na"]
    print(f"  {figures} against {ratio:.4g} and {expected['dac_unit_na']:.4g} nA")
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-4)
    assert figures["unit"] == pytest.approx(expected["dac_unit_na"], rel=1e-4)


@pytest.mark.parametrize("path", [INCLUDE, ROOT / "benches" / "lo_only.sp", ROOT / "benches" / "pulse.sp",
                                  ROOT / "benches" / "trim_search.inc"],
                         ids=["include", "lo_only", "pulse", "search"])
def test_trimming_benches_name_no_corner(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make benches")
    print(f"looking for a figure of the corner in {path.name}")
    text = path.read_text().lower()
    for word in ["sw_tox", "temper", *gmid.CORNERS]:
        assert not re.search(rf"\b{word}\b", text), f"{path.name} names {word}"


@pytest.mark.parametrize("change, reason", [
    (lambda data: data["corners"].pop("ff_hot"), "a corner missing"),
    (lambda data: data["corners"]["tt"].update(dac_fine_step_na=0), "a zero fine step"),
    (lambda data: data["corners"]["tt"].pop("dac_coarse_step_na"), "no coarse step"),
    (lambda data: data["corners"]["ss_cold"].update(dac_unit_na="20"), "a unit current as text"),
    (lambda data: data["pulse"].pop("tau_m_ns"), "no pulse width"),
])
def test_sizing_that_the_include_cannot_come_from(change, reason, tmp_path):
    print(f"writing the include from a sizing with {reason}")
    data = sizing()
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(benches.BenchError):
        benches.read_sizing(path)


def test_unreadable_sizing(tmp_path):
    print("writing the include from a missing and a garbled sizing")
    with pytest.raises(benches.BenchError):
        benches.read_sizing(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"corners\": ")
    with pytest.raises(benches.BenchError):
        benches.read_sizing(tmp_path / "bad.json")


def test_op_bench_probes_every_saturated_device_and_bias_node():
    print("listing the devices and bias nodes that the op bench reads")
    text = OP.read_text()
    devices = {name.upper() for name in re.findall(r"@m\.xdut\.x(\w+)\.m\w+\[vds\]", text)}
    nodes = {name.upper() for name in re.findall(r"v\((?:xdut\.)?(\w+)\)\n", text)}
    assert devices == {name.upper() for name in cellsim.SATURATED}
    assert set(cell.BIAS_NODES) <= nodes


def tau_plant(resistances: dict[int, float]) -> str:
    """Two outputs joined by R and C, with R set by the trim code, and the op bench's own decay fit."""
    table = " + ".join(f"{value:g}*(code == {code})" for code, value in resistances.items())
    control = OP.read_text()
    block = control[control.index("* Fit the decay"):control.index(".endc")]
    return (f"tau plant\n.param code=512\nRDIFF OUTP OUTN {{{table}}}\nCDIFF OUTP OUTN 1p\n"
            "RP OUTP 0 1e12\nRN OUTN 0 1e12\nIKICK OUTN OUTP pulse(0 20u 2n 10p 10p 100p 1)\n"
            f".control\n{block}.endc\n.end\n")


@pytest.mark.parametrize("resistances, least_ns", [
    ({0: 19.6e3, 512: 40e3, 1023: 30e3}, 19.6),
    ({0: 30e3, 512: 40e3, 1023: 19.6e3}, 19.6),
    ({0: 40e3, 512: 20.4e3, 1023: 30e3}, 20.4),
])
def test_tau_fit_reads_the_least_time_constant(resistances, least_ns, tmp_path):
    print(f"fitting the decay of a plant with tau {sorted(value * 1e-3 for value in resistances.values())} ns")
    figures = trim.run(tau_plant(resistances), tmp_path, names=("tau_o_ns",))
    print(f"  tau_o_ns = {figures['tau_o_ns']:.3f}")
    assert figures["tau_o_ns"] == pytest.approx(least_ns, rel=0.01)
    assert (figures["tau_o_ns"] < 20) == (least_ns < 20)


def test_op_bench_against_the_sizing_at_tt(tmp_path):
    print("running the op bench at tt against the sizing's own operating point")
    names = ("tail_v", "quad_source_v", "headroom_mv", "bias_margin_mv", "tau_o_ns")
    figures = trim.run(op_deck("tt"), tmp_path, names=names)
    tt = sizing()["corners"]["tt"]
    expected = {"tail_v": tt["tail_v"], "quad_source_v": tt["quad_source_v"],
                "headroom_mv": tt["headroom_mv"]["any"][0], "bias_margin_mv": tt["bias_margin_v"] * 1e3}
    for name, value in expected.items():
        print(f"  {name}: bench {figures[name]:.4g}, sizing {value:.4g}")
        assert figures[name] == pytest.approx(value, rel=0.01)

    # Compare the fitted decay with 2 C_eff / g_o of the sizing's AC run
    print(f"  tau_o_ns: bench {figures['tau_o_ns']:.4g}, sizing {tt['tau_o_ns']:.4g}")
    assert figures["tau_o_ns"] == pytest.approx(tt["tau_o_ns"], rel=0.1)
    assert math.isfinite(figures["tau_o_ns"])
