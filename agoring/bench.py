# ==============================================================================
# bench.py        Command benches: trim, supply, function, pulling and model
# ==============================================================================
"""Command benches that need a trim code. Each one that needs the picked code
runs the trim search on the schematic reference ring first, because benches
share no results, and then simulates the array or the whole circuit at that
code."""

import itertools
import math
import queue
import re
import sys
import threading

import numpy

from agoring import (array_runs, convergence, counter_power, evaluation, model, routed_counter,
                     trim, waveform, whole)
from agoring.array_runs import (SLOWEST_PERIOD_S, SUPPLY_V, Array, Rings, array_deck,
                                largest_error_after_pct, ring_selects)
from agoring.decks import (ENABLE_NS, INPUT_LOAD, MACROS, MISMATCH_OFF, PAIRS, RINGS, STEP_NS,
                           alter_code, count_of, enable_source, reference_ring_loads,
                           supply_sources, trim_sources, vring_target)
from agoring.ngspice import (Session, SimulationError, corner_from_environment, parse, preamble,
                             require, subcircuit_capacitors)

CODES = range(16)
COLD_C = -40.0
HOT_C = 125.0
DRIFT_TEMPS_C = (-40.0, 0.0, 27.0, 85.0, 125.0)
PULLING_CODE = 8

# ------------------------------------------------------------------------------
# Reference ring for the trim search
# ------------------------------------------------------------------------------


def reference_deck(corner):
    """The schematic reference ring with the real DAC, op-amp, regulator and
    beta multiplier, its own output buffer and the counter's input load."""
    lines = [preamble(corner, "reference ring for the trim search")]
    lines += supply_sources(corner.vdd, corner.vref)
    lines += trim_sources(corner.vdd, 0)
    lines += enable_source("en")
    lines += [
        "xbias vref t0 t1 t2 t3 bias_out bias_out reg_div reg_div vbias vring vdd 0 agoring_bias",
        "xring en vbias ring vring 0 agoring_ring",
        "xbuffer ring out vring vdd 0 agoring_outbuf",
        f"cinput out 0 {INPUT_LOAD}",
    ]
    lines += reference_ring_loads("xring", "ring", "xbuffer", "out")
    lines.append(".option klu")
    return "\n".join(lines + [".end", ""])


def nearest_period(periods, code):
    """The period last measured at the code nearest to code, the lower one on
    a tie, or None before any."""
    if not periods:
        return None
    return periods[min(periods, key=lambda known: (abs(known - code), known))]


# The reference ring is counted where the drift's pairs are, once vring has
# settled after the ring's start: from 200 ns vring was up to 0.86% from its
# target, and 1.02% at slow_cold with the op-amp fault planted (failure F37).
TRIM_COUNTING = array_runs.PAIR_COUNTING


class ReferenceRing:
    def __init__(self, corner, session):
        self.corner = corner
        self.session = session
        self.rings = Rings(session, ["v(vring)"], counting=TRIM_COUNTING)
        self.periods = {}
        self.vring_error_pct = 0.0
        session.send(["save v(out) v(vring)"])

    def reading(self, temp, code):
        self.session.send([f"set temp = {temp}"] + alter_code(code, self.corner.vdd))
        plot, frequencies, waves = self.rings.counted(["out"], self.corner.vdd,
                                                      nearest_period(self.periods, code))
        self.periods[code] = 1.0 / frequencies["out"]
        times, values = waves
        error = largest_error_after_pct(times, values["v(vring)"],
                                        vring_target(self.corner.vref), TRIM_COUNTING.start)
        if error > array_runs.VRING_LIMIT_PCT:
            raise SimulationError(f"trim search: vring is {error:.2f}% from its target while "
                                  f"the reference ring is counted at code {code}, {temp:g} C")
        self.vring_error_pct = max(self.vring_error_pct, error)
        return trim.Reading(count_of(frequencies["out"]), plot)


def trim_search(corner):
    """Production trim on the reference ring: all codes cold, then all codes
    hot, in one session. Returns the result and the slower of the ring's cold
    and hot periods at the picked code."""
    with Session(corner, "trim_search", reference_deck(corner)) as session:
        ring = ReferenceRing(corner, session)
        stored = trim.first_insertion(lambda code: ring.reading(COLD_C, code), CODES)
        cold = dict(ring.periods)
        hot = {}

        def hot_reading(code):
            hot[code] = ring.reading(HOT_C, code)
            return hot[code]

        picked = trim.second_insertion(stored, hot_reading, CODES)
    print(f"note: cold counts {[stored[code] for code in CODES]}, hot counts "
          f"{[hot[code].count for code in picked.measured_codes]}, spread {picked.spread} at "
          f"code {picked.code}{'' if picked.bracketed else ', not bracketed'}")
    print(f"note: trim search in {session.runs} runs, {ring.rings.retries} of them retries; "
          f"vring within {ring.vring_error_pct:.3f}% of its target while counted")
    return picked, max(cold[picked.code], ring.periods[picked.code])

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def in_mhz(frequencies):
    """Frequencies in Hz as one line of MHz figures for a note."""
    return " ".join(f"{frequency / 1e6:.3f}" for frequency in frequencies)


