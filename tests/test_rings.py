"""Guard-ring check on small drawn layouts and on the cells that Magic writes"""

import ast
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nepcorr.__main__ import ring_expectation
from nepcorr.checks import rings
from nepcorr.primitives import DEFAULTS, DiffPair, ResetSwitch

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "nepcorr" / "checks" / "rings.py"
BUILT = list(DEFAULTS)


def load_generator():
    spec = importlib.util.spec_from_file_location("ring_layouts", ROOT / "tests" / "cases" / "ring_layouts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layouts = load_generator()

# Case and a line that its run must print
PASSING = {
    "ptap_vss": "PASS ptap_vss: p-tap ring 1, outer 4.40 x 3.40 um, closed, 38 contacts, net VSS",
    "ntap_vdd": "PASS ntap_vdd: n-tap ring 1, outer 4.40 x 3.40 um, closed, 38 contacts, net VDD",
    "ptap_abutting": "PASS ptap_abutting: p-tap ring 1, outer 4.40 x 3.40 um, closed",
    "ptap_label_on_met2": "PASS ptap_label_on_met2: p-tap ring 1",
    "nmos_in_ptap": "PASS nmos_in_ptap: NMOS diffusion 1, 2.00 x 1.00 um at (1.00, 1.00), inside p-tap ring 1",
    "pmos_in_ntap": "PASS pmos_in_ntap: PMOS diffusion 1, 2.00 x 1.00 um at (1.00, 1.00), inside n-tap ring 1",
    "no_devices": "holds no tap ring and no active device",
}

# Case and the phrase that its failure line must hold
FAILING = {
    "ptap_open": "ring is open",
    "ptap_no_contacts": "no licon on its tap",
    "ptap_labelled_vdd": "its net is labelled VDD, but a p-tap ring must be on VSS",
    "ntap_labelled_vss": "its net is labelled VSS, but an n-tap ring must be on VDD",
    "ptap_no_label": "its net carries no label",
    "ptap_two_supplies": "two supply labels, VDD and VSS",
    "ptap_no_tap": "ptap_no_tap: holds 0 p-tap rings, but 1 is expected",
    "ntap_outside_nwell": "neither p+ outside n-well nor n+ inside n-well",
    "nmos_outside_ring": "NMOS diffusion 1, 2.00 x 1.00 um at (6.00, 1.00): not inside a closed p-tap ring",
    "pmos_in_ptap": "not inside a closed n-tap ring (it sits in p-tap ring 1, the wrong polarity)",
    "empty": "the layout is empty: cell empty holds no shapes",
    "no_cell": "the layout is empty: it holds no cell",
    "garbled": "not a GDS file",
    "truncated": "can't read it as GDS",
}


def check(targets, capsys):
    """Run the check on GDS=RINGS arguments in this process; return its exit code and only its own lines."""
    before = capsys.readouterr().out
    code = rings.main([str(target) for target in targets])
    out = capsys.readouterr().out
    print(before + out, end="")
    return code, out.splitlines()


def write(case, folder):
    return layouts.target(case, layouts.write_case(case, folder))


def test_every_drawn_case_has_an_expectation():
    assert sorted(layouts.CASES) == sorted([*PASSING, *FAILING])
    assert sorted(layouts.RINGS) == sorted(layouts.CASES)


@pytest.mark.parametrize("case", sorted(PASSING))
def test_good_layout_passes(case, tmp_path, capsys):
    print(f"drawing {case} and checking it")
    path = layouts.write_case(case, tmp_path)
    code, lines = check([layouts.target(case, path)], capsys)
    assert code == 0
    assert all(line.startswith("PASS ") for line in lines)
    assert any(line.startswith(PASSING[case]) or PASSING[case] in line for line in lines)
    assert lines[-1].startswith(f"PASS {path}")


@pytest.mark.parametrize("case", sorted(FAILING))
def test_faulty_layout_fails(case, tmp_path, capsys):
    print(f"drawing {case} and checking that it fails")
    path = layouts.write_case(case, tmp_path)
    code, lines = check([layouts.target(case, path)], capsys)
    assert code == 1
    assert any(line.startswith("FAIL") and FAILING[case] in line for line in lines)
    assert lines[-1].startswith(f"FAIL {path}")


@pytest.mark.parametrize("case, joint", [("ptap_vss", "overlap"), ("ptap_abutting", "abut")])
def test_ring_bands_are_merged_before_the_loop_test(case, joint, tmp_path, capsys):
    path = layouts.write_case(case, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    tap = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 44)))
    tap.merged_semantics = False
    drawn = sum(polygon.area() for polygon in tap.each())
    merged = tap.merged()
    print(f"{case}: {tap.count()} tap rectangles that {joint}, {merged.count()} shape after merging")
    assert tap.count() == 4
    assert (drawn > merged.area()) == (joint == "overlap")
    assert merged.count() == 1
    code, lines = check([f"{path}=p"], capsys)
    assert code == 0 and ", closed, " in lines[0]


