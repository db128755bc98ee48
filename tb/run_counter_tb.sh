#!/usr/bin/env bash
# ==============================================================================
# run_counter_tb.sh             Runs the pair counter testbench in Icarus
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$(mktemp -d)
trap 'rm -rf "$build"' EXIT

iverilog -g2012 -Wall -c "$root/rtl/sky130_cells.f" -o "$build/agoring_counter_tb.vvp" \
    "$root/rtl/agoring_counter.sv" "$root/tb/agoring_counter_tb.sv"

# vvp returns 1 after $fatal; the summary line must be present as well.
vvp -n "$build/agoring_counter_tb.vvp" | tee "$build/log"
grep -Eq '^[0-9]+ passed, 0 failed$' "$build/log"
