agoring psrr: supply rejection of vbias at every trim code and of vring
* ==============================================================================
* psrr.spice        Supply rejection of the starving bias and ring supply
* ==============================================================================
.include spice/agoring_bias.spice

* ------------------------------------------------------------------------------
* DAC window and code
* ------------------------------------------------------------------------------
* Code n takes node dac_bottom + n*dac_step of the 240-unit string.
.param dac_bottom = 189
.param dac_step   = 3
.param b0=0 b1=0 b2=0 b3=0
.param code = {b0 + 2*b1 + 4*b2 + 8*b3}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup  sup   0     dc {vdd} ac 1
rsup  sup   vdd   0.5
vrf   rf    0     dc {vref} ac 0
rrf   rf    vref  100
vt0   p0    0     {b0*vdd}
vt1   p1    0     {b1*vdd}
vt2   p2    0     {b2*vdd}
vt3   p3    0     {b3*vdd}
rt0   p0    t0    1k
rt1   p1    t1    1k
rt2   p2    t2    1k
rt3   p3    t3    1k
ven   ven   0     0
ren   ven   en    1k
vgoal goal  0     {vref*(dac_bottom + dac_step*code)/240}
rgoal goal  0     1meg

* ------------------------------------------------------------------------------
* Bias block and stopped ring array
* ------------------------------------------------------------------------------
xdut  vref t0 t1 t2 t3 bias_out bias_out reg_div reg_div vbias vring vdd 0 agoring_bias
xarr  en en en en en en en en vbias o0 o1 o2 o3 o4 o5 o6 o7 vring vdd 0 agoring_array

.control
set num_threads=1
save vbias vring vdd vref goal
let code = 0
while code lt 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset

  * A dead or misbiased buffer can look quiet, so the code is judged only when
  * vbias sits within 10 mV of its tap.
  op
  let target = v(goal)
  let offset = abs(v(vbias) - target)
  if offset gt 10e-3
    echo "Error: code $&code, vbias $&v(vbias) V is not at its tap $&target V"
    quit 1
  end
  let ring_goal = v(vref)*79/60
  let ring_error = abs(v(vring) - ring_goal)
  if ring_error gt 0.01*ring_goal
    echo "Error: code $&code, vring $&v(vring) V is not within 1% of $&ring_goal V"
    quit 1
  end
  destroy all

  ac lin 1 1 1
  let dc_db = -db(v(vbias)/v(vdd))
  echo "dc_db = $&dc_db"
  * The regulator does not depend on the code, so vring is reported once.
  if code eq 15
    let vring_dc_db = -db(v(vring)/v(vdd))
    echo "vring_dc_db = $&vring_dc_db"
  end
  destroy all

  ac lin 1 50e6 50e6
  let at_50mhz_db = -db(v(vbias)/v(vdd))
  echo "at_50mhz_db = $&at_50mhz_db"
  destroy all

  let code = code + 1
end
.endc

.end
