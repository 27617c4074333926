"""Reset switch on-resistance"""

from __future__ import annotations

import ast
import functools
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping

from nepcorr.checks.netlist import NetlistError, read_subcircuit

# Physical constants, rounded as ngspice's BSIM4.5 code rounds them
EPS0 = 8.85418e-12
EPSSI = 1.03594e-10
KBOQ = 8.617087e-5
CHARGE = 1.60219e-19

CORNER = "tt"
TEMP_C = 27.0
VCM = 1.2
VDD = 1.8
STEP_V = 1e-3
TIMEOUT_S = 600

# Allowed deviation of the hand R_on from ngspice's, a fraction of the simulated figure
TOLERANCE = 0.25

COMBINED = Path("libs.tech/combined/sky130.lib.spice")
NGSPICE = Path("libs.tech/ngspice/sky130.lib.spice")

# Model, gate and body of each half
HALVES = {
    "pmos": ("sky130_fd_pr__pfet_01v8", "CLKB", "VDD"),
    "nmos": ("sky130_fd_pr__nfet_01v8", "CLK", "VSS"),
}

SWITCH_PORTS = {"A", "B", "CLK", "CLKB", "VDD", "VSS"}
CASE_NAME = re.compile(r"[a-z][a-z0-9_]*")


class SwitchError(RuntimeError):
    """An on-resistance that can't be worked out, read or simulated."""


# Kit files

def kit_root(pdk_root: str | Path | None = None) -> Path:
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise SwitchError("PDK_ROOT is not set")
    return Path(root) / "sky130A"


def simulation_library(pdk_root: str | Path | None = None) -> Path:
    """The combined library when the kit has it, because it loads several times faster."""
    root = kit_root(pdk_root)
    for relative in (COMBINED, NGSPICE):
        if (root / relative).is_file():
            return root / relative
    raise SwitchError(f"no ngspice model library in {root}: looked for {COMBINED} and {NGSPICE}")


