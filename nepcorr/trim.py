"""Trim search runs outside sign-off"""

from __future__ import annotations

import math
import re
from pathlib import Path

from nepcorr import cellsim, gmid

ROOT = Path(__file__).resolve().parents[1]
LO_ONLY = ROOT / "benches" / "lo_only.sp"
SEARCH = ROOT / "benches" / "trim_search.inc"
SEARCH_INCLUDE = ".include $ROOT/benches/trim_search.inc\n"
NETLIST = ROOT / "build" / "spice" / "correlator.spice"
FIGURES = ("end_mv", "trim_code", "trim_ua", "untrimmed_mv", "lo_part_mv", "windows")
TIMEOUT_S = 600

ECHOED = re.compile(r"^(\w+) = (\S+)\s*$")
ERRORS = re.compile(r"\berror\b|no such vector|measure .* failed|is not", re.IGNORECASE)


class TrimError(RuntimeError):
    """A search run that failed, or printed what can't be read."""


def control_block(deck: str) -> str:
    """The .control section of a deck, which holds the search."""
    match = re.search(r"^\.control\n(.*?)^\.endc\n", deck, re.MULTILINE | re.DOTALL)
    if match is None:
        raise TrimError("the deck holds no .control section")
    return ".control\n" + match.group(1) + ".endc\n"


def read_figures(log: str, names: tuple[str, ...] = FIGURES) -> dict[str, float]:
    """The echoed figures of a run; an error line, a missing or unreadable figure voids the run."""
    for line in log.splitlines():
        if ERRORS.search(line) and not line.startswith("Note:"):
            raise TrimError(f"ngspice reported: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = ECHOED.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise TrimError(f"{match.group(1)} is printed as {match.group(2)!r}") from error
            if not math.isfinite(value):
                raise TrimError(f"{match.group(1)} is {match.group(2)}")
            if match.group(1) in figures:
                raise TrimError(f"{match.group(1)} is printed twice")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise TrimError(f"the run printed no {', '.join(missing)}")
    return figures


def run(deck: str, folder: str | Path, names: tuple[str, ...] = FIGURES) -> dict[str, float]:
    try:
        log = gmid.run_ngspice(deck, folder, TIMEOUT_S)
    except gmid.SimulationError as error:
        raise TrimError(str(error)) from error
    return read_figures(log, names)


def cell_deck(corner: str, seed: int | None, deck: str | None = None, temp: float | None = None,
              netlist: str | None = None) -> str:
    """A bench deck (the LO-only one by default) with the kit's corner, a mismatch seed and the netlist, as
    sign-off assembles it."""
    deck = LO_ONLY.read_text() if deck is None else deck
    if netlist is None:
        try:
            netlist = NETLIST.read_text()
        except OSError as error:
            raise TrimError(f"can't read {NETLIST}: {error.strerror}; run make netlists") from error
    header = cellsim.header(corner, seed)
    if temp is not None:
        header = re.sub(r"^\.temp .*$", f".temp {temp:g}", header, flags=re.MULTILINE)
    title, _, body = deck.partition("\n")
    body = body.replace("$ROOT", str(ROOT)).replace("{vdd}", f"{cellsim.VDD:g}")
    return f"{title}\n{header}.param vdd={cellsim.VDD:g}\n{netlist}\n{body}"


def fixed_code(deck: str, code: int) -> str:
    """The LO-only deck with the search replaced by one window at a given code."""
    cellsim.check_code(code)
    control = (".control\n"
               f"alterparam code = {code}\nreset\ntran 10p 6.5n\n"
               "meas tran window_outp find v(outp) at=6.25n\nmeas tran window_outn find v(outn) at=6.25n\n"
               "let end_mv = (window_outp - window_outn)*1000\necho \"end_mv = $&end_mv\"\n.endc\n")
    return deck.replace(control_block(deck), control)
