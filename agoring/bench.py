# ==============================================================================
# bench.py        Command benches: trim, supply, function and pulling
# ==============================================================================
"""Command benches that need a trim code. Each one that needs the picked code
runs the trim search on the schematic reference ring first, because benches
share no results, and then simulates the array or the whole circuit at that
code."""

import sys

from agoring import evaluation, trim, waveform, whole
from agoring.decks import (ENABLE_NS, INPUT_LOAD, PAIRS, PERIODS, RINGS, SETTLE_NS,
                           SKIP_EDGES, STEP_NS, alter_code, count_of, enable_source,
                           reference_ring_loads, supply_sources, trim_sources, vring_target)
from agoring.ngspice import (Session, SimulationError, corner_from_environment, preamble,
                             subcircuit_capacitors)

CODES = range(16)
COLD_C = -40.0
HOT_C = 125.0
DRIFT_TEMPS_C = (-40.0, 0.0, 27.0, 85.0, 125.0)
SUPPLY_V = (1.62, 1.98)
PULLING_CODE = 8

# ------------------------------------------------------------------------------
# Run sizing
# ------------------------------------------------------------------------------
# A run is sized from the period that the ring is expected to have there, which
# is the last one measured at the nearest code. The first run of a search knows
# none and is sized for 50 MHz, about the lowest code at slow_cold. A ring
# slower than the count's lower limit (80 ns at 32 counts) is an error.
FIRST_PERIOD_S = 20e-9
MARGIN = 1.25
ATTEMPTS = 3
SLOWEST_PERIOD_S = evaluation.WINDOW_S / trim.MINIMUM_COUNT

COUNTING = waveform.Counting(start=(ENABLE_NS + SETTLE_NS) * 1e-9, skip=SKIP_EDGES,
                             periods=PERIODS, margin=MARGIN, slowest_period=SLOWEST_PERIOD_S)

# The supply bench compares pairs to a few hundredths of a percent, so it counts
# once vring has recovered from the step of eight rings starting (about 250 ns
# to 0.1% in the loop bench's load steps), and over 40 periods, in which rings
# that differ by more than 0.25% slip by a whole period and so average out most
# of the pull that they exert on each other through vring.
SUPPLY_SETTLE_NS = 400.0
SUPPLY_PERIODS = 40
SUPPLY_COUNTING = waveform.Counting(start=(ENABLE_NS + SUPPLY_SETTLE_NS) * 1e-9,
                                    skip=SKIP_EDGES, periods=SUPPLY_PERIODS, margin=MARGIN,
                                    slowest_period=SLOWEST_PERIOD_S)


class Rings:
    """Ring frequencies from one session, in runs sized from the last period."""

    def __init__(self, session, extra=(), period=FIRST_PERIOD_S, counting=COUNTING):
        self.session = session
        self.extra = list(extra)
        self.period = period
        self.counting = counting
        self.retries = 0

    def _run(self, stop_s, outputs):
        vectors = [f"v({node})" for node in outputs] + self.extra
        plot, times, values = self.session.transient(stop_s * 1e9, vectors, STEP_NS)
        return plot, times, values

    def counted(self, outputs, swing, period=None):
        """Frequencies over the counted periods of every output, and the plot
        number and waveforms of the run that gave them. The run is sized for
        period, or for the slowest ring of the run before."""
        period = period or self.period
        counting = self.counting
        for _ in range(ATTEMPTS):
            plot, times, values = self._run(counting.length(period), outputs)
            edges = {node: waveform.rising_edges(times, values[f"v({node})"], swing)
                     for node in outputs}
            frequencies = {node: counting.frequency(edges[node]) for node in outputs}
            short = [node for node, frequency in frequencies.items() if frequency is None]
            if not short:
                self.period = max(1.0 / frequency for frequency in frequencies.values())
                return plot, frequencies, (times, values)
            period = max(counting.next_period(edges[node], period) for node in short)
            self.retries += 1
        raise SimulationError(f"{self.session.name}: too few edges after {ATTEMPTS} runs")

    def windowed(self, outputs, swing, length_s):
        """Mean frequencies over a window that opens where counting starts."""
        start = self.counting.start
        stop = start + length_s + 4 * self.period * MARGIN
        plot, times, values = self._run(stop, outputs)
        frequencies = {}
        for node in outputs:
            edges = waveform.rising_edges(times, values[f"v({node})"], swing)
            frequencies[node] = waveform.window_frequency(edges, start, length_s)
        return plot, frequencies, (times, values)


