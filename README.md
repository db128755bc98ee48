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
where the row takes samples. Every figure comes from the clean-clone CI run of commit 306f51a
(section 6), whose verdict was SIGNOFF OPEN: every row that failed in it stands in
`signoff/pending`. A figure from the extracted array says so; the blocks around the array are
schematic. The datasheet holds the block figures behind them.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| temp_drift | ≤ 5 % | 1.66 and 2.33 % (tt), 0.83 and 0.90 % (slow_cold), 4.05 and 4.76 % (fast_hot) | trim bench, extracted array, three corners, two samples each, each fixed pair with the other rings stopped, counted from 400 ns after its enable | met |
| temp_drift_skewed | ≤ 5 % | 5.59 and 5.97 % at sf, 1.06 and 0.89 % at fs | trim bench, extracted array, sf and fs, two samples each | missed at sf, pending |
| supply_pair_shift | ≤ 0.3 pp | 0.171 and 0.124 pp (tt), 0.334 and 0.142 pp (slow_cold), 0.070 pp (fast_hot sample 1); fast_hot sample 2 failed on vring at 1.62 V (1.10 %, F38) | supply bench, extracted array, each fixed pair over the 128-cycle window at both supplies | missed, pending |
| psrr_dc | ≥ 30 dB | 71.7 dB worst code | psrr bench, five corners (worst slow_cold), schematic bias block | met |
| psrr_50mhz | ≥ 20 dB | 33.6 dB worst code | psrr bench, five corners (worst fast_hot), schematic bias block | met |
| function_tt | 0 bit errors | 0 in both samples (3 of 4 pairs decided in each run) | function bench, tt, two samples, extracted array | met |
| function | 0 bit errors | 0 in every run (3 of 4 pairs decided in each) | function bench, three corners, two samples each, extracted array | met |
| power | ≤ 300 µW | 257.2 and 254.5 µW: analog 131.8 and 129.9 µW, counter 125.4 and 124.6 µW | function bench, tt, two samples, extracted array, routed counter on Magic-extracted cells with its SPEF wires | met |
| loop_phase_margin | ≥ 45 deg | 73.7 deg worst code (fs) | loop bench, five corners, schematic bias block | met |
| regulator_phase_margin | ≥ 45 deg | 64.1 deg, no ring running | loop bench, five corners (worst fast_hot), schematic regulator | met |
| startup_settle | ≤ 20 µs | 9.82 µs | startup bench, five corners (worst slow_cold), schematic | met |
| logic_failures | 0 | 0 (55 directed evaluations and 8 directed loads, 1500 random evaluations and 223 random loads) | logic bench (Icarus, self-checking) | met |
| logic_reset_unknowns | 0 | 0 (24 bits at 163 points) | logic bench (Icarus reset test) | met |
| flow_violations | 0 | 0 | flow bench (OpenROAD, sky130_fd_sc_hd) | met |
| flow_setup_slack | ≥ 0 ns | 2.653 ns | flow bench, slow and fast corners, 5% derate | met |
| flow_hold_slack | ≥ 0 ns | 0.303 ns | flow bench, slow and fast corners, 5% derate | met |
| uniqueness | 0.45 to 0.55 | 0.4997 to 0.4998 | model bench, 1000 model dies from the extracted array's rings, three corners, two samples each | met |
| model_agreement | ≤ 2 % | 0.43 to 1.31 % | model bench, extracted array, three corners, two samples each | met |
| ber_native (stretch) | ≤ 1 % | 0.70 to 1.56 % | model bench, every bit at the 1024-cycle window, three corners, two samples each | missed at slow_cold (1.56 and 1.12 %), pending |
| ber_worst (stretch) | ≤ 5 % | 4.66 to 15.49 % | model bench, every bit at the 1024-cycle window, three corners, two samples each | missed in five of six runs, pending |

