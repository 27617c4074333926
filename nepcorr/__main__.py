"""nepcorr command line"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from nepcorr.magic import MagicError
from nepcorr.primitives import DEFAULTS, Primitive, default_cells


def ring_expectation(cell: Primitive) -> str:
    """The rings a cell draws, as the ring check reads them: p, n, p,n or none."""
    return ",".join(cell.tap_polarities()) or "none"


def list_rings(gds: Path | None) -> int:
    for cell in default_cells():
        target = cell.cell if gds is None else str(gds / f"{cell.cell}.gds")
        print(f"{target}={ring_expectation(cell)}")
    return 0


def list_cells(names_only: bool = False) -> int:
    if names_only:
        print("\n".join(DEFAULTS))
        return 0
    print(f"{'cell':<14} {'footprint':>13}  parameters")
    for cell in default_cells():
        print(cell.describe())
    return 0


def build(names: list[str], folder: Path) -> int:
    unknown = [name for name in names if name not in DEFAULTS]
    if unknown:
        print(f"FAIL no primitive named {', '.join(unknown)}", file=sys.stderr)
        return 1
    cells = default_cells() if not names else [DEFAULTS[name]() for name in names]
    for cell in cells:
        print(f"drawing {cell.cell}", flush=True)
        try:
            paths = cell.build(folder)
        except MagicError as error:
            print(f"FAIL {error}", file=sys.stderr)
            return 1
        print(f"  wrote {paths['mag']}, {paths['gds']} and {paths['spice']}", flush=True)
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nepcorr")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("list", help="print each default cell, its footprint and parameters")
    listing.add_argument("--names", action="store_true", help="print only the cell names, one a line")
    listing.add_argument("--rings", action="store_true",
                         help="print CELL=RINGS for each cell, the tap rings it draws (p, n, p,n or none)")
    listing.add_argument("--gds", type=Path, metavar="FOLDER",
                         help="with --rings, print FOLDER/CELL.gds=RINGS, as the ring check takes it")
    drawing = commands.add_parser("build", help="draw default cells into a build folder")
    drawing.add_argument("cells", nargs="*", metavar="CELL", help=f"any of {', '.join(DEFAULTS)}")
    drawing.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    if args.command == "list":
        if args.gds is not None and not args.rings:
            parser.error("--gds goes with --rings")
        if args.rings:
            return list_rings(args.gds)
        return list_cells(args.names)
    return build(args.cells, args.build)


if __name__ == "__main__":
    sys.exit(main())
