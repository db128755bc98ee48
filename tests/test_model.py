# ==============================================================================
# test_model.py        Frequency law, fits, dies and noise of the model
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from agoring import bench, decks, model
from agoring.model import ModelError, Population, Ring, Spread
from agoring.ngspice import Corner, SimulationError
from agoring.waveform import WaveformError
from tests.test_waveform import SWING, square

FIT_TEMPS = (0.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.98)


def corner(tmp_path=Path("/tmp")):
    return Corner(name="tt", process="tt", vdd=1.8, temp=27.0, vref=1.2, seed=0,
                  directory=tmp_path, header=tmp_path / "header.spice",
                  netlist=tmp_path / "cells.spice")


def points(ring, temps=FIT_TEMPS):
    return {temp: ring.at(temp) for temp in temps}


def supply_points(ring):
    return {vdd: ring.at(27.0, vdd) for vdd in SUPPLIES}


def flat(spread=0.0, mean=0.0):
    return Spread(mean=mean, sigma=spread)


def population(mismatch=0.0, systematic=(0.0,) * 8, noise=0.0, a=flat(), b=flat(), g=flat(),
               frequency=100e6):
    return Population(f0=frequency, s=tuple(systematic), mismatch=mismatch,
                      a=a, b=b, g=g, noise_counts=noise)


# Law
def test_law_known_answer():
    value = model.frequency(100e6, 0.004, 0.006, 1e-4, 1e-6, 0.03, 77.0, 1.9)
    assert value == pytest.approx(100e6 * 1.01 * (1 + 5e-3 + 2.5e-3) * 1.003, rel=1e-12)
    # cold and low supply take the other signs
    value = model.frequency(100e6, -0.004, -0.006, 1e-4, 1e-6, 0.03, -13.0, 1.7)
    assert value == pytest.approx(100e6 * 0.99 * (1 - 4e-3 + 1.6e-3) * 0.997, rel=1e-12)


# Fits
@pytest.mark.parametrize("a, b, g", [(1.2e-4, -3e-6, 0.025), (-1.2e-4, 3e-6, -0.025),
                                     (0.0, 8e-6, 0.0)])
def test_fit_recovers_known_law(a, b, g):
    truth = Ring(frequency=93.5e6, a=a, b=b, g=g)
    fitted = model.fit_ring(points(truth), supply_points(truth))
    assert fitted.frequency == pytest.approx(93.5e6, rel=1e-9)
    assert fitted.a == pytest.approx(a, abs=1e-12)
    assert fitted.b == pytest.approx(b, abs=1e-14)
    assert fitted.g == pytest.approx(g, abs=1e-9)


def test_fit_through_five_points_by_least_squares():
    truth = Ring(frequency=90e6, a=2e-4, b=-1e-6, g=0.0)
    temps = (-40.0, 0.0, 27.0, 85.0, 125.0)
    nominal, a, b = model.temperature_law(points(truth, temps))
    assert (nominal, a, b) == pytest.approx((90e6, 2e-4, -1e-6), rel=1e-8)


@pytest.mark.parametrize("temperatures", [
    {0.0: 90e6, 27.0: 91e6},
    {0.0: 90e6, 27.0: math.nan, 85.0: 92e6},
    {0.0: 90e6, 27.0: -91e6, 85.0: 92e6},
    {0.0: 90e6, 27.0: 0.0, 85.0: 92e6},
    {0.0: 90e6, 27.0: "91e6", 85.0: 92e6},
    {0.0: 90e6, 27.0: None, 85.0: 92e6},
    [90e6, 91e6, 92e6],
])
def test_missing_or_garbled_temperatures_fail(temperatures):
    with pytest.raises(ModelError):
        model.fit_ring(temperatures, {1.62: 90e6, 1.98: 91e6})


@pytest.mark.parametrize("supplies", [{1.62: 90e6}, {1.62: 90e6, 1.8: 91e6, 1.98: 92e6},
                                      {1.62: math.inf, 1.98: 91e6}, {1.62: 90e6, 1.98: None}])
def test_missing_or_garbled_supplies_fail(supplies):
    with pytest.raises(ModelError):
        model.fit_ring({0.0: 90e6, 27.0: 91e6, 85.0: 92e6}, supplies)


# Agreement
def rings_and_simulation(errors):
    """Eight rings with a known law, simulated off the law by errors at
    -40 and 125 C in turn."""
    rings = [Ring(frequency=(90 + ring) * 1e6, a=1e-4, b=-2e-6, g=0.0) for ring in decks.RINGS]
    simulated = {temp: [ring.at(temp) * (1 + error) for ring in rings]
                 for temp, error in zip((-40.0, 125.0), errors)}
    return rings, simulated