def test_missing_file_fails(tmp_path, capsys):
    code, lines = check([f"{tmp_path / 'nothing.gds'}=p"], capsys)
    assert code == 1
    assert lines == [f"FAIL {tmp_path / 'nothing.gds'}: no such file"]


def test_folder_instead_of_a_file_fails(tmp_path, capsys):
    code, lines = check([f"{tmp_path}=p"], capsys)
    assert code == 1
    assert lines[0].startswith("FAIL") and "not a file" in lines[0]


def test_no_argument_fails(capsys):
    code, lines = check([], capsys)
    assert code == 1
    assert lines == ["FAIL no GDS file given, so nothing was checked"]


@pytest.mark.parametrize("order", [("ptap_vss", "ptap_open"), ("ptap_open", "ptap_vss"),
                                   ("ptap_vss", "garbled"), ("garbled", "ptap_vss")])
def test_one_bad_file_among_good_fails(order, tmp_path, capsys):
    print(f"checking {' then '.join(order)}")
    targets = [write(case, tmp_path) for case in order]
    code, lines = check(targets, capsys)
    assert code == 1
    summaries = [line for line in lines if line.split()[1].startswith(str(tmp_path))]
    assert len(summaries) == 2
    assert sum(line.startswith("PASS") for line in summaries) == 1


@pytest.mark.parametrize("case, expected, missing", [
    ("ptap_vss", "p,n", "n"), ("ptap_vss", "n,p", "n"), ("ntap_vdd", "p,n", "p"), ("ntap_vdd", "n,p", "p")])
def test_one_ring_of_two_fails(case, expected, missing, tmp_path, capsys):
    print(f"checking {case}, which holds one ring, against {expected}")
    path = layouts.write_case(case, tmp_path)
    code, lines = check([f"{path}={expected}"], capsys)
    assert code == 1
    assert f"FAIL {case}: holds 0 {missing}-tap rings, but 1 is expected" in lines
    assert sum(line.startswith("FAIL") for line in lines) == 2
    assert lines[-1].startswith(f"FAIL {path}")


@pytest.mark.parametrize("expected, line", [
    ("none", "holds 1 p-tap ring, but 0 are expected"), ("p,p", "holds 1 p-tap ring, but 2 are expected")])
def test_ring_count_other_than_expected_fails(expected, line, tmp_path, capsys):
    print(f"checking one p-tap ring against {expected}")
    path = layouts.write_case("ptap_vss", tmp_path)
    code, lines = check([f"{path}={expected}"], capsys)
    assert code == 1
    assert f"FAIL ptap_vss: {line}" in lines


@pytest.mark.parametrize("suffix, reason", [
    ("", "no ring expectation given"), ("=", "can't read the ring expectation ''"),
    ("=x", "can't read the ring expectation 'x'"), ("=P", "can't read the ring expectation 'P'"),
    ("=p,", "can't read the ring expectation 'p,'"), ("=p;n", "can't read the ring expectation 'p;n'"),
    ("=none,p", "can't read the ring expectation 'none,p'"), ("=1", "can't read the ring expectation '1'")])
def test_missing_or_garbled_expectation_fails(suffix, reason, tmp_path, capsys):
    print(f"checking a good ring with {suffix or 'no expectation'!r} after its path")
    path = layouts.write_case("ptap_vss", tmp_path)
    code, lines = check([f"{path}{suffix}"], capsys)
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith(f"FAIL {path}{suffix}: {reason}")


def test_path_without_a_name_fails(capsys):
    code, lines = check(["=p"], capsys)
    assert code == 1
    assert lines == ["FAIL =p: no GDS path before the ="]


def test_listing_gives_the_rings_of_each_primitive():
    print("listing the rings of the default cells")
    result = subprocess.run([sys.executable, "-m", "nepcorr", "list", "--rings"], capture_output=True,
                            text=True, cwd=ROOT)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "diff_pair=p", "switch_quad=p", "cascode_mirror=n", "reset_switch=p,n", "mim_array=none",
        "ptap_ring=p", "nwell_ring=n"]
    assert ring_expectation(DiffPair(ring=False)) == "none"
    assert ring_expectation(DiffPair(device="pmos")) == "n"
    assert ring_expectation(ResetSwitch(kind="nmos")) == "p"
    assert ring_expectation(ResetSwitch(kind="pmos")) == "n"


