"""MiM capacitor array"""

import math
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from conftest import gds_area, generator_calls
from nepcorr import magic
from nepcorr.checks.netlist import read_subcircuit
from nepcorr.primitives import ParameterError
from nepcorr.primitives.mim_array import MODEL, MimArray

NGSPICE_TIMEOUT_S = 600
AC_FREQUENCY_HZ = 1e6


def mim_calls(tcl: str) -> list[dict]:
    return generator_calls(tcl, "sky130_fd_pr__cap_mim_m3_1")


def units(cell) -> tuple[list[str], list[dict]]:
    """Ports and instances of a netlist, with each unit's row and column from its name."""
    circuit = read_subcircuit(cell.spice(), cell.cell)
    rows = []
    for line in circuit.devices:
        words = line.split()
        place = re.fullmatch(r"XC(\d+)_(\d+)", words[0])
        assert place, f"instance name {words[0]} does not give a row and column"
        rows.append({"row": int(place.group(1)), "column": int(place.group(2)),
                     "top": words[1], "bottom": words[2], "model": words[3],
                     **dict(word.split("=") for word in words[4:])})
    return circuit.ports, rows


def centroid(rows: list[dict]) -> tuple[float, float]:
    return (sum(row["row"] for row in rows) / len(rows),
            sum(row["column"] for row in rows) / len(rows))


# Tcl
def test_generator_is_called_once_for_each_unit():
    print("checking the default array's generator calls")
    calls = mim_calls(MimArray().magic_tcl())
    assert len(calls) == 4
    for call in calls:
        assert float(call["w"]) == 4.0 and float(call["l"]) == 4.0
        assert (call["nx"], call["ny"]) == ("1", "1")


@pytest.mark.parametrize("size", [(2.5, 3.7, 3, 4), (2.0, 2.0, 4, 4), (30.0, 2.0, 1, 3)])
def test_generator_calls_carry_the_given_sizes(size):
    w, l, columns, rows = size
    print(f"checking the generator calls of {rows} x {columns} units of {w} x {l} um")
    cell = MimArray(w=w, l=l, columns=columns, rows=rows, anti_parallel=rows * columns % 4 == 0)
    calls = mim_calls(cell.magic_tcl())
    assert len(calls) == rows * columns
    assert {(float(call["w"]), float(call["l"])) for call in calls} == {(w, l)}


def test_ports_are_labelled_on_metal4():
    tcl = MimArray().magic_tcl()
    labels = re.findall(r"label (\S+) c (\S+)\n\s*port make (\d+)", tcl)
    assert sorted(labels) == [("A", "m4", "1"), ("B", "m4", "2")]


def test_generator_boundary_is_dropped_after_the_last_unit():
    tcl = MimArray().magic_tcl()
    assert tcl.rindex("_draw [dict merge") < tcl.index("property FIXED_BBOX {}")


def test_routing_uses_metal4_only():
    layers = set(re.findall(r"^\s*paint (\S+)$", MimArray(rows=4, columns=4).magic_tcl(), re.MULTILINE))
    assert layers == {"m4"}


# SPICE
def test_default_netlist_ports_sizes_and_plates():
    print("reading the default array's netlist")
    ports, rows = units(MimArray())
    assert ports == ["A", "B"]
    assert len(rows) == 4
    for row in rows:
        assert row["model"] == MODEL
        assert (row["w"], row["l"]) == ("4", "4")
        assert set(row) == {"row", "column", "top", "bottom", "model", "w", "l"}
    plates = {(row["row"], row["column"]): (row["top"], row["bottom"]) for row in rows}
    assert plates == {(0, 0): ("A", "B"), (1, 1): ("A", "B"), (0, 1): ("B", "A"), (1, 0): ("B", "A")}


def test_netlist_has_no_multiplier():
    text = MimArray(rows=4, columns=4).spice()
    assert not re.search(r"\b(m|mult|mf)=", text, re.IGNORECASE)


@pytest.mark.parametrize("shape", [(2, 2), (1, 4), (4, 1), (2, 4), (4, 4), (3, 4), (4, 3), (8, 2), (1, 8)])
def test_anti_parallel_halves_share_count_and_centroid(shape):
    rows, columns = shape
    print(f"splitting a {rows} x {columns} array into anti-parallel halves")
    _, units_list = units(MimArray(rows=rows, columns=columns))
    a_top = [row for row in units_list if (row["top"], row["bottom"]) == ("A", "B")]
    b_top = [row for row in units_list if (row["top"], row["bottom"]) == ("B", "A")]
    assert len(a_top) + len(b_top) == rows * columns
    assert len(a_top) == len(b_top)
    assert centroid(a_top) == pytest.approx(centroid(b_top))
    assert centroid(a_top) == pytest.approx(((rows - 1) / 2, (columns - 1) / 2))


