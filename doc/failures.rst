.. ==============================================================================
.. failures.rst        Design failures met and their fixes
.. ==============================================================================

=========================
agoring design failures
=========================

1. Failures
===========

Each failure below was met in a simulation of the named block. The table
gives the cause and the fix, or says that the failure is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - No.
     - Failure
     - Cause
     - Fix
   * - F1
     - Ring sweep at ff, 125 C and 1.62 V with a 1.0 um pull-up: no flat
       bias inside the band, best drift 3.9%.
     - The pull-up was still too strong, so the flat bias sat above the
       band at that crossing.
     - Pull-up lengthened to 1.3 um. The crossing now gives -1.97% and
       +2.75% at the top of the band.
   * - F2
     - Supply pair shift of about 1.1 pp rms and up to 1.8 pp between 1.62
       and 1.98 V in 32 scratch mismatch draws, against 0.3 pp.
     - The weak pull-up makes the rising edges about half of the period, and
       their current depends strongly on vdd. The ring moves by about 72%/V
       with a spread of 3.4%/V between rings. The architecture's claim that the
       swing is independent of vdd to first order does not hold.
     - The rings, their NAND and the first inverter of each output buffer
       now run from vring, regulated from vref by agoring_ldo, after a
       second architecture review. The supply bench then gave 0.28 to
       0.33 pp at tt (F16), and 0.04 to 0.19 pp once it counted on a
       settled vring.
   * - F3
     - Op-amp and beta multiplier out of headroom at ss, -40 C and 1.62 V.
     - pfet_01v8 has a \|Vth\| of about 1.1 to 1.2 V there.
     - Every analog PMOS is pfet_01v8_lvt.
   * - F4
     - DAC switches of about 1 Mohm near a 0.9 V tap at ss, -40 C and
       1.62 V.
     - Standard-Vt transmission gates barely conduct at mid-rail on a low
       supply.
     - Low-Vt switches of both types, 25 to 30 kohm at worst.
   * - F5
     - First open-loop gain read as 49 dB.
     - The 1 kH loop-break inductor loaded the output at low frequency.
     - 1 GH break, and longer first-stage devices.
   * - F6
     - Beta multiplier over its 10 uA budget at fast_hot.
     - Core current of 2.3 uA with large mirror ratios.
     - Core at 1.5 uA with higher op-amp mirror ratios.
   * - F7
     - pfet_01v8 0.42/20 has no valid model at ss.
     - The kit's binning gives a negative Pclm at that length.
     - Two 0.42/8 devices in series.
   * - F8
     - The start-up detector's pull-up drew up to 1.3 uA.
     - Its gate was tied to vss.
     - Gate moved to the core's NMOS gate node (0.18 uA at tt, 0.57 uA at
       fast_hot).
   * - F9
     - The counter inside the whole-circuit transient ended its window early
       and counted about 2.5 times the ring frequency.
     - The input bridges had two thresholds, so an edge passed through X,
       and Verilog takes both 0 to X and X to 1 as rising edges.
     - One threshold at vdd/2 on every input bridge.
   * - F10
     - First trim search runs took minutes for 600 ns each.
     - A 20 ps time step also set the largest step.
     - 0.2 ns step, ten periods after two settling periods.
   * - F11
     - The function bench failed at fast_hot in one mismatch sample, with
       every evaluation correct.
     - The Icarus shim reported a time reversal of 3.5 ps after ngspice
       rejected a step, and the driver took every error line as fatal.
     - The driver accepts that one message up to 50 ps, reports the count
       and the largest reversal, and still fails on any other error line.
   * - F12
     - Ring sweep on the 1.58 V ring supply with the first-cut stage
       (0.42/1.3 um pull-up, 1 x 1 um MIM node load): no flat bias from
       0.85 to 1.30 V at tt (best -1.8% and +2.7%) or fast_hot (best -3.2%
       and +4.0%). A 1.8 um pull-up with the MIM still had none, and ran at
       67 MHz at tt.
     - At 1.58 V the pull-up's overdrive on a rising edge is only about
       0.6 V, so the rising edges speed up with temperature and the ring
       does too at every bias.
     - MIM load removed and pull-up lengthened to 1.6 um, so the pull-up's
       own gate is most of the node's load. The ring now crosses at 1.019 V
       at tt and 0.955 V at slow_cold, and is flattest at 1.05 V at
       fast_hot (-0.9% and +2.1%). A shorter starving device (0.42/0.4 um)
       was tried and lost the crossing at tt.
   * - F13
     - With the drawn array's extracted loads on the trim search's reference
       ring, the ring ran about 21% slower and lost its crossing at tt: the
       hot count stayed 3 counts above the cold one at every code, and the
       flattest point (+1.3%) fell on the top code of the 0.900 to 1.125 V
       window.
     - The estimated wire loads were 0.5 fF a node; the extraction gives
       1.17 fF on each inner node and 5.6 fF on the tap, which reach the
       buffer and the vring rail.
     - The reference ring and the ring sweep carry the extracted totals of
       ring 0, and the DAC window moves up three steps to 0.945 to 1.170 V,
       which holds the tt minimum (1.10 to 1.15 V), the slow_cold crossing
       (0.985 V) and the fast_hot flattest point (1.075 V).
   * - F14
     - The trim, supply and function benches stopped at once with an
       unknown subcircuit, agoring_outbuf.
     - The reference ring has its own output buffer, and the benches' cell
       lists named only the ring and the array.
     - agoring_outbuf is listed in each of the three benches.
   * - F15
     - The function bench ran past its 20-minute time-out at tt in both
       samples: its trim search took 4 minutes and its whole-circuit
       transient had reached 9 of 12.8 us after 15 minutes, with eight runs
       sharing the machine.
     - The DAC's 240 string resistors and its decoder of 208 devices were
       simulated at every time step, although they are static. Without the
       decoder a 1.6 us slice of the whole circuit took 68 s instead of 96 s,
       and without the whole DAC 44 s.
     - The string is built of 80 identical elements of three units, and a
       tree of transmission gates replaces the decoder per code, which
       leaves 156 elements. The same slice takes 74 s.
   * - F16
     - Supply pair shift of 0.28 to 0.33 pp at tt through the regulator.
     - The bench counted ten periods 200 ns after all eight rings started
       together. At 1.62 V vring was then still about 1% low and
       recovering, so the rings ran about 1% slower than at 1.98 V, and
       rings that start in phase pull each other through vring for the
       first periods.
     - The supply bench counts 40 periods from 400 ns after the enable.
   * - F17
     - The startup bench failed at fast_hot: the start-up leg peaked at only
       3 nA in both ramps.
     - At ff and 125 C the core starts through leakage and through the
       ramp's own coupling before the leg conducts, so a ramp cannot show
       that the leg works there.
     - The bench also releases the core from its zero-current state with
       the supply already up, where the leg must reach a fifth of the core
       current and let go. It peaks at 2.2 to 3.6 uA.
   * - F18
     - Pulling run at tt: the closest fixed pair's fractional difference
       moved by 0.35 pp (pair (2,3), -0.41% alone, -0.75% together, seed 1)
       and 0.23 pp (seed 2) from each ring alone to both running, against
       0.1 pp. A scratch run on the netlist before the DAC's switch tree,
       whose mismatch draws differ, moved pair (6,7) from 0.127% to 0.032%.
     - The rings share vring, and each ring's switching leaves a ripple at
       its own frequency on C_ring (26 pF). The ring moves about 1% for 1%
       of vring, so a close pair pulls itself together or apart within the
       2.56 us window, which is about one beat period for rings 0.4% apart.
     - Open after three attempts, all at tt on the pulling bench: the design
       as drawn (0.23 and 0.35 pp); four times C_dec on vbias (0.22 pp, one
       scratch draw), which shows that vbias is not the main path; four
       times C_ring, 104 pF (0.09 pp, one scratch draw), but the regulator's
       phase margin then falls to 37 deg at tt and 44.9 deg at fast_hot, so
       it was not kept. A larger C_ring needs the regulator recompensated.
   * - F19
     - The model bench took 17.5 to 22 CPU-minutes a run at one corner,
       against its budget of 8, so it could not join CI.
     - Both drawn macros sat in one deck. ngspice takes one time step for
       the whole circuit, so the edges of all sixteen rings set the steps of
       both macros: twice the devices at twice the time points, about four
       times one macro's cost (0.25 s against 0.04 s a simulated ns at tt).
       Device bypass saved 20% of a run and moved a ring by 0.4%, a 0.5 ns
       step saved 12% and moved a ring by 1.7%. Two decks of one macro each drew the same
       mismatch, because each takes the sample's seed from the kit header.
     - Each macro runs in a session of its own, and the second one's deck
       sets the sample's seed plus 1000 ahead of the header, since ngspice
       keeps the first seed that it reads. The bench fails if two macros run
       at the same frequencies. A run at one corner took 6.0 to 6.4 minutes
       in CI with every core busy, its trim search included.
   * - F20
     - The first pair counter drew about 658 uW at tt with one pair running
       (OpenSTA on the routed netlist, clocks only), against a power row of
       300 uW for the whole macro. It had 233 flip-flops, 97 of them on an
       ungated clk, and twelve synchronous flip-flops toggling on every edge
       of each running ring.
     - Ripple counters on the ring clocks and for the window, three clock
       gates (sky130_fd_sc_hd__dlclkp_1) on clk and one on each ring's
       counter, and every ring domain held clear while idle. About 1.55
       billion clock events a second in a window at tt, about 73 uW at 47 fJ
       an event. The flow's default clock trees of clkbuf_16 alone raised
       OpenSTA's figure to 474 uW, so the trees are limited to the sequencer
       and result clocks and built from clkbuf_2.
   * - F21
     - The model bench (design runs at tt, slow_cold and fast_hot, two
       samples each) counted its rings while vring was still 1.86 to 2.11%
       under its target after eight rings started, so the rings read
       about 2% slow and the supply slope g came out at 0.040 per V against
       0.017 on a settled vring at tt. Ten periods of eight rings that pull
       each other through vring also moved each frequency by 0.13 to 0.29%
       rms, which the fit carries five times over to -40 and 125 C.
     - Each model deck holds a current sink on vring equal to the rings'
       expected current until the enables rise, so vring stays within 0.3 to
       0.6% of its target, counting starts at 105 ns, and a run fails when
       vring leaves 1% while it counts. The first macro's fit temperatures
       count 40 periods, the other drawn runs 20.
   * - F22
     - Judged over every bit with none masked, the model's worst bit error
       rate over temperature and supply is 5.7 to 12.1% at the long window
       (model bench, design runs at three corners, two samples each),
       against the 5% stretch goal, and its native rate at slow_cold is 1.13
       and 1.60% against 1%.
     - Open. Count noise at slow_cold (0.65 to 0.78 counts over the long
       window, mostly flicker) gives 1.0 to 1.5% on its own. The worst rate
       follows the spread of the fitted curvature b, so it falls with the
       temperature compensation of the rings at every corner, which is the
       next piece of work.
   * - F23
     - In the CI run of commit 5343636 the counter's transistor run at tt
       stopped at its first step on a singular matrix, so the function
       bench gave no figure at tt.
     - Yosys's write_spice ties the two constant low bits of an internal
       vector to each other with a 0 V source and to nothing else, which
       leaves an island that no device reaches. Such jumpers are now
       dropped, with a pytest case, and the run's own deck completed on the
       mended netlist.
   * - F24
     - The counter's transistor run takes far longer than its budget of 5
       CPU-minutes: 25.3 to 25.6 CPU-minutes on the first counter's netlist
       in design runs beside other runs, and 18.1 and 18.4 CPU-minutes on the
       redesigned one (function bench at tt, samples 1 and 2, design run of
       commit c90eb5e, beside one or two other ngspice runs).
     - Open. ngspice's own accounting (rusage all) on the first 160 ns of
       that deck gives the cause: the kit's transistors in subcircuits make
       56,915 equations for 10,654 transistors and take about 64 s to parse
       and expand, and each time point of the transient needs 5.2 Newton
       iterations of 17 ms of device load and 4 ms of factoring, at about
       four points a nanosecond, which the edges of two rings, their ripple
       counters and clk set. Five changes were tried on the first 250 ns of
       the CI deck, none of them kept: relative tolerance 5e-3 took 10% less
       CPU time and moved the supply current by 3.4%; absolute current
       tolerance 1e-10 A left the 999 time points and the iterations as they
       were; Gear integration took 1195 points and 8% more CPU time; device
       bypass off took 30% more; and mismatch off, on a 2 ns cut of the
       deck, saved 9 s of set-up. The first change kept, KLU
       with device bypass and 2 ns steps, had halved the run. The run is made
       at tt alone, and CI exceeds its 30-minute aim.
   * - F25
     - The clean-clone CI run of commit c90eb5e ended in SIGNOFF FAIL with
       an error on the function row, although every run of the function
       bench completed with 0 bit errors and power at tt was 183.0 and
       183.8 uW: at slow_cold both samples printed the same figures, so
       nothing showed that each sample drew its own mismatch.
     - With the counter simulated at tt alone, the bench printed only
       counts elsewhere (code, bit errors, decided pairs), and the analog
       power had become a note. It now prints analog_power_uw at every
       corner, which differs from sample to sample, with a pytest check.
   * - F26
     - The first design run of the whole circuit at the long window (commit
       9d9876a, tt, two samples, beside a CI run) stopped after 30 minutes
       with two and one of its four evaluations done.
     - The driver bounds an ngspice run by 30 minutes unless told otherwise,
       and the long window's 85 us of co-simulation take about an hour.
       That run now has a time-out of two hours, with a pytest check, and
       its bench keeps 150 minutes.
   * - F27
     - At the long window the whole circuit counts a ring more than two
       counts from its measured frequency times the window: 1874 against
       1871.8 (sample 1), and 1905 and 1905 against 1902.5 and 1908.9 for
       rings 2 and 3 (sample 2), so the function rule counts one error in
       each sample (function_long design run at tt, commit 00a2e65). No
       response bit was wrong.
     - Open. Rings 2 and 3 of sample 2 ran 0.34% apart when measured 400 ns
       after the start and counted alike over 20.48 us, which is the pulling
       through vring of failure F18 at eight times the window; the
       frequency itself is measured over only 40 periods. The function rows
       stay at the short window, and the quiet vring of the temperature
       work is the fix to try.

   * - F28
     - The counter's transistor run took 6.4 GB and about a minute and a
       half of set-up for 10,654 transistors, and the routed netlist on
       extracted cells (13,228 transistors) was killed by the kernel at
       7.8 GB while two other runs were on the machine.
     - Each kit FET subcircuit holds 48 binned model cards whose sheet
       resistance depends on the instance's width, so ngspice copied every
       card for every instance. The counter's cell library now calls a copy
       of each FET subcircuit cut to the one bin that its size falls in,
       with that card placed outside it and its sheet resistance written
       as a number, so every device of one size shares one card. With
       mismatch off the cut library drew the same supply current as the
       kit's to six digits, on the synthesised counter over 40 ns and in a
       pytest case on three cells. The run takes 0.2 GB and seconds of
       set-up, and its analysis time fell by about a quarter. With mismatch
       on the draw differs (0.36% on the counter's power), because the
       kit's special flop devices draw mismatch inside every card.
   * - F29
     - The whole-circuit run, paused with a stop condition on time so that
       the counter's run could start from the first pair's edges, paused
       again at once when resumed.
     - A stop condition on time stays true after the pause. The run deletes
       it before resuming, which a scratch deck showed to run on to the
       stop time.
   * - F30
     - The clean-clone CI run of commit 7ce55e7 ended in SIGNOFF FAIL. The
       function bench at tt stopped when the routed counter's transistor run
       passed its 60-minute time-out at 1.0 of 1.08 us, and the model bench
       at tt passed its 15-minute time-out.
     - The routed netlist on extracted cells (13,228 transistors, 62,757
       capacitors inside the cells) takes about 55 CPU-minutes, and ten to
       twelve runs shared the eight cores, because the model's two macros and
       the counter each added a process and a design run stood beside CI for
       its first 14 minutes. The routed counter's run became a design run
       (make function-routed), CI's function bench takes the synthesised
       netlist on the kit's cells again, and the command benches' time-outs
       were raised to twice the times of that run. CI was not run again
       before the work stopped.
   * - F31
     - The routed counter's transistor run in phases of its moving cells
       spent most of the time of its first phase-by-phase trials in
       ngspice's initial operating point: 143 s of a 152 s run for the 943
       resting cells, and 6 of 45 s for a phase of 131 cells, with a few
       iterations only.
     - Each phase handed its node voltages over as .ic lines, some 5000 of
       them, and each iteration of the initial operating point then took
       seconds with KLU (a deck without them took 36 ms an iteration). Each
       node is now held through a switch of 1 milliohm to its handed-over
       voltage, which opens 5 ps into the phase: the resting cells' run
       fell to 18 s and the phase of 131 cells to 39 s, and the phased run
       of the whole slice took 11.8 CPU-minutes against 45 for the whole
       netlist from reset, with mismatch off, and drew 126.99 against
       126.90 uW. The resting cells' run also lacked the KLU option of the
       other decks.
   * - F32
     - A deck that holds only some of the counter's cells would give each
       device a mismatch draw other than the one it had in the phase before.
     - ngspice draws each AGAUSS of the kit's FET subcircuits once an
       instance, in the order of the deck. Each draw is now a parameter of
       the FET's subcircuit, passed down through the cell from a value that
       the bench draws from the sample's seed, the instance and the device,
       so a device keeps its draw in every phase. The draws follow the same
       normal law as the kit's but are not ngspice's own, so the counter's
       mismatch sample differs from the one ngspice would draw for the
       whole netlist.

   * - F33
     - The trim bench counted the eight rings all running at once, on a
       vring 1.36 to 2.47% from its target where counting started, in every
       CI run. The error was printed and never failed the run, although the
       temperature drift row counts each ring on a vring within 1%.
     - Eight rings starting together pull vring down further than the
       regulator recovers from in 200 ns, and the macro never runs more
       than two. Each fixed pair is now counted with the other six rings
       stopped, from 220 ns after the enable as the counter counts it, in
       two sessions side by side, and a count fails when vring leaves 1% of
       its target. The trim search's reference ring fails the same way.
   * - F34
     - The first cut of the supply bench, which runs each fixed pair over a
       window at 1.62 V and again at 1.98 V in one transient, failed both of
       its design runs: vring was 1.47 and 2.19% from its target inside the
       window at 1.98 V (tt and slow_cold, sample 1).
     - vdd stepped up by 360 mV in 20 ns while the rings rested. With no
       ring running the regulator carries almost no load and cannot pull
       vring down, and vring rose 18% above its target (scratch run, tt).
       A ramp over 1 us raised it 2%, and it was back within 0.4% 200 ns
       after the ramp ended, so vdd now ramps over 1 us and the pair starts
       300 ns after the ramp.
   * - F35
     - A first cut of the function bench's references, each ring counted
       alone in a second session beside the whole circuit, failed all four
       of its design runs (tt and slow_cold, two samples each): its next
       40 periods moved by more than 0.01% for ring 0, 1 or 2 in every run.
     - Counted from where the counter's window opens, a ring ran 0.15% (tt)
       and 0.31% (slow_cold) slower than in its next window, because vring
       and vbias recover from the ring's start for about a microsecond
       (earlier design runs of the same cut, sample 1). Counted from 1 us
       on, vring still crept by 0.02% over the next 2 us at slow_cold
       (scratch run of ring 0 alone). Each ring took about 7 minutes beside
       twelve other runs, which would have more than doubled the bench, so
       the cut was not kept and the references are still taken with both
       rings of a pair running, which stands in the pending list.
   * - F36
     - In the clean-clone CI run of commit d2845ae two trim runs failed
       (tt sample 2 and slow_cold sample 2): vring was 1.01 and 1.08% from
       its target while a fixed pair was counted over temperature, and the
       temperature drift row had no figure there.
     - The pairs were counted from 220 ns after the enable, where the
       counter opens its window, and at the ends of the temperature range
       the regulator had not yet brought vring back within 1% after the
       pair's start. The drift's pairs are now counted from 400 ns after
       the enable. The counter's own settle of eight cycles was left as it
       is; in the whole-circuit runs of the same CI run vring was within
       0.84% of its target where each window opened. Two supply runs of
       that CI run (tt sample 2 and fast_hot sample 2) failed the same way
       at 1.62 V, with 1.01 and 1.14%. The supply bench still counts from
       where the counter's window opens, so the counter's settle is short
       at the low supply, which stands with the supply row in the pending
       list.
   * - F37
     - In the same CI run the planted op-amp fault was not caught: one of
       its six model reruns (slow_cold sample 1) stopped in the trim search,
       where vring was 1.02% from its target while the reference ring was
       counted at code 0 and 125 C, and signoff counts a run that gives no
       value as neither a pass nor a fail.
     - The trim search counted the reference ring from 200 ns after its
       enable, where vring was up to 0.86% off even without the fault. It
       now counts from 400 ns, as the drift's pairs do, so that it counts
       on a settled vring. In design runs after the CI run, not through
       CI, the model bench with the fault planted at slow_cold gave an
       agreement of 4.18 and 4.74% against 2%, so the fault is caught
       there, and the trim bench at slow_cold gave 0.83 and 0.90%.
   * - F38
     - In the clean-clone CI run of commit b451bcb the two supply runs of
       F36 failed again (tt sample 2 and fast_hot sample 2): vring was 1.01
       and 1.09% from its target inside the 1.62 V window, which opens
       220 ns after the pair's enable.
     - The regulator's error amplifier has a tail of three times ibias, and
       when a pair starts it pulls the pass gate down too slowly: with pair
       (0,1) started at 1.62 V, vring dipped by 0.98 to 1.65% and was still
       0.56 to 1.05% low 220 ns after the enable (scratch runs of the supply
       bench's deck with the other rings stopped, tt samples 1 and 2,
       slow_cold and fast_hot sample 1). In the same scratch runs twice
       C_ring left it 0.66 to 1.17% low, and half the Miller capacitor 0.35
       to 0.77% low with the regulator's phase margin down to 44.7 deg at
       fast_hot (52.4 deg with twice the zero resistor). A tail of six
       times ibias left it 0.17 to 0.36% low with a margin of 61.0 deg, but
       with every ring stopped vring then stood 1.1% high at fast_hot,
       because the mirror load left the gate short of vdd. Attempt 1, the
       doubled tail with the mirror load widened from 16 to 32 um (commit
       88997b4): 0.13 to 0.43% low where the window opens, 0.64% high with
       every ring stopped at fast_hot, and in scratch runs of the loop,
       psrr and startup decks at all five corners a regulator margin of
       59.6 to 85.6 deg, the psrr rows unchanged and a settling time of
       0.30 to 6.74 us; the regulator drew 29.8 uA at tt and 36.5 uA at
       fast_hot with every ring stopped (scratch operating points, sample
       1), against 24.8 and 29.3 uA before, over the architecture's block
       budget of 30 uA. In the clean-clone CI run of
       that commit every supply run gave a figure, 0.263 to 0.431 pp against
       0.3 (before: 0.142 to 1.216 pp in four runs, 0.208 pp at tt sample
       1), temp_drift was 0.72 to 4.82%, the power at tt sample 2 268.2 uW
       and the regulator's margin 59.6 to 85.6 deg. The change was
       reverted because the same CI run lost the power row's figure at tt
       sample 1 (F39); it stands in the pending list as regulator_settle.
   * - F39
     - In the clean-clone CI run of commit 88997b4 the counter's
       transistor run at tt sample 1 stopped in its slice phase (phase 14,
       425 to 1081 ns, 125 of 1103 cells): ngspice reported a breakpoint in
       the past at 8.6 ns of the phase and then too many iterations without
       convergence, so the function bench gave no power figure there.
     - Not found yet. The phase is driven by the edges of the pair's rings
       from the whole-circuit run, which moved with the regulator change of
       F38; its sources were checked and rise in time, their closest points
       1 ps apart. The phase runs with KLU, bypass on and noinit, as in
       the CI runs of commits d2845ae and b451bcb, where it gave a figure at
       both samples. The regulator change was reverted, so the committed
       design runs as in the run of commit b451bcb; the cause is open.
   * - F40
     - The trim picked an end code where the least spread lay inside the
       window. Ring 0 of the extracted array was run alone at every code at
       -40 and 125 C in scratch runs (mismatch draws 1 and 3). At fast_hot,
       draw 3, it picked code 0 with 18 counts against 15 at codes 5, 6
       and 8, at fast_hot, draw 1, code 15 with 15 counts against 13 at
       code 7, and at tt, draw 1, code 15 with 4 counts against 3.
     - The second insertion bisected on the sign of the hot-minus-cold
       difference. Where the sign never changes it counted only codes 0
       and 15 and returned the end with the smaller difference, code 0 on
       a tie. The tests held the no-crossing case only as straight lines,
       where an end is the least.
     - The second insertion counts all sixteen codes and picks the least
       difference, the lower code on a tie. A count more than two counts
       below that of the code before it fails, in place of the check that
       the differences follow the direction of the ends. In a design run
       of the trim bench at tt (two samples, eight cores busy) the search
       took 32 runs and 3.5 minutes, picked code 11 with 2 and 3 counts,
       and the extracted array drifted 1.66 and 2.33%. In the clean-clone
       CI run of commit 306f51a it picked code 11 at tt, 3 at slow_cold and
       5 at fs in both samples, codes 8 and 3 at fast_hot and 0 and 3 at
       sf, and temp_drift held in all six runs (0.83 to 4.76%). The
       reference ring's least spread is not always the array's least
       drift. At fast_hot sample 2 the array drifted 4.76% at code 3,
       against 4.55% at code 15 in the run of commit b451bcb, and at sf
       5.59 and 5.97% against 5.59 and 5.88%.
