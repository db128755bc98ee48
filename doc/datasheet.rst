.. ==============================================================================
.. datasheet.rst        Datasheet of the agoring macro
.. ==============================================================================

==================
agoring datasheet
==================

Every figure in this datasheet comes from the schematic, simulated on the
bench that is named beside it with the kit's corner models and estimated wire
loads, in the ``signoff run`` of CI or in a ``signoff sim`` run of that bench
where the text says so. No block is drawn yet, so no figure comes
from an extracted layout and no figure comes from a model.

1. Description
==============

agoring derives a response bit from the sign of the frequency difference of
two of eight matched ring oscillators. Each ring has five current-starved
stages, an enable NAND and one plain inverter, so it oscillates only while its
enable is high and rests with every node at a rail otherwise. The starving
NFETs of all rings share one gate voltage, vbias, which is set near the
zero-temperature-coefficient point of nfet_01v8. A 4-bit trim code picks that
voltage from a resistor string on the 1.2 V reference, and a unity-gain
two-stage Miller op-amp buffers it onto the array through a 20 kohm and 5 pF
low-pass.

Only the falling edges are starved. A starved fall ends when the next stage
trips, which happens about \|Vthp\| plus the pull-up's overdrive below vdd.
The pull-up is long (0.42/1.3 um), so the overdrive needed to beat the starved
current rises with temperature and cancels the fall of \|Vthp\|. The ring's
flat-frequency bias therefore lies close to the device's own ZTC point.

2. Pins
=======

The macro's pins are listed below. Digital pins are 1.8 V CMOS on vdd.

=============== ========= ====================================================
Pin             Direction Description
=============== ========= ====================================================
vdd, vss        supply    1.62 to 1.98 V, one supply for analog and logic
vref            input     1.2 V reference, 7.5 uA typical
trim[3:0]       input     DAC code, static during operation
clk             input     50 MHz clock of the pair counter
rst_n           input     asynchronous reset, active low
start           input     begins one evaluation, sampled on clk
sel_a, sel_b    input     the two rings to compare (3 bits each)
test_mode       input     runs ring sel_a alone and presents its count
busy, done      output    evaluation in progress, result valid
error           output    the last start was refused or a ring did not
                          acknowledge within 64 cycles
response        output    1 when ring sel_a counted more than ring sel_b
count[11:0]     output    count of ring sel_a in the last window
=============== ========= ====================================================

3. Ring oscillator
==================

The stage sizes are given below.

================== ============== ===========================================
Device             W/L (um)       Reason
================== ============== ===========================================
starving nfet      0.42/0.5       0.21 um^2 for a ring spread near 2%
pull-up pfet       0.42/1.3       weak, sets the flat bias near 0.95 V
switch nfet        0.42/0.15      small load on the previous node
node load          MIM 1 x 1 um   sets about 96 MHz at the flat bias
================== ============== ===========================================

The ring sweep (a ``signoff sim`` run of the ``ring_sweep`` bench at the
three corners, one ring with its output buffer and a 20 fF load) gives the flat-frequency bias at each corner, where the
frequencies at -40 and 125 C are equal. The curvature b is that of
f(T) = f27 (1 + a (T - 27) + b (T - 27)^2) at the flat bias.

.. image:: plots/ring_sweep.png

The flat-bias figures of the three corners are listed below.

=========== ========== =========== ================ ============ ===========
Corner      Flat bias  f at 27 C   Curvature b      Drift at     Ring power
            (V)        (MHz)       (ppm/K^2)        flat (%)     (uW)
=========== ========== =========== ================ ============ ===========
tt          0.946      96.2        -0.44            0.29         14.4
slow_cold   1.019      67.0        +0.26            0.17         8.6
fast_hot    0.903      125.2       -1.10            0.72         22.3
=========== ========== =========== ================ ============ ===========

In scratch runs of the schematic ring, the output buffer drew 7.5 uW at
96 MHz into 20 fF, and a stopped ring drew 0.4 nW at tt and 32 nW at ff,
125 C and 1.98 V. In scratch mismatch runs of
32 rings (16 rings at each of two seeds) the ring's sigma f/f was 2.14% at
27 C, 2.6% at -40 C and 1.8% at 125 C, so a pair differs by about 7.7 counts
(one sigma) in the 256-count window.

Supply sensitivity is the ring's weak point. Its frequency moves by about
72%/V at tt, and the slope spreads by 3.4%/V between rings, so a fixed pair
shifts by more than 1 pp between 1.62 and 1.98 V (section 7).

4. Bias generator
=================

The DAC string has 240 equal res_high_po units, so each unit is 5 mV at
1.2 V. Code n takes node 170 + 3n, which gives taps from 0.850 V (code 0) to
1.075 V (code 15) in 15 mV steps. That window holds the flat bias of every
corner (0.903 to 1.019 V) with more than three steps to spare on each side.
The switches are low-Vt transmission gates, because standard devices barely
conduct near 0.9 V at ss, -40 C and 1.62 V.

The op-amp has an nfet_01v8_lvt input pair and low-Vt PMOS throughout, a
1.8 pF Miller capacitor and a 15 kohm nulling resistor. A beta multiplier on
res_high_po feeds it about 1.5 uA. The sixteen-code figures of the bias
generator are listed below, from the psrr, loop and startup benches, each at
its worst code.