def temperature_drift_pct(rows, temps):
    """Largest |f(T)/f(27 C) - 1| of any ring, in percent."""
    reference = rows[temps.index(27.0)]
    worst = 0.0
    for row in rows:
        for frequency, nominal in zip(row, reference):
            worst = max(worst, abs(frequency / nominal - 1.0) * 100.0)
    return worst


def fraction_pct(frequency_a, frequency_b):
    return (frequency_a - frequency_b) / ((frequency_a + frequency_b) / 2) * 100.0


def pair_shift_pp(low, high):
    """Largest change of a fixed pair's fractional difference between supplies."""
    worst = 0.0
    for ring_a, ring_b in PAIRS:
        shift = fraction_pct(high[ring_a], high[ring_b]) - fraction_pct(low[ring_a], low[ring_b])
        worst = max(worst, abs(shift))
    return worst


def closest_pair(frequencies):
    """The fixed pair whose rings differ least, the first one on a tie."""
    return min(PAIRS, key=lambda pair: abs(fraction_pct(frequencies[pair[0]],
                                                        frequencies[pair[1]])))


def pulling_shift_pp(alone, together, pair):
    """Change of the pair's fractional difference from alone to together."""
    ring_a, ring_b = pair
    return abs(fraction_pct(together[ring_a], together[ring_b])
               - fraction_pct(alone[ring_a], alone[ring_b]))

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
# Two macros give sixteen independently drawn rings, each macro on its own
# bias block and regulator, so no regulator carries more than its own eight
# rings. Each macro runs in a session of its own: in one deck the edges of
# sixteen rings would set the time steps of both macros, and a run would cost
# about four times one macro's. ngspice keeps the first seed that a deck gives,
# so a seed ahead of the kit header's gives the second macro a draw of its
# own, from the sample's seed plus MACRO_SEED_STEP. The two sessions run at the
# same time, one thread each, and each macro starts from its own copy of the
# loads that the nominal array measured, so neither depends on how far the
# other has got.
#
# Eight rings starting at once pull vring down by about 4%, and it takes
# 300 ns at 1.8 V and 500 ns at 1.62 V to come back within 1%, with the
# rings' frequencies behind it. The model decks therefore hold a stand-in
# load on vring, set to the rings' current expected from the runs before, that
# is released as the enables rise, so the regulator never sees the step. The
# rings are then settled 100 ns after the enable, and counting starts at the
# first edge after that. Every run fails unless vring stays within 1% of its
# target from there to the end of the run.
#
# Eight drawn rings pull each other through vring at their beat frequencies,
# which moves a frequency counted over 20 periods by 0.1 to 0.2% and over 40
# by 0.07 to 0.15%. The fit extrapolates the first macro's 0, 27 and 85 C
# points to -40 and 125 C with about five times that error, so those three
# runs count 40 periods and every other drawn run 20. The array without
# mismatch has no beat and counts 10. Every run is sized from the slowest ring
# of the run before, or the first from the trim search's period, so it carries
# a smaller margin than a search does.
FIT_TEMPS_C = (0.0, 27.0, 85.0)
JUDGED_TEMPS_C = (-40.0, 125.0)
NOMINAL_VDD = 1.8
MACRO_SEED_STEP = 1000
MODEL_SETTLE_NS = 100.0
MODEL_MARGIN = 1.1


def model_counting(periods):
    return waveform.Counting(start=(ENABLE_NS + MODEL_SETTLE_NS) * 1e-9, skip=0,
                             periods=periods, margin=MODEL_MARGIN,
                             slowest_period=SLOWEST_PERIOD_S)


MODEL_COUNTING = model_counting(20)
FIT_COUNTING = model_counting(40)
NOMINAL_COUNTING = model_counting(10)
PROBE_NS = 100.0
NOISE_FILE = "model_noise.txt"
POPULATION_FILE = "model_population.json"
NOISE_START_HZ = 1.0
NOISE_STOP_HZ = 10e9
NOISE_POINTS = 20
INTEGRATED = re.compile(r"^integrated noise(\d+)\s*$", re.MULTILINE)


def macro_seed(corner, macro):
    """The seed that a macro of the model draws from; None keeps the kit
    header's own, the sample's."""
    return None if macro == 0 else corner.seed + MACRO_SEED_STEP * macro