@pytest.mark.parametrize("errors, expected", [((0.01, 0.0), 1 / 1.01 - 1),
                                              ((0.0, -0.02), 1 / 0.98 - 1),
                                              ((-0.005, 0.003), 1 / 0.995 - 1)])
def test_agreement_takes_the_worst(errors, expected):
    rings, simulated = rings_and_simulation(errors)
    assert model.agreement_pct(rings, simulated) == pytest.approx(abs(expected) * 100, rel=1e-9)


def test_agreement_of_a_fitted_ring_at_the_judged_ends():
    truth = Ring(frequency=91e6, a=1.5e-4, b=1e-6, g=0.0)
    fitted = model.fit_ring(points(truth), {1.62: 91e6, 1.98: 91e6})
    simulated = {-40.0: [truth.at(-40.0)], 125.0: [truth.at(125.0) * 1.015]}
    assert model.agreement_pct([fitted], simulated) == pytest.approx((1 / 1.015 - 1) * -100)


def test_agreement_without_simulation_fails():
    rings, simulated = rings_and_simulation((0.0, 0.0))
    with pytest.raises(ModelError):
        model.agreement_pct(rings, {})
    with pytest.raises(ModelError):
        model.agreement_pct(rings, {-40.0: simulated[-40.0][:7]})
    with pytest.raises(ModelError):
        model.agreement_pct(rings, {-40.0: simulated[-40.0][:7] + [math.nan]})


# Population
def test_population_from_two_macros():
    systematic = np.array([-0.004, -0.003, -0.002, -0.001, 0.001, 0.002, 0.003, 0.004])
    pattern = np.array([1, -1] * 4) * 0.01
    macros = []
    for macro, (shift, sign) in enumerate(((1.0, 1), (1.05, -1))):
        # the second macro runs 5% fast as a whole, which moves no bit
        frequencies = 91e6 * shift * (1 + systematic + sign * pattern)
        slopes = 1.5e-4 + sign * pattern * 1e-3
        macros.append([Ring(frequency=value, a=slope, b=1e-6, g=0.03)
                       for value, slope in zip(frequencies, slopes)])
    nominal = 88e6 * (1 + systematic)
    parameters = model.population(macros, nominal, 0.07)
    assert parameters.s == pytest.approx(tuple(systematic), abs=1e-12)
    assert parameters.mismatch == pytest.approx(0.01 * math.sqrt(16 / 14), rel=1e-9)
    assert parameters.a.mean == pytest.approx(1.5e-4, rel=1e-9)
    assert parameters.a.sigma == pytest.approx(1e-5 * math.sqrt(16 / 14), rel=1e-9)
    assert parameters.b.sigma == pytest.approx(0.0, abs=1e-15)
    assert parameters.g.mean == pytest.approx(0.03)
    assert parameters.f0 == pytest.approx(91e6 * 1.025, rel=1e-9)
    assert parameters.noise_counts == 0.07


def test_population_needs_two_full_macros():
    rings = [Ring(frequency=91e6, a=0.0, b=0.0, g=0.0)] * 8
    with pytest.raises(ModelError):
        model.population([rings], [91e6] * 8, 0.0)
    with pytest.raises(ModelError):
        model.population([rings, rings[:7]], [91e6] * 8, 0.0)
    with pytest.raises(ModelError):
        model.population([rings, rings], [91e6] * 7, 0.0)
    with pytest.raises(ModelError):
        model.population([rings, rings], [91e6] * 7 + [math.nan], 0.0)
    with pytest.raises(ModelError):
        model.population([rings, rings], [91e6] * 8, math.nan)


# Select codes
def test_selects_are_the_accepted_codes():
    assert len(model.SELECTS) == 56 == len(set(model.SELECTS))
    assert all(ring_a != ring_b for ring_a, ring_b in model.SELECTS)
    assert (3, 5) in model.SELECTS and (5, 3) in model.SELECTS


def test_responses_and_decisions():
    values = np.array([[260.0, 257.0, 259.0]])
    bits, decided = model.responses(values, selects=((0, 1), (1, 0), (0, 2), (2, 1)))
    assert bits.tolist() == [[True, False, True, True]]
    assert decided.tolist() == [[True, True, False, False]]


# Uniqueness and bit error rate
def test_uniqueness_known_answer():
    bits = np.array([[1, 0], [0, 0], [1, 1]], dtype=bool)
    assert model.uniqueness(bits) == pytest.approx(4 / 6)
    with pytest.raises(ModelError):
        model.uniqueness(bits[:1])


