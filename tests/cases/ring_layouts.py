"""Generator of small GDS layouts for the guard-ring check

Each case draws one cell into FOLDER/CASE.gds with klayout.db. The rings are drawn as
Magic writes them: four tap, li1 and met1 bands that overlap at the corners, with licon
and mcon along each side clear of the corners, and a met1 label with its pin shape.
RINGS gives the rings that each case was drawn to hold, as the check takes them.

    python tests/cases/ring_layouts.py FOLDER [CASE ...]
"""

from __future__ import annotations

import random
import sys
from pathlib import Path

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), LI1: (67, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

TAP_HALF = 0.085
METAL_HALF = 0.115
CUT = 0.17
CUT_PITCH = 0.34
CONTACT_INSET = 0.30
IMPLANT_SURROUND = 0.125
NWELL_SURROUND = 0.18

# Clear inside of every ring, in um
INNER = (0.0, 0.0, 4.0, 3.0)


class Drawing:
    """One cell of a fresh layout, drawn in um."""

    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer: tuple[int, int], x0: float, y0: float, x1: float, y1: float) -> None:
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer: tuple[int, int], text: str, x: float, y: float) -> None:
        shapes = self.cell.shapes(self.layout.layer(*LABEL[layer]))
        shapes.insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        if layer in PIN:
            self.box(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path


def centre_line(inner=INNER):
    x0, y0, x1, y1 = inner
    return (x0 - METAL_HALF, y0 - METAL_HALF, x1 + METAL_HALF, y1 + METAL_HALF)


def bands(half: float, inset: float = 0.0, abut: bool = False, inner=INNER) -> list[tuple]:
    """Bottom, right, top and left bands about the ring's centre line.

    With abut=True the sides stop where the bottom and top bands start, so the four
    rectangles touch without overlapping.
    """
    x0, y0, x1, y1 = centre_line(inner)
    side = half if abut else -half
    return [
        (x0 - half + inset, y0 - half, x1 + half - inset, y0 + half),
        (x1 - half, y0 + side + inset, x1 + half, y1 - side - inset),
        (x0 - half + inset, y1 - half, x1 + half - inset, y1 + half),
        (x0 - half, y0 + side + inset, x0 + half, y1 - side - inset),
    ]


def cuts_along(band: tuple) -> list[tuple]:
    """Contact squares down the middle of a band, CUT_PITCH apart."""
    x0, y0, x1, y1 = band
    horizontal = (x1 - x0) >= (y1 - y0)
    start, stop = (x0, x1) if horizontal else (y0, y1)
    middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
    count = int((stop - start - CUT) / CUT_PITCH + 1e-9) + 1
    spare = (stop - start) - CUT - (count - 1) * CUT_PITCH
    squares = []
    for i in range(count):
        a = start + spare / 2 + i * CUT_PITCH
        if horizontal:
            squares.append((a, middle - CUT / 2, a + CUT, middle + CUT / 2))
        else:
            squares.append((middle - CUT / 2, a, middle + CUT / 2, a + CUT))
    return squares


def ring(d: Drawing, polarity: str = "p", labels=("VSS",), contacts: bool = True,
         missing_side: int | None = None, abut: bool = False, label_layer=MET1,
         nwell: bool = True, tap: bool = True) -> None:
    """A tap ring round INNER with licon, li1, mcon and met1, and its labels."""
    implant = PSDM if polarity == "p" else NSDM
    x0, y0, x1, y1 = centre_line()
    if polarity == "n" and nwell:
        s = TAP_HALF + NWELL_SURROUND
        d.box(NWELL, x0 - s, y0 - s, x1 + s, y1 + s)
    keep = [i for i in range(4) if i != missing_side]
    tap_bands = bands(TAP_HALF, abut=abut)
    for i in keep:
        if tap:
            d.box(TAP, *tap_bands[i])
        d.box(LI1, *tap_bands[i])
    implant_bands = bands(TAP_HALF + IMPLANT_SURROUND, abut=abut)
    for i in keep:
        d.box(implant, *implant_bands[i])
    metal = bands(METAL_HALF, abut=abut)
    for i in keep:
        d.box(MET1, *metal[i])
    inner = bands(TAP_HALF, TAP_HALF + CONTACT_INSET)
    for i in keep:
        for square in cuts_along(inner[i]):
            if contacts:
                d.box(LICON, *square)
            d.box(MCON, *square)
    middle = (x0 + x1) / 2
    for n, text in enumerate(labels):
        if label_layer == MET2:
            # A met2 strap over the bottom band, joined to its met1 by a via
            d.box(MET2, middle - 1.0, y0 - 0.15, middle + 1.0, y0 + 0.15)
            d.box(VIA, middle - 0.075, y0 - 0.075, middle + 0.075, y0 + 0.075)
        d.label(label_layer, text, middle - 0.5 + 1.0 * n, y0)


def device(d: Drawing, x0: float, y0: float, kind: str = "nmos", own_nwell: bool = False) -> None:
    """A diffusion 2 um by 1 um crossed by one poly gate, its corner at (x0, y0).

    A PMOS gets p+ implant, and with own_nwell an n-well of its own round it.
    """
    if own_nwell:
        d.box(NWELL, x0 - 0.4, y0 - 0.4, x0 + 2.4, y0 + 1.4)
    d.box(DIFF, x0, y0, x0 + 2.0, y0 + 1.0)
    implant = PSDM if kind == "pmos" else NSDM
    d.box(implant, x0 - 0.125, y0 - 0.125, x0 + 2.125, y0 + 1.125)
    d.box(POLY, x0 + 0.925, y0 - 0.13, x0 + 1.075, y0 + 1.13)


def ptap_vss(d):
    ring(d, "p", ("VSS",))


def ntap_vdd(d):
    ring(d, "n", ("VDD",))


def ptap_abutting(d):
    ring(d, "p", ("VSS",), abut=True)


def ptap_label_on_met2(d):
    ring(d, "p", ("VSS",), label_layer=MET2)


def ptap_open(d):
    ring(d, "p", ("VSS",), missing_side=2)


def ptap_no_contacts(d):
    ring(d, "p", ("VSS",), contacts=False)


def ptap_labelled_vdd(d):
    ring(d, "p", ("VDD",))


def ntap_labelled_vss(d):
    ring(d, "n", ("VSS",))


def ptap_no_label(d):
    ring(d, "p", ())


def ptap_two_supplies(d):
    ring(d, "p", ("VSS", "VDD"))


def ptap_no_tap(d):
    ring(d, "p", ("VSS",), tap=False)


def ntap_outside_nwell(d):
    ring(d, "n", ("VDD",), nwell=False)


def nmos_outside_ring(d):
    ring(d, "p", ("VSS",))
    device(d, INNER[2] + 2.0, 1.0)


def pmos_in_ptap(d):
    ring(d, "p", ("VSS",))
    device(d, 1.0, 1.0, "pmos", own_nwell=True)


def nmos_in_ptap(d):
    ring(d, "p", ("VSS",))
    device(d, 1.0, 1.0)


def pmos_in_ntap(d):
    ring(d, "n", ("VDD",))
    device(d, 1.0, 1.0, "pmos")


def no_devices(d):
    # Two met1 and met2 plates, as in a capacitor array
    d.box(MET1, 0, 0, 5, 5)
    d.box(MET2, 0, 0, 5, 5)
    d.label(MET1, "A", 2.5, 2.5)
    d.label(MET2, "B", 2.5, 2.5)


def empty(d):
    pass


DRAWN = {f.__name__: f for f in (
    ptap_vss, ntap_vdd, ptap_abutting, ptap_label_on_met2, ptap_open, ptap_no_contacts,
    ptap_labelled_vdd, ntap_labelled_vss, ptap_no_label, ptap_two_supplies, ptap_no_tap,
    ntap_outside_nwell, nmos_outside_ring, pmos_in_ptap, nmos_in_ptap, pmos_in_ntap, no_devices, empty,
)}


def no_cell(folder: Path) -> Path:
    """A GDS library that holds no cell at all."""
    layout = db.Layout()
    path = folder / "no_cell.gds"
    layout.write(str(path))
    return path


def garbled(folder: Path) -> Path:
    """Random bytes under a .gds name."""
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    return path


def truncated(folder: Path) -> Path:
    """A good ring's GDS cut off half way."""
    whole = write_case("ptap_vss", folder).read_bytes()
    path = folder / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path


FILES = {"no_cell": no_cell, "garbled": garbled, "truncated": truncated}
CASES = list(DRAWN) + list(FILES)

# Rings that each case was drawn to hold
RINGS = {case: "p" for case in CASES}
RINGS.update({case: "n" for case in ("ntap_vdd", "ntap_labelled_vss", "ntap_outside_nwell", "pmos_in_ntap")})
RINGS.update({case: "none" for case in ("no_devices", "empty", "no_cell", "garbled")})


def target(name: str, path: Path) -> str:
    """The check's argument for a written case: its path and its rings."""
    return f"{path}={RINGS[name]}"


def write_case(name: str, folder: Path) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if name in FILES:
        return FILES[name](folder)
    drawing = Drawing(name)
    DRAWN[name](drawing)
    return drawing.write(folder / f"{name}.gds")


def write(folder: Path, names: list[str] | None = None) -> dict[str, Path]:
    return {name: write_case(name, folder) for name in (names or CASES)}


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: ring_layouts.py FOLDER [CASE ...]")
    for case, written in write(Path(sys.argv[1]), sys.argv[2:]).items():
        print(f"wrote {case}: {target(case, written)}")