def model_deck(corner, code, macro=None):
    """A drawn macro of the model, or with macro None the array without
    mismatch. The bias block and the array are wired as in agoring_top, with
    a current sense in vring between them and the stand-in load on vring."""
    if macro is None:
        lines = [preamble(corner, "array without mismatch for the model"), MISMATCH_OFF]
    else:
        lines = [preamble(corner, f"drawn macro {macro} for the model",
                          macro_seed(corner, macro))]
    lines += supply_sources(corner.vdd, corner.vref)
    lines += trim_sources(corner.vdd, code)
    lines += ring_selects()
    enables = " ".join(f"en{ring}" for ring in RINGS)
    outputs = " ".join(f"out{ring}" for ring in RINGS)
    lines += [
        "xbias vref t0 t1 t2 t3 bias_out bias_out reg_div reg_div vbias vring vdd 0 agoring_bias",
        "vsense vring vring_array dc 0",
        f"xarray {enables} vbias {outputs} vring_array vdd 0 agoring_array",
        "vstandin standin 0 dc 0",
        "bstandin vring 0 i = v(standin) * (1 - v(en0_drive) / v(vdd_pad))",
    ]
    lines += [f"cinput{ring} out{ring} 0 {INPUT_LOAD}" for ring in RINGS]

    # KLU takes about a fifth less CPU time than the default solver on the
    # array. It is kept out of the noise deck, where it fails.
    lines.append(".options klu")
    return "\n".join(lines + [".end", ""])


def model_conditions(macro):
    """(temperature, supply, counting) of each run of a macro, in order,
    27 C at 1.8 V first, so that every run has a load measured before it."""
    fits = FIT_COUNTING if macro == 0 else MODEL_COUNTING
    conditions = [(model.NOMINAL_TEMP_C, NOMINAL_VDD, fits)]
    conditions += [(temp, NOMINAL_VDD, fits) for temp in FIT_TEMPS_C
                   if temp != model.NOMINAL_TEMP_C]
    if macro == 0:
        conditions += [(temp, NOMINAL_VDD, MODEL_COUNTING) for temp in JUDGED_TEMPS_C]
    conditions += [(model.NOMINAL_TEMP_C, vdd, MODEL_COUNTING) for vdd in SUPPLY_V]
    return conditions


def expected_load(loads, temp, vdd):
    """The rings' current expected at (temp, vdd) from the loads measured so
    far: the line through the two nearest temperatures at that supply, or
    with only one there the condition nearest in temperature, then supply."""
    if not loads:
        raise SimulationError("no measured load to set the stand-in from")
    known = sorted((abs(known_temp - temp), known_temp) for known_temp, known_vdd in loads
                   if known_vdd == vdd)
    if len(known) >= 2:
        (_, first), (_, second) = known[:2]
        slope = (loads[(second, vdd)] - loads[(first, vdd)]) / (second - first)
        return loads[(first, vdd)] + slope * (temp - first)
    nearest = min(sorted(loads), key=lambda condition: (abs(condition[0] - temp),
                                                        abs(condition[1] - vdd)))
    return loads[nearest]


def mean_after(times, values, start):
    """Time average of a waveform from start to its end."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2 or not times[0] <= start < times[-1]:
        raise SimulationError(f"no waveform to average after {start * 1e9:.1f} ns")
    inside = times > start
    span_times = numpy.concatenate([[start], times[inside]])
    span_values = numpy.concatenate([[numpy.interp(start, times, values)], values[inside]])
    return float(numpy.trapezoid(span_values, span_times) / (span_times[-1] - start))


class ModelArray:
    """The eight rings of one model deck, counted together on a vring that
    the stand-in load has kept settled. loads maps (temperature, supply) to
    the rings' current from vring, and each counted run adds its own."""

    def __init__(self, corner, session, period, loads):
        self.corner = corner
        self.session = session
        self.loads = loads
        self.rings = Rings(session, ["v(vring)", "i(vsense)"], period, MODEL_COUNTING)
        self.vring_error_pct = 0.0
        session.send(["save " + " ".join(f"v(out{ring})" for ring in RINGS)
                      + " v(vring) i(vsense)"])

    def _set(self, temp, vdd, code, load):
        self.session.send([f"set temp = {temp}", f"alter vsupply dc = {vdd}",
                           f"alter vstandin dc = {load:.6g}"] + alter_code(code, vdd))

    def probe(self, temp, vdd, code):
        """The rings' current near the end of a short run without a stand-in,
        a few percent low, to set the stand-in of the first counted run."""
        self._set(temp, vdd, code, 0.0)
        _, times, values = self.session.transient(PROBE_NS, ["i(vsense)"], STEP_NS)
        self.loads[(temp, vdd)] = mean_after(times, values["i(vsense)"], PROBE_NS * 1e-9 / 2)

    def counted(self, temp, vdd, code, counting):
        """Frequencies of the eight rings, by ring, counted as counting says."""
        self._set(temp, vdd, code, expected_load(self.loads, temp, vdd))
        outputs = [f"out{ring}" for ring in RINGS]
        _, frequencies, (times, values) = self.rings.counted(outputs, vdd, counting=counting)
        start = counting.start
        error = largest_error_after_pct(times, values["v(vring)"],
                                        vring_target(self.corner.vref), start)
        if error > array_runs.VRING_LIMIT_PCT:
            raise SimulationError(f"{self.session.name}: vring is {error:.2f}% from its target "
                                  f"while the rings are counted at {temp:g} C and {vdd:g} V")
        self.vring_error_pct = max(self.vring_error_pct, error)
        self.loads[(temp, vdd)] = mean_after(times, values["i(vsense)"], start)
        return {ring: frequencies[f"out{ring}"] for ring in RINGS}


