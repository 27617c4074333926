"""Correlator cell netlist for the sizing runs"""

from __future__ import annotations

from dataclasses import dataclass, field

MODELS = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}
MIM = "sky130_fd_pr__cap_mim_m3_1"

PORTS = ["VDD", "VSS", "RFP", "RFN", "LOP", "LON", "OUTP", "OUTN", "RST", "RSTB"] + \
    [f"TRIM{bit}" for bit in range(10)] + ["IBIAS", "VCM"]

# Bias nodes whose distance from either rail the sizing reports
BIAS_NODES = ["IBIAS", "PBLEED", "G", "VCASP", "VCASN", "VBCM", "VDACC", "VDACF", "NFINE", "CMA", "CF", "NF"]

BITS = 10


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    part: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    fingers: int = 1

    @property
    def area(self) -> float:
        return self.w * self.l

    def line(self) -> str:
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {MODELS[self.kind]} "
                f"L={self.l:g} W={self.w:g} nf={self.fingers}")


@dataclass(frozen=True)
class Capacitor:
    name: str
    part: str
    top: str
    bottom: str
    w: float
    l: float

    def line(self) -> str:
        return f"X{self.name} {self.top} {self.bottom} {MIM} W={self.w:g} L={self.l:g}"


@dataclass
class Design:
    """Every size and ratio of the cell, in um and A."""

    ibias: float = 50e-6
    # IBIAS mirror finger, shared by the tail and the bias slaves
    finger_w: float = 2.5
    finger_l: float = 0.5
    ref_fingers: int = 2
    tail_fingers: int = 56
    bleed_ref_fingers: int = 2
    bleed_slave_scale: float = 1.0
    # RF pair and quad
    rf_w: float = 35.0
    rf_l: float = 0.15
    rf_fingers: int = 7
    quad_w: float = 12.0
    quad_l: float = 0.5
    quad_fingers: int = 4
    # Bleed PMOS mirror, cascode gates at VSS
    bleed_w: float = 2.5
    bleed_l: float = 0.5
    bleed_ref: int = 2
    bleed_out: int = 23
    bleed_cascode_w: float = 2.5
    bleed_cascode_l: float = 0.3
    # Cascodes and loads
    ncas_w: float = 10.0
    ncas_l: float = 0.3
    ncas_fingers: int = 2
    load_w: float = 60.0
    load_l: float = 0.5
    load_fingers: int = 8
    pcas_w: float = 40.0
    pcas_l: float = 0.3
    pcas_fingers: int = 4
    # Cascode bias branches
    vcasp_w: float = 2.0
    vcasp_l: float = 0.3
    vcasp_fingers: int = 1
    vcasp_slave_fingers: int = 1
    vcasn_w: float = 8.0
    vcasn_l: float = 0.5
    vcasn_slave_fingers: int = 1
    # CMFB, slow loop: a triode pair on the outputs against one on VCM, each under a common-gate NMOS, whose
    # difference a 1:1 PMOS mirror turns into G
    triode_w: float = 1.0
    triode_l: float = 2.0
    cmfb_n_w: float = 4.0
    cmfb_n_l: float = 0.5
    cmfb_n_fingers: int = 4
    cmfb_p_w: float = 12.0
    cmfb_p_l: float = 2.0
    replica_slave_fingers: int = 1
    # Share of a bleed finger's current in the replica that sets VBCM
    replica_share: float = 1.0
    # CMFB, fast loop: each output against VCM in a pair of its own, whose sensed currents sink from the quad
    # sources
    fast_pair_w: float = 2.0
    fast_pair_l: float = 0.5
    fast_tail_fingers: int = 1
    fast_diode_w: float = 3.0
    fast_diode_l: float = 0.3
    fast_sink_w: float = 1.0
    fast_sink_l: float = 0.3
    fast_sink_ratio: float = 2.64
    # Integrating capacitor, two anti-parallel halves
    cint_w: float = 2.7
    cint_l: float = 2.7
    cint_units: int = 2
    # Reset switch, transmission gate with half-size dummies
    switch_nw: float = 2.0
    switch_pw: float = 8.0
    switch_l: float = 0.15
    switch_fingers: int = 2
    # Trim DAC
    dac_w: float = 1.0
    dac_l: float = 2.0
    coarse_bits: int = 4
    dac_coarse_master: int = 4
    dac_fine_master: int = 4
    dac_coarse_slave_w: float = 0.5
    dac_coarse_slave_l: float = 0.5
    fine_diode_w: float = 2.5
    fine_diode_l: float = 0.5
    fine_diode_units: int = 1
    dac_fine_slave_w: float = 0.42
    dac_fine_slave_l: float = 1.0
    steer_w: float = 0.42
    steer_l: float = 0.15
    inverter_nw: float = 0.42
    inverter_pw: float = 0.84
    inverter_l: float = 0.15
    notes: dict = field(default_factory=dict)

    @property
    def fast_sink_current(self) -> float:
        """Current that each of the fast CMFB loop's sinks draws at balance: half of both pairs' tails, mirrored."""
        return self.ibias / self.ref_fingers * self.fast_tail_fingers * self.fast_sink_ratio

    @property
    def fine_bits(self) -> int:
        return BITS - self.coarse_bits

    def bit_fingers(self, bit: int) -> tuple[str, int]:
        """The sub-DAC of a bit and its count of unit fingers."""
        if bit < self.fine_bits:
            return "fine", 2 ** bit
        return "coarse", 2 ** (bit - self.fine_bits)


