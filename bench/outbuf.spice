agoring outbuf: level restore of the ring output buffer
* ==============================================================================
* outbuf.spice        Static current and duty cycle of the output buffer
* ==============================================================================
* The buffer's first inverter runs on vring and its second on vdd, so the
* second sees a high input up to 0.4 V under its own supply. The deck prints
* the buffer's largest static current from vdd with its input held high or
* low, and the duty cycle at the counter's input with a running ring on its
* input, at code 8 of the DAC window (vref*213/240).

.param vring_level = {vref*79/60}
.param vbias_level = {vref*213/240}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup  sup   0     {vdd}
rsup  sup   vdd   0.5
vhf   half  0     {vdd/2}
vrg   rg    0     {vring_level}
rrg   rg    vring 1
vbs   bs    0     {vbias_level}
rbs   bs    vbias 20k
cbs   vbias 0     5p
ven   ven   0     pwl(0 0 1n 0 1.1n {vdd})
ren   ven   en    1k

* ------------------------------------------------------------------------------
* Static buffers, input held low and high
* ------------------------------------------------------------------------------
vdlo  vdd_lo 0    {vdd}
vdhi  vdd_hi 0    {vdd}
xlo   0     out_lo vring vdd_lo 0 agoring_outbuf
xhi   vring out_hi vring vdd_hi 0 agoring_outbuf
clo   out_lo 0    20f
chi   out_hi 0    20f

* ------------------------------------------------------------------------------
* Running ring and its buffer
* ------------------------------------------------------------------------------
xring en    vbias tap vring 0 agoring_ring
xbuf  tap   out   vring vdd 0 agoring_outbuf
cout  out   0     20f

.control
set num_threads=1
save out half vdlo#branch vdhi#branch
tran 20p 300n 0 20p

* static current from vdd, with the ring running beside them
meas tran i_low avg vdlo#branch from=200n to=300n
meas tran i_high avg vdhi#branch from=200n to=300n
let low_ua = abs(i_low)*1e6
let high_ua = abs(i_high)*1e6
let static_ua = max(low_ua, high_ua)
echo "buffer from vdd: $&low_ua uA with its input low, $&high_ua uA with it high"

* duty cycle at the counter's input, at half of vdd
meas tran rise1 when v(out)=v(half) rise=1 td=100n
meas tran fall1 when v(out)=v(half) fall=1 td=rise1
meas tran rise11 when v(out)=v(half) rise=11 td=100n
let period = (rise11 - rise1)/10
if (period le 0) | (period gt 80e-9) | (fall1 le rise1)
  echo "Error: the ring does not run at the buffer's input"
  quit 1
end
let duty_pct = 100*(fall1 - rise1)/period
let freq_mhz = 1e-6/period
echo "ring at $&freq_mhz MHz, duty cycle $&duty_pct % at the counter's input"
echo "static_ua = $&static_ua"
echo "duty_pct = $&duty_pct"
.endc

.end
