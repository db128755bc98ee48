* ==============================================================================
* agoring_opamp.spice        Two-stage Miller op-amp for the bias buffer
* ==============================================================================

* ibias takes a current (about 1.5 uA at 27 C) flowing in from the beta
* multiplier into an NMOS diode to vss. Leaving it open stops the amplifier.
.subckt agoring_opamp inp inn out ibias vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* long for matching, wide enough that the tail needs under 150 mV at ss and -40 C
xmb   ibias ibias vss vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
* tail at twice ibias
xmta  tail  ibias vss vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmtb  tail  ibias vss vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------
* near weak inversion at 1.5 uA a side, so gm follows the beta multiplier's 1/R
xm1   o1    inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=12   l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58
xm2   mir   inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=12   l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58
* Low-Vt PMOS throughout, because pfet_01v8 needs about 1.2 V of source-gate
* voltage at ss and -40 C, which leaves no headroom on a 1.62 V supply.
* long for output resistance, wide to keep o1 high at the top of the input range
xm3   mir   mir   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4   o1    mir   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* six copies of xm4 against six of xmb, so 9 uA and no systematic offset
xm6a  out   o1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm6b  out   o1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm6c  out   o1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm6d  out   o1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm6e  out   o1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm6f  out   o1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm7a  out   ibias vss   vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm7b  out   ibias vss   vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm7c  out   ibias vss   vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm7d  out   ibias vss   vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm7e  out   ibias vss   vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm7f  out   ibias vss   vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* 1.8 pF sets the unity-gain frequency near 2 MHz at 27 C
xcc   cz    out   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* about 15 kohm, above 1/gm of the second stage, so the zero is left-half-plane
xrz   o1    cz    vss sky130_fd_pr__res_high_po_0p69 l=30

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
cw1   o1    vss   5f
cw2   mir   vss   5f
cw3   tail  vss   5f
cw4   out   vss   20f

.ends agoring_opamp