def test_bit_error_rate_counts_decided_bits_only():
    enrolled = np.array([[True, False, True, False]])
    decided = np.array([[True, True, False, True]])
    again = np.array([[False, False, False, True]])
    assert model.bit_error_rate(enrolled, decided, again) == pytest.approx(2 / 3)
    with pytest.raises(ModelError):
        model.bit_error_rate(enrolled, np.zeros_like(decided), again)


def test_identical_noise_free_dies_never_differ():
    law = dict(a=flat(mean=1.5e-4), b=flat(mean=1e-6), g=flat(mean=0.03))
    spaced = [0.02 * ring - 0.07 for ring in decks.RINGS]
    dies = model.draw_dies(population(systematic=spaced, **law), count=200)
    result = model.figures(dies)
    assert result.uniqueness == 0.0
    assert result.ber_native == 0.0 and result.ber_worst == 0.0
    assert result.decided_share == 1.0
    assert model.pair_shift_pp(dies) == pytest.approx(np.zeros(200), abs=1e-12)


def test_noise_flips_a_known_share_of_bits():
    # Difference of a pair: 2 * (256 * 1%)^2 from mismatch, 2 * 1^2 from noise
    sigma, noise = 0.01, 1.0
    dies = model.draw_dies(population(mismatch=sigma, noise=noise), count=4000)
    result = model.figures(dies, quantised=False, decision=0, temps=(27.0,), supplies=(1.8,))
    mismatch = 2 * (256 * sigma) ** 2
    expected = math.acos(mismatch / (mismatch + 2 * noise ** 2)) / math.pi
    assert expected == pytest.approx(0.166, abs=1e-3)
    assert result.ber_native == pytest.approx(expected, rel=0.05)
    assert result.ber_worst == pytest.approx(expected, rel=0.05)
    assert result.uniqueness == pytest.approx(0.5, abs=0.01)


def test_systematic_offsets_lower_uniqueness_by_a_known_amount():
    # Rings of one half sit sqrt(2) sigma above the other half, so a pair
    # across the halves gives 1 with probability Phi(1).
    sigma = 0.01
    systematic = [0.0, sigma * math.sqrt(2)] * 4
    dies = model.draw_dies(population(mismatch=sigma, systematic=systematic), count=4000)
    result = model.figures(dies, quantised=False, decision=0, temps=(27.0,), supplies=(1.8,))
    phi = 0.5 * (1 + math.erf(1 / math.sqrt(2)))
    expected = (24 * 0.5 + 32 * 2 * phi * (1 - phi)) / 56
    assert result.uniqueness == pytest.approx(expected, abs=0.01)


def test_temperature_spread_flips_bits_at_the_ends_only():
    dies = model.draw_dies(population(mismatch=0.01, a=flat(5e-5, 1.5e-4)), count=1000)
    result = model.figures(dies)
    assert result.ber_native == 0.0
    assert result.ber_worst > 0.01
    assert result.worst_temp in (-40.0, 125.0)


def test_counts_are_quantised_as_the_counter_does():
    dies = model.draw_dies(population(systematic=[0.0] * 8), count=20000)
    generator = np.random.default_rng(3)
    values = model.counts(dies, 27.0, 1.8, generator, window_s=2.5e-6 * 1.003)
    # 250.75 counts: floor gives 250, and one more in three draws of four
    assert set(np.unique(values)) == {250.0, 251.0}
    assert np.mean(values == 251.0) == pytest.approx(0.75, abs=0.01)


def test_pair_shift_known_answer():
    slopes = np.array([[0.01, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.01]])
    zeros = np.zeros((1, 8))
    dies = model.Dies(f0=100e6, s=np.zeros(8), m=zeros, a=zeros, b=zeros, g=slopes,
                      noise_counts=0.0)

    def fraction(delta_v):
        return 2 * 0.01 * delta_v / (2 + 0.01 * delta_v) * 100

    # pair (0,1) moves by +0.36 pp and (6,7) by the same amount of the other sign
    assert model.pair_shift_pp(dies)[0] == pytest.approx(fraction(0.18) - fraction(-0.18))


# Count noise from .noise
def white(density, start=1.0, stop=10e9):
    return [(frequency, density) for frequency in np.geomspace(start, stop, 201)]


