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

@RESULTS

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`).
`make signoff` runs it on both configurations in `signoff/`. `signoff/agoring_array.toml` judges
the drawn array alone: DRC in KLayout and Magic, LVS in netgen, capacitance extraction and the
stopped array's power. `signoff/agoring.toml` runs every bench at the locked corners and holds each
figure to the specification's limits in `signoff/agoring.limits.toml`. The last line of each run
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, with its reason. `signoff/agoring_design.toml` adds the
design runs that CI does not make (pulling and the op-amp's range).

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
| rtl/, tb/ | pair counter and its Icarus test |
| agoring/ | trim search, command benches, deck pieces and the ngspice driver |
| signoff/ | configurations, the locked limits copy and the pending list |
| tests/ | pytest, with its own cases in tests/cases/ |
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
