# ==============================================================================
# test_model.py        Frequency law, fits, dies and noise of the model
# ==============================================================================
import math
import threading
from pathlib import Path

import numpy as np
import pytest

from agoring import array_runs, bench, challenge, decks, model, ngspice
from agoring.model import ModelError, Population, Ring, Spread
from agoring.ngspice import Corner, SimulationError
from agoring.waveform import WaveformError
from tests.test_waveform import SWING, square

FIT_TEMPS = (0.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.98)
SHORT = model.SHORT_WINDOW_S
LONG = model.LONG_WINDOW_S


def corner(directory=Path("run")):
    return Corner(name="tt", process="tt", vdd=1.8, temp=27.0, vref=1.2, seed=0,
                  directory=directory, header=directory / "header.spice",
                  netlist=directory / "cells.spice")


def points(ring, temps=FIT_TEMPS):
    return {temp: ring.at(temp) for temp in temps}


def supply_points(ring):
    return {vdd: ring.at(27.0, vdd) for vdd in SUPPLIES}


def flat(spread=0.0, mean=0.0):
    return Spread(mean=mean, sigma=spread)


def noise_table(long=0.0, short=0.0):
    return {"long": long, "short": short}


def population(mismatch=0.0, systematic=(0.0,) * 8, a=flat(), b=flat(), g=flat(),
               frequency=100e6):
    return Population(f0=frequency, s=tuple(systematic), mismatch=mismatch,
                      a=a, b=b, g=g, noise_counts=noise_table())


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
    parameters = model.population(macros, nominal, noise_table(0.2, 0.07))
    assert parameters.s == pytest.approx(tuple(systematic), abs=1e-12)
    assert parameters.mismatch == pytest.approx(0.01 * math.sqrt(16 / 14), rel=1e-9)
    assert parameters.a.mean == pytest.approx(1.5e-4, rel=1e-9)
    assert parameters.a.sigma == pytest.approx(1e-5 * math.sqrt(16 / 14), rel=1e-9)
    assert parameters.b.sigma == pytest.approx(0.0, abs=1e-15)
    assert parameters.g.mean == pytest.approx(0.03)
    assert parameters.f0 == pytest.approx(91e6 * 1.025, rel=1e-9)
    assert parameters.noise_counts == {"long": 0.2, "short": 0.07}


def test_population_needs_two_full_macros():
    rings = [Ring(frequency=91e6, a=0.0, b=0.0, g=0.0)] * 8
    with pytest.raises(ModelError):
        model.population([rings], [91e6] * 8, noise_table())
    with pytest.raises(ModelError):
        model.population([rings, rings[:7]], [91e6] * 8, noise_table())
    with pytest.raises(ModelError):
        model.population([rings, rings], [91e6] * 7, noise_table())
    with pytest.raises(ModelError):
        model.population([rings, rings], [91e6] * 7 + [math.nan], noise_table())


@pytest.mark.parametrize("noise", [0.0, math.nan, {"long": 0.1}, {"long": 0.1, "short": -0.1},
                                   {"long": math.inf, "short": 0.1},
                                   {"long": "0.1", "short": 0.1},
                                   {"long": 0.1, "short": 0.1, "medium": 0.1}])
def test_population_needs_the_noise_of_each_window(noise):
    rings = [Ring(frequency=91e6, a=0.0, b=0.0, g=0.0)] * 8
    with pytest.raises(ModelError):
        model.population([rings, rings], [91e6] * 8, noise)


# Select codes
def test_selects_are_the_accepted_codes():
    assert len(model.SELECTS) == 56 == len(set(model.SELECTS))
    assert all(ring_a != ring_b for ring_a, ring_b in model.SELECTS)
    assert (3, 5) in model.SELECTS and (5, 3) in model.SELECTS


def test_responses_and_undecided_share():
    values = np.array([[260.0, 257.0, 259.0]])
    selects = ((0, 1), (1, 0), (0, 2), (2, 1))
    assert model.responses(values, selects).tolist() == [[True, False, True, True]]
    # (0,2) and (2,1) differ by one and two counts, (0,1) by three
    assert model.undecided_share(values, selects) == pytest.approx(0.5)
    # equal counts give 0 in both orders
    assert model.responses(np.array([[5.0, 5.0]]), ((0, 1), (1, 0))).tolist() == [[False, False]]


