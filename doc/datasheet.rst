.. ==============================================================================
.. datasheet.rst        Datasheet of the agoring macro
.. ==============================================================================

==================
agoring datasheet
==================

Each figure names the run that made it and says whether it comes from the
schematic or from the extracted array. The ring array is drawn and extracted
with capacitance only, and every bench that holds the array simulates that
extraction. The bias generator, the regulator and the trim search's reference
ring are schematic. The figures of section 13 come from the model, fitted to
the extracted array's rings in the same run. A "CI run" is the
``signoff run`` of ``.ci/run`` recorded in the README, and a "design run" is a
``signoff sim`` run of the named bench outside CI.

1. Description
==============

agoring derives a response bit from the sign of the frequency difference of
two of eight matched ring oscillators. Each ring has five current-starved
stages, an enable NAND and one plain inverter, so it oscillates only while its
enable is high and rests with every node at a rail otherwise. The starving
NFETs of all rings share one gate voltage, vbias, set near the
zero-temperature-coefficient point of nfet_01v8. A 4-bit trim code picks that
voltage from a resistor string on the 1.2 V reference, and a two-stage Miller
op-amp buffers it onto the array through a 20 kohm and 5 pF low-pass.

The rings, their NANDs and the first inverter of each output buffer run from
vring, a 1.58 V supply regulated from vref by agoring_ldo. The second inverter
of each buffer runs from vdd and restores the full swing for the pair counter.
Only the falling edges are starved. A starved fall ends when the next stage
trips, which happens about \|Vthp\| plus the pull-up's overdrive below vring.
The pull-up is long (0.42/1.6 um), so the overdrive needed to beat the starved
current rises with temperature and offsets the fall of \|Vthp\|.

2. Pins
=======

The macro's pins are listed below. Digital pins are 1.8 V CMOS on vdd.

