#!/usr/bin/env python3
# ==============================================================================
# run_flow.py        Stock OpenROAD flow run of the pair counter
# ==============================================================================
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK   = ROOT / "build" / "flow" / "run"
DESIGN = "sky130hd/agoring_counter/base"


class FlowError(RuntimeError):
    def __init__(self, message, log=None):
        super().__init__(message)
        self.log = log


@dataclass(frozen=True)
class FlowResult:
    verilog: Path
    spef: Path
    violations: int
    setup_ns: float
    hold_ns: float
    power_w: dict
    wall_s: float
    cpu_s: float


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def read_metric(path, key):
    try:
        value = json.loads(read_text(path))[key]
    except (ValueError, KeyError):
        raise FlowError(f"no {key} in {path}") from None
    # An empty timing graph reports a slack of about 1e30.
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or abs(value) > 1e3:
        raise FlowError(f"{key} = {value!r} in {path} is not a usable figure")
    return value

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------


def run_flow(work):
    """Runs the flow from an empty folder work and reads its figures."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work = Path(work).resolve()
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    results = work / "results" / DESIGN

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "finish"]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if status != 0:
        raise FlowError(f"flow failed with status {status}, log in {work / 'flow.log'}",
                        log=work / "flow.log")

    # Figures
    violations = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if not isinstance(violations, int) or violations < 0:
        raise FlowError(f"route violations read as {violations!r}")

    setup = read_metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold  = read_metric(logs / "6_report.json", "finish__timing__hold__ws")

    # The slacks count only with the derates in the constraints that the final
    # report read.
    constraints = read_text(results / "6_1_fill.sdc")
    for derate in (r"-early 0\.95", r"-late 1\.05"):
        if not re.search(rf"^set_timing_derate {derate}0*$", constraints, re.M):
            raise FlowError(f"set_timing_derate {derate} is missing from 6_1_fill.sdc")

    report = read_text(reports / "6_finish.rpt")
    power = {}
    for corner, body in re.findall(r"^Corner: (\w+)\n(.*?)(?=^Corner: |^=====|\Z)", report,
                                   re.M | re.S):
        total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.M)
        if total:
            power[corner] = float(total.group(1))
    if set(power) != {"slow", "fast"}:
        raise FlowError(f"power of both corners not found in {reports / '6_finish.rpt'}: {power}")

    return FlowResult(verilog=results / "6_final.v", spef=results / "6_final.spef",
                      violations=violations, setup_ns=setup, hold_ns=hold, power_w=power,
                      wall_s=wall, cpu_s=cpu)

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------


def main():
    try:
        result = run_flow(WORK)
    except FlowError as error:
        if error.log is not None and error.log.is_file():
            tail = error.log.read_text(errors="replace").splitlines()[-20:]
            print("\n".join(tail), file=sys.stderr)
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)

    power = result.power_w
    print(f"route_violations = {result.violations}")
    print(f"setup_slack_ns = {result.setup_ns:.3f}")
    print(f"hold_slack_ns = {result.hold_ns:.3f}")
    print(f"note: counter power {power['slow'] * 1e3:.2f} mW at slow and "
          f"{power['fast'] * 1e3:.2f} mW at fast, from 6_finish.rpt with every clock at its "
          "constrained rate and default activity")
    print(f"note: flow took {result.wall_s:.0f} s wall and {result.cpu_s:.0f} s CPU")


if __name__ == "__main__":
    main()
