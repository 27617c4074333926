"""ngspice runs of the correlator cell for the sizing"""

from __future__ import annotations

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from nepcorr import cell, gmid
from nepcorr.analysis.switch import SwitchError, simulate_ron
from nepcorr.primitives.base import ParameterError
from nepcorr.primitives.reset_switch import ResetSwitch

VDD = 1.8
RF_CM = 1.2
LO_CM = 1.4
VCM = 1.2
TIMEOUT_S = 600

# Load of each output in place of the track-and-hold, as in the benches
LOAD_CAP = 10e-15

PRINTED = re.compile(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+|[-+]?nan|[-+]?inf)(\s+(at|from)=.*)?\s*$", re.IGNORECASE)

# Devices held in saturation, whose VDS - VDSAT the headroom counts
SATURATED = ["MTAIL", "MRFP", "MRFN", "MBA", "MBAC", "MBB", "MBBC", "MQ1", "MQ2", "MQ3", "MQ4", "MCNP", "MCNN",
             "MLP", "MLN", "MCPP", "MCPN", "MCMA", "MCMB", "MPMB", "MFS1", "MFS2", "MFR1", "MFR2", "MFTP", "MFTN", "MPF2",
             "MNSA", "MNSB", "MPBCM", "MNBLEED", "MNCASP", "MNCASN", "MNDACC", "MNDACF"] + \
    [f"MDAC{bit}" for bit in range(cell.BITS)]

# Device groups of the headroom lines
HEADROOM_GROUPS = {
    "tail": ["MTAIL"],
    "quad source": ["MRFP", "MRFN"],
    "quad": ["MQ1", "MQ2", "MQ3", "MQ4"],
    "output": ["MCNP", "MCNN", "MCPP", "MCPN"],
    "loads": ["MLP", "MLN"],
    "trim DAC": [f"MDAC{bit}" for bit in range(cell.BITS)],
}

QUANTITIES = ["id", "vds", "vdsat", "vgs", "gm", "gds", "gmbs", "vth"]


class CellError(RuntimeError):
    """A sizing run that failed or printed what can't be read."""


def probe(device: cell.Device, quantity: str, prefix: str = "xdut.") -> str:
    return f"@m.{prefix}x{device.name.lower()}.m{cell.MODELS[device.kind]}[{quantity}]"


def read_printed(log: str) -> dict[str, float]:
    """Every 'name = number' line of an ngspice log."""
    values: dict[str, float] = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise CellError(f"unreadable number in {line.strip()!r}") from error
    return values


def need(values: dict[str, float], name: str, where: str) -> float:
    key = name.lower()
    if key not in values:
        raise CellError(f"{where}: ngspice printed no {name}")
    value = values[key]
    if not math.isfinite(value):
        raise CellError(f"{where}: {name} is not finite")
    return value


def header(corner: str, seed: int | None = None) -> str:
    text = gmid.corner_header(corner)
    if seed is not None:
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        if ".param MC_MM_SWITCH=1" not in text:
            raise CellError(f"corner {corner}: the header has no mismatch switch to set")
        text += f".option seed={seed}\n"
    return text


def sources(design: cell.Design, code: int, reset: bool, rf_cm: float = RF_CM, lo_cm: float = LO_CM,
            vcm: float = VCM) -> str:
    """Supplies, inputs at their common modes, RST and the trim bits."""
    rst, rstb = (VDD, 0.0) if reset else (0.0, VDD)
    lines = [f"VDD VDD 0 {VDD}", "VSS VSS 0 0", f"IBIAS VDD IBIAS {design.ibias:g}",
             f"VRFP RFP 0 {rf_cm:g}", f"VRFN RFN 0 {rf_cm:g}", f"VLOP LOP 0 {lo_cm:g}", f"VLON LON 0 {lo_cm:g}",
             f"VCM VCM 0 {vcm:g}", f"VRST RST 0 {rst:g}", f"VRSTB RSTB 0 {rstb:g}"]
    for bit in range(cell.BITS):
        lines.append(f"VTRIM{bit} TRIM{bit} 0 {VDD if (code >> bit) & 1 else 0.0:g}")
    return "\n".join(lines) + "\n"