# Uniqueness and bit error rate
def test_uniqueness_known_answer():
    bits = np.array([[1, 0], [0, 0], [1, 1]], dtype=bool)
    assert model.uniqueness(bits) == pytest.approx(4 / 6)
    with pytest.raises(ModelError):
        model.uniqueness(bits[:1])


def test_bit_error_rate_counts_every_bit():
    enrolled = np.array([[True, False, True, False], [True, True, True, True]])
    again = np.array([[False, False, False, True], [True, True, True, True]])
    assert model.bit_error_rate(enrolled, again) == pytest.approx(3 / 8)
    with pytest.raises(ModelError):
        model.bit_error_rate(enrolled, again[:1])
    with pytest.raises(ModelError):
        model.bit_error_rate(np.zeros((0, 4)), np.zeros((0, 4)))


@pytest.mark.parametrize("rates, expected", [
    ({(-40.0, 1.62): 0.03, (27.0, 1.8): 0.01, (125.0, 1.98): 0.02}, ((-40.0, 1.62), 0.03)),
    ({(-40.0, 1.62): 0.01, (27.0, 1.8): 0.02, (125.0, 1.98): 0.03}, ((125.0, 1.98), 0.03)),
    ({(-40.0, 1.62): 0.01, (27.0, 1.8): 0.03, (125.0, 1.98): 0.02}, ((27.0, 1.8), 0.03)),
])
def test_worst_condition_in_any_order(rates, expected):
    assert model.worst_condition(rates) == expected


def test_worst_condition_of_nothing_fails():
    with pytest.raises(ModelError):
        model.worst_condition({})


def test_identical_noise_free_dies_never_differ():
    law = dict(a=flat(mean=1.5e-4), b=flat(mean=1e-6), g=flat(mean=0.03))
    spaced = [0.02 * ring - 0.07 for ring in decks.RINGS]
    dies = model.draw_dies(population(systematic=spaced, **law), count=200)
    for window_s in (SHORT, LONG):
        result = model.figures(dies, window_s, 0.0)
        assert result.uniqueness == 0.0
        assert result.ber_native == 0.0 and result.ber_worst == 0.0
        assert result.undecided_share == 0.0
    assert model.pair_shift_pp(dies) == pytest.approx(np.zeros(200), abs=1e-12)


@pytest.mark.parametrize("window_s, noise", [(SHORT, 1.0), (LONG, 8.0)])
def test_noise_flips_a_known_share_of_bits(window_s, noise):
    # Difference of a pair: 2 * (f W 1%)^2 from mismatch, 2 * noise^2 from
    # noise; f W is 256 counts at the short window and 2048 at the long one
    sigma = 0.01
    dies = model.draw_dies(population(mismatch=sigma), count=4000)
    result = model.figures(dies, window_s, noise, quantised=False, temps=(27.0,), supplies=(1.8,))
    mismatch = 2 * (100e6 * window_s * sigma) ** 2
    expected = math.acos(mismatch / (mismatch + 2 * noise ** 2)) / math.pi
    assert expected == pytest.approx(0.166, abs=1e-3)
    assert result.ber_native == pytest.approx(expected, rel=0.05)
    assert result.ber_worst == pytest.approx(expected, rel=0.05)
    assert result.uniqueness == pytest.approx(0.5, abs=0.01)


def test_quantisation_flips_a_known_share_of_every_bit():
    # Rings 0 and 1 both sit at 1000.5 counts and the others 10 counts apart,
    # so only the codes (0,1) and (1,0) can flip. Each of the two gives 1 with
    # probability 1/2 * 1/2 and flips with 2 * 1/4 * 3/4 against enrolment.
    systematic = [0.0005, 0.0005] + [0.0005 + 0.01 * ring for ring in range(1, 7)]
    dies = model.draw_dies(population(systematic=systematic), count=4000)
    result = model.figures(dies, 1e-5, 0.0, temps=(27.0,), supplies=(1.8,))
    expected = 2 * (2 * 0.25 * 0.75) / 56
    assert result.ber_native == pytest.approx(expected, rel=0.05)
    assert result.ber_worst == pytest.approx(expected, rel=0.05)
    assert result.undecided_share == pytest.approx(2 / 56)


