* ==============================================================================
* agoring_outbuf.spice        Full-swing ring output buffer
* ==============================================================================
.subckt agoring_outbuf in out vdd vss

* ------------------------------------------------------------------------------
* First inverter
* ------------------------------------------------------------------------------
* minimum, so the ring's tap sees about 1 fF
xfirstp  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+                            ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirstn  mid  in   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+                            ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Second inverter
* ------------------------------------------------------------------------------
* P twice N for balanced edges into 20 fF of counter input and wiring
xlastp   out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+                            ad=0.24 as=0.24 pd=2.26 ps=2.26
xlastn   out  mid  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+                            ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wiring
cmid     mid  vss  0.3f

.ends agoring_outbuf
