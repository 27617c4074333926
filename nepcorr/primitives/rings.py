"""Tap guard rings"""

from __future__ import annotations

from nepcorr.primitives.base import ParameterError, Primitive, check_kit, check_size
from nepcorr.tcl import Rect, Script

TAP_WIDTH = 0.17
METAL_WIDTH = 0.23
CONTACT_INSET = 0.30
NWELL_SURROUND = 0.18
IMPLANT_SURROUND = 0.125
MIN_SIDE = 2 * CONTACT_INSET + 0.17
MIN_INNER = round(MIN_SIDE - METAL_WIDTH, 3)

TAP_LAYERS = {
    "p": {"diffusion": "psd", "contact": "psc", "net": "VSS"},
    "n": {"diffusion": "nsd", "contact": "nsc", "net": "VDD"},
}


class TapRing:
    """A closed tap ring on li and met1 round a clear inner rectangle."""

    def __init__(self, polarity: str, inner: Rect):
        if polarity not in TAP_LAYERS:
            raise ParameterError(f"ring polarity {polarity!r} is not p or n")
        self.polarity = polarity
        self.inner = inner
        self.net = TAP_LAYERS[polarity]["net"]
        self.centre = inner.grown(METAL_WIDTH / 2)
        if min(self.centre.width, self.centre.height) < MIN_SIDE:
            raise ParameterError(
                f"ring inside {inner.width} x {inner.height} um is too small for its contacts")

    def outline(self) -> Rect:
        """Outer edge of the ring in the GDS that Magic writes.

        Magic grows the select implant round the tap, and an n ring sits in n-well
        that reaches further still.
        """
        surround = NWELL_SURROUND if self.polarity == "n" else IMPLANT_SURROUND
        return self.centre.grown(TAP_WIDTH / 2 + surround)

    def sides(self, half: float, inset: float = 0.0) -> list[Rect]:
        """Bottom, right, top and left bands of the ring, each `half` wide about its centre line."""
        c = self.centre
        return [
            Rect(c.x0 - half + inset, c.y0 - half, c.x1 + half - inset, c.y0 + half),
            Rect(c.x1 - half, c.y0 - half + inset, c.x1 + half, c.y1 + half - inset),
            Rect(c.x0 - half + inset, c.y1 - half, c.x1 + half - inset, c.y1 + half),
            Rect(c.x0 - half, c.y0 - half + inset, c.x0 + half, c.y1 + half - inset),
        ]

    def draw(self, script: Script) -> None:
        layers = TAP_LAYERS[self.polarity]
        script.comment(f"{self.polarity}-tap ring on {self.net}")

        # Paint the n-well first, so the tap lands in it
        if self.polarity == "n":
            script.paint("nwell", self.outline())

        # Paint tap, li and met1 bands
        for band in self.sides(TAP_WIDTH / 2):
            script.paint(layers["diffusion"], band)
            script.paint("li", band)
        for band in self.sides(METAL_WIDTH / 2):
            script.paint("m1", band)

        # Paint contacts, clear of the corners
        inset = TAP_WIDTH / 2 + CONTACT_INSET
        for band in self.sides(TAP_WIDTH / 2, inset):
            script.paint(layers["contact"], band)
            script.paint("mcon", band)

    def label_rect(self) -> Rect:
        c = self.centre
        middle = (c.x0 + c.x1) / 2
        return Rect(middle - 0.1, c.y0 - 0.1, middle + 0.1, c.y0 + 0.1)


class RingPrimitive(Primitive):
    """A closed tap ring on its own, sized by its clear inside."""

    polarity = "p"

    def __init__(self, width: float = 10.0, height: float = 10.0, kit: str = "sky130",
                 cell: str | None = None):
        check_kit(kit)
        self.kit = kit
        self.width = check_size("width", width, MIN_INNER)
        self.height = check_size("height", height, MIN_INNER)
        if cell:
            self.cell = cell
        self.ring = TapRing(self.polarity, Rect(0, 0, self.width, self.height))

    def parameters(self) -> dict:
        return {"width": self.width, "height": self.height}

    def ports(self) -> list[str]:
        return [self.ring.net]

    def tap_rings(self) -> list[TapRing]:
        return [self.ring]

    def bbox(self) -> Rect:
        return self.ring.outline()

    def draw(self, script: Script) -> None:
        self.ring.draw(script)
        script.port(self.ring.net, "m1", self.ring.label_rect(), 1)

    def spice_body(self) -> list[str]:
        return []


class PTapRing(RingPrimitive):
    """A closed p+ tap ring tied to VSS."""

    cell = "ptap_ring"
    polarity = "p"


class NWellRing(RingPrimitive):
    """A closed n+ tap ring in n-well, tied to VDD."""

    cell = "nwell_ring"
    polarity = "n"
