"""Stand-in match for a cell without devices"""

import pytest

from nepcorr.checks import netlist
from nepcorr.checks.netlist import NetlistError, compare_without_devices, read_subcircuit
from nepcorr.primitives import NWellRing, PTapRing

RING = ".subckt ptap_ring VSS\n.ends\n"

# Magic's names for the tap paint of each polarity in a .mag
TAP_PAINT = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}


def strip_paint(mag, layers):
    """Delete the sections of the given paint layers from a .mag, and return how many there were."""
    kept, skipping, found = [], False, 0
    for line in mag.read_text().splitlines():
        if line.startswith("<< "):
            skipping = line.strip("<> ") in layers
            found += skipping
        if not skipping:
            kept.append(line)
    mag.write_text("\n".join(kept) + "\n")
    return found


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


def test_command_fails_on_an_unknown_cell(tmp_path, capsys):
    assert netlist.main(["no_such_cell", "--build", str(tmp_path)]) == 1
    assert "FAIL no_such_cell: no primitive of that name" in capsys.readouterr().out


@pytest.mark.parametrize("ring", [PTapRing(), NWellRing()], ids=["ptap_ring", "nwell_ring"])
def test_command_passes_on_the_built_ring(ring, tmp_path, capsys, needs_magic):
    ring.build(tmp_path)
    assert netlist.main([ring.cell, "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out, end="")
    assert f"PASS {ring.cell}: ports {ring.ring.net} match, its {ring.polarity}-tap is on {ring.ring.net}" in out


@pytest.mark.parametrize("ring", [PTapRing(), NWellRing()], ids=["ptap_ring", "nwell_ring"])
def test_command_fails_on_a_ring_without_its_tap(ring, tmp_path, capsys, needs_magic):
    ring.build(tmp_path)
    mag = tmp_path / "mag" / f"{ring.cell}.mag"
    print(f"removing the tap paint from {mag}")
    assert strip_paint(mag, TAP_PAINT[ring.polarity]) == 2
    assert netlist.main([ring.cell, "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    print(out, end="")
    assert f"FAIL {ring.cell}: the layout holds no {ring.polarity}-tap" in out
    assert f"PASS {ring.cell}" not in out


def test_command_fails_on_a_tap_off_its_port(tmp_path, capsys, needs_magic):
    PTapRing().build(tmp_path)
    mag = tmp_path / "mag" / "ptap_ring.mag"
    print("removing the mcon between the ring's li and its met1, which leaves the tap off VSS")
    assert strip_paint(mag, ("viali",)) == 1
    assert netlist.main(["ptap_ring", "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    print(out, end="")
    assert "FAIL ptap_ring: its p-tap is on " in out and ", not on VSS" in out


def test_command_fails_on_a_cell_with_devices(tmp_path, capsys, needs_magic):
    ring = PTapRing()
    ring.build(tmp_path)
    spice = tmp_path / "spice" / "ptap_ring.spice"
    spice.write_text(spice.read_text().replace(".ends", "XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8\n.ends"))
    assert netlist.main(["ptap_ring", "--build", str(tmp_path)]) == 1


def test_command_fails_on_a_stray_tap(tmp_path, capsys, needs_magic):
    PTapRing().build(tmp_path)
    mag = tmp_path / "mag" / "ptap_ring.mag"
    print("adding a p-tap contact outside the ring, on no net")
    text = mag.read_text()
    assert text.count("<< psubdiffcont >>\n") == 1
    mag.write_text(text.replace("<< psubdiffcont >>\n", "<< psubdiffcont >>\nrect 3000 3000 3034 3034\n"))
    assert netlist.main(["ptap_ring", "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    print(out, end="")
    assert "FAIL ptap_ring: its p-tap is on a_3000_3000#, not on VSS" in out
