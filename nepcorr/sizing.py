"""Correlator sizing"""

from __future__ import annotations

import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from nepcorr import cell, cellsim, gmid, pulse

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "sizing"
OUTPUT = ROOT / "build" / "sizing.json"

CORNERS = list(gmid.CORNERS)
WINDOW = 5e-9
PERIOD = 6.5e-9
WINDOW_START = 1.25e-9
WINDOW_END = 6.25e-9
CENTRE = 3.75e-9
CLEAR = 0.975e-9
CLEAR_SMALL = 0.02
CLEAR_HELD_END = 1.2e-9
VPP = 0.144
SEEDS = 30
BOLTZMANN = 1.380649e-23
NOISE_GAMMA = 1.0

# Budgets that the sizing must close at every corner
LIMITS = {
    "peak_margin": 1.4,
    "tau_o_ns": 20.0,
    "headroom_mv": 50.0,
    "bias_margin_v": 0.1,
    "dac_range_sigma": 5.0,
    "code_step_mv": 2.5,
    "residue_mv": 2.5,
    "supply_ma": 3.0,
    "dac_area_um2": 300.0,
    "dac_g_o_share": 0.10,
    "dac_c_eff_share": 0.03,
    "cm_undershoot": 0.30,
    "cm_left": 0.10,
    "cm_seeds_mv": 30.0,
    "quad_sigma_share": 0.05,
}

# Operating point of the plan
TAIL_CURRENT = 1.4e-3
QUAD_CURRENT = 125e-6
QUAD_VDS = 0.22
LOAD_VSD = 0.355
VCASN_TARGET = 1.675
FINGER_CURRENT = 25e-6

# Lengths of the CMFB loops' mirrors
FAST_MIRROR_L = 0.3
CMFB_MIRROR_L = 2.0

# Finger counts of the bleeds' reference, in the NMOS slave of IBIAS and in the PMOS diode
BLEED_REFERENCE_FINGERS = 8

# Smallest MiM unit that the mim_array primitive draws
CINT_SIDE_MIN = 2.0


class SizingError(RuntimeError):
    """A sizing step that can't be carried out."""


# Table lookups

# Folder of the gm/ID tables; None is the package's own
TABLES: Path | None = None


def tables(corner: str = "tt") -> tuple[gmid.Table, gmid.Table]:
    try:
        return gmid.load("nfet_01v8", corner, TABLES), gmid.load("pfet_01v8", corner, TABLES)
    except gmid.TableError as error:
        raise SizingError(f"gm/ID tables: {error}") from error


