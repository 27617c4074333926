"""Sizing figures against second simulations"""

import numpy as np
import pytest

from nepcorr import cell, cellsim, gmid, sizing


@pytest.fixture(scope="module")
def typical(design, point, tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    print("running the tt operating point with the outputs held, and the output admittance")
    return {
        "op": point,
        "open": cellsim.operating_point(design, "tt", folder / "open", held=True, reset=False),
        "ac": cellsim.admittance(design, "tt", folder / "ac"),
        "folder": folder,
    }


def relative(value, reference):
    return (value - reference) / reference


def test_conductance_by_device_adds_up_to_the_admittance(design, typical):
    dac = cellsim.dac_currents(design, "tt", typical["op"], typical["folder"] / "dac")
    parts = sizing.conductance_parts(typical["open"], dac["g_yp"])
    g_o = typical["ac"]["g_o"]
    print(f"g_o by device {parts['sum'] * 1e6:.3f} uS, from the AC run {g_o * 1e6:.3f} uS")
    assert abs(relative(parts["sum"], g_o)) < 0.15

    # Half or twice the sum must miss
    assert abs(relative(parts["sum"] / 2, g_o)) > 0.15
    assert abs(relative(parts["sum"] * 2, g_o)) > 0.15


def test_supply_by_branch_adds_up_to_the_vdd_current(design, typical):
    point = typical["op"]
    parts = sizing.supply_parts(design, point)
    total = point["supply"] * 1e6
    print(f"branches and IBIAS {sum(parts.values()):.1f} uA, VDD current {total:.1f} uA")
    assert sum(parts.values()) == pytest.approx(total, rel=0.02)


def test_dac_codes_by_superposition_match_a_direct_run(design, typical, tmp_path):
    dac = cellsim.dac_currents(design, "tt", typical["op"], tmp_path / "dac")
    code = 0b1010110011

    # Run the DAC alone at one code with the outputs held as in dac_deck
    text = cellsim.dac_deck(design, "tt", typical["op"]).split(".control")[0]
    for bit in range(cell.BITS):
        text = text.replace(f"VTRIM{bit} TRIM{bit} 0 0\n",
                            f"VTRIM{bit} TRIM{bit} 0 {cellsim.VDD if (code >> bit) & 1 else 0}\n")
    text += ".control\nop\nlet p = i(VYP)\nlet n = i(VYN)\nprint p n\n.endc\n.end\n"
    values = cellsim.run(text, tmp_path / "direct", "direct DAC run")
    direct = cellsim.need(values, "p", "direct") - cellsim.need(values, "n", "direct")
    built = dac["difference"][code]
    print(f"code {code}: superposed {built * 1e6:.4f} uA, direct {direct * 1e6:.4f} uA")
    assert built == pytest.approx(direct, abs=0.02 * dac["bit_steps"][0])


def test_output_cm_sits_near_vcm(typical):
    nodes = typical["op"]["nodes"]
    common = (nodes["OUTP"] + nodes["OUTN"]) / 2
    print(f"output common mode {common:.3f} V against VCM {cellsim.VCM} V")
    assert abs(common - cellsim.VCM) < 0.05


def test_corner_header_sets_the_mismatch_switch_only_with_a_seed():
    plain = cellsim.header("tt")
    seeded = cellsim.header("tt", seed=3)
    assert ".param MC_MM_SWITCH=0" in plain and "seed" not in plain
    assert ".param MC_MM_SWITCH=1" in seeded and ".option seed=3" in seeded


def test_unknown_corner_is_refused():
    with pytest.raises(gmid.SimulationError, match="nokit"):
        cellsim.header("nokit")


def test_quad_transfer_is_odd_in_the_lo_input(design, typical, tmp_path):
    transfer = cellsim.transfer(design, "tt", typical["op"], tmp_path / "transfer")
    difference = transfer["quad_difference"]
    middle = len(transfer["v_lo"]) // 2
    row = int(np.argmin(abs(transfer["i_pair"] - 125e-6)))
    print(f"quad difference at +-50 mV: {difference[row, middle + 10] * 1e6:.2f} and "
          f"{difference[row, middle - 10] * 1e6:.2f} uA")
    assert difference[row, middle + 10] > 0
    assert difference[row, middle + 10] == pytest.approx(-difference[row, middle - 10], rel=0.02)
