#!/usr/bin/env bash
# ==============================================================================
# run_counter_tb.sh             Runs the pair counter testbench in Icarus
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$(mktemp -d)
trap 'rm -rf "$build"' EXIT

iverilog -g2012 -Wall -o "$build/agoring_counter_tb.vvp" \
    "$root/tb/agoring_counter_tb.sv" "$root/rtl/agoring_counter.sv"

# vvp returns 1 after $fatal; the summary line must be present as well.
vvp -n "$build/agoring_counter_tb.vvp" | tee "$build/log"
grep -Eq '^[0-9]+ passed, 0 failed$' "$build/log"
