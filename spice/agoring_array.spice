* ==============================================================================
* agoring_array.spice        Eight rings with output buffers
* ==============================================================================
.subckt agoring_array en0 en1 en2 en3 en4 en5 en6 en7 vbias
+                     out0 out1 out2 out3 out4 out5 out6 out7 vdd vss

* ------------------------------------------------------------------------------
* Rings
* ------------------------------------------------------------------------------
xring0  en0  vbias  tap0  vdd  vss  agoring_ring
xring1  en1  vbias  tap1  vdd  vss  agoring_ring
xring2  en2  vbias  tap2  vdd  vss  agoring_ring
xring3  en3  vbias  tap3  vdd  vss  agoring_ring
xring4  en4  vbias  tap4  vdd  vss  agoring_ring
xring5  en5  vbias  tap5  vdd  vss  agoring_ring
xring6  en6  vbias  tap6  vdd  vss  agoring_ring
xring7  en7  vbias  tap7  vdd  vss  agoring_ring

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
xbuf0   tap0  out0  vdd  vss  agoring_outbuf
xbuf1   tap1  out1  vdd  vss  agoring_outbuf
xbuf2   tap2  out2  vdd  vss  agoring_outbuf
xbuf3   tap3  out3  vdd  vss  agoring_outbuf
xbuf4   tap4  out4  vdd  vss  agoring_outbuf
xbuf5   tap5  out5  vdd  vss  agoring_outbuf
xbuf6   tap6  out6  vdd  vss  agoring_outbuf
xbuf7   tap7  out7  vdd  vss  agoring_outbuf

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
* one vbias strap across all columns
cvbias  vbias  vss  40f
ctap0   tap0   vss  0.5f
ctap1   tap1   vss  0.5f
ctap2   tap2   vss  0.5f
ctap3   tap3   vss  0.5f
ctap4   tap4   vss  0.5f
ctap5   tap5   vss  0.5f
ctap6   tap6   vss  0.5f
ctap7   tap7   vss  0.5f
cout0   out0   vss  5f
cout1   out1   vss  5f
cout2   out2   vss  5f
cout3   out3   vss  5f
cout4   out4   vss  5f
cout5   out5   vss  5f
cout6   out6   vss  5f
cout7   out7   vss  5f

.ends agoring_array
