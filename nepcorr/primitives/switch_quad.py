"""Cross-coupled switching quad"""

from __future__ import annotations

from nepcorr.primitives.base import (
    check_count, check_kit, check_size, L_MIN_UM, W_MIN_UM,
)
from nepcorr.primitives.row import BOTTOM, TOP, Finger, RowPrimitive, with_end_dummies
from nepcorr.tcl import Script

# Device, gate, and the strip to its right, for one group of eight fingers.
# M1 and M2 share SA, M3 and M4 share SB; M1 and M3 drive OUTP, M2 and M4 drive OUTN.
GROUP = [
    ("M1", "LOP", "OUTP"), ("M3", "LON", "SB"), ("M4", "LOP", "OUTN"), ("M2", "LON", "SA"),
    ("M2", "LON", "OUTN"), ("M4", "LOP", "SB"), ("M3", "LON", "OUTP"), ("M1", "LOP", "SA"),
]
GATE_SIDE = {"LOP": TOP, "LON": BOTTOM}


class SwitchQuad(RowPrimitive):
    """Four NMOS in two cross-coupled pairs on one diffusion, sharing one centroid."""

    cell = "switch_quad"

    def __init__(self, w: float = 1.5, l: float = 0.5, fingers: int = 4, ring: bool = True,
                 kit: str = "sky130", cell: str | None = None):
        check_kit(kit)
        self.kit = kit
        self.w = check_size("w", w, W_MIN_UM)
        self.l = check_size("l", l, L_MIN_UM)
        self.fingers = check_count("fingers", fingers, 2, even=True)
        self.has_ring = bool(ring)
        if cell:
            self.cell = cell
        self.place("nmos", self.w, self.l, self.has_ring)

    def layout_plan(self) -> tuple[list[Finger], list[str], list[str]]:
        fingers: list[Finger] = []
        strips = ["SA"]
        for _ in range(self.fingers // 2):
            for device, gate, right in GROUP:
                fingers.append(Finger(device, gate, GATE_SIDE[gate]))
                strips.append(right)
        fingers, strips = with_end_dummies(fingers, strips, "SA")
        return fingers, strips, ["OUTP", "SA", "SB", "OUTN"]

    def parameters(self) -> dict:
        return {"w": self.w, "l": self.l, "fingers": self.fingers, "ring": self.has_ring}

    def ports(self) -> list[str]:
        return ["LOP", "LON", "SA", "SB", "OUTP", "OUTN", "VSS"]

    def draw(self, script: Script) -> None:
        self.draw_row(script)

        # Label every port on metal
        bars = self.row.gate_bars()
        script.port("LOP", "m1", bars[("LOP", TOP)].marker(), 1)
        script.port("LON", "m1", bars[("LON", BOTTOM)].marker(), 2)
        for index, net in enumerate(("SA", "SB", "OUTP", "OUTN"), start=3):
            script.port(net, "m2", self.row.strap(net).marker(), index)
        if self.ring is not None:
            script.port("VSS", "m1", self.ring.label_rect(), 7)

    def spice_body(self) -> list[str]:
        return self.row.spice_lines("VSS")
