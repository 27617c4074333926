"""Guard-ring check on GDS"""

from __future__ import annotations

import argparse
import gzip
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# SKY130 GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)

# Metal stack from li1 up: drawing layer, the cut that joins it to the next one up, label layers
METALS = [
    ("li1", (67, 20), (67, 44), [(67, 5), (67, 16)]),
    ("met1", (68, 20), (68, 44), [(68, 5), (68, 16)]),
    ("met2", (69, 20), (69, 44), [(69, 5), (69, 16)]),
    ("met3", (70, 20), (70, 44), [(70, 5), (70, 16)]),
    ("met4", (71, 20), (71, 44), [(71, 5), (71, 16)]),
    ("met5", (72, 20), None, [(72, 5), (72, 16)]),
]

SUPPLY = {"p": "VSS", "n": "VDD"}
POLARITIES = ("p", "n")
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(ValueError):
    """A file that can't be checked, with the reason."""


@dataclass
class Ring:
    index: int
    polygon: db.Polygon
    polarity: str | None = None
    contacts: int = 0
    labels: list[str] = field(default_factory=list)
    reasons: list[str] = field(default_factory=list)

    @property
    def closed(self) -> bool:
        return self.polygon.holes() > 0

    def name(self) -> str:
        return f"{self.polarity or 'unknown'}-tap ring {self.index}"

    def holes(self) -> db.Region:
        region = db.Region()
        for hole in range(self.polygon.holes()):
            region.insert(db.Polygon(list(self.polygon.each_point_hole(hole))))
        return region


@dataclass
class Result:
    lines: list[str]
    failed: bool


def read_target(argument: str) -> tuple[Path, dict[str, int]]:
    """Split GDS=RINGS into the path and the count of rings of each polarity."""
    path, equals, rings = argument.rpartition("=")
    if not equals:
        raise LayoutError("no ring expectation given (write GDS=p, GDS=p,n or GDS=none, "
                          "as python -m nepcorr list --rings prints it)")
    if not path:
        raise LayoutError("no GDS path before the =")
    if rings == "none":
        return Path(path), {polarity: 0 for polarity in POLARITIES}
    words = rings.split(",")
    if any(word not in POLARITIES for word in words):
        raise LayoutError(f"can't read the ring expectation {rings!r} (write p, n, p,n or none)")
    return Path(path), {polarity: words.count(polarity) for polarity in POLARITIES}


def plural(count: int, noun: str) -> str:
    return f"{count} {noun}{'' if count == 1 else 's'}"


def um(value: int, dbu: float) -> str:
    return f"{value * dbu:.2f}"


def size(box: db.Box, dbu: float) -> str:
    return f"{um(box.width(), dbu)} x {um(box.height(), dbu)} um"


def is_gds(path: Path) -> bool:
    with path.open("rb") as stream:
        start = stream.read(4)
    if start[:2] == b"\x1f\x8b":
        try:
            with gzip.open(path, "rb") as stream:
                start = stream.read(4)
        except (OSError, EOFError):
            return False
    return start == GDS_HEADER


def load(path: Path) -> tuple[db.Layout, db.Cell]:
    """Read a GDS and flatten its one top cell; raise LayoutError on anything else."""
    if not path.exists():
        raise LayoutError("no such file")
    if not path.is_file():
        raise LayoutError("not a file")
    try:
        if not is_gds(path):
            raise LayoutError("not a GDS file (it does not start with a GDS header record)")
        layout = db.Layout()
        layout.read(str(path))
    except OSError as error:
        raise LayoutError(f"can't read it: {error}") from error
    except RuntimeError as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise LayoutError(f"can't read it as GDS: {first}") from error
    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError("the layout is empty: it holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{len(tops)} top cells ({names}), so which cell to check is unclear")
    top = tops[0]
    top.flatten(-1, True)
    drawn = (shape for index in layout.layer_indexes() for shape in top.shapes(index).each())
    if not any(not shape.is_text() for shape in drawn):
        raise LayoutError(f"the layout is empty: cell {top.name} holds no shapes")
    return layout, top


