"""Port and device match for a cell without devices"""

from __future__ import annotations

import argparse
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from nepcorr import magic
from nepcorr.primitives import DEFAULTS
from nepcorr.primitives.rings import TAP_LAYERS

TAP_LINE = re.compile(r"^NEPCORR TAP ([pn]):(.*)$", re.MULTILINE)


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


def tap_nodes(cell: str, build: Path, polarities: list[str]) -> dict[str, list[str]]:
    """Names of the nodes that Magic traces from each polarity's tap paint in a built cell."""
    mag = (Path(build) / "mag" / f"{cell}.mag").resolve()
    if not mag.is_file():
        raise magic.MagicError(f"{cell}: no layout at {mag}")
    body = [f"    load {{{mag}}}", "    select top cell"]
    for polarity in polarities:
        layers = TAP_LAYERS[polarity]
        # getnode complains on an empty selection, so ask it only when tap paint was selected
        body += [
            "    select clear",
            f"    select area {layers['diffusion']},{layers['contact']}",
            "    set nodes {}",
            "    if {[llength [lindex [what -list] 0]]} {set nodes [getnode]}",
            f"    puts \"NEPCORR TAP {polarity}: $nodes\"",
        ]
    with tempfile.TemporaryDirectory(prefix=f"nepcorr-taps-{cell}-") as scratch:
        folder = Path(scratch)
        script = folder / "taps.tcl"
        script.write_text(magic.guarded("\n".join(body)))
        log = magic.batch(f"taps {cell}", script, folder, Path(build) / "log" / f"{cell}.taps.log")
    nodes = {polarity: words.split() for polarity, words in TAP_LINE.findall(log)}
    missing = [polarity for polarity in polarities if polarity not in nodes]
    if missing:
        raise NetlistError(f"Magic reported no tap nodes for the {', '.join(missing)} ring")
    return nodes


def check_taps(cell: str, build: Path, rings: list) -> list[str]:
    """Problems with the tap of each polarity: none drawn, missing from a ring's net, or on another net."""
    polarities = sorted({ring.polarity for ring in rings})
    if not polarities:
        return []
    nodes = tap_nodes(cell, build, polarities)
    problems = []
    for polarity in polarities:
        nets = sorted({ring.net for ring in rings if ring.polarity == polarity})
        found = nodes[polarity]
        layers = "/".join(TAP_LAYERS[polarity][key] for key in ("diffusion", "contact"))
        if not found:
            problems.append(f"the layout holds no {polarity}-tap ({layers}) for its {' and '.join(nets)} ring")
            continue
        for net in nets:
            if net not in found:
                problems.append(f"no {polarity}-tap is on {net}")
        stray = [node for node in found if node not in nets]
        if stray:
            problems.append(f"its {polarity}-tap is on {', '.join(stray)}, not on {' or '.join(nets)}")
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
    if cell not in DEFAULTS:
        print(f"FAIL {cell}: no primitive of that name, so the taps it must hold are unknown")
        return False
    rings = DEFAULTS[cell]().tap_rings()
    schematic_path = build / "spice" / f"{cell}.spice"
    try:
        print(f"extracting {cell} with Magic", flush=True)
        extracted = magic.extract(cell, build)
        schematic = read_subcircuit(schematic_path.read_text(), cell)
        layout = read_subcircuit(extracted.read_text(), cell)
        print(f"naming the tap nodes of {cell} with Magic", flush=True)
        problems = compare_without_devices(schematic, layout) + check_taps(cell, build, rings)
    except (OSError, NetlistError, magic.MagicError) as error:
        print(f"FAIL {cell}: {error}")
        return False
    for problem in problems:
        print(f"FAIL {cell}: {problem}")
    if problems:
        return False
    taps = "".join(f", its {ring.polarity}-tap is on {ring.net}" for ring in rings)
    print(f"PASS {cell}: ports {' '.join(layout.ports)} match{taps}, and neither view holds a device")
    return True


if __name__ == "__main__":
    sys.exit(main())
