agoring array_idle: static power of the stopped array from vring
* ==============================================================================
* array_idle.spice        Stopped array power from the ring supply
* ==============================================================================
.param vring_level = {vref*79/60}
.param vbias_level = 1.0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* vring and vbias come through the impedances of the regulator and of R_iso.
vsup  sup   0     {vdd}
rsup  sup   vdd   0.5
vrg   rg    0     {vring_level}
rrg   rg    vring 1
vbs   bs    0     {vbias_level}
rbs   bs    vbias 20k
ven   ven   0     0
ren   ven   en    1k

* ------------------------------------------------------------------------------
* Stopped array and counter inputs
* ------------------------------------------------------------------------------
xarr  en en en en en en en en vbias o0 o1 o2 o3 o4 o5 o6 o7 vring vdd 0 agoring_array
cl0   o0    0     20f
cl1   o1    0     20f
cl2   o2    0     20f
cl3   o3    0     20f
cl4   o4    0     20f
cl5   o5    0     20f
cl6   o6    0     20f
cl7   o7    0     20f

.control
set num_threads=1
save vring vrg#branch
tran 2n 3u

* idle current after every node has reached its rail
meas tran ring_amps avg vrg#branch from=2u to=3u
meas tran ring_volts avg v(vring) from=2u to=3u
if ring_amps eq 0
  echo "Error: no ring supply current was measured"
  quit 1
end
let ring_power_uw = -ring_amps*ring_volts*1e6
echo "ring_power_uw = $&ring_power_uw"
.endc

.end
