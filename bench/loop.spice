agoring loop: phase margin of the bias buffer and of the ring-supply regulator
* ==============================================================================
* loop.spice        Phase margin of the bias and ring-supply loops
* ==============================================================================
.include spice/agoring_bias.spice

* ------------------------------------------------------------------------------
* DAC window and case
* ------------------------------------------------------------------------------
* Code n takes node dac_bottom + n*dac_step of the 240-unit string.
.param dac_bottom = 189
.param dac_step   = 3
.param b0=0 b1=0 b2=0 b3=0
.param code = {b0 + 2*b1 + 4*b2 + 8*b3}

* The loop not under test is closed by a short inductor and a tiny capacitor.
.param lbias=1e9 cbias=1 lreg=1e9 creg=1

* run enables every ring for the load transient, iload stands for the running
* rings in the AC cases
.param run=0 iload=0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup  sup   0     {vdd}
rsup  sup   vdd   0.5
vrf   rf    0     {vref}
rrf   rf    vref  100
vt0   p0    0     {b0*vdd}
vt1   p1    0     {b1*vdd}
vt2   p2    0     {b2*vdd}
vt3   p3    0     {b3*vdd}
rt0   p0    t0    1k
rt1   p1    t1    1k
rt2   p2    t2    1k
rt3   p3    t3    1k
ven   ven   0     pwl(0 0 20n 0 20.2n {run*vdd})
ren   ven   en    1k
vgoal goal  0     {vref*(dac_bottom + dac_step*code)/240}
rgoal goal  0     1meg

* ------------------------------------------------------------------------------
* Bias block, both loops opened
* ------------------------------------------------------------------------------
xdut  vref t0 t1 t2 t3 bias_fb bias_out reg_fb reg_div vbias vring vdd 0 agoring_bias

* DC closes through the inductor, AC enters through the capacitor.
lbrkb bias_out bias_fb {lbias}
cbrkb bias_fb  driveb  {cbias}
vacb  driveb   0      dc 0 ac 1
lbrkr reg_div  reg_fb  {lreg}
cbrkr reg_fb   driver  {creg}
vacr  driver   0      dc 0 ac 1

* ------------------------------------------------------------------------------
* Ring array and running load
* ------------------------------------------------------------------------------
* vsense reads the array's draw from vring in the transient.
vsense vring ring_supply 0
xarr  en en en en en en en en vbias o0 o1 o2 o3 o4 o5 o6 o7 ring_supply vdd 0 agoring_array
* iload steps by istep at 100 ns in the load-step transients
.param istep=0
iload vring 0     pwl(0 {iload} 100n {iload} 100.1n {iload + istep})

.control
set num_threads=1
let worst_reg = 1000
let ring_amp = 0
let ring_pct = 0
let case = 0

