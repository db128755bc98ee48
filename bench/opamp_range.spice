agoring opamp_range: input and output range of the bias buffer over the DAC window
* ==============================================================================
* opamp_range.spice        Follower error of the bias buffer against its input
* ==============================================================================
* The op-amp follows every DAC code with 50 mV to spare at each end of the
* window. The deck sweeps the follower's input and prints its worst error from
* 50 mV below code 0 to 50 mV above code 15.

* ------------------------------------------------------------------------------
* DAC window
* ------------------------------------------------------------------------------
* Code n takes node dac_bottom + n*dac_step of the 240-unit string.
.param dac_bottom = 189
.param dac_step   = 3
.param low_v  = {vref*dac_bottom/240 - 0.05}
.param high_v = {vref*(dac_bottom + 15*dac_step)/240 + 0.05}

* ------------------------------------------------------------------------------
* Follower with its bias and load
* ------------------------------------------------------------------------------
vsup  sup   0     {vdd}
rsup  sup   vdd   0.5
vin   in    0     1.0
vlow  low   0     {low_v}
rlow  low   0     1meg
vhigh high  0     {high_v}
rhigh high  0     1meg
xbeta ibias ibias_ldo vdd 0 agoring_betamult
* the regulator's copy of the bias current goes into a diode, as in agoring_ldo
xmd   ibias_ldo ibias_ldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp  in out out ibias vdd 0 agoring_opamp
xriso out   vbias 0 sky130_fd_pr__res_high_po_0p69 l=41.4
xcdec vbias 0     sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
dc vin 0.7 1.35 0.005
let from = v(low)[0]
let to = v(high)[0]
let error = abs(v(out) - v(in))
let vin_sweep = v(in)
let index = 0
let worst = 0
let points = 0
while index lt length(vin_sweep)
  if (vin_sweep[$&index] ge from - 1e-6) & (vin_sweep[$&index] le to + 1e-6)
    if error[$&index] gt worst
      let worst = error[$&index]
    end
    let points = points + 1
  end
  let index = index + 1
end
if points lt 50
  echo "Error: only $&points points of the sweep lie between $&from and $&to V"
  quit 1
end
let worst_mv = worst*1e3
echo "follower error at most $&worst_mv mV from $&from to $&to V ($&points points)"
echo "range_error_mv = $&worst_mv"
.endc

.end