def test_script_imports_only_klayout_and_the_standard_library():
    tree = ast.parse(SCRIPT.read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            names.add((node.module or "").split(".")[0])
    print(f"rings.py imports {', '.join(sorted(names))}")
    assert names - {"klayout"} <= set(sys.stdlib_module_names)


def script_python() -> str:
    """KLayout's own interpreter when the environment names it, else this one."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def run_script(targets, cwd):
    python = script_python()
    print(f"running {SCRIPT.name} with {python}")
    result = subprocess.run([python, str(SCRIPT), *map(str, targets)], capture_output=True, text=True,
                            cwd=cwd)
    print(result.stdout + result.stderr, end="")
    return result


def test_script_runs_on_its_own(tmp_path):
    good = write("ptap_vss", tmp_path)
    bad = write("ptap_open", tmp_path)
    assert run_script([good], tmp_path).returncode == 0
    result = run_script([good, bad], tmp_path)
    assert result.returncode == 1
    assert "ring is open" in result.stdout
    result = run_script([good.rpartition("=")[0]], tmp_path)
    assert result.returncode == 1
    assert "no ring expectation given" in result.stdout


def build(tmp_path, cells):
    print(f"building {' '.join(cells)} into {tmp_path}")
    result = subprocess.run([sys.executable, "-m", "nepcorr", "build", "--build", str(tmp_path), *cells],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0
    return [tmp_path / "gds" / f"{cell}.gds" for cell in cells]


def listed_targets(folder):
    """The check's arguments for every default cell, as the Makefile gets them."""
    result = subprocess.run([sys.executable, "-m", "nepcorr", "list", "--rings", "--gds", str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0
    return result.stdout.split()


def test_built_cells_pass(tmp_path, capsys, needs_magic):
    paths = build(tmp_path, BUILT)
    targets = listed_targets(tmp_path / "gds")
    assert [target.rpartition("=")[0] for target in targets] == [str(path) for path in paths]
    code, lines = check(targets, capsys)
    assert code == 0
    assert "PASS reset_switch: holds 1 p-tap ring and 1 n-tap ring, as expected" in lines
    assert "PASS mim_array: holds 0 p-tap rings and 0 n-tap rings, as expected" in lines
    assert all(line.startswith("PASS ") for line in lines)
    rings_found = {"p": "net VSS", "n": "net VDD"}
    for cell in BUILT:
        if cell == "mim_array":
            continue
        assert any(line.startswith(f"PASS {cell}: ") and "-tap ring 1" in line and ", closed, " in line
                   for line in lines), cell
    for cell, polarity in (("ptap_ring", "p"), ("nwell_ring", "n"), ("cascode_mirror", "n")):
        assert any(line.startswith(f"PASS {cell}: {polarity}-tap ring 1") and rings_found[polarity] in line
                   for line in lines), cell
    for cell, device in (("diff_pair", "NMOS"), ("switch_quad", "NMOS"), ("reset_switch", "NMOS"),
                         ("reset_switch", "PMOS"), ("cascode_mirror", "PMOS")):
        assert any(line.startswith(f"PASS {cell}: {device} diffusion") for line in lines), cell
    result = run_script(targets, tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == lines


def test_built_pmos_pair_passes_in_its_ntap_ring(tmp_path, capsys, needs_magic):
    print("drawing a PMOS pair, which sits in n-well inside an n-tap ring on VDD")
    pair = DiffPair(device="pmos", cell="pair_pmos")
    path = pair.build(tmp_path)["gds"]
    code, lines = check([f"{path}={ring_expectation(pair)}"], capsys)
    assert code == 0
    assert any(line.startswith("PASS pair_pmos: n-tap ring 1") and "net VDD" in line for line in lines)
    assert any(line.startswith("PASS pair_pmos: PMOS diffusion 1, ") for line in lines)


def test_built_pair_without_its_ring_fails(tmp_path, capsys, needs_magic):
    pair = DiffPair(ring=False, cell="pair_bare")
    path = pair.build(tmp_path)["gds"]
    code, lines = check([f"{path}={ring_expectation(pair)}"], capsys)
    assert code == 1
    assert any(line.startswith("FAIL pair_bare: NMOS diffusion 1") for line in lines)


def test_built_ring_with_a_gap_fails(tmp_path, capsys, needs_magic):
    print("cutting a gap through the tap of the built ring")
    path = build(tmp_path, ["ptap_ring"])[0]
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    tap = layout.layer(65, 44)
    cut = db.Region(top.begin_shapes_rec(tap)) - db.Region(db.DBox(4.0, 9.5, 4.5, 10.5).to_itype(layout.dbu))
    top.shapes(tap).clear()
    top.shapes(tap).insert(cut)
    layout.write(str(path))
    code, lines = check([f"{path}=p"], capsys)
    assert code == 1
    assert any(line.startswith("FAIL ptap_ring: p-tap ring 1") and "ring is open" in line for line in lines)


@pytest.mark.parametrize("cell, polarity", [("ptap_ring", "p"), ("nwell_ring", "n")])
def test_built_ring_without_its_tap_fails(cell, polarity, tmp_path, capsys, needs_magic):
    path = build(tmp_path, [cell])[0]
    print(f"deleting the tap layer 65/44 from {path.name}")
    layout = db.Layout()
    layout.read(str(path))
    tap = layout.layer(65, 44)
    assert not layout.top_cell().shapes(tap).is_empty()
    layout.top_cell().shapes(tap).clear()
    layout.write(str(path))
    code, lines = check([f"{path}={ring_expectation(DEFAULTS[cell]())}"], capsys)
    assert code == 1
    assert f"FAIL {cell}: holds 0 {polarity}-tap rings, but 1 is expected" in lines
    assert lines[-1].startswith(f"FAIL {path}")
