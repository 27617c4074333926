"""MiM capacitor array"""

from __future__ import annotations

from nepcorr.primitives.base import ParameterError, Primitive, check_count, check_kit, check_size
from nepcorr.tcl import Rect, Script, snap

MODEL = "sky130_fd_pr__cap_mim_m3_1"
SIZE_MIN_UM = 2.0
SIZE_MAX_UM = 30.0

# Kit generator figures (sky130A.tcl, sky130_fd_pr__cap_mim_m3_1_draw and cap_device)
BOTTOM_SURROUND = 0.2
CAP_SURROUND = 0.2
TOP_SURROUND = 0.005
END_SPACING = 1.2
CONTACT = 0.32
END_SURROUND = 0.1
METAL_SURROUND = 0.08

# The generator centres a unit's bounding box, contact included, on the origin
SHIFT = (END_SPACING + CONTACT / 2 + END_SURROUND) / 2
PLATE_HALF_EXTRA = BOTTOM_SURROUND + SHIFT
PAD_CENTRE_EXTRA = BOTTOM_SURROUND + END_SPACING - SHIFT
PAD_HALF_WIDTH = CONTACT / 2 + METAL_SURROUND
TOP_INSET = CAP_SURROUND - TOP_SURROUND

# The generator trims its bottom plate contact to l + 0.12 um and covers it with met4
CONTACT_HALF_EXTRA = BOTTOM_SURROUND - END_SURROUND - METAL_SURROUND / 2
PAD_HALF_EXTRA = CONTACT_HALF_EXTRA + METAL_SURROUND

# Magic wants 1.34 um from a capm to any met3 but its own plate (capm.11), the widest rule here
CAPM_TO_METAL3 = 1.34
PLATE_GAP = round(CAPM_TO_METAL3 - BOTTOM_SURROUND, 3)

# Own routing figures
METAL4_WIDTH = 0.3
METAL4_SPACING = 0.3
WIDE_SPACING = 0.4
TOP_STRAP_WIDTH = 1.0

# Bus nets from the bottom up, alternating
NETS = ("B", "A")