def check_code(code: int) -> int:
    if not isinstance(code, int) or not 0 <= code < 2 ** cell.BITS:
        raise CellError(f"trim code {code!r} is outside 0 to {2 ** cell.BITS - 1}")
    return code


def run(deck: str, folder: Path, what: str) -> dict[str, float]:
    try:
        log = gmid.run_ngspice(deck, folder, TIMEOUT_S)
    except gmid.SimulationError as error:
        raise CellError(f"{what}: {error}") from error
    return read_printed(log)


# Operating point

HOLD = "VHOLD OUTP OUTN 0\n"

# The difference current I(OUTP) - I(OUTN) that the cell drives into the joined outputs
HELD_DIFFERENCE = "2*i(VHOLD)"


def op_deck(design: cell.Design, corner: str, code: int = 512, reset: bool = True, rf_cm: float = RF_CM,
            seed: int | None = None, held: bool = False) -> str:
    """The cell at its DC point; held joins the outputs through a source that reads the difference current and
    leaves the common mode to the CMFB."""
    check_code(code)
    text = "sizing operating point\n" + header(corner, seed) + cell.subcircuit(design)
    text += sources(design, code, reset, rf_cm)
    if held:
        text += HOLD
    text += cell.instance() + "\n.control\nop\n"
    nodes = ["OUTP", "OUTN"] + [f"xdut.{node}" for node in
                                 ["TAIL", "XA", "XB", "DP", "DN", "YP", "YN", "SA", "SB", "SR", "FSP", "FSN"] + cell.BIAS_NODES
                                 if node != "IBIAS"] + ["IBIAS"]
    for node in nodes:
        text += f"print v({node})\n"
    text += "print i(VDD)\n"
    if held:
        text += f"let held_difference = {HELD_DIFFERENCE}\nprint held_difference\n"
    for device in cell.devices(design):
        text += "print " + " ".join(probe(device, quantity) for quantity in QUANTITIES) + "\n"
    return text + ".endc\n.end\n"


def operating_point(design: cell.Design, corner: str, folder: Path, **options) -> dict:
    """Node voltages, supply current and every device's bias."""
    values = run(op_deck(design, corner, **options), folder, f"operating point at {corner}")
    where = f"operating point at {corner} in {folder}"
    point = {"nodes": {}, "devices": {}}
    for key, value in values.items():
        if key.startswith("v("):
            name = key[2:-1].replace("xdut.", "").upper()
            point["nodes"][name] = value
    for name in ("OUTP", "OUTN", "TAIL", "XA", "DP", "YP", "G", "VCASP", "VCASN"):
        if name not in point["nodes"]:
            raise CellError(f"{where}: ngspice printed no v({name})")
    point["supply"] = -need(values, "i(vdd)", where)
    if options.get("held"):
        point["held_difference"] = need(values, "held_difference", where)
    for device in cell.devices(design):
        point["devices"][device.name] = {quantity: need(values, probe(device, quantity), where)
                                         for quantity in QUANTITIES}
    return point


def headroom(point: dict) -> dict[str, tuple[float, str]]:
    """The least VDS - VDSAT and its device, for each group and over every saturated device."""
    margins = {name: abs(point["devices"][name]["vds"]) - abs(point["devices"][name]["vdsat"]) for name in SATURATED}
    result = {}
    for group, names in HEADROOM_GROUPS.items():
        worst = min(names, key=lambda name: margins[name])
        result[group] = (margins[worst], worst)
    worst = min(margins, key=margins.get)
    result["any"] = (margins[worst], worst)
    return result


def bias_margins(point: dict) -> dict[str, float]:
    """Each bias node's distance from the nearer rail."""
    margins = {}
    for node in cell.BIAS_NODES:
        if node not in point["nodes"]:
            raise CellError(f"bias node {node} is missing from the operating point")
        voltage = point["nodes"][node]
        margins[node] = min(voltage, VDD - voltage)
    return margins


# Output admittance