def test_long_window_divides_the_quantisation_flips():
    dies = model.draw_dies(population(mismatch=0.01), count=2000)
    short = model.figures(dies, SHORT, 0.0, temps=(27.0,), supplies=(1.8,))
    long = model.figures(dies, LONG, 0.0, temps=(27.0,), supplies=(1.8,))
    assert short.ber_native > 0.01
    assert short.ber_native / long.ber_native == pytest.approx(8, rel=0.25)
    assert short.undecided_share / long.undecided_share == pytest.approx(8, rel=0.25)


def test_systematic_offsets_lower_uniqueness_by_a_known_amount():
    # Rings of one half sit sqrt(2) sigma above the other half, so a pair
    # across the halves gives 1 with probability Phi(1).
    sigma = 0.01
    systematic = [0.0, sigma * math.sqrt(2)] * 4
    dies = model.draw_dies(population(mismatch=sigma, systematic=systematic), count=4000)
    result = model.figures(dies, LONG, 0.0, quantised=False, temps=(27.0,), supplies=(1.8,))
    phi = 0.5 * (1 + math.erf(1 / math.sqrt(2)))
    expected = (24 * 0.5 + 32 * 2 * phi * (1 - phi)) / 56
    assert result.uniqueness == pytest.approx(expected, abs=0.01)


def test_temperature_spread_flips_bits_at_the_ends_only():
    dies = model.draw_dies(population(mismatch=0.01, a=flat(5e-5, 1.5e-4)), count=1000)
    result = model.figures(dies, LONG, 0.0, quantised=False)
    assert result.ber_native == 0.0
    assert result.ber_worst > 0.01
    assert result.worst_temp in (-40.0, 125.0)


def test_counts_are_quantised_as_the_counter_does():
    dies = model.draw_dies(population(systematic=[0.0] * 8), count=20000)
    generator = np.random.default_rng(3)
    values = model.counts(dies, 27.0, 1.8, generator, 2.5e-6 * 1.003, 0.0)
    # 250.75 counts: floor gives 250, and one more in three draws of four
    assert set(np.unique(values)) == {250.0, 251.0}
    assert np.mean(values == 251.0) == pytest.approx(0.75, abs=0.01)


def fraction(delta_v, slope):
    """A pair's fractional difference in percent with slopes +slope and 0."""
    return 2 * slope * delta_v / (2 + slope * delta_v) * 100


@pytest.mark.parametrize("slopes, worst", [
    ([0.01, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.02], 0.02),
    ([0.02, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.01], 0.02),
    ([0.0, 0.0, 0.0, 0.0, 0.0, -0.01, 0.0, 0.0], 0.01),
])
def test_pair_shift_takes_the_largest_pair(slopes, worst):
    zeros = np.zeros((1, 8))
    dies = model.Dies(f0=100e6, s=np.zeros(8), m=zeros, a=zeros, b=zeros, g=np.array([slopes]))
    # the pair with the steeper ring moves most, whichever end of the array
    assert model.pair_shift_pp(dies)[0] == pytest.approx(fraction(0.18, worst)
                                                         - fraction(-0.18, worst))


# Challenge mode
def test_challenge_seeds_are_fixed_and_loadable():
    seeds = model.challenge_seeds()
    assert seeds == model.challenge_seeds()
    assert len(seeds) == model.CHALLENGES == len(set(seeds))
    assert all(0 < seed <= 0xFFFF for seed in seeds)


