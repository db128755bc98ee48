# ==============================================================================
# test_trim.py                  Production trim search
# ==============================================================================
import math

import pytest

from agoring.trim import Reading, TrimError, first_insertion, pick_code, second_insertion

COLD = [200 + 10 * code for code in range(16)]


def hot_from(differences):
    return [cold + difference for cold, difference in zip(COLD, differences)]


def shifted(counts, moves):
    return [count + moves.get(code, 0) for code, count in enumerate(counts)]


def recorder(counts, repeat_at=None, first_evaluation=1):
    """A measure whose evaluation number advances on every call, except at
    code repeat_at, where it hands back the reading before."""
    calls = []
    readings = []

    def measure(code):
        calls.append(code)
        if code == repeat_at and readings:
            return readings[-1]
        readings.append(Reading(counts[code], first_evaluation + len(calls)))
        return readings[-1]

    return measure, calls


# Known answer
def test_known_answer_code_9():
    hot = hot_from([3 * code - 26 for code in range(16)])  # -2 at 8, +1 at 9
    cold_measure, cold_calls = recorder(COLD)
    hot_measure, hot_calls = recorder(hot)
    result = pick_code(cold_measure, hot_measure)
    assert (result.code, result.spread, result.bracketed) == (9, 1, True)
    assert cold_calls == list(range(16))
    assert result.measured_codes == tuple(hot_calls)
    assert hot_calls == list(range(16))


def test_falling_difference_found_from_data():
    hot = hot_from([26 - 3 * code for code in range(16)])
    result = second_insertion(COLD, recorder(hot)[0])
    assert (result.code, result.spread) == (9, 1)


# Neighbours of the crossing, both orders and a tie
@pytest.mark.parametrize("below, above, code", [(-1, 3, 8), (-3, 1, 9), (-2, 2, 8)])
def test_neighbours(below, above, code):
    differences = [below - 4 * (8 - c) for c in range(9)] + [above + 4 * (c - 9) for c in range(9, 16)]
    result = second_insertion(COLD, recorder(hot_from(differences))[0])
    assert (result.code, result.spread) == (code, abs(min(below, above, key=abs)))


def test_zero_at_two_codes_picks_lower():
    differences = [3 * min(code - 9, 0) + 3 * max(code - 10, 0) for code in range(16)]
    result = second_insertion(COLD, recorder(hot_from(differences))[0])
    assert (result.code, result.spread) == (9, 0)


def test_no_crossing_picks_nearest_end():
    result = second_insertion(COLD, recorder(hot_from([5 + c for c in range(16)]))[0])
    assert (result.code, result.spread, result.bracketed) == (0, 5, False)
    result = second_insertion(COLD, recorder(hot_from([-20 + c for c in range(16)]))[0])
    assert (result.code, result.spread, result.bracketed) == (15, 5, False)


# Bad counts
@pytest.mark.parametrize("value", [math.nan, math.inf, None, "256", -5, 256.5, 3, 5000, True])
def test_bad_cold_count_at_code_0(value):
    counts = [value] + COLD[1:]
    with pytest.raises(TrimError):
        first_insertion(recorder(counts)[0])


@pytest.mark.parametrize("value", [math.nan, None, "garbled", -1])
def test_bad_hot_count(value):
    hot = hot_from([3 * code - 26 for code in range(16)])
    hot[0] = value
    with pytest.raises(TrimError):
        second_insertion(COLD, recorder(hot)[0])


# Stale and equal readings
def test_stale_reading():
    with pytest.raises(TrimError, match="stale"):
        first_insertion(recorder(COLD, repeat_at=5)[0])
    hot = hot_from([3 * code - 26 for code in range(16)])
    with pytest.raises(TrimError, match="stale"):
        second_insertion(COLD, recorder(hot, repeat_at=7)[0])


def test_evaluation_going_back_is_stale():
    readings = iter([Reading(200 + code, 10 - code) for code in range(16)])
    with pytest.raises(TrimError, match="stale"):
        first_insertion(lambda code: next(readings))


def test_equal_honest_neighbours_pass():
    cold = COLD[:5] + [COLD[4]] + COLD[6:]
    measure, calls = recorder(cold)
    assert first_insertion(measure) == dict(enumerate(cold))
    assert calls == list(range(16))

    # The hot ring moves less with the code than the cold one, so the
    # difference falls, and codes 8 and 9 read equal hot counts.
    cold = [250 + 3 * code for code in range(16)]
    hot = [267 + code - (code >= 9) for code in range(16)]
    measure, calls = recorder(hot)
    result = second_insertion(cold, measure)
    assert calls == list(range(16)) and hot[9] == hot[8]
    assert (result.code, result.spread, result.bracketed) == (8, 1, True)