class MimArray(Primitive):
    """Unit MiM capacitors from the kit's generator in a common-centroid array between A and B."""

    cell = "mim_array"

    def __init__(self, w: float = 4.0, l: float = 4.0, columns: int = 2, rows: int = 2,
                 anti_parallel: bool = True, kit: str = "sky130", cell: str | None = None):
        check_kit(kit)
        self.kit = kit
        self.w = check_unit_size("w", w)
        self.l = check_unit_size("l", l)
        self.columns = check_count("columns", columns)
        self.rows = check_count("rows", rows)
        self.anti_parallel = bool(anti_parallel)
        if cell:
            self.cell = cell
        self.halves = self.split()

    def split(self) -> dict[tuple[int, int], int]:
        """Half 0 has its top plate on A, half 1 on B.

        Each unit goes into the same half as its mirror image through the array's
        centre, so both halves keep the centre as their centroid. That needs a unit
        count divisible by 4, and no other count can be split with one centroid.
        """
        places = [(row, column) for row in range(self.rows) for column in range(self.columns)]
        if not self.anti_parallel:
            return {place: 0 for place in places}
        count = len(places)
        if count % 4:
            raise ParameterError(
                f"a {self.rows} x {self.columns} array of {count} units can't be split into two "
                "anti-parallel halves with one centroid; the unit count must be a multiple of 4")
        halves = {}
        for index in range(count // 2):
            row, column = places[index]
            halves[places[index]] = halves[places[count - 1 - index]] = (row + column) % 2
        return halves

    def parameters(self) -> dict:
        return {"w": self.w, "l": self.l, "columns": self.columns, "rows": self.rows,
                "anti_parallel": self.anti_parallel}

    def ports(self) -> list[str]:
        return ["A", "B"]

    def plates(self, row: int, column: int) -> tuple[str, str]:
        """Top and bottom net of one unit."""
        return ("A", "B") if self.halves[(row, column)] == 0 else ("B", "A")

    # Geometry
    @property
    def column_pitch(self) -> float:
        return snap(self.w + 2 * PLATE_HALF_EXTRA + PLATE_GAP)

    @property
    def row_pitch(self) -> float:
        return snap(self.l + 2 * BOTTOM_SURROUND + PLATE_GAP)

    def centre(self, row: int, column: int) -> tuple[float, float]:
        return snap(column * self.column_pitch), snap(row * self.row_pitch)

    def plate_span(self) -> Rect:
        """Bottom plates of the whole array on met3."""
        x0, y0 = self.centre(0, 0)
        x1, y1 = self.centre(self.rows - 1, self.columns - 1)
        half_x = self.w / 2 + PLATE_HALF_EXTRA
        half_y = self.l / 2 + BOTTOM_SURROUND
        return Rect(x0 - half_x, y0 - half_y, x1 + half_x, y1 + half_y)

    def top_plate(self, row: int, column: int) -> Rect:
        x, y = self.centre(row, column)
        x -= SHIFT
        return Rect(x - self.w / 2 + TOP_INSET, y - self.l / 2 + TOP_INSET,
                    x + self.w / 2 - TOP_INSET, y + self.l / 2 - TOP_INSET)

    def pad(self, row: int, column: int) -> Rect:
        """The met4 over the generator's bottom plate contact."""
        x, y = self.centre(row, column)
        x += self.w / 2 + PAD_CENTRE_EXTRA
        half = self.l / 2 + PAD_HALF_EXTRA
        return Rect(x - PAD_HALF_WIDTH, y - half, x + PAD_HALF_WIDTH, y + half)

    def bus_net(self, index: int) -> str:
        return NETS[index % 2]

    def straps(self) -> dict[str, bool]:
        """Whether the buses of each net need a strap to join them."""
        return {net: sum(1 for index in range(self.rows + 1) if self.bus_net(index) == net) > 1
                for net in NETS}

    def band(self, index: int) -> tuple[float, float]:
        """Bottom and top edge of the bus below row `index`, or above the last row for index = rows."""
        pad_half = self.l / 2 + PAD_HALF_EXTRA
        if index == 0:
            top = -pad_half - METAL4_SPACING
            return snap(top - METAL4_WIDTH), snap(top)
        if index == self.rows:
            bottom = self.centre(self.rows - 1, 0)[1] + pad_half + METAL4_SPACING
            return snap(bottom), snap(bottom + METAL4_WIDTH)
        return (snap(self.centre(index - 1, 0)[1] + pad_half + WIDE_SPACING),
                snap(self.centre(index, 0)[1] - pad_half - WIDE_SPACING))

    def strap_rect(self, net: str) -> Rect:
        """Vertical met4 at the left (B) or right (A) side that joins a net's buses."""
        y0, y1 = self.band(0)[0], self.band(self.rows)[1]
        if net == NETS[0]:
            right = self.top_plate(0, 0).x0 - WIDE_SPACING
            return Rect(right - METAL4_WIDTH, y0, right, y1)
        left = self.pad(0, self.columns - 1).x1 + METAL4_SPACING
        return Rect(left, y0, left + METAL4_WIDTH, y1)

    def bus(self, index: int) -> Rect:
        """Horizontal met4 bus from the first top plate strap to the last contact, or to its strap."""
        y0, y1 = self.band(index)
        x0 = self.centre(0, 0)[0] - SHIFT - TOP_STRAP_WIDTH / 2
        x1 = self.pad(0, self.columns - 1).x1
        net = self.bus_net(index)
        if self.straps()[net]:
            strap = self.strap_rect(net)
            x0, x1 = min(x0, strap.x0), max(x1, strap.x1)
        return Rect(x0, y0, x1, y1)

    def bbox(self) -> Rect:
        span = self.plate_span()
        x0, x1 = span.x0, span.x1
        for net, joined in self.straps().items():
            if joined:
                strap = self.strap_rect(net)
                x0, x1 = min(x0, strap.x0), max(x1, strap.x1)
        return Rect(x0, self.band(0)[0], x1, self.band(self.rows)[1])

    # Drawing
    def draw(self, script: Script) -> None:
        script.comment("unit capacitors from the kit's generator")
        reach = Rect(-self.w / 2 - 1.0, -self.l / 2 - 1.0, self.w / 2 + 1.0, self.l / 2 + 1.0)
        params = {"w": self.w, "l": self.l, "nx": 1, "ny": 1}
        for row in range(self.rows):
            for column in range(self.columns):
                x, y = self.centre(row, column)
                script.device("mim", x, y, params, reach)
        script.unstage(self.bbox().grown(1.0))

        # Drop the generator's fixed boundary, which holds the last unit's outline only
        script.add("property FIXED_BBOX {}")

        script.comment("buses and straps on met4")
        for index in range(self.rows + 1):
            script.paint("m4", self.bus(index))
        for net, joined in self.straps().items():
            if joined:
                script.paint("m4", self.strap_rect(net))

        script.comment("run each top plate and bottom plate contact to its net's bus")
        # Overlap only the met4 rings round the mimcc and the via3, so no contact is painted over
        plate_overlap = TOP_SURROUND
        pad_overlap = METAL_SURROUND / 2
        for row in range(self.rows):
            below, above = self.bus(row), self.bus(row + 1)
            for column in range(self.columns):
                top_net, _ = self.plates(row, column)
                plate = self.top_plate(row, column)
                middle = (plate.x0 + plate.x1) / 2
                x0, x1 = middle - TOP_STRAP_WIDTH / 2, middle + TOP_STRAP_WIDTH / 2
                pad = self.pad(row, column)
                if self.bus_net(row) == top_net:
                    script.paint("m4", Rect(x0, below.y1, x1, plate.y0 + plate_overlap))
                    script.paint("m4", Rect(pad.x0, pad.y1 - pad_overlap, pad.x1, above.y0))
                else:
                    script.paint("m4", Rect(x0, plate.y1 - plate_overlap, x1, above.y0))
                    script.paint("m4", Rect(pad.x0, below.y1, pad.x1, pad.y0 + pad_overlap))

        # Label each port on its lowest bus
        script.port("A", "m4", self.bus(NETS.index("A")).marker(), 1)
        script.port("B", "m4", self.bus(NETS.index("B")).marker(), 2)

    # Netlist
    def spice_body(self) -> list[str]:
        """One instance for each unit, top plate first, as Magic extracts it."""
        lines = []
        for row in range(self.rows):
            for column in range(self.columns):
                top, bottom = self.plates(row, column)
                lines.append(f"XC{row}_{column} {top} {bottom} {MODEL} l={self.l:g} w={self.w:g}")
        return lines


def check_unit_size(name: str, value: float) -> float:
    value = check_size(name, value, SIZE_MIN_UM)
    if value > SIZE_MAX_UM + 1e-9:
        raise ParameterError(f"{name} = {value} um is over the kit's maximum of {SIZE_MAX_UM} um")
    return value