def statements(path: Path) -> list[tuple[int, str]]:
    """SPICE statements of a file with their first line numbers, continuations joined."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SwitchError(f"can't read {path}: {error}") from error
    found: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise SwitchError(f"{path}:{number}: continuation before any statement")
            start, head = found[-1]
            found[-1] = (start, head + " " + line[1:].strip())
        else:
            found.append((number, line))
    return found


ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=(?!=)")


def assignments(text: str) -> tuple[str, dict[str, str]]:
    """Split `head name = value ...` into the head and the values, names in lower case."""
    matches = list(ASSIGNMENT.finditer(text))
    head = text[:matches[0].start()].strip() if matches else text.strip()
    values = {}
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        values[match.group(1).lower()] = text[match.end():end].strip()
    return head, values


# Expressions

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
EXPRESSION_CHARACTERS = re.compile(r"[\w\s.+\-*/(),{}']")
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*(?![\w.])", re.IGNORECASE)


def spice_number(match: re.Match) -> str:
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return repr(value)


def nominal(mean, *spread):
    """Mean of a statistical function, because the tt library switches Monte Carlo off."""
    return mean


FUNCTIONS = {
    "agauss": nominal, "gauss": nominal, "aunif": nominal, "unif": nominal,
    "exp": math.exp, "sqrt": math.sqrt, "abs": abs, "min": min, "max": max,
    "ln": math.log, "log": math.log, "pwr": lambda x, y: math.copysign(abs(x) ** y, x),
}

OPERATORS = {
    ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b,
}


class Scope:
    """Parameters of one level of a SPICE deck, evaluated on first use."""

    def __init__(self, parent: Scope | None = None):
        self.parent = parent
        self.expressions: dict[str, tuple[str, str]] = {}
        self.values: dict[str, float] = {}
        self.busy: set[str] = set()

    def define(self, name: str, text: str, origin: str) -> None:
        self.expressions[name.lower()] = (text, origin)
        self.values.pop(name.lower(), None)

    def owner(self, name: str) -> Scope | None:
        scope = self
        while scope is not None:
            if name in scope.expressions:
                return scope
            scope = scope.parent
        return None

    def value(self, name: str) -> float:
        name = name.lower()
        scope = self.owner(name)
        if scope is None:
            raise SwitchError(f"parameter {name} is not defined in the kit files that were read")
        return scope.own_value(name)

    def own_value(self, name: str) -> float:
        if name not in self.values:
            if name in self.busy:
                raise SwitchError(f"parameter {name} depends on itself")
            text, origin = self.expressions[name]
            self.busy.add(name)
            try:
                self.values[name] = self.evaluate(text, origin)
            finally:
                self.busy.discard(name)
        return self.values[name]

    def evaluate(self, text: str, origin: str) -> float:
        stray = EXPRESSION_CHARACTERS.sub("", text)
        if stray:
            raise SwitchError(f"{origin}: can't evaluate {text!r}: stray {stray[0]!r}")
        source = NUMBER.sub(spice_number, text.replace("{", "(").replace("}", ")").replace("'", ""))
        try:
            tree = ast.parse(source.strip(), mode="eval")
            return float(self.node(tree.body))
        except SwitchError as error:
            raise SwitchError(f"{origin}: {error}") from error
        except (SyntaxError, TypeError, ValueError, ZeroDivisionError, OverflowError) as error:
            raise SwitchError(f"{origin}: can't evaluate {text!r}: {error}") from error

    def node(self, node: ast.AST) -> float:
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.node(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node(node.left), self.node(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            function = FUNCTIONS.get(node.func.id.lower())
            if function is None:
                raise SwitchError(f"function {node.func.id} is not understood")
            return function(*(self.node(argument) for argument in node.args))
        raise SwitchError(f"expression part {ast.dump(node)} is not understood")


# Continuous models of the combined library

@dataclass
class Kit:
    root: Path
    library: Path
    corner: str
    scope: Scope
    scale: float
    models: Path
    subcircuits: dict[str, tuple[int, int]]
    lines: list[tuple[int, str]]

    def name(self, path: Path) -> str:
        return str(path.relative_to(self.root)) if path.is_relative_to(self.root) else str(path)


@functools.lru_cache(maxsize=4)
def read_kit(library: Path, stamp: float, corner: str) -> Kit:
    root = library.parents[2]
    scope = Scope()
    scale = None
    models = None

    # Read the corner's section of the library
    section = None
    for number, line in statements(library):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            section = words[1].lower()
            continue
        if keyword == ".endl":
            section = None
            continue
        if section != corner.lower():
            continue
        if keyword == ".param":
            _, values = assignments(line[len(words[0]):])
            for name, text in values.items():
                scope.define(name, text, f"{library.name}:{number} {name}")
        elif keyword == ".include":
            path = (library.parent / line.split(None, 1)[1].strip().strip("\"'")).resolve()
            # Skip the legacy includes, because they hold no 1.8 V FET
            if path.parent.name != "continuous":
                continue
            depth = 0
            for include_number, include_line in statements(path):
                include_keyword = include_line.split()[0].lower()
                if include_keyword == ".subckt":
                    depth += 1
                elif include_keyword == ".ends":
                    depth -= 1
                elif depth == 0 and include_keyword == ".param":
                    _, values = assignments(include_line[len(include_keyword):])
                    for name, text in values.items():
                        scope.define(name, text, f"{path.name}:{include_number} {name}")
                elif depth == 0 and include_keyword in (".option", ".options"):
                    _, values = assignments(include_line)
                    if "scale" in values:
                        scale = Scope().evaluate(values["scale"], f"{path.name}:{include_number} scale")
            if path.name.startswith("models_fet"):
                models = path

    if models is None:
        raise SwitchError(f"section {corner} of {library} includes no continuous FET models")
    if scale is None:
        raise SwitchError(f"the continuous models under {library.parent} set no .option scale")

    # Index the subcircuits of the FET models
    lines = statements(models)
    subcircuits = {}
    start = None
    for index, (_, line) in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt":
            start = (words[1], index)
        elif words[0].lower() == ".ends" and start is not None:
            subcircuits[start[0]] = (start[1], index)
            start = None
    return Kit(root, library, corner, scope, scale, models, subcircuits, lines)


def load_kit(pdk_root: str | Path | None = None, corner: str = CORNER) -> Kit:
    """The corner's parameters and FET models from the combined library.

    The tt section includes continuous/parameters_fet_tt.spice (the corner's sw_* offsets),
    continuous/models_global.spice (the scale option and matching constants) and
    continuous/models_fet.spice (the device subcircuits and their bins).
    """
    library = kit_root(pdk_root) / COMBINED
    if not library.is_file():
        raise SwitchError(f"{library} is missing; the hand calculation reads the continuous models it includes")
    return read_kit(library, library.stat().st_mtime, corner)


# Defaults of BSIM4 geometry and binning terms that a card may leave out
GEOMETRY_DEFAULTS = {
    "xl": 0.0, "xw": 0.0, "ll": 0.0, "lw": 0.0, "lwl": 0.0, "wl": 0.0, "ww": 0.0, "wwl": 0.0,
    "lln": 1.0, "lwn": 1.0, "wln": 1.0, "wwn": 1.0, "wlc": 0.0, "wwc": 0.0, "wwlc": 0.0,
}


@dataclass
class Card:
    """One finger's model card: the bin that ngspice picks and its instance parameters."""

    kit: Kit
    model: str
    kind: str
    bin: str
    line: int
    scope: Scope
    parameters: dict[str, str]
    instance: dict[str, str]
    lnew: float = 0.0
    wnew: float = 0.0
    leff: float = 0.0
    weff: float = 0.0
    weff_cj: float = 0.0
    figures: dict[str, tuple[float, str]] = field(default_factory=dict)

    def where(self) -> str:
        return f"{self.kit.name(self.kit.models)}:{self.line} {self.bin}"

    def value(self, name: str, default: float | None = None) -> float:
        if name not in self.parameters:
            if default is None:
                raise SwitchError(f"{self.where()} does not set {name}")
            return default
        value = self.scope.evaluate(self.parameters[name], f"{self.where()} {name}")
        self.figures.setdefault(name, (value, f"{self.where()} {name} = {self.parameters[name]}"))
        return value

    def binned(self, name: str) -> float:
        """P + PL/Leff + PW/Weff + PP/(Leff Weff), in metres unless binunit is 1."""
        unit = 1e-6 if self.value("binunit", 0.0) == 1 else 1.0
        terms = [("", 1.0), ("l", unit / self.leff), ("w", unit / self.weff),
                 ("p", unit * unit / (self.leff * self.weff))]
        total = 0.0
        used = []
        for prefix, factor in terms:
            key = prefix + name
            if key not in self.parameters:
                if prefix:
                    continue
                raise SwitchError(f"{self.where()} does not set {name}")
            total += self.scope.evaluate(self.parameters[key], f"{self.where()} {key}") * factor
            used.append(key)
        self.figures[name] = (total, f"{self.where()} {' '.join(used)} at Leff, Weff")
        return total

    def from_instance(self, name: str) -> float:
        value = self.scope.evaluate(self.instance[name], f"{self.model} instance {name}")
        self.figures[name] = (value, f"{self.kit.name(self.kit.models)} {self.model} {name} = {self.instance[name]}")
        return value


def in_bin(value: float, low: float, high: float) -> bool:
    # Compare on a 1 pm grid, because 0.15 um times the scale lands a hair under a bin edge
    value, low, high = (round(x * 1e12) for x in (value, low, high))
    return low <= value < high


def read_card(kit: Kit, model: str, l_um: float, w_um: float) -> Card:
    if model not in kit.subcircuits:
        raise SwitchError(f"{model} is not a subcircuit of {kit.name(kit.models)}")
    first, last = kit.subcircuits[model]
    lines = kit.lines[first:last + 1]

    # Set the subcircuit defaults, then the finger's l, w and nf = 1
    header_number, header = lines[0]
    scope = Scope(kit.scope)
    _, defaults = assignments(header)
    for _, line in lines[1:]:
        if line.split()[0].lower() == ".param":
            defaults.update(assignments(line[len(".param"):])[1])
    defaults.update({"l": repr(l_um), "w": repr(w_um), "nf": "1"})
    origin = f"{kit.name(kit.models)}:{header_number} {model}"
    for name, text in defaults.items():
        scope.define(name, text, f"{origin} {name}")

    # Read the device line for the model name, delvto, nrd and nrs
    devices = [line for _, line in lines[1:] if line[0].lower() == "m"]
    if len(devices) != 1:
        raise SwitchError(f"{origin} holds {len(devices)} MOSFET lines, not one")
    words = devices[0].split()
    base = words[5].lower()
    _, instance = assignments(devices[0])

    # Pick the bin as ngspice does, lmin <= L < lmax and wmin <= W < wmax
    length = l_um * kit.scale
    width = w_um * kit.scale
    chosen = None
    for number, line in lines:
        if not line.lower().startswith(".model"):
            continue
        head, values = assignments(line)
        name, kind = head.split()[1:3]
        if not name.lower().startswith(base + "."):
            continue
        limits = [float(Scope().evaluate(values[key], f"{name} {key}")) for key in ("lmin", "lmax", "wmin", "wmax")]
        if in_bin(length, *limits[:2]) and in_bin(width, *limits[2:]):
            if chosen is not None:
                raise SwitchError(f"{model}: L = {l_um} um, W = {w_um} um fits both {chosen[1]} and {name}")
            chosen = (number, name, kind.lower(), values)
    if chosen is None:
        raise SwitchError(f"{model} has no bin for L = {l_um} um, W = {w_um} um")
    number, name, kind, values = chosen
    if kind not in ("nmos", "pmos"):
        raise SwitchError(f"{name} is a {kind} model, not nmos or pmos")
    card = Card(kit, model, kind, name, number, scope, values, instance)

    # Refuse cards the hand calculation does not model
    for switch, wanted in (("mobmod", 0), ("tempmod", 0), ("rdsmod", 0), ("dvtp0", 0)):
        if card.value(switch, 0.0) != wanted:
            raise SwitchError(f"{card.where()} sets {switch} = {card.value(switch)}, "
                              "which the hand calculation does not model")

    # Work out the effective length and width
    card.lnew = length + card.value("xl", 0.0)
    card.wnew = width + card.value("xw", 0.0)
    geometry = {key: card.value(key, default) for key, default in GEOMETRY_DEFAULTS.items()}
    length_l, length_w = card.lnew ** geometry["lln"], card.wnew ** geometry["lwn"]
    width_l, width_w = card.lnew ** geometry["wln"], card.wnew ** geometry["wwn"]
    dl = card.value("lint") + geometry["ll"] / length_l + geometry["lw"] / length_w
    dl += geometry["lwl"] / (length_l * length_w)
    dw = card.value("wint") + geometry["wl"] / width_l + geometry["ww"] / width_w
    dw += geometry["wwl"] / (width_l * width_w)
    dwj = card.value("dwj", card.value("dwc", 0.0))
    dwj += geometry["wlc"] / width_l + geometry["wwc"] / width_w + geometry["wwlc"] / (width_l * width_w)
    card.leff = card.lnew - 2 * dl
    card.weff = card.wnew - 2 * dw
    card.weff_cj = card.wnew - 2 * dwj
    if card.leff <= 0 or card.weff <= 0:
        raise SwitchError(f"{card.where()}: effective size is not positive")
    return card


# Hand calculation

@dataclass
class Conduction:
    """Small-signal conductance of one device at Vds = 0, with the figures behind it."""

    model: str
    kind: str
    bin: str
    fingers: int
    finger_w_um: float
    l_um: float
    vt: float
    overdrive: float
    mobility: float
    cox: float
    leff: float
    weff: float
    channel: float
    internal: float
    diffusion: float
    siemens: float
    figures: dict[str, tuple[float, str]]
    steps: dict[str, float]

    @property
    def series(self) -> float:
        return self.internal + self.diffusion

    def describe(self) -> list[str]:
        lines = [f"{self.model} {self.bin}: {self.fingers} x W = {self.finger_w_um} um, L = {self.l_um} um"]
        for name, (value, source) in self.figures.items():
            lines.append(f"  {name:10s} {value: .6g}   {source}")
        for name, value in self.steps.items():
            lines.append(f"  {name:20s} {value: .6g}")
        lines += [
            f"  Leff = {self.leff * 1e6:.5f} um, Weff = {self.weff * 1e6:.5f} um",
            f"  |VT| = {self.vt:.4f} V, overdrive = {self.overdrive:.4f} V",
            f"  mu_eff = {self.mobility * 1e4:.2f} cm2/Vs, Cox = {self.cox * 1e3:.3f} fF/um2",
            f"  channel = {self.channel * 1e6:.2f} uS a finger",
            f"  series = {self.internal:.1f} ohm rdsw + {self.diffusion:.1f} ohm diffusion a finger",
            f"  G = {self.siemens * 1e6:.3f} uS for {self.fingers} fingers, "
            f"{self.fingers * self.channel * 1e6:.3f} uS from the channel alone",
        ]
        return lines


def hand_calculation(model: str, w: float, l: float, fingers: int, gate: float, channel: float,
                     body: float, temp_c: float = TEMP_C, pdk_root: str | Path | None = None,
                     corner: str = CORNER) -> Conduction:
    """Conductance of `fingers` fingers of total width w (um) and length l (um) at Vds = 0.

    The drain and source both sit at `channel`. Each finger is the triode law
    G = mu_eff Cox (Weff/Leff) (|VGS| - |VT|) in series with the card's source and drain
    resistance. VT and mu_eff follow the BSIM4.5 equations that ngspice applies to the card,
    at Vds = 0 and without the subthreshold, velocity saturation and charge-centroid terms.
    """
    if fingers < 1 or w <= 0 or l <= 0:
        raise SwitchError(f"bad size: w = {w} um, l = {l} um, {fingers} fingers")
    kit = load_kit(pdk_root, corner)
    finger_w = w / fingers
    card = read_card(kit, model, l, finger_w)
    sign = 1.0 if card.kind == "nmos" else -1.0

    # Turn the bias into the device's own polarity
    vgs = sign * (gate - channel)
    vbs = sign * (body - channel)

    # Convert the temperatures to kelvin
    temp = temp_c + 273.15
    tnom = card.value("tnom") + 273.15
    ratio = temp / tnom

    # Read the oxide
    toxe = card.value("toxe")
    toxm = card.value("toxm", toxe)
    epsrox = card.value("epsrox")
    cox = epsrox * EPS0 / toxe

    # Work out the silicon figures at tnom
    ndep = card.binned("ndep")
    nsd = card.binned("nsd")
    phin = card.binned("phin")
    vtm0 = KBOQ * tnom
    eg0 = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
    ni = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - eg0 / (2.0 * vtm0))
    phi = vtm0 * math.log(ndep / ni) + phin + 0.4
    vbi = vtm0 * math.log(nsd * ndep / (ni * ni))
    phis = phi - vbs
    xdep = math.sqrt(2.0 * EPSSI / (CHARGE * ndep * 1e6)) * math.sqrt(phis)
    factor1 = math.sqrt(EPSSI / (epsrox * EPS0) * toxe)

    # Start the threshold from the bin's vth0 and the corner's delvto
    delvto = card.from_instance("delvto") if "delvto" in card.instance else 0.0
    vt = sign * (card.binned("vth0") + delvto)

    # Add the body effect
    k1ox = card.binned("k1") * toxe / toxm
    k2ox = card.binned("k2") * toxe / toxm
    lpe_vb = math.sqrt(1.0 + card.binned("lpeb") / card.leff)
    body_effect = k1ox * (math.sqrt(phis) - math.sqrt(phi)) * lpe_vb - k2ox * vbs
    body_effect += k1ox * (math.sqrt(1.0 + card.binned("lpe0") / card.leff) - 1.0) * math.sqrt(phi)

    # Take off the short-channel roll-off. For the PMOS at L = 0.15 um it is about 0.33 V,
    # and without it that half would not turn on at 1.2 V.
    def roll_off(ratio_to_length: float) -> float:
        x = min(ratio_to_length, 34.0)
        return math.exp(x) / (math.exp(x) - 1.0) ** 2

    lt1 = factor1 * math.sqrt(xdep) * (1.0 + card.binned("dvt2") * vbs)
    ltw = factor1 * math.sqrt(xdep) * (1.0 + card.binned("dvt2w") * vbs)
    short_channel = card.binned("dvt0") * roll_off(card.binned("dvt1") * card.leff / lt1) * (vbi - phi)
    narrow_channel = card.binned("dvt0w") * roll_off(card.binned("dvt1w") * card.weff * card.leff / ltw) * (vbi - phi)

    # Add the narrow-width and temperature shifts
    narrow_width = (card.binned("k3") + card.binned("k3b") * vbs) * toxe * phi / (card.weff + card.binned("w0"))
    temperature = (card.binned("kt1") + card.binned("kt1l") / card.leff + card.binned("kt2") * vbs) * (ratio - 1.0)

    vt += body_effect - short_channel - narrow_channel + narrow_width + temperature
    overdrive = vgs - vt

    # Degrade the mobility with the vertical field (mobmod = 0). Keep the ub term, because
    # the PMOS bin's ua is negative and ua alone takes the denominator below zero.
    u0 = card.binned("u0")
    if u0 > 1.0:
        u0 /= 1e4
    u0 *= (1.0 - card.binned("up") * math.exp(-card.leff / card.binned("lp"))) * ratio ** card.binned("ute")
    ua = card.binned("ua") + card.binned("ua1") * (ratio - 1.0)
    ub = card.binned("ub") + card.binned("ub1") * (ratio - 1.0)
    uc = card.binned("uc") + card.binned("uc1") * (ratio - 1.0)
    ud = card.binned("ud")
    field_strength = (max(overdrive, 0.0) + 2.0 * vt) / toxe
    degradation = (ua + uc * vbs) * field_strength + ub * field_strength ** 2 + ud * (vt / field_strength) ** 2
    denominator = 1.0 + degradation if degradation >= -0.8 else (0.6 + degradation) / (7.0 + 10.0 * degradation)
    mobility = u0 / denominator

    # Work out one finger's channel in triode
    channel_siemens = mobility * cox * card.weff / card.leff * overdrive if overdrive > 0 else 0.0

    # Add one finger's series resistance, rdsw inside the I-V and rsh times nrs and nrd outside
    rdsw = card.binned("rdsw") + card.binned("prt") * (ratio - 1.0)
    bias_factor = 1.0 / (1.0 + card.binned("prwg") * max(overdrive, 0.0))
    bias_factor += card.binned("prwb") * (math.sqrt(phis) - math.sqrt(phi))
    bias_factor = 0.5 * (bias_factor + math.sqrt(bias_factor ** 2 + 0.01))
    internal = (card.value("rdswmin", 0.0) + rdsw * bias_factor) / (card.weff_cj * 1e6) ** card.binned("wr")
    sheet = card.value("rsh", 0.0)
    diffusion = sheet * (card.from_instance("nrs") + card.from_instance("nrd")) if sheet > 0 else 0.0

    finger = 1.0 / (1.0 / channel_siemens + internal + diffusion) if channel_siemens > 0 else 0.0
    steps = {
        "phi (V)": phi, "vbi (V)": vbi, "vth0 + delvto (V)": sign * (card.binned("vth0") + delvto),
        "body effect (V)": body_effect, "roll-off (V)": 0.0 - short_channel,
        "narrow roll-off (V)": 0.0 - narrow_channel,
        "narrow width (V)": narrow_width, "temperature (V)": temperature,
        "u0 at temp (m2/Vs)": u0, "field (V/m)": field_strength, "mobility denominator": denominator,
    }
    return Conduction(model, card.kind, card.bin, fingers, finger_w, l, vt, overdrive, mobility, cox,
                      card.leff, card.weff, channel_siemens, internal, diffusion, finger * fingers,
                      dict(card.figures), steps)