def distinct_draws(measured):
    """Fails where two macros ran at the same frequencies, which means that
    they drew the same mismatch."""
    rows = {}
    for (macro, ring), frequency in measured[(model.NOMINAL_TEMP_C, NOMINAL_VDD)].items():
        rows.setdefault(macro, []).append(frequency)
    for other, macro in itertools.combinations(MACROS, 2):
        if numpy.allclose(rows[macro], rows[other], rtol=1e-9, atol=0):
            raise SimulationError(f"macros {other} and {macro} ran at the same frequencies: "
                                  "they drew the same mismatch")


def nominal_frequencies(corner, code, period, loads):
    """The array without mismatch at 27 C and 1.8 V, in ring order. Its
    session runs first and probes the rings' current for the stand-in."""
    condition = (model.NOMINAL_TEMP_C, NOMINAL_VDD)
    with Session(corner, "model_nominal", model_deck(corner, code)) as session:
        array = ModelArray(corner, session, period, loads)
        array.probe(*condition, code)
        probed = loads[condition]
        frequencies = array.counted(*condition, code, NOMINAL_COUNTING)
    print(f"note: nominal array at 27 C and {NOMINAL_VDD} V runs at "
          + in_mhz(frequencies[ring] for ring in RINGS) + f" MHz and draws "
          f"{loads[condition] * 1e6:.1f} uA from vring, {probed * 1e6:.1f} uA probed")
    return [frequencies[ring] for ring in RINGS]


class MacroRun:
    """One drawn macro's session, driven from a thread of its own, with a
    copy of the loads measured before it that only its own runs update."""

    def __init__(self, corner, code, period, loads, macro):
        self.corner = corner
        self.code = code
        self.period = period
        self.loads = dict(loads)
        self.macro = macro
        self.name = f"model_macro{macro}"
        self.measured = {}
        self.note = None
        self.failure = None
        self.session = None
        self.ended = False
        self.lock = threading.Lock()

    def run(self, finished):
        try:
            self._run()
        except Exception as failure:
            self.failure = failure
        finally:
            finished.put(self)

    def _run(self):
        self._check_ended()
        session = Session(self.corner, self.name, model_deck(self.corner, self.code, self.macro))
        with session:
            with self.lock:
                self.session = session
            self._check_ended()
            array = ModelArray(self.corner, session, self.period, self.loads)
            for temp, vdd, counting in model_conditions(self.macro):
                self.measured[(temp, vdd)] = array.counted(temp, vdd, self.code, counting)
        seed = macro_seed(self.corner, self.macro)
        self.note = (f"note: {self.name} drawn from seed "
                     f"{self.corner.seed if seed is None else seed}, in {session.runs} runs, "
                     f"{array.rings.retries} of them retries; vring within "
                     f"{array.vring_error_pct:.3f}% of its target while counted")

    def _check_ended(self):
        if self.ended:
            raise SimulationError(f"{self.name}: ended because another macro failed")

    def end(self):
        """Ends the session from another thread; a session still starting
        is ended by its own thread as soon as it has started."""
        with self.lock:
            self.ended = True
            if self.session is not None:
                self.session.stop()


def model_frequencies(corner, code, period, loads):
    """Frequencies of the drawn rings by (temperature, supply), then by
    (macro, ring). The macros run side by side, each from its own copy of
    loads, and the first run of each is sized for period. The first macro to
    fail ends the others, and its error is raised."""
    runs = [MacroRun(corner, code, period, loads, macro) for macro in MACROS]
    finished = queue.Queue()
    threads = [threading.Thread(target=run.run, args=(finished,), name=run.name)
               for run in runs]
    for thread in threads:
        thread.start()

    failure = None
    for _ in runs:
        run = finished.get()
        if run.failure is not None:
            failure = run.failure
            for other in runs:
                other.end()
            break
    for thread in threads:
        thread.join()
    if failure is not None:
        raise failure

    # notes and rows in macro order
    measured = {}
    for run in runs:
        print(run.note)
        for condition, frequencies in run.measured.items():
            row = measured.setdefault(condition, {})
            row.update({(run.macro, ring): value for ring, value in frequencies.items()})
    distinct_draws(measured)
    return measured