def test_white_noise_known_answer():
    noise = model.count_noise(white(math.sqrt(2e-24)), -1e-5, 100e6)
    # sqrt(W * S / 2) / I * f with W = 2.56 us
    assert noise.count_sigma == pytest.approx(0.016, rel=0.01)
    # sqrt(5 * S * (P / 5) / 2) / I with P = 10 ns
    assert noise.period_jitter_s == pytest.approx(10e-12, rel=1e-6)
    doubled = model.count_noise(white(math.sqrt(4e-24)), 1e-5, 100e6)
    assert doubled.count_sigma == pytest.approx(noise.count_sigma * math.sqrt(2), rel=1e-6)


def test_flicker_noise_adds_to_the_count():
    spectrum = [(frequency, math.sqrt(2e-24 + 1e-18 / frequency))
                for frequency in np.geomspace(1.0, 10e9, 201)]
    noise = model.count_noise(spectrum, 1e-5, 100e6)
    # (1/5)^2 * 5 * K * W^2 * (ln(1/(pi W f_low)) + 1 - Euler's gamma) in the variance
    window = 2.56e-6
    flicker = 0.2 * 1e-18 * window ** 2 * (math.log(1 / (math.pi * window)) + 1 - 0.5772)
    expected = math.sqrt(0.016 ** 2 + flicker * (100e6 / 1e-5) ** 2)
    assert noise.count_sigma == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("spectrum", [
    [],
    [(1.0, 1e-12)],
    [(1.0, 1e-12), (10.0, math.nan), (10e9, 1e-12)],
    [(10e9, 1e-12), (1.0, 1e-12)],
    [(1.0, 1e-12), (1e6, 1e-12)],
    [(1.0, 1e-12), (10e9, -1e-12)],
])
def test_garbled_spectrum_fails(spectrum):
    with pytest.raises(ModelError):
        model.count_noise(spectrum, 1e-5, 100e6)


@pytest.mark.parametrize("current", [0.0, math.nan, None])
def test_unusable_current_fails(current):
    with pytest.raises(ModelError):
        model.count_noise(white(1e-12), current, 100e6)