def vring_error_pct(waves, node, target, counting=COUNTING):
    """vring's error where counting starts, in percent of its target."""
    times, values = waves
    return (waveform.value_at(times, values[f"v({node})"], counting.start) / target - 1.0) * 100.0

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
    return "\n".join(lines + [".end", ""])


def nearest_period(periods, code):
    """The period last measured at the code nearest to code, the lower one on
    a tie, or None before any."""
    if not periods:
        return None
    return periods[min(periods, key=lambda known: (abs(known - code), known))]


class ReferenceRing:
    def __init__(self, corner, session):
        self.corner = corner
        self.session = session
        self.rings = Rings(session, ["v(vring)"])
        self.periods = {}
        self.vring_error_pct = 0.0
        session.send(["save v(out) v(vring)"])

    def reading(self, temp, code):
        self.session.send([f"set temp = {temp}"] + alter_code(code, self.corner.vdd))
        plot, frequencies, waves = self.rings.counted(["out"], self.corner.vdd,
                                                      nearest_period(self.periods, code))
        self.periods[code] = 1.0 / frequencies["out"]
        error = vring_error_pct(waves, "vring", vring_target(self.corner.vref))
        self.vring_error_pct = max(self.vring_error_pct, abs(error))
        return trim.Reading(count_of(frequencies["out"]), plot)


def trim_search(corner):
    """Production trim on the reference ring: all codes cold, then the search
    hot, in one session. Returns the result and the slower of the ring's cold
    and hot periods at the picked code."""
    with Session(corner, "trim_search", reference_deck(corner)) as session:
        ring = ReferenceRing(corner, session)
        stored = trim.first_insertion(lambda code: ring.reading(COLD_C, code), CODES)
        cold = dict(ring.periods)
        picked = trim.second_insertion(stored, lambda code: ring.reading(HOT_C, code), CODES)
    print(f"note: cold counts {[stored[code] for code in CODES]}, hot codes "
          f"{list(picked.measured_codes)}, spread {picked.spread} at code {picked.code}"
          f"{'' if picked.bracketed else ', not bracketed'}")
    print(f"note: trim search in {session.runs} runs, {ring.rings.retries} of them retries; "
          f"vring within {ring.vring_error_pct:.3f}% of its target where counting starts")
    return picked, max(cold[picked.code], ring.periods[picked.code])

# ------------------------------------------------------------------------------
# Array on the whole macro
# ------------------------------------------------------------------------------


def array_deck(corner, code, title):
    """agoring_top with a select level on each ring's enable."""
    lines = [preamble(corner, title)]
    lines += supply_sources(corner.vdd, corner.vref)
    lines += trim_sources(corner.vdd, code)
    for ring in RINGS:
        lines.append(f"vselect{ring} select{ring} 0 dc 1")
        lines += enable_source(f"en{ring}", select=f"select{ring}")
    enables = " ".join(f"en{ring}" for ring in RINGS)
    outputs = " ".join(f"out{ring}" for ring in RINGS)
    lines.append(f"xtop vref t0 t1 t2 t3 {enables} {outputs} vdd 0 agoring_top")
    lines += [f"cinput{ring} out{ring} 0 {INPUT_LOAD}" for ring in RINGS]
    return "\n".join(lines + [".end", ""])