def _nmos(name, part, d, g, s, w, l, fingers=1, body="VSS"):
    return Device(name, "nmos", part, d, g, s, body, w, l, fingers)


def _pmos(name, part, d, g, s, w, l, fingers=1, body="VDD"):
    return Device(name, "pmos", part, d, g, s, body, w, l, fingers)


def devices(design: Design) -> list[Device]:
    """Every transistor of the cell, with its part of the plan's table."""
    d = design
    fw, fl = d.finger_w, d.finger_l
    out: list[Device] = []

    # Tail mirror and the IBIAS slaves of the bias branches
    out.append(_nmos("MNREF", "tail mirror", "IBIAS", "IBIAS", "VSS", fw * d.ref_fingers, fl, d.ref_fingers))
    out.append(_nmos("MTAIL", "tail mirror", "TAIL", "IBIAS", "VSS", fw * d.tail_fingers, fl, d.tail_fingers))
    out.append(_nmos("MNBLEED", "bias branches", "PBLEED", "IBIAS", "VSS",
                     round(fw * d.bleed_ref_fingers * d.bleed_slave_scale, 2), fl, d.bleed_ref_fingers))
    out.append(_nmos("MNCASP", "bias branches", "VCASP", "IBIAS", "VSS", fw * d.vcasp_slave_fingers, fl,
                     d.vcasp_slave_fingers))
    out.append(_nmos("MNCASN", "bias branches", "VCASN", "IBIAS", "VSS", fw * d.vcasn_slave_fingers, fl,
                     d.vcasn_slave_fingers))

    # RF pair
    out.append(_nmos("MRFP", "RF pair", "XA", "RFP", "TAIL", d.rf_w, d.rf_l, d.rf_fingers))
    out.append(_nmos("MRFN", "RF pair", "XB", "RFN", "TAIL", d.rf_w, d.rf_l, d.rf_fingers))

    # Bleed sources, cascode gates at VSS
    bw, bl = d.bleed_w, d.bleed_l
    cw, cl = d.bleed_cascode_w, d.bleed_cascode_l
    out.append(_pmos("MBREF", "bleed sources", "PBLEED_M", "PBLEED", "VDD", bw * d.bleed_ref, bl, d.bleed_ref))
    out.append(_pmos("MBREFC", "bleed sources", "PBLEED", "VSS", "PBLEED_M", cw * d.bleed_ref, cl, d.bleed_ref))
    for side, node in (("A", "XA"), ("B", "XB")):
        out.append(_pmos(f"MB{side}", "bleed sources", f"BLEED{side}", "PBLEED", "VDD", bw * d.bleed_out, bl,
                         d.bleed_out))
        out.append(_pmos(f"MB{side}C", "bleed sources", node, "VSS", f"BLEED{side}", cw * d.bleed_out, cl,
                         d.bleed_out))

    # LO quad: a product of RFP and LOP pulls DN, which is OUTN's side
    qw, ql, qf = d.quad_w, d.quad_l, d.quad_fingers
    out.append(_nmos("MQ1", "LO quad", "DN", "LOP", "XA", qw, ql, qf))
    out.append(_nmos("MQ2", "LO quad", "DP", "LON", "XA", qw, ql, qf))
    out.append(_nmos("MQ3", "LO quad", "DN", "LON", "XB", qw, ql, qf))
    out.append(_nmos("MQ4", "LO quad", "DP", "LOP", "XB", qw, ql, qf))

    # NMOS cascodes
    out.append(_nmos("MCNP", "NMOS cascodes", "OUTP", "VCASN", "DP", d.ncas_w, d.ncas_l, d.ncas_fingers))
    out.append(_nmos("MCNN", "NMOS cascodes", "OUTN", "VCASN", "DN", d.ncas_w, d.ncas_l, d.ncas_fingers))

    # Loads and PMOS cascodes
    out.append(_pmos("MLP", "loads", "YP", "G", "VDD", d.load_w, d.load_l, d.load_fingers))
    out.append(_pmos("MLN", "loads", "YN", "G", "VDD", d.load_w, d.load_l, d.load_fingers))
    out.append(_pmos("MCPP", "PMOS cascodes", "OUTP", "VCASP", "YP", d.pcas_w, d.pcas_l, d.pcas_fingers))
    out.append(_pmos("MCPN", "PMOS cascodes", "OUTN", "VCASP", "YN", d.pcas_w, d.pcas_l, d.pcas_fingers))

    # Cascode gate branches
    out.append(_pmos("MBCASP", "bias branches", "VCASP", "VCASP", "VDD", d.vcasp_w, d.vcasp_l, d.vcasp_fingers))
    out.append(_pmos("MBCASN", "bias branches", "VCASN", "VSS", "VDD", d.vcasn_w, d.vcasn_l))

    # CMFB slow loop: at balance the sensed pair carries the VCM pair's current, and the 1:1 PMOS mirror returns it
    # to G, which nothing else holds. G's high impedance gives the loop its DC gain, and the loads' gates
    # compensate it there to VDD.
    tw, tl = d.triode_w, d.triode_l
    cw, cf = d.cmfb_n_w * d.cmfb_n_fingers, d.cmfb_n_fingers
    out.append(_nmos("MTRP", "CMFB", "SA", "OUTP", "VSS", tw, tl))
    out.append(_nmos("MTRN", "CMFB", "SA", "OUTN", "VSS", tw, tl))
    out.append(_nmos("MTRC1", "CMFB", "SB", "VCM", "VSS", tw, tl))
    out.append(_nmos("MTRC2", "CMFB", "SB", "VCM", "VSS", tw, tl))
    out.append(_nmos("MCMA", "CMFB", "CMA", "VBCM", "SA", cw, d.cmfb_n_l, cf))
    out.append(_nmos("MCMB", "CMFB", "G", "VBCM", "SB", cw, d.cmfb_n_l, cf))
    out.append(_pmos("MPMA", "CMFB", "CMA", "CMA", "VDD", d.cmfb_p_w, d.cmfb_p_l))
    out.append(_pmos("MPMB", "CMFB", "G", "CMA", "VDD", d.cmfb_p_w, d.cmfb_p_l))

    # CMFB fast loop: each output is sensed against VCM by a pair with its own tail, so a differential swing
    # leaves the summed current alone. The sum feeds a PMOS and an NMOS mirror that sink from both quad sources.
    # With the LO at rest a quad pair splits its source current evenly between the outputs, so the sinks move the
    # common mode only.
    pw, pl = d.fast_pair_w, d.fast_pair_l
    tail_w = fw * d.fast_tail_fingers
    for side in ("P", "N"):
        number = "1" if side == "P" else "2"
        out.append(_nmos(f"MFS{number}", "CMFB", "CF", f"OUT{side}", f"FS{side}", pw, pl))
        out.append(_nmos(f"MFR{number}", "CMFB", "VDD", "VCM", f"FS{side}", pw, pl))
        out.append(_nmos(f"MFT{side}", "CMFB", f"FS{side}", "IBIAS", "VSS", tail_w, fl, d.fast_tail_fingers))
    out.append(_pmos("MPF1", "CMFB", "CF", "CF", "VDD", d.fast_diode_w, d.fast_diode_l))
    out.append(_pmos("MPF2", "CMFB", "NF", "CF", "VDD", d.fast_diode_w, d.fast_diode_l))
    out.append(_nmos("MNF", "CMFB", "NF", "NF", "VSS", d.fast_sink_w, d.fast_sink_l))
    sink_w = round(d.fast_sink_w * d.fast_sink_ratio, 2)
    out.append(_nmos("MNSA", "CMFB", "XA", "NF", "VSS", sink_w, d.fast_sink_l))
    out.append(_nmos("MNSB", "CMFB", "XB", "NF", "VSS", sink_w, d.fast_sink_l))

    # Replica of the sensed branch sets VBCM, fed from the bleed mirror
    rf = d.replica_slave_fingers
    out.append(_pmos("MPBCM", "bias branches", "VBCM", "PBLEED", "VDD", round(bw * rf * d.replica_share, 2), bl, rf))
    out.append(_nmos("MCMR", "bias branches", "VBCM", "VBCM", "SR", cw, d.cmfb_n_l, cf))
    out.append(_nmos("MTRR", "bias branches", "SR", "VCM", "VSS", tw * 2, tl, 2))

    # Reset switch with half-size dummies on each side
    sw, sl, sf = d.switch_nw, d.switch_l, d.switch_fingers
    pw = d.switch_pw
    out.append(_nmos("MSWN", "reset switch", "OUTP", "RST", "OUTN", sw, sl, sf))
    out.append(_pmos("MSWP", "reset switch", "OUTP", "RSTB", "OUTN", pw, sl, sf))
    for side in ("P", "N"):
        node = f"OUT{side}"
        out.append(_nmos(f"MSWND{side}", "reset switch", node, "RSTB", node, sw / 2, sl, max(1, sf // 2)))
        out.append(_pmos(f"MSWPD{side}", "reset switch", node, "RST", node, pw / 2, sl, max(1, sf // 2)))

    # Trim DAC masters
    out.append(_nmos("MNDACC", "trim DAC", "VDACC", "IBIAS", "VSS", d.dac_coarse_slave_w, d.dac_coarse_slave_l))
    # The fine master takes one coarse unit divided in an NMOS mirror
    out.append(_pmos("MDACFR", "trim DAC", "NFINE", "VDACC", "VDD", d.dac_w, d.dac_l))
    # Repeat the diode as separate devices as wide as the slave. The kit's ss and ff corners follow a device's
    # total width, so one wide multi-finger diode divides by 9.3 at ff -40 C and by 13.9 at ss -40 C.
    for unit in range(d.fine_diode_units):
        out.append(_nmos(f"MNFINE{unit}", "trim DAC", "NFINE", "NFINE", "VSS", d.fine_diode_w / d.fine_diode_units,
                         d.fine_diode_l))
    out.append(_nmos("MNDACF", "trim DAC", "VDACF", "NFINE", "VSS", d.dac_fine_slave_w, d.dac_fine_slave_l))
    out.append(_pmos("MDACCM", "trim DAC", "VDACC", "VDACC", "VDD", d.dac_w * d.dac_coarse_master, d.dac_l,
                     d.dac_coarse_master))
    out.append(_pmos("MDACFM", "trim DAC", "VDACF", "VDACF", "VDD", d.dac_w * d.dac_fine_master, d.dac_l,
                     d.dac_fine_master))

    # Trim DAC bits: unit-finger cell, steering pair, inverter
    for bit in range(BITS):
        group, count = d.bit_fingers(bit)
        gate = "VDACC" if group == "coarse" else "VDACF"
        out.append(_pmos(f"MDAC{bit}", "trim DAC", f"DS{bit}", gate, "VDD", d.dac_w * count, d.dac_l, count))
        out.append(_pmos(f"MSTP{bit}", "trim DAC", "YP", f"TRIMB{bit}", f"DS{bit}", d.steer_w, d.steer_l))
        out.append(_pmos(f"MSTN{bit}", "trim DAC", "YN", f"TRIM{bit}", f"DS{bit}", d.steer_w, d.steer_l))
        out.append(_nmos(f"MINVN{bit}", "trim DAC", f"TRIMB{bit}", f"TRIM{bit}", "VSS", d.inverter_nw,
                         d.inverter_l))
        out.append(_pmos(f"MINVP{bit}", "trim DAC", f"TRIMB{bit}", f"TRIM{bit}", "VDD", d.inverter_pw,
                         d.inverter_l))
    return out


def capacitors(design: Design) -> list[Capacitor]:
    """C_int as anti-parallel halves. Nothing else hangs from the outputs, because the CMFB's loops are
    compensated on nodes that carry the common mode only."""
    d = design
    caps = []
    for unit in range(d.cint_units):
        top, bottom = ("OUTP", "OUTN") if unit % 2 == 0 else ("OUTN", "OUTP")
        caps.append(Capacitor(f"CINT{unit}", "integrating capacitor", top, bottom, d.cint_w, d.cint_l))
    return caps


def subcircuit(design: Design, name: str = "correlator", dac: bool = True) -> str:
    """The cell as a subcircuit; without the DAC, its steering drains are left off."""
    lines = [f"* {name}: written by nepcorr.cell from the sizing", f".subckt {name} " + " ".join(PORTS)]
    for device in devices(design):
        if not dac and device.part == "trim DAC" and device.name.startswith(("MSTP", "MSTN")):
            continue
        lines.append(device.line())
    for capacitor in capacitors(design):
        lines.append(capacitor.line())
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def instance(name: str = "XDUT", cell: str = "correlator") -> str:
    return f"{name} " + " ".join(PORTS) + f" {cell}"


def gate_area(design: Design, part: str | None = None) -> float:
    """Gate area in um2, of one part or of the whole cell."""
    return sum(device.area for device in devices(design) if part is None or device.part == part)