def width_for(table: gmid.Table, current: float, l: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
    """The width that carries `current` at the given bias."""
    return current / table.at("id", l, vgs, vds, vsb)


def width_at_gm_id(table: gmid.Table, current: float, l: float, gm_id: float, vds: float,
                   vsb: float = 0.0) -> tuple[float, float]:
    """Width and VGS of a device at a gm/ID target."""
    point = table.at_gm_id(l, gm_id, vds, vsb)
    return current / point["id"], point["vgs"]


def grid(value: float, step: float = 0.01) -> float:
    return round(max(value, step) / step) * step


def split(width: float, finger: float = 5.0) -> int:
    return max(1, math.ceil(width / finger - 1e-9))


# Sizes from the tables at tt

def choose(fine_ratio: float = 1 / 14, coarse_current: float = 1.687e-6, switch_pw: float = 13.5,
           cint_side: float = 2.5, tail_fingers: int = 61, bleed_slave_scale: float = 1.024,
           fast_sink_ratio: float = 2.639, quad_gm_id: float = 15.0, pcas_gm_id: float = 12.0) -> cell.Design:
    """Every size of the cell from the plan's currents and the tt tables."""
    nfet, pfet = tables("tt")
    design = cell.Design()
    notes = {}

    # IBIAS finger and tail: 25 uA a finger at gm/ID 12
    finger_w, finger_vgs = width_at_gm_id(nfet, FINGER_CURRENT, 0.5, 12.0, 0.3)
    finger_w = grid(finger_w)
    notes["finger"] = f"IBIAS finger {finger_w:.2f}/0.5 um at gm/ID 12, VGS {finger_vgs:.3f} V"

    # RF pair at gm/ID 8, low enough that its VGS leaves the pair VDS above the tail
    rf_current = TAIL_CURRENT / 2
    tail_v = 0.3
    for _ in range(3):
        rf_w, rf_vgs = width_at_gm_id(nfet, rf_current, 0.15, 8.0, 0.25, tail_v)
        tail_v = cellsim.RF_CM - rf_vgs
    rf_w = grid(rf_w, 0.05)
    rf_fingers = split(rf_w)

    # Fast CMFB loop: two pairs of one 25 uA tail finger each, each output against VCM, whose summed sensed halves
    # sink fast_sink_ratio times their current from each quad source. The pairs sit at gm/ID 11 and the mirrors at
    # gm/ID 7, at lengths that keep the sinks' mismatch a small share of the quad current.
    fast_tail_fingers = 1
    sensed = 2 * fast_tail_fingers * FINGER_CURRENT / 2
    fast_pair_w, _ = width_at_gm_id(nfet, sensed / 2, 0.5, 11.0, 0.3, 0.35)
    fast_diode_w, _ = width_at_gm_id(pfet, sensed, FAST_MIRROR_L, 7.0, 1.0)
    fast_sink_w, _ = width_at_gm_id(nfet, sensed, FAST_MIRROR_L, 7.0, 0.8)
    sink = replace(design, fast_tail_fingers=fast_tail_fingers, fast_sink_ratio=fast_sink_ratio).fast_sink_current
    notes["fast"] = f"fast CMFB sinks {sink * 1e6:.1f} uA from each quad source at balance"

    # Bleeds take all but the quad current, and also carry the fast loop's sinks: 25 uA fingers against 28 of tail
    bleed_out = 23 + round(sink / FINGER_CURRENT)
    quad_pair = QUAD_CURRENT
    bleed_w, _ = width_at_gm_id(pfet, FINGER_CURRENT, 0.5, 5.0, 0.5)
    bleed_w = grid(bleed_w)

    # Quad at its gm/ID target, which sets the quad's source node
    device_current = quad_pair / 2
    x_node = cellsim.LO_CM - 0.85
    for _ in range(3):
        quad_w, quad_vgs = width_at_gm_id(nfet, device_current, 0.5, quad_gm_id, QUAD_VDS, x_node)
        x_node = cellsim.LO_CM - quad_vgs
    quad_w = grid(quad_w, 0.04)

    # NMOS cascode wide enough that its gate sits at VCASN_TARGET over the quad's VDS target
    drain = x_node + QUAD_VDS
    ncas_vgs = VCASN_TARGET - drain
    ncas_w = grid(width_for(nfet, quad_pair, 0.3, ncas_vgs, cellsim.VCM - drain, drain), 0.02)
    notes["ncas"] = f"NMOS cascode VGS {ncas_vgs:.3f} V over a quad drain of {drain:.3f} V"

    # VCASN from a PMOS in triode, gate at VSS
    vcasn_w = grid(width_for(pfet, FINGER_CURRENT, 0.5, cellsim.VDD, cellsim.VDD - VCASN_TARGET))

    # Loads at gm/ID 8 carry the quad current less the DAC's mean share
    fine_current = coarse_current * fine_ratio / 4
    dac_total = 15 * coarse_current + 63 * fine_current
    load_current = quad_pair - dac_total / 2
    load_w, _ = width_at_gm_id(pfet, load_current, 0.5, 8.0, LOAD_VSD)
    load_w = grid(load_w, 0.08)

    # PMOS cascode at its gm/ID target with its source at the load drain
    pcas_w, pcas_vsg = width_at_gm_id(pfet, quad_pair, 0.3, pcas_gm_id, cellsim.VDD - LOAD_VSD - cellsim.VCM, LOAD_VSD)
    pcas_w = grid(pcas_w, 0.04)

    # VCASP diode: VSG of the cascode plus the load's VSD target
    vcasp_target = cellsim.VDD - LOAD_VSD - pcas_vsg
    vcasp_w = grid(width_for(pfet, FINGER_CURRENT, 0.5, cellsim.VDD - vcasp_target, cellsim.VDD - vcasp_target))
    notes["vcasp"] = f"VCASP target {vcasp_target:.3f} V"

    # Slow CMFB loop: triode fingers of 1 by 2 um, cascodes of four gm/ID-12 fingers and a 1:1 PMOS mirror at
    # L = 2 um and gm/ID 5.5, sized so that their mismatch moves the output common mode by about 10 mV at 1 sigma
    triode_w, triode_l = 1.0, 2.0
    cmfb_n_w, _ = width_at_gm_id(nfet, FINGER_CURRENT, 0.5, 12.0, 0.45, 0.1)
    cmfb_p_w, _ = width_at_gm_id(pfet, FINGER_CURRENT, CMFB_MIRROR_L, 5.5, 1.2)

    # VBCM's replica runs at 0.8 of a bleed finger, so that the triode fingers see 0.1 to 0.2 V and the cascodes'
    # drains keep their headroom under the PMOS mirror's VSG
    replica_share = 0.8

    # Trim DAC: coarse master of 4 units at the coarse current, fed from IBIAS
    dac_w, dac_l = 3.0, 1.0
    coarse_vsg = pfet.vgs_for_id(dac_l, coarse_current / dac_w, 0.25)
    coarse_slave_w = grid(width_for(nfet, 4 * coarse_current, 0.5, finger_vgs, cellsim.VDD - coarse_vsg), 0.01)
    coarse_slave_w = max(coarse_slave_w, 0.42)
    # Divide the fine current by repeating the slave's own device in the diode
    fine_diode_units = round(1 / fine_ratio)
    fine_diode_w = 0.42 * fine_diode_units

    design = replace(
        design, finger_w=finger_w, finger_l=0.5, tail_fingers=tail_fingers, rf_w=rf_w, rf_l=0.15,
        rf_fingers=rf_fingers, quad_w=quad_w, quad_l=0.5, quad_fingers=4, bleed_w=bleed_w, bleed_l=0.5,
        bleed_out=bleed_out, bleed_ref=BLEED_REFERENCE_FINGERS, bleed_ref_fingers=BLEED_REFERENCE_FINGERS,
        bleed_cascode_w=bleed_w, bleed_cascode_l=0.3, ncas_w=ncas_w, ncas_l=0.3,
        ncas_fingers=split(ncas_w), load_w=load_w, load_l=0.5, load_fingers=split(load_w, 8.0), pcas_w=pcas_w,
        pcas_l=0.3, pcas_fingers=split(pcas_w), vcasp_w=vcasp_w, vcasp_l=0.5, vcasn_w=vcasn_w, vcasn_l=0.5,
        triode_w=triode_w, triode_l=triode_l, cmfb_n_w=grid(cmfb_n_w), cmfb_n_l=0.5, cmfb_n_fingers=4, replica_share=replica_share,
        cmfb_p_w=grid(cmfb_p_w, 0.04), cmfb_p_l=CMFB_MIRROR_L, fast_pair_w=grid(fast_pair_w),
        fast_pair_l=0.5, fast_tail_fingers=fast_tail_fingers, fast_diode_w=grid(fast_diode_w), fast_diode_l=FAST_MIRROR_L,
        fast_sink_w=grid(fast_sink_w), fast_sink_l=FAST_MIRROR_L, fast_sink_ratio=fast_sink_ratio, cint_w=cint_side,
        cint_l=cint_side, switch_pw=switch_pw, switch_nw=2.0, switch_l=0.15, switch_fingers=2, dac_w=dac_w,
        dac_l=dac_l, bleed_slave_scale=bleed_slave_scale, dac_coarse_slave_w=coarse_slave_w, dac_coarse_slave_l=0.5, fine_diode_w=fine_diode_w,
        fine_diode_units=fine_diode_units, fine_diode_l=2.0, dac_fine_slave_w=0.42, dac_fine_slave_l=2.0, notes=notes)
    return design


# Multiplier gain

def product_current(transfer: dict, bleed: float, v_rf: np.ndarray, v_lo: np.ndarray) -> np.ndarray:
    """The differential output current I(DN) - I(DP) for input waveforms, from the DC transfers."""
    quad = RegularGridInterpolator((transfer["i_pair"], transfer["v_lo"]), transfer["quad_difference"],
                                   bounds_error=True)
    # A pair whose RF device carries less than the bleed is cut off, and the bleed's cascode drops out
    pair_a = np.maximum(np.interp(v_rf, transfer["v_rf"], transfer["rf_a"]) - bleed, 0.0)
    pair_b = np.maximum(np.interp(v_rf, transfer["v_rf"], transfer["rf_b"]) - bleed, 0.0)
    low, high = transfer["i_pair"][0], transfer["i_pair"][-1]
    if np.any(pair_a > high) or np.any(pair_b > high):
        raise SizingError(f"the pulse drives a quad pair outside the swept {low * 1e6:.0f} to "
                          f"{high * 1e6:.0f} uA")
    # Pair B sends its LON device to DN
    return quad(np.column_stack([pair_a, v_lo])) + quad(np.column_stack([pair_b, -v_lo]))


def pulse_gain(transfer: dict, bleed: float, tau_m: float, vpp: float = VPP) -> dict:
    """K for the synchronized pulse: the output charge over the integral of the input product."""
    t = np.linspace(CENTRE - 2e-9, CENTRE + 2e-9, 4001)
    v_rf = pulse.waveform(t, vpp, tau_m, CENTRE)
    v_lo = pulse.waveform(t, vpp, tau_m, CENTRE)
    current = product_current(transfer, bleed, v_rf, v_lo)
    charge = np.trapezoid(current, t)
    product = np.trapezoid(v_rf * v_lo, t)
    return {"k": charge / product, "t": t, "current": current, "charge": charge, "product": product}


def small_signal_gain(transfer: dict, bleed: float, step: float = 0.005) -> float:
    """d2 I / (d v_rf d v_lo) at the bias point, from the same transfers."""
    values = {}
    for rf_sign in (-1, 1):
        for lo_sign in (-1, 1):
            values[(rf_sign, lo_sign)] = product_current(
                transfer, bleed, np.array([rf_sign * step]), np.array([lo_sign * step]))[0]
    return (values[(1, 1)] - values[(1, -1)] - values[(-1, 1)] + values[(-1, -1)]) / (4 * step * step)


def table_gain(corner: str, point: dict, design: cell.Design) -> float:
    """gm_RF dgm_LO/dI_pair from the tables at the cell's bias."""
    nfet, _ = tables(corner)
    rf = point["devices"]["MRFP"]
    quad = point["devices"]["MQ1"]
    nodes = point["nodes"]
    gm_rf = rf["gm"]
    vgs = cellsim.LO_CM - nodes["XA"]
    vds = nodes["DN"] - nodes["XA"]
    vsb = nodes["XA"]
    width = design.quad_w
    delta = 0.005
    gm_high = nfet.at("gm", design.quad_l, vgs + delta, vds, vsb) * width
    gm_low = nfet.at("gm", design.quad_l, vgs - delta, vds, vsb) * width
    id_high = nfet.at("id", design.quad_l, vgs + delta, vds, vsb) * width
    id_low = nfet.at("id", design.quad_l, vgs - delta, vds, vsb) * width

    # One device's gm against the pair current, which is twice the device's
    return gm_rf * (gm_high - gm_low) / (2 * (id_high - id_low))


# Mismatch estimate

def mismatch_coefficients() -> dict[str, float]:
    """The kit's VT mismatch coefficients in V um."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"can't read {path}: {error}") from error
    found = {}
    for kind, model in (("nmos", "nfet_01v8"), ("pmos", "pfet_01v8")):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SizingError(f"{path} gives no VT mismatch coefficient for {model}")
        found[kind] = float(match.group(1))
    return found


def sigma_vt(coefficient: float, device: cell.Device) -> float:
    """The kit's VT sigma of one device, with its length and width terms."""
    w, l = device.w, device.l
    base = coefficient / math.sqrt(w * l)
    return base * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def pelgrom_sigma(design: cell.Design, point: dict) -> dict[str, float]:
    """Sigma of the untrimmed difference current from the devices' gm and VT sigma."""
    coefficients = mismatch_coefficients()
    devices = {device.name: device for device in cell.devices(design)}

    def term(name: str) -> float:
        device = devices[name]
        return point["devices"][name]["gm"] * sigma_vt(coefficients[device.kind], device)

    # Each quad pair splits by the VT difference of its two devices, and the loads by theirs
    quad = math.sqrt(term("MQ1") ** 2 + term("MQ2") ** 2 + term("MQ3") ** 2 + term("MQ4") ** 2)
    loads = math.hypot(term("MLP"), term("MLN"))

    # DAC at code 512: the coarse MSB's fingers against every other finger
    dac = math.sqrt(sum(term(f"MDAC{bit}") ** 2 for bit in range(cell.BITS)))
    total = math.sqrt(quad ** 2 + loads ** 2 + dac ** 2)
    return {"quad": quad, "loads": loads, "dac": dac, "total": total}


# Output conductance by device

def conductance_parts(point: dict, dac_g: float) -> dict[str, float]:
    """Each output's conductance through its two cascodes and across the open switch."""
    devices = point["devices"]

    def cascoded(cascode: str, below: float) -> float:
        c = devices[cascode]
        r_c = 1 / c["gds"]
        r_s = 1 / below
        return 1 / (r_c + r_s + (c["gm"] + c["gmbs"]) * r_c * r_s)

    quad = devices["MQ1"]["gds"] + devices["MQ3"]["gds"]
    load = devices["MLN"]["gds"]
    nmos = cascoded("MCNN", quad)
    pmos_load = cascoded("MCPN", load)
    pmos_all = cascoded("MCPN", load + dac_g)
    switch = 2 * (devices["MSWN"]["gds"] + devices["MSWP"]["gds"])
    return {"quad and NMOS cascode": nmos, "load and PMOS cascode": pmos_load,
            "trim DAC through the PMOS cascode": pmos_all - pmos_load, "reset switch (open)": switch,
            "sum": nmos + pmos_all + switch}


# One corner

@dataclass
class Job:
    kind: str
    corner: str
    folder: str
    options: dict


def run_job(design: cell.Design, job: Job):
    folder = Path(job.folder)
    if job.kind == "op":
        return cellsim.operating_point(design, job.corner, folder, **job.options)
    if job.kind == "ac":
        return cellsim.admittance(design, job.corner, folder, **job.options)
    if job.kind == "switch":
        return cellsim.switch_resistance(design, job.corner, folder)
    if job.kind == "cm":
        return cellsim.cm_step(design, job.corner, folder)
    if job.kind == "pulse":
        return cellsim.pulse_current(design, job.corner, folder, **job.options)
    if job.kind == "dc_gain":
        return cellsim.dc_gain(design, job.corner, folder, **job.options)
    if job.kind == "clear":
        return cellsim.clear(design, job.corner, folder, **job.options)
    raise SizingError(f"unknown run {job.kind}")


def run_all(design: cell.Design, jobs: list[Job], workers: int) -> list:
    if workers <= 1:
        return [run_job(design, job) for job in jobs]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_job, [design] * len(jobs), jobs))


