"""Headroom and bias margin of the op bench on a plant"""

import json

import pytest

from nepcorr import cell, cellsim, schematic, trim
from tests.conftest import ROOT

OP = ROOT / "benches" / "op.sp"
SIZING = ROOT / "build" / "sizing.json"
MARGIN = 0.4
BIAS = 0.9


def kinds() -> dict[str, str]:
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make sizing")
    return {device["name"]: device["model"] for device in json.loads(SIZING.read_text())["devices"]}


def plant(drains: dict[str, float], bias: dict[str, float]) -> str:
    """A stand-in for the cell: one kit device for each saturated device at a set drain voltage, fixed
    bias nodes, and the outputs joined by 100 kohm and 1 pF."""
    lines = [f".subckt correlator {' '.join(schematic.PORTS)}", "VGN GN 0 0.7", "VGP GP 0 0.9", "VTAIL TAIL 0 0.3", "VXA XA 0 0.6",
             "RIBIAS IBIAS 0 10k", "ROP OUTP VCM 1e8", "RON OUTN VCM 1e8", "RDIFF OUTP OUTN 100k",
             "CDIFF OUTP OUTN 1p"]
    for name, model in kinds().items():
        if name not in cellsim.SATURATED:
            continue
        if "nfet" in model:
            lines.append(f"X{name} D{name} GN 0 0 {model} W=1 L=0.5")
            lines.append(f"VD{name} D{name} 0 {drains.get(name, 1.0):g}")
        else:
            lines.append(f"X{name} D{name} GP VDD VDD {model} W=1 L=0.5")
            lines.append(f"VD{name} D{name} 0 {cellsim.VDD - drains.get(name, 1.0):g}")
    for node in cell.BIAS_NODES:
        if node != "IBIAS":
            lines.append(f"V{node} {node} 0 {bias.get(node, BIAS):g}")
    return "\n".join(lines) + "\n.ends\n"


def run(drains, bias, folder):
    deck = trim.cell_deck("tt", None, deck=OP.read_text(), netlist=plant(drains, bias))
    return trim.run(deck, folder, names=("headroom_mv", "bias_margin_mv", "tau_o_ns"))


@pytest.fixture(scope="module")
def saturation(tmp_path_factory):
    """VDSAT of the plant's NMOS and PMOS with about 50 mV of margin, because VDSAT moves with VDS."""
    folder = tmp_path_factory.mktemp("vdsat")
    model = {kind: next(m for m in kinds().values() if kind in m) for kind in ("nfet", "pfet")}
    probe = plant({"MTAIL": 0.143, "MLP": 0.123}, {})
    deck = (trim.cell_deck("tt", None, deck=OP.read_text(), netlist=probe).split(".control")[0]
            + ".control\nop\n"
            f"let n = @m.xdut.xmtail.m{model['nfet']}[vdsat]\n"
            f"let p = abs(@m.xdut.xmlp.m{model['pfet']}[vdsat])\n"
            "echo \"n = $&n\"\necho \"p = $&p\"\n.endc\n.end\n")
    values = trim.run(deck, folder, names=("n", "p"))
    print(f"plant VDSAT: NMOS {values['n'] * 1e3:.1f} mV, PMOS {values['p'] * 1e3:.1f} mV")
    return values


def drains_for(saturation, margins: dict[str, float]) -> dict[str, float]:
    kind = kinds()
    out = {}
    for name, margin in margins.items():
        vdsat = saturation["n"] if "nfet" in kind[name] else saturation["p"]
        out[name] = vdsat + margin
    return out


@pytest.mark.parametrize("margins, least_mv", [
    ({"MQ3": 0.048}, 48),
    ({"MQ3": 0.052}, 52),
    ({"MLN": 0.048}, 48),
    ({"MQ1": 0.060, "MDAC9": 0.070}, 60),
    ({"MQ1": 0.070, "MDAC9": 0.060}, 60),
])
def test_headroom_is_the_least_margin(margins, least_mv, saturation, tmp_path):
    print(f"plant with VDS - VDSAT of {margins}")
    figures = run(drains_for(saturation, margins), {}, tmp_path)
    print(f"  headroom_mv = {figures['headroom_mv']:.2f}")
    assert figures["headroom_mv"] == pytest.approx(least_mv, abs=0.5)
    assert (figures["headroom_mv"] < 50) == (least_mv < 50)


@pytest.mark.parametrize("bias, least_mv", [
    ({"VCASN": 1.65, "PBLEED": 0.2}, 150),
    ({"VCASN": 1.6, "PBLEED": 0.15}, 150),
])
def test_bias_margin_is_the_nearest_rail(bias, least_mv, tmp_path):
    print(f"plant with bias nodes at {bias}")
    figures = run({}, bias, tmp_path)
    print(f"  bias_margin_mv = {figures['bias_margin_mv']:.2f}")
    assert figures["bias_margin_mv"] == pytest.approx(least_mv, abs=0.5)
