"""Footprints against a hand calculation from the generator's pitch"""

import subprocess
import sys

import pytest

from conftest import gds_area
from nepcorr.primitives import CascodeMirror, DiffPair, NWellRing, PTapRing, ResetSwitch, SwitchQuad, default_cells
from nepcorr.primitives.row import finger_pitch


def test_pitch_matches_the_kit_generator():
    # The generator stretches L = 0.15 fingers to an effective 0.185 um and adds 2 x 0.145 um
    assert finger_pitch(0.15) == pytest.approx(0.48)
    assert finger_pitch(0.5) == pytest.approx(0.79)


def test_diff_pair_footprint_by_hand():
    print("working the default pair's footprint out by hand")
    pitch = 0.48                     # 0.185 + 2 x 0.145, on a 0.01 um grid
    diffusion = 10 * pitch + 0.29    # 11 strips, a 0.17 um contact and 0.06 um of diffusion each side
    head = 1.0 + 0.275 + 0.165       # half of W, gate to poly contact, half the poly head
    ring = 2 * (0.34 + 0.115 + 0.21) # clearance, to the ring's centre line, to the implant edge
    width = diffusion + ring
    height = 2 * head + ring
    assert width == pytest.approx(6.42)
    assert DiffPair().footprint_um2 == pytest.approx(width * height, rel=1e-3)


def test_footprint_grows_with_fingers_by_the_pitch():
    small, large = DiffPair(fingers=4), DiffPair(fingers=6)
    assert large.bbox().width - small.bbox().width == pytest.approx(4 * 0.48)
    assert large.footprint_um2 > small.footprint_um2


def test_ring_footprint_by_hand():
    assert PTapRing().footprint_um2 == pytest.approx((10 + 2 * (0.115 + 0.21)) ** 2)
    # The n-well reaches 0.18 um past the tap, where the p+ implant reaches 0.125 um
    assert NWellRing().footprint_um2 == pytest.approx((10 + 2 * (0.115 + 0.085 + 0.18)) ** 2)


def test_list_prints_every_default_cell():
    out = subprocess.run([sys.executable, "-m", "nepcorr", "list"], capture_output=True, text=True,
                         check=True).stdout
    for cell in default_cells():
        line = next(row for row in out.splitlines() if row.startswith(cell.cell + " "))
        assert f"{cell.footprint_um2:.2f} um2" in line
        assert "w=" in line or "width=" in line or "wn=" in line


def test_build_of_an_unknown_cell_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "nepcorr", "build", "--build", str(tmp_path), "nokit"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no primitive named nokit" in result.stderr


VARIANTS = [
    DiffPair(device="pmos", cell="pair_pmos"),
    DiffPair(device="pmos", joined_gates=True, w=4.0, l=0.5, cell="pair_pmos_load"),
    DiffPair(ring=False, cell="pair_bare"),
    DiffPair(device="pmos", ring=False, cell="pair_pmos_bare"),
    SwitchQuad(ring=False, fingers=2, cell="quad_bare"),
    PTapRing(width=0.54, height=0.54, cell="ring_least"),
    NWellRing(width=0.54, height=0.54, cell="nwell_least"),
    CascodeMirror(device="nmos", cascode=False, ref_fingers=2, out_fingers=4, cell="mirror_tail"),
    CascodeMirror(ring=False, ref_fingers=2, out_fingers=4, cell="mirror_bare"),
    ResetSwitch(kind="nmos", cell="switch_nmos"),
    ResetSwitch(kind="pmos", wp=8.0, fingers=4, cell="switch_pmos"),
]


@pytest.mark.parametrize("cell", VARIANTS, ids=lambda cell: cell.cell)
def test_footprint_matches_the_gds_that_magic_writes(cell, tmp_path, needs_magic):
    _, area = gds_area(cell, tmp_path)
    assert cell.footprint_um2 == pytest.approx(area, rel=1e-3)
