agoring loop: phase margin of the bias buffer at every trim code
* ==============================================================================
* loop.spice        Phase margin of the bias buffer loop
* ==============================================================================
* This copies agoring_bias with its loop opened at the op-amp's inverting input.
* Keep the devices and values identical to agoring_bias.

.param b0=0 b1=0 b2=0 b3=0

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
ven   ven   0     0
ren   ven   en    1k

* ------------------------------------------------------------------------------
* Bias generator, loop opened
* ------------------------------------------------------------------------------
xdac  vref t0 t1 t2 t3 tap vdd 0 agoring_dac
xbeta ibias vdd 0 agoring_betamult
xamp  tap inn bias_out ibias vdd 0 agoring_opamp
xriso bias_out vbias 0 sky130_fd_pr__res_high_po_0p69 l=41.4
xcdec vbias 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cw1   bias_out 0 20f
cw2   vbias    0 50f

* DC closes through the inductor, AC enters through the capacitor.
lbrk  bias_out inn 1e9
cbrk  inn   drive 1
vac   drive 0     dc 0 ac 1

* ------------------------------------------------------------------------------
* Stopped ring array
* ------------------------------------------------------------------------------
xarr  en en en en en en en en vbias o0 o1 o2 o3 o4 o5 o6 o7 vdd 0 agoring_array

.control
set num_threads=1
save bias_out inn vref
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

  op
  * code n sits on node 170 + 3n of the 240-unit string
  let target = v(vref)*(170 + 3*code)/240
  let offset = abs(v(bias_out) - target)
  if offset gt 10e-3
    echo "Error: code $&code, bias_out $&v(bias_out) V is not at its tap"
    quit 1
  end
  destroy all

  ac dec 20 1 1e9
  let gain = -v(bias_out)/v(inn)
  let gain_db = db(gain)
  let phase_deg = 180/pi*cph(gain)
  let low = gain_db[0]
  let high = gain_db[length(gain_db) - 1]

  * A loop that never crosses unity has no margin to report.
  if (low lt 40) | (high gt -10)
    echo "Error: code $&code, loop gain $&low dB at 1 Hz and $&high dB at 1 GHz has no clean crossing"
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
    echo "Error: code $&code, no falling unity-gain crossing"
    quit 1
  end
  let next = found + 1
  let fraction = gain_db[$&found]/(gain_db[$&found] - gain_db[$&next])
  let unity_hz = exp(ln(freq[$&found]) + fraction*(ln(freq[$&next]) - ln(freq[$&found])))
  let phase_at_unity = phase_deg[$&found] + fraction*(phase_deg[$&next] - phase_deg[$&found])
  if (unity_hz lt 1e5) | (unity_hz gt 1e8)
    echo "Error: code $&code, unity-gain frequency $&unity_hz Hz is out of range"
    quit 1
  end
  let phase_margin_deg = 180 + phase_at_unity
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "code $&code: unity gain at $&unity_hz Hz, dc gain $&low dB"
  destroy all

  let code = code + 1
end
.endc

.end