def test_read_spectrum(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency       onoise_spectrum\n 1.0e+00  2.3e-09 \n 1.0e+01  9.0e-10 \n")
    assert bench.read_spectrum(path) == [(1.0, 2.3e-9), (10.0, 9.0e-10)]
    for garbled in (" frequency onoise_spectrum\n 1.0e+00 2.3e-09\n 1.0e+01 x\n",
                    " frequency onoise_spectrum\n 1.0e+00 2.3e-09\n 1.0e+01 nan\n",
                    " frequency onoise_spectrum\n 1.0e+00\n 1.0e+01 9e-10\n",
                    " frequency onoise_spectrum\n 1.0e+00 2.3e-09\n",
                    " time onoise_spectrum\n 1.0e+00 2.3e-09\n 1.0e+01 9e-10\n",
                    ""):
        path.write_text(garbled)
        with pytest.raises(SimulationError):
            bench.read_spectrum(path)
    with pytest.raises(SimulationError):
        bench.read_spectrum(tmp_path / "never_written.txt")


# Decks
def test_each_macro_of_the_model_draws_its_own_mismatch():
    drawn = Corner(name="tt", process="tt", vdd=1.8, temp=27.0, vref=1.2, seed=2,
                   directory=Path("/tmp"), header=Path("/tmp/header.spice"),
                   netlist=Path("/tmp/cells.spice"))
    first = bench.model_deck(drawn, 8, 0).splitlines()
    second = bench.model_deck(drawn, 8, 1).splitlines()
    assert not any(line.startswith(".option seed") for line in first)

    # ngspice keeps the first seed, so the second macro's stands ahead of the header
    seeds = [line for line in second if line.startswith(".option seed")]
    assert seeds == [f".option seed={2 + bench.MACRO_SEED_STEP}"]
    assert second.index(seeds[0]) < second.index(f".include {drawn.header}")
    assert second[0].startswith("*")
    for deck in (first, second):
        assert [line.split()[0] for line in deck if line.startswith("x")] == ["xtop"]
        assert decks.MISMATCH_OFF not in deck


def test_only_the_first_macro_runs_at_the_judged_temperatures():
    def temps(macro):
        return [temp for temp, vdd, _ in bench.model_conditions(macro) if vdd == 1.8]

    assert sorted(temps(0)) == sorted(bench.FIT_TEMPS_C + bench.JUDGED_TEMPS_C)
    assert sorted(temps(1)) == sorted(bench.FIT_TEMPS_C)
    for macro in decks.MACROS:
        supplies = [(temp, vdd, counting) for temp, vdd, counting in bench.model_conditions(macro)
                    if vdd != 1.8]
        assert supplies == [(27.0, vdd, bench.MODEL_SUPPLY_COUNTING) for vdd in (1.62, 1.98)]


def test_macros_that_ran_alike_fail():
    row = {(macro, ring): 90e6 + ring * 1e5 for macro in decks.MACROS for ring in decks.RINGS}
    with pytest.raises(SimulationError):
        bench.distinct_draws({(27.0, 1.8): row})
    row[(1, 3)] *= 1.001
    bench.distinct_draws({(27.0, 1.8): row})


def test_nominal_array_deck_turns_mismatch_off_after_the_header():
    deck = bench.array_deck(corner(), 8, "nominal", mismatch=False).splitlines()
    header = deck.index(f".include {corner().header}")
    assert deck.index(decks.MISMATCH_OFF) > header
    assert decks.MISMATCH_OFF not in bench.array_deck(corner(), 8, "drawn").splitlines()


# Counting both macros with a stand-in session
class FakeSession:
    """A clean clock of one period on every ring output, vring on target,
    and a ring that never starts where stopped is set."""

    name = "fake"

    def __init__(self, period, stopped=()):
        self.period = period
        self.stopped = stopped
        self.sent = []
        self.runs = 0
        self.stops = []

    def send(self, commands):
        self.sent += commands
        return ""

    def transient(self, stop_ns, vectors, step_ns):
        self.runs += 1
        self.stops.append(stop_ns)
        times, clock = square(self.period, stop_ns * 1e-9)
        values = {}
        for vector in vectors:
            if vector.endswith(".vring)"):
                values[vector] = [1.58] * len(times)
            elif vector in self.stopped:
                values[vector] = [0.0] * len(times)
            else:
                values[vector] = clock
        return self.runs, times, values


def test_array_counts_every_running_ring_as_asked():
    session = FakeSession(10e-9)
    array = bench.Array(corner(), session, 10e-9, bench.MODEL_COUNTING)
    frequencies = array.counted(85.0, 1.98, 8, counting=bench.MODEL_SUPPLY_COUNTING)
    assert sorted(frequencies) == list(decks.RINGS)
    assert all(value == pytest.approx(100e6, rel=1e-9) for value in frequencies.values())
    assert "set temp = 85.0" in session.sent and "alter vsupply dc = 1.98" in session.sent
    assert array.vring_error_pct == pytest.approx(0.0, abs=1e-9)

    # the run is long enough for the supply bench's forty periods, and no longer
    counting = bench.MODEL_SUPPLY_COUNTING
    assert session.stops[-1] == pytest.approx(counting.length(10e-9) * 1e9, abs=1e-3)
    array.counted(27.0, 1.8, 8, running=[2, 5])
    assert session.stops[-1] == pytest.approx(bench.MODEL_COUNTING.length(10e-9) * 1e9,
                                              abs=1e-3)
    assert "alter vselect3 dc = 0" in session.sent and "alter vselect5 dc = 1" in session.sent


def test_array_fails_on_a_stopped_ring():
    session = FakeSession(10e-9, stopped=("v(out5)",))
    array = bench.Array(corner(), session, 10e-9, bench.MODEL_COUNTING)
    with pytest.raises(WaveformError):
        array.counted(27.0, 1.8, 8)
    assert session.runs <= bench.ATTEMPTS


# Inter-die distances and the population file
def test_inter_die_distances_of_known_dies():
    bits = np.array([[1, 0, 1, 0], [0, 0, 1, 1], [1, 0, 1, 0]], dtype=bool)
    assert list(model.inter_die_distances(bits)) == [0.5, 0.0, 0.5]
    assert not np.any(model.inter_die_distances(np.ones((5, 56), dtype=bool)))


def test_inter_die_distances_average_to_the_uniqueness():
    bits = np.random.default_rng(3).uniform(size=(60, 56)) < 0.3
    distances = model.inter_die_distances(bits)
    assert len(distances) == 60 * 59 // 2
    assert float(np.mean(distances)) == pytest.approx(model.uniqueness(bits), rel=1e-12)


def test_population_file_round_trip(tmp_path):
    population = Population(f0=91e6, s=tuple([0.001, -0.001] * 4), mismatch=0.011,
                            a=Spread(1.2e-4, 4e-5), b=Spread(7e-7, 4e-7), g=Spread(0.04, 0.002),
                            noise_counts=0.07)
    path = tmp_path / "population.json"
    model.save_population(population, path)
    assert model.load_population(path) == population
    for garbled in ("", "{}", '{"f0": "x"}', path.read_text().replace('"mismatch"', '"m"')):
        path.write_text(garbled)
        with pytest.raises(ModelError):
            model.load_population(path)
    with pytest.raises(ModelError):
        model.load_population(tmp_path / "never_written.json")