def test_challenge_uniqueness_over_the_pairs_visited():
    # Ring 7 sits five sigma above the others, so a pair with ring 7 gives the
    # same bit on nearly every die and the others differ half the time. The
    # LFSR visits ring 7 in 21 of 128 pairs from 0x8000 and 42 from 0x1234.
    sigma = 0.01
    systematic = [0.0] * 7 + [5 * sigma]
    dies = model.draw_dies(population(mismatch=sigma, systematic=systematic), count=4000)
    seeds = (0x8000, 0x1234)
    values = model.challenge_uniqueness(dies, LONG, 0.0, seeds, quantised=False)
    phi = 0.5 * (1 + math.erf(5 / 2))
    for seed, value, visits in zip(seeds, values, (21, 42)):
        pairs = challenge.sequence(seed, model.CHALLENGE_EVALUATIONS)
        assert sum(7 in pair for pair in pairs) == visits
        share = visits / len(pairs)
        expected = (1 - share) * 0.5 + share * 2 * phi * (1 - phi)
        assert value == pytest.approx(expected, abs=0.01)


def test_challenge_uniqueness_refuses_a_zero_seed():
    dies = model.draw_dies(population(mismatch=0.01), count=10)
    with pytest.raises(challenge.ChallengeError):
        model.challenge_uniqueness(dies, LONG, 0.0, (0,))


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


def test_white_noise_scales_with_the_window():
    # the count's variance grows with the window: eight times at the long one
    short = model.count_noise(white(math.sqrt(2e-24)), 1e-5, 100e6, SHORT)
    long = model.count_noise(white(math.sqrt(2e-24)), 1e-5, 100e6, LONG)
    assert long.count_sigma == pytest.approx(0.016 * math.sqrt(8), rel=0.01)
    assert long.count_sigma / short.count_sigma == pytest.approx(math.sqrt(8), rel=1e-3)
    assert long.period_jitter_s == short.period_jitter_s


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
def drawn_corner():
    return Corner(name="tt", process="tt", vdd=1.8, temp=27.0, vref=1.2, seed=2,
                  directory=Path("run"), header=Path("run/header.spice"),
                  netlist=Path("run/cells.spice"))


def test_each_macro_of_the_model_draws_its_own_mismatch():
    drawn = drawn_corner()
    first = bench.model_deck(drawn, 8, 0).splitlines()
    second = bench.model_deck(drawn, 8, 1).splitlines()
    assert not any(line.startswith(".option seed") for line in first)

    # ngspice keeps the first seed, so the second macro's stands ahead of the header
    seeds = [line for line in second if line.startswith(".option seed")]
    assert seeds == [f".option seed={2 + bench.MACRO_SEED_STEP}"]
    assert second.index(seeds[0]) < second.index(f".include {drawn.header}")
    assert second[0].startswith("*")
    for deck in (first, second):
        assert [line.split()[0] for line in deck if line.startswith("x")] == ["xbias", "xarray"]
        assert decks.MISMATCH_OFF not in deck


def test_nominal_model_deck_turns_mismatch_off_after_the_header():
    deck = bench.model_deck(drawn_corner(), 8).splitlines()
    header = deck.index(f".include {drawn_corner().header}")
    assert deck.index(decks.MISMATCH_OFF) > header
    assert not any(line.startswith(".option seed") for line in deck)


def test_nominal_array_deck_turns_mismatch_off_after_the_header():
    deck = array_runs.array_deck(corner(), 8, "nominal", mismatch=False).splitlines()
    header = deck.index(f".include {corner().header}")
    assert deck.index(decks.MISMATCH_OFF) > header
    assert decks.MISMATCH_OFF not in array_runs.array_deck(corner(), 8, "drawn").splitlines()


