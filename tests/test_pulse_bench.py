"""Pulse bench on the correlator schematic"""

import pytest

from nepcorr import gmid, trim
from nepcorr.analysis import integral
from tests.conftest import ROOT

PULSE = ROOT / "benches" / "pulse.sp"
CHECK_START = "* Run the integral check's own pulses"
CHECK_END = "* Measure the gain"
CHECK_HEIGHT = "alterparam height = 0.03"


@pytest.mark.parametrize("path", [PULSE, trim.LO_ONLY], ids=["pulse", "lo_only"])
def test_search_is_the_shared_search(path):
    """Each trimming deck includes the one search in its .control section and holds no loop of its own."""
    print(f"looking for the shared trim search in {path.name}")
    control = trim.control_block(path.read_text())
    assert control.count(trim.SEARCH_INCLUDE) == 1
    assert "fine_per_coarse" not in control
    assert "fine_per_coarse" in trim.SEARCH.read_text()


def check_deck(height: float) -> str:
    """The pulse deck with only the integral check's runs, at code 512 and a given pulse height."""
    text = PULSE.read_text()
    block = text[text.index(CHECK_START):text.index(CHECK_END)]
    assert CHECK_HEIGHT in block, "the integral check's pulse height has moved"
    control = (".control\nalterparam rf_on = 1\n" + block.replace(CHECK_HEIGHT, f"alterparam height = {height:g}")
               + ".endc\n")
    return text.replace(trim.control_block(text), control)


@pytest.mark.parametrize("corner", list(gmid.CORNERS))
def test_integral_pulses_stay_linear(corner, tmp_path):
    """The check's pulses must compress the multiplier by under 10% and give at least 20 mV."""
    ratios = {}
    for height in (0.03, 0.01):
        folder = tmp_path / f"height_{height * 1e3:.0f}mV"
        print(f"running the integral check's pulses at {height * 1e3:.0f} mV on the schematic at {corner}")
        try:
            gmid.run_ngspice(trim.cell_deck(corner, None, deck=check_deck(height)), folder, trim.TIMEOUT_S)
        except gmid.SimulationError as error:
            pytest.fail(str(error))
        plus, minus = (integral.read_waveform(folder / name) for name in integral.FILES)
        figures = integral.check(plus, minus, 1.0)
        ratios[height] = figures["integral_out_mv"] / figures["integral_v2s"]
        print(f"  output {figures['integral_out_mv']:.2f} mV for {figures['integral_v2s']:.4g} V2s")
        if height == 0.03:
            assert figures["integral_out_mv"] >= 20
    compression = 1 - ratios[0.03] / ratios[0.01]
    print(f"  compression at 30 mV against 10 mV: {compression * 100:.2f}%")
    assert abs(compression) < 0.10
