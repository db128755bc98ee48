# agoring

agoring is a hard macro on SKY130 that derives a chip-unique response bit from eight matched
current-starved ring oscillators, for the authentication block of an IoT sensor-node SoC. The
starving NFETs of every ring share one gate voltage near the zero-temperature-coefficient point of
nfet_01v8. A 4-bit resistor-string DAC on the 1.2 V reference sets that voltage, a two-stage Miller
op-amp buffers it, and a production trim picks the code that holds ring frequency flat from -40 to
125 C. A SystemVerilog pair counter enables two rings, counts both over 128 cycles of the 50 MHz
clock and returns the sign of the difference as the response bit.

```
 vref ──► trim DAC (res_high_po string, switch tree) ──tap──► op-amp buffer ──R_iso──┬──► vbias
 trim[3:0] ──┘                                                   ▲ ibias              C_dec
 vref ──► ring-supply regulator (agoring_ldo, divider 79/60) ──► vring 1.58 V ── C_ring
                        beta multiplier + start-up (ibias, ibias_ldo)
 vbias, vring ──► 8 × [NAND(en) → INV → 5 starved stages] ──► 8 output buffers ──► ring_out[7:0]
 ring_en[7:0] ◄── pair counter ◄── ring_out[7:0], clk, rst_n, start, sel_a, sel_b, test_mode
                  pair counter ──► response, done, busy, error, count[11:0]
```

The rings, their NANDs and the first inverter of each output buffer run from vring, which the
regulator holds at vref times 79/60. The ring array is drawn and extracted, and every bench that
holds it simulates the extraction.

## 1. Results

The table below gives every row of the specification as it stands, from the CI run recorded in
section 6, with the kit's mismatch models where the row takes samples. A figure from the
extracted array says so; the blocks around the array are schematic. The datasheet holds the block
figures behind them.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| temp_drift | ≤ 5 % | 1.79 to 2.19 % tt, 0.95 to 0.97 % slow_cold, 3.89 to 4.03 % fast_hot | trim bench, extracted array, three corners, two samples each | met |
| supply_pair_shift | ≤ 0.3 pp | 0.066 to 0.190 pp | supply bench, extracted array, three corners, two samples each | met |
| psrr_dc | ≥ 30 dB | 71.7 dB worst code | psrr bench, slow_cold, schematic bias block | met |
| psrr_50mhz | ≥ 20 dB | 33.6 dB worst code | psrr bench, fast_hot, schematic bias block | met |
| function_tt | 0 bit errors | 0 (3 of 4 pairs decided) | function bench, tt, two samples, extracted array | met |
| function | 0 bit errors | 0 (3 of 4 pairs decided in each run) | function bench, three corners, two samples each, extracted array | met |
| power | ≤ 300 µW | 130.8 to 132.7 µW | function bench, tt, two samples, extracted array | met |
| loop_phase_margin | ≥ 45 deg | 74.3 deg worst code | loop bench, fast_hot, schematic bias block | met |
| regulator_phase_margin | ≥ 45 deg | 64.1 deg, no ring running | loop bench, fast_hot, schematic regulator | met |
| startup_settle | ≤ 20 µs | 9.82 µs | startup bench, slow_cold, schematic | met |
| logic_failures | 0 | 0 (37 directed cases, 1500 random runs) | logic bench (Icarus, self-checking) | met |
| logic_reset_unknowns | 0 | 0 (24 bits at 91 points) | logic bench (Icarus reset test) | met |
| flow_violations | 0 | 0 | flow bench (OpenROAD, sky130_fd_sc_hd) | met |
| flow_setup_slack | ≥ 0 ns | 1.165 ns (ring 6, slow corner) | flow bench, slow and fast corners, 5% derate | met |
| flow_hold_slack | ≥ 0 ns | 0.155 ns (reset removal, fast corner) | flow bench, slow and fast corners, 5% derate | met |
| uniqueness | 0.45 to 0.55 | 0.4949 to 0.4982 | model bench, 1000 model dies from the extracted array's rings, three corners, two samples each | met |
| model_agreement | ≤ 2 % | 0.71 to 1.75 % | model bench, extracted array, three corners, two samples each | met |
| ber_native (stretch) | ≤ 1 % | 0 to 0.0097 % | model bench, three corners, two samples each | met |
| ber_worst (stretch) | ≤ 5 % | 0.50 to 13.7 % | model bench, three corners, two samples each | missed at fast_hot (8.4 and 13.7 %), pending |

