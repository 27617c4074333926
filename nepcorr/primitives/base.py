"""Primitive base class"""

from __future__ import annotations

from pathlib import Path

from nepcorr import magic
from nepcorr.tcl import Rect, Script

KITS = ("sky130",)
DEVICES = ("nmos", "pmos")
W_MIN_UM = 0.42
L_MIN_UM = 0.15
SIZE_GRID_UM = 0.01

MODELS = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
}


class ParameterError(ValueError):
    """A primitive parameter that the generators can't draw."""


def check_kit(kit: str) -> None:
    if kit not in KITS:
        raise ParameterError(f"kit {kit!r} is not supported; nepcorr draws on {', '.join(KITS)}")


def check_device(device: str) -> None:
    if device not in DEVICES:
        raise ParameterError(f"device {device!r} is not one of {', '.join(DEVICES)}")


def check_size(name: str, value: float, minimum: float) -> float:
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a number in um, not {value!r}")
    if value < minimum - 1e-9:
        raise ParameterError(f"{name} = {value} um is under the minimum of {minimum} um")
    steps = value / SIZE_GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name} = {value} um is not on the {SIZE_GRID_UM} um grid")
    return round(float(value), 3)


def check_count(name: str, value: int, minimum: int = 1, even: bool = False) -> int:
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a whole number, not {value!r}")
    if value < minimum:
        raise ParameterError(f"{name} = {value} is under the minimum of {minimum}")
    if even and value % 2:
        raise ParameterError(f"{name} = {value} is odd, and the pattern needs an even count")
    return value


class Primitive:
    """One parametrised cell: its Tcl, its SPICE and its footprint."""

    cell = "primitive"

    def parameters(self) -> dict:
        raise NotImplementedError

    def ports(self) -> list[str]:
        raise NotImplementedError

    def bbox(self) -> Rect:
        raise NotImplementedError

    def draw(self, script: Script) -> None:
        raise NotImplementedError

    def spice_body(self) -> list[str]:
        raise NotImplementedError

    def tap_rings(self) -> list:
        """The TapRing objects that the cell draws, in drawing order."""
        return []

    def tap_polarities(self) -> list[str]:
        return [ring.polarity for ring in self.tap_rings()]

    @property
    def footprint_um2(self) -> float:
        box = self.bbox()
        return round(box.width * box.height, 4)

    def magic_tcl(self) -> str:
        script = Script(self.cell)
        self.draw(script)
        return script.text()

    def spice(self) -> str:
        lines = [f"* {self.cell}: written by nepcorr from its parameters, not from its layout"]
        lines.append(".subckt " + self.cell + " " + " ".join(self.ports()))
        lines.extend(self.spice_body())
        lines.append(".ends " + self.cell)
        return "\n".join(lines) + "\n"

    def build(self, build: Path) -> dict[str, Path]:
        """Draw the cell with Magic and write its SPICE into build/."""
        build = Path(build)
        paths = magic.run(self.cell, self.magic_tcl(), build)
        spice = build / "spice" / f"{self.cell}.spice"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(self.spice())
        paths["spice"] = spice
        return paths

    def describe(self) -> str:
        values = ", ".join(f"{key}={value}" for key, value in self.parameters().items())
        return f"{self.cell:<14} {self.footprint_um2:>9.2f} um2  {values}"