def region(layout: db.Layout, top: db.Cell, layer: tuple[int, int]) -> db.Region:
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def connectivity(layout: db.Layout, top: db.Cell) -> tuple[db.LayoutToNetlist, db.Region, list]:
    """Extract nets through tap, diffusion, poly, licon and the metal stack, with their labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(layer: tuple[int, int], name: str) -> db.Region:
        return l2n.make_layer(layout.layer(*layer), name)

    tap = make(TAP, "tap")
    poly = make(POLY, "poly")
    diff = make(DIFF, "diff")
    # Source and drain only: a gate does not join the diffusion on its two sides
    sd = diff - poly
    l2n.register(sd, "sd")
    licon = make(LICON, "licon")
    for conductor in (tap, poly, sd):
        l2n.connect(conductor)
        l2n.connect(conductor, licon)
    l2n.connect(licon)

    texts = []
    below = licon
    for name, drawing, cut, label_layers in METALS:
        metal = make(drawing, name)
        l2n.connect(metal)
        l2n.connect(below, metal)
        for label_layer in label_layers:
            text = l2n.make_text_layer(layout.layer(*label_layer), f"{name}_label_{label_layer[1]}")
            l2n.connect(metal, text)
            texts.append(text)
        if cut is not None:
            below = make(cut, f"{name}_cut")
            l2n.connect(below)
            l2n.connect(metal, below)
    l2n.extract_netlist()
    return l2n, tap, texts


def inner_point(polygon: db.Polygon) -> db.Point:
    """A point inside a polygon: the middle of its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(p.x for p in points) // len(points)
    y = sum(p.y for p in points) // len(points)
    return db.Point(x, y)


def net_labels(l2n: db.LayoutToNetlist, tap: db.Region, texts: list, polygon: db.Polygon) -> list[str]:
    net = l2n.probe_net(tap, inner_point(polygon))
    if net is None:
        return []
    names = set()
    for text_layer in texts:
        shapes = db.Shapes()
        l2n.shapes_of_net(net, text_layer, True, shapes, 0)
        for shape in shapes.each():
            if shape.is_text() and shape.text_string.strip():
                names.add(shape.text_string.strip())
    return sorted(names)


def polarity(ring: db.Region, psdm: db.Region, nsdm: db.Region, nwell: db.Region) -> str | None:
    if (ring - psdm).is_empty() and (ring & nwell).is_empty() and (ring & nsdm).is_empty():
        return "p"
    if (ring - nsdm).is_empty() and (ring - nwell).is_empty() and (ring & psdm).is_empty():
        return "n"
    return None


def label_reasons(ring: Ring) -> list[str]:
    want = SUPPLY.get(ring.polarity)
    supplies = sorted(set(ring.labels) & set(SUPPLY.values()))
    others = [label for label in ring.labels if label not in SUPPLY.values()]
    if not ring.labels:
        return ["its net carries no label"]
    if want is None:
        return []
    reasons = []
    if len(supplies) > 1:
        reasons.append(f"its net carries two supply labels, {' and '.join(supplies)}")
    elif supplies != [want]:
        shown = supplies[0] if supplies else ", ".join(others)
        article = "an" if ring.polarity == "n" else "a"
        reasons.append(f"its net is labelled {shown}, but {article} {ring.polarity}-tap ring must be on {want}")
    if others and supplies:
        reasons.append(f"its net also carries {', '.join(others)}, which shorts them to the ring")
    return reasons