def test_model_deck_wires_the_blocks_as_agoring_top():
    """The bias block and the array take the same nets as in agoring_top,
    except that the array's vring is behind the current sense."""
    text = (ngspice.SPICE / "agoring_top.spice").read_text()
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            statements.append(line.strip())
    ports = statements[0].split()[2:]
    outer = {port: port for port in ports}
    outer.update({f"en{ring}": f"en{ring}" for ring in decks.RINGS})
    outer.update({"vss": "0"})
    top = {words[0]: words[1:] for words in (statement.split() for statement in statements[1:])
           if words[0].startswith("x")}
    deck = {words[0]: words[1:] for words in
            (line.split() for line in bench.model_deck(drawn_corner(), 8, 0).splitlines())
            if words and words[0] in top}
    assert sorted(deck) == sorted(top) == ["xarray", "xbias"]
    for instance, nets in top.items():
        expected = [outer.get(net, net) for net in nets]
        if instance == "xarray":
            expected = ["vring_array" if net == "vring" else net for net in expected]
        assert deck[instance] == expected
    sense = [line for line in bench.model_deck(drawn_corner(), 8, 0).splitlines()
             if line.startswith("vsense")]
    assert sense == ["vsense vring vring_array dc 0"]


def test_model_conditions_of_each_macro():
    # 27 C at 1.8 V first, so every other run takes its stand-in from a run before it
    fit, other = bench.FIT_COUNTING, bench.MODEL_COUNTING
    assert bench.model_conditions(0) == [(27.0, 1.8, fit), (0.0, 1.8, fit), (85.0, 1.8, fit),
                                         (-40.0, 1.8, other), (125.0, 1.8, other),
                                         (27.0, 1.62, other), (27.0, 1.98, other)]
    assert bench.model_conditions(1) == [(27.0, 1.8, other), (0.0, 1.8, other),
                                         (85.0, 1.8, other), (27.0, 1.62, other),
                                         (27.0, 1.98, other)]
    assert (fit.periods, other.periods, bench.NOMINAL_COUNTING.periods) == (40, 20, 10)
    for counting in (fit, other, bench.NOMINAL_COUNTING):
        assert counting.start == pytest.approx(105e-9)


def test_macros_that_ran_alike_fail():
    row = {(macro, ring): 90e6 + ring * 1e5 for macro in decks.MACROS for ring in decks.RINGS}
    with pytest.raises(SimulationError):
        bench.distinct_draws({(27.0, 1.8): row})
    row[(1, 3)] *= 1.001
    bench.distinct_draws({(27.0, 1.8): row})


# Stand-in load and vring while counted
@pytest.mark.parametrize("loads, condition, expected", [
    # a line through the two nearest temperatures at the same supply
    ({(27.0, 1.8): 60e-6, (85.0, 1.8): 64e-6, (0.0, 1.8): 57e-6}, (-40.0, 1.8), 57e-6 - 40 * 3e-6 / 27),
    ({(0.0, 1.8): 57e-6, (85.0, 1.8): 64e-6, (27.0, 1.8): 60e-6}, (-40.0, 1.8), 57e-6 - 40 * 3e-6 / 27),
    ({(0.0, 1.8): 57e-6, (85.0, 1.8): 64e-6, (27.0, 1.8): 60e-6}, (125.0, 1.8), 64e-6 + 40 * 4e-6 / 58),
    ({(85.0, 1.8): 64e-6, (27.0, 1.8): 60e-6, (0.0, 1.8): 57e-6}, (125.0, 1.8), 64e-6 + 40 * 4e-6 / 58),
    ({(0.0, 1.8): 57e-6, (27.0, 1.8): 60e-6}, (27.0, 1.8), 60e-6),
    # one temperature at that supply, or none: the nearest condition
    ({(27.0, 1.62): 57e-6, (27.0, 1.8): 60e-6}, (27.0, 1.98), 60e-6),
    ({(27.0, 1.8): 60e-6, (27.0, 1.62): 57e-6}, (27.0, 1.7), 57e-6),
    ({(27.0, 1.8): 60e-6, (0.0, 1.62): 57e-6}, (27.0, 1.62), 60e-6),
    ({(27.0, 1.8): 60e-6}, (0.0, 1.8), 60e-6),
])
def test_stand_in_expected_from_the_loads_measured(loads, condition, expected):
    assert bench.expected_load(loads, *condition) == pytest.approx(expected, rel=1e-9)


def test_stand_in_without_a_measured_load_fails():
    with pytest.raises(SimulationError):
        bench.expected_load({}, 27.0, 1.8)


