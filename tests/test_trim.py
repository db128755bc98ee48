# ==============================================================================
# test_trim.py                  Production trim search
# ==============================================================================
import math

import pytest

from agoring.trim import TrimError, first_insertion, pick_code, second_insertion

COLD = [200 + 10 * code for code in range(16)]


def hot_from(differences):
    return [cold + difference for cold, difference in zip(COLD, differences)]


def recorder(counts):
    calls = []

    def measure(code):
        calls.append(code)
        return counts[code]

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
    assert len(hot_calls) <= 6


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


def test_stale_duplicate():
    with pytest.raises(TrimError, match="stale"):
        first_insertion(recorder(COLD[:5] + [COLD[4]] + COLD[6:])[0])
    hot = hot_from([3 * code - 26 for code in range(16)])
    hot[7] = hot[15]  # code 7 is measured right after code 15
    with pytest.raises(TrimError, match="stale"):
        second_insertion(COLD, recorder(hot)[0])


@pytest.mark.parametrize("stored", [None, COLD[:15], dict(enumerate(COLD[:15])), "200 210"])
def test_missing_or_garbled_table(stored):
    hot = hot_from([3 * code - 26 for code in range(16)])
    with pytest.raises(TrimError):
        second_insertion(stored, recorder(hot)[0])


def test_out_of_order_differences():
    differences = [3 * code - 26 for code in range(16)]
    differences[11] = -40
    with pytest.raises(TrimError, match="monotonic"):
        second_insertion(COLD, recorder(hot_from(differences))[0])
