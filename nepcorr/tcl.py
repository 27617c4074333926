"""Magic Tcl writer"""

from __future__ import annotations

from nepcorr.magic import guarded

GRID_UM = 0.005
STAGE_UM = 1000.0

DEVICE_GENERATORS = {
    "nmos": "sky130::sky130_fd_pr__nfet_01v8",
    "pmos": "sky130::sky130_fd_pr__pfet_01v8",
    "mim": "sky130::sky130_fd_pr__cap_mim_m3_1",
}


def snap(value: float) -> float:
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID_UM) * GRID_UM, 4)


def um(value: float) -> str:
    return f"{snap(value):.3f}um"


class Rect:
    """Axis-aligned rectangle in um."""

    def __init__(self, x0: float, y0: float, x1: float, y1: float):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def width(self) -> float:
        return snap(self.x1 - self.x0)

    @property
    def height(self) -> float:
        return snap(self.y1 - self.y0)

    def grown(self, dx: float, dy: float | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def marker(self, half: float = 0.05) -> "Rect":
        """A small square at the centre, for a label."""
        x = (self.x0 + self.x1) / 2
        y = (self.y0 + self.y1) / 2
        return Rect(x - half, y - half, x + half, y + half)

    def moved(self, dx: float, dy: float = 0.0) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other: "Rect") -> bool:
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def __repr__(self) -> str:
        return f"Rect({self.x0}, {self.y0}, {self.x1}, {self.y1})"


class Script:
    """Collects the Tcl that draws one cell into its own .mag and GDS."""

    def __init__(self, cell: str):
        self.cell = cell
        self.lines: list[str] = []

    def add(self, line: str) -> None:
        self.lines.append(line)

    def comment(self, text: str) -> None:
        self.lines.append(f"# {text}")

    def paint(self, layer: str, rect: Rect) -> None:
        self.add(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
        self.add(f"paint {layer}")

    def device(self, kind: str, x: float, y: float, params: dict, reach: Rect) -> None:
        """Call the kit's generator for one device and park it at (x, y) off the staging area.

        The generator always draws at the origin, so each device is moved out of the
        way before the next is drawn. `reach` bounds the device about its centre, and
        `unstage` brings every parked device back.
        """
        generator = DEVICE_GENERATORS[kind]
        pairs = " ".join(f"{key} {value}" for key, value in params.items())
        self.add("box values 0 0 0 0")
        self.add(f"{generator}_draw [dict merge [{generator}_defaults] [dict create {pairs}]]")
        self.add(f"box values {um(reach.x0)} {um(reach.y0)} {um(reach.x1)} {um(reach.y1)}")
        self.add("select area")
        # Move vertically first, while the device is still alone at the origin
        if y:
            self.add(f"move {'n' if y > 0 else 's'} {um(abs(y))}")
        self.add(f"move e {um(STAGE_UM + x)}")
        self.add("select clear")

    def unstage(self, area: Rect) -> None:
        """Move the parked devices in `area` (final coordinates) back into place."""
        self.add(f"box values {um(area.x0 + STAGE_UM)} {um(area.y0)} {um(area.x1 + STAGE_UM)} {um(area.y1)}")
        self.add("select area")
        self.add(f"move w {um(STAGE_UM)}")
        self.add("select clear")

    def port(self, name: str, layer: str, rect: Rect, index: int) -> None:
        self.add(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
        self.add(f"label {name} c {layer}")
        self.add(f"port make {index}")

    def text(self) -> str:
        body = "\n".join("    " + line if line else "" for line in self.lines)
        return f"# {self.cell}: written by nepcorr\n" + guarded("\n".join([
            "    snap internal",
            f"    load {self.cell} -silent",
            body,
            "    select top cell",
            "    puts \"NEPCORR BBOX [box values]\"",
            "    save $::nepcorr_mag",
            "    gds write $::nepcorr_gds",
        ]))


class Shifted:
    """Draws into a script with every shape moved by (dx, dy)."""

    def __init__(self, script: Script, dx: float, dy: float = 0.0):
        self.script = script
        self.dx = dx
        self.dy = dy

    def add(self, line: str) -> None:
        self.script.add(line)

    def comment(self, text: str) -> None:
        self.script.comment(text)

    def paint(self, layer: str, rect: Rect) -> None:
        self.script.paint(layer, rect.moved(self.dx, self.dy))

    def device(self, kind: str, x: float, y: float, params: dict, reach: Rect) -> None:
        self.script.device(kind, x + self.dx, y + self.dy, params, reach)

    def unstage(self, area: Rect) -> None:
        self.script.unstage(area.moved(self.dx, self.dy))

    def port(self, name: str, layer: str, rect: Rect, index: int) -> None:
        self.script.port(name, layer, rect.moved(self.dx, self.dy), index)
