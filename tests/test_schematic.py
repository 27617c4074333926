"""Correlator schematic and its netlist"""

import json
import re

import pytest

from conftest import CASES, ROOT
from nepcorr import schematic
from nepcorr.checks.netlist import NetlistError
from nepcorr.schematic import SchematicError

SIZING = ROOT / "build" / "sizing.json"
NETLIST = ROOT / "build" / "spice" / "correlator.spice"


@pytest.fixture
def tiny():
    return schematic.read_sizing(CASES / "schematic_sizing.json")


def built_sizing():
    try:
        return schematic.read_sizing(SIZING)
    except SchematicError as error:
        pytest.fail(str(error))


def case_differences(name, sizing):
    print(f"comparing schematic_{name}.spice with the small sizing")
    return schematic.compare(schematic.read_netlist_file(CASES / f"schematic_{name}.spice"), sizing)


# Built netlist and committed schematic

def test_built_netlist_matches_the_sizing():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; run make netlists")
    sizing = built_sizing()
    text = NETLIST.read_text()
    netlist = schematic.read_netlist(text)
    print(f"comparing the {len(netlist.elements)} instances of {NETLIST} with {SIZING}")
    assert schematic.compare(netlist, sizing) == []
    assert len(netlist.elements) == len(sizing["devices"]) + len(sizing["capacitors"])
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_committed_schematic_is_current():
    print(f"redrawing the schematic from {SIZING} and comparing it with xschem/")
    assert schematic.stale(built_sizing(), ROOT / "xschem") == []


# Small netlist cases

@pytest.mark.parametrize("name", ["good", "w_close"])
def test_matching_case_passes(name, tiny):
    assert case_differences(name, tiny) == []


@pytest.mark.parametrize("name, message", [
    ("w_past", "MTAIL (line 4) has W=10.0002, where sizing.json has 10"),
    ("w_larger", "MTAIL (line 4) has W=12, where sizing.json has 10"),
    ("w_smaller", "MTAIL (line 4) has W=8, where sizing.json has 10"),
    ("l_differs", "MLP (line 5) has L=0.6, where sizing.json has 0.5"),
    ("nf_differs", "MTAIL (line 4) has nf=3, where sizing.json has 2"),
    ("device_missing", "MLP of sizing.json is missing from the netlist"),
    ("device_extra", "XMEXTRA (line 8) is not in sizing.json"),
    ("resistor", "R1 (line 8) is an ideal resistor"),
    ("b_source", "B1 (line 8) is an ideal behavioural source"),
    ("multiplier", "XMTAIL (line 4) carries the multiplier m=2"),
    ("drain_source_swapped", "XMTAIL (line 4) connects VSS IBIAS TAIL VSS, where sizing.json has TAIL IBIAS VSS VSS"),
    ("gate_wrong_net", "XMLP (line 5) connects YP YP VDD VDD, where sizing.json has YP G VDD VDD"),
    ("ports_reordered", "where the order is VDD VSS RFP RFN LOP LON OUTP OUTN RST"),
    ("pfet_for_nfet", "XMTAIL (line 4) is a sky130_fd_pr__pfet_01v8, where sizing.json has sky130_fd_pr__nfet_01v8"),
    ("extra_parameter", "XMLP (line 5) sets ad=1, which sizing.json does not"),
    ("nf_missing", "XMSW3 (line 6) has no nf"),
])
def test_differing_case_fails(name, message, tiny):
    differences = case_differences(name, tiny)
    assert any(message in difference for difference in differences), differences
    assert len(differences) == 1, differences


@pytest.mark.parametrize("name, message", [
    ("empty", "empty"),
    ("garbled_parameter", "garbled parameter 'nf='"),
    ("garbled_number", "W=10u, which is not a plain number"),
    ("no_ends", "no .ends"),
    ("absent", "run make netlists"),
])
def test_unreadable_case_fails(name, message, tiny):
    with pytest.raises(NetlistError, match=re.escape(message)):
        case_differences(name, tiny)


def test_check_command_fails_on_a_missing_netlist(capsys):
    code = schematic.main(["--sizing", str(CASES / "schematic_sizing.json"),
                           "--check", str(CASES / "schematic_absent.spice")])
    assert code == 1
    assert "FAIL correlator" in capsys.readouterr().out


# Sizing

@pytest.mark.parametrize("group, key, value", [
    ("devices", "fingers", None),
    ("capacitors", "top", None),
    ("devices", "w", 0),
    ("capacitors", "w", 0),
    ("devices", "l", -0.15),
    ("devices", "w", "10"),
])
def test_bad_sizing_fails(group, key, value, tmp_path):
    data = json.loads((CASES / "schematic_sizing.json").read_text())
    if value is None:
        del data[group][0][key]
    else:
        data[group][0][key] = value
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    print(f"reading a sizing with {group}[0].{key} set to {value!r}")
    with pytest.raises(SchematicError, match=key if value is None else f"{key}="):
        schematic.read_sizing(path)


def test_smallest_width_passes(tmp_path):
    data = json.loads((CASES / "schematic_sizing.json").read_text())
    data["devices"][0]["w"] = 1e-6
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    assert schematic.read_sizing(path)["devices"][0]["w"] == 1e-6


@pytest.mark.parametrize("text", [None, "{", "[]", '{"devices": [], "capacitors": []}'])
def test_unreadable_sizing_fails(text, tmp_path):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SchematicError):
        schematic.read_sizing(path)


# Stale schematic

def test_redrawn_schematic_is_current(tiny, tmp_path, capsys):
    schematic.write(tiny, tmp_path)
    assert schematic.stale(tiny, tmp_path) == []
    assert schematic.main(["--sizing", str(CASES / "schematic_sizing.json"), "--compare", str(tmp_path)]) == 0
    assert "PASS correlator" in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:4] + ["K {changed}"] + lines[5:], "line 5 reads 'K {changed}'"),
    (lambda lines: lines + ["T {extra} 0 0 0 0 0.4 0.4 {}"], "has 45 lines, where the sizing gives 44"),
    (lambda lines: lines[:-1], "has 43 lines, where the sizing gives 44"),
    (None, "can't read"),
])
def test_stale_schematic_fails(change, message, tiny, tmp_path, capsys):
    paths = schematic.write(tiny, tmp_path)
    if change is None:
        paths["sch"].unlink()
    else:
        lines = change(paths["sch"].read_text().splitlines())
        paths["sch"].write_text("\n".join(lines) + "\n")
    print(f"comparing an altered {paths['sch'].name} with the small sizing")
    messages = schematic.stale(tiny, tmp_path)
    assert len(messages) == 1 and message in messages[0], messages
    assert schematic.main(["--sizing", str(CASES / "schematic_sizing.json"), "--compare", str(tmp_path)]) == 1
    assert "FAIL correlator" in capsys.readouterr().out
