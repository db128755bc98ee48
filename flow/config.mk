# ==============================================================================
# config.mk        OpenROAD flow settings of the pair counter
# ==============================================================================
AGORING_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
HD_LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = agoring_counter
export DESIGN_NICKNAME    = agoring_counter
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(AGORING_ROOT)/rtl/agoring_counter.sv
export SDC_FILE           = $(AGORING_ROOT)/flow/agoring_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow takes the first period of the SDC, in ns, as picoseconds for abc.
# Give it the ring period in ps instead.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.3
export NUM_CORES         = 1
export POST_CTS_TCL      = $(AGORING_ROOT)/flow/post_cts.tcl

# Trees are built under the sequencer and result clocks alone, from clkbuf_2
# without dummy loads or insertion delay. The tree builder otherwise picks
# clkbuf_16, and the clk port, the window clock and each ring, which drive
# four sinks or fewer, then sit under trees that cost more than the skew they
# remove. In OpenSTA at tt with one pair at 93 MHz the counter fell from 474
# to 132 uW this way, and the routed wires meet timing without those trees.
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 \
                           -dont_use_dummy_load -no_insertion_delay -clk_nets "sequencer_clock result_clock"

# Placement is looser than the platform's 0.60 because the router otherwise
# spends several more iterations on met1 shorts at the cell pins.
export PLACE_DENSITY     = 0.50