def simulate(design: cell.Design, folder: Path, workers: int, choice: pulse.PulseChoice, seeds: int = 0) -> dict:
    """Every run of every corner; the mismatch seeds only where asked."""
    jobs: list[Job] = []
    for corner in CORNERS:
        base = folder / corner
        jobs.append(Job("op", corner, str(base / "op"), {}))
        jobs.append(Job("op", corner, str(base / "op_open"), {"held": True, "reset": False}))
        jobs.append(Job("op", corner, str(base / "op_low"), {"rf_cm": cellsim.RF_CM - 0.05}))
        jobs.append(Job("op", corner, str(base / "op_high"), {"rf_cm": cellsim.RF_CM + 0.05}))
        for code in (0, 512, 1023):
            jobs.append(Job("ac", corner, str(base / f"ac_{code}"), {"code": code}))
        jobs.append(Job("ac", corner, str(base / "ac_nodac"), {"dac": False}))
        jobs.append(Job("ac", corner, str(base / "ac_nocint"), {"cint": False}))
        jobs.append(Job("switch", corner, str(base / "switch"), {}))
        jobs.append(Job("cm", corner, str(base / "cm"), {}))
        for seed in range(1, seeds + 1):
            jobs.append(Job("op", corner, str(base / f"seed{seed}"), {"seed": seed, "held": True, "reset": False}))
    results = run_all(design, jobs, workers)
    raw: dict = {corner: {"seeds": []} for corner in CORNERS}
    for job, result in zip(jobs, results):
        name = Path(job.folder).name
        if name.startswith("seed"):
            raw[job.corner]["seeds"].append(result)
        else:
            raw[job.corner][name] = result

    # Transfers and DAC need the corner's operating point
    for corner in CORNERS:
        point = raw[corner]["op"]
        raw[corner]["transfer"] = cellsim.transfer(design, corner, point, folder / corner / "transfer")
        raw[corner]["dac"] = cellsim.dac_currents(design, corner, point, folder / corner / "dac")

    # Pulse transients with the outputs joined, so the CMFB holds their common mode as in the benches
    jobs = []
    for corner in CORNERS:
        jobs.append(Job("pulse", corner, str(folder / corner / "pulse"),
                        {"amplitude": pulse.amplitude_for_pp(VPP), "tau_m": choice.tau_m, "centre": CENTRE,
                         "end": WINDOW_END}))
        jobs.append(Job("dc_gain", corner, str(folder / corner / "dc_gain"), {}))
    for job, result in zip(jobs, run_all(design, jobs, workers)):
        raw[job.corner][job.kind] = result

    # Clears from a small difference and from each corner's own held value, with G from the corner's DC point
    jobs = []
    for corner in CORNERS:
        g = raw[corner]["op"]["nodes"]["G"]
        jobs.append(Job("clear", corner, str(folder / corner / "clear_small"), {"start": CLEAR_SMALL, "g": g}))
        jobs.append(Job("clear", corner, str(folder / corner / "clear_held"),
                        {"start": abs(held_at_clear(raw[corner])), "g": g, "end": CLEAR_HELD_END}))
    for job, result in zip(jobs, run_all(design, jobs, workers)):
        raw[job.corner][Path(job.folder).name] = result
    return raw


