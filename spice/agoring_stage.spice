* ==============================================================================
* agoring_stage.spice        Current-starved ring stage
* ==============================================================================
.subckt agoring_stage in out vbias vdd vss

* ------------------------------------------------------------------------------
* Pull-up
* ------------------------------------------------------------------------------
* Long and narrow, so the next stage needs about 0.4 V of overdrive beyond
* |Vthp| to overcome the starved current. That overdrive rises with
* temperature and cancels the fall of |Vthp|. On the 1.58 V ring supply 1.6 um
* gives the flattest ring near 1.0 V of bias at tt. Its gate is also most of
* the next node's load, so it sets about 110 MHz at that bias.
xpu    out  in    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.6
+                           ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------
* minimum switch, so its gate adds little to the previous node
xpd    out  in    foot vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+                           ad=0.12 as=0.06 pd=1.42 ps=0.29
* 0.21 um2 of gate sets the ring's spread near 2% (a pair differs by at
* least 5 counts in 256) while the current at the flat bias stays near 10 uA
xstarve foot vbias vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+                           ad=0.06 as=0.12 pd=0.29 ps=1.42

.ends agoring_stage