def ac_deck(design: cell.Design, corner: str, code: int = 512, dac: bool = True, cint: bool = True) -> str:
    """A differential AC current into the outputs with RST released, the difference held at zero in DC."""
    check_code(code)
    shown = replace(design, cint_units=design.cint_units if cint else 0)
    text = "sizing output admittance\n" + header(corner) + cell.subcircuit(shown, dac=dac)
    text += sources(shown, code, reset=False)

    # Hold the DC difference through an inductor that opens above a few kHz, and leave the common mode to the CMFB
    text += "LHOLD OUTP OUTN 1e6\n"
    text += "IACP 0 OUTP dc 0 ac 0.5\nIACN 0 OUTN dc 0 ac -0.5\n"
    text += f"CLOADP OUTP 0 {LOAD_CAP:g}\nCLOADN OUTN 0 {LOAD_CAP:g}\n"
    text += cell.instance() + "\n.control\n"
    text += "ac lin 1 1e5 1e5\nlet low = real(1/(v(OUTP) - v(OUTN)))\nprint low\n"
    text += "ac lin 1 1e8 1e8\nlet high = imag(1/(v(OUTP) - v(OUTN)))\nprint high\n"
    return text + ".endc\n.end\n"


def admittance(design: cell.Design, corner: str, folder: Path, **options) -> dict[str, float]:
    """g_o of each output and C_eff, from the differential admittance."""
    values = run(ac_deck(design, corner, **options), folder, f"output admittance at {corner}")
    where = f"output admittance at {corner} in {folder}"
    low = need(values, "low", where)
    high = need(values, "high", where)

    # Half a unit into OUTP and out of OUTN sees g_o + j w 2 C_eff across the outputs
    g_o = low
    c_eff = high / (2 * 2 * math.pi * 1e8)
    if g_o <= 0 or c_eff <= 0:
        raise CellError(f"{where}: g_o = {g_o:g} S and C_eff = {c_eff:g} F must both be positive")
    return {"g_o": g_o, "c_eff": c_eff, "tau_o": 2 * c_eff / g_o}


# Multiplier transfer

def transfer_deck(design: cell.Design, corner: str, point: dict) -> str:
    """DC transfers of the RF pair and of one quad pair at the cell's own node voltages."""
    d = design
    nodes = point["nodes"]
    rf = next(dev for dev in cell.devices(d) if dev.name == "MRFP")
    quad = next(dev for dev in cell.devices(d) if dev.name == "MQ1")
    text = "sizing multiplier transfer\n" + header(corner)
    text += f"VXA XA 0 {nodes['XA']:g}\nVXB XB 0 {nodes['XB']:g}\nITAIL TAIL 0 {point['devices']['MTAIL']['id']:g}\n"
    text += f"VRD RD 0 0\nVRCM RCM 0 {RF_CM:g}\nERFP RFP RCM RD 0 0.5\nERFN RFN RCM RD 0 -0.5\n"
    text += (f"XRFP XA RFP TAIL 0 {cell.MODELS['nmos']} L={rf.l:g} W={rf.w:g} nf={rf.fingers}\n"
             f"XRFN XB RFN TAIL 0 {cell.MODELS['nmos']} L={rf.l:g} W={rf.w:g} nf={rf.fingers}\n")
    text += f"VDN DN 0 {nodes['DN']:g}\nVDP DP 0 {nodes['DP']:g}\nIPAIR XQ 0 100e-6\n"
    text += f"VLD LD 0 0\nVLCM LCM 0 {LO_CM:g}\nELOP LOP LCM LD 0 0.5\nELON LON LCM LD 0 -0.5\n"
    text += (f"XQ1 DN LOP XQ 0 {cell.MODELS['nmos']} L={quad.l:g} W={quad.w:g} nf={quad.fingers}\n"
             f"XQ2 DP LON XQ 0 {cell.MODELS['nmos']} L={quad.l:g} W={quad.w:g} nf={quad.fingers}\n")
    text += ".control\n"
    text += "dc VRD -0.3 0.3 0.005\nlet rfa = -i(VXA)\nlet rfb = -i(VXB)\n"
    text += "wrdata rf.txt rfa rfb\n"
    text += "dc VLD -0.3 0.3 0.005 IPAIR 0 800e-6 10e-6\nlet qn = -i(VDN)\nlet qp = -i(VDP)\n"
    text += "wrdata quad.txt qn qp\n"
    text += "echo transfer = 1\n"
    return text + ".endc\n.end\n"