def test_mean_after_known_answer():
    # 60 uA from 0 to 100 ns, 40 uA after it; averaged from 50 to 250 ns
    times = [0.0, 100e-9, 100e-9, 250e-9]
    values = [60e-6, 60e-6, 40e-6, 40e-6]
    assert bench.mean_after(times, values, 50e-9) == pytest.approx(45e-6, rel=1e-9)
    # a ramp averages to its middle, from any start
    assert bench.mean_after([0.0, 200e-9], [0.0, 80e-6], 100e-9) == pytest.approx(60e-6)
    with pytest.raises(SimulationError):
        bench.mean_after(times, values, 300e-9)
    with pytest.raises(SimulationError):
        bench.mean_after(times[:3], values, 50e-9)


@pytest.mark.parametrize("values, expected", [
    ([1.50, 1.58 * 0.995, 1.58 * 1.003, 1.58 * 0.998], 0.5),
    ([1.50, 1.58 * 0.998, 1.58 * 1.003, 1.58 * 0.995], 0.5),
    ([1.50, 1.58 * 1.007, 1.58 * 0.996, 1.58], 0.7),
    ([1.50, 1.58, 1.58 * 0.999, 1.58 * 1.007], 0.7),
])
def test_vring_error_is_the_worst_after_the_start(values, expected):
    # the first point stands before the start and is not judged
    times = [0.0, 100e-9, 200e-9, 300e-9]
    assert array_runs.largest_error_after_pct(times, values, 1.58, 50e-9) == pytest.approx(expected)


# Counting with a stand-in session
class FakeSession:
    """A clean clock of one period on every ring output, vring at vring
    times its target, the rings drawing load from vring, and a ring that
    never starts where stopped is set."""

    name = "fake"

    def __init__(self, period, stopped=(), vring=1.0, load=60e-6):
        self.period = period
        self.stopped = stopped
        self.vring = vring
        self.load = load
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
            if vector.endswith("vring)"):
                values[vector] = [1.58 * self.vring] * len(times)
            elif vector == "i(vsense)":
                values[vector] = [self.load] * len(times)
            elif vector in self.stopped:
                values[vector] = [0.0] * len(times)
            else:
                values[vector] = clock
        return self.runs, times, values


def test_array_counts_every_running_ring_as_asked():
    session = FakeSession(10e-9)
    array = array_runs.Array(corner(), session, 10e-9, array_runs.COUNTING)
    frequencies = array.counted(85.0, 1.98, 8, counting=array_runs.PAIR_COUNTING)
    assert sorted(frequencies) == list(decks.RINGS)
    assert all(value == pytest.approx(100e6, rel=1e-9) for value in frequencies.values())
    assert "set temp = 85.0" in session.sent and "alter vsupply dc = 1.98" in session.sent
    assert array.vring_error_pct == pytest.approx(0.0, abs=1e-9)

    # the run is long enough for the pair's counting, and no longer
    assert session.stops[-1] == pytest.approx(array_runs.PAIR_COUNTING.length(10e-9) * 1e9,
                                              abs=1e-3)
    array.counted(27.0, 1.8, 8, running=[2, 5])
    assert session.stops[-1] == pytest.approx(array_runs.COUNTING.length(10e-9) * 1e9, abs=1e-3)
    assert "alter vselect3 dc = 0" in session.sent and "alter vselect5 dc = 1" in session.sent


def test_array_fails_on_a_stopped_ring():
    session = FakeSession(10e-9, stopped=("v(out5)",))
    array = array_runs.Array(corner(), session, 10e-9, array_runs.COUNTING)
    with pytest.raises(WaveformError):
        array.counted(27.0, 1.8, 8)
    assert session.runs <= array_runs.ATTEMPTS


