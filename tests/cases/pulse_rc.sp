* pulse through an RC low-pass, 100 MHz
* ==============================================================================
* pulse_rc.sp        Known 100 MHz edges for the session tests
* ==============================================================================
vpulse in  0   pulse(0 1.8 2n 0.1n 0.1n 4.9n 10n)
rout   in  out 100
cout   out 0   10f
.end
