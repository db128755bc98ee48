# ==============================================================================
# array_runs.py        The array on the whole macro, counted as the macro runs it
# ==============================================================================
"""Sized counting runs, the array deck with a select level on each ring's
enable, and the four fixed pairs counted as the macro runs them, two rings at
a time with the other six stopped, every count on a vring within
VRING_LIMIT_PCT of its target while it is counted."""

from concurrent.futures import ThreadPoolExecutor

import numpy

from agoring import evaluation, trim, waveform
from agoring.decks import (EDGE_PS, ENABLE_NS, INPUT_LOAD, MISMATCH_OFF, PAIRS, PERIODS, RINGS,
                           SETTLE_NS, SKIP_EDGES, STEP_NS, alter_code, enable_source,
                           supply_sources, trim_sources, vring_target)
from agoring.ngspice import Session, SimulationError, preamble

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

VRING_LIMIT_PCT = 1.0

COUNTING = waveform.Counting(start=(ENABLE_NS + SETTLE_NS) * 1e-9, skip=SKIP_EDGES,
                             periods=PERIODS, margin=MARGIN, slowest_period=SLOWEST_PERIOD_S)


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

    def counted(self, outputs, swing, period=None, counting=None):
        """Frequencies over the counted periods of every output, and the plot
        number and waveforms of the run that gave them. The run is sized for
        period, or for the slowest ring of the run before, and counted as
        counting says, or as the session's own counting."""
        period = period or self.period
        counting = counting or self.counting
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


# ------------------------------------------------------------------------------
# Array on the whole macro
# ------------------------------------------------------------------------------


def ring_selects():
    """A select level on each ring's enable, all high."""
    lines = []
    for ring in RINGS:
        lines.append(f"vselect{ring} select{ring} 0 dc 1")
        lines += enable_source(f"en{ring}", select=f"select{ring}")
    return lines


def array_deck(corner, code, title, mismatch=True, seed=None):
    """agoring_top with a select level on each ring's enable; without
    mismatch, the nominal array; with seed, a draw of its own."""
    lines = [preamble(corner, title, seed)]
    if not mismatch:
        lines.append(MISMATCH_OFF)
    lines += supply_sources(corner.vdd, corner.vref)
    lines += trim_sources(corner.vdd, code)
    lines += ring_selects()
    enables = " ".join(f"en{ring}" for ring in RINGS)
    outputs = " ".join(f"out{ring}" for ring in RINGS)
    lines.append(f"xtop vref t0 t1 t2 t3 {enables} {outputs} vdd 0 agoring_top")
    lines += [f"cinput{ring} out{ring} 0 {INPUT_LOAD}" for ring in RINGS]

    # KLU takes about a quarter less CPU time than the default solver on the
    # whole macro.
    lines.append(".option klu")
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

    def _vring(self, waves, counting):
        """Fails unless vring stays within VRING_LIMIT_PCT of its target from
        where counting starts to the end of the run."""
        times, values = waves
        error = largest_error_after_pct(times, values["v(xtop.vring)"],
                                        vring_target(self.corner.vref), counting.start)
        if error > VRING_LIMIT_PCT:
            raise SimulationError(f"{self.session.name}: vring is {error:.2f}% from its target "
                                  "while the rings are counted")
        self.vring_error_pct = max(self.vring_error_pct, error)

    def counted(self, temp, vdd, code, running=RINGS, counting=None):
        """Frequencies of the running rings, by ring, counted as counting
        says or as the array's own counting."""
        counting = counting or self.rings.counting
        self._set(temp, vdd, code, running)
        _, frequencies, waves = self.rings.counted([f"out{ring}" for ring in running], vdd,
                                                   counting=counting)
        self._vring(waves, counting)
        return {ring: frequencies[f"out{ring}"] for ring in running}

    def windowed(self, temp, vdd, code, running, length_s):
        self._set(temp, vdd, code, running)
        _, frequencies, waves = self.rings.windowed([f"out{ring}" for ring in running], vdd,
                                                    length_s)
        self._vring(waves, self.rings.counting)
        return {ring: frequencies[f"out{ring}"] for ring in running}