def conductance(model: str, w: float, l: float, fingers: int, gate: float, channel: float, body: float,
                temp_c: float = TEMP_C, pdk_root: str | Path | None = None) -> float:
    """Hand conductance in siemens; see hand_calculation for the steps."""
    return hand_calculation(model, w, l, fingers, gate, channel, body, temp_c, pdk_root).siemens


@dataclass
class SwitchFigure:
    ohm: float
    halves: dict[str, Conduction]

    def part_ohm(self, kind: str) -> float:
        siemens = self.halves[kind].siemens if kind in self.halves else 0.0
        return 1.0 / siemens if siemens > 0 else math.inf


def hand_ron(switch, vcm: float = VCM, vdd: float = VDD, temp_c: float = TEMP_C,
             pdk_root: str | Path | None = None) -> SwitchFigure:
    """R_on of a ResetSwitch with A and B at vcm, CLK and VDD at vdd, CLKB and VSS at 0 V.

    Each half is summed as a conductance. The dummies have source and drain on one node,
    so they carry nothing from A to B.
    """
    rails = {"CLK": vdd, "CLKB": 0.0, "VDD": vdd, "VSS": 0.0}
    widths = {"pmos": switch.wp, "nmos": switch.wn}
    halves = {}
    for kind, (model, gate, body) in HALVES.items():
        if widths[kind] is None:
            continue
        halves[kind] = hand_calculation(model, widths[kind], switch.l, switch.fingers, rails[gate], vcm,
                                        rails[body], temp_c, pdk_root)
    total = sum(half.siemens for half in halves.values())
    if total <= 0:
        raise SwitchError(f"neither half conducts at {vcm} V in the triode model")
    return SwitchFigure(1.0 / total, halves)