@pytest.mark.parametrize("shape", [(1, 1), (2, 2), (2, 3), (3, 3)])
def test_parallel_array_has_every_top_plate_on_a(shape):
    rows, columns = shape
    _, units_list = units(MimArray(rows=rows, columns=columns, anti_parallel=False))
    assert len(units_list) == rows * columns
    assert {(row["top"], row["bottom"]) for row in units_list} == {("A", "B")}
    assert Counter((row["row"], row["column"]) for row in units_list) == Counter(
        (row, column) for row in range(rows) for column in range(columns))


# Parameters
@pytest.mark.parametrize("name", ["w", "l"])
def test_size_just_under_minimum_fails(name):
    print(f"trying {name} = 1.99 um")
    with pytest.raises(ParameterError, match=f"{name} = 1.99 um is under the minimum of 2.0 um"):
        MimArray(**{name: 1.99})
    assert getattr(MimArray(**{name: 2.0}), name) == 2.0


@pytest.mark.parametrize("name", ["w", "l"])
def test_size_just_over_maximum_fails(name):
    print(f"trying {name} = 30.01 um")
    with pytest.raises(ParameterError, match=f"{name} = 30.01 um is over the kit's maximum of 30.0 um"):
        MimArray(**{name: 30.01})
    assert getattr(MimArray(**{name: 30.0}), name) == 30.0


def test_size_off_grid_fails():
    with pytest.raises(ParameterError, match="not on the 0.01 um grid"):
        MimArray(w=4.005)
    with pytest.raises(ParameterError, match="not on the 0.01 um grid"):
        MimArray(l=29.995)


def test_non_numeric_size_fails():
    with pytest.raises(ParameterError, match="must be a number"):
        MimArray(w="4u")


@pytest.mark.parametrize("shape", [(1, 2), (2, 1), (2, 3), (3, 3), (1, 6), (3, 2)])
def test_split_without_a_shared_centroid_fails(shape):
    rows, columns = shape
    print(f"trying an anti-parallel {rows} x {columns} array")
    with pytest.raises(ParameterError, match=f"a {rows} x {columns} array .* can't be split"):
        MimArray(rows=rows, columns=columns)
    assert len(units(MimArray(rows=rows, columns=columns, anti_parallel=False))[1]) == rows * columns


@pytest.mark.parametrize("name", ["rows", "columns"])
def test_count_under_one_or_not_whole_fails(name):
    with pytest.raises(ParameterError, match=f"{name} = 0 is under the minimum of 1"):
        MimArray(**{name: 0}, anti_parallel=False)
    with pytest.raises(ParameterError, match="whole number"):
        MimArray(**{name: 2.0})


def test_unknown_kit_fails():
    with pytest.raises(ParameterError, match="kit 'nokit' is not supported"):
        MimArray(kit="nokit")


# Footprint
def test_default_footprint_by_hand():
    print("working the default array's footprint out by hand")
    plate_width = 4 + 2 * 0.2 + 1.2 + 0.16 + 0.1     # capm, surround, contact spacing, half contact, its surround
    plate_height = 4 + 2 * 0.2
    gap = 1.34 - 0.2                                 # met3 to an unrelated capm, less the surround
    strap = 0.4 + 0.3 - (0.2 + 0.195)                # wide spacing and strap width, less the top plate's inset
    outer = -0.06 + 0.3 + 0.3                        # contact met4 inset, spacing, bus width
    width = 2 * plate_width + gap + strap
    height = 2 * plate_height + gap + 2 * outer
    assert width == pytest.approx(13.165)
    assert height == pytest.approx(11.02)
    assert MimArray().footprint_um2 == pytest.approx(width * height, rel=1e-6)


def test_footprint_grows_with_columns_by_the_pitch():
    small, large = MimArray(columns=2), MimArray(columns=4)
    assert large.bbox().width - small.bbox().width == pytest.approx(2 * (4 + 1.86 + 1.14))


VARIANTS = [
    MimArray(),
    MimArray(w=2.0, l=2.0, columns=4, rows=4, cell="mim_4x4"),
    MimArray(w=2.5, l=3.0, columns=4, rows=3, cell="mim_3x4"),
    MimArray(w=3.01, l=5.37, columns=1, rows=4, cell="mim_tall"),
    MimArray(columns=2, rows=2, anti_parallel=False, cell="mim_parallel"),
]


@pytest.mark.parametrize("cell", VARIANTS, ids=lambda cell: cell.cell)
def test_footprint_matches_the_gds_that_magic_writes(cell, tmp_path, needs_magic):
    paths, area = gds_area(cell, tmp_path)
    print(f"  footprint {cell.footprint_um2:.4f} um2, GDS {area:.4f} um2")
    assert cell.footprint_um2 == pytest.approx(area, rel=1e-3)

    mag = paths["mag"].read_text()
    assert "FIXED_BBOX" not in mag
    assert re.search(r"^rlabel metal4 .* A$", mag, re.MULTILINE)
    assert re.search(r"^rlabel metal4 .* B$", mag, re.MULTILINE)


