* ==============================================================================
* agoring_top.spice        Analog core: bias, ring supply and ring array
* ==============================================================================
.subckt agoring_top vref t0 t1 t2 t3 en0 en1 en2 en3 en4 en5 en6 en7
+ out0 out1 out2 out3 out4 out5 out6 out7 vdd vss
xbias  vref t0 t1 t2 t3 bias_out bias_out reg_div reg_div vbias vring vdd vss agoring_bias
xarray en0 en1 en2 en3 en4 en5 en6 en7 vbias
+      out0 out1 out2 out3 out4 out5 out6 out7 vring vdd vss agoring_array
.ends agoring_top