Four rows of the project's own are met in the same runs: the output buffer's static current from
vdd (0.020 µA at fast_hot, at most 1 µA), its duty cycle at the counter's input (46.6 to 48.1 %,
40 to 60 %) and, in the array's own configuration, the stopped array's power from vring. With one
pair running the analog macro draws 131.8 and 129.9 µW at tt (vdd 122.1 and 120.3 µW, vref 9.6 µW),
93.9 and 92.5 µW at slow_cold and 189.7 and 184.9 µW at fast_hot. The counter is simulated on
transistors at tt alone, where the power row judges it, beside the whole-circuit run and from the
first pair's measured edges, with every input driven through 100 Ω and 2 fF. It is the netlist
that the OpenROAD flow routes in the bench's own folder, on Magic's extraction of the kit's layout
of each cell it uses, with junctions, and with each routed net's SPEF capacitance to ground (1103
cells, 13228 transistors, 3.8 pF of routed wire). It draws 125.4 and 124.6 µW in the CI run, where
OpenSTA on the same slice's activity from Icarus gives 113.8 and 113.3 µW. The run goes in phases
of the cells whose pins move (failures F31 and F32): 15 and 16 phases, 160 of the 1103 cells over
the slice, with the 943 resting cells' leakage (0.12 µW) added. It took 907.9 and 939.3 CPU-seconds
in CI, against the aim of 5 CPU-minutes (pending); on a scratch pair of runs with mismatch off the
phased run drew 126.99 µW in 11.8 CPU-minutes and the whole routed netlist from reset 126.90 µW in
45.0. On the kit's cell SPICE, which has no junctions and no wires, the synthesised counter drew
52.6 and 52.3 µW (design run of commit 03c108e, now `make function-kit-cells`).
A design run of the whole circuit with the long window (`make function-long`, tt, two samples) gave no wrong response bit, but one ring in each sample counted 2.2 to 3.9 counts from its frequency times the window, an error under the function row's rule, from pulling through vring (F27, in `signoff/pending`). At the 128-cycle window the model's native rate is 2.80 to 5.53 % over every bit. Its
uniqueness over the pairs that the challenge LFSR visits is 0.4994 to 0.4999. The model's pair
shift over supply, the median over its dies, is 0.101 to 0.364 pp, beside the supply bench's 0.070
to 0.334 pp counted as the macro counts. Two figures of the architecture are not met and stand in `signoff/pending` with their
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

The times below are the wall times of each run in the clean-clone CI run of commit 306f51a
(section 6), with nothing else on the machine but ten or more runs sharing its eight cores for
most of the spec stage, so they are times with every core busy. Every ngspice run is one thread,
so a bench's CPU time is at most its wall time, except in the model bench, whose two drawn macros
run at the same time, the trim and supply benches, which run two sessions side by side, and the
function bench at tt, whose counter run goes beside its whole-circuit run. The trim, supply,
function and model benches each run the trim search first, because benches share no results, and
each command bench's time-out is at least twice its longest time.

| Bench | Kind | Time a run | Runs in CI | Time-out |
|---|---|---|---|---|
| psrr | deck, 16 codes | 0.8 to 1.3 min | 5 | default |
| loop | deck, 16 codes, three regulator cases with load steps | 3.5 to 4.6 min | 5 | default |
| startup | deck, two ramps and a release from zero current | 0.8 to 2.2 min | 5 | default |
| outbuf | deck, static buffers and one running ring (buffer configuration) | a few s | 3 | default |
| trim | command, search and each fixed pair at five temperatures, two sessions | 19.4 to 23.4 min | 10 | 50 min |
| supply | command, search and each fixed pair over the window at both supplies, two sessions | 25.5 to 36.2 min; 20.2 for one that stopped | 6 | 75 min |
| function | command, search and 12.8 µs of the whole circuit; at tt also the flow, the extraction and the counter on transistors beside it | 29.0 to 34.3 min | 6 | 120 min |
| model | command, search, two drawn macros side by side at seven conditions, noise, 1000 dies | 14.1 to 18.0 min | 6 | 40 min |
| logic | command, Icarus self-checking bench and reset test | 0.5 min | 1 | 5 min |
| flow | command, OpenROAD flow of the counter | 9.1 min | 1 | 30 min |
| ring_sweep | deck, design run | 1.2 to 1.6 min | 0 | |
| pulling | command, design run | about 8 min a sample | 0 | 40 min |
| function_kit_cells | command, design run, the synthesised counter on the kit's cell SPICE run whole | 27.4 and 26.8 min at tt (03c108e) | 0 | 240 min |
| convergence | command, design run, 50 runs of two uncoupled rings, four side by side | 4.9 min at tt (aa4d40e, alone on the machine), 1062 CPU-s | 0 | 90 min |