def test_model_array_counts_with_the_stand_in_of_the_last_run():
    session = FakeSession(10e-9, vring=0.997, load=61e-6)
    loads = {(27.0, 1.8): 55e-6}
    array = bench.ModelArray(corner(), session, 10e-9, loads)
    frequencies = array.counted(85.0, 1.8, 8, bench.MODEL_COUNTING)
    assert sorted(frequencies) == list(decks.RINGS)
    assert all(value == pytest.approx(100e6, rel=1e-9) for value in frequencies.values())
    assert "alter vstandin dc = 5.5e-05" in session.sent
    assert "set temp = 85.0" in session.sent and "alter vsupply dc = 1.8" in session.sent
    assert loads[(85.0, 1.8)] == pytest.approx(61e-6)
    assert array.vring_error_pct == pytest.approx(0.3)
    assert session.stops[-1] == pytest.approx(bench.MODEL_COUNTING.length(10e-9) * 1e9,
                                              abs=1e-3)

    # the next run takes its stand-in from the line through both loads
    array.counted(125.0, 1.8, 8, bench.FIT_COUNTING)
    assert f"alter vstandin dc = {61e-6 + 40 * 6e-6 / 58:.6g}" in session.sent[-7:]
    assert session.stops[-1] == pytest.approx(bench.FIT_COUNTING.length(10e-9) * 1e9, abs=1e-3)


@pytest.mark.parametrize("vring", [0.985, 1.012])
def test_model_array_fails_on_an_unsettled_vring(vring):
    session = FakeSession(10e-9, vring=vring)
    array = bench.ModelArray(corner(), session, 10e-9, {(27.0, 1.8): 60e-6})
    with pytest.raises(SimulationError):
        array.counted(27.0, 1.8, 8, bench.MODEL_COUNTING)


def test_model_array_probe_sets_the_first_stand_in():
    session = FakeSession(10e-9, load=52e-6)
    loads = {}
    array = bench.ModelArray(corner(), session, 10e-9, loads)
    array.probe(27.0, 1.8, 8)
    assert "alter vstandin dc = 0" in session.sent
    assert session.stops == [bench.PROBE_NS]
    assert loads == {(27.0, 1.8): pytest.approx(52e-6)}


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
                            noise_counts=noise_table(0.2, 0.07))
    path = tmp_path / "population.json"
    model.save_population(population, path)
    assert model.load_population(path) == population
    written = path.read_text()
    for garbled in ("", "{}", '{"f0": "x"}', written.replace('"mismatch"', '"m"'),
                    written.replace('"short"', '"medium"')):
        path.write_text(garbled)
        with pytest.raises(ModelError):
            model.load_population(path)
    with pytest.raises(ModelError):
        model.load_population(tmp_path / "never_written.json")


# Macros side by side
WAIT_S = 10.0
NOMINAL_LOAD = 60e-6


class Plan:
    """How each stand-in macro session behaves, and what it was sent."""

    def __init__(self, loads=(70e-6, 50e-6), periods=(10e-9, 10.1e-9)):
        self.loads = dict(zip(("model_macro0", "model_macro1"), loads))
        self.periods = dict(zip(("model_macro0", "model_macro1"), periods))
        self.after = {}
        self.failing = {}
        self.holding = set()
        self.starting = {}
        self.sessions = {}
        self.closed = {name: threading.Event() for name in self.loads}

    def session(self, corner, name, deck):
        return MacroSession(self, name)


class MacroSession(FakeSession):
    """A macro's session on a thread of its own. Its first run can wait for
    another session to close, every run can hold until it is stopped, one
    run can leave vring unsettled, and it can be held while starting."""

    def __init__(self, plan, name):
        super().__init__(plan.periods[name], load=plan.loads[name])
        self.plan = plan
        self.name = name
        self.state = "running"
        self.ended = threading.Event()
        self.standins = []
        plan.sessions[name] = self
        if name in plan.starting:
            plan.starting[name].wait(WAIT_S)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.state = "closed" if kind is None else "killed"
        self.plan.closed[self.name].set()

    def stop(self):
        self.ended.set()

    def send(self, commands):
        if self.ended.is_set():
            raise SimulationError(f"{self.name}: ngspice has stopped")
        self.standins += [float(command.split("=")[1]) for command in commands
                          if command.startswith("alter vstandin")]
        return super().send(commands)

    def transient(self, stop_ns, vectors, step_ns):
        if self.runs == 0 and self.name in self.plan.after:
            self.plan.closed[self.plan.after[self.name]].wait(WAIT_S)
        if self.name in self.plan.holding:
            self.ended.wait(WAIT_S)
        if self.ended.is_set():
            raise SimulationError(f"{self.name}: ngspice has stopped")
        self.vring = 0.98 if self.runs + 1 == self.plan.failing.get(self.name) else 1.0
        return super().transient(stop_ns, vectors, step_ns)


