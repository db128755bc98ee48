* ==============================================================================
* agoring_bias.spice        Starving-gate bias generator
* ==============================================================================

.subckt agoring_bias vref t0 t1 t2 t3 vbias vdd vss

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------
xdac  vref t0 t1 t2 t3 tap vdd vss agoring_dac
xbeta ibias vdd vss agoring_betamult

* The loop is closed at bias_out, so the R_iso and C_dec low-pass stays outside
* it and adds no phase lag. The loop testbench copies this loop with its
* feedback opened, so change both together.
xamp  tap bias_out bias_out ibias vdd vss agoring_opamp

* ------------------------------------------------------------------------------
* Output filter
* ------------------------------------------------------------------------------
* 20 kohm and 5 pF, corner near 1.6 MHz
xriso bias_out vbias vss sky130_fd_pr__res_high_po_0p69 l=41.4
xcdec vbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
cw1   bias_out vss 20f
cw2   vbias    vss 50f

.ends agoring_bias