def window_current(transient: dict) -> tuple[np.ndarray, np.ndarray]:
    """The held transient's difference current inside the window, zero at its two ends."""
    t_pulse = np.array(transient["t"])
    current_pulse = np.array(transient["current"])
    inside = (t_pulse > WINDOW_START) & (t_pulse < WINDOW_END)
    t = np.concatenate([[WINDOW_START], t_pulse[inside], [WINDOW_END]])
    current = np.concatenate([[0.0], current_pulse[inside], [0.0]])
    return t, current


def output_tau(corner_raw: dict) -> float:
    """tau_o at the code where it is least, of codes 0, 512 and 1023."""
    return min(corner_raw[f"ac_{code}"]["tau_o"] for code in (0, 512, 1023))


def held_at_clear(corner_raw: dict) -> float:
    """The leaky integrator's end value of the window, leaked on to the start of the clear."""
    ac = corner_raw["ac_512"]
    tau_o = output_tau(corner_raw)
    t, current = window_current(corner_raw["pulse"])
    end_value = pulse.leaky_response(t, current, ac["c_eff"], tau_o)[-1]
    return float(end_value * math.exp(-(PERIOD - WINDOW_END) / tau_o))


def corner_figures(design: cell.Design, corner: str, raw: dict, choice: pulse.PulseChoice) -> dict:
    """The budgets of one corner from its runs."""
    point = raw["op"]
    devices = point["devices"]
    nodes = point["nodes"]
    ac = raw["ac_512"]
    c_eff, g_o = ac["c_eff"], ac["g_o"]
    tau_o = output_tau(raw)
    figures: dict = {"corner": corner}

    # Currents
    bleed = devices["MBA"]["id"]
    quad_side = devices["MQ1"]["id"] + devices["MQ2"]["id"]
    figures["tail_ua"] = devices["MTAIL"]["id"] * 1e6
    figures["fast_sink_ua"] = devices["MNSA"]["id"] * 1e6
    figures["bleed_ua"] = bleed * 1e6
    figures["quad_side_ua"] = quad_side * 1e6
    figures["tail_rf_cm_ua"] = [raw[name]["devices"]["MTAIL"]["id"] * 1e6 for name in ("op_low", "op_high")]
    figures["quad_side_rf_cm_ua"] = [raw[name]["devices"]["MQ1"]["id"] * 1e6 + raw[name]["devices"]["MQ2"]["id"] * 1e6
                                     for name in ("op_low", "op_high")]

    # Output conductance and capacitance
    nodac = raw["ac_nodac"]
    dac_g = raw["dac"]["g_yp"]
    figures["g_o_us"] = g_o * 1e6
    figures["g_o_parts_us"] = {name: value * 1e6 for name, value in
                               conductance_parts(raw["op_open"], dac_g).items()}
    figures["g_o_without_dac_us"] = nodac["g_o"] * 1e6
    figures["c_eff_ff"] = c_eff * 1e15
    figures["c_eff_without_dac_ff"] = nodac["c_eff"] * 1e15
    figures["c_int_ff"] = (c_eff - raw["ac_nocint"]["c_eff"]) * 1e15
    figures["tau_o_ns"] = tau_o * 1e9
    figures["tau_o_codes_ns"] = {code: raw[f"ac_{code}"]["tau_o"] * 1e9 for code in (0, 512, 1023)}
    figures["dac_g_yp_us"] = dac_g * 1e6
    figures["dac_c_yp_ff"] = raw["dac"]["c_yp"] * 1e15
    # Take the DAC's share of g_o from the parts, because without the DAC's current the CMFB moves the loads'
    # operating point, and the AC run without the DAC then differs by more than the DAC's own conductance
    parts = figures["g_o_parts_us"]
    figures["dac_g_o_share"] = parts["trim DAC through the PMOS cascode"] / parts["sum"]
    figures["dac_c_eff_share"] = 1 - nodac["c_eff"] / c_eff
    figures["dac_area_um2"] = cell.gate_area(design, "trim DAC")

    # Headroom and bias nodes, at the RF common mode and 50 mV either side
    figures["headroom_mv"] = {group: [value * 1e3, name] for group, (value, name) in cellsim.headroom(point).items()}
    figures["headroom_rf_cm_mv"] = [cellsim.headroom(raw[name])["any"][0] * 1e3 for name in ("op_low", "op_high")]
    figures["headroom_rf_cm_device"] = [cellsim.headroom(raw[name])["any"][1] for name in ("op_low", "op_high")]
    figures["output_cm_rf_cm_v"] = [(raw[name]["nodes"]["OUTP"] + raw[name]["nodes"]["OUTN"]) / 2
                                    for name in ("op_low", "op_high")]
    figures["bias_nodes_v"] = {node: nodes[node] for node in cell.BIAS_NODES}
    figures["bias_margin_v"] = min(cellsim.bias_margins(point).values())
    figures["output_cm_v"] = (nodes["OUTP"] + nodes["OUTN"]) / 2
    figures["tail_v"] = nodes["TAIL"]
    figures["quad_source_v"] = nodes["XA"]
    figures["cm_step"] = raw["cm"]

    # Multiplier gain for the pulse from the held transient, and from the DC transfers for comparison
    transient = raw["pulse"]
    t, current = window_current(transient)
    integral = pulse.correlation_integral(VPP, choice.tau_m)
    k = np.trapezoid(current, t) / integral
    if not k > 0:
        raise SizingError(f"{corner}: the pulse transient gave a gain of {k:g} A/V2, which must be positive")
    figures["k_transient_ma_v2"] = k * 1e3
    figures["k_pulse_ma_v2"] = pulse_gain(raw["transfer"], bleed, choice.tau_m)["k"] * 1e3
    figures["k_small_ma_v2"] = small_signal_gain(raw["transfer"], bleed) * 1e3
    figures["k_dc_ma_v2"] = raw["dc_gain"] * 1e3
    figures["k_tables_ma_v2"] = table_gain(corner, point, design) * 1e3
    figures["v_ideal_mv"] = k * integral / (2 * c_eff) * 1e3

    # Leaky integrator over the window with the transient's current
    response = pulse.leaky_response(t, current, c_eff, tau_o)
    figures["peak_mv"] = pulse.peak(response) * 1e3
    figures["held_fraction"] = pulse.held_fraction(t, response, WINDOW_END)
    figures["peak_margin"] = figures["peak_mv"] / 100.0

    # Reset switch: the cell's clear of the held value, and the trimmed current through R_on
    r_on = raw["switch"]
    figures["r_on_ohm"] = r_on
    figures["r_on_c_eff_ns"] = r_on * c_eff * 1e9
    figures["clear_tau_ns"] = cellsim.clear_time_constant(raw["clear_small"]) * 1e9
    figures["held_to_clear_mv"] = raw["clear_held"]["start_v"] * 1e3
    residue_clear = abs(cellsim.clear_left(raw["clear_held"], CLEAR))
    figures["clear_left_mv"] = residue_clear * 1e3

    # Trim DAC figures
    dac = raw["dac"]
    difference = dac["difference"]
    steps = np.diff(difference)
    unit = (difference[-1] - difference[0]) / (2 * (len(difference) - 1))
    fine_step = dac["bit_steps"][0] / 2
    coarse_step = dac["bit_steps"][design.fine_bits] / 2
    fine_range = sum(dac["bit_steps"][:design.fine_bits]) / 2
    figures["dac_unit_na"] = unit * 1e9
    figures["dac_fine_step_na"] = fine_step * 1e9
    figures["dac_coarse_step_na"] = coarse_step * 1e9
    figures["dac_overlap"] = fine_range / coarse_step - 1
    figures["dac_range_ua"] = [difference[0] * 1e6, difference[-1] * 1e6]
    figures["dac_total_ua"] = dac["total"] * 1e6
    figures["dac_min_code_step_na"] = float(np.min(steps)) * 1e9 / 2
    figures["code_step_mv"] = pulse.code_step(fine_step, WINDOW, c_eff, tau_o) * 1e3
    figures["lsb_step_mv"] = pulse.code_step(unit, WINDOW, c_eff, tau_o) * 1e3
    figures["trimmed_residual_mv"] = 0.6 * figures["code_step_mv"]
    residue_trim = 2 * fine_step * r_on / 2
    figures["residue_mv"] = (residue_clear + residue_trim) * 1e3

    # Mismatch: the difference current with the outputs joined, and the common mode and quad current that the
    # CMFB leaves in each seed
    figures["sigma_pelgrom_ua"] = {name: value * 1e6 for name, value in pelgrom_sigma(design, point).items()}
    seeds = raw["seeds"]
    if seeds:
        delta = np.array([run["held_difference"] for run in seeds])
        quads = np.array([run["devices"]["MQ1"]["id"] + run["devices"]["MQ2"]["id"] for run in seeds])
        sigma = float(np.std(delta, ddof=1))
        mean = float(np.mean(delta))
        if not sigma > 0:
            raise SizingError(f"{corner}: the {len(seeds)} mismatch seeds gave one difference current, so "
                              "the mismatch is not on")
        figures["sigma_ua"] = sigma * 1e6
        figures["mean_ua"] = mean * 1e6
        figures["seeds"] = len(seeds)
        figures["quad_side_seeds_ua"] = [float(np.mean(quads)) * 1e6, float(np.std(quads, ddof=1)) * 1e6]
        # The quad current of both sides together, because the RF pair's offset only moves it between them
        both = [sum(run["devices"][name]["id"] for name in ("MQ1", "MQ2", "MQ3", "MQ4")) / 2 for run in seeds]
        quad_mean, quad_sigma, _ = spread(both)
        figures["quad_seeds_ua"] = [quad_mean * 1e6, quad_sigma * 1e6]
        figures["quad_sigma_share"] = quad_sigma / quad_mean
        common = [(run["nodes"]["OUTP"] + run["nodes"]["OUTN"]) / 2 - cellsim.VCM for run in seeds]
        cm_mean, cm_sigma, cm_worst = spread(common)
        figures["cm_seeds_mv"] = [cm_mean * 1e3, cm_sigma * 1e3]
        figures["cm_seeds_worst_mv"] = cm_worst * 1e3
        worst = max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))
        figures["untrimmed_3sigma_mv"] = pulse.dc_step_response(worst, WINDOW, c_eff, tau_o) * 1e3
        span = min(abs(difference[0]), abs(difference[-1]))
        figures["dac_range_sigma"] = span / sigma
        figures["range_used_4p5sigma"] = 4.5 * sigma / span
    else:
        sigma = figures["sigma_pelgrom_ua"]["total"] * 1e-6
        figures["sigma_ua"] = None

    # Noise of one window from the loads and the quad devices of each output
    temperature = gmid.CORNERS[corner].temp + 273.15
    for side, load, quads in (("p", "MLP", ("MQ2", "MQ4")), ("n", "MLN", ("MQ1", "MQ3"))):
        gm = devices[load]["gm"] + sum(devices[name]["gm"] for name in quads)
        figures[f"noise_psd_{side}"] = 4 * BOLTZMANN * temperature * NOISE_GAMMA * gm
    figures["noise_mv"] = pulse.differential_window_noise_rms(
        figures["noise_psd_p"], figures["noise_psd_n"], c_eff, tau_o, WINDOW) * 1e3

    # Supply current by branch; the benches' IBIAS source hangs from VDD, so i(VDD) holds it already
    figures["supply_ma"] = point["supply"] * 1e3
    figures["supply_parts_ua"] = supply_parts(design, point)
    return figures


