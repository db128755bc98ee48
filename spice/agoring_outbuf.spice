* ==============================================================================
* agoring_outbuf.spice        Ring output buffer and level restore
* ==============================================================================
.subckt agoring_outbuf in out vring vdd vss

* ------------------------------------------------------------------------------
* First inverter, on vring
* ------------------------------------------------------------------------------
* minimum, so the ring's tap sees about 1 fF
xfirstp  mid  in   vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+                             ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirstn  mid  in   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+                             ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Second inverter, on vdd
* ------------------------------------------------------------------------------
* mid rests at vring, up to 0.4 V under vdd. At l=0.15 that leaves 6 uA
* through the PMOS at ff and 125 C, at l=0.3 about 20 nA. The width is raised
* to hold the duty cycle at the counter between 46 and 49%.
xlastp   out  mid  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1.68 l=0.3
+                             ad=0.49 as=0.49 pd=3.94 ps=3.94
xlastn   out  mid  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+                             ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends agoring_outbuf
