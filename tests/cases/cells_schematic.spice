* ==============================================================================
* cells_schematic.spice        Array hierarchy with one MIM plate a stage
* ==============================================================================
.subckt agoring_stage in out vbias vdd vss
xpu out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd out in foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.29
xstarve foot vbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.06 as=0.12 pd=0.29 ps=1.42
xload out vss
+ sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
.ends agoring_stage

.subckt agoring_ring en vbias out vdd vss
xinvp out loop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstage1 out node1 vbias vdd vss agoring_stage
xstage2 node1 node2 vbias vdd vss agoring_stage
xstage3 node2 node3 vbias vdd vss agoring_stage
xstage4 node3 node4 vbias vdd vss agoring_stage
xstage5 node4 back vbias vdd vss agoring_stage
.ends agoring_ring

.subckt agoring_outbuf in out vring vdd vss
xfirstp mid in vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends agoring_outbuf

* one C element outside the array, which must not count
cstray n1 0 1f

.SUBCKT AGORING_ARRAY en0 en1 en2 en3 en4 en5 en6 en7 vbias
+ out0 out1 out2 out3 out4 out5 out6 out7 vring vdd vss
xring0 en0 vbias tap0 vring vss agoring_ring
xring1 en1 vbias tap1 vring vss agoring_ring
xring2 en2 vbias tap2 vring vss agoring_ring
xring3 en3 vbias tap3 vring vss agoring_ring
xring4 en4 vbias tap4 vring vss agoring_ring
xring5 en5 vbias tap5 vring vss agoring_ring
xring6 en6 vbias tap6 vring vss agoring_ring
xring7 en7 vbias tap7 vring vss agoring_ring
xbuf0 tap0 out0 vring vdd vss agoring_outbuf
.ENDS AGORING_ARRAY
