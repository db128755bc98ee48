# agoring

agoring is a hard macro on SKY130 that derives a chip-unique response bit from eight matched
current-starved ring oscillators, for the authentication block of an IoT sensor-node SoC. The
starving NFETs of every ring share one gate voltage near the zero-temperature-coefficient point of
nfet_01v8. A 4-bit resistor-string DAC on the 1.2 V reference sets that voltage, a two-stage Miller
op-amp buffers it, and a production trim picks the code that holds ring frequency flat from -40 to
125 C. A SystemVerilog pair counter enables two rings, counts both over 128 cycles of the 50 MHz
clock and returns the sign of the difference as the response bit.

```
 vref ──► trim DAC (res_high_po string, 16 taps) ──tap──► op-amp buffer ──bias_out──R_iso──┬──► vbias
 trim[3:0] ──┘                                              ▲ ibias                         C_dec
                                                beta multiplier + start-up
 vbias ──► 8 × [NAND(en) → INV → 5 starved stages] ──► 8 output buffers ──► ring_out[7:0]
 ring_en[7:0] ◄── pair counter ◄── ring_out[7:0], clk, rst_n, start, sel_a, sel_b, test_mode
                  pair counter ──► response, done, busy, error, count[11:0]
```

## 1. Results

The table below gives every row of the specification as it stands. Every figure comes from the
`signoff run` of CI on the schematic (no block is drawn yet), with the kit's mismatch models where
the row takes samples. The datasheet holds the block figures behind them.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| temp_drift | ≤ 5 % | 0.90 % tt, 0.66 % slow_cold, 0.71 % fast_hot | trim bench, three corners, schematic array | met on the schematic, array not drawn |
| supply_pair_shift | ≤ 0.3 pp | 1.18 to 1.87 pp | supply bench, three corners, two mismatch samples each, schematic | unmet, pending |
| psrr_dc | ≥ 30 dB | 75.8 dB worst code | psrr bench, slow_cold, schematic | met |
| psrr_50mhz | ≥ 20 dB | 33.7 dB worst code | psrr bench, fast_hot, schematic | met |
| function_tt | 0 bit errors | 0 (2 and 3 of 4 pairs decided) | function bench, tt, two mismatch samples, schematic | met |
| function | 0 bit errors | 0 (2 to 4 of 4 pairs decided) | function bench, three corners, two mismatch samples each, schematic | met |
| power | ≤ 300 µW | 85.9 to 88.4 µW | function bench, tt, two mismatch samples, schematic | met |
| loop_phase_margin | ≥ 45 deg | 74.1 deg worst code | loop bench, fast_hot, schematic | met |
| startup_settle | ≤ 20 µs | 0.96 µs | startup bench, slow_cold, schematic | met |
| uniqueness, model_agreement | | not built | model | pending |
| logic and flow rows | | not built | logic bench, reset test, flow | pending |

The power figure holds the analog macro only (supply and vref). The pair counter runs in Icarus
inside the transient, so its own power is not in the figure.

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It
runs every bench of `signoff/agoring.toml` at the locked corners and holds each figure to the
specification's limits in `signoff/agoring.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason.

## 3. Set-up and use

The machine image provides ngspice 45 with d_cosim, Icarus Verilog 13, the SKY130 PDK under
`$PDK_ROOT` and `signoff`. Python 3 and pytest are the only other requirements of the tests, and
`.ci/run` installs pytest. `make plots` also needs matplotlib, which CI does not use. Two commands cover normal use, from the repository root:

```
make function    # whole circuit at typical: trim search, then bias, array and counter in one transient
make test        # pytest, the counter's Icarus test, signoff run, and the pending list
```

`bash .ci/run` is what CI runs. It installs what the tests use and then calls `make test`.

Other targets are listed below.

| Target | Action |
|---|---|
| `make logic` | Icarus test of the pair counter |
| `make cosim-check` | one evaluation of the counter under ngspice's d_cosim, with digital rings |
| `make pytest` | trim search and measurement tests |
| `make ring-sweep` | ring frequency against vbias at three corners (design step, not in CI) |
| `make plots` | the ring sweep and doc/plots/ring_sweep.png |
| `python3 spice/agoring_dac.py` | regenerates spice/agoring_dac.spice |

## 4. Repository

The folders are listed below.

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file, and the DAC's generator |
| bench/ | ngspice decks, the counter's d_cosim wrapper and the ring sweep plot |
| rtl/, tb/ | pair counter and its Icarus test |
| agoring/ | trim search, command benches and the ngspice driver |
| signoff/ | configuration, the locked limits copy and the pending list |
| tests/ | pytest |
| doc/ | datasheet, design review, failure notes and plots |

## 5. Benches and CPU time

Each bench below was timed once at one corner with `time signoff sim`, on one core a run. The
trim, supply and function benches each run the trim search first, because benches share no
results.

| Bench | Kind | Corner | CPU time a run | Runs in CI |
|---|---|---|---|---|
| ring_sweep | deck | tt | 46 s | 0 |
| psrr | deck, 16 codes | tt | 17 s | 3 |
| loop | deck, 16 codes | tt | 20 s | 3 |
| startup | deck, two ramps | tt | 19 s | 3 |
| trim | command, search and array at five temperatures | tt | 5.2 min | 3 |
| supply | command, search and array at two supplies | tt | 4.7 min | 6 |
| function | command, search and 12.8 µs of the whole circuit | fast_hot | 12.5 min | 6 |

The function bench is the longest run, and fast_hot is its slowest corner. The whole CI run is
timed in section 6.

## 6. Continuous integration

`.ci/run` runs `make test`. `signoff run` takes every row at its corners, so the trim bench runs
three times and the supply and function benches six times each. The whole run took 19.8 minutes
on 8 cores (123 CPU-minutes) and ended in `SIGNOFF OPEN`, with every failed item on the pending
list. In that run the function bench at fast_hot took 14.3 and 13.7 minutes of wall time with eight
runs sharing the machine, against 12.5 CPU-minutes when timed alone.
