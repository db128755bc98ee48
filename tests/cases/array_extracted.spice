* ==============================================================================
* array_extracted.spice        Flat array with parasitic capacitors
* ==============================================================================
.subckt agoring_array en0 en1 en2 en3 en4 en5 en6 en7 vbias
+ out0 out1 out2 out3 out4 out5 out6 out7 vring vdd vss
X0 out0 tap0 vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X1 n3 vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
C0 tap0 vss 0.41f
C1 out0 vss 1.2f
C2 vbias vring 0.05f
* C3 vbias vss 3f
c4 n3 vss 0.2f
.ends