Four rows of the project's own are met in the same runs: the output buffer's static current from
vdd (0.020 µA at fast_hot, at most 1 µA), its duty cycle at the counter's input (46.6 to 48.1 %,
40 to 60 %) and, in the array's own configuration, the stopped array's power from vring (0.148 µW
at fast_hot, at most 0.8 µW). The power figure holds the analog macro only (vdd and vref), because
the pair counter runs in Icarus inside the transient. The model's pair shift over supply, the median
over its dies, is 0.068 to 0.209 pp, beside the supply bench's 0.066 to 0.190 pp. The stretch row
ber_worst, which gates nothing, misses its 5 % at fast_hot and stands in `signoff/pending`. Two
figures of the architecture are not met and
stand in `signoff/pending` with their reasons: the pulling of a close pair through vring (0.23 and
0.35 pp against 0.1 pp, design run) and the regulator's rejection of vdd at the ff, 125 C, 1.62 V
crossing (21.8 dB against 25 dB, design run).

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`).
`make signoff` runs it on both configurations in `signoff/`. `signoff/agoring_array.toml` judges
the drawn array alone: DRC in KLayout and Magic, LVS in netgen, capacitance extraction and the
stopped array's power. `signoff/agoring.toml` runs every bench at the locked corners and holds each
figure to the specification's limits in `signoff/agoring.limits.toml`. The last line of each run
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, with its reason. `signoff/agoring_design.toml` adds the
design runs that CI does not make (pulling and the op-amp's range). In the CI run of section 6
both configurations ended in `SIGNOFF PASS`.

## 3. Set-up and use

The machine image provides ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen, KLayout, the
SKY130 PDK under `$PDK_ROOT` and `signoff`. The layout script needs the klayout Python module of
`$PYTHON_EXE`. pytest is the only other requirement of the tests, and `.ci/run` installs it.
`make plots` also needs matplotlib, which CI does not use. Two commands cover normal use, from the
repository root:

```
make function    # whole circuit at typical: trim search, then bias, array and counter in one transient
make test        # pytest, the counter's Icarus test, the layout, and signoff run on both configurations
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

The times below are the wall times of each run in the CI run of commit fa4e2d6 (section 6), the
slower of the last two, in which eight or more
runs shared the eight cores for most of its time, so they are times with every core busy. Every
ngspice run is one thread, so its CPU time is at most its wall time. The trim, supply, function and
model benches each run the trim search first, because benches share no results, and each command
bench's time-out is at least twice its longest time here.

| Bench | Kind | Time a run | Runs in CI | Time-out |
|---|---|---|---|---|
| psrr | deck, 16 codes | 15 to 18 s | 3 | default |
| loop | deck, 16 codes, three regulator cases with load steps | 55 to 59 s | 3 | default |
| startup | deck, two ramps and a release from zero current | 23 to 25 s | 3 | default |
| outbuf | deck, static buffers and one running ring | 3 s | 3 | default |
| trim | command, search and array at five temperatures | 2.5 to 2.7 min | 6 | 20 min |
| supply | command, search and array at two supplies | 2.4 to 3.1 min | 6 | 15 min |
| function | command, search and 12.8 µs of the whole circuit | 8.1 to 8.8 min | 6 | 40 min |
| model | command, search, two drawn macros at seven conditions, noise, 1000 dies | 6.0 to 6.4 min | 6 | 15 min |
| logic | command, Icarus self-checking bench and reset test | 7 s | 1 | 5 min |
| flow | command, OpenROAD flow of the counter | 4.6 min | 1 | 20 min |
| array DRC, LVS, extraction, array_idle | analog configuration | a few seconds | 1 | default |
| ring_sweep | deck, design run | 1.2 to 1.6 min | 0 | |
| pulling | command, design run | about 8 min a sample | 0 | 40 min |

The planted faults rerun their rows in copies of the project. Their cost in the same CI run is
listed below, as wall time, which bounds their CPU time.

| Fault | Reruns | Time |
|---|---|---|
| layout_short_bias_comb (array configuration) | LVS of the array | 1 s |
| circuit_short_buffer_pmos | outbuf at three corners | 7 s in all |
| logic_settle_one_long | logic bench | 5 s |
| circuit_standard_vt_mirror | model bench at three corners, two samples each | 5.1 to 5.8 min a run, 34 min in all |

## 6. Continuous integration

`.ci/run` checks the tools, installs pytest and runs `make test`: pytest, the counter's Icarus
test and logic benches, the layout script, `signoff run` on the array's configuration and then on
the macro's. The last CI run, of commit cb66fa5 on a clean clone with an empty HOME on an 8-core
machine with nothing else running, took 34.3 minutes of wall time and 153.8 CPU-minutes (user and
system time of its own processes, from bash's `time`), against the budget of 45 minutes and 200
CPU-minutes. Of its wall time, the macro's spec check took 17.1 minutes and its faults 17.0
minutes, mostly the op-amp fault's model runs, two at a time; its model runs took 5.9 to 6.1
minutes. The run before it, of commit fa4e2d6, whose times fill section 5, took 35.6 minutes and
163.7 CPU-minutes. Both gave the same figure for every row and ended in `SIGNOFF PASS` for the
array and `SIGNOFF PASS` for the macro; `signoff/pending`, which CI prints last, holds only rows of
the project's own (the ber_worst stretch row, the pulling run and the regulator's rejection at one
crossing), under which no locked row fails. The commit between them only restructures code of the
model bench and its plot script. The commits after cb66fa5 change only documents and comments.