# ------------------------------------------------------------------------------
# Stage noise
# ------------------------------------------------------------------------------


def noise_deck(corner, code):
    """The bias block at the picked code, and one starved stage whose falling
    output is held at half of vring through a current sense. The stage is
    fed from sources that are set to the bias block's levels, so only its own
    devices make noise."""
    lines = [preamble(corner, "one starved stage for .noise")]
    lines += supply_sources(corner.vdd, corner.vref)
    lines += trim_sources(corner.vdd, code)
    lines += [
        "xbias vref t0 t1 t2 t3 bias_out bias_out reg_div reg_div vbias vring vdd 0 agoring_bias",
        "vstage_bias stage_bias 0 dc 1.0 ac 1",
        "vstage_supply stage_supply 0 dc 1.58",
        "xstage stage_supply falling stage_bias stage_supply 0 agoring_stage",
        "vmeter falling hold dc 0",
        "vhold hold 0 dc 0.79",
        "hsense sense 0 vmeter 1",
    ]
    return "\n".join(lines + [".end", ""])


def read_spectrum(path):
    """(frequency, density) rows from wrdata of onoise_spectrum; a missing,
    garbled or short file raises."""
    if not path.is_file():
        raise SimulationError(f"model_noise: {path.name} was not written")
    rows = path.read_text(errors="replace").split("\n")
    if [word.lower() for word in rows[0].split()] != ["frequency", "onoise_spectrum"]:
        raise SimulationError(f"model_noise: {path.name} does not hold onoise_spectrum")
    spectrum = []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"model_noise: {path.name} line {number} is garbled: "
                                  f"{row.strip()!r}")
        spectrum.append(tuple(values))
    if len(spectrum) < 2:
        raise SimulationError(f"model_noise: {path.name} holds fewer than two points")
    return spectrum


def stage_noise(corner, code, ring_hz):
    """Count noise of a ring over each of the counter's windows, by window
    name, estimated from .noise of one stage at the corner."""
    with Session(corner, "model_noise", noise_deck(corner, code)) as session:
        levels = require(parse(session.send([
            "op",
            "let stage_bias = v(vbias)",
            "let stage_supply = v(vring)",
            'echo "result stage_bias $&stage_bias"',
            'echo "result stage_supply $&stage_supply"']), "model_noise"),
            ["stage_bias", "stage_supply"], "model_noise")
        bias, supply = levels
        error = abs(supply / vring_target(corner.vref) - 1.0) * 100.0
        if error > 1.0:
            raise SimulationError(f"model_noise: vring {supply:.4f} V is {error:.2f}% "
                                  "from its target")
        path = corner.directory / NOISE_FILE
        path.unlink(missing_ok=True)
        printed = session.send([
            f"alter vstage_bias dc = {bias}",
            f"alter vstage_supply dc = {supply}",
            f"alter vhold dc = {supply / 2}",
            "op",
            "let stage_current = i(vmeter)",
            'echo "result stage_current $&stage_current"',
            f"noise v(sense) vstage_bias dec {NOISE_POINTS} {NOISE_START_HZ} {NOISE_STOP_HZ}",
            'echo "integrated $curplot"'])
        (current,) = require(parse(printed, "model_noise"), ["stage_current"], "model_noise")

        # .noise leaves two plots, the spectrum and then the integrated noise,
        # numbered on from every analysis before them.
        plots = INTEGRATED.findall(printed)
        if len(plots) != 1:
            raise SimulationError("model_noise: .noise made no plot")
        session.send([f"setplot noise{int(plots[0]) - 1}", f"wrdata {NOISE_FILE} onoise_spectrum"])
    spectrum = read_spectrum(path)
    try:
        noise = {name: model.count_noise(spectrum, current, ring_hz, window_s)
                 for name, window_s in model.WINDOWS.items()}
    except model.ModelError as failure:
        raise SimulationError(f"model_noise: {failure}") from None
    print(f"note: stage at vbias {bias:.4f} V and vring {supply:.4f} V draws "
          f"{abs(current) * 1e6:.3f} uA with its output at half of vring")
    return noise

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------


def bench_trim(corner):
    capacitors = subcircuit_capacitors(corner.netlist.read_text(errors="replace"),
                                       "agoring_array")
    picked, period = trim_search(corner)
    rows = array_runs.pairs_over_temperature(corner, picked.code, DRIFT_TEMPS_C, period)
    for temp, row in zip(DRIFT_TEMPS_C, rows):
        print(f"note: at {temp:g} C the rings run at "
              + in_mhz(row) + " MHz")
    print(f"array_capacitors = {capacitors}")
    print(f"code = {picked.code}")
    print(f"drift_pct = {temperature_drift_pct(rows, list(DRIFT_TEMPS_C)):.4f}")


