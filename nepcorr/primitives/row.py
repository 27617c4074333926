"""Row of MOS fingers on shared diffusion"""

from __future__ import annotations

import math
from dataclasses import dataclass

from nepcorr.primitives.base import MODELS, ParameterError, Primitive
from nepcorr.primitives.rings import IMPLANT_SURROUND, NWELL_SURROUND, TapRing
from nepcorr.tcl import Rect, Script, snap

# Kit generator figures (sky130A.tcl ruleset and device procedures)
GATE_TO_DIFFCONT = 0.145
MIN_EFFECTIVE_L = 0.185
GATE_TO_POLYCONT = {"nmos": 0.275, "pmos": 0.32}
CONTACT = 0.17
POLY_SURROUND = 0.08
DIFF_SURROUND = 0.06
GATE_EXTENSION = 0.13

# Own routing figures
METAL1_SPACING = 0.14
STRIP_METAL_HALF = 0.115
PAD_HALF_HEIGHT = 0.115
VIA1 = 0.26
LANDING_HALF_X = 0.16
TRACK_PITCH = 0.40
RING_CLEARANCE = 0.34
NPC_OVER_HEAD = 0.02

TOP, BOTTOM = "top", "bottom"


@dataclass
class Finger:
    device: str
    gate: str
    side: str
    dummy: bool = False


def finger_pitch(l: float) -> float:
    """Centre-to-centre finger pitch, as the kit's generator spaces a multi-finger device."""
    return math.ceil(round((max(l, MIN_EFFECTIVE_L) + 2 * GATE_TO_DIFFCONT) * 100, 6)) / 100