def spread(values) -> tuple[float, float, float]:
    """Mean, sample sigma, and the larger of abs(mean - 3 sigma) and abs(mean + 3 sigma)."""
    data = np.asarray(values, dtype=float)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise SizingError(f"a spread needs two or more finite values, not {len(data)}")
    mean, sigma = float(np.mean(data)), float(np.std(data, ddof=1))
    return mean, sigma, max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


def supply_parts(design: cell.Design, point: dict) -> dict[str, float]:
    """Current drawn from VDD by each part of the cell, and IBIAS."""
    parts: dict[str, float] = {}
    for device in cell.devices(design):
        # Count the PMOS sources at VDD and the NMOS drains there (the fast CMFB pair's VCM half)
        if (device.kind == "pmos" and device.source == "VDD") or (device.kind == "nmos" and device.drain == "VDD"):
            parts[device.part] = parts.get(device.part, 0.0) + abs(point["devices"][device.name]["id"]) * 1e6
    parts["IBIAS"] = design.ibias * 1e6
    return parts


# Budget lines

def under(value: float, limit: float) -> bool:
    """True when a figure misses a lower limit, NaN included."""
    return not value >= limit


def over(value: float, limit: float) -> bool:
    """True when a figure misses an upper limit, NaN included."""
    return not value <= limit