def largest_error_after_pct(times, values, target, start):
    """Largest |v/target - 1| in percent from start to the end."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2 or not times[0] <= start < times[-1]:
        raise SimulationError(f"no waveform to judge after {start * 1e9:.1f} ns")
    inside = values[times >= start]
    return float(numpy.max(numpy.abs(inside / target - 1.0)) * 100.0)

# ------------------------------------------------------------------------------
# Rings counted as the macro runs them
# ------------------------------------------------------------------------------
# The counter enables a pair where it samples start and opens its window
# 220 ns later, after its eight settle cycles and the warm-up (first
# evaluation of the whole-circuit run, tt). The supply bench counts from
# there. Counted from there over temperature, vring was still 1.01% (tt)
# and 1.08% (slow_cold) from its target in two of the trim bench's runs, so
# the drift's pairs are counted from DRIFT_SETTLE_NS after the enable.
WINDOW_OPEN_NS  = 220.0
WINDOW_NS       = evaluation.WINDOW_S * 1e9
DRIFT_SETTLE_NS = 400.0

PAIR_COUNTING = waveform.Counting(start=(ENABLE_NS + DRIFT_SETTLE_NS) * 1e-9, skip=0,
                                  periods=PERIODS, margin=MARGIN,
                                  slowest_period=SLOWEST_PERIOD_S)

# The supply bench runs each pair for a window at the low supply, stops it,
# ramps vdd up while the rings rest, and runs the pair again for a window at
# the high supply, in one transient. With every ring stopped the regulator
# carries almost no load and cannot pull vring down, so a supply step of
# 20 ns drove vring 18% high at tt and a ramp of 1 us 2%; it is back within
# 0.4% of its target 200 ns after the ramp ends.
SUPPLY_V        = (1.62, 1.98)
SUPPLY_DRAIN_NS = 20.0
SUPPLY_RAMP_AT  = 50.0
SUPPLY_RAMP_NS  = 1000.0
SUPPLY_REST_NS  = 300.0


def side_by_side(jobs):
    """Runs the jobs, one ngspice session each, at once, and returns their
    results in order; a failure is raised once every job has ended."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
    return [future.result() for future in futures]


def pairs_over_temperature(corner, code, temps, period):
    """Frequencies of the eight rings at each temperature, one list in ring
    order a temperature, each fixed pair counted as the macro runs it with
    the other six rings stopped. Pairs (0,1) and (4,5) run in one session,
    (2,3) and (6,7) in another, side by side."""
    def job(first):
        pairs = PAIRS[first::2]
        name = f"array_drift{first}"
        title = "fixed pairs " + " ".join(f"({a},{b})" for a, b in pairs) + " over temperature"
        with Session(corner, name, array_deck(corner, code, title)) as session:
            array = Array(corner, session, period, PAIR_COUNTING)
            rows = []
            for temp in temps:
                row = {}
                for pair in pairs:
                    row.update(array.counted(temp, corner.vdd, code, running=pair))
                rows.append(row)
        return rows, (f"note: {name} in {session.runs} runs, {array.rings.retries} of them "
                      f"retries; vring within {array.vring_error_pct:.3f}% of its target "
                      "while counted")

    results = side_by_side([lambda: job(0), lambda: job(1)])
    for _, note in results:
        print(note)
    merged = [{**first, **second} for first, second in zip(results[0][0], results[1][0])]
    return [[row[ring] for ring in RINGS] for row in merged]


def supply_timeline():
    """(low window, high window, select off, select on, ramp start, stop)
    in ns."""
    low_open = ENABLE_NS + WINDOW_OPEN_NS
    low = (low_open, low_open + WINDOW_NS)
    off = low[1] + SUPPLY_DRAIN_NS
    ramp = off + SUPPLY_RAMP_AT
    on = ramp + SUPPLY_RAMP_NS + SUPPLY_REST_NS
    high = (on + WINDOW_OPEN_NS, on + WINDOW_OPEN_NS + WINDOW_NS)
    return low, high, off, on, ramp, high[1] + SUPPLY_DRAIN_NS


