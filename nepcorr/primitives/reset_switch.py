"""Reset switch with half-size dummies"""

from __future__ import annotations

from nepcorr.primitives.base import (
    ParameterError, Primitive, check_count, check_kit, check_size, L_MIN_UM, SIZE_GRID_UM, W_MIN_UM,
)
from nepcorr.primitives.row import BOTTOM, RING_CLEARANCE, TOP, VIA1, Finger, MosRow, LANDING_HALF_X
from nepcorr.primitives.rings import TapRing
from nepcorr.tcl import Rect, Script, Shifted, snap

KINDS = ("tgate", "nmos", "pmos")

# Outline gap between the p-tap ring and the n-well of the PMOS ring
RING_GAP = 0.05

# Gate of the switch and of its dummies for each half
GATES = {"nmos": ("CLK", "CLKB"), "pmos": ("CLKB", "CLK")}
BODY = {"nmos": "VSS", "pmos": "VDD"}
PREFIX = {"nmos": "N", "pmos": "P"}


class SwitchRow:
    """One half of the switch: the device in two-finger units and a dummy on each node."""

    def __init__(self, kind: str, w: float, l: float, fingers: int):
        self.kind = kind
        self.w = w
        self.finger_w = snap(w / fingers)
        gate, dummy_gate = GATES[kind]
        prefix = PREFIX[kind]

        # Keep CLK on the top bar of both rows, so one met2 route joins them
        gate_side = TOP if gate == "CLK" else BOTTOM
        dummy_side = BOTTOM if gate_side == TOP else TOP

        # Repeat A [dummy] A [switch] B [dummy] B [switch] A
        plan: list[Finger] = []
        strips = ["A"]
        for _ in range(fingers // 2):
            plan += [Finger(prefix + "DA", dummy_gate, dummy_side), Finger(prefix, gate, gate_side),
                     Finger(prefix + "DB", dummy_gate, dummy_side), Finger(prefix, gate, gate_side)]
            strips += ["A", "B", "B", "A"]
        self.row = MosRow(kind, self.finger_w, l, plan, strips, ["A", "B"])
        self.ring = TapRing("n" if kind == "pmos" else "p", self.row.extent().grown(RING_CLEARANCE))

    def outline(self) -> Rect:
        return self.ring.outline()

    def bar(self, net: str) -> Rect:
        side = TOP if net == "CLK" else BOTTOM
        return self.row.gate_bars()[(net, side)]



class ResetSwitch(Primitive):
    """An NMOS, PMOS or transmission-gate switch between A and B, on while CLK is high."""

    cell = "reset_switch"

    def __init__(self, kind: str = "tgate", wn: float = 2.0, wp: float = 4.0, l: float = 0.15,
                 fingers: int = 2, kit: str = "sky130", cell: str | None = None):
        check_kit(kit)
        if kind not in KINDS:
            raise ParameterError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
        self.kit = kit
        self.kind = kind
        self.l = check_size("l", l, L_MIN_UM)
        self.fingers = check_count("fingers", fingers, 2, even=True)
        self.wn = self.check_width("wn", wn) if kind in ("tgate", "nmos") else None
        self.wp = self.check_width("wp", wp) if kind in ("tgate", "pmos") else None
        if cell:
            self.cell = cell

        self.halves: list[tuple[SwitchRow, float]] = []
        if self.wn is not None:
            self.halves.append((SwitchRow("nmos", self.wn, self.l, self.fingers), 0.0))
        if self.wp is not None:
            prow = SwitchRow("pmos", self.wp, self.l, self.fingers)
            dx = 0.0
            if self.halves:
                left = self.halves[0][0].outline()
                dx = snap(left.x1 + RING_GAP - prow.outline().x0)
            self.halves.append((prow, dx))

    def check_width(self, name: str, value: float) -> float:
        width = check_size(name, value, W_MIN_UM)
        steps = width / self.fingers / SIZE_GRID_UM
        if abs(steps - round(steps)) > 1e-6:
            raise ParameterError(
                f"{name} = {width} um does not split into {self.fingers} fingers on the {SIZE_GRID_UM} um grid")
        return width

    def parameters(self) -> dict:
        values = {"kind": self.kind}
        if self.wn is not None:
            values["wn"] = self.wn
        if self.wp is not None:
            values["wp"] = self.wp
        values.update({"l": self.l, "fingers": self.fingers})
        return values

    def ports(self) -> list[str]:
        supplies = [BODY[half.kind] for half, _ in self.halves]
        return ["A", "B", "CLK", "CLKB", *sorted(supplies)]

    def tap_rings(self) -> list[TapRing]:
        return [half.ring for half, _ in self.halves]

    def bbox(self) -> Rect:
        box = None
        for half, dx in self.halves:
            outline = half.outline().moved(dx)
            box = outline if box is None else box.union(outline)
        return box

    def span(self, net: str) -> Rect:
        """The met2 track of A or B across every half."""
        straps = [half.row.strap(net).moved(dx) for half, dx in self.halves]
        box = straps[0]
        for strap in straps[1:]:
            box = box.union(strap)
        return box

    def draw(self, script: Script) -> None:
        for half, dx in self.halves:
            half.row.stage(Shifted(script, dx))
        script.unstage(self.bbox().grown(1.0))
        for half, dx in self.halves:
            half.row.finish(Shifted(script, dx))
            half.ring.draw(Shifted(script, dx))
        if len(self.halves) == 2:
            self.draw_joins(script)
        self.draw_ports(script)

    def draw_joins(self, script: Script) -> None:
        script.comment("join A and B across both halves on met2")
        for net in ("A", "B"):
            script.paint("m2", self.span(net))

        script.comment("join each clock's gate bars on met2")
        for net in ("CLK", "CLKB"):
            bars = [half.bar(net).moved(dx) for half, dx in self.halves]
            upward = net == "CLK"
            centres = [((bar.y0 + bar.y1) / 2) for bar in bars]
            level = max(centres) if upward else min(centres)
            xs = []
            for bar, y in zip(bars, centres):
                x = (bar.x0 + bar.x1) / 2
                xs.append(x)
                script.paint("m1", Rect(x - LANDING_HALF_X, y - VIA1 / 2, x + LANDING_HALF_X, y + VIA1 / 2))
                script.paint("via1", Rect(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
                script.paint("m2", Rect(x - LANDING_HALF_X, y - LANDING_HALF_X, x + LANDING_HALF_X, y + LANDING_HALF_X))
                script.paint("m2", Rect(x - VIA1 / 2, y, x + VIA1 / 2, level))
            script.paint("m2", Rect(min(xs) - VIA1 / 2, level - VIA1 / 2, max(xs) + VIA1 / 2, level + VIA1 / 2))

    def draw_ports(self, script: Script) -> None:
        first, dx = self.halves[0]
        script.port("A", "m2", self.span("A").marker(), 1)
        script.port("B", "m2", self.span("B").marker(), 2)
        script.port("CLK", "m1", first.bar("CLK").moved(dx).marker(), 3)
        script.port("CLKB", "m1", first.bar("CLKB").moved(dx).marker(), 4)
        for index, (half, dx) in enumerate(sorted(self.halves, key=lambda pair: BODY[pair[0].kind]), start=5):
            script.port(half.ring.net, "m1", half.ring.label_rect().moved(dx), index)

    def spice_body(self) -> list[str]:
        lines = []
        for half, _ in self.halves:
            lines += half.row.spice_lines(BODY[half.kind])
        return lines
