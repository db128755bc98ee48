ring sweep of one agoring_ring against starving bias and temperature
* ==============================================================================
* ring_sweep.spice        Ring frequency against bias and temperature
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vring    ring_src   0          {vdd}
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
xbuf     tap  out  vdd_buf  0  agoring_outbuf
cload    out  0  20f

.control
set num_threads=1
save tap ring_src vring#branch

* ------------------------------------------------------------------------------
* Grid
* ------------------------------------------------------------------------------
let vlow    = 0.800
let vstep   = 0.025
let npoint  = 15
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
      meas tran tfirst when v(tap)=0.9 rise=3 > /dev/null
      meas tran tlast  when v(tap)=0.9 rise=8 > /dev/null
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
* f(-40) - f(125) rises through zero with bias. At three temperatures the
* parabola gives b = r/6566, where r = f(-40)/f(27) - 1 = f(125)/f(27) - 1.
let found = 0
if bad = 0
  let k = 1
  while k < npoint
    let dlow  = (fcold[k-1] - fhot[k-1])/froom[k-1]
    let dhigh = (fcold[k] - fhot[k])/froom[k]
    if found = 0 and dlow < 0 and dhigh >= 0
      let x      = dlow/(dlow - dhigh)
      let vflat  = vlow + (k - 1 + x)*vstep
      let fflat  = froom[k-1] + x*(froom[k] - froom[k-1])
      let rlow   = fcold[k-1]/froom[k-1] - 1
      let rhigh  = fcold[k]/froom[k] - 1
      let rflat  = rlow + x*(rhigh - rlow)
      let pflat  = proom[k-1] + x*(proom[k] - proom[k-1])
      let curv   = rflat/6566*1e6
      let drift  = abs(rflat)*100
      let found  = 1
    end
    let k = k + 1
  end
end

if found = 1
  echo "flat_vbias = $&vflat"
  echo "freq_flat_mhz = $&fflat"
  echo "curvature_ppm_k2 = $&curv"
  echo "drift_flat_pct = $&drift"
  echo "ring_power_uw = $&pflat"
else
  echo "no flat bias in the band ($&bad points failed)"
end
.endc

.end
