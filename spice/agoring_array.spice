* ==============================================================================
* agoring_array.spice        Eight rings with output buffers
* ==============================================================================
.subckt agoring_array en0 en1 en2 en3 en4 en5 en6 en7 vbias
+                     out0 out1 out2 out3 out4 out5 out6 out7 vring vdd vss

* ------------------------------------------------------------------------------
* Rings
* ------------------------------------------------------------------------------
xring0  en0  vbias  tap0  vring  vss  agoring_ring
xring1  en1  vbias  tap1  vring  vss  agoring_ring
xring2  en2  vbias  tap2  vring  vss  agoring_ring
xring3  en3  vbias  tap3  vring  vss  agoring_ring
xring4  en4  vbias  tap4  vring  vss  agoring_ring
xring5  en5  vbias  tap5  vring  vss  agoring_ring
xring6  en6  vbias  tap6  vring  vss  agoring_ring
xring7  en7  vbias  tap7  vring  vss  agoring_ring

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
xbuf0   tap0  out0  vring  vdd  vss  agoring_outbuf
xbuf1   tap1  out1  vring  vdd  vss  agoring_outbuf
xbuf2   tap2  out2  vring  vdd  vss  agoring_outbuf
xbuf3   tap3  out3  vring  vdd  vss  agoring_outbuf
xbuf4   tap4  out4  vring  vdd  vss  agoring_outbuf
xbuf5   tap5  out5  vring  vdd  vss  agoring_outbuf
xbuf6   tap6  out6  vring  vdd  vss  agoring_outbuf
xbuf7   tap7  out7  vring  vdd  vss  agoring_outbuf

.ends agoring_array