def bench_supply(corner):
    picked, _ = trim_search(corner)
    low, high = array_runs.pairs_at_supplies(corner, picked.code)
    for vdd, row in zip(SUPPLY_V, (low, high)):
        print(f"note: at {vdd} V the rings run at "
              + in_mhz(row[ring] for ring in RINGS) + " MHz")
    for ring_a, ring_b in PAIRS:
        print(f"note: pair ({ring_a},{ring_b}) differs by "
              f"{fraction_pct(low[ring_a], low[ring_b]):+.4f}% at {SUPPLY_V[0]} V and "
              f"{fraction_pct(high[ring_a], high[ring_b]):+.4f}% at {SUPPLY_V[1]} V")
    print(f"code = {picked.code}")
    print(f"pair_shift_pp = {pair_shift_pp(low, high):.4f}")


# ------------------------------------------------------------------------------
# Power of the whole macro
# ------------------------------------------------------------------------------
# The counter is simulated on transistors only at the corners where the power
# row is judged, because each run costs several CPU-minutes. Elsewhere the
# function bench prints the analog power as a note and no power figure.
COUNTER_POWER_CORNERS = ("tt",)


def counter_notes(counter, analog_vdd_uw, analog_vref_uw):
    transistor = counter.transistor
    span = transistor.span
    notes = [
        f"note: power split: analog from vdd {analog_vdd_uw:.3f} uW, analog from vref "
        f"{analog_vref_uw:.3f} uW, counter on transistors {transistor.power_uw:.3f} uW",
        f"note: counter of {transistor.instances} cells and {transistor.transistors} "
        f"transistors, {counter.built_from}; averaged from {span.begin_ns:.0f} to "
        f"{span.end_ns:.0f} ns of its own run, halves {transistor.first_uw:.3f} and "
        f"{transistor.second_uw:.3f} uW",
        f"note: counter run took {transistor.cpu_s:.1f} s CPU and {transistor.wall_s:.1f} s wall "
        f"beside the whole circuit, the {transistor.binned} FETs of its cell library on the kit's "
        f"model cards cut to their bins; the kit's inv_1 pulls down {counter.pull_down_ua:.1f} uA, "
        "as a plain device of its size",
    ]
    if transistor.phases:
        plan = transistor.phases
        lead = plan[:-1]
        cell_ns = sum(len(phase.cells) * (phase.end_ns - phase.begin_ns) for phase in plan)
        notes.append(
            f"note: counter run in {len(plan)} phases of the cells whose pins move: "
            f"{len(lead)} phases to {plan[-1].begin_ns:g} ns, then {len(plan[-1].cells)} of "
            f"{transistor.instances} cells over the slice, {cell_ns / 1e3:.1f} cell-us against "
            f"{transistor.instances * plan[-1].end_ns / 1e3:.1f} for the whole netlist; "
            f"{transistor.checked} resting nodes matched the logic at the handovers; the "
            f"{transistor.instances - len(plan[-1].cells)} resting cells leak "
            f"{transistor.resting_uw:.4f} uW (in the figure); each device's mismatch drawn "
            "from the sample's seed")
    notes.append(
        f"note: OpenSTA estimate of the same netlist on the slice's own activity "
        f"({counter.sta_pins} pins annotated from Icarus) {counter.sta_uw:.3f} uW ("
        + ", ".join(f"{name.lower()} {value:.3f}" for name, value in counter.sta_groups.items())
        + f" uW), {counter.sta_uw - transistor.power_uw:+.3f} uW from the transistor figure")
    return notes


def print_function_figures(code, function):
    """The figures of a whole-circuit run. The analog power differs from
    sample to sample at every corner, which shows that each run drew its own
    mismatch."""
    print(f"code = {code}")
    print(f"bit_errors = {function.verdict.bit_errors}")
    print(f"decided_pairs = {function.verdict.decided_pairs}")
    print(f"analog_power_uw = {function.analog_uw:.3f}")


def bench_function(corner, routed=True):
    """At the corners where the power row is judged, the counter's own
    transistor run goes beside the whole circuit's: its netlist is built
    while the trim search runs, and it starts once the whole circuit has
    given the first pair's edges. The counter is the routed one on extracted
    cells with its wires, run in phases of its moving cells; without routed
    it is the synthesised netlist on the kit's cell SPICE, run whole, a
    design run."""
    counter = None
    if corner.name in COUNTER_POWER_CORNERS:
        if routed:
            prepare = lambda: routed_counter.prepare_routed(corner)
        else:
            prepare = lambda: counter_power.prepare_synthesised(corner, whole.RTL)
        counter = counter_power.CounterRun(corner, prepare)
    try:
        picked, _ = trim_search(corner)
        function = whole.run_function(corner, picked.code,
                                      first_pair=counter.start if counter else None)
    except BaseException:
        if counter is not None:
            counter.cancel()
        raise
    estimate = None
    if counter is not None:
        counter.handed_over()
        estimate = counter.result()

    for fault in function.verdict.faults:
        print(f"fault: {fault}")
    if estimate is not None:
        for line in counter_notes(estimate, function.supply_uw, function.reference_uw):
            print(line)
    else:
        print(f"note: analog power {function.analog_uw:.3f} uW (vdd {function.supply_uw:.3f}, "
              f"vref {function.reference_uw:.3f}); the counter is simulated only at "
              + ", ".join(COUNTER_POWER_CORNERS))
    print_function_figures(picked.code, function)
    if estimate is not None:
        print(f"power_uw = {function.analog_uw + estimate.transistor.power_uw:.3f}")


