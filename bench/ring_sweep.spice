ring sweep of one agoring_ring against starving bias and temperature
* ==============================================================================
* ring_sweep.spice        Ring frequency against bias and temperature
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The ring and the buffer's first inverter run on vring, the buffer's second
* inverter on vdd. vring is the regulator's target, vref times 79/60.
.param vring_target = {vref*79/60}
vring    ring_src   0          {vring_target}
rring    ring_src   vdd_ring   1
vbuf     buf_src    0          {vdd}
rbuf     buf_src    vdd_buf    1

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The bias source sees the bias block's own output impedance (R_iso, C_dec).
vbias    bias_src   0          1.0
rbias    bias_src   vbias      20k
cbias    vbias      0          5p
ven      en_src     0          pwl(0 0 1n 0 1.1n {vdd})
ren      en_src     en         1k

* ------------------------------------------------------------------------------
* Ring and its load
* ------------------------------------------------------------------------------
xring    en  vbias  tap  vdd_ring  0  agoring_ring
xbuf     tap  out  vdd_ring  vdd_buf  0  agoring_outbuf
cload    out  0  20f

* Wire loads of the drawn ring: each node's total capacitance in the
* capacitance-only extraction of ring 0 of agoring_array, as in the trim
* search's reference ring (agoring/decks.py).
cw1      xring.node1  0  1.18f
cw2      xring.node2  0  1.17f
cw3      xring.node3  0  1.17f
cw4      xring.node4  0  1.17f
cwback   xring.back   0  0.87f
cwloop   xring.loop   0  0.89f
cwnand   xring.nand   0  0.02f
cwtap    tap          0  5.58f
cwmid    xbuf.mid     0  0.96f
cwout    out          0  0.74f

.control
set num_threads=1
save tap ring_src vring#branch

* ------------------------------------------------------------------------------
* Grid
* ------------------------------------------------------------------------------
let vlow    = 0.850
let vstep   = 0.025
let npoint  = 19
let fcold   = vector(npoint)
let froom   = vector(npoint)
let fhot    = vector(npoint)
let proom   = vector(npoint)
let bad     = 0
echo "vbias temp freq_mhz power_uw" > ring_sweep.txt

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Each temperature runs from the top bias down, and each run is sized from the
* last frequency found, because the ring slows by about 3x over the band. A
* run that shows too few periods is repeated once, three times longer.
foreach celsius -40 27 125
  option temp=$celsius
  let freq = 50e6
  let k = npoint - 1
  while k >= 0
    let vb = vlow + k*vstep
    alter vbias dc = $&vb
    let tstop = 20e-9 + 8/(0.7*freq)
    let tries = 0
    let ok = 0
    while ok = 0 and tries < 2
      if tries > 0
        destroy $curplot
      end
      tran 20p $&tstop
      let tfirst = -1
      let tlast  = -1
      let iavg   = 1
      meas tran tfirst when v(tap)=0.79 rise=3 > /dev/null
      meas tran tlast  when v(tap)=0.79 rise=8 > /dev/null
      if tfirst > 0 and tlast > tfirst
        meas tran iavg avg i(vring) from=tfirst to=tlast > /dev/null
      end
      if tfirst > 0 and tlast > tfirst and iavg < 0
        let ok = 1
      end
      let tries = tries + 1
      let tstop = 3*tstop
    end
    if ok = 0
      echo "no oscillation at vbias $&vb temp $celsius"
      let bad = bad + 1
    else
      let freq = 5/(tlast - tfirst)
      let power = -iavg*v(ring_src)[0]*1e6
      let fmhz = freq/1e6
      echo "$&vb $celsius $&fmhz $&power" >> ring_sweep.txt
      if $celsius < 0
        let fcold[k] = fmhz
      end
      if $celsius > 0 and $celsius < 100
        let froom[k] = fmhz
        let proom[k] = power
      end
      if $celsius > 100
        let fhot[k] = fmhz
      end
    end
    destroy $curplot
    let k = k - 1
  end
end

* ------------------------------------------------------------------------------
* Flat bias
* ------------------------------------------------------------------------------
* f(-40) - f(125) rises through zero with bias where the ring has a flat bias.
* Where it has none, the grid point with the least |f(-40) - f(125)| is taken,
* which is the code that the trim would pick. With rc and rh the fractional
* changes at -40 and 125 C, the parabola through three temperatures gives
* b = (98 rc + 67 rh)/1083390.
let found = 0
if bad = 0
  let k = 1
  while k < npoint
    let dlow  = (fcold[k-1] - fhot[k-1])/froom[k-1]
    let dhigh = (fcold[k] - fhot[k])/froom[k]
    if found = 0 and dlow < 0 and dhigh >= 0
      let x      = dlow/(dlow - dhigh)
      let found  = 1
      let kflat  = k - 1
    end
    let k = k + 1
  end
  if found = 0
    let best = 1e9
    let k = 0
    while k < npoint
      let spread = abs(fcold[k] - fhot[k])/froom[k]
      if spread < best
        let best  = spread
        let kflat = k
      end
      let k = k + 1
    end
    let x = 0
    if kflat = npoint - 1
      let kflat = npoint - 2
      let x = 1
    end
  end
  let knext  = kflat + 1
  let vflat  = vlow + (kflat + x)*vstep
  let fflat  = froom[kflat] + x*(froom[knext] - froom[kflat])
  let pflat  = proom[kflat] + x*(proom[knext] - proom[kflat])
  let cold0  = fcold[kflat]/froom[kflat] - 1
  let cold1  = fcold[knext]/froom[knext] - 1
  let hot0   = fhot[kflat]/froom[kflat] - 1
  let hot1   = fhot[knext]/froom[knext] - 1
  let rcold  = cold0 + x*(cold1 - cold0)
  let rhot   = hot0 + x*(hot1 - hot0)
  let curv   = (98*rcold + 67*rhot)/1083390*1e6
  let cold_pct = rcold*100
  let hot_pct  = rhot*100
  let drift  = abs(rcold)*100
  if abs(rhot) > abs(rcold)
    let drift = abs(rhot)*100
  end
  echo "crossing = $&found"
  echo "flat_vbias = $&vflat"
  echo "freq_flat_mhz = $&fflat"
  echo "curvature_ppm_k2 = $&curv"
  echo "cold_pct = $&cold_pct"
  echo "hot_pct = $&hot_pct"
  echo "drift_flat_pct = $&drift"
  echo "ring_power_uw = $&pflat"
else
  echo "Error: $&bad points of the sweep did not oscillate"
end
.endc

.end
