"""Shared fixtures for the nepcorr tests"""

import re
import shutil
from pathlib import Path

import pytest

from nepcorr.checks.netlist import read_subcircuit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def design():
    """The sized cell, from the tt tables and the sizing's converged options."""
    from nepcorr import sizing

    print("choosing the sizes from the tt tables")
    return sizing.choose()


@pytest.fixture(scope="session")
def point(design, tmp_path_factory):
    """The sized cell's operating point at tt, with RST asserted."""
    from nepcorr import cellsim

    folder = tmp_path_factory.mktemp("op")
    print(f"operating point at tt in {folder}")
    return cellsim.operating_point(design, "tt", folder)


@pytest.fixture
def needs_magic():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, and these tests need it")


def devices(cell):
    """Read a primitive's own netlist into rows of terminals and parameters."""
    circuit = read_subcircuit(cell.spice(), cell.cell)
    rows = []
    for line in circuit.devices:
        words = line.split()
        params = dict(word.split("=") for word in words[6:])
        rows.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3],
                     "b": words[4], "model": words[5], **params})
    return circuit, rows


def generator_calls(tcl: str, model: str) -> list[dict]:
    """Parameters of every call of the kit's generator for `model` in a script."""
    pattern = re.compile(
        rf"sky130::{model}_draw \[dict merge \[sky130::{model}_defaults\] \[dict create ([^\]]*)\]\]")
    calls = []
    for match in pattern.finditer(tcl):
        words = match.group(1).split()
        calls.append(dict(zip(words[::2], words[1::2])))
    return calls


def gds_area(cell, folder):
    """Draw a cell with Magic and return its paths and the area of its GDS bounding box."""
    import klayout.db as db

    print(f"drawing {cell.cell} and reading its GDS bounding box")
    paths = cell.build(folder)
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    box = layout.top_cell().dbbox()
    return paths, box.width() * box.height()
