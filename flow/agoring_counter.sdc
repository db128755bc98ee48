# ==============================================================================
# agoring_counter.sdc        Timing constraints of the pair counter
# ==============================================================================
current_design agoring_counter

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name clk -period 20.0 [get_ports clk]

# The rings run near 100 MHz, so 5 ns leaves room for the fastest ring.
for {set ring 0} {$ring < 8} {incr ring} {
    create_clock -name ring$ring -period 5.0 [get_ports "ring_out\[$ring\]"]
}

# The gate, the clear and both acknowledges cross through two-flop
# synchronisers, and the counts are latched into clk only after every ring has
# acknowledged that its counter stopped. Reset is released into the ring
# domains while every ring is stopped. No crossing is therefore timed.
set_clock_groups -asynchronous \
    -group clk   -group ring0 -group ring1 -group ring2 -group ring3 \
    -group ring4 -group ring5 -group ring6 -group ring7

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs  [get_ports {rst_n start sel_a[*] sel_b[*] test_mode}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {ring_out[*]}]
set_load         0.02 $outputs

set_input_delay  -clock clk -max 4.0 $inputs
set_input_delay  -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
