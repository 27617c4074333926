"""SPICE that the primitives write from their parameters"""

from collections import Counter

from conftest import devices
from nepcorr.primitives import DiffPair, NWellRing, PTapRing, SwitchQuad


def test_diff_pair_ports_and_sizes():
    print("reading the default pair's netlist")
    circuit, rows = devices(DiffPair())
    assert circuit.ports == ["DA", "DB", "GA", "GB", "S", "VSS"]
    assert {row["model"] for row in rows} == {"sky130_fd_pr__nfet_01v8"}
    assert {(row["W"], row["L"], row["nf"]) for row in rows} == {("2", "0.15", "1")}
    assert Counter(row["name"][:2] for row in rows) == {"XA": 4, "XB": 4, "XD": 2}


def test_diff_pair_devices_connect_as_drawn():
    _, rows = devices(DiffPair())
    for row in rows:
        kind = row["name"][1]
        if kind == "D":
            assert (row["d"], row["g"], row["s"]) == ("S", "S", "S")
        else:
            assert row["g"] == f"G{kind}"
            assert {row["d"], row["s"]} == {f"D{kind}", "S"}
        assert row["b"] == "VSS"


def test_dummies_sit_at_both_ends():
    _, rows = devices(DiffPair())
    assert rows[0]["name"].startswith("XD") and rows[-1]["name"].startswith("XD")
    assert all(not row["name"].startswith("XD") for row in rows[1:-1])


def test_abba_pattern_order():
    _, rows = devices(DiffPair())
    order = "".join(row["name"][1] for row in rows[1:-1])
    assert order == "AABBBBAA"
    _, rows = devices(DiffPair(pattern="ABAB"))
    assert "".join(row["name"][1] for row in rows[1:-1]) == "AABBAABB"


def test_joined_gates_share_one_port():
    circuit, rows = devices(DiffPair(device="pmos", joined_gates=True))
    assert circuit.ports == ["DA", "DB", "G", "S", "VDD"]
    assert {row["g"] for row in rows if not row["name"].startswith("XD")} == {"G"}
    assert {row["model"] for row in rows} == {"sky130_fd_pr__pfet_01v8"}
    assert {row["b"] for row in rows} == {"VDD"}


def test_quad_pairs_are_cross_coupled():
    circuit, rows = devices(SwitchQuad())
    assert circuit.ports == ["LOP", "LON", "SA", "SB", "OUTP", "OUTN", "VSS"]
    expected = {
        "XM1": ("LOP", {"OUTP", "SA"}), "XM2": ("LON", {"OUTN", "SA"}),
        "XM3": ("LON", {"OUTP", "SB"}), "XM4": ("LOP", {"OUTN", "SB"}),
        "XD": ("SA", {"SA"}),
    }
    counts = Counter()
    for row in rows:
        key = row["name"].split("_")[0]
        gate, terminals = expected[key]
        assert row["g"] == gate
        assert {row["d"], row["s"]} == terminals
        assert (row["W"], row["L"]) == ("1.5", "0.5")
        counts[key] += 1
    assert counts == {"XM1": 4, "XM2": 4, "XM3": 4, "XM4": 4, "XD": 2}


def test_quad_devices_share_one_centroid():
    _, rows = devices(SwitchQuad())
    places: dict[str, list[int]] = {}
    for index, row in enumerate(rows):
        places.setdefault(row["name"].split("_")[0], []).append(index)
    centroids = {name: sum(p) / len(p) for name, p in places.items()}
    assert len(set(centroids.values())) == 1, centroids


def test_ring_netlist_has_only_its_port():
    for ring, port in ((PTapRing(), "VSS"), (NWellRing(), "VDD")):
        circuit, rows = devices(ring)
        assert circuit.ports == [port]
        assert rows == []
