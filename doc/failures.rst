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
       with a spread of 3.4%/V between rings. The plan's claim that the
       swing is independent of vdd to first order does not hold.
     - Open. A strong pull-up gives about 0.5 pp rms but moves the flat bias
       above the 1.1 V top tap. A regulated ring supply is the likely fix
       and needs an architecture review.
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
