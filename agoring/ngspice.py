# ==============================================================================
# ngspice.py        Batch ngspice runs for the command benches
# ==============================================================================
"""Writes decks around the sign-off header and netlist, runs ngspice and reads
the ``result KEY VALUE`` lines that the decks echo."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

RESULT = re.compile(r"^result\s+(\S+)\s+(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vref: float
    seed: int
    directory: Path
    header: Path
    netlist: Path


def corner_from_environment():
    """The corner, sample and files that signoff hands a command bench."""
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ["SIGNOFF_PROCESS"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            vref=float(os.environ["SIGNOFF_VREF"]),
            seed=int(os.environ.get("SIGNOFF_SEED") or 0),
            directory=Path(os.environ["SIGNOFF_DIR"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        )
    except KeyError as missing:
        raise SimulationError(f"signoff variable {missing} is not set") from None


def preamble(corner, title):
    """Title, kit header, cells and the wiring levels above the cells."""
    lines = [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {SPICE / 'agoring_bias.spice'}",
        f".include {SPICE / 'agoring_top.spice'}",
    ]
    return "\n".join(lines) + "\n"


def run(corner, name, deck, timeout_s=1800, tolerated=None):
    """Runs one deck in the corner's folder and returns its result lines.

    Any ngspice error, a non-zero exit or a malformed result line raises, so a
    run that did not finish never reads as a figure."""
    directory = corner.directory
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)

    with open(log_path, "w") as log:
        try:
            process = subprocess.run(
                ["ngspice", "-b", deck_path.name],
                cwd=directory, stdout=log, stderr=subprocess.STDOUT,
                stdin=subprocess.DEVNULL, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {timeout_s} s") from None

    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}, see {log_path}")
    return parse(text, name, log_path, tolerated)


def parse(text, name="deck", log_path=None, tolerated=None):
    """Reads ``result KEY VALUE`` lines; errors and garbled values raise.

    tolerated is a compiled pattern of error lines that the caller judges
    itself, so only those lines escape the error scan."""
    where = f", see {log_path}" if log_path else ""
    for line in text.splitlines():
        if tolerated is not None and tolerated.search(line):
            continue
        lowered = line.lower()
        if "error:" in lowered or lowered.startswith("error on") or "fatal" in lowered:
            raise SimulationError(f"{name}: {line.strip()}{where}")

    results = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        match = RESULT.match(line)
        if not match:
            raise SimulationError(f"{name}: unreadable result line {line!r}{where}")
        key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{name}: {key} is not a number ({value!r}){where}") from None
        if not math.isfinite(number):
            raise SimulationError(f"{name}: {key} is {value}{where}")
        if key in results:
            raise SimulationError(f"{name}: {key} printed twice{where}")
        results[key] = number
    return results


def require(results, keys, name="deck"):
    """Returns the values of keys in order, raising on any that is missing."""
    missing = [key for key in keys if key not in results]
    if missing:
        raise SimulationError(f"{name}: no result for {', '.join(missing[:5])}")
    return [results[key] for key in keys]
