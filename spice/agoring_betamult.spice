* ==============================================================================
* agoring_betamult.spice        Beta-multiplier bias with start-up
* ==============================================================================

* ibias and ibias_ldo each source a copy of the core current (about 1.5 uA at
* 27 C), into the op-amp's and the regulator's NMOS diodes.
.subckt agoring_betamult ibias ibias_ldo vdd vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* Weak inversion, so the core current is close to n*Ut*ln(8)/R and the
* op-amp's input gm tracks 1/R.
xn1   ng    ng    vss   vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
* eight copies of xn1 give the ln(8) of the PTAT drop across xr
xn2a  pg    ng    nr    vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xn2b  pg    ng    nr    vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xn2c  pg    ng    nr    vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xn2d  pg    ng    nr    vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xn2e  pg    ng    nr    vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xn2f  pg    ng    nr    vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xn2g  pg    ng    nr    vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xn2h  pg    ng    nr    vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
* about 52 kohm for 1.5 uA at 27 C
xr    nr    vss   vss   sky130_fd_pr__res_high_po_0p69 l=110
* low-Vt PMOS, because ng plus a pfet_01v8 diode exceeds 1.62 V at ss and -40 C
xp3   ng    pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xp4   pg    pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* 1:1 copies of the core
xp5   ibias pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xp6   ibias_ldo pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The pull-up shares the detector's gate, so it weakens as the core starts and
* draws little after. Two long devices in series are used because a single
* l=20 device has no valid model at ss. Low-Vt, because a pfet_01v8 pull-up
* lifts det too late in a 1 us ramp and the leg never conducts at 27 C.
xp7a  det   ng    pu    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.12  as=0.12  pd=1.42  ps=1.42
xp7b  pu    ng    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.12  as=0.12  pd=1.42  ps=1.42
* twice the core current, well above the pull-up at every corner
xn6a  det   ng    vss   vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xn6b  det   ng    vss   vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
* 20 kohm limits the kick. Testbenches read the leg current across it, as
* v(pg, su) over its resistance, so it must stay in the leg.
xrsu  pg    su    vss   sky130_fd_pr__res_high_po_0p69 l=41.4
* minimum width, it only has to pull pg down from vdd
xn8   su    det   ng    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
cw1   ng    vss   10f
cw2   pg    vss   10f
cw3   det   vss   5f
cw4   ibias vss   20f
cw5   ibias_ldo vss 20f

.ends agoring_betamult
