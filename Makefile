# ==============================================================================
# Makefile        Build, benches and tests of the agoring macro
# ==============================================================================
CONFIG  := signoff/agoring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DESIGN_CONFIG := bench/agoring_design.toml
PYTHON  ?= python3
JOBS    ?= $(shell nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export TMPDIR ?= /tmp

.PHONY: all test pytest logic cosim-check signoff function function-long function-kit-cells convergence flop-parasitics ring-sweep plots clean pulling opamp-range flow model \
        model-plot

all: test

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest logic layout signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

logic: build/logic/counter_tb.vvp
	vvp -n build/logic/counter_tb.vvp
	$(PYTHON) tb/run_logic.py --strict

build/logic/counter_tb.vvp: rtl/agoring_counter.sv rtl/sky130_cells.f tb/agoring_counter_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -c rtl/sky130_cells.f -o $@ rtl/agoring_counter.sv tb/agoring_counter_tb.sv

cosim-check:
	ngspice -b bench/cosim_check.spice

# Every configuration in signoff/, the macro's last; the limits file is only
# included.
signoff: layout
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
function:
	signoff sim $(CONFIG) function --corner tt --samples 2

ring-sweep:
	signoff sim $(CONFIG) ring_sweep --corner tt,slow_cold,fast_hot -j 3

pulling: layout
	signoff sim $(DESIGN_CONFIG) pulling --corner tt --samples 2 -j 2

flow:
	$(PYTHON) flow/run_flow.py

model: layout
	signoff sim $(CONFIG) model --corner tt --samples 2 -j 2 --out build/model

# The histogram of the model's dies, from the first sample of `make model`
model-plot:
	$(PYTHON) bench/model_plot.py --run build/model/spec/model/tt_sample_1

function-long: layout
	signoff sim $(DESIGN_CONFIG) function_long --corner tt --samples 2 -j 2

function-kit-cells: layout
	signoff sim $(DESIGN_CONFIG) function_kit_cells --corner tt --samples 2 -j 2

convergence:
	signoff sim $(DESIGN_CONFIG) convergence --corner tt

flop-parasitics:
	signoff sim $(DESIGN_CONFIG) flop_parasitics --corner tt

opamp-range:
	signoff sim $(DESIGN_CONFIG) opamp_range --corner tt,slow_cold,fast_hot -j 3

plots: ring-sweep
	$(PYTHON) bench/ring_sweep_plot.py

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
.PHONY: layout
layout:
	$(KLAYOUT_PYTHON) layout/agoring_array.py
