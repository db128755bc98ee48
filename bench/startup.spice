agoring startup: bias and ring supply settling after a slow and a fast supply ramp
* ==============================================================================
* startup.spice        Bias and ring-supply start-up
* ==============================================================================
.include spice/agoring_bias.spice

* ------------------------------------------------------------------------------
* Code and target
* ------------------------------------------------------------------------------
* Code n takes node dac_bottom + n*dac_step of the 240-unit string.
.param dac_bottom = 189
.param dac_step   = 3
.param code  = 8
.param ratio = {(dac_bottom + dac_step*code)/240}
.param bit0  = {code - 2*floor(code/2)}
.param bit1  = {floor(code/2) - 2*floor(code/4)}
.param bit2  = {floor(code/4) - 2*floor(code/8)}
.param bit3  = {floor(code/8)}
.param tramp = 1u

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* vref follows the supply up to 1.2 V, as an on-chip reference would, so no
* pin is driven above an unpowered vdd.
vsup  sup   0     pwl(0 0 {tramp} {vdd})
rsup  sup   vdd   0.5
vrf   rf    0     pwl(0 0 {tramp*vref/vdd} {vref})
rrf   rf    vref  100
vt0   p0    0     pwl(0 0 {tramp} {bit0*vdd})
vt1   p1    0     pwl(0 0 {tramp} {bit1*vdd})
vt2   p2    0     pwl(0 0 {tramp} {bit2*vdd})
vt3   p3    0     pwl(0 0 {tramp} {bit3*vdd})
rt0   p0    t0    1k
rt1   p1    t1    1k
rt2   p2    t2    1k
rt3   p3    t3    1k
ven   ven   0     0
ren   ven   en    1k

* ------------------------------------------------------------------------------
* Bias block and stopped ring array
* ------------------------------------------------------------------------------
xdut  vref t0 t1 t2 t3 bias_out bias_out reg_div reg_div vbias vring vdd 0 agoring_bias
xarr  en en en en en en en en vbias o0 o1 o2 o3 o4 o5 o6 o7 vring vdd 0 agoring_array

* ------------------------------------------------------------------------------
* Current sense
* ------------------------------------------------------------------------------
* Replicas of the core resistor and the start-up leg resistor give their
* resistance at this corner, so both currents can be read from node voltages.
xrc   rc    0     0 sky130_fd_pr__res_high_po_0p69 l=110
vrc   rc    0     1
xrs   rs    0     0 sky130_fd_pr__res_high_po_0p69 l=41.4
vrs   rs    0     1
btemp temp  0     v=temper
rtemp temp  0     1meg
vgoal goal  0     {vref*ratio}
rgoal goal  0     1meg
vrgl  ring_goal 0 {vref*79/60}
rrgl  ring_goal 0 1meg

* Zero-current state of the beta multiplier for the run with uic. With
* zero_state at 0 the ramps' operating point at 0 V supply is left as it is.
.param zero_state = 0
.ic v(xdut.xbeta.pg)={zero_state*vdd} v(xdut.xbeta.su)={zero_state*vdd} v(xdut.xbeta.ng)=0 v(xdut.xbeta.nr)=0 v(xdut.xbeta.det)=0