def agreement(hand_ohm: float, simulated_ohm: float, tolerance: float = TOLERANCE) -> float:
    """Deviation of the hand figure from the simulated one; fails past the tolerance."""
    for name, value in (("hand", hand_ohm), ("simulated", simulated_ohm)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SwitchError(f"{name} R_on {value!r} is not a positive number")
    deviation = hand_ohm / simulated_ohm - 1.0
    if abs(deviation) > tolerance:
        raise SwitchError(f"hand R_on {hand_ohm:.1f} ohm is {deviation:+.1%} from the simulated "
                          f"{simulated_ohm:.1f} ohm, past the {tolerance:.0%} tolerance")
    return deviation


# Simulation

RESULT = re.compile(r"^ron_([a-z0-9_]+) = (\S+)$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


def renamed(netlist: str, case: str) -> tuple[str, list[str]]:
    """The switch's netlist with its subcircuit renamed for one case of the deck."""
    names = [line.split()[1] for line in netlist.splitlines() if line.strip().lower().startswith(".subckt")]
    if len(names) != 1:
        raise SwitchError(f"case {case}: the netlist holds {len(names)} subcircuits, not one")
    try:
        circuit = read_subcircuit(netlist, names[0])
    except NetlistError as error:
        raise SwitchError(f"case {case}: {error}") from error
    ports = [port.upper() for port in circuit.ports]
    if not {"A", "B"} <= set(ports) or not set(ports) <= SWITCH_PORTS:
        raise SwitchError(f"case {case}: ports {' '.join(circuit.ports)} are not the switch's")
    if not circuit.devices:
        raise SwitchError(f"case {case}: the subcircuit holds no device")
    pattern = re.compile(rf"^(\s*\.(?:subckt|ends)\s+){re.escape(names[0])}\b", re.IGNORECASE | re.MULTILINE)
    return pattern.sub(rf"\g<1>ron_{case}", netlist), ports


def write_deck(netlists: Mapping[str, str], library: Path, corner: str, vcm: float, vdd: float,
               step: float, temp_c: float) -> str:
    nodes = {"A": "a", "CLK": "clk", "CLKB": "clkb", "VDD": "vdd", "VSS": "0"}
    lines = [
        "* reset switch on-resistance at the common-mode voltage",
        f'.lib "{library}" {corner}',
        f".temp {temp_c}",
    ]
    devices = []
    measures = []
    for case, netlist in netlists.items():
        text, ports = renamed(netlist, case)
        lines.append(text.strip())
        wiring = " ".join(f"b_{case}" if port == "B" else nodes[port] for port in ports)
        devices += [f"X{case} {wiring} ron_{case}", f"VM{case} bias b_{case} 0"]
        measures += [f"let ron_{case} = (v(bias)[2] - v(bias)[0]) / (i(vm{case})[2] - i(vm{case})[0])",
                     f"print ron_{case}"]
    lines += devices + [
        f"VDD vdd 0 {vdd}",
        f"VCLK clk 0 {vdd}",
        "VCLKB clkb 0 0",
        f"VCM a 0 {vcm}",
        f"VBIAS bias 0 {vcm}",
        ".control",
        "set num_threads=1",
        f"dc VBIAS {vcm - step:.6f} {vcm + step:.6f} {step:.6f}",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_results(log: str, cases: list[str]) -> dict[str, float]:
    """R_on of each case from ngspice's printout; anything missing, odd or doubled fails."""
    for line in log.splitlines():
        if ERROR.search(line):
            raise SwitchError(f"ngspice reports an error: {line.strip()}")
    found: dict[str, float] = {}
    for line in log.splitlines():
        if not line.strip().lower().startswith("ron_"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise SwitchError(f"unparsed ngspice result: {line.strip()}")
        case, text = match.groups()
        if case not in cases:
            raise SwitchError(f"ngspice printed a result for an unknown case: {line.strip()}")
        if case in found:
            raise SwitchError(f"ngspice printed case {case} twice: {line.strip()}")
        try:
            value = float(text)
        except ValueError:
            raise SwitchError(f"unparsed ngspice result: {line.strip()}") from None
        if not math.isfinite(value) or value <= 0:
            raise SwitchError(f"ngspice result is not a positive resistance: {line.strip()}")
        found[case] = value
    missing = [case for case in cases if case not in found]
    if missing:
        lines = [line for line in log.splitlines() if line.strip()]
        last = lines[-1].strip() if lines else "(empty log)"
        raise SwitchError(f"no parsable R_on for {', '.join(missing)} in the ngspice log; last line: {last}")
    return found


def simulate_ron(netlists: Mapping[str, str], run_dir: str | Path | None = None, vcm: float = VCM,
                 vdd: float = VDD, step: float = STEP_V, temp_c: float = TEMP_C,
                 pdk_root: str | Path | None = None, corner: str = CORNER) -> dict[str, float]:
    """Simulated R_on in ohm of each switch netlist, in one ngspice run.

    Every netlist is one .subckt with the switch's ports. A and B sit at vcm and B is swept
    by +/- step, so R_on is the central difference at Vds = 0.
    """
    if not netlists:
        raise SwitchError("no netlist to simulate")
    for case in netlists:
        if not CASE_NAME.fullmatch(case):
            raise SwitchError(f"case name {case!r} must be lower case letters, digits and underscores")
    library = simulation_library(pdk_root)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SwitchError("ngspice is not on PATH")

    # Write the deck in a folder of its own, where it stays with the log
    folder = Path(run_dir) if run_dir is not None else Path(tempfile.mkdtemp(prefix="ron_"))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ron.spice"
    deck.write_text(write_deck(netlists, library, corner, vcm, vdd, step, temp_c))

    # Run on one thread without the user's init files; ng_nomodcheck is what the kit's spinit
    # sets, and it cuts the load time of the library
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = [ngspice, "-b", "-n", "-D", "num_threads=1", "-D", "ng_nomodcheck", deck.name]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment,
                                stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SwitchError(f"ngspice did not finish in {TIMEOUT_S} s in {folder}") from error
    except OSError as error:
        raise SwitchError(f"can't run {ngspice}: {error}") from error
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        lines = [line for line in log.splitlines() if line.strip()]
        last = lines[-1].strip() if lines else "(empty log)"
        raise SwitchError(f"ngspice exited with {result.returncode} in {folder}; last line: {last}")
    return read_results(log, list(netlists))
