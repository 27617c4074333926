"""Port and device match for a cell without devices"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from nepcorr import magic


class NetlistError(ValueError):
    """A netlist that can't be read."""


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    devices: list[str]


def read_subcircuit(text: str, cell: str) -> Subcircuit:
    """Read one .subckt from SPICE text; fail on anything that is not understood."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line before any statement: {raw!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)

    found = None
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt line without a name: {line!r}")
            if words[1] == cell:
                if found is not None:
                    raise NetlistError(f"{cell} is defined twice")
                found = Subcircuit(cell, words[2:], [])
                current = found
            else:
                current = None
        elif keyword.startswith(".ends"):
            current = None
        elif keyword.startswith("."):
            continue
        elif keyword[0] in "xmrcldqj":
            if found is not None and current is found:
                found.devices.append(line)
        else:
            raise NetlistError(f"line not understood: {line!r}")
    if found is None:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    return found


def compare_without_devices(schematic: Subcircuit, layout: Subcircuit) -> list[str]:
    """Problems that keep a deviceless layout from matching its schematic."""
    problems = []
    if sorted(schematic.ports) != sorted(layout.ports):
        problems.append(f"ports differ: schematic {schematic.ports}, layout {layout.ports}")
    for side, circuit in (("schematic", schematic), ("layout", layout)):
        for device in circuit.devices:
            problems.append(f"{side} holds a device: {device}")
    if not schematic.ports:
        problems.append("the schematic has no port")
    return problems


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Extract a cell without devices with Magic and match it against its schematic")
    parser.add_argument("cells", nargs="+", metavar="cell")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    failed = [cell for cell in args.cells if not check_cell(cell, args.build)]
    return 1 if failed else 0


def check_cell(cell: str, build: Path) -> bool:
    schematic_path = build / "spice" / f"{cell}.spice"
    try:
        print(f"extracting {cell} with Magic", flush=True)
        extracted = magic.extract(cell, build)
        schematic = read_subcircuit(schematic_path.read_text(), cell)
        layout = read_subcircuit(extracted.read_text(), cell)
    except (OSError, NetlistError, magic.MagicError) as error:
        print(f"FAIL {cell}: {error}")
        return False
    problems = compare_without_devices(schematic, layout)
    for problem in problems:
        print(f"FAIL {cell}: {problem}")
    if problems:
        return False
    print(f"PASS {cell}: ports {' '.join(layout.ports)} match, and neither view holds a device")
    return True


if __name__ == "__main__":
    sys.exit(main())
