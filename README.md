# agoring

agoring is a hard macro on SKY130 that derives a chip-unique response bit from eight matched
current-starved ring oscillators, for the authentication block of an IoT sensor-node SoC. The
starving NFETs of every ring share one gate voltage near the zero-temperature-coefficient point of
nfet_01v8. A 4-bit resistor-string DAC on the 1.2 V reference sets that voltage, a two-stage Miller
op-amp buffers it, and a production trim picks the code that holds ring frequency flat from -40 to
125 C. A SystemVerilog pair counter enables two rings, counts both over 128 cycles of the 50 MHz
clock (or 1024 in the long window) and returns the sign of the difference as the response bit. In
challenge mode a 16-bit LFSR, seeded through the challenge pins, picks the pair.

```
 vref ──► trim DAC (res_high_po string, switch tree) ──tap──► op-amp buffer ──R_iso──┬──► vbias
 trim[3:0] ──┘                                                   ▲ ibias              C_dec
 vref ──► ring-supply regulator (agoring_ldo, divider 79/60) ──► vring 1.58 V ── C_ring
                        beta multiplier + start-up (ibias, ibias_ldo)
 vbias, vring ──► 8 × [NAND(en) → INV → 5 starved stages] ──► 8 output buffers ──► ring_out[7:0]
 ring_en[7:0] ◄── pair counter ◄── ring_out[7:0], clk, rst_n, start, sel_a, sel_b, test_mode,
                                     long_window, challenge_mode, challenge[15:0], load
                  pair counter ──► response, done, busy, error, count[11:0]
```

The rings, their NANDs and the first inverter of each output buffer run from vring, which the
regulator holds at vref times 79/60. The ring array is drawn and extracted, and every bench that
holds it simulates the extraction.

## 1. Results

The table below gives every row of the specification as it stands, with the kit's mismatch models
where the row takes samples. Rows marked d2845ae come from the clean-clone CI run of that commit,
in which the trim and supply benches first counted the rings as the macro runs them; the others
from the run of commit d53122e, whose benches for them did not change (section 6). The run of
d2845ae failed on temp_drift, whose bench was mended after it; every other row that failed stands in
`signoff/pending`. A figure from the extracted array says so; the blocks around the array are
schematic. The datasheet holds the block figures behind them.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| temp_drift | ≤ 5 % | 0.65 to 4.46 % in four runs; tt sample 2 and slow_cold sample 2 failed on vring (F36). With the pairs counted from 400 ns, 2.00 and 2.49 % at tt (trim search still from 200 ns) and 0.83 and 0.90 % at slow_cold (trim search from 400 ns too) | trim bench, extracted array, three corners, two samples each, each fixed pair with the other rings stopped (d2845ae; the mended bench in design runs at tt and slow_cold, not yet through CI) | failed in that CI run; met in the design runs after the mend |
| temp_drift_skewed | ≤ 5 % | 5.66 and 6.04 % at sf (code 0), 0.98 and 0.76 % at fs | trim bench, extracted array, sf and fs, two samples each (d2845ae) | missed at sf, pending |
| supply_pair_shift | ≤ 0.3 pp | 0.208 pp (tt), 0.334 and 0.142 pp (slow_cold), 1.216 pp (fast_hot); two runs failed on vring at 1.62 V | supply bench, extracted array, each fixed pair over the 128-cycle window at both supplies (d2845ae) | missed, pending |
| psrr_dc | ≥ 30 dB | 71.7 dB worst code | psrr bench, slow_cold, schematic bias block | met |
| psrr_50mhz | ≥ 20 dB | 33.6 dB worst code | psrr bench, fast_hot, schematic bias block | met |
| function_tt | 0 bit errors | 0 in both samples (3 of 4 pairs decided in each run) | function bench, tt, two samples, extracted array | met |
| function | 0 bit errors | 0 in every run (3 of 4 pairs decided in each) | function bench, three corners, two samples each, extracted array | met |
| power | ≤ 300 µW | 259.9 and 257.6 µW: analog 132.7 and 130.8 µW, counter 127.2 and 126.8 µW | function bench, tt, two samples, extracted array, routed counter on Magic-extracted cells with its SPEF wires (d2845ae) | met |
| loop_phase_margin | ≥ 45 deg | 73.7 deg worst code (fs) | loop bench, five corners, schematic bias block | met |
| regulator_phase_margin | ≥ 45 deg | 64.1 deg, no ring running | loop bench, fast_hot, schematic regulator | met |
| startup_settle | ≤ 20 µs | 9.82 µs | startup bench, slow_cold, schematic | met |
| logic_failures | 0 | 0 (55 directed evaluations and 8 directed loads, 1500 random evaluations and 223 random loads) | logic bench (Icarus, self-checking) | met |
| logic_reset_unknowns | 0 | 0 (24 bits at 163 points) | logic bench (Icarus reset test) | met |
| flow_violations | 0 | 0 | flow bench (OpenROAD, sky130_fd_sc_hd) | met |
| flow_setup_slack | ≥ 0 ns | 2.653 ns | flow bench, slow and fast corners, 5% derate | met |
| flow_hold_slack | ≥ 0 ns | 0.303 ns | flow bench, slow and fast corners, 5% derate | met |
| uniqueness | 0.45 to 0.55 | 0.4987 to 0.4998 | model bench, 1000 model dies from the extracted array's rings, three corners, two samples each | met |
| model_agreement | ≤ 2 % | 0.55 to 1.04 % | model bench, extracted array, three corners, two samples each | met |
| ber_native (stretch) | ≤ 1 % | 0.53 to 1.60 % | model bench, every bit at the 1024-cycle window, three corners, two samples each | missed at slow_cold (1.60 %), pending |
| ber_worst (stretch) | ≤ 5 % | 5.33 to 11.80 % (d2845ae) | model bench, every bit at the 1024-cycle window, three corners, two samples each | missed in every run, pending |

