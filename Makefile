# ==============================================================================
# Makefile        Build, benches and tests of the agoring macro
# ==============================================================================
CONFIG  := signoff/agoring.toml
PYTHON  ?= python3
CORNERS := tt slow_cold fast_hot
export TMPDIR ?= /tmp

.PHONY: all test pytest logic signoff function ring-sweep plots clean

all: test

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest logic signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

logic: build/logic/counter_tb.vvp
	vvp -n build/logic/counter_tb.vvp

build/logic/counter_tb.vvp: rtl/agoring_counter.sv tb/agoring_counter_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

signoff:
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
function:
	signoff sim $(CONFIG) function --corner tt --samples 2

ring-sweep:
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) ring_sweep --corner $$corner || exit 1; \
	  mkdir -p build/ring_sweep && \
	  cp build/signoff/agoring.sim.ring_sweep/spec/ring_sweep/$$corner/ring_sweep.txt \
	     build/ring_sweep/$$corner.txt || exit 1; \
	done

plots: ring-sweep
	$(PYTHON) bench/ring_sweep_plot.py build/ring_sweep doc/plots/ring_sweep.png

clean:
	rm -rf build