def side_by_side(monkeypatch, plan, loads=None):
    monkeypatch.setattr(bench, "Session", plan.session)
    loads = {(27.0, 1.8): NOMINAL_LOAD} if loads is None else loads
    return bench.model_frequencies(corner(), 8, 10e-9, loads)


@pytest.mark.parametrize("first", ["model_macro0", "model_macro1"])
def test_each_macro_counts_from_its_own_loads(monkeypatch, capsys, first):
    plan = Plan()
    second = ({"model_macro0", "model_macro1"} - {first}).pop()
    plan.after[second] = first
    loads = {(27.0, 1.8): NOMINAL_LOAD}
    measured = side_by_side(monkeypatch, plan, loads)

    # the first stand-in is the nominal load, every later one the macro's own
    for macro, own in enumerate((70e-6, 50e-6)):
        standins = plan.sessions[f"model_macro{macro}"].standins
        assert len(standins) == len(bench.model_conditions(macro))
        assert standins[0] == pytest.approx(NOMINAL_LOAD)
        assert standins[1:] == pytest.approx([own] * (len(standins) - 1))
    assert loads == {(27.0, 1.8): NOMINAL_LOAD}

    # rows and notes in macro order, whichever macro finished first
    assert list(measured) == [(temp, vdd) for temp, vdd, _ in bench.model_conditions(0)]
    assert list(measured[(27.0, 1.8)]) == [(macro, ring) for macro in decks.MACROS
                                           for ring in decks.RINGS]
    assert measured[(27.0, 1.8)][(0, 3)] == pytest.approx(100e6, rel=1e-9)
    assert measured[(27.0, 1.8)][(1, 3)] == pytest.approx(1e9 / 10.1, rel=1e-9)
    assert sorted(measured[(-40.0, 1.8)]) == [(0, ring) for ring in decks.RINGS]
    notes = capsys.readouterr().out.splitlines()
    assert [note.split()[1] for note in notes] == ["model_macro0", "model_macro1"]
    assert "seed 0," in notes[0] and "seed 1000," in notes[1]
    assert all(session.state == "closed" for session in plan.sessions.values())


@pytest.mark.parametrize("failing, other", [("model_macro0", "model_macro1"),
                                            ("model_macro1", "model_macro0")])
def test_a_failing_macro_fails_the_bench_and_ends_the_other(monkeypatch, capsys,
                                                            failing, other):
    plan = Plan()
    plan.failing[failing] = 2
    plan.holding.add(other)
    monkeypatch.setitem(bench.BENCHES, "model", lambda corner: side_by_side(monkeypatch, plan))
    monkeypatch.setattr(bench, "corner_from_environment", corner)
    assert bench.main(["model"]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"model failed: {failing}: vring is 2.00% from its target")
    assert plan.sessions[other].ended.is_set()
    assert plan.sessions[other].runs == 0
    assert {session.state for session in plan.sessions.values()} == {"killed"}


def test_a_macro_still_starting_is_ended_once_it_has_started(monkeypatch):
    plan = Plan()
    plan.failing["model_macro1"] = 1
    plan.starting["model_macro0"] = threading.Event()
    ending = bench.MacroRun.end

    def end(run):
        ending(run)
        plan.starting["model_macro0"].set()

    monkeypatch.setattr(bench.MacroRun, "end", end)
    with pytest.raises(SimulationError, match="model_macro1: vring"):
        side_by_side(monkeypatch, plan)
    assert plan.sessions["model_macro0"].state == "killed"
    assert plan.sessions["model_macro0"].runs == 0