@pytest.mark.parametrize("reading", [260, None, (260, 3), Reading(260, None),
                                     Reading(260, 2.5), Reading(260, True), Reading(260, "3")])
def test_reading_without_evaluation_number(reading):
    counts = [reading] + [Reading(count, 100 + code) for code, count in enumerate(COLD)][1:]
    with pytest.raises(TrimError):
        first_insertion(lambda code: counts[code])


@pytest.mark.parametrize("stored", [None, COLD[:15], dict(enumerate(COLD[:15])), "200 210"])
def test_missing_or_garbled_table(stored):
    hot = hot_from([3 * code - 26 for code in range(16)])
    with pytest.raises(TrimError):
        second_insertion(stored, recorder(hot)[0])


def test_hot_count_out_of_order():
    differences = [3 * code - 26 for code in range(16)]
    differences[11] = -40
    with pytest.raises(TrimError, match="hot counts .* do not rise"):
        second_insertion(COLD, recorder(hot_from(differences))[0])


def test_stored_count_out_of_order():
    cold = list(COLD)
    cold[4], cold[5] = cold[5], cold[4]
    hot = hot_from([3 * code - 26 for code in range(16)])
    with pytest.raises(TrimError, match="stored cold counts .* do not rise"):
        second_insertion(cold, recorder(hot)[0])
    with pytest.raises(TrimError, match="cold counts .* do not rise"):
        first_insertion(recorder(cold)[0])


# A ring that rises by one count per code, where rounding and the
# synchroniser step some counts back against the code
FLAT_COLD = [250 + code for code in range(16)]
FLAT_HOT = [262 + code for code in range(16)]


def test_count_noise_against_the_code_passes():
    cold = shifted(FLAT_COLD, {6: 2, 7: -1})
    hot = shifted(FLAT_HOT, {10: 1, 11: -2})
    assert cold[7] - cold[6] == -2 and hot[11] - hot[10] == -2
    measure, calls = recorder(hot)
    result = second_insertion(cold, measure)
    assert calls == list(range(16))
    assert (result.code, result.spread, result.bracketed) == (6, 10, False)
    assert first_insertion(recorder(cold)[0]) == dict(enumerate(cold))


@pytest.mark.parametrize("insertion", ["cold", "hot"])
@pytest.mark.parametrize("code", [1, 8, 15])
def test_step_back_beyond_the_noise_fails(insertion, code):
    counts = shifted(FLAT_COLD if insertion == "cold" else FLAT_HOT, {code: -4})
    assert counts[code - 1] - counts[code] == 3
    with pytest.raises(TrimError, match=f"{insertion} counts .* do not rise"):
        if insertion == "cold":
            first_insertion(recorder(counts)[0])
        else:
            second_insertion(FLAT_COLD, recorder(counts)[0])


# A simulated die at fast_hot (ring 0 of the extracted array run alone,
# mismatch draw 3) whose hot-minus-cold difference keeps its sign across the
# window, is least inside it at codes 5, 6 and 8, and reads 18 at both ends.
DIE_COLD = [250, 255, 258, 261, 264, 267, 269, 271, 273, 274, 275, 277, 278, 281, 281, 282]
DIE_HOT = [268, 271, 275, 278, 281, 282, 284, 287, 288, 291, 292, 294, 294, 297, 297, 300]


def test_least_inside_the_window_without_crossing():
    result = second_insertion(DIE_COLD, recorder(DIE_HOT)[0])
    assert (result.code, result.spread, result.bracketed) == (5, 15, False)


@pytest.mark.parametrize("sign", [1, -1])
def test_deep_u_shaped_difference(sign):
    differences = [sign * (3 * abs(code - 10) + 4) for code in range(16)]
    result = second_insertion(COLD, recorder(hot_from(differences))[0])
    assert (result.code, result.spread, result.bracketed) == (10, 4, False)


# The same die with a count of rounding taken off or put on some counts
@pytest.mark.parametrize("cold_moves, hot_moves, code, spread", [
    ({}, {code: -1 for code in range(1, 16, 2)}, 5, 14),
    ({code: -1 for code in range(0, 16, 2)}, {}, 5, 15),
    ({1: -1, 2: -1}, {5: -1, 6: -1}, 5, 14),
    ({}, {0: -1, 15: -1}, 5, 15),
    ({}, {5: 1, 6: 1, 8: 1}, 1, 16),
])
def test_least_inside_the_window_with_rounding(cold_moves, hot_moves, code, spread):
    cold = shifted(DIE_COLD, cold_moves)
    hot = shifted(DIE_HOT, hot_moves)
    result = second_insertion(cold, recorder(hot)[0])
    assert (result.code, result.spread, result.bracketed) == (code, spread, False)