def read_columns(path: Path, columns: int) -> np.ndarray:
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        data = np.array([[float(word) for word in row] for row in rows])
    except (OSError, ValueError) as error:
        raise CellError(f"can't read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise CellError(f"{path} does not hold {columns} finite columns")
    return data


def transfer(design: cell.Design, corner: str, point: dict, folder: Path) -> dict[str, np.ndarray]:
    """RF pair currents against v_rf, and the quad pair's difference current against v_lo and I_pair."""
    values = run(transfer_deck(design, corner, point), folder, f"multiplier transfer at {corner}")
    need(values, "transfer", f"multiplier transfer at {corner}")
    rf = read_columns(folder / "rf.txt", 4)
    quad = read_columns(folder / "quad.txt", 4)
    v_rf = rf[:, 0]
    v_lo_axis = np.round(np.arange(-0.3, 0.3 + 1e-9, 0.005), 6)
    pair_axis = np.round(np.arange(0.0, 800e-6 + 1e-12, 10e-6), 12)
    if len(quad) != len(v_lo_axis) * len(pair_axis):
        raise CellError(f"quad transfer at {corner} holds {len(quad)} points, not "
                        f"{len(v_lo_axis)} by {len(pair_axis)}")
    difference = (quad[:, 1] - quad[:, 3]).reshape(len(pair_axis), len(v_lo_axis))
    return {"v_rf": v_rf, "rf_a": rf[:, 1], "rf_b": rf[:, 3], "v_lo": v_lo_axis, "i_pair": pair_axis,
            "quad_difference": difference}


def paired(plus: np.ndarray, minus: np.ndarray, where: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, odd part and even part of two runs with an input of either sign, on the first run's time axis."""
    t = plus[:, 0]
    if len(t) < 100 or not np.all(np.diff(t) > 0) or minus[0, 0] > t[0] or minus[-1, 0] < t[-1]:
        raise CellError(f"{where} wrote no usable time axis")
    other = np.interp(t, minus[:, 0], minus[:, 1])
    return t, (plus[:, 1] - other) / 2, (plus[:, 1] + other) / 2


# Reset switch

def switch_resistance(design: cell.Design, corner: str, folder: Path) -> float:
    """R_on of the sized switch, as the reset_switch primitive, at the corner's process and temperature."""
    settings = gmid.CORNERS[corner]
    try:
        switch = ResetSwitch(wn=design.switch_nw, wp=design.switch_pw, l=design.switch_l,
                             fingers=design.switch_fingers)
        return simulate_ron({"sized": switch.spice()}, run_dir=folder, vcm=VCM, vdd=VDD,
                            temp_c=settings.temp, corner=settings.process)["sized"]
    except (ParameterError, SwitchError) as error:
        raise CellError(f"reset switch at {corner}: {error}") from error


# Clear of the outputs

# RST rises over 50 ps as in the benches; the clear is counted from the middle of the edge
CLEAR_EDGE = (10e-12, 60e-12)


def clear_deck(design: cell.Design, corner: str, start: float, end: float, g: float) -> str:
    """The cell at code 512, its outputs set `start` apart about VCM with RST released, then RST asserted by the
    benches' edge; the run writes the output difference. G starts at `g`, its value at the cell's DC point,
    because with both outputs set the slow CMFB loop is open and would take G to a rail."""
    if not 0 < abs(start) < VDD / 2:
        raise CellError(f"the outputs can't be set {start:g} V apart")
    if not 0 < g < VDD:
        raise CellError(f"G can't start at {g:g} V")
    rise, top = CLEAR_EDGE
    text = "sizing clear\n" + header(corner) + cell.subcircuit(design)
    lines = [line for line in sources(design, 512, reset=False).splitlines() if not line.startswith("VRST")]
    text += "\n".join(lines) + "\n"
    text += f"VRST RST 0 PWL(0 0 {rise:g} 0 {top:g} {VDD:g})\nVRSTB RSTB 0 PWL(0 {VDD:g} {rise:g} {VDD:g} {top:g} 0)\n"
    text += f".ic v(OUTP)={VCM + start / 2:.6g} v(OUTN)={VCM - start / 2:.6g} v(xdut.G)={g:.6g}\n"
    text += cell.instance() + "\n.control\nset wr_singlescale\n"
    text += f"tran 1p {end:g}\nlet difference = v(OUTP) - v(OUTN)\nwrdata clear.txt difference\necho clear = 1\n"
    return text + ".endc\n.end\n"


def clear(design: cell.Design, corner: str, folder: Path, start: float, g: float, end: float = 2e-9) -> dict:
    """The clear from +start and from -start, with G starting at `g`; its odd part is the decay of the set
    difference, and its even part the cell's own difference at rest, which the trim moves."""
    runs = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        where = folder / name
        values = run(clear_deck(design, corner, sign * start, end, g), where, f"clear at {corner}")
        need(values, "clear", f"clear at {corner} in {where}")
        runs[name] = read_columns(where / "clear.txt", 2)
    t, odd, even = paired(runs["plus"], runs["minus"], f"clear at {corner} in {folder}")
    if t[-1] < end * 0.999:
        raise CellError(f"clear at {corner} in {folder} ends at {t[-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")
    return {"t": t.tolist(), "odd": odd.tolist(), "even": even.tolist(), "start_v": start}


def clear_left(result: dict, after: float) -> float:
    """The odd part of the clear `after` seconds past the middle of RST's edge."""
    t, odd = np.asarray(result["t"]), np.asarray(result["odd"])
    at = sum(CLEAR_EDGE) / 2 + after
    if not t[0] <= at <= t[-1]:
        raise CellError(f"the clear run ends at {t[-1] * 1e9:.3f} ns, before {at * 1e9:.3f} ns")
    return float(np.interp(at, t, odd))


def clear_time_constant(result: dict) -> float:
    """The clear's time constant, from the times at which the odd part falls to 1/e and to 1/e^3 of its start."""
    t, odd = np.asarray(result["t"]), np.asarray(result["odd"])
    if not (len(t) == len(odd) >= 2 and np.all(np.isfinite(odd)) and odd[0] > 0):
        raise CellError("the clear run holds no decay from a positive start")

    # Interpolate each level's first crossing
    times = []
    for level in (odd[0] * math.exp(-1), odd[0] * math.exp(-3)):
        below = np.flatnonzero(odd < level)
        if len(below) == 0 or below[0] == 0:
            raise CellError(f"the clear never falls to {level * 1e3:.3g} mV in {t[-1] * 1e9:.3g} ns")
        i = below[0]
        times.append(t[i - 1] + (level - odd[i - 1]) * (t[i] - t[i - 1]) / (odd[i] - odd[i - 1]))
    return (times[1] - times[0]) / 2


# Trim DAC

def dac_deck(design: cell.Design, corner: str, point: dict) -> str:
    """The DAC alone with its outputs held at the cell's load drains: one DC point for each bit."""
    dac_parts = [device for device in cell.devices(design) if device.part == "trim DAC" or device.name == "MNREF"]
    nodes = point["nodes"]
    text = "sizing trim DAC\n" + header(corner)
    text += f"VDD VDD 0 {VDD}\nVSS VSS 0 0\nIBIAS VDD IBIAS {design.ibias:g}\n"
    text += f"VYP YP 0 dc {nodes['YP']:g} ac 1\nVYN YN 0 {nodes['YN']:g}\n"
    for bit in range(cell.BITS):
        text += f"VTRIM{bit} TRIM{bit} 0 0\n"
    for device in dac_parts:
        text += device.line() + "\n"
    text += ".control\nop\nlet p0 = i(VYP)\nlet n0 = i(VYN)\nprint p0 n0\n"
    for bit in range(cell.BITS):
        text += f"alter VTRIM{bit} dc={VDD}\nop\nlet p{bit + 1} = i(VYP)\nlet n{bit + 1} = i(VYN)\n"
        text += f"print p{bit + 1} n{bit + 1}\nalter VTRIM{bit} dc=0\n"

    # Admittance of the DAC at one load drain, at code 512
    text += f"alter VTRIM{cell.BITS - 1} dc={VDD}\n"
    text += "ac lin 1 1e5 1e5\nlet gp = real(-i(VYP))\nprint gp\n"
    text += "ac lin 1 1e8 1e8\nlet cp = imag(-i(VYP))/(2*3.141592653589793*1e8)\nprint cp\n"
    return text + ".endc\n.end\n"


def dac_currents(design: cell.Design, corner: str, point: dict, folder: Path) -> dict:
    """The difference current of every code, built from each bit's own current, and the load at YP."""
    values = run(dac_deck(design, corner, point), folder, f"trim DAC at {corner}")
    where = f"trim DAC at {corner} in {folder}"
    base = need(values, "p0", where) - need(values, "n0", where)
    steps = []
    for bit in range(cell.BITS):
        steps.append(need(values, f"p{bit + 1}", where) - need(values, f"n{bit + 1}", where) - base)
    codes = np.arange(2 ** cell.BITS)
    difference = np.full(len(codes), base)
    for bit, step in enumerate(steps):
        difference += ((codes >> bit) & 1) * step
    total = need(values, "p0", where) + need(values, "n0", where)
    return {"difference": difference, "bit_steps": steps, "total": total,
            "g_yp": need(values, "gp", where), "c_yp": need(values, "cp", where)}


# Common-mode loop

def cm_step_deck(design: cell.Design, corner: str, step: float = 5e-6) -> str:
    """A common-mode current step into both outputs, with RST asserted to hold the difference."""
    text = "sizing common-mode step\n" + header(corner) + cell.subcircuit(design)
    text += sources(design, 512, reset=True)
    text += f"CLOADP OUTP 0 {LOAD_CAP:g}\nCLOADN OUTN 0 {LOAD_CAP:g}\n"
    text += f"ISTEPP 0 OUTP pulse(0 {step:g} 3n 50p 50p 1)\nISTEPN 0 OUTN pulse(0 {step:g} 3n 50p 50p 1)\n"
    text += cell.instance() + "\n.control\ntran 5p 28n\n"
    text += "let cm = (v(OUTP) + v(OUTN))/2\n"
    text += "meas tran start find cm at=2.9n\nmeas tran top max cm from=3n to=28n\nmeas tran bottom min cm from=3n to=28n\n"
    text += "meas tran final avg cm from=25n to=28n\nmeas tran mid avg cm from=15n to=18n\n"
    for index, time in enumerate(CM_STEP_TIMES):
        text += f"meas tran at{index} find cm at={time:g}\n"
    return text + ".endc\n.end\n"


# Times after which the step's waveform is reported, the step starting at 3 ns
CM_STEP_TIMES = [3.25e-9, 3.5e-9, 3.75e-9, 4e-9, 4.5e-9, 5e-9, 6e-9, 8e-9, 12e-9, 20e-9, 27e-9]


def cm_step(design: cell.Design, corner: str, folder: Path, step: float = 5e-6) -> dict:
    """The common mode's response to a current step into both outputs: its peak, the undershoot after it and what
    is left at the end, each of the last two as a share of the peak. The slow loop's DC gain returns the common
    mode to its start."""
    values = run(cm_step_deck(design, corner, step), folder, f"common-mode step at {corner}")
    where = f"common-mode step at {corner} in {folder}"
    start, top, bottom = (need(values, name, where) for name in ("start", "top", "bottom"))
    final, mid = need(values, "final", where), need(values, "mid", where)
    peak = top - start
    if peak <= 0:
        raise CellError(f"{where}: a positive current step moved the common mode by {peak * 1e3:.2f} mV at most")
    samples = [[time * 1e9, (need(values, f"at{index}", where) - start) * 1e3]
               for index, time in enumerate(CM_STEP_TIMES)]
    return {"peak_mv": peak * 1e3, "undershoot": max(start - bottom, 0.0) / peak, "left": abs(final - start) / peak,
            "drift_mv": abs(final - mid) * 1e3, "step_ua": step * 1e6, "samples_ns_mv": samples}


# Cell with its outputs held

def held_deck(design: cell.Design, corner: str, title: str, inputs: str) -> str:
    """The cell at code 512 with RST released and the given RF and LO sources. A source joins the outputs and
    reads the difference current, and the CMFB holds the common mode; the text ends where the control block
    begins."""
    text = f"{title}\n" + header(corner) + cell.subcircuit(design) + inputs
    lines = [line for line in sources(design, 512, reset=False).splitlines()
             if not line.startswith(("VRFP", "VRFN", "VLOP", "VLON"))]
    text += "\n".join(lines) + "\n"
    return text + HOLD + cell.instance() + "\n.control\n"


# Pulse transient

def pulse_deck(design: cell.Design, corner: str, amplitude: float, tau_m: float, centre: float, end: float) -> str:
    """The synchronized pulses of the pulse bench with the outputs joined, once with RF and once with RF inverted;
    each run writes the difference current."""
    shape = ("(1 - 4*pi*((time - {centre})/{width})^2)*exp(-2*pi*((time - {centre})/{width})^2)")
    inputs = f".param rf_sign=1 height={amplitude:g} width={tau_m:g} centre={centre:g}\n"
    inputs += f"BRFP RFP 0 V={RF_CM:g} + {{rf_sign*height/2}}*{shape}\n"
    inputs += f"BRFN RFN 0 V={RF_CM:g} - {{rf_sign*height/2}}*{shape}\n"
    inputs += f"BLOP LOP 0 V={LO_CM:g} + {{height/2}}*{shape}\n"
    inputs += f"BLON LON 0 V={LO_CM:g} - {{height/2}}*{shape}\n"
    text = held_deck(design, corner, "sizing pulse transient", inputs)
    text += "set wr_singlescale\n"
    for sign, name in ((1, "plus"), (-1, "minus")):
        text += f"alterparam rf_sign = {sign}\nreset\ntran 5p {end:g}\nlet difference = {HELD_DIFFERENCE}\n"
        text += f"wrdata pulse_{name}.txt difference\ndestroy all\n"
    text += "echo pulse = 1\n"
    return text + ".endc\n.end\n"


def pulse_current(design: cell.Design, corner: str, folder: Path, amplitude: float, tau_m: float, centre: float,
                  end: float) -> dict:
    """The differential output current I(DN) - I(DP) of the pulse, as half the difference of the runs with RF and
    with RF inverted, so the DC offset current drops out."""
    values = run(pulse_deck(design, corner, amplitude, tau_m, centre, end), folder,
                 f"pulse transient at {corner}")
    need(values, "pulse", f"pulse transient at {corner}")
    t, current, _ = paired(read_columns(folder / "pulse_plus.txt", 2), read_columns(folder / "pulse_minus.txt", 2),
                           f"pulse transient at {corner} in {folder}")
    return {"t": t.tolist(), "current": current.tolist()}


# DC multiplier gain

def dc_gain_deck(design: cell.Design, corner: str, step: float) -> str:
    """The cell with DC inputs of +-step on RF and LO in the four pairings, the outputs joined."""
    if not 0 < step < 0.05:
        raise CellError(f"a DC step of {step:g} V is not a small signal")
    inputs = ".param rf_in=0 lo_in=0\n"
    inputs += (f"VRFP RFP 0 {{{RF_CM:g} + rf_in/2}}\nVRFN RFN 0 {{{RF_CM:g} - rf_in/2}}\n"
               f"VLOP LOP 0 {{{LO_CM:g} + lo_in/2}}\nVLON LON 0 {{{LO_CM:g} - lo_in/2}}\n")
    text = held_deck(design, corner, "sizing DC multiplier gain", inputs)
    for index, (rf_sign, lo_sign) in enumerate(((1, 1), (1, -1), (-1, 1), (-1, -1))):
        text += (f"alterparam rf_in = {rf_sign * step:g}\nalterparam lo_in = {lo_sign * step:g}\nreset\nop\n"
                 f"let held{index} = {HELD_DIFFERENCE}\nprint held{index}\n")
    return text + ".endc\n.end\n"


def dc_gain(design: cell.Design, corner: str, folder: Path, step: float = 0.005) -> float:
    """d2 (I(DN) - I(DP)) / (d v_rf d v_lo) of the whole cell at DC, from four operating points."""
    values = run(dc_gain_deck(design, corner, step), folder, f"DC multiplier gain at {corner}")
    where = f"DC multiplier gain at {corner} in {folder}"
    held = [need(values, f"held{index}", where) for index in range(4)]
    return (held[0] - held[1] - held[2] + held[3]) / (4 * step * step)
