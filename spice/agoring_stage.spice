* ==============================================================================
* agoring_stage.spice        Current-starved ring stage
* ==============================================================================
.subckt agoring_stage in out vbias vdd vss

* ------------------------------------------------------------------------------
* Pull-up
* ------------------------------------------------------------------------------
* Long and narrow, so the next stage needs about 0.4 V of overdrive beyond
* |Vthp| to overcome the starved current. That overdrive rises with
* temperature and cancels the fall of |Vthp|, which brings the flat bias to
* about 0.95 V at tt.
xpu    out  in    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.3
+                           ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------
* Minimum switch, so its gate adds little to the previous node
xpd    out  in    foot vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+                           ad=0.12 as=0.06 pd=1.42 ps=0.29
* 0.21 um2 of gate sets the ring's spread near 2% (a pair differs by at
* least 5 counts in 256) while the current at the flat bias stays near 10 uA
xstarve foot vbias vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+                           ad=0.06 as=0.12 pd=0.29 ps=1.42

* ------------------------------------------------------------------------------
* Node load
* ------------------------------------------------------------------------------
* MIM rather than gate capacitance, so the load has no temperature or voltage
* coefficient worth the name. Smallest square plate, which sets about 100 MHz
* at the flat bias.
xload  out  vss             sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
* estimated wiring
cwire  out  vss  0.5f

.ends agoring_stage