class Array:
    def __init__(self, corner, session, period=FIRST_PERIOD_S, counting=COUNTING):
        self.corner = corner
        self.session = session
        self.rings = Rings(session, ["v(xtop.vring)"], period, counting)
        self.vring_error_pct = 0.0
        session.send(["save " + " ".join(f"v(out{ring})" for ring in RINGS) + " v(xtop.vring)"])

    def _set(self, temp, vdd, code, running):
        selects = [f"alter vselect{ring} dc = {1 if ring in running else 0}" for ring in RINGS]
        self.session.send([f"set temp = {temp}", f"alter vsupply dc = {vdd}"]
                          + alter_code(code, vdd) + selects)

    def _vring(self, waves):
        error = vring_error_pct(waves, "xtop.vring", vring_target(self.corner.vref),
                                self.rings.counting)
        self.vring_error_pct = max(self.vring_error_pct, abs(error))

    def counted(self, temp, vdd, code, running=RINGS):
        """Frequencies of the running rings, by ring."""
        self._set(temp, vdd, code, running)
        _, frequencies, waves = self.rings.counted([f"out{ring}" for ring in running], vdd)
        self._vring(waves)
        return {ring: frequencies[f"out{ring}"] for ring in running}

    def windowed(self, temp, vdd, code, running, length_s):
        self._set(temp, vdd, code, running)
        _, frequencies, waves = self.rings.windowed([f"out{ring}" for ring in running], vdd,
                                                    length_s)
        self._vring(waves)
        return {ring: frequencies[f"out{ring}"] for ring in running}


def array_frequencies(corner, code, conditions, name, period=FIRST_PERIOD_S,
                      counting=COUNTING):
    """Frequencies of the eight rings, all running, at each (temperature,
    supply) condition; one list a condition. The first run is sized for
    period."""
    with Session(corner, name, array_deck(corner, code, "array at the picked code")) as session:
        array = Array(corner, session, period, counting)
        rows = []
        for temp, vdd in conditions:
            frequencies = array.counted(temp, vdd, code)
            rows.append([frequencies[ring] for ring in RINGS])
    print(f"note: {name} in {session.runs} runs, {array.rings.retries} of them retries; "
          f"vring within {array.vring_error_pct:.3f}% of its target where counting starts")
    return rows

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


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
# Benches
# ------------------------------------------------------------------------------


def bench_trim(corner):
    capacitors = subcircuit_capacitors(corner.netlist.read_text(errors="replace"),
                                       "agoring_array")
    picked, period = trim_search(corner)
    rows = array_frequencies(corner, picked.code,
                             [(temp, corner.vdd) for temp in DRIFT_TEMPS_C], "array_drift",
                             period)
    print(f"array_capacitors = {capacitors}")
    print(f"code = {picked.code}")
    print(f"drift_pct = {temperature_drift_pct(rows, list(DRIFT_TEMPS_C)):.4f}")


def bench_supply(corner):
    picked, period = trim_search(corner)
    low, high = array_frequencies(corner, picked.code,
                                  [(corner.temp, vdd) for vdd in SUPPLY_V], "array_supply",
                                  period, SUPPLY_COUNTING)
    for vdd, row in zip(SUPPLY_V, (low, high)):
        print(f"note: at {vdd} V the rings run at "
              + " ".join(f"{frequency / 1e6:.3f}" for frequency in row) + " MHz")
    for ring_a, ring_b in PAIRS:
        print(f"note: pair ({ring_a},{ring_b}) differs by "
              f"{fraction_pct(low[ring_a], low[ring_b]):+.4f}% at {SUPPLY_V[0]} V and "
              f"{fraction_pct(high[ring_a], high[ring_b]):+.4f}% at {SUPPLY_V[1]} V")
    print(f"code = {picked.code}")
    print(f"pair_shift_pp = {pair_shift_pp(low, high):.4f}")


def bench_function(corner):
    picked, _ = trim_search(corner)
    verdict, power_uw = whole.run_function(corner, picked.code)
    for fault in verdict.faults:
        print(f"fault: {fault}")
    print(f"code = {picked.code}")
    print(f"bit_errors = {verdict.bit_errors}")
    print(f"decided_pairs = {verdict.decided_pairs}")
    print(f"power_uw = {power_uw:.3f}")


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


BENCHES = {"trim": bench_trim, "supply": bench_supply, "function": bench_function,
           "pulling": bench_pulling}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m agoring.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](corner_from_environment())
    except (SimulationError, trim.TrimError, evaluation.EvaluationError,
            waveform.WaveformError) as failure:
        print(f"{argv[0]} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
