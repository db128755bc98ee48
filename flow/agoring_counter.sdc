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

# Past its first stage a ripple counter is clocked by its own bits, which
# carry no clock here, so its stages are not timed. The ring counts are read
# only while static, and the window's end crosses into the sequencer through
# two flops. Generated clocks on the stages were tried and dropped, because
# the tree builder then buffered every stage and OpenSTA took their latency
# from different corners on the two sides of a hold check. Unbuffered, the
# window counter ripples to its top stage in about 8 ns at ss, estimated
# before placement, well inside the clk period.

# The gate releases the window counter and its end synchroniser from reset at
# the edge that the gate itself still holds off their clock, so the removal
# check against that edge is false. Recovery against the next edge is timed.
set window_loads [get_pins -of_objects [get_nets -of_objects [get_pins window_gate/GCLK]] -filter "direction == input"]
set window_flops [get_cells -of_objects $window_loads]
if {[llength $window_flops] != 3} {
    error "window clock: [llength $window_flops] flip-flops, expected the first stage and two synchroniser flops"
}
set_false_path -hold -to [get_pins -of_objects $window_flops -filter "lib_pin_name == RESET_B || lib_pin_name == SET_B"]

# The gate and both acknowledges cross through two-flop synchronisers, and the
# counts are latched into clk only after every ring has acknowledged that its
# counter stopped. The ring domains leave reset while their count clocks are
# gated off and the gate is low. No crossing is therefore timed.
set_clock_groups -asynchronous \
    -group clk   -group ring0 -group ring1 -group ring2 -group ring3 \
    -group ring4 -group ring5 -group ring6 -group ring7

# rst_n is asynchronous and reaches only the two flops of its synchroniser,
# which take its release in either cycle.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs  [get_ports {rst_n start sel_a[*] sel_b[*] test_mode long_window challenge_mode challenge[*] load}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {ring_out[*]}]
set_load         0.02 $outputs

set_input_delay  -clock clk -max 4.0 $inputs
set_input_delay  -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
