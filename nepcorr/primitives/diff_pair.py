"""Interdigitated differential pair"""

from __future__ import annotations

from nepcorr.primitives.base import (
    ParameterError, check_count, check_device, check_kit, check_size,
    L_MIN_UM, W_MIN_UM,
)
from nepcorr.primitives.row import BOTTOM, TOP, Finger, RowPrimitive, with_end_dummies
from nepcorr.tcl import Script

BODY = {"nmos": "VSS", "pmos": "VDD"}


class DiffPair(RowPrimitive):
    """Two devices on one diffusion, in units of two fingers that share a drain."""

    cell = "diff_pair"

    def __init__(self, device: str = "nmos", w: float = 2.0, l: float = 0.15, fingers: int = 4,
                 pattern: str = "ABBA", joined_gates: bool = False, ring: bool = True,
                 kit: str = "sky130", cell: str | None = None):
        check_kit(kit)
        check_device(device)
        self.kit = kit
        self.device = device
        self.w = check_size("w", w, W_MIN_UM)
        self.l = check_size("l", l, L_MIN_UM)
        self.fingers = check_count("fingers", fingers, 2, even=True)
        self.pattern = pattern
        self.joined_gates = bool(joined_gates)
        self.has_ring = bool(ring)
        if cell:
            self.cell = cell
        self.units = self.unit_sequence()
        self.place(device, self.w, self.l, self.has_ring)

    def unit_sequence(self) -> str:
        if not self.pattern or set(self.pattern) - {"A", "B"}:
            raise ParameterError(f"pattern {self.pattern!r} must be made of the letters A and B")
        units = self.fingers  # two fingers a unit, two devices
        sequence = (self.pattern * units)[:units]
        if sequence.count("A") != sequence.count("B"):
            raise ParameterError(
                f"pattern {self.pattern!r} gives {sequence} for {self.fingers} fingers a device, "
                "which does not split the units evenly between A and B")
        return sequence

    def gate_net(self, device: str) -> str:
        return "G" if self.joined_gates else f"G{device}"

    def layout_plan(self) -> tuple[list[Finger], list[str], list[str]]:
        fingers: list[Finger] = []
        strips = ["S"]
        for unit in self.units:
            side = TOP if (self.joined_gates or unit == "A") else BOTTOM
            fingers += [Finger(unit, self.gate_net(unit), side), Finger(unit, self.gate_net(unit), side)]
            strips += [f"D{unit}", "S"]
        fingers, strips = with_end_dummies(fingers, strips, "S")
        return fingers, strips, ["DA", "S", "DB"]

    def parameters(self) -> dict:
        return {
            "device": self.device, "w": self.w, "l": self.l, "fingers": self.fingers,
            "pattern": self.pattern, "joined_gates": self.joined_gates, "ring": self.has_ring,
        }

    def gate_ports(self) -> list[str]:
        return ["G"] if self.joined_gates else ["GA", "GB"]

    def ports(self) -> list[str]:
        return ["DA", "DB", *self.gate_ports(), "S", BODY[self.device]]

    def draw(self, script: Script) -> None:
        self.draw_row(script)

        # Label every port on metal
        index = 1
        for net in ("DA", "DB"):
            script.port(net, "m2", self.row.strap(net).marker(), index)
            index += 1
        bars = self.row.gate_bars()
        for net in self.gate_ports():
            side = TOP if net in ("G", "GA") else BOTTOM
            script.port(net, "m1", bars[(net, side)].marker(), index)
            index += 1
        script.port("S", "m2", self.row.strap("S").marker(), index)
        if self.ring is not None:
            script.port(BODY[self.device], "m1", self.ring.label_rect(), index + 1)

    def spice_body(self) -> list[str]:
        return self.row.spice_lines(BODY[self.device])
