"""Guard-ring check on small drawn layouts and on the cells that Magic writes"""

import ast
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nepcorr.checks import rings
from nepcorr.primitives import DEFAULTS, DiffPair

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
    "ntap_outside_nwell": "neither p+ outside n-well nor n+ inside n-well",
    "nmos_outside_ring": "NMOS diffusion 1, 2.00 x 1.00 um at (6.00, 1.00): not inside a closed p-tap ring",
    "pmos_in_ptap": "not inside a closed n-tap ring (it sits in p-tap ring 1, the wrong polarity)",
    "empty": "the layout is empty: cell empty holds no shapes",
    "no_cell": "the layout is empty: it holds no cell",
    "garbled": "not a GDS file",
    "truncated": "can't read it as GDS",
}


def check(paths, capsys):
    """Run the check in this process and return its exit code and only its own lines."""
    before = capsys.readouterr().out
    code = rings.main([str(path) for path in paths])
    out = capsys.readouterr().out
    print(before + out, end="")
    return code, out.splitlines()


def test_every_drawn_case_has_an_expectation():
    assert sorted(layouts.CASES) == sorted([*PASSING, *FAILING])


@pytest.mark.parametrize("case", sorted(PASSING))
def test_good_layout_passes(case, tmp_path, capsys):
    print(f"drawing {case} and checking it")
    path = layouts.write_case(case, tmp_path)
    code, lines = check([path], capsys)
    assert code == 0
    assert all(line.startswith("PASS ") for line in lines)
    assert any(line.startswith(PASSING[case]) or PASSING[case] in line for line in lines)
    assert lines[-1].startswith(f"PASS {path}")


@pytest.mark.parametrize("case", sorted(FAILING))
def test_faulty_layout_fails(case, tmp_path, capsys):
    print(f"drawing {case} and checking that it fails")
    path = layouts.write_case(case, tmp_path)
    code, lines = check([path], capsys)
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
    code, lines = check([path], capsys)
    assert code == 0 and ", closed, " in lines[0]


def test_missing_file_fails(tmp_path, capsys):
    code, lines = check([tmp_path / "nothing.gds"], capsys)
    assert code == 1
    assert lines == [f"FAIL {tmp_path / 'nothing.gds'}: no such file"]


def test_folder_instead_of_a_file_fails(tmp_path, capsys):
    code, lines = check([tmp_path], capsys)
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
    paths = [layouts.write_case(case, tmp_path) for case in order]
    code, lines = check(paths, capsys)
    assert code == 1
    summaries = [line for line in lines if line.split()[1].startswith(str(tmp_path))]
    assert len(summaries) == 2
    assert sum(line.startswith("PASS") for line in summaries) == 1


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


def run_script(paths, cwd):
    python = script_python()
    print(f"running {SCRIPT.name} with {python}")
    result = subprocess.run([python, str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                            cwd=cwd)
    print(result.stdout + result.stderr, end="")
    return result


def test_script_runs_on_its_own(tmp_path):
    good = layouts.write_case("ptap_vss", tmp_path)
    bad = layouts.write_case("ptap_open", tmp_path)
    assert run_script([good], tmp_path).returncode == 0
    result = run_script([good, bad], tmp_path)
    assert result.returncode == 1
    assert "ring is open" in result.stdout


def build(tmp_path, cells):
    print(f"building {' '.join(cells)} into {tmp_path}")
    result = subprocess.run([sys.executable, "-m", "nepcorr", "build", "--build", str(tmp_path), *cells],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0
    return [tmp_path / "gds" / f"{cell}.gds" for cell in cells]


def test_built_cells_pass(tmp_path, capsys, needs_magic):
    paths = build(tmp_path, BUILT)
    code, lines = check(paths, capsys)
    assert code == 0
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
    result = run_script(paths, tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == lines


def test_built_pmos_pair_passes_in_its_ntap_ring(tmp_path, capsys, needs_magic):
    print("drawing a PMOS pair, which sits in n-well inside an n-tap ring on VDD")
    path = DiffPair(device="pmos", cell="pair_pmos").build(tmp_path)["gds"]
    code, lines = check([path], capsys)
    assert code == 0
    assert any(line.startswith("PASS pair_pmos: n-tap ring 1") and "net VDD" in line for line in lines)
    assert any(line.startswith("PASS pair_pmos: PMOS diffusion 1, ") for line in lines)


def test_built_pair_without_its_ring_fails(tmp_path, capsys, needs_magic):
    path = DiffPair(ring=False, cell="pair_bare").build(tmp_path)["gds"]
    code, lines = check([path], capsys)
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
    code, lines = check([path], capsys)
    assert code == 1
    assert any(line.startswith("FAIL ptap_ring: p-tap ring 1") and "ring is open" in line for line in lines)