class MosRow:
    """Fingers drawn one by one with the kit's generator, strapped on met1 and met2."""

    def __init__(self, kind: str, w: float, l: float, fingers: list[Finger],
                 strips: list[str], tracks: list[str]):
        if len(strips) != len(fingers) + 1:
            raise ParameterError("a row needs one more diffusion strip than fingers")
        self.kind = kind
        self.w = w
        self.l = l
        self.fingers = fingers
        self.strips = strips
        self.tracks = tracks
        self.pitch = finger_pitch(l)
        self.head_y = snap(w / 2 + GATE_TO_POLYCONT[kind])
        needed = (len(tracks) - 1) * TRACK_PITCH + VIA1
        if needed > w + 1e-9:
            raise ParameterError(
                f"w = {w} um is too narrow for {len(tracks)} strap tracks over the fingers; "
                f"it needs at least {needed:.2f} um")

        self.check_gate_metal()

    def check_gate_metal(self) -> None:
        """Refuse a plan whose gate bars and dummy ties would touch."""
        shapes = [(net, rect) for (net, _), rect in self.gate_bars().items()]
        shapes += [("dummy tie", rect) for rect in self.dummy_ties()]
        for index, (net, rect) in enumerate(shapes):
            for other, neighbour in shapes[index + 1:]:
                if net != other and rect.grown(METAL1_SPACING - 0.001).overlaps(neighbour):
                    raise ParameterError(f"the gate metal of {net} and {other} would touch in this finger plan")

    # Geometry
    def finger_x(self, index: int) -> float:
        return snap(index * self.pitch)

    def strip_x(self, index: int) -> float:
        return snap((index - 0.5) * self.pitch)

    def side_y(self, side: str) -> float:
        return self.head_y if side == TOP else -self.head_y

    def track_y(self, net: str) -> float:
        index = self.tracks.index(net)
        return snap((index - (len(self.tracks) - 1) / 2) * TRACK_PITCH)

    def head_half_width(self) -> float:
        return max(self.l, CONTACT + 2 * POLY_SURROUND) / 2

    def pad_half_width(self) -> float:
        return (max(CONTACT, self.l - 2 * POLY_SURROUND) + 0.12) / 2

    def reach(self, side: str, contacted: bool) -> float:
        """How far a finger's poly reaches from its gate centre on one side."""
        return self.head_y + 0.165 if contacted else self.w / 2 + GATE_EXTENSION

    def generator_offset(self, finger: Finger) -> float:
        """Shift that puts a finger's gate centre back at y = 0.

        The generator centres a device's bounding box, poly heads included, on the
        origin, so a finger contacted on one side only lands off centre.
        """
        top = self.reach(TOP, finger.side == TOP)
        bottom = self.reach(BOTTOM, finger.side == BOTTOM)
        return snap((top - bottom) / 2)

    def extent(self) -> Rect:
        """Diffusion and poly of the row, which the ring keeps clear of."""
        half = CONTACT / 2 + DIFF_SURROUND
        x0 = self.strip_x(0) - half
        x1 = self.strip_x(len(self.strips) - 1) + half
        top = self.reach(TOP, any(f.side == TOP for f in self.fingers))
        bottom = self.reach(BOTTOM, any(f.side == BOTTOM for f in self.fingers))
        return Rect(x0, -bottom, x1, top)

    # Drawing
    def draw(self, script: Script) -> None:
        self.stage(script)
        script.unstage(self.staged_area())
        self.finish(script)

    def staged_area(self) -> Rect:
        return self.extent().grown(1.0)

    def stage(self, script: Script) -> None:
        """Draw every finger with the kit's generator and park it off the staging area.

        The generator draws at the origin, so a row drawn next to another one must
        stage its fingers before any row is moved back into place.
        """
        script.comment("fingers from the kit's generator")
        gate_to_diffcont = snap((self.pitch - self.l) / 2)
        reach = Rect(-self.pitch - 1.0, -self.head_y - 1.0, self.pitch + 1.0, self.head_y + 1.0)
        for index, finger in enumerate(self.fingers):
            params = {
                "w": self.w, "l": self.l, "nf": 1, "m": 1, "guard": 0,
                "topc": int(finger.side == TOP), "botc": int(finger.side == BOTTOM),
                "viasrc": 100, "viadrn": 100, "viagate": 100,
                "gate_to_diffcont": gate_to_diffcont,
            }
            script.device(self.kind, self.finger_x(index), self.generator_offset(finger), params, reach)

    def finish(self, script: Script) -> None:
        self.draw_heads(script)
        self.draw_dummy_ties(script)
        self.draw_straps(script)

    def draw_heads(self, script: Script) -> None:
        script.comment("join gate heads into one bar for each net and side")
        for index in range(len(self.fingers) - 1):
            left, right = self.fingers[index], self.fingers[index + 1]
            if left.side == right.side and left.gate == right.gate:
                y = self.side_y(left.side)
                x0, x1 = self.finger_x(index), self.finger_x(index + 1)
                script.paint("poly", Rect(x0, y - 0.165, x1, y + 0.165))
                script.paint("li", Rect(x0, y - CONTACT / 2, x1, y + CONTACT / 2))
        for rect in self.gate_bars().values():
            script.paint("m1", rect)

    def gate_bars(self) -> dict[tuple[str, str], Rect]:
        """The met1 bar of each gate net on each side, dummies left out."""
        spans: dict[tuple[str, str], list[float]] = {}
        for index, finger in enumerate(self.fingers):
            if finger.dummy:
                continue
            spans.setdefault((finger.gate, finger.side), []).append(self.finger_x(index))
        pad = self.pad_half_width()
        bars = {}
        for (net, side), xs in spans.items():
            y = self.side_y(side)
            bars[(net, side)] = Rect(min(xs) - pad, y - PAD_HALF_HEIGHT, max(xs) + pad, y + PAD_HALF_HEIGHT)
        return bars

    def dummy_ties(self) -> list[Rect]:
        """Met1 from each end dummy's gate pad to its outer strip."""
        rects = []
        pad = self.pad_half_width()
        last = len(self.fingers) - 1
        for index, strip in ((0, 0), (last, last + 1)):
            finger = self.fingers[index]
            if not finger.dummy:
                continue
            xs, xf, y = self.strip_x(strip), self.finger_x(index), self.side_y(finger.side)
            rects.append(Rect(xs - STRIP_METAL_HALF, 0, xs + STRIP_METAL_HALF, y))
            rects.append(Rect(min(xs - STRIP_METAL_HALF, xf - pad), y - PAD_HALF_HEIGHT,
                              max(xs + STRIP_METAL_HALF, xf + pad), y + PAD_HALF_HEIGHT))
        return rects

    def draw_dummy_ties(self, script: Script) -> None:
        script.comment("tie each end dummy's gate to its outer strip")
        for rect in self.dummy_ties():
            script.paint("m1", rect)

    def strap(self, net: str) -> Rect:
        xs = [self.strip_x(i) for i, strip in enumerate(self.strips) if strip == net]
        y = self.track_y(net)
        return Rect(min(xs) - LANDING_HALF_X, y - VIA1 / 2, max(xs) + LANDING_HALF_X, y + VIA1 / 2)

    def draw_straps(self, script: Script) -> None:
        script.comment("strap every strip to its net's met2 track")
        for index, net in enumerate(self.strips):
            # Leave inner nodes of a stack on their own strip
            if net not in self.tracks:
                continue
            x, y = self.strip_x(index), self.track_y(net)
            script.paint("m1", Rect(x - LANDING_HALF_X, y - VIA1 / 2, x + LANDING_HALF_X, y + VIA1 / 2))
            script.paint("via1", Rect(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
        for net in self.tracks:
            script.paint("m2", self.strap(net))

    # Netlist
    def spice_lines(self, body: str) -> list[str]:
        """One instance for each drawn finger, dummies included."""
        model = MODELS[self.kind]
        counts: dict[str, int] = {}
        lines = []
        for index, finger in enumerate(self.fingers):
            number = counts.get(finger.device, 0)
            counts[finger.device] = number + 1
            left, right = self.strips[index], self.strips[index + 1]
            lines.append(f"X{finger.device}_{number} {left} {finger.gate} {right} {body} {model} "
                         f"L={self.l:g} W={self.w:g} nf=1")
        return lines


class RowPrimitive(Primitive):
    """A primitive made of one row of fingers, with an optional tap ring round it."""

    row: MosRow
    ring = None

    def place(self, kind: str, w: float, l: float, ring: bool) -> None:
        """Lay out the row from the subclass's plan, and a ring of the body's polarity round it."""
        self.row = MosRow(kind, w, l, *self.layout_plan())
        if ring:
            polarity = "n" if kind == "pmos" else "p"
            self.ring = TapRing(polarity, self.row.extent().grown(RING_CLEARANCE))

    def layout_plan(self) -> tuple[list[Finger], list[str], list[str]]:
        raise NotImplementedError

    def tap_rings(self) -> list[TapRing]:
        return [] if self.ring is None else [self.ring]

    def bbox(self) -> Rect:
        if self.ring is not None:
            return self.ring.outline()
        extent = self.row.extent()
        if self.row.kind == "pmos":
            return extent.grown(NWELL_SURROUND)
        # Magic's nitride poly cut reaches a little past each poly head
        return extent.grown(IMPLANT_SURROUND, NPC_OVER_HEAD)

    def draw_row(self, script: Script) -> None:
        self.row.draw(script)
        if self.ring is not None:
            self.ring.draw(script)
        elif self.row.kind == "pmos":
            script.comment("n-well under the whole row, which a ring would draw")
            script.paint("nwell", self.row.extent().grown(NWELL_SURROUND))


def dummy_side(neighbour: Finger) -> str:
    """Put an end dummy's gate contact on the side its neighbour leaves free."""
    return BOTTOM if neighbour.side == TOP else TOP


def with_end_dummies(fingers: list[Finger], strips: list[str], source: str) -> tuple[list[Finger], list[str]]:
    """Add an off dummy at each end of a row, its gate and outer strip on the source."""
    left = Finger("D", source, dummy_side(fingers[0]), dummy=True)
    right = Finger("D", source, dummy_side(fingers[-1]), dummy=True)
    return [left] + fingers + [right], [source] + strips + [source]
