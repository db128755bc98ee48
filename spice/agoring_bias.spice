* ==============================================================================
* agoring_bias.spice        Starving-gate bias and ring supply
* ==============================================================================

* bias_fb and reg_fb are the feedback inputs of the two loops. agoring_top ties
* bias_fb to bias_out and reg_fb to reg_div, and the loop testbench opens them.
.subckt agoring_bias vref t0 t1 t2 t3 bias_fb bias_out reg_fb reg_div vbias vring vdd vss

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------
xdac  vref t0 t1 t2 t3 tap vdd vss agoring_dac
xbeta ibias ibias_ldo vdd vss agoring_betamult

* The loop is closed at bias_out, so the R_iso and C_dec low-pass stays outside
* it and adds no phase lag.
xamp  tap bias_fb bias_out ibias vdd vss agoring_opamp

* ------------------------------------------------------------------------------
* Output filter
* ------------------------------------------------------------------------------
* 20 kohm and 5 pF, corner near 1.6 MHz
xriso bias_out vbias vss sky130_fd_pr__res_high_po_0p69 l=41.4
xcdec vbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Ring supply
* ------------------------------------------------------------------------------
xldo  vref reg_fb reg_div vring ibias_ldo vdd vss agoring_ldo

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
cw1   bias_out vss 20f
cw2   vbias    vss 50f

.ends agoring_bias