def bench_function_long(corner):
    """The whole circuit over the four fixed pairs with long_window held high,
    a design run: the function rows are judged at the short window, and the
    counter's power is taken there too."""
    picked, _ = trim_search(corner)
    function = whole.run_function(corner, picked.code, long_window=True)
    for fault in function.verdict.faults:
        print(f"fault: {fault}")
    print(f"note: long window of {whole.LONG_CYCLES} cycles; analog power "
          f"{function.analog_uw:.3f} uW (vdd {function.supply_uw:.3f}, "
          f"vref {function.reference_uw:.3f})")
    print_function_figures(picked.code, function)


def bench_flop_parasitics(corner):
    """The kit's flip-flop on its cell SPICE and on Magic's extraction of its
    layout, clocked side by side; a design run that sizes what the counter's
    transistor run leaves out."""
    energies, transistors, capacitors = counter_power.flop_parasitics(corner)
    print(f"note: {counter_power.PARASITIC_CELL} extracted by Magic with {transistors} "
          f"transistors and {capacitors} capacitors, clocked at "
          f"{1e3 / counter_power.FLOP_CLOCK_NS:g} MHz with {counter_power.FLOP_LOAD} on Q")
    for case in counter_power.FLOP_CASES:
        kit, extracted = energies[("kit", case)], energies[("extracted", case)]
        print(f"{case}_kit_fj = {kit:.2f}")
        print(f"{case}_extracted_fj = {extracted:.2f}")
        print(f"{case}_ratio = {extracted / kit:.3f}")


def bench_pulling(corner):
    """One fixed pair alone and together on the whole macro, at code 8. Pulling
    comes from the coupling through vring and vbias, which a code step
    changes by well under a percent, so no trim search is run first."""
    title = "pulling of one fixed pair"
    with Session(corner, "pulling", array_deck(corner, PULLING_CODE, title)) as session:
        array = Array(corner, session)
        conditions = (corner.temp, corner.vdd, PULLING_CODE)
        alone = {}
        for ring in RINGS:
            alone.update(array.counted(*conditions, running=[ring]))
        pair = closest_pair(alone)

        # Both rings are counted over the counter's whole window, because two
        # pulled rings beat at their difference frequency.
        ring_a, ring_b = pair
        alone_window = {}
        alone_window.update(array.windowed(*conditions, [ring_a], evaluation.WINDOW_S))
        alone_window.update(array.windowed(*conditions, [ring_b], evaluation.WINDOW_S))
        together = array.windowed(*conditions, pair, evaluation.WINDOW_S)

    for first, second in PAIRS:
        print(f"note: pair ({first},{second}) alone differs by "
              f"{fraction_pct(alone[first], alone[second]):+.4f}%")
    print(f"note: vring within {array.vring_error_pct:.3f}% of its target where counting starts")
    print(f"note: pulling measured on pair ({ring_a},{ring_b}) at code {PULLING_CODE}")
    print(f"pair = {PAIRS.index(pair)}")
    print(f"alone_pct = {fraction_pct(alone_window[ring_a], alone_window[ring_b]):.5f}")
    print(f"together_pct = {fraction_pct(together[ring_a], together[ring_b]):.5f}")
    print(f"shift_pp = {pulling_shift_pp(alone_window, together, pair):.5f}")