At tt the function bench runs the flow and extracts the counter's cells on a thread while the trim
search runs, then runs the whole circuit, which pauses at 2.82 µs so that the counter's run can
start beside it with the first pair's edges. The counter's run took 907.9 and 939.3 CPU-seconds in
the CI run of commit 306f51a and ended before the whole circuit's. Timeline of the macro's
configuration in that run, in minutes from the start of `.ci/run`: the six function runs and the
model at tt from 1.2, the function runs ending at 30.3 to 35.6; the model at slow_cold 15.3 to
33.6 and at fast_hot 30.3 to 48.4; logic 32.6 to 33.0; flow 32.6 to 41.7; the ten trim runs 33.0
to 75.3; the six supply runs 54.2 to 95.3; the psrr decks 74.4 to 77.7, the loop decks 77.2 to
89.3 and the startup decks 86.3 to 90.9; the spec stage ended at 95.3 (5644 s in all) and the
faults stage ran from 95.3 to 96.5, the op-amp fault's five start-up reruns 1.2 minutes and the
logic fault 0.4. From minute 90.9 only the last supply runs were left. Every trim search took 32
runs of the reference ring, where the bisecting search of the run of commit b451bcb took 18 to 22.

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
| b451bcb | nothing | 89.6 min | 667.9 CPU-min | array PASS, buffer PASS, macro OPEN, exit 0 |
| 88997b4 | nothing | 95.2 min | 725.7 CPU-min | array PASS, buffer PASS, macro FAIL (F39), exit 2 |
| 306f51a | nothing | 96.5 min | 729.8 CPU-min | array PASS, buffer PASS, macro OPEN, exit 0 |

In the run of commit 7ce55e7 the routed counter's transistor run and the model bench at tt passed
their time-outs (failure F30). In the run of commit d53122e the routed counter runs in phases of
its moving cells and every bench finished within its time-out; the spec stage took 63.4 minutes
and the faults stage 18.1. That run is far over the aims of 30 minutes and 200 CPU-minutes, and
stands in `signoff/pending` with its figures.

In the run of commit d2845ae the trim and supply benches first counted the rings as the macro runs
them, and the macro's decks ran on KLU. It failed: two trim runs and two supply runs stopped
because vring was 1.01 to 1.14% from its target 220 ns after a pair's enable (F36), and the
op-amp fault was not caught, because one of its model reruns stopped in the trim search on a vring
1.02% off (F37). Its spec stage took 94.0 minutes and its faults stage 20.0.

The run of commit b451bcb is the first through CI with the trim bench's pairs and the trim search
counted from 400 ns, and with the op-amp fault aimed at the start-up bench. Every trim run gave a
value, the faults stage took 1.4 minutes in place of 20.0, and the whole run 89.6 minutes, within
CI's limit of 120 but three times its aim of 30 minutes and 200 CPU-minutes (`ci_time` in
`signoff/pending`). The two supply runs that stopped in the run of d2845ae stopped again, vring
being 1.01 and 1.09% off inside the window at 1.62 V (F36).

Commit 88997b4 doubled the regulator's error-amplifier tail and widened its mirror load, so that
vring settles within 1% before the counter's window opens (F38). In its CI run every supply run
gave a figure (0.263 to 0.431 pp), but the counter's transistor run at tt sample 1 stopped on a
convergence failure (F39), so the function and power rows had no figure there and the macro
failed. The change was reverted, and the regulator's settling stands in `signoff/pending`.

Commit 306f51a counts every code at the trim's second insertion, in place of a bisection that
counted only the end codes where the hot-minus-cold difference kept its sign (F40). In its CI run
every trim search took 32 runs in place of 18 to 22, the trim runs took 19.4 to 23.4 minutes in
place of 15.6 to 17.8, and the whole run 96.5 minutes and 729.8 CPU-minutes against 89.6 and 667.9
for commit b451bcb. The supply run at fast_hot sample 2 stopped on a vring 1.10% off at 1.62 V
(F38), and the one at tt sample 2 gave a figure. Its figures are in section 1 and its timeline in
section 5. The commits after it change the trim bench's time-out and the documents.
