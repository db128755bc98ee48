.. ==============================================================================
.. design_review.rst        Findings of the architecture's design review
.. ==============================================================================

========================
agoring design review
========================

1. Findings
===========

The architecture was reviewed by reading alone before any circuit was drawn,
and it was fixed for each finding. Two further cases (S1, S2) came from a
second reading of it. The regulated ring supply was reviewed the same way
before it was built (R12 to R18), after the first cut had shown that the rings
on vdd move too far with the supply. A third review (R19 to R30) measured the
built macro in the modes that it runs and at the skewed process corners, and
its revision was read once more. The findings that this revision of the
counter, the model and the trim search answers are listed here (R19, R21, R22,
R25 to R27, R29, R30). R20, R23, R24 and R28 concern the temperature
compensation at every process corner, the modes of the benches and the ring
supply's rejection, and enter this table with that work. A fourth review (R31
to R41) measured how closely the simulator resolves ring frequencies and
whether the benches count as the macro counts; where a fix is not built, its
row says so. The table below keeps every finding with its severity, the fix
and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a strong pull-up the starved swing is about \|Vthp\|, which falls
       by about 1 mV/K, so the ring speeds up by about a third from -40 to
       125 C at the device's ZTC bias and a window around ZTC cannot reach the
       ring's flat bias.
     - high
     - Weak pull-up, so the next stage trips only after about 0.4 V of PMOS
       overdrive, which rises with temperature. The DAC window is placed from
       a one-ring sweep at three temperatures and three process corners.
     - ``ring_sweep`` bench (datasheet section 3), ``temp_drift`` row
   * - R2
     - Curvature alone can leave both ends of the range about 5.5% from the
       27 C frequency after a trim that equalises -40 and 125 C.
     - high
     - The drift budget carries curvature (3%) beside the code step (1%) and
       ring spread (1%). The sweep measures the curvature.
     - ``ring_sweep`` bench, ``temp_drift`` row
   * - R3
     - With every ring stopped all counts are zero, no pair is decided and
       the bit error count reads zero. A failed measure can keep an old value.
     - high
     - The function bench also counts a pair whose count is more than two
       from that ring's measured frequency times the window, and fails when
       an enabled ring does not run or the bias has not settled. Every
       measure has its own name and a missing one fails the run.
     - ``function`` bench, ``tests/test_evaluation.py``; none of the four
       planted faults stops a ring
   * - R4
     - At ss and -40 C the lowest codes run slowly, a short run sees one
       period, and a NaN or stale count wins the search.
     - high
     - Each search run measures ten periods within a 600 ns bound, so a
       ring slower than the bound fails the run. The trim raises on a
       missing, non-finite, stale or implausible count.
     - ``tests/test_trim.py``
   * - R5
     - vbias follows the DAC tap once the op-amp has any current, so a
       settling figure judged against its own final value passes a dead beta
       multiplier.
     - high
     - Settling is judged against vref times the tap ratio, and the bench
       fails when the beta multiplier current is out of its band or the
       start-up leg carries more than 1% of it.
     - ``startup`` bench
   * - R6
     - The model's rings carry drawn mismatch while the extracted array
       carries the run's own, so the 2% agreement fails by chance.
     - high
     - Each ring of the run's own extracted array is fitted at 0, 27 and
       85 C and judged at -40 and 125 C.
     - ``model_agreement`` row of the model bench in CI, three corners and
       two samples each: 0.71 to 1.75%; the planted fault
       ``circuit_standard_vt_mirror`` raised it to 11.4% when it was aimed
       at this row (it is now aimed at ``startup_settle``, see R25)
   * - R7
     - The CI budget summed to about 260 CPU-minutes.
     - high
     - Shared decks with altered temperature, one-minute benches for
       faults, and a measured time for every bench.
     - README section 6
   * - R8
     - At 0.75% per ring most pairs differ by less than three counts.
     - medium
     - Starving and pull-up devices near 0.2 um^2, so a ring's sigma f/f is
       at least 1.4%. The function bench prints the decided pairs.
     - ``function`` bench (``decided_pairs``)
   * - R9
     - A slow ring outlasts a fixed warm-up and drain, so a counter that is
       still counting is compared.
     - medium
     - Warm-up and drain end on acknowledges from each enabled ring, with a
       64-cycle time-out that raises error.
     - Icarus test with a 5 MHz ring and a stopped ring
   * - R10
     - sel_a equal to sel_b gives a constant bit on every die.
     - medium
     - Equal selects raise error and start nothing, and the model counts
       only the select codes that the logic accepts.
     - Icarus test and logic bench (equal selects); ``uniqueness`` row of
       the model bench over the 56 ordered select pairs (CI: 0.4949 to
       0.4982); ``model.SELECTS`` in ``tests/test_model.py``
   * - R11
     - With supply and curvature terms common to all rings, no bit can flip
       with supply in the model.
     - medium
     - Per-ring fits of temperature and supply terms from 16 independently
       drawn rings.
     - ``ber_worst`` row and the model's pair shift beside
       ``supply.pair_shift_pp`` (model bench in CI: 0.068 to 0.209 pp
       against the supply bench's 0.066 to 0.190 pp; ber_worst 0.50 to
       13.7%, a stretch row)
   * - S1
     - The trim search needs hot and cold counts of each code before it can
       choose the next, so a die would move between the two insertion
       temperatures about five times.
     - high
     - The first insertion counts all sixteen codes at -40 C and stores
       them. The second insertion at 125 C counts every code against the
       stored counts.
     - ``agoring/trim.py``, ``tests/test_trim.py``, and every command bench
       that runs the search
   * - S2
     - In test mode the tester leaves sel_b equal to sel_a, and a rule that
       refuses equal selects would refuse every trim reading.
     - medium
     - sel_b is ignored in test mode and the equality check applies only
       when test_mode is 0.
     - Icarus test case with test mode and equal selects
   * - R12
     - With about 10 uA in all the regulator's output pole sits near 9 kHz
       with no ring running and the pass gate's pole near 1.8 MHz, so the
       loop has about 14 degrees of margin idle and 6 degrees with eight
       rings at fast_hot.
     - high
     - A minimum load of about one pair's current keeps the pass device's
       gm up, the dominant pole sits in the error amplifier, and the
       regulator's budget rises to 30 uA.
     - ``regulator_phase_margin`` row (``loop`` bench) at no ring, one pair
       and eight rings
   * - R13
     - A pair's step of 10 to 16 uA on C_ring leaves vring 40 to 60 mV low
       when the window opens, and a PMOS pass device cannot pull vring down
       after release.
     - high
     - The counter waits eight clock cycles after raising the enables
       before it clears and opens the window, and the minimum load pulls
       vring back after a release.
     - ``function`` bench, which fails unless vring is within 1% of its
       target as each window opens, and the Icarus case that the window
       opens eight or more cycles after the enables
   * - R14
     - At a 1.5 V ring supply no pull-up length gives the ring a flat bias,
       because the weak pull-up's own temperature coefficient turns
       positive at that overdrive.
     - high
     - vring sits at 1.58 V, 40 mV under the lowest vdd. The pull-up and
       the DAC window were chosen again from ring sweeps at that supply
       (failure F12), and the window moved again once the rings carried
       their extracted loads (failure F13).
     - ``ring_sweep`` bench, ``temp_drift`` row
   * - R15
     - The pass device sized at ss and -40 C alone. Its largest current is
       at ff, 125 C and 1.62 V with eight rings.
     - medium
     - The pass device is sized for eight rings at the lowest supply at
       every corner and crossing, and no bench loads one regulator with
       more than one array. The model bench gives each of its two macros
       its own regulator.
     - crossing runs (datasheet section 12), ``loop`` bench at slow_cold,
       model bench (one session a macro, each with its own regulator)
   * - R16
     - The AC operating point of an enabled ring is its stalled DC point,
       so an AC loop bench cannot see running rings.
     - medium
     - Running rings are represented by their average current at that
       corner, taken from a transient, and each case is confirmed by a
       transient load step.
     - ``loop`` bench
   * - R17
     - CI on a machine three times slower per core ran past the function
       bench's time-out, because every trim run simulated 600 ns whatever
       the ring's speed.
     - high
     - Trim runs are sized from the expected period with a bounded retry by
       edge count, and each command bench's time-out is at least twice its
       time with every core busy.
     - README sections 5 and 6, the CI run
   * - R18
     - The trim took a count equal to the one before it as stale. Near the
       new window the ring moves one or two counts a code, so two honest
       neighbours can be equal and a good die is refused.
     - medium
     - A stale reading is detected from an evaluation number that must
       advance, not from the ring's slope.
     - ``tests/test_trim.py`` (equal honest neighbours, a stale reading)
   * - R19
     - The pair counter is most of the power. OpenSTA on the first routed
       counter at tt, clocks only, gave 658 uW, and the macro's power row
       left the counter out.
     - high
     - Ripple counters on the ring clocks and for the window, clock gates
       on clk off every register that does not change, and nothing clocked
       in a stopped ring domain (failure F20). The power row holds the
       counter simulated on transistors.
     - ``power`` row (``function`` bench, the counter's synthesised netlist
       on the kit's standard-cell SPICE); the ``flop_parasitics`` design
       run sizes what that SPICE leaves out
   * - R21
     - The trim counted only the end codes where the difference kept its
       sign, and missed the least spread inside the window.
     - high
     - The hot insertion counts all sixteen codes and picks the least
       difference.
     - ``tests/test_trim.py`` (flat, U-shaped and rounded differences)
   * - R22
     - The bit error rates were judged only on bits whose counts differ by
       more than two at enrolment (55 to 76% of them). Over every bit the
       native rate was 2.75 to 5.41% at the 128-cycle window.
     - high
     - A 1024-cycle window (long_window), and the model judges every bit of
       every die at it, with the short window's rates printed beside.
     - ``ber_native`` and ``ber_worst`` rows (``model`` bench), stretch,
       unmet as failure F22 records
   * - R25
     - CI took 33.7 minutes against a 30-minute aim, half of it in the
       op-amp fault's six model reruns.
     - medium
     - The model bench counts on a settled vring with fewer periods where a
       sweep showed them enough, and its array decks use KLU (failure F21).
       The op-amp fault is judged on the start-up bench, of five runs of
       one to three minutes, where the starving-gate bias never reaches its
       tap at ss and -40 C with the fault planted.
     - README sections 5 and 6; the faults check
   * - R26
     - A counter budget of 60 uW is out of reach once the gate
       synchroniser, the clock gate and the flip-flops left on clk are
       counted.
     - high
     - Budget 110 uW at tt, counted in clock events (about 1.55 billion a
       second in a window, about 73 uW).
     - ``power`` row, datasheet section 7
   * - R27
     - A pulling of 0.23 to 0.35 pp is 2.2 to 3.3 counts of 1900 at the
       long window, beyond the two-count tolerance of the function row.
     - high
     - The function and supply rows stay at the 128-cycle window. The long
       window serves the model's bit error rates and authentication.
     - ``function`` rows (short window in the whole-circuit run), Icarus
       bench cases of both windows, and the ``function_long`` design run,
       whose count check misses by up to 3.9 counts (failure F27)
   * - R29
     - The counter on transistors over a whole evaluation would take about
       30 minutes a run.
     - high
     - The counter's power is taken over a settled slice of 32 clk cycles
       inside the first pair's window, at tt alone, where the power row
       judges it.
     - ``function`` bench at tt; its cost is in README section 5
   * - R30
     - A zero seed locks the challenge LFSR, and a load held across an
       evaluation repeats one pair.
     - medium
     - load with a zero challenge raises error and loads nothing, and load
       is ignored while busy.
     - Icarus self-checking bench (zero loads, loads while busy, the
       register's period and pair counts)
   * - R31
     - Close pairs may lock through the shared vring and vbias, so that a
       bit is set by phase rather than by mismatch; the size of the lock
       range was mixed with the simulator's own locking at a 0.2 ns step.
     - high
     - A lock run and a droop run at the converged step choose between
       isolated ring supplies and counting the rings in turn, and the
       model carries the coupling that remains.
     - Not yet covered: the lock and droop runs are not built, and
       ``pulling_run`` stands in the pending list
   * - R32
     - Three rows were not measured as their texts say: the trim bench
       counted on a vring 1.36 to 2.47% off its target, the supply bench
       ran all eight rings at once, and the function bench's reference was
       taken with both rings running.
     - high
     - Benches count as the macro counts and fail on an unsettled vring.
     - ``temp_drift`` and ``supply_pair_shift`` rows (trim and supply
       benches, failure F33 and F34); the function reference is not yet
       mended (``function_reference_alone`` pending, failure F35)
   * - R33
     - The counter's power was taken on the kit's cell SPICE, which has
       no junctions or wires.
     - high
     - The routed counter runs on Magic-extracted cells with its SPEF
       wires, in phases of its moving cells.
     - ``power`` row (function bench at tt, failures F31 and F32)
   * - R34
     - The worst bit error rate may be the fit's own noise, extrapolated
       from counts pulled by eight rings running.
     - medium
     - The fit counts as the macro counts, and a second, later count gives
       the fit's own spread beside ber_worst.
     - Not yet covered: ``model_counting`` and ``ber_stretch_rows`` stand
       in the pending list
   * - R35
     - CI ran far over its time, the longest runs starting late and the
       fault check rerunning the model in rounds.
     - medium
     - Longest rows first, the counter's run beside the whole circuit,
       KLU in the macro's decks, CPU cut in the counter and the model.
     - The CI run of each landing; ``ci_time`` stands in the pending list
   * - R36
     - The counter budget was set on cell SPICE and does not hold on
       extracted cells with wires.
     - high
     - Budget restated on extracted cells with wires.
     - ``power`` row
   * - R37
     - A lock criterion on counts cannot see a lock range under about
       0.2%.
     - high
     - Lock judged on each ring's mean frequency from its edge times over
       the long window.
     - Not yet covered: the lock run is not built
   * - R38
     - A droop at tt and fast_hot alone misses the low-supply corners,
       where vring sits close to vdd.
     - high
     - Droop runs also at slow_cold and at ff, 125 C from 1.72 V.
     - Not yet covered: the droop run is not built. The supply bench found
       that a 20 ns supply step with every ring stopped drives vring 18%
       high (failure F34)
   * - R39
     - Counting in turn would double the whole-circuit run.
     - medium
     - Both coupling schemes are costed before the choice.
     - Not yet covered: no scheme has been costed
   * - R40
     - The CI budget did not add up on eight cores.
     - medium
     - One budget of 200 CPU-minutes, with what stays over in the
       pending list.
     - The CI run of each landing; ``ci_time`` pending
   * - R41
     - Ring periods snap to the simulator's step, and uncoupled rings
       lock at a 0.2 ns step.
     - high
     - A convergence run fixes the step for every bench that compares
       rings, with an uncoupled control beside each two-ring run.
     - ``convergence`` design run (datasheet, simulation accuracy); the
       benches have not been moved to its step (``ring_bench_step``
       pending)