.control
set num_threads=1
let worst = -1
let kick_peak = 0
let core_end = 0
foreach ramp 1e-6 100e-6
  alterparam tramp = $ramp
  reset
  save vbias vring vdd goal ring_goal xdut.xbeta.nr xdut.xbeta.pg xdut.xbeta.su temp vrc#branch vrs#branch
  let tstop = $ramp + 30e-6
  tran 5n $&tstop 0 20n

  * supply crossing 90%
  let supply = v(vdd)
  let final = supply[length(supply) - 1]
  let index = 0
  while supply[$&index] lt 0.9*final
    let index = index + 1
  end
  let t90 = time[$&index]

  * last sample outside the 1% band, of vbias and of vring
  let last = length(time) - 1
  let target = v(goal)[$&last]
  let ring_target = v(ring_goal)[$&last]
  let outside = (abs(v(vbias) - target) gt 0.01*target) | (abs(v(vring) - ring_target) gt 0.01*ring_target)
  if outside[$&last] gt 0
    * Not settled within the run, so the settling time is longer than the
    * 30 us that follow the ramp, which is more than the row's 20 us. The
    * figure is then that span, a lower bound, and the row fails on it.
    let vbias_end = v(vbias)[$&last]
    let vring_end = v(vring)[$&last]
    let settle = (time[$&last] - t90)*1e6
    echo "ramp $ramp: not settled by the end of the run (vbias $&vbias_end V against $&target V, vring $&vring_end V against $&ring_target V); the settling time is more than $&settle us"
  else
    let index = last
    while outside[$&index] lt 1
      let index = index - 1
    end
    * Zero when both are already in the band as the supply passes 90%
    let next = index + 1
    let settle = (time[$&next] - t90)*1e6
    if settle lt 0
      let settle = 0
    end
  end

  * Beta multiplier current, against its PTAT law of 0.268 mV/K across the core
  * resistor. The band is half to one and a half times that value.
  let core_ohm = -1/vrc#branch[$&last]
  let leg_ohm = -1/vrs#branch[$&last]
  let kelvin = v(temp)[$&last] + 273.15
  let core = v(xdut.xbeta.nr)[$&last]/core_ohm
  let expected = 0.268e-3*kelvin/core_ohm
  let leg = (v(xdut.xbeta.pg)[$&last] - v(xdut.xbeta.su)[$&last])/leg_ohm
  let core_ua = core*1e6
  let leg_ua = leg*1e6
  let kick = vecmax((v(xdut.xbeta.pg) - v(xdut.xbeta.su))/leg_ohm)
  let kick_ua = kick*1e6
  echo "ramp $ramp: settles $&settle us after 90% supply, core $&core_ua uA, start-up leg $&leg_ua uA at the end and $&kick_ua uA at its peak"
  if (core lt 0.5*expected) | (core gt 1.5*expected)
    echo "Error: ramp $ramp, beta multiplier core current $&core_ua uA is outside its band"
    quit 1
  end
  if abs(leg) gt 0.01*core
    echo "Error: ramp $ramp, start-up leg carries $&leg_ua uA"
    quit 1
  end
  if kick gt kick_peak
    let kick_peak = kick
  end
  let core_end = core
  if settle gt worst
    let worst = settle
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Release from the zero-current state
* ------------------------------------------------------------------------------
* In a ramp the core can also start through leakage and through the ramp's own
* coupling, and at ff and 125 C it does so before the leg conducts, so the ramps
* alone do not show that the leg works. Here the supply is already up and the
* core starts from its zero-current state (pg and su at vdd, ng, nr and det at 0 V,
* every other node at 0 V). The leg must lift pg's pull-down to a fifth of the
* final core current and then let go.
alterparam tramp = 1e-9
alterparam zero_state = 1
reset
save xdut.xbeta.nr xdut.xbeta.pg xdut.xbeta.su vrc#branch vrs#branch temp
tran 5n 10u 0 5n uic
let last = length(time) - 1
let core_ohm = -1/vrc#branch[$&last]
let leg_ohm = -1/vrs#branch[$&last]
let kelvin = v(temp)[$&last] + 273.15
let core = v(xdut.xbeta.nr)[$&last]/core_ohm
let expected = 0.268e-3*kelvin/core_ohm
let leg = (v(xdut.xbeta.pg)[$&last] - v(xdut.xbeta.su)[$&last])/leg_ohm
let kick = vecmax((v(xdut.xbeta.pg) - v(xdut.xbeta.su))/leg_ohm)
let core_ua = core*1e6
let leg_ua = leg*1e6
let kick_ua = kick*1e6
echo "zero-current state: core $&core_ua uA after 10 us, start-up leg $&kick_ua uA at its peak and $&leg_ua uA at the end"
if (core lt 0.5*expected) | (core gt 1.5*expected)
  echo "Error: from the zero-current state the core reaches only $&core_ua uA"
  quit 1
end
if abs(leg) gt 0.01*core
  echo "Error: from the zero-current state the start-up leg still carries $&leg_ua uA"
  quit 1
end
if kick lt 0.2*core
  echo "Error: from the zero-current state the start-up leg peaks at only $&kick_ua uA"
  quit 1
end
let ramp_peak_ua = kick_peak*1e6
echo "start-up leg peak in the ramps $&ramp_peak_ua uA, from the zero-current state $&kick_ua uA"
echo "settle_us = $&worst"
.endc

.end
