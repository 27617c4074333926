"""Stand-in match for a cell without devices"""

import pytest

from nepcorr.checks import netlist
from nepcorr.checks.netlist import NetlistError, compare_without_devices, read_subcircuit
from nepcorr.primitives import PTapRing

RING = ".subckt ptap_ring VSS\n.ends\n"


def test_equal_views_match():
    schematic = read_subcircuit(PTapRing().spice(), "ptap_ring")
    layout = read_subcircuit("* extracted\n" + RING, "ptap_ring")
    assert compare_without_devices(schematic, layout) == []


def test_extra_device_in_layout_fails():
    layout = read_subcircuit(".subckt ptap_ring VSS\nX0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
                             "ptap_ring")
    schematic = read_subcircuit(RING, "ptap_ring")
    assert any("layout holds a device" in p for p in compare_without_devices(schematic, layout))


def test_extra_device_in_schematic_fails():
    schematic = read_subcircuit(".subckt ptap_ring VSS\nC1 VSS 0 1f\n.ends\n", "ptap_ring")
    layout = read_subcircuit(RING, "ptap_ring")
    assert any("schematic holds a device" in p for p in compare_without_devices(schematic, layout))


@pytest.mark.parametrize("ports", ["VDD", "VSS VDD", ""])
def test_port_difference_fails(ports):
    schematic = read_subcircuit(RING, "ptap_ring")
    layout = read_subcircuit(f".subckt ptap_ring {ports}\n.ends\n", "ptap_ring")
    assert any("ports differ" in p for p in compare_without_devices(schematic, layout))
    assert any("ports differ" in p for p in compare_without_devices(layout, schematic))


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .subckt ptap_ring"):
        read_subcircuit(".subckt other VSS\n.ends\n", "ptap_ring")


@pytest.mark.parametrize("text", ["garbage here\n", "+ VSS\n", ".subckt\n",
                                  ".subckt ptap_ring VSS\n.ends\n.subckt ptap_ring VSS\n.ends\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        read_subcircuit(text, "ptap_ring")


def test_command_fails_without_a_layout(tmp_path, capsys):
    assert netlist.main(["ptap_ring", "--build", str(tmp_path)]) == 1
    assert "FAIL ptap_ring" in capsys.readouterr().out


def test_command_passes_on_the_built_ring(tmp_path, capsys, needs_magic):
    PTapRing().build(tmp_path)
    assert netlist.main(["ptap_ring", "--build", str(tmp_path)]) == 0
    assert "PASS ptap_ring" in capsys.readouterr().out


def test_command_fails_on_a_cell_with_devices(tmp_path, capsys, needs_magic):
    ring = PTapRing()
    ring.build(tmp_path)
    spice = tmp_path / "spice" / "ptap_ring.spice"
    spice.write_text(spice.read_text().replace(".ends", "XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8\n.ends"))
    assert netlist.main(["ptap_ring", "--build", str(tmp_path)]) == 1