def closes(figures: dict, design: cell.Design) -> list[str]:
    """The budgets that do not close at this corner, each said plainly."""
    misses = []
    if under(figures["peak_margin"], LIMITS["peak_margin"]):
        misses.append(f"peak margin {figures['peak_margin']:.4g} is under {LIMITS['peak_margin']:g}")
    if under(figures["tau_o_ns"], LIMITS["tau_o_ns"]):
        misses.append(f"tau_o {figures['tau_o_ns']:.4g} ns is under {LIMITS['tau_o_ns']:g} ns")
    least = figures["headroom_mv"]["any"]
    if under(least[0], LIMITS["headroom_mv"]):
        misses.append(f"headroom {least[0]:.4g} mV ({least[1]}) is under {LIMITS['headroom_mv']:g} mV")
    for value, side in zip(figures["headroom_rf_cm_mv"], ("low", "high")):
        if under(value, LIMITS["headroom_mv"]):
            misses.append(f"headroom {value:.4g} mV with the RF common mode 50 mV {side} is under "
                          f"{LIMITS['headroom_mv']:g} mV")
    if under(figures["bias_margin_v"], LIMITS["bias_margin_v"]):
        misses.append(f"a bias node lies {figures['bias_margin_v'] * 1e3:.4g} mV from a rail, under "
                      f"{LIMITS['bias_margin_v'] * 1e3:g} mV")
    if figures.get("dac_range_sigma") is not None and under(figures["dac_range_sigma"], LIMITS["dac_range_sigma"]):
        misses.append(f"DAC range {figures['dac_range_sigma']:.4g} sigma is under {LIMITS['dac_range_sigma']:g}")
    if over(figures["code_step_mv"], LIMITS["code_step_mv"]):
        misses.append(f"code step {figures['code_step_mv']:.4g} mV is over {LIMITS['code_step_mv']:g} mV")
    if over(figures["residue_mv"], LIMITS["residue_mv"]):
        misses.append(f"residue {figures['residue_mv']:.4g} mV is over {LIMITS['residue_mv']:g} mV")
    if over(figures["supply_ma"], LIMITS["supply_ma"]):
        misses.append(f"supply {figures['supply_ma']:.4g} mA is over {LIMITS['supply_ma']:g} mA")
    step = figures["cm_step"]
    if over(step["undershoot"], LIMITS["cm_undershoot"]):
        misses.append(f"a 5 uA common-mode step undershoots by {step['undershoot'] * 100:.3g}% of its peak, over "
                      f"{LIMITS['cm_undershoot'] * 100:g}%")
    if over(step["left"], LIMITS["cm_left"]):
        misses.append(f"a 5 uA common-mode step leaves {step['left'] * 100:.3g}% of its peak, over "
                      f"{LIMITS['cm_left'] * 100:g}%")
    if figures.get("cm_seeds_worst_mv") is not None and over(figures["cm_seeds_worst_mv"], LIMITS["cm_seeds_mv"]):
        misses.append(f"the output common mode lies {figures['cm_seeds_worst_mv']:.4g} mV from VCM at mean +- 3 "
                      f"sigma, over {LIMITS['cm_seeds_mv']:g} mV")
    if figures.get("quad_sigma_share") is not None and over(figures["quad_sigma_share"], LIMITS["quad_sigma_share"]):
        misses.append(f"the quad current's sigma is {figures['quad_sigma_share'] * 100:.3g}% of its mean, over "
                      f"{LIMITS['quad_sigma_share'] * 100:g}%")
    if over(figures["dac_area_um2"], LIMITS["dac_area_um2"]):
        misses.append(f"DAC device area {figures['dac_area_um2']:.4g} um2 is over {LIMITS['dac_area_um2']:g} um2")
    if over(figures["dac_g_o_share"], LIMITS["dac_g_o_share"]):
        misses.append(f"the DAC adds {figures['dac_g_o_share'] * 100:.4g}% of g_o, over "
                      f"{LIMITS['dac_g_o_share'] * 100:g}%")
    if over(figures["dac_c_eff_share"], LIMITS["dac_c_eff_share"]):
        misses.append(f"the DAC adds {figures['dac_c_eff_share'] * 100:.4g}% of C_eff, over "
                      f"{LIMITS['dac_c_eff_share'] * 100:g}%")
    return misses


def worst(figures_by_corner: dict[str, dict], key, lowest: bool = True) -> tuple[str, float]:
    """The corner with the least (or greatest) value of a figure."""
    if not figures_by_corner:
        raise SizingError("no corner to pick a worst from")
    values = {}
    for corner, figures in figures_by_corner.items():
        value = key(figures) if callable(key) else figures[key]
        if value is None or not math.isfinite(value):
            raise SizingError(f"{corner}: the figure has no value to compare")
        values[corner] = value
    corner = min(values, key=values.get) if lowest else max(values, key=values.get)
    return corner, values[corner]


# Sizing loop

# Starting point of the loop: the options that the last converged run ended with, so a run that changes nothing
# confirms them in one pass
START = {"fine_ratio": 1 / 14, "coarse_current": 1.687e-6, "switch_pw": 13.5, "cint_side": 2.5,
         "tail_fingers": 61, "bleed_slave_scale": 1.024, "fast_sink_ratio": 2.639}


def size(workers: int, folder: Path = BUILD, seeds: int = SEEDS, log=print) -> dict:
    """Choose, simulate, and adjust C_int, the switch and the DAC until the budgets close or the count runs out."""
    choice = pulse.choose_tau_m()
    options = dict(START)
    history = []
    for attempt in range(1, 8):
        design = choose(**options)
        log(f"sizing pass {attempt}: C_int side {options['cint_side']:.2f} um, switch PMOS "
            f"{options['switch_pw']:.1f} um, coarse unit target {options['coarse_current'] * 1e9:.0f} nA")
        raw = simulate(design, folder / f"pass{attempt}", workers, choice, seeds=0)
        figures = {corner: corner_figures(design, corner, raw[corner], choice) for corner in CORNERS}
        history.append({"options": dict(options), "peak_mv": {c: f["peak_mv"] for c, f in figures.items()}})
        changed = adjust(options, figures, design)
        if not changed:
            break
    design = choose(**options)
    log(f"final pass with {seeds} mismatch seeds at each corner")
    raw = simulate(design, folder / "final", workers, choice, seeds=seeds)
    figures = {corner: corner_figures(design, corner, raw[corner], choice) for corner in CORNERS}
    return {"design": design, "figures": figures, "choice": choice, "history": history, "options": options}