================== ========= ========= ========= ======== =====================
Figure             tt        slow_cold fast_hot  Limit    Bench
================== ========= ========= ========= ======== =====================
PSRR at DC         80.3 dB   75.8 dB   79.0 dB   30 dB    psrr
PSRR at 50 MHz     35.4 dB   36.7 dB   33.7 dB   20 dB    psrr
Phase margin       76.4 deg  78.9 deg  74.1 deg  45 deg   loop
Settling           0.49 us   0.96 us   0.34 us   20 us    startup
================== ========= ========= ========= ======== =====================

The startup bench ramps the supply in 1 us and in 100 us at code 8, with vref
following the supply up to 1.2 V. It judges settling against vref times the
tap ratio, and it fails when the beta multiplier's core current lies outside
0.5 to 1.5 times its expected value or the start-up leg carries more than 1%
of it. In the bias generator's own runs at the three corners the start-up
leg carried 4 nA or less after start.

Note that the core also starts through leakage with the start-up injector
disabled, taking 13 to 16 us to settle at slow_cold (a scratch run). That is
inside the 20 us limit, so the startup bench alone would not catch a dead
start-up leg. A scratch operating point at fast_hot showed 2.8 uA of
leakage from vdd in the DAC's decoder, which no row limits.

5. Pair counter
===============

The pair counter has one 12-bit counter for each ring, clocked by that ring,
so no clock is muxed. One evaluation runs the steps below, in cycles of clk.

========== ================== ==============================================
Step       Cycles             Action
========== ================== ==============================================
start      1                  latch the selects and test_mode, raise busy
                              and the ring enables
flush      until acknowledged wait until old acknowledges from the ring
                              domains are low
clear      until acknowledged each enabled ring clears its counter and
                              acknowledges through two flops
window     128                gate high, each ring counts while its own
                              synchronised gate is high
drain      until acknowledged each ring acknowledges that it was seen
                              counting and has stopped
compare    2                  response, count and done
========== ================== ==============================================

A step that is not acknowledged within 64 cycles raises error and ends the
evaluation. A start with sel_a equal to sel_b raises error and starts nothing
when test_mode is 0. In test mode sel_b is ignored and only ring sel_a runs.
rst_n clears the ring enables at once.

6. Trim
=======

The production trim counts the reference ring (ring 0) at all sixteen codes
at the first insertion (-40 C) and stores the counts. At the second insertion
(125 C) it bisects on the sign of the hot count minus the stored cold count,
then picks the code next to the crossing with the smaller difference, the
lower code on a tie. A missing, non-finite, stale or implausible count stops
the search with an error. In the benches the search runs on the schematic
reference ring with the real DAC, op-amp and beta multiplier, and a count is
the simulated frequency times the 2.56 us window, rounded down. The codes
picked by the trim bench (no mismatch) were 6 at tt, 11 at slow_cold and 4 at
fast_hot.

7. Results
==========

The rows of the specification are listed below with the run that made each
figure, all from the CI run.

================== ========= ======================== ==========================
Row                Limit     Figure                   Run
================== ========= ======================== ==========================
temp_drift         5 %       0.90, 0.66, 0.71 %       trim, tt, slow_cold,
                                                      fast_hot, schematic array
supply_pair_shift  0.3 pp    1.18 to 1.87 pp (unmet)  supply, 3 corners,
                                                      2 samples each
function_tt        0         0 (2 and 3 decided)      function, tt, 2 samples
function           0         0 (2 to 4 decided)       function, 3 corners,
                                                      2 samples each
power              300 uW    85.9 to 88.4 uW          function, tt, 2 samples
psrr_dc            30 dB     75.8 dB                  psrr, slow_cold
psrr_50mhz         20 dB     33.7 dB                  psrr, fast_hot
loop_phase_margin  45 deg    74.1 deg                 loop, fast_hot
startup_settle     20 us     0.96 us                  startup, slow_cold
================== ========= ======================== ==========================

With one pair running the macro draws 55 to 56 uW at slow_cold and 150 uW at
fast_hot (function bench). The function bench at fast_hot reported one
co-simulation time reversal of 3.5 ps in one sample, which it accepts up to
50 ps.

The temperature drift row is specified on the extracted array. It is met
here on the schematic array only, because the array is not drawn yet. The
model's rows, the logic bench, the reset test and the flow are not built
yet, and stand in the pending list with their reasons.

8. Crossing runs
================

The bias generator's benches were run once by hand at three crossings: ss
with low resistors and capacitors at -40 C and 1.62 V, ff with low resistors
and capacitors at 125 C and 1.62 V, and ff with high resistors and
capacitors at 125 C and 1.62 V. The worst figures there were 70.7 dB at DC,
32.4 dB at 50 MHz, 73.0 deg of phase margin and 0.74 us of settling, all
within the limits. These runs used an earlier DAC window (0.80 to 1.10 V in
20 mV steps).

The ring sweep at ss and 1.98 V gave a flat bias of 0.939 V with 1.34% drift.
At ff, 125 C and 1.62 V the ring has no flat bias inside the band; its best
point, at the top of the band, drifts by -1.97% and +2.75%. The other
crossings of the ring, and every crossing of the whole circuit, were not run.