=============== ========= ====================================================
Pin             Direction Description
=============== ========= ====================================================
vdd, vss        supply    1.62 to 1.98 V, one supply for analog and logic
vref            input     1.2 V reference, about 8 uA (DAC string and the
                          regulator's input)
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
long_window     input     counts over 1024 cycles of clk in place of 128,
                          sampled at start
challenge_mode  input     takes the pair from the challenge LFSR in place of
                          sel_a and sel_b, sampled at start
challenge[15:0] input     seed of the challenge LFSR
load            input     loads challenge into the LFSR while idle
=============== ========= ====================================================

The corners named in this datasheet are defined below. Every corner sets vref
to 1.2 V. Resistors and capacitors are the kit's nominal values unless the
table says otherwise.

============ ======= ====== =========== ========== ===========
Corner       Process vdd    Temperature Resistors  Capacitors
============ ======= ====== =========== ========== ===========
tt           tt      1.80 V 27 C        nominal    nominal
slow_cold    ss      1.62 V -40 C       high       high
fast_hot     ff      1.98 V 125 C       low        low
sf           sf      1.80 V 27 C        nominal    nominal
fs           fs      1.80 V 27 C        nominal    nominal
============ ======= ====== =========== ========== ===========

The trim and model benches also move the temperature from -40 to 125 C and
the supply between 1.62 and 1.98 V inside a run, as their sections say.

3. Ring oscillator
==================

The stage and buffer sizes are listed below.

================== ============== ===========================================
Device             W/L (um)       Reason
================== ============== ===========================================
starving nfet      0.42/0.5       0.21 um^2 of gate for the ring's spread
pull-up pfet       0.42/1.6       weak, so the ring has a flat bias on vring
switch nfet        0.42/0.15      small load on the previous node
buffer, first      0.42/0.15 both on vring, small load on the ring's tap
buffer, second     1.68/0.3 p,    on vdd; the long PMOS leaks little with its
                   0.42/0.15 n    gate at vring
================== ============== ===========================================

The ring sweep (design run of ``ring_sweep`` at tt, slow_cold and fast_hot)
simulates one schematic ring with its output buffer and a 20 fF load on an
ideal 1.58 V vring, with each node's wire load taken from the extraction of
ring 0 of the drawn array. Its flattest bias is listed below, with the
frequency there and the drift against 27 C at -40 and 125 C.

=========== =========== ========== ============== ============== ===========
Corner      Flat bias   f at 27 C  Drift at       Drift at       Ring power
            (V)         (MHz)      -40 C (%)      125 C (%)      (uW)
=========== =========== ========== ============== ============== ===========
tt          1.125       93.6       -0.01          +1.32          11.4
slow_cold   0.985       69.5       +0.37          +0.37          8.4
fast_hot    1.075       110.5      -1.78          +3.06          13.6
=========== =========== ========== ============== ============== ===========

At slow_cold the -40 and 125 C curves cross at 0.985 V. At tt the ring has no
crossing, and its drift stays within 1.32 to 1.38% from 1.10 to 1.175 V. At
fast_hot the hot ring stays at least 4.8% above the cold one at every bias.
Where the curves do not cross, the hot-minus-cold difference keeps its sign
over the DAC window, and the trim picks the code of least spread inside it.
In the clean-clone CI run of commit 306f51a that was code 11 at tt in both
samples and codes 8 and 3 at fast_hot.

.. image:: plots/ring_sweep.png

The extracted rings run about 21% slower than the schematic rings without
wire loads (a scratch transient of the extracted and the schematic array at
vbias = 1.0 V gave 88.7 against 112.3 MHz at tt). Their node capacitance
rose from the estimated 0.5 fF to 1.17 fF on each inner node and 5.6 fF on
the tap. The eight extracted rings agree within 0.15% in that run, without
mismatch. In a scratch mismatch run of 32 schematic rings (two seeds, tt,
vbias = 1.02 V) sigma f/f was 1.32%.

4. Bias generator
=================

The DAC string holds 240 units of about 670 ohm, built as 80 identical
res_high_po elements of three units, so each unit is 5 mV at 1.2 V. Code n
takes node 189 + 3n, which gives taps from 0.945 V (code 0) to 1.170 V
(code 15) in 15 mV steps. A tree of low-Vt transmission gates selects the tap,
four gates in series. The op-amp has an nfet_01v8_lvt input pair and low-Vt
PMOS throughout, a Miller capacitor and a nulling resistor. A beta multiplier
on res_high_po feeds it and the regulator about 1.5 uA each at 27 C.

The op-amp follows its input within 0.15 mV from 0.895 to 1.220 V, which is
the window with 50 mV to spare at each end (design run of ``opamp_range`` at
tt, slow_cold, fast_hot and the four crossings, worst 0.150 mV at ss, -40 C,
1.62 V with low resistors). The bias generator's figures at each corner are
listed below, from the CI run, each at its worst code.

============== ======== ========= ======== ====== =======
Figure         tt       slow_cold fast_hot Limit  Bench
============== ======== ========= ======== ====== =======
PSRR at DC     78.9 dB  71.7 dB   78.0 dB  30 dB  psrr
PSRR at 50 MHz 35.2 dB  36.6 dB   33.6 dB  20 dB  psrr
Phase margin   76.4 deg 78.1 deg  74.3 deg 45 deg loop
Settling       0.36 us  9.82 us   0.47 us  20 us  startup
============== ======== ========= ======== ====== =======

The startup bench ramps the supply in 1 us and in 100 us at code 8, with vref
following the supply up to 1.2 V, and judges settling of both vbias and vring.
Each ramp is followed by 30 us. Where either is still outside its 1% band at
the end of the run, the settling time is longer than the run, and the bench
prints that span after the supply's 90% crossing, a lower bound above the
row's 20 us, with a line saying so.
In a ramp the core can start through leakage before the start-up leg
conducts, and at fast_hot it does. The bench therefore also releases the core
from its zero-current state with the supply already up. There the start-up
leg peaks at 2.2 to 3.6 uA and carries under 10 pA once the core runs, at the
three corners.

5. Ring-supply regulator
========================

agoring_ldo compares a divided vring with vref in an NMOS-input error
amplifier and drives a pass device of sixteen pfet_01v8_lvt of 16/1 um. A
79-unit res_high_po divider sets vring to vref times 79/60 (1.58 V) and is
also the minimum load, about 20 uA at 27 C, a little above one pair's current. A
3.3 pF Miller capacitor with a 15 kohm series resistor across the pass device
makes the gate the dominant pole, and C_ring (26 pF of MIM) holds vring
during ring switching. Its sizes are listed below.

=========== ============= ==========================================
Device      W/L (um)      Reason
=========== ============= ==========================================
input pair  8/2 lvt       gm, and headroom for vref = 1.2 V
mirror load 16/2 lvt      lifts the gate to within 0.15 V of vdd
tail        3 x 4/2       three times ibias
pass device 16 x 16/1 lvt eight rings at 1.62 V with 40 mV across it
divider     79 x 0p69 l=1 ratio 79/60, about 20 uA at 27 C
C_ring      5 x 50x50 MIM about 26 pF
=========== ============= ==========================================

The regulator draws 24.8 uA at tt, 21.7 uA at slow_cold and 29.2 uA at
fast_hot with every ring stopped, divider included (a scratch operating point
of agoring_ldo and agoring_betamult at each corner). Its loop and rejection
figures are listed below, from the CI run. The loop bench opens the loop at
the error amplifier's input and represents running rings by their mean
current from a transient of all eight rings at that corner.

====================== ======== ========= ======== ===============
Figure                 tt       slow_cold fast_hot Bench
====================== ======== ========= ======== ===============
Phase margin, no ring  67.3 deg 88.0 deg  64.1 deg loop
Phase margin, one pair 79.2 deg 92.6 deg  74.6 deg loop
Phase margin, 8 rings  93.6 deg 95.7 deg  89.6 deg loop
Ring current (uA)      7.18     5.63      9.79     loop, transient
DC rejection of vdd    64.0 dB  34.2 dB   50.9 dB  psrr
====================== ======== ========= ======== ===============

The limits are 45 deg of margin, and 40 dB of rejection at tt and fast_hot
and 25 dB at 1.62 V. In the same runs the loop bench applied one more ring's
current as a 0.1 ns step on top of each case. vring dipped by 2.4 to 15.2 mV,
recovered within 0.1% in 160 to 420 ns and overshot by under 3% of the dip.
With all eight rings started at once vring dipped by 41 to 86 mV. At
slow_cold, where vdd is 1.62 V, vring stayed within 0.08% of its target with
the eight rings' mean current (loop bench operating point, CI run).

When a pair is enabled vring dips by about 1.5% and is back within 1% some
150 ns later (function bench, tt). The pair counter therefore waits eight
clock cycles after raising the enables before it clears and opens the
window, which costs 160 ns of each evaluation. In the CI run vring was
within 0.74% of its target where each window opened. At 1.62 V the dip is
slower to recover: with pair (0,1) started and the other rings stopped, vring
was still 0.56 to 1.05% low 220 ns after the enable (scratch runs, tt, slow_cold
and fast_hot), and two supply runs of the CI run of commit b451bcb stopped on
it (failure F38). A doubled error-amplifier tail cut it to 0.13 to 0.43% but
was reverted (failures F38 and F39); the regulator's settling within the
counter's settle time stands in the pending list.

6. Output buffer
================

The second inverter of each buffer sees a high input at vring, up to 0.4 V
under its own supply. Its figures are listed below, from the CI run of the
``outbuf`` bench, which holds one buffer's input at vring and one at 0 V and
runs a ring at code 8 into a 20 fF load.

=================== ======== ========= ======== ========
Figure              tt       slow_cold fast_hot Limit
=================== ======== ========= ======== ========
static current (uA) 2.1e-6   1.7e-6    0.020    1
duty cycle (%)      47.6     46.6      48.1     40 to 60
=================== ======== ========= ======== ========

7. Pair counter
===============

The pair counter has one 12-bit ripple counter for each ring, clocked by that
ring through a clock gate (sky130_fd_sc_hd__dlclkp_1) whose enable is the
window gate synchronised into the ring's domain by two flops. No clock is
muxed. Every ring domain is held clear while the counter is idle, through
the settle step and after an abort, so no evaluation inherits a domain left
mid-way, and a stopped ring clocks nothing. On clk, three clock gates feed
the sequencer, the result registers and the window counter. The sequencer's
clock stops once both rings are seen counting and runs again for the
window's last cycle, and the result clock runs only in the cycles that
change a result, a held input or the challenge register. The window counter
is a ripple counter too, and its end crosses two flops, for which it starts
at 3, so the gate is high for exactly 128 or 1024 cycles. One evaluation runs
the steps below, in cycles of clk.

========== ================== ==============================================
Step       Cycles             Action
========== ================== ==============================================
start      1                  latch the pair, test_mode and long_window,
                              raise busy and the ring enables
settle     8                  wait for vring to recover from the rings' start
warm-up    until acknowledged release the ring domains; each enabled ring
                              acknowledges after one edge, through two flops
window     128 or 1024        gate high, each ring counts while its own
                              synchronised gate is high
drain      until acknowledged each ring acknowledges that it was seen
                              counting and has stopped
compare    2                  response, count and done
========== ================== ==============================================

A step that is not acknowledged within 64 cycles raises error and ends the
evaluation. A start with sel_a equal to sel_b raises error and starts nothing
when test_mode and challenge_mode are 0. In test mode sel_b is ignored and
only ring sel_a runs. rst_n clears the ring enables at once. The sequencer
leaves reset two clk cycles after rst_n rises, so a start in those cycles is
ignored. count settles one cycle before done rises.

The long window (long_window high at start) counts over 20.48 us, about
1900 counts at tt, where quantisation is about one eighth of its share at
the short window, and is the window recommended for authentication. The
function and supply rows are taken at the short window, because a pulling of
0.3 pp would be three counts at the long one.

A design run of the whole circuit with long_window held high
(``make function-long``, tt, two samples, extracted array, commit 00a2e65,
58 minutes a run) bears that out. Every evaluation ended in done, and
every pair whose counts differed by more than two gave the bit of its
measured frequencies (4 and 3 decided pairs). Each sample still counts one
error under the function row's rule, from the count check alone: ring 6
counted 1874 against 1871.8 from its frequency, and in sample 2 rings 2
and 3 both counted 1905 against 1902.5 and 1908.9, two rings that ran
0.34% apart when measured after the start and counted alike over the
window (failure F27).

========= ================ ================ ================ ================
Sample    pair (0,1)       pair (2,3)       pair (4,5)       pair (6,7)
========= ================ ================ ================ ================
1         1874, 1920 (0)   1927, 1868 (1)   1896, 1899 (0)   1874, 1898 (0)
2         1904, 1869 (1)   1905, 1905 (0)   1894, 1856 (1)   1801, 1829 (0)
========= ================ ================ ================ ================

Counts of the first and second ring with the response bit in brackets.

In challenge mode (challenge_mode high at start) the pair comes from a 16-bit
maximal-length LFSR in Galois form, next(s) = (s >> 1) xor (0xB400 if s is
odd), which steps once at each accepted start. The state s picks pair index
(28 s) >> 16 among the 28 pairs a < b in the order (0,1), (0,2) to (6,7), so
each pair is picked by 2340 or 2341 of the 65535 states, and never a ring
with itself. load, while the counter is idle and start is low, takes
challenge into the register and clears error. A zero challenge would lock
the register, so it raises error and loads nothing, and load is ignored while
busy. The register resets to 1. A sequence of starts returns a response
string whose pair order is hidden from anyone who does not hold the
challenge, and from no one who does. test_mode takes precedence over
challenge_mode, and the register does not step in test mode.

The counter's self-checking testbench (``logic`` bench, CI run) compares the
counter with a reference model written from the rules above over 55
directed evaluations and 8 directed loads, then 1500 seeded random
evaluations and 223 random loads, with rings from 3 to 130 MHz, stopped and
dying rings, equal selects, test mode, both windows, challenge mode, loads of
zero and loads while busy, and resets mid-run. The reference model first
checks its own register (period 65535, 2340 or 2341 states a pair). The bench
holds each count to within one of the ring frequency times the window,
checks the settle step and the window length to the cycle, and reported no
failure. The reset test checks all 24 output bits at 163 points after reset
is asserted, from time zero with unknown inputs and in every step of an
evaluation in both modes, and found no unknown bit.

The counter's power in a window is counted in clock events below, at tt with
one pair at 100 MHz, at about 47 fJ an event for a clocked flip-flop.

================================================ ==================
Source                                           Events a second
================================================ ==================
each running ring: gate synchroniser, ready flop 300 million
each running ring: clock gate                    100 million
each running ring: ripple counter                about 200 million
clk: three clock gates                           150 million
clk: window counter's first stage and end flops  150 million
clk: window counter's ripple stages              50 million
total with two rings                             about 1.55 billion
================================================ ==================

That is about 73 uW on the kit's cell SPICE. The power row takes the counter
on transistors in the function bench at tt (section 10), as the flow routes
it: the bench runs the stock OpenROAD flow on the counter in its own folder,
Magic extracts each of the 76 cell types that the routed netlist uses from
the kit's layouts with its junction areas and perimeters and its inner
capacitance, and each routed net's capacitance from the SPEF is added to
ground on that net (1103 cells, 13228 transistors, 3.8 pF of routed wire).
Every input, the rings' outputs included, is driven through 100 ohm with
2 fF, and the running rings have the frequencies and the rise and fall times
of their buffers that the whole-circuit run measured. The whole-circuit run
pauses at 2.82 us, once the first pair's figures are in, and the counter's
run starts there beside it. The power is the counter's supply current over
32 clk cycles of the window, whose two halves must agree within 5%. The kit's
FET subcircuits are called through copies cut to the model card of each
device's bin (failure F28).

The counter's run goes in phases in time (failure F31). Icarus simulates the
same routed netlist under the same stimulus from time 0, and each cell is
simulated on transistors in a phase only if one of its pins changes within
10 ns of it; the phases before the slice are chosen on a 10 ns grid for the
least cell-time, the first holds every cell and starts from the operating
point in reset, and each later one starts from the node voltages that the
phases before it left. A node whose driver rests in a phase is held at its
voltage. At each handover every node with no logic edge within 10 ns must
sit within 10% of the supply of its logic level in Icarus, or the run fails.
Over the slice 160 of the 1103 cells move; the 943 others are run alone for
20 ns from the slice's state, and their supply current over the second half
is added (0.12 uW). Each device's mismatch is drawn from the sample's seed,
the instance and the device, so that it keeps its draw in every phase
(failure F32); the draws follow the kit's normal law but are not ngspice's
own sequence. On a scratch pair of runs of one routed netlist and one drive
with mismatch off, the phased run drew 126.99 uW in 11.8 CPU-minutes and the
whole netlist run from reset 126.90 uW in 45.0 CPU-minutes.

The split is listed below for both samples of a design run of the function
bench at tt on commit 8d13847 (``make function``, ``signoff sim``, two samples
side by side, extracted counter, schematic analog blocks around the array as
everywhere). The counter on the kit's cell SPICE is from the design run of
commit 03c108e, on the synthesised netlist run whole from reset; that run is
now the design run ``make function-kit-cells``.

=============================================== ========== ==========
Part                                            Sample 1   Sample 2
=============================================== ========== ==========
analog macro, from vdd                          123.1 uW   121.1 uW
analog macro, from vref                         9.6 uW     9.6 uW
counter, routed, on extracted cells and wires   127.2 uW   126.9 uW
total (power row)                               259.9 uW   257.6 uW
counter, OpenSTA on the slice's activity        115.4 uW   115.2 uW
counter, synthesised, on the kit's cell SPICE   52.6 uW    52.3 uW
=============================================== ========== ==========

The counter's run took 770 and 780 CPU-seconds. In the CI run of commit
d53122e, with every core busy, the same bench gave 127.2 and 126.8 uW for the
counter and 259.9 and 257.5 uW in all, in 908.7 and 899.4 CPU-seconds. OpenSTA's estimate is its
report_power of the routed netlist with its SPEF, on the activity of the same
slice simulated in Icarus and read back from a VCD (3894 pins annotated),
11.8 and 11.6 uW below the transistor figure. The architecture restates the
counter's budget as 130 uW on extracted cells with the routed wires.

The ``flop_parasitics`` design run (``make
flop-parasitics``, tt) clocks sky130_fd_sc_hd__dfrtp_1 at 50 MHz on the kit's
cell SPICE and on Magic's extraction of the kit's layout of it, side by side:

====================== ============== ============== =======
Case                   cell SPICE     extracted      ratio
====================== ============== ============== =======
Q toggling each cycle  40.9 fJ        83.4 fJ        2.04
clock only, D high     16.8 fJ        42.8 fJ        2.56
====================== ============== ============== =======


The counter is placed and routed by the stock OpenROAD flow on
sky130_fd_sc_hd (``flow`` bench). The eight ring clocks are timed at 5 ns and
clk at 20 ns, as asynchronous groups, at the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. The clock trees
are built from clkbuf_2 for the sequencer and result clocks alone, because
the flow's default trees of clkbuf_16 raised OpenSTA's estimate to 474 uW.
The ripple stages past the first of each counter are not timed: their value
is read only when static, and the window's end crosses two flops. The
flow's figures are listed below, from the CI run.

=================== ===========================================================
Figure              Value
=================== ===========================================================
route violations    0
setup slack         2.653 ns
hold slack          0.303 ns (hold margin 0.3 ns in the flow)
=================== ===========================================================

8. Trim
=======

The production trim counts the reference ring at all sixteen codes at the
first insertion (-40 C) and stores the counts. At the second insertion
(125 C) it counts all sixteen codes again and picks the code whose hot count
differs least from the stored cold count, the lower code on a tie. Every code
is counted hot because the difference can be flat or U-shaped over the window
and keep its sign (section 3). The result also records whether the difference
reaches zero or changes sign inside the window. A missing, non-finite,
implausible or stale count stops the search with an error, and so does a count
more than two counts below that of the code before it, because a higher code
raises the starving bias. A reading is stale when its evaluation number does
not advance, so two honest neighbouring codes may give equal counts.

In the benches the search runs on a schematic reference ring with its own
output buffer, the extracted wire loads of ring 0, and the real DAC, op-amp,
regulator and beta multiplier. A count is the simulated frequency over ten
periods, from 400 ns after the enable, times the 2.56 us window, rounded
down. Each run is sized from the period last measured at the nearest code,
with up to three runs when too few edges are seen, and a reading fails when
vring leaves 1% of its target while it is counted. The trim bench then
counts the extracted array at the picked code from -40 to 125 C, each fixed
pair with the other six rings stopped. In the clean-clone CI run of commit
306f51a the search took 32 runs at every corner and sample. The picked codes
and the reference ring's spread there are listed below.

========= ================ ================ ==========================
Corner    Sample 1         Sample 2         Difference changes sign
========= ================ ================ ==========================
tt        11 (2 counts)    11 (3 counts)    no
slow_cold 3 (1 count)      3 (1 count)      yes
fast_hot  8 (12 counts)    3 (15 counts)    no
sf        0 (17 counts)    3 (18 counts)    no
fs        5 (1 count)      5 (1 count)      yes
========= ================ ================ ==========================

9. Layout
=========

agoring_array is drawn by layout/agoring_array.py with klayout.db. Stage k of
every ring stands in column k, then the NAND and inverter, then the output
buffer. The rings are placed in the order 0 4 1 5 2 6 3 7 from the bottom,
with a dummy ring below and above, and every device has the same
orientation. vbias runs as one strap, and vring and vdd as separate rails.

.. image:: plots/agoring_array_layout.png

The figures of the drawn array are listed below, from the CI run of
``signoff/agoring_array.toml``.

======================== =====================================================================
Figure                   Value
======================== =====================================================================
area                     1041.9 um^2 (23.80 x 43.79 um)
DRC, KLayout and Magic   0 errors
LVS, netgen              match, 200 devices, 52 dummy devices dropped
extracted capacitors     780
stopped power from vring 0.00033 uW tt, 0.00019 uW slow_cold, 0.148 uW fast_hot (limit 0.8 uW)
======================== =====================================================================

C_ring, the regulator and the bias generator stay outside the drawn core, in
the schematic bias block.

Simulation accuracy
-------------------

The ``convergence`` design run (``make convergence``, tt, commit aa4d40e,
schematic rings with mismatch off) runs two rings, each with its output buffer
and the counter's input load and each on its own ideal vring and vbias at the
DAC's code 8, so that nothing couples them. Each ring is run alone and both
together, ring b's loop loaded by 0.05 or 0.3 fF more, at five largest steps
and two tolerance settings; each frequency is taken over 100 periods after
100 ns. The control is the change of the pair's fractional difference from
alone to together.

========== ======== ============ ============ ============ ========== ========
tolerances largest  ring a alone b, +0.05 fF  b, +0.3 fF   control    CPU
           step                                                       
========== ======== ============ ============ ============ ========== ========
default    200 ps   90.7752 MHz  -0.0515 %    -0.2486 %    0.1785 pp  26.1 s
default    100 ps   91.0926 MHz  -0.0385 %    -0.1877 %    0.0026 pp  37.3 s
default    50 ps    91.1882 MHz  -0.0357 %    -0.2170 %    0.0011 pp  58.4 s
default    20 ps    91.2178 MHz  -0.0356 %    -0.2102 %    0.0004 pp  124.3 s
default    10 ps    91.2224 MHz  -0.0356 %    -0.2104 %    0.0001 pp  244.4 s
tight      200 ps   91.2662 MHz  -0.0366 %    -0.2166 %    0.0339 pp  78.7 s
tight      100 ps   91.2257 MHz  -0.0300 %    -0.2145 %    0.0190 pp  71.7 s
tight      50 ps    91.2209 MHz  -0.0366 %    -0.2114 %    0.0033 pp  74.5 s
tight      20 ps    91.2239 MHz  -0.0368 %    -0.2123 %    0.0012 pp  121.2 s
tight      10 ps    91.2254 MHz  -0.0357 %    -0.2105 %    0.0000 pp  225.6 s
========== ======== ============ ============ ============ ========== ========

The default tolerances are ngspice's, the tight ones reltol 1e-4 and trtol 1.
The CPU time is that of the setting's seven ring runs. The coarsest setting at
which a ring moves by less than 0.005% to the next finer step and the control
holds within 0.005 pp is the tight tolerances at 50 ps (0.0033% and
0.0033 pp). At 200 ps with the default tolerances, where every ring bench
runs today, a lone ring runs 0.41% slower than at 100 ps and the uncoupled
pair ends 0.18 pp off its alone difference; no bench has been moved to the
chosen setting yet, which stands in the pending list. On the extracted macro
a Newton iteration's device load takes about 2 ms, and two rings running
for 1.5 us took 589 s at the chosen setting against 148 s at 200 ps with
the default tolerances (scratch timing at tt, one process alone). KLU, which
the macro's decks use, takes about a quarter off both.

The benches count the rings as the macro runs them. The trim bench counts
each fixed pair at each temperature with the other six rings stopped, over
ten periods from 400 ns after the enable. The counter opens its window
220 ns after the enable, where vring was still up to 1.08% from its target
over temperature (failure F36). The supply bench runs each fixed pair over the counter's whole
128-cycle window at 1.62 V, stops it, ramps vdd to 1.98 V over 1 us, and
runs the pair again over a window, all in one transient. Each ring's
frequency there is its mean over the window from its edge times. A count
fails when vring leaves 1% of its target while it is counted, in the trim
search's reference ring too, which is therefore counted from 400 ns as well
(failure F37). The function bench still takes its reference
frequencies with both rings of a pair running, and the model bench still
counts the eight rings of each drawn macro together. Both stand in the
pending list.

With every ring stopped the regulator carries almost no load and cannot
pull vring down. A supply rising by 360 mV in 20 ns drove vring 18% above
its target at tt, and a ramp over 1 us 2%, from which it was back within
0.4% 200 ns after the ramp ended (scratch runs, tt, sample 1).

10. Results
===========

The rows of the specification are listed below with the run that made each
figure, with two mismatch samples where the row takes them. Every figure
comes from the clean-clone CI run of commit 306f51a (README section 6).

====================== ============ ========================== ===========================
Row                    Limit        Figure                     Run
====================== ============ ========================== ===========================
temp_drift             5 %          0.83 to 4.76 %             trim, extracted array,
                                                               two samples at each corner
temp_drift_skewed      5 %          5.59 and 5.97 % sf,        trim, extracted array,
                                    1.06 and 0.89 % fs         two samples at sf and fs
                                                               (missed at sf, pending)
supply_pair_shift      0.3 pp       0.070 to 0.334 pp, five    supply, extracted array,
                                    of six runs (F38)          two samples at each corner
                                                               (missed, pending)
psrr_dc                30 dB        71.7 dB                    psrr, slow_cold, worst code
psrr_50mhz             20 dB        33.6 dB                    psrr, fast_hot, worst code
function_tt            0            0                          function, tt, two samples
function               0            0 in every run             function, two samples at
                                                               each corner
power                  300 uW       257.2 and 254.5 uW         function, tt, routed counter
                                                               on extracted cells, wires
loop_phase_margin      45 deg       73.7 deg                   loop, fs, worst code
regulator_phase_margin 45 deg       64.1 deg                   loop, fast_hot, no ring
startup_settle         20 us        9.82 us                    startup, slow_cold
uniqueness             0.45 to 0.55 0.4997 to 0.4998           model, extracted array,
                                                               two samples at each corner
model_agreement        2 %          0.43 to 1.31 %             model, extracted array,
                                                               two samples at each corner
logic_failures         0            0                          logic, Icarus
logic_reset_unknowns   0            0                          logic, Icarus reset test
flow_violations        0            0                          flow, OpenROAD
flow_setup_slack       0 ns         +2.653 ns                  flow, slow and fast corners
flow_hold_slack        0 ns         +0.303 ns                  flow, slow and fast corners
====================== ============ ========================== ===========================

Each ring's drift at the picked code on the extracted array and the fixed
pairs' difference against supply are plotted below, from sample 1 of the
same CI run.

.. image:: plots/array_drift.png

.. image:: plots/pair_supply.png

The function, supply and trim benches hold the extracted array, and every
other block in them is schematic. With one pair running the analog macro
draws 131.8 and 129.9 uW at tt, 93.9 and 92.5 uW at slow_cold and 189.7 and
184.9 uW at fast_hot (function bench). The counter's share is simulated at tt
alone, where the power row judges it. The temperature drift at fast_hot is
close to its limit, and misses it at sf, because the ring has no flat bias
there (section 3). The trim then picks the code whose reference ring has the
least spread, codes 8 and 3 at fast_hot and codes 0 and 3 at sf, and that
code need not be the one at which the array's worst ring drifts least
(failure F40).

11. Pulling
===========

Two rings that share vring pull each other through its ripple at their own
frequency. The pulling run (``make pulling``, design run at tt, seeds 1 and
2) counts each ring alone and then the closest fixed pair together over the
counter's 2.56 us window, at code 8. The pair's fractional difference moved
by 0.35 pp (pair (2,3), -0.41% alone and -0.75% together) and by 0.23 pp
(seed 2), against the architecture's 0.1 pp. With four times C_ring a scratch draw
moved by 0.09 pp, but the regulator's phase margin then fell to 37 deg at tt,
so that change was not kept. This figure is unmet and stands in the pending
list.

12. Crossing runs
=================

Each block's shortest bench was run once outside CI at four crossings: ss at
-40 C and 1.62 V with low resistors and capacitors (ss_cold_lowrc), ff at
125 C and 1.62 V with low resistors and capacitors (ff_hot_lowvdd), ss at
27 C and 1.8 V with low resistors and capacitors (ss_lowr), and ff at 27 C
and 1.8 V with high resistors and capacitors (ff_highr). The worst figure of
each bench is listed below.

======================= ============= ============= ======= ============
Figure                  ss_cold_lowrc ff_hot_lowvdd ss_lowr ff_highr
======================= ============= ============= ======= ============
PSRR at DC (dB)         70.2          66.7          78.5    78.9
PSRR at 50 MHz (dB)     32.3          33.7          32.7    37.6
bias loop margin (deg)  72.6          72.8          73.5    78.1
regulator margin (deg)  86.9          90.8          66.2    68.1
vring DC rejection (dB) 33.7          21.8          65.1    62.7
settling (us)           6.82          10.25         0.21    0.96
op-amp range error (mV) 0.150         0.122         0.085   0.070
buffer static (uA)      1.7e-6        6.5e-5        1.8e-6  2.5e-6
buffer duty cycle (%)   46.6          46.9          48.1    47.1
stopped array (uW)      0.00019       0.148         0.00021 0.0019
ring flat bias (V)      0.985         1.075         0.985   1.075
ring drift there (%)    +0.37         -1.78, +3.05  +0.37   -1.78, +3.06
======================= ============= ============= ======= ============

Every locked row holds at the crossings. The regulator's rejection of vdd at
ff, 125 C and 1.62 V is 21.8 dB, under the architecture's 25 dB near dropout. There
the pass device's gate sits close to vdd with every ring stopped, and the
error amplifier has little gain left. This miss stands in the pending list.
The ring sweep runs on an ideal vring, so its crossings repeat the process
corners of section 3 (ss as slow_cold, ff as fast_hot). The stopped array was
run on the analog configuration of the array (``array_idle``), the other
benches on the macro's configuration.

13. Model
=========

agoring/model.py writes each ring's frequency as

    f_i(T, V) = f0 (1 + s_i + m_i) (1 + a_i dT + b_i dT^2) (1 + g_i dV)

with dT = T - 27 C and dV = vdd - 1.8 V. The model bench runs the trim
search, then two drawn macros (each with its own bias block and regulator,
sixteen extracted rings with independent mismatch) at 0, 27 and 85 C and at
1.62 and 1.98 V, fits a_i, b_i and g_i of each ring, and judges the first
macro's fits at -40 and 125 C against its simulated rings. s_i comes from the
array without mismatch, and m_i and the spreads of a, b and g from the
sixteen rings. Count noise is an estimate from .noise of one stage at the
corner, for each window. 1000 model dies with fixed seeds give the figures
below over the 56 ordered select pairs that the counter accepts. Every bit of
every die is judged, with none masked, at the 1024-cycle window. A count is
the frequency times the window plus a phase drawn afresh at each evaluation,
rounded down, plus the count noise, so the synchroniser at each end of the
window is represented. The 128-cycle window's rates are printed beside as
notes. Uniqueness is also printed over the pairs that the challenge LFSR
visits, with every die answering the same 16 fixed challenges of 128
evaluations each.

Each macro runs in an ngspice session of its own, because in one deck the
edges of sixteen rings set the time steps of both macros (failure F19). The
second macro draws its mismatch from the sample's seed plus 1000. The two
sessions run at the same time, one ngspice process each. Each model deck
holds a current sink on vring equal to the rings' expected current until the
enables rise, so vring stays within about 0.6% of its target when eight
rings start, counting starts 105 ns after the enable, and a run fails when
vring leaves 1% of its target while it counts (failure F21). The sink's
value comes from a 100 ns probe of the nominal array and the nominal run,
and then from the same macro's runs already made at the nearest temperatures,
so neither macro depends on how far the other has got. The first macro's fit
temperatures are counted over 40 periods, because eight rings pull each other through
vring and ten periods left 0.13 to 0.29% of scatter that the fit carries to
-40 and 125 C. The other drawn runs count 20 periods and the nominal array
10. In the CI run of commit c90eb5e a model run took 4.1 to 4.9 minutes with every
core busy, its trim search included. Its figures at each corner and sample are listed below, with the
macro's code; the CI run of commit 5343636 gave the same.

=================== ============== ============== ============== ==============
Figure              Limit          tt             slow_cold      fast_hot
=================== ============== ============== ============== ==============
code                               15, 15         3, 3           15, 15
uniqueness          0.45 to 0.55   0.4998, 0.4998 0.4998, 0.4998 0.4986, 0.4988
agreement (%)       2              0.66, 0.55     0.56, 0.55     1.04, 0.94
native errors (%)   1 (stretch)    0.76, 0.59     1.60, 1.13     0.64, 0.49
worst errors (%)    5 (stretch)    9.96, 6.61     8.14, 5.66     12.09, 10.63
native, 128 cycles                 3.47, 3.28     5.48, 4.30     2.77, 2.71
worst, 128 cycles                  10.50, 7.42    9.62, 7.08     12.40, 10.87
LFSR uniqueness                    0.4997, 0.4997 0.4997, 0.4997 0.4985, 0.4986
pair shift (pp)     0.3            0.209, 0.124   0.078, 0.076   0.327, 0.351
=================== ============== ============== ============== ==============

The rows without a limit are notes of the same runs. The model's pair shift
at fast_hot, 0.33 and 0.35 pp, was larger than the 0.066 to 0.190 pp of the
supply bench when it counted all eight rings at once; counted as the macro
counts, the supply bench gave 0.142 to 1.216 pp (CI run of commit d2845ae). The model draws its dies from the
spread of the fitted supply slopes, and the difference has not been traced
further.

The stretch rows are missed over every bit (failure F22). At slow_cold the
native rate is set mostly by count noise, 0.65 to 0.78 counts over the long
window and mostly flicker, which gives 1.0 to 1.5% on its own. The worst
rate follows the spread of the fitted curvature b between rings. Both gate
nothing and stand in the pending list. The model's pair shift, the median
over the dies, stands beside the supply bench's figure. A quadratic through
0, 27 and 85 C carries a frequency error at those points to 125 C with
weights of 1.7, 3.2 and 2.5, which is why the first macro's fit points take
40 periods.

The histogram below holds the inter-die distances of the 1000 dies of the
tt sample 1 run in the CI run of commit d53122e (bench/model_plot.py draws the
same dies from the population that the bench wrote; mean 0.4998), and each
die's share of every bit that flips at that run's worst condition, 125 C and
1.62 V (mean 0.1016).

.. image:: plots/model_distance.png

14. Planted faults
==================

Each planted fault below is a patch in tests/faults/ that signoff applies to a
copy of the project, and each must turn a passing check into a failing one.
The time is that of the fault's own reruns in the CI run.

=============================================== ================================ ==========
Fault                                           Caught by                        Time
=============================================== ================================ ==========
vbias comb one column short (layout script)     LVS of the array                 1 s
second buffer PMOS at minimum length (outbuf)   buffer_static row (outbuf bench) a few s
settle step one cycle long (counter RTL)        logic_failures row (logic bench) a few s
op-amp mirror load in standard-Vt PMOS (opamp)  startup_settle row (startup      1 min,
                                                bench), bias not settled at      5 runs
                                                slow_cold and sf
=============================================== ================================ ==========

The op-amp fault was aimed at the model_agreement row until commit 0c8c9ab,
where its six model reruns took 17.5 minutes after the spec stage of the CI
run of commit d2845ae, and one of them stopped in the trim search (failure
F37). It is now aimed at the startup_settle row. In a scratch configuration
of the start-up bench alone with the fault planted (this commit's start-up
deck, not CI), the starving-gate bias at code 8 ended at 1.0768 V against its
tap of 1.065 V at sf and at 1.6071 V at slow_cold, so the bench printed lower
bounds of 39.98 and 40.00 us against 20 us, and the faults check took 56 s;
without the fault the five corners settled in 0.31 to 9.82 us. In the clean-clone CI run of commit b451bcb the
faults check caught it, the faults stage taking 1.4 minutes. The settle fault gave 942 failures in the CI run of commit 5343636.
