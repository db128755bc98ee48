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
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "flow" / "config.mk"
WORK    = ROOT / "build" / "flow" / "run"
DESIGN  = "sky130hd/agoring_counter/base"
LOGS    = WORK / "logs" / DESIGN
REPORTS = WORK / "reports" / DESIGN
RESULTS = WORK / "results" / DESIGN


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def read_metric(path, key):
    try:
        value = json.loads(read_text(path))[key]
    except (ValueError, KeyError):
        fail(f"no {key} in {path}")
    # An empty timing graph reports a slack of about 1e30.
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or abs(value) > 1e3:
        fail(f"{key} = {value!r} in {path} is not a usable figure")
    return value


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
flow_home = os.environ.get("FLOW_HOME")
if not flow_home:
    fail("FLOW_HOME is not set")

shutil.rmtree(WORK, ignore_errors=True)
WORK.mkdir(parents=True)

environment = dict(os.environ, TMPDIR="/tmp")
command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={WORK}", "finish"]

start = time.monotonic()
with open(WORK / "flow.log", "w") as log:
    status = subprocess.run(command, cwd=WORK, env=environment, stdout=log,
                            stderr=subprocess.STDOUT).returncode
wall = time.monotonic() - start
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
cpu = usage.ru_utime + usage.ru_stime

if status != 0:
    tail = read_text(WORK / "flow.log").splitlines()[-20:]
    print("\n".join(tail), file=sys.stderr)
    fail(f"flow failed with status {status}, log in {WORK / 'flow.log'}")

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
violations = read_metric(LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
if not isinstance(violations, int) or violations < 0:
    fail(f"route violations read as {violations!r}")

setup = read_metric(LOGS / "6_report.json", "finish__timing__setup__ws")
hold  = read_metric(LOGS / "6_report.json", "finish__timing__hold__ws")

# The slacks count only with the derates in the constraints that the final
# report read.
constraints = read_text(RESULTS / "6_1_fill.sdc")
for derate in (r"-early 0\.95", r"-late 1\.05"):
    if not re.search(rf"^set_timing_derate {derate}0*$", constraints, re.M):
        fail(f"set_timing_derate {derate} is missing from 6_1_fill.sdc")

report = read_text(REPORTS / "6_finish.rpt")
power = {}
for corner, body in re.findall(r"^Corner: (\w+)\n(.*?)(?=^Corner: |^=====|\Z)", report, re.M | re.S):
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.M)
    if total:
        power[corner] = float(total.group(1))
if set(power) != {"slow", "fast"}:
    fail(f"power of both corners not found in {REPORTS / '6_finish.rpt'}: {power}")

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"note: counter power {power['slow'] * 1e3:.2f} mW at slow and {power['fast'] * 1e3:.2f} mW "
      f"at fast, from 6_finish.rpt with every clock at its constrained rate and default activity")
print(f"note: flow took {wall:.0f} s wall and {cpu:.0f} s CPU")
