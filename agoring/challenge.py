# ==============================================================================
# challenge.py        Challenge LFSR of the pair counter and its pairs
# ==============================================================================
import itertools

from agoring.decks import RINGS

BITS = 16
TAPS = 0xB400
RESET_STATE = 0x0001
PERIOD = (1 << BITS) - 1

# Unordered pairs in index order, the lower ring first: (0,1) (0,2) ... (6,7)
UNORDERED_PAIRS = tuple(itertools.combinations(RINGS, 2))


class ChallengeError(ValueError):
    """A seed or state that the LFSR cannot hold."""


def _state(value, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ChallengeError(f"{what} {value!r} is not an integer")
    if not 0 < value <= PERIOD:
        raise ChallengeError(f"{what} {value:#x} is not a non-zero {BITS}-bit state")
    return value


def next_state(state):
    """One step of the Galois LFSR."""
    state = _state(state, "state")
    return (state >> 1) ^ (TAPS if state & 1 else 0)


def pair_index(state):
    return (_state(state, "state") * len(UNORDERED_PAIRS)) >> BITS


def pair_of(state):
    """(sel_a, sel_b) of the evaluation that starts in this state."""
    return UNORDERED_PAIRS[pair_index(state)]


def sequence(seed, evaluations):
    """The pairs of successive evaluations in challenge mode after a load of
    seed. A zero seed raises, as the counter refuses it."""
    state = _state(seed, "seed")
    pairs = []
    for _ in range(evaluations):
        pairs.append(pair_of(state))
        state = next_state(state)
    return tuple(pairs)
