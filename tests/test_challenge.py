# ==============================================================================
# test_challenge.py        Challenge LFSR states and pair mapping
# ==============================================================================
from collections import Counter

import pytest

from agoring import challenge
from agoring.challenge import ChallengeError

# States from 0x0001, each the one before shifted right, with 0xB400 added
# where the bit shifted out was a one
STATES_FROM_ONE = (0x0001, 0xB400, 0x5A00, 0x2D00, 0x1680, 0x0B40, 0x05A0, 0x02D0,
                   0x0168, 0x00B4, 0x005A, 0x002D, 0xB416)

# (state * 28) >> 16 of the states above, and their pairs
INDICES_FROM_ONE = (0, 19, 9, 4, 2, 1, 0, 0, 0, 0, 0, 0, 19)
PAIRS_FROM_ONE = ((0, 1), (3, 5), (1, 4), (0, 5), (0, 3), (0, 2), (0, 1), (0, 1),
                  (0, 1), (0, 1), (0, 1), (0, 1), (3, 5))


def test_states_from_one():
    state = challenge.RESET_STATE
    for expected in STATES_FROM_ONE:
        assert state == expected
        state = challenge.next_state(state)


def test_pairs_from_one():
    assert [challenge.pair_index(state) for state in STATES_FROM_ONE] == list(INDICES_FROM_ONE)
    assert challenge.sequence(1, len(STATES_FROM_ONE)) == PAIRS_FROM_ONE
    # a later seed starts part way along the same walk
    assert challenge.sequence(0x2D00, 3) == PAIRS_FROM_ONE[3:6]


def test_pair_order():
    assert challenge.UNORDERED_PAIRS[0] == (0, 1)
    assert challenge.UNORDERED_PAIRS[6] == (0, 7)
    assert challenge.UNORDERED_PAIRS[7] == (1, 2)
    assert challenge.UNORDERED_PAIRS[27] == (6, 7)
    assert len(challenge.UNORDERED_PAIRS) == 28
    assert challenge.pair_of(0xFFFF) == (6, 7)


def test_full_period_visits_every_pair_evenly():
    state = challenge.RESET_STATE
    visited = set()
    indices = Counter()
    for _ in range(challenge.PERIOD):
        visited.add(state)
        indices[challenge.pair_index(state)] += 1
        state = challenge.next_state(state)
    assert state == challenge.RESET_STATE
    assert len(visited) == 65535 and 0 not in visited
    assert sorted(indices) == list(range(28))
    assert sorted(Counter(indices.values()).items()) == [(2340, 13), (2341, 15)]
    # index 0 loses state 0, which the LFSR never holds
    assert indices[0] == 2340 and indices[1] == 2341 and indices[27] == 2340


def test_never_a_ring_with_itself():
    pairs = challenge.sequence(0xACE1, 4000)
    assert all(ring_a < ring_b for ring_a, ring_b in pairs)
    assert len(set(pairs)) == 28


@pytest.mark.parametrize("seed", [0, -1, 0x10000, 1.0, True, None, "1"])
def test_unusable_seed_is_refused(seed):
    with pytest.raises(ChallengeError):
        challenge.sequence(seed, 1)
    with pytest.raises(ChallengeError):
        challenge.next_state(seed)