* cases 0 to 15: bias loop at each code; 16, 17, 18: regulator with no ring,
* one pair and eight rings running
while case lt 19
  if case lt 16
    let code = case
    let rings = 0
  else
    let code = 15
    let rings = 0
    if case eq 17
      let rings = 2
    end
    if case eq 18
      let rings = 8
    end
  end
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3

  * ----------------------------------------------------------------------------
  * Ring current from a transient
  * ----------------------------------------------------------------------------
  * Running rings are not a DC load, so their mean draw at this corner, taken
  * from all eight rings running at the top code, stands for them in AC.
  if case eq 16
    alterparam run = 1
    alterparam iload = 0
    alterparam lbias = 1e-9
    alterparam cbias = 1e-18
    alterparam lreg = 1e-9
    alterparam creg = 1e-18
    reset
    save vring i(vsense) vref
    tran 0.1n 420n 0 0.1n
    linearize vring i(vsense) vref
    let draw = i(vsense)
    let ring_amp = mean(draw[2200,4200])/8
    let eight_low = vecmin(v(vring))
    let settled_ring = v(vref)[4200]*79/60
    let ring_ua = ring_amp*1e6
    let low_mv = (settled_ring - eight_low)*1e3
    let ring_level = v(vring)
    let eight_pct = 100*(mean(ring_level[2200,4200])/settled_ring - 1)
    echo "eight rings running: $&ring_ua uA a ring from vring, vring dips $&low_mv mV and averages $&eight_pct % off its target 200 to 400 ns after the start"
    if (ring_amp lt 1e-6) | (ring_amp gt 50e-6)
      echo "Error: ring current $&ring_ua uA is not that of a running ring"
      quit 1
    end
    destroy all
    alterparam run = 0
  end

  if case lt 16
    alterparam lbias = 1e9
    alterparam cbias = 1
    alterparam lreg = 1e-9
    alterparam creg = 1e-18
    alterparam iload = 0
  else
    let load = rings*ring_amp
    alterparam lbias = 1e-9
    alterparam cbias = 1e-18
    alterparam lreg = 1e9
    alterparam creg = 1
    alterparam iload = $&load
  end
  reset

  * ----------------------------------------------------------------------------
  * Operating point
  * ----------------------------------------------------------------------------
  op
  let target = v(goal)
  let offset = abs(v(bias_out) - target)
  if offset gt 10e-3
    echo "Error: case $&case, bias_out $&v(bias_out) V is not at its tap $&target V"
    quit 1
  end
  let ring_goal = v(vref)*79/60
  let ring_error = abs(v(vring) - ring_goal)
  let ring_pct = 100*(v(vring)/ring_goal - 1)
  if ring_error gt 0.01*ring_goal
    echo "Error: case $&case, vring $&v(vring) V is not within 1% of $&ring_goal V"
    quit 1
  end
  destroy all

  * ----------------------------------------------------------------------------
  * Loop gain
  * ----------------------------------------------------------------------------
  ac dec 20 1 1e9
  if case lt 16
    let gain = -v(bias_out)/v(bias_fb)
  else
    let gain = -v(reg_div)/v(reg_fb)
  end
  let gain_db = db(gain)
  let phase_deg = 180/pi*cph(gain)
  let low = gain_db[0]
  let high = gain_db[length(gain_db) - 1]

  * A loop that never crosses unity has no margin to report. The regulator's
  * pass device is in triode near dropout, so its loop asks less gain.
  let least = 40
  if case ge 16
    let least = 10
  end
  if (low lt least) | (high gt -10)
    echo "Error: case $&case, loop gain $&low dB at 1 Hz and $&high dB at 1 GHz has no clean crossing"
    quit 1
  end
  * Crossing found by hand, because meas would print extra figures.
  let freq = real(frequency)
  let last = length(gain_db) - 2
  let index = 0
  let found = -1
  while index le last
    let next = index + 1
    if (found lt 0) & (gain_db[$&index] ge 0) & (gain_db[$&next] lt 0)
      let found = index
    end
    let index = index + 1
  end
  if found lt 0
    echo "Error: case $&case, no falling unity-gain crossing"
    quit 1
  end
  let next = found + 1
  let fraction = gain_db[$&found]/(gain_db[$&found] - gain_db[$&next])
  let unity_hz = exp(ln(freq[$&found]) + fraction*(ln(freq[$&next]) - ln(freq[$&found])))
  let phase_at_unity = phase_deg[$&found] + fraction*(phase_deg[$&next] - phase_deg[$&found])
  if (unity_hz lt 1e4) | (unity_hz gt 1e8)
    echo "Error: case $&case, unity-gain frequency $&unity_hz Hz is out of range"
    quit 1
  end
  let margin = 180 + phase_at_unity
  if case lt 16
    echo "phase_margin_deg = $&margin"
    echo "code $&code: unity gain at $&unity_hz Hz, dc gain $&low dB"
  else
    let load_ua = rings*ring_amp*1e6
    echo "regulator with $&rings rings running ($&load_ua uA): margin $&margin deg, unity gain at $&unity_hz Hz, dc gain $&low dB, vring $&ring_pct % off its target"
    if margin lt worst_reg
      let worst_reg = margin
    end
  end
  destroy all

  * ----------------------------------------------------------------------------
  * Load step
  * ----------------------------------------------------------------------------
  * The closed regulator takes one more ring's current in 0.1 ns on top of this
  * case's load. Its recovery must overshoot the final level by less than half
  * of the dip, which a loop with a 45 degree margin does, and must settle.
  if case ge 16
    alterparam lreg = 1e-9
    alterparam creg = 1e-18
    alterparam istep = $&ring_amp
    reset
    save vring
    tran 0.5n 1100n 0 0.5n
    linearize vring
    let level = v(vring)
    let before = level[199]
    let final = mean(level[1800,2200])
    let dip_index = 200
    let lowest = level[200]
    let index = 200
    while index lt 2200
      if level[$&index] lt lowest
        let lowest = level[$&index]
        let dip_index = index
      end
      let index = index + 1
    end
    let dip = final - lowest
    let after_dip = level[$&dip_index,2200]
    let overshoot = vecmax(after_dip) - final
    let ratio = overshoot/dip
    * recovery to within 0.1% of the final level
    let index = 2200
    while abs(level[$&index] - final) lt 1e-3*final
      let index = index - 1
    end
    let recover_ns = (index + 1)*0.5 - 100
    let dip_mv = dip*1e3
    let shift_mv = (before - final)*1e3
    let ratio_pct = ratio*100
    echo "load step of one ring with $&rings running: dip $&dip_mv mV, recovers within 0.1% in $&recover_ns ns, overshoot $&ratio_pct % of the dip, final level $&shift_mv mV lower"
    if (dip le 0) | (ratio gt 0.5) | (recover_ns gt 900)
      echo "Error: case $&case, the load step does not confirm a stable regulator"
      quit 1
    end
    alterparam istep = 0
    destroy all
  end

  let case = case + 1
end
echo "regulator_phase_margin_deg = $&worst_reg"
.endc

.end