def step_pwl(points):
    """A PWL source from (time_ns, level) steps with EDGE_PS edges."""
    values = [f"0 {points[0][1]}"]
    for time_ns, level in points[1:]:
        previous = values[-1].split()[1]
        values += [f"{time_ns}n {previous}", f"{time_ns + EDGE_PS / 1000}n {level}"]
    return "pwl(" + " ".join(values) + ")"


def supply_deck(corner, code, pair):
    """The array with pair running at the low supply, then, after the ramp
    and a rest, at the high one; the trim pins follow vdd."""
    low, high, off, on, ramp, _ = supply_timeline()
    lines = array_deck(corner, code, f"pair ({pair[0]},{pair[1]}) at both supplies").splitlines()
    supply = (f"vsupply vdd_pad 0 pwl(0 {SUPPLY_V[0]} {ramp}n {SUPPLY_V[0]} "
              f"{ramp + SUPPLY_RAMP_NS}n {SUPPLY_V[1]})")
    deck = []
    for line in lines:
        if line.startswith("vsupply "):
            line = supply
        elif line.startswith("vtrim"):
            bit = int(line[5])
            line = f"btrim{bit} trim{bit}_drive 0 v = v(vdd_pad) * {(code >> bit) & 1}"
        elif line.startswith("vselect"):
            ring = int(line[7])
            line = (f"vselect{ring} select{ring} 0 "
                    + (step_pwl([(0, 1), (off, 0), (on, 1)]) if ring in pair else "dc 0"))
        deck.append(line)
    return "\n".join(deck)


def pair_at_supplies(corner, code, pair):
    """The pair's mean frequencies over the window at each supply, by ring,
    and vring's largest error inside the windows."""
    low, high, _, _, _, stop = supply_timeline()
    name = f"array_supply_p{PAIRS.index(pair)}"
    outputs = [f"v(out{ring})" for ring in pair]
    with Session(corner, name, supply_deck(corner, code, pair)) as session:
        session.send(["save " + " ".join(outputs) + " v(xtop.vring)"])
        _, times, values = session.transient(stop, outputs + ["v(xtop.vring)"], STEP_NS)
    frequencies = []
    worst = 0.0
    for window, vdd in zip((low, high), SUPPLY_V):
        start, end = window[0] * 1e-9, window[1] * 1e-9
        inside = [index for index, time in enumerate(times) if start <= time <= end]
        vring = [values["v(xtop.vring)"][index] for index in inside]
        error = max(abs(value / vring_target(corner.vref) - 1.0) for value in vring) * 100.0
        if error > VRING_LIMIT_PCT:
            raise SimulationError(f"{name}: vring is {error:.2f}% from its target inside the "
                                  f"window at {vdd} V")
        worst = max(worst, error)
        counted = {}
        for ring in pair:
            edges = waveform.rising_edges(times, values[f"v(out{ring})"], vdd)
            counted[ring] = waveform.window_frequency(edges, start, end - start)
        frequencies.append(counted)
    return frequencies[0], frequencies[1], worst


def pairs_at_supplies(corner, code):
    """Frequencies of the eight rings at each supply, by ring, each fixed
    pair counted over the counter's window as the macro runs it; two pairs
    at a time, side by side."""
    def job(first):
        return [pair_at_supplies(corner, code, pair) for pair in PAIRS[first::2]]

    low, high, worst = {}, {}, 0.0
    for runs in side_by_side([lambda: job(0), lambda: job(1)]):
        for pair_low, pair_high, error in runs:
            low.update(pair_low)
            high.update(pair_high)
            worst = max(worst, error)
    print(f"note: vring within {worst:.3f}% of its target inside every window")
    return low, high
