#!/usr/bin/env python3
# ==============================================================================
# run_logic.py        Icarus benches of the pair counter
# ==============================================================================
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The counter instantiates the kit's clock gate, whose model this command
# file brings in. Every simulation of the counter compiles with it.
CELLS = ROOT / "rtl" / "sky130_cells.f"

# Each bench prints its figure once, on its last line before $finish.
BENCHES = [
    ("agoring_counter_check", "failures"),
    ("agoring_counter_reset", "reset_unknowns"),
]

RUN_SECONDS = 600
SHOWN_LINES = 10


class BenchError(Exception):
    pass


def run_bench(top, figure, rtl, out):
    image = out / f"{top}.vvp"
    log = out / f"{top}.log"
    image.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-Wall", "-c", str(CELLS), "-s", top, "-o", str(image), str(rtl),
               str(ROOT / "tb" / f"{top}.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"{top} did not compile:\n{compiled.stderr.strip()}")

    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} did not finish within {RUN_SECONDS} s") from None
    log.write_text(compiled.stderr + ran.stdout + ran.stderr)

    # $error and vvp's own errors leave its exit code at 0, so its output is
    # read too.
    if ran.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {ran.returncode}; see {log}")
    if re.search(r"(?m)^(FATAL|ERROR|Error|VVP error|internal error)", ran.stdout + ran.stderr):
        raise BenchError(f"{top} reported an error; see {log}")
    values = re.findall(rf"(?m)^{figure} = (\d+)$", ran.stdout)
    if len(values) != 1 or "$finish called" not in ran.stdout + ran.stderr:
        raise BenchError(f"{top} printed {len(values)} '{figure}' lines and must print one before $finish; see {log}")

    lines = ran.stdout.splitlines()
    shown = [line for line in lines if line.startswith(("FAIL", "UNKNOWN"))][:SHOWN_LINES]
    shown += [line for line in lines if line.startswith(("runs:", "also:", "checks:"))]
    return figure, int(values[0]), shown


def main():
    parser = argparse.ArgumentParser(description="Run the Icarus benches of the pair counter and print their figures.")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "agoring_counter.sv", help="counter source")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic", help="folder for images and logs")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a figure is not 0 (signoff judges them itself)")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Figures are printed only when every bench has run, because a failed run
    # must never read as 0.
    if not arguments.rtl.is_file():
        print(f"run_logic: no counter source at {arguments.rtl}", file=sys.stderr)
        return 1
    if not os.environ.get("PDK_ROOT"):
        print(f"run_logic: PDK_ROOT is not set, and {CELLS.name} needs it for the kit's cell models", file=sys.stderr)
        return 1
    try:
        results = [run_bench(top, figure, arguments.rtl.resolve(), arguments.out.resolve()) for top, figure in BENCHES]
    except BenchError as problem:
        print(f"run_logic: {problem}", file=sys.stderr)
        return 1

    for _, _, shown in results:
        for line in shown:
            print(line)
    for figure, value, _ in results:
        print(f"{figure} = {value}")
    return int(arguments.strict and any(value != 0 for _, value, _ in results))


if __name__ == "__main__":
    sys.exit(main())
