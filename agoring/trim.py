# ==============================================================================
# trim.py                       Production trim code search
# ==============================================================================
import math
import numbers
from collections.abc import Callable, Iterable, Mapping, Sequence
from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
CODES = range(16)

# A count below 32 means a ring under 12.5 MHz in the 2.56 us window, far below
# any code of a working ring. The counter is 12 bits wide.
MINIMUM_COUNT = 32
MAXIMUM_COUNT = 4095

# A count rises with the code, because the code raises the starving gates'
# bias. Near the top of the window a step adds only a count or two, and each
# count is rounded down and can move by one in the counter's synchroniser, so
# a count may fall below the one of the code before by up to two counts.
NOISE_COUNTS = 2

Measure = Callable[[int], "Reading"]


class TrimError(ValueError):
    """A count or a stored table that the search must not use."""


@dataclass(frozen=True)
class Reading:
    """One count and the number of the evaluation that produced it. The
    number must advance from one reading to the next, which is how a
    repeated result is told from an equal one."""

    count: object
    evaluation: object


@dataclass(frozen=True)
class TrimResult:
    code: int
    spread: int
    measured_codes: tuple[int, ...]
    bracketed: bool


# ------------------------------------------------------------------------------
# Count checks
# ------------------------------------------------------------------------------
def _count(value: object, code: int, minimum: int, maximum: int) -> int:
    if value is None:
        raise TrimError(f"code {code}: count is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"code {code}: count {value!r} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"code {code}: count {value!r} is not finite")
    if value != math.floor(value):
        raise TrimError(f"code {code}: count {value!r} is not a whole number")
    count = int(value)
    if count < 0:
        raise TrimError(f"code {code}: count {count} is negative")
    if not minimum <= count <= maximum:
        raise TrimError(f"code {code}: count {count} is outside {minimum} to {maximum}")
    return count


def _evaluation(value: object, code: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TrimError(f"code {code}: evaluation number {value!r} is not an integer")
    return int(value)


class _Readings:
    """Checks each reading of one insertion against the one before it."""

    def __init__(self, minimum: int, maximum: int):
        self.minimum = minimum
        self.maximum = maximum
        self.previous: tuple[int, int] | None = None

    def take(self, reading: object, code: int) -> int:
        if not isinstance(reading, Reading):
            raise TrimError(f"code {code}: {reading!r} is not a reading with an evaluation number")
        evaluation = _evaluation(reading.evaluation, code)
        if self.previous is not None and evaluation <= self.previous[1]:
            raise TrimError(f"code {code}: evaluation {evaluation} does not follow evaluation "
                            f"{self.previous[1]} of code {self.previous[0]}, stale")
        count = _count(reading.count, code, self.minimum, self.maximum)
        self.previous = (code, evaluation)
        return count


def _codes(codes: Iterable[int]) -> list[int]:
    try:
        listed = [int(code) for code in codes]
    except (TypeError, ValueError) as exc:
        raise TrimError(f"codes {codes!r} are not integers") from exc
    if len(listed) < 2 or listed != sorted(set(listed)):
        raise TrimError(f"codes {codes!r} must be two or more, ascending, each once")
    return listed


# ------------------------------------------------------------------------------
# Insertions
# ------------------------------------------------------------------------------
def _rising(counts: Mapping[int, int], insertion: str) -> None:
    listed = sorted(counts)
    for before, after in zip(listed, listed[1:]):
        if counts[before] - counts[after] > NOISE_COUNTS:
            raise TrimError(f"{insertion} counts {[counts[code] for code in listed]} do not rise "
                            f"with the code: {counts[after]} at code {after} after "
                            f"{counts[before]} at code {before}")


def _insertion(measure: Measure, codes: list[int], minimum: int, maximum: int,
               insertion: str) -> dict[int, int]:
    readings = _Readings(minimum, maximum)
    counts = {code: readings.take(measure(code), code) for code in codes}
    _rising(counts, insertion)
    return counts


def first_insertion(measure: Measure, codes: Iterable[int] = CODES,
                    minimum_count: int = MINIMUM_COUNT,
                    maximum_count: int = MAXIMUM_COUNT) -> dict[int, int]:
    """Count the reference ring at every code, cold, and return the table."""
    return _insertion(measure, _codes(codes), minimum_count, maximum_count, "cold")


def _stored_table(stored: object, codes: list[int], minimum: int,
                  maximum: int) -> dict[int, int]:
    if isinstance(stored, Mapping):
        if sorted(stored) != codes:
            raise TrimError(f"stored codes {sorted(stored)} are not {codes}")
        values = [stored[code] for code in codes]
    elif isinstance(stored, Sequence) and not isinstance(stored, (str, bytes)):
        if len(stored) != len(codes):
            raise TrimError(f"{len(stored)} stored counts for {len(codes)} codes")
        values = list(stored)
    else:
        raise TrimError(f"stored counts {stored!r} are missing or garbled")

    table = {code: _count(value, code, minimum, maximum) for code, value in zip(codes, values)}
    _rising(table, "stored cold")
    return table


def second_insertion(stored: Mapping[int, object] | Sequence[object],
                     measure: Measure, codes: Iterable[int] = CODES,
                     minimum_count: int = MINIMUM_COUNT,
                     maximum_count: int = MAXIMUM_COUNT) -> TrimResult:
    """Count the reference ring at every code, hot, and pick the code whose
    count differs least from the stored cold one, the lower code on a tie."""
    listed = _codes(codes)
    cold = _stored_table(stored, listed, minimum_count, maximum_count)
    hot = _insertion(measure, listed, minimum_count, maximum_count, "hot")
    difference = {code: hot[code] - cold[code] for code in listed}

    # Over the window the difference can be flat or U-shaped and keep its sign,
    # so no code is skipped.
    code = min(listed, key=lambda code: (abs(difference[code]), code))
    bracketed = min(difference.values()) <= 0 <= max(difference.values())
    return TrimResult(code=code, spread=abs(difference[code]),
                      measured_codes=tuple(listed), bracketed=bracketed)


def pick_code(measure_cold: Measure, measure_hot: Measure,
              codes: Iterable[int] = CODES,
              minimum_count: int = MINIMUM_COUNT,
              maximum_count: int = MAXIMUM_COUNT) -> TrimResult:
    """Run both insertions and return the picked code."""
    listed = _codes(codes)
    stored = first_insertion(measure_cold, listed, minimum_count, maximum_count)
    return second_insertion(stored, measure_hot, listed, minimum_count, maximum_count)
