"""Current mirror with optional cascodes"""

from __future__ import annotations

from nepcorr.primitives.base import (
    ParameterError, check_count, check_device, check_kit, check_size, L_MIN_UM, W_MIN_UM,
)
from nepcorr.primitives.row import (
    BOTTOM, LANDING_HALF_X, TOP, VIA1, Finger, RowPrimitive, with_end_dummies,
)
from nepcorr.tcl import Rect, Script

BODY = {"nmos": "VSS", "pmos": "VDD"}


def centred_sequence(reference: int, output: int) -> str:
    """Spread R and O units mirror-symmetrically, so both share the row's centroid."""
    total = reference + output
    if reference % 2 and not total % 2:
        raise ParameterError(
            f"{reference} reference and {output} output units can't share one centroid; "
            "make the output unit count even, or double both")
    half = total // 2
    pairs = reference // 2
    slots = ["O"] * total
    if reference % 2:
        slots[half] = "R"

    # Spread the pairs evenly over the left half and mirror them
    for index in range(pairs):
        left = int((index + 0.5) * half / pairs)
        slots[left] = slots[total - 1 - left] = "R"
    return "".join(slots)


class CascodeMirror(RowPrimitive):
    """Reference and output branches on one diffusion, in units of two fingers.

    The mirror gates are tied to IN, the reference drain (at the top of its cascode
    when there is one), and the cascode gates are brought out at VC for a bias branch.
    """

    cell = "cascode_mirror"

    def __init__(self, device: str = "pmos", w: float = 1.5, l: float = 1.0, ref_fingers: int = 2,
                 out_fingers: int = 12, cascode: bool = True, ring: bool = True,
                 kit: str = "sky130", cell: str | None = None):
        check_kit(kit)
        check_device(device)
        self.kit = kit
        self.device = device
        self.w = check_size("w", w, W_MIN_UM)
        self.l = check_size("l", l, L_MIN_UM)
        self.ref_fingers = check_count("ref_fingers", ref_fingers, 2, even=True)
        self.out_fingers = check_count("out_fingers", out_fingers, 2, even=True)
        self.cascode = bool(cascode)
        self.has_ring = bool(ring)
        if cell:
            self.cell = cell
        self.units = centred_sequence(self.ref_fingers // 2, self.out_fingers // 2)
        self.place(device, self.w, self.l, self.has_ring)

    @property
    def ratio(self) -> float:
        return self.out_fingers / self.ref_fingers

    def layout_plan(self) -> tuple[list[Finger], list[str], list[str]]:
        fingers: list[Finger] = []
        strips = ["S"]
        drains = {"R": "IN", "O": "OUT"}
        count = {"R": 0, "O": 0}
        for unit in self.units:
            drain = drains[unit]
            if self.cascode:
                # Stack mirror and cascode fingers: S M X C D C X M S
                inner = [f"X{unit}{count[unit]}", f"X{unit}{count[unit] + 1}"]
                count[unit] += 2
                fingers += [Finger("M" + unit, "IN", TOP), Finger("C" + unit, "VC", BOTTOM),
                            Finger("C" + unit, "VC", BOTTOM), Finger("M" + unit, "IN", TOP)]
                strips += [inner[0], drain, inner[1], "S"]
            else:
                fingers += [Finger("M" + unit, "IN", TOP), Finger("M" + unit, "IN", TOP)]
                strips += [drain, "S"]
        fingers, strips = with_end_dummies(fingers, strips, "S")
        return fingers, strips, ["OUT", "S", "IN"]

    def parameters(self) -> dict:
        return {
            "device": self.device, "w": self.w, "l": self.l, "ref_fingers": self.ref_fingers,
            "out_fingers": self.out_fingers, "cascode": self.cascode, "ring": self.has_ring,
        }

    def ports(self) -> list[str]:
        ports = ["IN", "OUT"]
        if self.cascode:
            ports.append("VC")
        return ports + ["S", BODY[self.device]]

    def diode(self) -> tuple[Rect, Rect]:
        """The met2 stub and landing that tie the mirror gates to IN."""
        row = self.row
        bar = row.gate_bars()[("IN", TOP)]
        first_in = row.strips.index("IN")
        x = row.strip_x(first_in)
        y_bar = (bar.y0 + bar.y1) / 2
        y_track = row.track_y("IN")
        stub = Rect(x - VIA1 / 2, y_track, x + VIA1 / 2, y_bar)
        landing = Rect(x - LANDING_HALF_X, y_bar - VIA1 / 2, x + LANDING_HALF_X, y_bar + VIA1 / 2)
        return stub, landing

    def draw(self, script: Script) -> None:
        self.draw_row(script)

        script.comment("tie the mirror gates to IN")
        stub, landing = self.diode()
        script.paint("m2", stub)
        script.paint("m1", landing)
        via = landing.marker(VIA1 / 2)
        script.paint("via1", via)
        script.paint("m2", via.grown((2 * LANDING_HALF_X - VIA1) / 2))

        # Label every port on metal
        script.port("IN", "m2", self.row.strap("IN").marker(), 1)
        script.port("OUT", "m2", self.row.strap("OUT").marker(), 2)
        index = 3
        if self.cascode:
            script.port("VC", "m1", self.row.gate_bars()[("VC", BOTTOM)].marker(), index)
            index += 1
        script.port("S", "m2", self.row.strap("S").marker(), index)
        if self.ring is not None:
            script.port(BODY[self.device], "m1", self.ring.label_rect(), index + 1)

    def spice_body(self) -> list[str]:
        return self.row.spice_lines(BODY[self.device])
