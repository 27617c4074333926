"""Magic batch runs"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

RCFILE = "libs.tech/magic/sky130A.magicrc"
TIMEOUT_S = 600

# Lines that Magic prints on every clean run of the kit's set-up
BENIGN = (
    re.compile(r"RLIMIT_NOFILE"),
)
FAILURE = re.compile(r"error|must be at least|can't read|invalid command|unknown option", re.IGNORECASE)


class MagicError(RuntimeError):
    """A Magic run that failed, with the log line that shows why."""


def rcfile() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so the sky130A magicrc can't be found")
    path = Path(root) / "sky130A" / RCFILE
    if not path.is_file():
        raise MagicError(f"no magicrc at {path}")
    return path


def failure_line(log: str) -> str | None:
    """Return the first line of a Magic log that shows a failure."""
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in BENIGN):
            continue
        if FAILURE.search(line):
            return line.strip()
    if "NEPCORR DONE" not in log:
        return "the script stopped before its end (no NEPCORR DONE line)"
    return None


def guarded(body: str) -> str:
    """Wrap Tcl so that any error is printed and the run still quits."""
    return "\n".join([
        "if {[catch {",
        body,
        "} message]} {",
        "    puts \"NEPCORR ERROR: $message\"",
        "} else {",
        "    puts \"NEPCORR DONE\"",
        "}",
        "quit -noprompt",
        "",
    ])


def batch(label: str, script: Path, folder: Path, log: Path) -> str:
    """Run a Tcl file in Magic inside `folder`, keep its log, and fail on any error."""
    program = shutil.which("magic")
    if program is None:
        raise MagicError("magic is not on PATH")
    try:
        result = subprocess.run(
            [program, "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(script)],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"{label}: Magic did not finish in {TIMEOUT_S} s") from error
    text = result.stdout + result.stderr
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    line = failure_line(text)
    if line is not None:
        raise MagicError(f"{label}: {line} (log {log})")
    if result.returncode != 0:
        raise MagicError(f"{label}: Magic exited with {result.returncode} (log {log})")
    return text


def run(cell: str, script: str, build: Path) -> dict[str, Path]:
    """Run one cell's Tcl in Magic and place its .mag, GDS and log in build/."""
    build = Path(build)
    paths = {
        "tcl": build / "tcl" / f"{cell}.tcl",
        "mag": build / "mag" / f"{cell}.mag",
        "gds": build / "gds" / f"{cell}.gds",
        "log": build / "log" / f"{cell}.magic.log",
    }
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    for key in ("mag", "gds"):
        paths[key].unlink(missing_ok=True)
    paths["tcl"].write_text(script)

    # Run in a scratch folder, so a stale .mag there is never loaded
    with tempfile.TemporaryDirectory(prefix=f"nepcorr-{cell}-") as scratch:
        folder = Path(scratch)
        prologue = folder / "paths.tcl"
        # Save by bare name, because Magic names the cell after the path it is saved to
        prologue.write_text(
            f"set ::nepcorr_mag {{{cell}}}\n"
            f"set ::nepcorr_gds {{{cell}.gds}}\n"
            f"source {{{paths['tcl'].resolve()}}}\n"
        )
        batch(cell, prologue, folder, paths["log"])
        for key, name in (("mag", f"{cell}.mag"), ("gds", f"{cell}.gds")):
            made = folder / name
            if not made.is_file():
                raise MagicError(f"{cell}: Magic left no {name} (log {paths['log']})")
            shutil.copyfile(made, paths[key])
    return paths


def extract(cell: str, build: Path) -> Path:
    """Extract a built cell with Magic into build/extract/CELL.spice, without parasitics."""
    build = Path(build)
    mag = (build / "mag" / f"{cell}.mag").resolve()
    if not mag.is_file():
        raise MagicError(f"{cell}: no layout at {mag}")
    out = (build / "extract" / f"{cell}.spice").resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"nepcorr-extract-{cell}-") as scratch:
        folder = Path(scratch)
        script = folder / "extract.tcl"
        script.write_text(guarded("\n".join([
            f"    load {{{mag}}}",
            "    extract do local",
            "    extract all",
            "    ext2spice lvs",
            f"    ext2spice -o {{{out}}}",
        ])))
        batch(f"extract {cell}", script, folder, build / "log" / f"{cell}.extract.log")
    if not out.is_file():
        raise MagicError(f"{cell}: Magic wrote no extracted netlist")
    return out