def check_rings(layout: db.Layout, top: db.Cell) -> list[Ring]:
    taps = region(layout, top, TAP)
    psdm = region(layout, top, PSDM)
    nsdm = region(layout, top, NSDM)
    nwell = region(layout, top, NWELL)
    licon = region(layout, top, LICON)
    li1 = region(layout, top, METALS[0][1])
    mcon = region(layout, top, METALS[0][2])
    met1 = region(layout, top, METALS[1][1])
    # Merging joins the overlapping or abutting bands that Magic writes into one shape
    polygons = sorted(taps.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    l2n, tap_layer, texts = connectivity(layout, top) if polygons else (None, None, [])

    rings = []
    for index, polygon in enumerate(polygons, 1):
        ring = Ring(index, polygon)
        shape = db.Region(polygon)
        ring.polarity = polarity(shape, psdm, nsdm, nwell)
        if ring.polarity is None:
            ring.reasons.append("its tap is neither p+ outside n-well nor n+ inside n-well")
        if not ring.closed:
            ring.reasons.append("ring is open (its tap is not a closed loop)")
        contacts = licon.overlapping(shape)
        ring.contacts = contacts.count()
        li_over = li1.overlapping(contacts)
        mcon_on = mcon.overlapping(li_over)
        met1_over = met1.overlapping(mcon_on)
        if contacts.is_empty():
            ring.reasons.append("no licon on its tap")
        elif li_over.is_empty():
            ring.reasons.append("no li1 over its licon")
        elif mcon_on.is_empty():
            ring.reasons.append("no mcon on the li1 over its licon")
        elif met1_over.is_empty():
            ring.reasons.append("no met1 over its mcon")
        ring.labels = net_labels(l2n, tap_layer, texts, polygon)
        ring.reasons += label_reasons(ring)
        rings.append(ring)
    return rings


def check_diffusions(layout: db.Layout, top: db.Cell, rings: list[Ring]) -> list[tuple[str, list[str]]]:
    """Each MOS diffusion and whether a closed ring of its polarity holds it."""
    nwell = region(layout, top, NWELL)
    dbu = layout.dbu
    found = []
    diffs = sorted(region(layout, top, DIFF).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    for index, polygon in enumerate(diffs, 1):
        shape = db.Region(polygon)
        box = polygon.bbox()
        where = f"{size(box, dbu)} at ({um(box.left, dbu)}, {um(box.bottom, dbu)})"
        if (shape - nwell).is_empty():
            kind = "n"  # in n-well: a PMOS, which needs an n-tap ring
        elif (shape & nwell).is_empty():
            kind = "p"
        else:
            found.append((f"MOS diffusion {index}, {where}", ["it straddles the n-well edge"]))
            continue
        device = "PMOS" if kind == "n" else "NMOS"
        holders = [ring for ring in rings if ring.closed and (shape - ring.holes()).is_empty()]
        right = [ring for ring in holders if ring.polarity == kind]
        text = f"{device} diffusion {index}, {where}"
        if right:
            found.append((f"{text}, inside {right[0].name()}", []))
        else:
            wrong = f" (it sits in {holders[0].name()}, the wrong polarity)" if holders else ""
            found.append((text, [f"not inside a closed {kind}-tap ring{wrong}"]))
    return found


def check_counts(cell: str, rings: list[Ring], expected: dict[str, int]) -> list[str]:
    """Compare the rings of each polarity with the count that the cell's primitive draws."""
    counts = {polarity: sum(ring.polarity == polarity for ring in rings) for polarity in POLARITIES}
    held = " and ".join(plural(counts[polarity], f"{polarity}-tap ring") for polarity in POLARITIES)
    wrong = [polarity for polarity in POLARITIES if counts[polarity] != expected[polarity]]
    if not wrong:
        return [f"PASS {cell}: holds {held}, as expected"]
    lines = []
    for polarity in wrong:
        want = expected[polarity]
        lines.append(f"FAIL {cell}: holds {plural(counts[polarity], f'{polarity}-tap ring')}, "
                     f"but {want} {'is' if want == 1 else 'are'} expected")
    return lines


def check_file(path: Path, expected: dict[str, int]) -> Result:
    """Check one GDS against the rings it must hold and return its report lines, the summary last."""
    path = Path(path)
    try:
        layout, top = load(path)
    except LayoutError as error:
        return Result([f"FAIL {path}: {error}"], True)
    cell = top.name
    dbu = layout.dbu
    lines = []
    failures = 0

    rings = check_rings(layout, top)
    for ring in rings:
        state = "closed" if ring.closed else "open"
        net = ",".join(ring.labels) if ring.labels else "unlabelled"
        line = (f"{cell}: {ring.name()}, outer {size(ring.polygon.bbox(), dbu)}, {state}, "
                f"{ring.contacts} contacts, net {net}")
        if ring.reasons:
            failures += 1
            lines.append(f"FAIL {line}: {'; '.join(ring.reasons)}")
        else:
            lines.append(f"PASS {line}")

    diffusions = check_diffusions(layout, top, rings)
    for text, reasons in diffusions:
        if reasons:
            failures += 1
            lines.append(f"FAIL {cell}: {text}: {'; '.join(reasons)}")
        else:
            lines.append(f"PASS {cell}: {text}")

    # Fewer rings than drawn means a lost ring, more means the GDS is not the primitive's own
    for line in check_counts(cell, rings, expected):
        failures += line.startswith("FAIL")
        lines.append(line)

    if not rings and not diffusions and not failures:
        lines.append(f"PASS {path} ({cell}): holds no tap ring and no active device, as expected")
        return Result(lines, False)
    counted = f"{plural(len(rings), 'ring')}, {plural(len(diffusions), 'MOS diffusion')}"
    if failures:
        lines.append(f"FAIL {path} ({cell}): {failures} problem{'s' if failures != 1 else ''} in {counted}")
    else:
        lines.append(f"PASS {path} ({cell}): {counted}, every ring closed, contacted and on its supply")
    return Result(lines, failures > 0)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Check that a GDS holds the tap rings its primitive draws, that every ring is "
                    "closed, contacted up to met1 and on its supply, and that every MOS diffusion "
                    "sits inside a ring of its polarity")
    parser.add_argument("gds", nargs="*", metavar="GDS=RINGS",
                        help="a GDS and the rings it must hold: p, n, p,n (one of each) or none")
    args = parser.parse_args(argv)
    if not args.gds:
        print("FAIL no GDS file given, so nothing was checked")
        return 1
    failed = False
    for argument in args.gds:
        try:
            path, expected = read_target(argument)
        except LayoutError as error:
            print(f"FAIL {argument}: {error}", flush=True)
            failed = True
            continue
        result = check_file(path, expected)
        for line in result.lines:
            print(line, flush=True)
        failed = failed or result.failed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