def adjust(options: dict, figures: dict[str, dict], design: cell.Design) -> bool:
    """Move the bleeds, C_int, the switch and the coarse unit once toward their budgets; False when nothing
    moved."""
    changed = False

    # Tail and bleeds: hit I_T at tt, and a bleed that leaves the quad current with the fast CMFB loop's sinks at
    # their balance, because the tail's low VDS and the mirrors' own errors move the difference of two large
    # currents
    typical = figures["tt"]
    tail = typical["tail_ua"] * 1e-6
    fingers = round(options["tail_fingers"] * TAIL_CURRENT / tail)
    tail_next = tail * fingers / options["tail_fingers"]
    bleed_wanted = tail_next / 2 - QUAD_CURRENT + design.fast_sink_current
    scale = round(options["bleed_slave_scale"] * bleed_wanted / (typical["bleed_ua"] * 1e-6), 3)
    if fingers != options["tail_fingers"] or abs(scale - options["bleed_slave_scale"]) > 0.002:
        options["tail_fingers"], options["bleed_slave_scale"] = fingers, scale
        changed = True

    # C_int: scale its side so the worst leaky peak lands at a margin of 1.5
    corner, margin = worst(figures, "peak_margin")
    if margin < LIMITS["peak_margin"] or margin > 1.7:
        f = figures[corner]
        c_int = f["c_int_ff"]
        parasitic = f["c_eff_ff"] - c_int
        wanted = f["c_eff_ff"] * margin / 1.5 - parasitic
        side = options["cint_side"] * math.sqrt(max(wanted, 4.0) / c_int)
        side = round(max(side, CINT_SIDE_MIN), 2)
        if abs(side - options["cint_side"]) >= 0.05:
            options["cint_side"] = side
            changed = True

    # Reset switch: widen until the residue is under its budget with room
    corner, residue = worst(figures, "residue_mv", lowest=False)
    if residue > 0.8 * LIMITS["residue_mv"]:
        options["switch_pw"] = round(options["switch_pw"] * 1.3, 1)
        changed = True

    # DAC: a range of 5 Pelgrom sigma at the worst corner, unless that puts the fine code step over 0.92 of
    # its budget
    _, span = worst(figures, lambda f: min(-f["dac_range_ua"][0], f["dac_range_ua"][1]))
    _, sigma = worst(figures, lambda f: f["sigma_pelgrom_ua"]["total"], lowest=False)
    _, step = worst(figures, "code_step_mv", lowest=False)
    scale = min(5.0 * sigma / span, 0.92 * LIMITS["code_step_mv"] / step)
    if abs(scale - 1) > 0.05:
        options["coarse_current"] = round(options["coarse_current"] * scale, 9)
        changed = True
    return changed


# Report

def table_rows(figures: dict, design: cell.Design, choice: pulse.PulseChoice) -> list[tuple[str, str]]:
    f = figures
    rows = [
        ("tau_m", f"{choice.tau_m * 1e9:.3f} ns"),
        ("tail current I_T", f"{f['tail_ua']:.0f} uA"),
        ("I_T at RF CM -50 / +50 mV", "{:.0f} / {:.0f} uA".format(*f["tail_rf_cm_ua"])),
        ("bleed current, each side", f"{f['bleed_ua']:.0f} uA"),
        ("fast CMFB sink, each side", f"{f['fast_sink_ua']:.1f} uA"),
        ("quad current, each side", f"{f['quad_side_ua']:.1f} uA"),
        ("quad current at RF CM -50 / +50 mV", "{:.1f} / {:.1f} uA".format(*f["quad_side_rf_cm_ua"])),
    ]
    if f.get("quad_side_seeds_ua"):
        rows.append(("quad current of one side over seeds, mean / sigma",
                     "{:.1f} / {:.2f} uA".format(*f["quad_side_seeds_ua"])))
        rows.append(("quad current, mean of both sides over seeds, mean / sigma",
                     "{:.1f} / {:.2f} uA ({:.1f}%)".format(*f["quad_seeds_ua"], f["quad_sigma_share"] * 100)))
        rows.append(("output common mode less VCM over seeds, mean / sigma",
                     "{:+.1f} / {:.2f} mV (worst of mean +- 3 sigma {:.1f} mV)".format(
                         *f["cm_seeds_mv"], f["cm_seeds_worst_mv"])))
    rows += [
        ("tail node", f"{f['tail_v']:.3f} V"),
        ("quad source node", f"{f['quad_source_v']:.3f} V"),
        ("output common mode", f"{f['output_cm_v']:.3f} V"),
    ]
    for node, voltage in f["bias_nodes_v"].items():
        rows.append((f"bias node {node}", f"{voltage:.3f} V ({min(voltage, cellsim.VDD - voltage) * 1e3:.0f} mV "
                                          "from a rail)"))
    for group, (value, name) in f["headroom_mv"].items():
        rows.append((f"least VDS - VDSAT, {group}", f"{value:.0f} mV ({name})"))
    rows.append(("least VDS - VDSAT at RF CM -50 / +50 mV", "{:.0f} mV ({}) / {:.0f} mV ({})".format(
        f["headroom_rf_cm_mv"][0], f["headroom_rf_cm_device"][0], f["headroom_rf_cm_mv"][1],
        f["headroom_rf_cm_device"][1])))
    rows.append(("output common mode at RF CM -50 / +50 mV", "{:.3f} / {:.3f} V".format(*f["output_cm_rf_cm_v"])))
    rows += [
        ("C_int (corner's MiM)", f"{f['c_int_ff']:.1f} fF"),
        ("C_eff", f"{f['c_eff_ff']:.1f} fF ({f['c_eff_without_dac_ff']:.1f} fF without the DAC)"),
    ]
    for name, value in f["g_o_parts_us"].items():
        rows.append((f"g_o, {name}", f"{value:.2f} uS"))
    rows += [
        ("g_o, each output (AC)", f"{f['g_o_us']:.2f} uS"),
        ("tau_o at codes 0 / 512 / 1023", " / ".join(f"{v:.1f}" for v in f["tau_o_codes_ns"].values()) + " ns"),
        ("DAC at a load drain", f"{f['dac_g_yp_us']:.3f} uS, {f['dac_c_yp_ff']:.2f} fF"),
        ("DAC share of g_o / of C_eff", f"{f['dac_g_o_share'] * 100:.1f}% / {f['dac_c_eff_share'] * 100:.2f}% "
                                        f"(budgets {LIMITS['dac_g_o_share'] * 100:g}% / "
                                        f"{LIMITS['dac_c_eff_share'] * 100:g}%)"),
        ("K, pulse transient / DC transfers", f"{f['k_transient_ma_v2']:.2f} / {f['k_pulse_ma_v2']:.2f} mA/V2"),
        ("K, DC of the cell / DC transfers / tables", f"{f['k_dc_ma_v2']:.2f} / {f['k_small_ma_v2']:.2f} / "
                                                       f"{f['k_tables_ma_v2']:.2f} mA/V2"),
        ("V_ideal", f"{f['v_ideal_mv']:.1f} mV"),
        ("leaky peak, margin over 100 mV", f"{f['peak_mv']:.1f} mV, {f['peak_margin']:.2f}"),
        ("held fraction at 6.25 ns", f"{f['held_fraction']:.3f}"),
        ("R_on, R_on C_eff", f"{f['r_on_ohm']:.0f} ohm, {f['r_on_c_eff_ns']:.3f} ns"),
        ("clear time constant from 20 mV (cell run)", f"{f['clear_tau_ns']:.3f} ns"),
        ("held value at the clear, left after 0.975 ns", f"{f['held_to_clear_mv']:.1f} mV, "
                                                         f"{f['clear_left_mv']:.4f} mV"),
        ("residue at 7.50 ns", f"{f['residue_mv']:.3f} mV"),
        ("DAC unit (LSB), fine step, coarse step", f"{f['dac_unit_na']:.1f}, {f['dac_fine_step_na']:.1f}, "
                                                    f"{f['dac_coarse_step_na']:.0f} nA"),
        ("DAC fine range over a coarse step", f"{1 + f['dac_overlap']:.2f}"),
        ("DAC range", "{:.1f} to {:.1f} uA".format(*f["dac_range_ua"])),
        ("code step (fine) / LSB step", f"{f['code_step_mv']:.2f} / {f['lsb_step_mv']:.2f} mV"),
        ("trimmed residual (0.6 code step)", f"{f['trimmed_residual_mv']:.2f} mV"),
        ("sigma dI, Pelgrom (quad, loads, DAC)", "{total:.2f} uA ({quad:.2f}, {loads:.2f}, {dac:.2f})".format(
            **f["sigma_pelgrom_ua"])),
    ]
    if f.get("sigma_ua") is not None:
        rows += [
            (f"sigma dI, {f['seeds']} seeds (mean)", f"{f['sigma_ua']:.2f} uA ({f['mean_ua']:+.2f} uA)"),
            ("untrimmed end value at 3 sigma", f"{f['untrimmed_3sigma_mv']:.0f} mV"),
            ("DAC range in sigma", f"{f['dac_range_sigma']:.1f}"),
            ("range used at 4.5 sigma", f"{f['range_used_4p5sigma']:.2f}"),
        ]
    rows += [
        ("noise of one window", f"{f['noise_mv']:.2f} mV rms"),
        ("CMFB, 5 uA step: peak, undershoot, left", f"{f['cm_step']['peak_mv']:.1f} mV, "
                                                    f"{f['cm_step']['undershoot']:.2f}, {f['cm_step']['left']:.3f}"),
        ("supply", f"{f['supply_ma']:.3f} mA (" + ", ".join(
            f"{name} {value:.0f} uA" for name, value in f["supply_parts_ua"].items()) + ")"),
    ]
    return rows


