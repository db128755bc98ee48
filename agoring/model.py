# ==============================================================================
# model.py        Ring frequency, count noise and response model
# ==============================================================================
import json
import math
from collections.abc import Mapping
from dataclasses import asdict, dataclass

import numpy as np

from agoring import challenge
from agoring.decks import PAIRS, RINGS
from agoring.evaluation import DECISION_COUNTS, WINDOW_S

NOMINAL_TEMP_C = 27.0
NOMINAL_VDD = 1.8
STAGES = 5

# Counting windows of the pair counter, in cycles of the 20 ns clk. Every
# figure is judged at the long window, and the short one is printed beside.
CLOCK_S = 20e-9
LONG_WINDOW_S = 1024 * CLOCK_S
SHORT_WINDOW_S = WINDOW_S
WINDOWS = {"long": LONG_WINDOW_S, "short": SHORT_WINDOW_S}

# Dies and evaluations draw from separate streams, because one seed for both
# would repeat each die's mismatch as its count noise.
DIES = 1000
DIE_SEED = 20261
EVALUATION_SEED = 20262
CHALLENGE_SEED = 20263
CHALLENGE_EVALUATION_SEED = 20264

# Responses in challenge mode: each challenge is loaded into every die, so the
# dies answer the same pairs in the same order.
CHALLENGES = 16
CHALLENGE_EVALUATIONS = 128

# Every ordered pair that the counter accepts outside test mode
SELECTS = tuple((ring_a, ring_b) for ring_a in RINGS for ring_b in RINGS if ring_a != ring_b)

# Conditions of the worst bit error rate, against enrolment at 27 C and 1.8 V
WORST_TEMPS_C = (-40.0, -20.0, 0.0, 27.0, 50.0, 85.0, 105.0, 125.0)
WORST_VDD = (1.62, 1.8, 1.98)


class ModelError(ValueError):
    """A figure that the model must not be built from."""