def bench_model(corner):
    picked, period = trim_search(corner)
    code = picked.code
    loads = {}
    nominal = nominal_frequencies(corner, code, period, loads)
    measured = model_frequencies(corner, code, period, loads)

    # fits
    def ring_law(macro, ring):
        return model.fit_ring(
            {temp: measured[(temp, NOMINAL_VDD)][(macro, ring)] for temp in FIT_TEMPS_C},
            {vdd: measured[(model.NOMINAL_TEMP_C, vdd)][(macro, ring)] for vdd in SUPPLY_V})

    rings = [[ring_law(macro, ring) for ring in RINGS] for macro in MACROS]
    judged = {temp: [measured[(temp, NOMINAL_VDD)][(0, ring)] for ring in RINGS]
              for temp in JUDGED_TEMPS_C}
    agreement = model.agreement_pct(rings[0], judged)

    # noise and population
    every = [ring.frequency for macro in rings for ring in macro]
    noise = stage_noise(corner, code, sum(every) / len(every))
    parameters = model.population(rings, nominal, {name: noise[name].count_sigma
                                                   for name in model.WINDOWS})
    model.save_population(parameters, corner.directory / POPULATION_FILE)
    dies = model.draw_dies(parameters)
    results = {name: model.figures(dies, window_s, parameters.noise_counts[name])
               for name, window_s in model.WINDOWS.items()}
    result = results["long"]
    seeds = model.challenge_seeds()
    challenged = model.challenge_uniqueness(dies, model.LONG_WINDOW_S,
                                            parameters.noise_counts["long"], seeds)
    shift = float(numpy.median(model.pair_shift_pp(dies)))
    first_shift = float(model.pair_shift_pp(model.die_of(rings[0]))[0])

    for macro in MACROS:
        for label, key in (("f(27 C)", "frequency"), ("a", "a"), ("b", "b"), ("g", "g")):
            values = [getattr(ring, key) for ring in rings[macro]]
            scale = 1e-6 if key == "frequency" else 1.0
            print(f"note: macro {macro} {label} " + " ".join(f"{value * scale:.5g}"
                                                            for value in values))
    for temp in JUDGED_TEMPS_C:
        print(f"note: first macro at {temp:g} C, simulated "
              + in_mhz(judged[temp]) + " MHz, model "
              + in_mhz(ring.at(temp) for ring in rings[0]) + " MHz")
    print(f"note: f0 {parameters.f0 / 1e6:.3f} MHz, mismatch sigma "
          f"{parameters.mismatch * 100:.3f}%, systematic offsets "
          + " ".join(f"{value * 100:+.3f}" for value in parameters.s) + " %")
    for key in ("a", "b", "g"):
        spread = getattr(parameters, key)
        print(f"note: {key} mean {spread.mean:.4g}, sigma {spread.sigma:.4g}")
    print(f"note: count noise is an estimate from .noise of one stage at the corner: period "
          f"jitter {noise['long'].period_jitter_s * 1e15:.1f} fs, count sigma "
          + " and ".join(f"{noise[name].count_sigma:.4f} over the {name} window "
                         f"({window_s * 1e6:.2f} us)" for name, window_s in model.WINDOWS.items())
          + f", drift slower than {NOISE_START_HZ:g} Hz left out")
    print(f"note: {model.DIES} model dies, seeds {model.DIE_SEED} and {model.EVALUATION_SEED}, "
          f"{len(model.SELECTS)} select codes, every bit judged with none masked")
    for name, window_s in model.WINDOWS.items():
        figures = results[name]
        print(f"note: {name} window of {round(window_s / model.CLOCK_S)} cycles: uniqueness "
              f"{figures.uniqueness:.4f}, native bit error rate {figures.ber_native * 100:.4f}%, "
              f"worst {figures.ber_worst * 100:.4f}% at {figures.worst_temp:g} C and "
              f"{figures.worst_vdd:g} V; {figures.undecided_share * 100:.2f}% of bits differ by "
              f"{evaluation.DECISION_COUNTS} counts or less at enrolment")
    print(f"note: uniqueness in challenge mode over the pairs that the LFSR visits, "
          f"{len(seeds)} challenges each loaded into every die, {model.CHALLENGE_EVALUATIONS} "
          f"evaluations each at the long window: mean {numpy.mean(challenged):.4f}, from "
          f"{min(challenged):.4f} to {max(challenged):.4f}")
    print(f"note: model pair shift over supply, to set beside supply.pair_shift_pp: "
          f"{shift:.4f} pp median over the dies, {first_shift:.4f} pp on the first macro's "
          "fitted rings")
    print(f"code = {code}")
    print(f"uniqueness = {result.uniqueness:.4f}")
    print(f"agreement_pct = {agreement:.4f}")
    print(f"ber_native_pct = {result.ber_native * 100:.4f}")
    print(f"ber_worst_pct = {result.ber_worst * 100:.4f}")
    print(f"model_pair_shift_pp = {shift:.4f}")


def bench_function_kit_cells(corner):
    bench_function(corner, routed=False)


BENCHES = {"trim": bench_trim, "supply": bench_supply, "function": bench_function,
           "function_kit_cells": bench_function_kit_cells,
           "function_long": bench_function_long, "flop_parasitics": bench_flop_parasitics,
           "pulling": bench_pulling, "model": bench_model, "convergence": convergence.bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m agoring.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](corner_from_environment())
    except (SimulationError, trim.TrimError, evaluation.EvaluationError,
            waveform.WaveformError, model.ModelError) as failure:
        print(f"{argv[0]} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