Four rows of the project's own are met in the same runs: the output buffer's static current from
vdd (0.020 µA at fast_hot, at most 1 µA), its duty cycle at the counter's input (46.6 to 48.5 %,
40 to 60 %) and, in the array's own configuration, the stopped array's power from vring. With one
pair running the analog macro draws 130.8 and 132.7 µW at tt (vdd 121.1 and 123.1 µW, vref 9.6 µW),
92.5 and 93.9 µW at slow_cold and 189.8 and 192.2 µW at fast_hot. The counter is simulated on
transistors at tt alone, where the power row judges it, beside the whole-circuit run and from the
first pair's measured edges, with every input driven through 100 Ω and 2 fF. It is the netlist
that the OpenROAD flow routes in the bench's own folder, on Magic's extraction of the kit's layout
of each cell it uses, with junctions, and with each routed net's SPEF capacitance to ground (1103
cells, 13228 transistors, 3.8 pF of routed wire). It draws 127.2 and 126.8 µW in the CI run, where
OpenSTA on the same slice's activity from Icarus gives 115.4 and 115.2 µW. The run goes in phases
of the cells whose pins move (failures F31 and F32): 15 and 16 phases, 160 of the 1103 cells over
the slice, with the 943 resting cells' leakage (0.12 µW) added. It took 908.7 and 899.4 CPU-seconds
in CI, against the aim of 5 CPU-minutes (pending); on a scratch pair of runs with mismatch off the
phased run drew 126.99 µW in 11.8 CPU-minutes and the whole routed netlist from reset 126.90 µW in
45.0. On the kit's cell SPICE, which has no junctions and no wires, the synthesised counter drew
52.6 and 52.3 µW (design run of commit 03c108e, now `make function-kit-cells`).
A design run of the whole circuit with the long window (`make function-long`, tt, two samples) gave no wrong response bit, but one ring in each sample counted 2.2 to 3.9 counts from its frequency times the window, an error under the function row's rule, from pulling through vring (F27, in `signoff/pending`). At the 128-cycle window the model's native rate is 2.70 to 5.52 % over every bit. Its
uniqueness over the pairs that the challenge LFSR visits is 0.4979 to 0.4999. The model's pair
shift over supply, the median over its dies, is 0.070 to 0.377 pp, beside the supply bench's 0.142
to 1.216 pp counted as the macro counts (d2845ae). Two figures of the architecture are not met and stand in `signoff/pending` with their
reasons: the pulling of a close pair through vring (0.23 and 0.35 pp against 0.1 pp, design run)
and the regulator's rejection of vdd at the ff, 125 C, 1.62 V crossing (21.8 dB against 25 dB,
design run).

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`).
`make signoff` runs it on every configuration in `signoff/`, the macro's last.
`signoff/agoring_array.toml` judges the drawn array alone: DRC in KLayout and Magic, LVS in netgen, capacitance extraction and the
stopped array's power. `signoff/agoring_buffer.toml` holds the output buffer's bench, its three
rows of the project's own and its planted fault, so that the macro's configuration has two faults
and each fault's reruns get four of the eight cores. `signoff/agoring.toml` runs every bench at the locked corners and holds each
figure to the specification's limits in `signoff/agoring.limits.toml`. The last line of each run
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, with its reason. `bench/agoring_design.toml` adds the
design runs that CI does not make (pulling, the op-amp's range, the long window and the flip-flop's
parasitics), and is kept out of `signoff/` because every configuration there is run in CI. In the
last CI run of section 6 (commit d53122e) the array's and the buffer's configurations ended in
`SIGNOFF PASS` and the macro's in `SIGNOFF OPEN`: only temp_drift_skewed failed, and it is pending.

## 3. Set-up and use

`.ci/run` installs or checks everything the project uses. From Debian it installs make and
rsync if they are missing. From the machine image it requires ngspice 45 with d_cosim, Icarus
Verilog 13 (iverilog and vvp), Yosys with read_slang, OpenROAD, OpenSTA (sta), Magic, netgen,
KLayout, `signoff`, the stock OpenROAD flow scripts in `$FLOW_HOME` and the SKY130 PDK under
`$PDK_ROOT`. From pip it installs pytest, which runs the tests, and numpy, which the model and the
benches import; it also checks that `$PYTHON_EXE` has the klayout Python module, which the
layout script needs. `make plots` also needs matplotlib, which CI does not use. Two commands cover normal use, from the
repository root:

```
make function    # whole circuit at typical: trim search and the whole-circuit transient, with the routed counter on transistors beside it
make test        # pytest, the counter's Icarus test, the layout, and signoff run on every configuration
```

`bash .ci/run` is what CI runs. It checks the tools, installs what the tests use and then calls
`make test`.

Other targets are listed below.

| Target | Action |
|---|---|
| `make logic` | Icarus test of the pair counter |
| `make cosim-check` | one evaluation of the counter under ngspice's d_cosim, with digital rings |
| `make pytest` | trim search and measurement tests |
| `make layout` | draws build/gds/agoring_array.gds |
| `make ring-sweep` | ring frequency against vbias at three corners (design run, not in CI) |
| `make pulling` | one fixed pair alone and together, tt, two seeds (design run, not in CI) |
| `make function-long` | the whole circuit with the long window at tt, two samples (design run, not in CI, about an hour) |
| `make function-kit-cells` | the function bench at tt, two samples, with the synthesised counter on the kit's cell SPICE run whole (design run, not in CI) |
| `make convergence` | two uncoupled rings alone and together at five largest steps and two tolerance settings, tt (design run, not in CI) |
| `make flop-parasitics` | the kit's dfrtp_1 on its cell SPICE and on Magic's extraction, tt (design run, not in CI) |
| `make opamp-range` | the op-amp's follower error over the DAC window (design run, not in CI) |
| `make model` | the model bench at tt, two samples, in build/model |
| `make model-plot` | doc/plots/model_distance.png from the first sample of `make model` (needs matplotlib) |
| `make flow` | the OpenROAD flow of the pair counter |
| `make plots` | the ring sweep and doc/plots/ring_sweep.png |
| `python3 spice/agoring_dac.py` | regenerates spice/agoring_dac.spice |
| `$PYTHON_EXE layout/agoring_array_plot.py` | regenerates doc/plots/agoring_array_layout.png |

## 4. Repository

The folders are listed below.

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file, and the DAC's generator |
| layout/ | the array's layout script and its plot |
| bench/ | ngspice decks, the counter's d_cosim wrapper and the ring sweep plot |
| rtl/, tb/ | pair counter, its Icarus test, self-checking bench and reset test |
| flow/ | OpenROAD flow configuration of the counter and its script |
| agoring/ | trim search, model, command benches, deck pieces and the ngspice driver |
| signoff/ | configurations, the locked limits copy and the pending list |
| tests/ | pytest, its own cases in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, failure notes and plots |

## 5. Benches and CPU time

The times below are the wall times of each run in the clean-clone CI run of commit d53122e
(section 6), with nothing else on the machine but ten or more runs sharing its eight cores for
most of the spec stage, so they are times with every core busy. Every ngspice run is one thread,
so a bench's CPU time is at most its wall time, except in the model bench, whose two drawn macros
run at the same time, and the function bench at tt, whose counter run goes beside its
whole-circuit run. The trim, supply, function and model benches each run the trim search first,
because benches share no results, and each command bench's time-out is at least twice its longest
time.

| Bench | Kind | Time a run | Runs in CI | Time-out |
|---|---|---|---|---|
| psrr | deck, 16 codes | 0.4 to 0.9 min | 5 | default |
| loop | deck, 16 codes, three regulator cases with load steps | up to 3.6 min (7ce55e7) | 5 | default |
| startup | deck, two ramps and a release from zero current | up to 1.5 min (7ce55e7) | 5 | default |
| outbuf | deck, static buffers and one running ring (buffer configuration) | a few s | 3 | default |
| trim | command, search and each fixed pair at five temperatures | 11.5 to 15.4 min (d2845ae) | 10 | 45 min |
| supply | command, search and each fixed pair over the window at both supplies, two sessions | 31.2 to 35.6 min (d2845ae) | 6 | 75 min |
| function | command, search and 12.8 µs of the whole circuit; at tt also the flow, the extraction and the counter on transistors beside it | 32.8 to 35.5 min (d2845ae, KLU) | 6 | 120 min |
| model | command, search, two drawn macros side by side at seven conditions, noise, 1000 dies | 12.9 to 16.6 min (d2845ae) | 6 | 40 min |
| logic | command, Icarus self-checking bench and reset test | 0.7 min | 1 | 5 min |
| flow | command, OpenROAD flow of the counter | 13.8 min (d2845ae) | 1 | 30 min |
| ring_sweep | deck, design run | 1.2 to 1.6 min | 0 | |
| pulling | command, design run | about 8 min a sample | 0 | 40 min |
| function_kit_cells | command, design run, the synthesised counter on the kit's cell SPICE run whole | 27.4 and 26.8 min at tt (03c108e) | 0 | 240 min |
| convergence | command, design run, 50 runs of two uncoupled rings, four side by side | 4.9 min at tt (aa4d40e, alone on the machine), 1062 CPU-s | 0 | 90 min |

The loop and startup decks ran in the last minute of the spec stage, and their folders give no
start time apart from the psrr decks', so their times are those of commit 7ce55e7. At tt the
function bench runs the flow and extracts the counter's cells on a thread while the trim search
runs, then runs the whole circuit, which pauses at 2.82 µs so that the counter's run can start
beside it with the first pair's edges. The counter's run took 908.7 and 899.4 CPU-seconds in CI,
in 15 and 16 phases, and ended before the whole circuit's. Timeline of the macro's configuration
in that run, in minutes from the start of `.ci/run`: the six function runs and the model at tt
from 1.7; the model at slow_cold from 16.9 and at fast_hot from 33.7 (to 46.2); logic at 39.1;
flow 39.8 to 49.7; the function runs ended between 39.1 and 43.6; the ten trim runs 40.4 to
57.2; the supply runs 49.7 to 58.4; the decks 56.7 to 58.4; the spec stage ended at 65.1 (3804 s
in all). The faults stage ran from 65.1 to 83.2: the logic fault 0.8 min, the model fault 18.1 min.

The planted faults rerun their rows in copies of the project. The output buffer's fault stands in
a configuration of its own, so the macro's configuration has two faults and each fault's reruns get
four cores. The op-amp fault is aimed at the startup_settle row, whose five runs take one to three
minutes, in place of the model_agreement row, whose six model reruns took 17.5 minutes after the
spec stage in the run of commit d2845ae (datasheet section 14).

## 6. Continuous integration

`.ci/run` checks the tools, installs pytest and numpy, and runs `make test`: pytest, the counter's
Icarus test and logic benches, the layout script, and `signoff run` on every configuration in
`signoff/` (the array's, the output buffer's, then the macro's). Clean-clone CI runs, each with an
empty HOME and the shared documents beside it on an 8-core machine, are recorded here, with wall
time and CPU time (user and system time of `.ci/run`, from bash's `time`).

| Commit | Beside it | Wall time | CPU time | Verdicts |
|---|---|---|---|---|
| c90eb5e | nothing | 48.8 min | 214.0 CPU-min | array PASS, macro FAIL (F25), exit 2 |
| 9d9876a | two design runs of the long window, one core each | 50.9 min | 199.4 CPU-min | array PASS, macro OPEN, exit 0 |
| b95591c | nothing | 45.7 min | 197.4 CPU-min | array PASS, macro OPEN, exit 0 |
| 7ce55e7 | a design run of the function bench at tt (four ngspice processes) for its first 14 minutes | 95.6 min | 639.9 CPU-min | array PASS, buffer PASS, macro FAIL (F30), exit 2 |
| d53122e | nothing | 83.2 min | 576.2 CPU-min | array PASS, buffer PASS, macro OPEN, exit 0 |
| d2845ae | nothing for 86.6 minutes, then two design runs of the trim bench (up to eight ngspice processes) to the end | 114.0 min | 759.5 CPU-min | array PASS, buffer PASS, macro FAIL (F36, F37), exit 2 |

In the run of commit 7ce55e7 the routed counter's transistor run and the model bench at tt passed
their time-outs (failure F30). In the run of commit d53122e the routed counter runs in phases of
its moving cells and every bench finished within its time-out; the spec stage took 63.4 minutes
and the faults stage 18.1. That run is far over the aims of 30 minutes and 200 CPU-minutes, and
stands in `signoff/pending` with its figures.

In the run of commit d2845ae the trim and supply benches first counted the rings as the macro runs
them, and the macro's decks ran on KLU. It failed: two trim runs and two supply runs stopped
because vring was 1.01 to 1.14% from its target 220 ns after a pair's enable (F36), and the
op-amp fault was not caught, because one of its model reruns stopped in the trim search on a vring
1.02% off (F37). The trim bench's pairs and the trim search now count from 400 ns. Those changes
were run only as design runs, not through CI: the trim bench at tt with the pairs mended (2.00 and
2.49 %), the trim bench at slow_cold with both (0.83 and 0.90 %), and the model bench with the
op-amp fault planted at slow_cold with both, where model_agreement rose to 4.18 and 4.74 % and so
catches the fault. Timeline of that run in minutes from the start: the six
function runs and the model at tt from 1.8, the function runs ending at 34.6 to 37.3; the model at
slow_cold 18.1 to 34.0 and at fast_hot 33.7 to 48.3; logic 34.6 to 35.2; flow 34.7 to 48.5; the
ten trim runs 35.2 to 63.6 (11.5 to 15.4 minutes each); the six supply runs 48.7 to 93.9 (31.2
to 35.6 minutes each, 21.1 for one that stopped); the decks 63.4 to 85.3; the faults stage 94.0 to 114.0, the model fault 17.5
minutes.