def _frequency(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise ModelError(f"{what}: {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what}: {value!r} is not a positive frequency")
    return float(value)

# ------------------------------------------------------------------------------
# Frequency law
# ------------------------------------------------------------------------------


def frequency(f0, s, m, a, b, g, temp, vdd):
    """The law for one ring or, with arrays, for many."""
    dT = temp - NOMINAL_TEMP_C
    dV = vdd - NOMINAL_VDD
    return f0 * (1 + s + m) * (1 + a * dT + b * dT ** 2) * (1 + g * dV)


@dataclass(frozen=True)
class Ring:
    """One ring's law, with its frequency at 27 C and 1.8 V."""

    frequency: float
    a: float
    b: float
    g: float

    def at(self, temp, vdd=NOMINAL_VDD):
        return frequency(self.frequency, 0.0, 0.0, self.a, self.b, self.g, temp, vdd)

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------


def temperature_law(points):
    """Frequency at 27 C, a and b, by least squares through (temperature,
    frequency) points; three points give the parabola through them."""
    if not isinstance(points, Mapping):
        raise ModelError(f"temperature points {points!r} are not a table")
    temps = sorted(points)
    if len(temps) < 3:
        raise ModelError(f"{len(temps)} temperatures, at least three are needed")
    deltas = np.array([float(temp) - NOMINAL_TEMP_C for temp in temps])
    values = np.array([_frequency(points[temp], f"{temp} C") for temp in temps])
    design = np.column_stack([np.ones_like(deltas), deltas, deltas ** 2])
    (constant, linear, square), *_ = np.linalg.lstsq(design, values, rcond=None)
    return float(constant), float(linear / constant), float(square / constant)


def supply_slope(low, high, nominal, low_vdd=1.62, high_vdd=1.98):
    """g from the frequencies at two supplies and at 1.8 V."""
    low = _frequency(low, f"{low_vdd} V")
    high = _frequency(high, f"{high_vdd} V")
    nominal = _frequency(nominal, f"{NOMINAL_VDD} V")
    if not high_vdd > low_vdd:
        raise ModelError(f"supplies {low_vdd} and {high_vdd} V are not ascending")
    return (high - low) / ((high_vdd - low_vdd) * nominal)


def fit_ring(temperatures, supplies):
    """A ring from {temperature: frequency} at 1.8 V and {supply: frequency}
    at 27 C."""
    nominal, a, b = temperature_law(temperatures)
    if not isinstance(supplies, Mapping) or len(supplies) != 2:
        raise ModelError(f"supply points {supplies!r} are not two")
    low_vdd, high_vdd = sorted(supplies)
    g = supply_slope(supplies[low_vdd], supplies[high_vdd], nominal, low_vdd, high_vdd)
    return Ring(frequency=nominal, a=a, b=b, g=g)


def agreement_pct(rings, simulated):
    """Largest |model/simulation - 1| in percent, over the rings and over
    {temperature: frequencies of the rings in order} at 1.8 V."""
    if not simulated:
        raise ModelError("no simulated temperatures to judge the model against")
    worst = 0.0
    for temp, frequencies in simulated.items():
        if len(frequencies) != len(rings):
            raise ModelError(f"{len(frequencies)} frequencies at {temp} C for {len(rings)} rings")
        for index, (ring, value) in enumerate(zip(rings, frequencies)):
            value = _frequency(value, f"ring {index} at {temp} C")
            worst = max(worst, abs(ring.at(temp) / value - 1.0) * 100.0)
    return worst

# ------------------------------------------------------------------------------
# Population
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float


@dataclass(frozen=True)
class Population:
    """Parameters that model dies are drawn from: f0, the systematic offset
    s of each position, the sigma of m, the spreads of a, b and g, and the
    count noise by window name."""

    f0: float
    s: tuple
    mismatch: float
    a: Spread
    b: Spread
    g: Spread
    noise_counts: dict


def _within(values_by_macro):
    """Grand mean and the spread about each macro's own mean. A shift common
    to one macro's rings (its bias and regulator) moves no bit."""
    values = [np.asarray(values, dtype=float) for values in values_by_macro]
    count = sum(len(group) for group in values)
    freedom = count - len(values)
    if freedom < 2:
        raise ModelError(f"{count} rings in {len(values)} macros are too few for a spread")
    squares = sum(float(np.sum((group - group.mean()) ** 2)) for group in values)
    return Spread(mean=float(np.mean(np.concatenate(values))), sigma=math.sqrt(squares / freedom))


def _noise_by_window(noise_counts):
    if not isinstance(noise_counts, Mapping) or set(noise_counts) != set(WINDOWS):
        raise ModelError(f"count noise {noise_counts!r} is not given for the windows "
                         f"{', '.join(WINDOWS)}")
    table = {}
    for name in WINDOWS:
        value = noise_counts[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not (math.isfinite(value) and value >= 0):
            raise ModelError(f"count noise {value!r} over the {name} window is not usable")
        table[name] = float(value)
    return table


def population(macros, nominal, noise_counts):
    """Parameters from the fitted rings of each drawn macro, in array order,
    the frequencies of the array without mismatch at 27 C and 1.8 V, and the
    count noise of each window by name."""
    if len(macros) < 2 or any(len(rings) != len(RINGS) for rings in macros):
        raise ModelError(f"macros of {[len(rings) for rings in macros]} rings, "
                         f"at least two of {len(RINGS)} are needed")
    if len(nominal) != len(RINGS):
        raise ModelError(f"{len(nominal)} frequencies of the array without mismatch")
    nominal = np.array([_frequency(value, f"nominal ring {index}")
                        for index, value in enumerate(nominal)])
    s = nominal / nominal.mean() - 1.0
    noise_counts = _noise_by_window(noise_counts)

    offsets = []
    for rings in macros:
        values = np.array([_frequency(ring.frequency, "ring at 27 C") for ring in rings])
        offsets.append(values / values.mean() - 1.0 - s)
    every = [ring.frequency for rings in macros for ring in rings]
    return Population(
        f0=float(np.mean(every)),
        s=tuple(float(value) for value in s),
        mismatch=_within(offsets).sigma,
        a=_within([[ring.a for ring in rings] for rings in macros]),
        b=_within([[ring.b for ring in rings] for rings in macros]),
        g=_within([[ring.g for ring in rings] for rings in macros]),
        noise_counts=noise_counts)


def save_population(population, path):
    """Writes a population as JSON, for plots of the run that drew it."""
    path.write_text(json.dumps(asdict(population), indent=1) + "\n")


def load_population(path):
    """A population from save_population's file; anything else raises."""
    try:
        table = json.loads(path.read_text())
        return Population(
            f0=_frequency(table["f0"], "f0"), s=tuple(float(value) for value in table["s"]),
            mismatch=float(table["mismatch"]),
            a=Spread(**table["a"]), b=Spread(**table["b"]), g=Spread(**table["g"]),
            noise_counts=_noise_by_window(table["noise_counts"]))
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise ModelError(f"{path}: not a model population ({failure})") from None

# ------------------------------------------------------------------------------
# Dies and counts
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Dies:
    """Rings of many dies, one row a die: s by position, m, a, b and g by
    ring."""

    f0: float
    s: np.ndarray
    m: np.ndarray
    a: np.ndarray
    b: np.ndarray
    g: np.ndarray

    @property
    def count(self):
        return self.m.shape[0]

    def frequencies(self, temp, vdd):
        return frequency(self.f0, self.s, self.m, self.a, self.b, self.g, temp, vdd)


def die_of(rings):
    """One die that holds the given fitted rings."""
    frequencies = np.array([ring.frequency for ring in rings])
    mean = float(frequencies.mean())

    def row(key):
        return np.array([[getattr(ring, key) for ring in rings]])

    return Dies(f0=mean, s=np.zeros(len(rings)), m=frequencies[np.newaxis, :] / mean - 1.0,
                a=row("a"), b=row("b"), g=row("g"))


def draw_dies(population, count=DIES, seed=DIE_SEED):
    generator = np.random.default_rng(seed)
    shape = (count, len(RINGS))

    def normal(spread):
        return generator.normal(spread.mean, spread.sigma, shape)

    return Dies(f0=population.f0, s=np.asarray(population.s),
                m=generator.normal(0.0, population.mismatch, shape), a=normal(population.a),
                b=normal(population.b), g=normal(population.g))


def counts(dies, temp, vdd, generator, window_s, noise_counts, quantised=True):
    """One evaluation of every ring of every die over a window of window_s,
    with noise_counts of count noise.

    The synchronised gate opens and closes on ring edges, so a count is the
    number of ring edges between two instants one window apart: floor(f*W)
    or one more, as the ring's phase at the opening falls."""
    exact = dies.frequencies(temp, vdd) * window_s
    noisy = exact + generator.normal(0.0, 1.0, exact.shape) * noise_counts
    if not quantised:
        return noisy

    # The phase is drawn afresh for every evaluation, which is the pessimistic
    # reading: a phase that the start-up timing fixed would repeat the
    # enrolled quantisation at the enrolment condition.
    return np.floor(noisy + generator.uniform(0.0, 1.0, exact.shape))


def responses(values, selects=SELECTS):
    """The counter's bits (count_a > count_b) for each select code."""
    first = values[:, [ring_a for ring_a, _ in selects]]
    second = values[:, [ring_b for _, ring_b in selects]]
    return first > second


def undecided_share(values, selects=SELECTS, decision=DECISION_COUNTS):
    """Share of the bits whose two counts differ by decision or less."""
    first = values[:, [ring_a for ring_a, _ in selects]]
    second = values[:, [ring_b for _, ring_b in selects]]
    return float(np.mean(np.abs(first - second) <= decision))

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def _die_bits(bits):
    """Bits as a boolean matrix of at least two dies, one row a die."""
    bits = np.asarray(bits, dtype=bool)
    dies, length = bits.shape
    if dies < 2 or length < 1:
        raise ModelError(f"{dies} dies of {length} bits")
    return bits, dies, length


def uniqueness(bits):
    """Mean fractional Hamming distance over every pair of dies."""
    bits, dies, length = _die_bits(bits)
    ones = bits.sum(axis=0).astype(float)
    return float(np.sum(ones * (dies - ones)) / (dies * (dies - 1) / 2 * length))


def bit_error_rate(enrolled, bits):
    """Share of every bit of every die that differs from enrolment."""
    enrolled = np.asarray(enrolled, dtype=bool)
    bits = np.asarray(bits, dtype=bool)
    if enrolled.shape != bits.shape or enrolled.size == 0:
        raise ModelError(f"bits of shape {bits.shape} against enrolment of {enrolled.shape}")
    return float(np.mean(enrolled != bits))


def worst_condition(rates):
    """The condition of the highest rate in {condition: rate}, and that rate;
    the first one on a tie."""
    if not rates:
        raise ModelError("no condition to take the worst rate of")
    worst = max(rates, key=lambda condition: rates[condition])
    return worst, rates[worst]


def inter_die_distances(bits):
    """Fractional Hamming distance of every pair of dies, the pairs in
    row-major order of the upper triangle; their mean is the uniqueness."""
    bits, dies, length = _die_bits(bits)
    ones = bits.astype(float)
    weights = ones.sum(axis=1)
    distances = weights[:, np.newaxis] + weights[np.newaxis, :] - 2.0 * ones @ ones.T
    return distances[np.triu_indices(dies, k=1)] / length


@dataclass(frozen=True)
class Evaluations:
    """The bits of every die at enrolment (27 C, 1.8 V), a second evaluation
    there, the bits at each (temperature, supply) of the worst-case sweep,
    and the share of enrolled bits whose counts differ by two or less."""

    enrolled: np.ndarray
    again: np.ndarray
    swept: dict
    undecided: float


def evaluations(dies, window_s, noise_counts, seed=EVALUATION_SEED, quantised=True,
                temps=WORST_TEMPS_C, supplies=WORST_VDD):
    generator = np.random.default_rng(seed)

    def evaluate(temp, vdd):
        return counts(dies, temp, vdd, generator, window_s, noise_counts, quantised)

    enrolment = evaluate(NOMINAL_TEMP_C, NOMINAL_VDD)
    again = responses(evaluate(NOMINAL_TEMP_C, NOMINAL_VDD))
    swept = {(temp, vdd): responses(evaluate(temp, vdd)) for temp in temps for vdd in supplies}
    return Evaluations(enrolled=responses(enrolment), again=again, swept=swept,
                       undecided=undecided_share(enrolment))


@dataclass(frozen=True)
class Figures:
    uniqueness: float
    ber_native: float
    ber_worst: float
    worst_temp: float
    worst_vdd: float
    undecided_share: float


def figures(dies, window_s, noise_counts, seed=EVALUATION_SEED, quantised=True,
            temps=WORST_TEMPS_C, supplies=WORST_VDD):
    """Uniqueness, native and worst bit error rate of a population of dies,
    every bit judged."""
    run = evaluations(dies, window_s, noise_counts, seed, quantised, temps, supplies)
    rates = {condition: bit_error_rate(run.enrolled, bits) for condition, bits in run.swept.items()}
    (temp, vdd), worst = worst_condition(rates)
    return Figures(uniqueness=uniqueness(run.enrolled),
                   ber_native=bit_error_rate(run.enrolled, run.again), ber_worst=worst,
                   worst_temp=temp, worst_vdd=vdd, undecided_share=run.undecided)

# ------------------------------------------------------------------------------
# Challenge mode
# ------------------------------------------------------------------------------


def challenge_seeds(challenges=CHALLENGES, seed=CHALLENGE_SEED):
    """Fixed non-zero challenges, the same for every die."""
    generator = np.random.default_rng(seed)
    return tuple(int(value) for value in generator.integers(1, challenge.PERIOD + 1, challenges))


def challenge_responses(dies, window_s, noise_counts, seed, evaluations, generator,
                        quantised=True):
    """Each die's response to one challenge at 27 C and 1.8 V, one bit per
    evaluation in challenge mode, each with its own noise and phase."""
    pairs = challenge.sequence(seed, evaluations)
    bits = np.empty((dies.count, len(pairs)), dtype=bool)
    for index, (ring_a, ring_b) in enumerate(pairs):
        values = counts(dies, NOMINAL_TEMP_C, NOMINAL_VDD, generator, window_s, noise_counts,
                        quantised)
        bits[:, index] = values[:, ring_a] > values[:, ring_b]
    return bits


def challenge_uniqueness(dies, window_s, noise_counts, seeds, evaluations=CHALLENGE_EVALUATIONS,
                         seed=CHALLENGE_EVALUATION_SEED, quantised=True):
    """Uniqueness of the responses to each challenge in seeds, in order."""
    generator = np.random.default_rng(seed)
    return [uniqueness(challenge_responses(dies, window_s, noise_counts, challenge_seed,
                                           evaluations, generator, quantised))
            for challenge_seed in seeds]


def pair_shift_pp(dies, low_vdd=1.62, high_vdd=1.98, pairs=PAIRS):
    """Each die's largest change of a fixed pair's fractional difference
    between the two supplies at 27 C, in percentage points."""
    shifts = []
    for vdd in (low_vdd, high_vdd):
        values = dies.frequencies(NOMINAL_TEMP_C, vdd)
        shifts.append(np.column_stack([
            (values[:, ring_a] - values[:, ring_b]) / ((values[:, ring_a] + values[:, ring_b]) / 2)
            for ring_a, ring_b in pairs]) * 100.0)
    return np.max(np.abs(shifts[1] - shifts[0]), axis=1)

# ------------------------------------------------------------------------------
# Count noise from .noise
# ------------------------------------------------------------------------------
# A starved fall ends when the stage has drawn a fixed charge, so noise in the
# stage's current moves the edge by the noise charge over the current. Each of
# the five stages draws current for about a fifth of the period. Below the ring
# frequency the gated noise acts as a slow frequency error, integrated over the
# window; above it only the white level is left.


@dataclass(frozen=True)
class Noise:
    count_sigma: float
    period_jitter_s: float


def count_noise(spectrum, current_a, ring_hz, window_s=WINDOW_S, stages=STAGES,
                points=50000):
    """Count sigma over the window and period jitter of a ring, from the
    short-circuit noise current of one starved stage in A/sqrt(Hz) against
    frequency, and the stage's current."""
    frequencies = np.asarray([row[0] for row in spectrum], dtype=float)
    densities = np.asarray([row[1] for row in spectrum], dtype=float)
    if len(frequencies) < 2 or not np.all(np.isfinite(frequencies)) \
            or not np.all(np.isfinite(densities)):
        raise ModelError("the noise spectrum is missing or garbled")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0 or np.any(densities <= 0):
        raise ModelError("the noise spectrum is not ascending and positive")
    if isinstance(current_a, bool) or not isinstance(current_a, (int, float)) \
            or not math.isfinite(current_a) or current_a == 0:
        raise ModelError(f"stage current {current_a!r} is not usable")
    current_a = abs(current_a)
    ring_hz = _frequency(ring_hz, "ring frequency")
    if frequencies[0] >= ring_hz / 2 or frequencies[-1] < ring_hz:
        raise ModelError(f"the spectrum from {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz "
                         f"does not reach the ring at {ring_hz:.3g} Hz")

    def psd(at):
        return np.exp(np.interp(np.log(at), np.log(frequencies), 2 * np.log(densities)))

    share = 1.0 / stages
    grid = np.geomspace(frequencies[0], ring_hz / 2, points)
    kernel = (np.sin(math.pi * grid * window_s) / (math.pi * grid)) ** 2
    slow = np.trapezoid(psd(grid) * kernel, grid)
    white = float(psd(np.array([ring_hz]))[0])
    charge_variance = share ** 2 * slow + (share - share ** 2) * window_s * white / 2
    count_sigma = ring_hz * math.sqrt(stages * charge_variance) / current_a
    fall_s = share / ring_hz
    jitter = math.sqrt(stages * white * fall_s / 2) / current_a
    return Noise(count_sigma=count_sigma, period_jitter_s=jitter)