def test_magic_extracts_the_netlist_that_spice_writes(tmp_path, needs_magic):
    cell = MimArray(w=3.01, l=5.37, columns=1, rows=4, cell="mim_tall")
    print(f"drawing {cell.cell} and extracting it with Magic")
    cell.build(tmp_path)
    extracted = read_subcircuit(magic.extract(cell.cell, tmp_path).read_text(), cell.cell)
    written = read_subcircuit(cell.spice(), cell.cell)
    assert sorted(extracted.ports) == sorted(written.ports)
    assert Counter(line.split(maxsplit=1)[1] for line in extracted.devices) == Counter(
        line.split(maxsplit=1)[1] for line in written.devices)


# Capacitance
def kit_figure(path: Path, pattern: str) -> float:
    if not path.is_file():
        pytest.fail(f"no kit file at {path}")
    match = re.search(pattern, path.read_text())
    if not match:
        pytest.fail(f"{path} has no line matching {pattern!r}")
    return float(match.group(1))


def read_capacitance(output: str) -> float:
    """The capacitance that the testbench prints, in F."""
    match = re.search(r"^capacitance = (\S+?)(?:,\S+)?$", output, re.MULTILINE)
    if not match:
        raise ValueError("ngspice printed no capacitance line")
    value = float(match.group(1))
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"ngspice printed a capacitance of {value}")
    return value


def test_capacitance_reader_refuses_missing_and_garbled_output():
    assert read_capacitance("x\ncapacitance = 1.377800e-13,0.000000e+00\n") == pytest.approx(1.3778e-13)
    with pytest.raises(ValueError, match="no capacitance"):
        read_capacitance("Note: Simulation executed from .control section\n")
    with pytest.raises(ValueError):
        read_capacitance("capacitance = 1.37q-13,0.0\n")
    with pytest.raises(ValueError, match="capacitance of"):
        read_capacitance("capacitance = -1.0e-13,0.0\n")


def test_generator_figures_agree_with_the_model_files():
    root = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
    print(f"reading the MiM figures of the kit in {root}")
    defaults = root / "libs.tech" / "magic" / "sky130A.tcl"
    carea = kit_figure(defaults, r"cap_mim_m3_1_defaults \{\} \{\s*return \{[^}]*carea (\S+)")
    cperi = kit_figure(defaults, r"cap_mim_m3_1_defaults \{\} \{\s*return \{[^}]*cperi (\S+)")
    models = root / "libs.tech" / "ngspice" / "r+c" / "res_typical__cap_typical__lin.spice"
    camimc = kit_figure(models, r"camimc\s*=\s*(\S+)")
    cpmimc = kit_figure(models, r"cpmimc\s*=\s*(\S+)")
    print(f"  generator {carea} fF/um2 and {cperi} fF/um, model {camimc:g} F/um2 and {cpmimc:g} F/um")
    assert (carea, cperi) == (2.0, 0.19)
    assert camimc == pytest.approx(carea * 1e-15)
    assert cpmimc == pytest.approx(cperi * 1e-15)


def test_capacitance_by_hand_matches_ngspice_at_tt(tmp_path):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH, and this test needs it")
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no combined library at {library}")

    # Work the unit out from the generator's figures
    cell = MimArray()
    unit_ff = 2.0 * cell.w * cell.l + 0.19 * 2 * (cell.w + cell.l)
    total_ff = unit_ff * cell.rows * cell.columns
    print(f"by hand: {unit_ff:.2f} fF a unit, {total_ff:.2f} fF between A and B")

    # Drive A against B with 1 V AC and read the capacitance from the current
    deck = tmp_path / "mim_array_ac.spice"
    deck.write_text("\n".join([
        "* mim_array capacitance between A and B at tt",
        f".lib {library} tt",
        cell.spice(),
        "Xarray A 0 mim_array",
        "Vdrive A 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}",
        "let capacitance = -imag(i(Vdrive)) / (2 * pi * frequency)",
        "print capacitance",
        ".endc",
        ".end",
        "",
    ]))
    print("running ngspice on the default array's netlist")
    result = subprocess.run([program, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=NGSPICE_TIMEOUT_S)
    (tmp_path / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr[-2000:]
    simulated_ff = read_capacitance(result.stdout) * 1e15
    print(f"ngspice: {simulated_ff:.2f} fF between A and B, {simulated_ff / 4:.2f} fF a unit, "
          f"{100 * (simulated_ff / total_ff - 1):+.1f}% from the hand value")
    assert simulated_ff == pytest.approx(total_ff, rel=0.10)
