* ==============================================================================
* agoring_ring.spice        Enabled ring of five starved stages
* ==============================================================================
.subckt agoring_ring en vbias out vdd vss

* ------------------------------------------------------------------------------
* Enable NAND
* ------------------------------------------------------------------------------
* minimum devices, fast edges
xnandpa  loop en    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+                             ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandpb  loop back  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+                             ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandna  loop back  nand vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+                             ad=0.12 as=0.06 pd=1.42 ps=0.29
xnandnb  nand en    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+                             ad=0.06 as=0.12 pd=0.29 ps=1.42

* ------------------------------------------------------------------------------
* Plain inverter and tap
* ------------------------------------------------------------------------------
* unstarved, so the output buffer loads no starved node
xinvp    out  loop  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+                             ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn    out  loop  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+                             ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Starved stages
* ------------------------------------------------------------------------------
xstage1  out    node1  vbias vdd vss  agoring_stage
xstage2  node1  node2  vbias vdd vss  agoring_stage
xstage3  node2  node3  vbias vdd vss  agoring_stage
xstage4  node3  node4  vbias vdd vss  agoring_stage
xstage5  node4  back   vbias vdd vss  agoring_stage

.ends agoring_ring