def print_corner(figures: dict, design: cell.Design, choice: pulse.PulseChoice, out=sys.stdout) -> None:
    rows = table_rows(figures, design, choice)
    width = max(len(name) for name, _ in rows)
    print(f"\n## corner {figures['corner']}\n", file=out)
    print(f"| {'quantity':<{width}} | value |", file=out)
    print(f"| {'-' * width} | --- |", file=out)
    for name, value in rows:
        print(f"| {name:<{width}} | {value} |", file=out)
    misses = closes(figures, design)
    for miss in misses:
        print(f"| {'DOES NOT CLOSE':<{width}} | {miss} |", file=out)
    if not misses:
        print(f"| {'budgets':<{width}} | all close at this corner |", file=out)


def print_cm_step(figures_by_corner: dict[str, dict], out=sys.stdout) -> None:
    """The common-mode step's waveform at the corner where it undershoots most."""
    corner, undershoot = worst(figures_by_corner, lambda f: f["cm_step"]["undershoot"], lowest=False)
    step = figures_by_corner[corner]["cm_step"]
    print(f"\n## common-mode step at {corner}, the corner of the largest undershoot ({undershoot:.2f})\n", file=out)
    print(f"A {step['step_ua']:g} uA step into each output at 3 ns, RST asserted; the peak is "
          f"{step['peak_mv']:.1f} mV.\n", file=out)
    print("| time (ns) | common mode above its start (mV) |", file=out)
    print("| --- | --- |", file=out)
    for time, value in step["samples_ns_mv"]:
        print(f"| {time:.2f} | {value:.1f} |", file=out)


def print_devices(design: cell.Design, out=sys.stdout) -> None:
    """Every device and capacitor of the cell, once, since sizes do not change with the corner."""
    print("\n## devices\n", file=out)
    print("| device | part | W (um) | L (um) | fingers |", file=out)
    print("| --- | --- | --- | --- | --- |", file=out)
    for device in cell.devices(design):
        print(f"| {device.name} | {device.part} | {device.w:g} | {device.l:g} | {device.fingers} |", file=out)
    for capacitor in cell.capacitors(design):
        print(f"| {capacitor.name} | {capacitor.part} (MiM) | {capacitor.w:g} | {capacitor.l:g} | 1 |", file=out)
    print(f"\ngate area {cell.gate_area(design):.0f} um2, of which the trim DAC {cell.gate_area(design, 'trim DAC'):.0f} "
          "um2", file=out)


def device_rows(design: cell.Design) -> list[dict]:
    rows = []
    for device in cell.devices(design):
        rows.append({"name": device.name, "part": device.part, "model": cell.MODELS[device.kind], "w": device.w,
                     "l": device.l, "fingers": device.fingers, "drain": device.drain, "gate": device.gate,
                     "source": device.source, "body": device.body})
    return rows


def summary(result: dict) -> dict:
    design = result["design"]
    choice = result["choice"]
    dac_area = cell.gate_area(design, "trim DAC")
    return {
        "generator": "nepcorr.sizing (make sizing)",
        "pulse": {"tau_m_ns": choice.tau_m * 1e9, "band_ghz": [choice.band_low / 1e9, choice.band_high / 1e9],
                  "energy_fraction": choice.energy_fraction,
                  "integral_v2s": pulse.correlation_integral(VPP, choice.tau_m),
                  "amplitude_mv": pulse.amplitude_for_pp(VPP) * 1e3},
        "design": {key: value for key, value in asdict(design).items() if key != "notes"},
        "notes": design.notes,
        "devices": device_rows(design),
        "capacitors": [asdict(capacitor) for capacitor in cell.capacitors(design)],
        "dac": {"structure": f"coarse {design.coarse_bits} bits of unit fingers at VDACC, fine "
                             f"{design.fine_bits} bits of unit fingers at VDACF, one PMOS steering pair and an "
                             "inverter for each bit",
                "unit_finger_um": [design.dac_w, design.dac_l], "area_um2": dac_area},
        "gate_area_um2": cell.gate_area(design),
        "corners": result["figures"],
        "misses": {corner: closes(figures, design) for corner, figures in result["figures"].items()},
        "history": result["history"],
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nepcorr.sizing", description="Size the correlator cell")
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        print("FAIL: ngspice is not on PATH", file=sys.stderr)
        return 1
    try:
        result = size(args.jobs, seeds=args.seeds)
    except (SizingError, cellsim.CellError, gmid.TableError, gmid.SimulationError, ValueError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    data = summary(result)
    choice = result["choice"]
    print(f"\npulse: tau_m {choice.tau_m * 1e9:.3f} ns, half-power band {choice.band_low / 1e9:.3f} to "
          f"{choice.band_high / 1e9:.3f} GHz, {choice.energy_fraction * 100:.1f}% of the energy within 1 to 3 GHz, "
          f"integral {data['pulse']['integral_v2s']:.4g} V2s at {VPP * 1e3:.0f} mV p-p")
    print(f"trim DAC: {data['dac']['structure']}, unit finger {result['design'].dac_w:g}/{result['design'].dac_l:g} um, "
          f"device area {data['dac']['area_um2']:.0f} um2")
    print_devices(result["design"])
    for corner in CORNERS:
        print_corner(result["figures"][corner], result["design"], choice)
    print_cm_step(result["figures"])
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1, default=float) + "\n")
    print(f"\nwrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
