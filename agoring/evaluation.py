# ==============================================================================
# evaluation.py        Response bits against measured ring frequencies
# ==============================================================================
"""Judges the pair counter's evaluations against each ring's frequency,
measured separately from its output waveform."""

import math
import re
from dataclasses import dataclass

WINDOW_S = 128 * 20e-9
DECISION_COUNTS = 2

LINE = re.compile(
    r"agoring_counter: t_ns=(?P<t_ns>\S+) sel_a=(?P<sel_a>\d+) sel_b=(?P<sel_b>\d+) "
    r"count_a=(?P<count_a>\d+) count_b=(?P<count_b>\d+) "
    r"response=(?P<response>[01]) error=(?P<error>[01])\s*$")


WINDOW_LINE = re.compile(
    r"agoring_window: t_ns=(?P<t_ns>\S+) sel_a=(?P<sel_a>\d+) sel_b=(?P<sel_b>\d+)\s*$")


class EvaluationError(ValueError):
    pass


@dataclass(frozen=True)
class Window:
    t_ns: float
    sel_a: int
    sel_b: int


@dataclass(frozen=True)
class Evaluation:
    t_ns: float
    sel_a: int
    sel_b: int
    count_a: int
    count_b: int
    response: int
    error: int


@dataclass(frozen=True)
class Verdict:
    bit_errors: int
    decided_pairs: int
    faults: tuple


def read_evaluations(text):
    """Every display line of the counter, in order; a garbled one raises."""
    evaluations = []
    for line in text.splitlines():
        if "agoring_counter:" not in line:
            continue
        match = LINE.search(line)
        if not match:
            raise EvaluationError(f"unreadable counter line {line.strip()!r}")
        fields = match.groupdict()
        evaluations.append(Evaluation(
            t_ns=float(fields["t_ns"]),
            sel_a=int(fields["sel_a"]), sel_b=int(fields["sel_b"]),
            count_a=int(fields["count_a"]), count_b=int(fields["count_b"]),
            response=int(fields["response"]), error=int(fields["error"])))
    return evaluations


def read_windows(text):
    """Every window opening that the wrapper printed, in order."""
    windows = []
    for line in text.splitlines():
        if "agoring_window:" not in line:
            continue
        match = WINDOW_LINE.search(line)
        if not match:
            raise EvaluationError(f"unreadable window line {line.strip()!r}")
        try:
            t_ns = float(match["t_ns"])
        except ValueError:
            t_ns = math.nan
        if not math.isfinite(t_ns):
            raise EvaluationError(f"unreadable window line {line.strip()!r}")
        windows.append(Window(t_ns=t_ns, sel_a=int(match["sel_a"]), sel_b=int(match["sel_b"])))
    return windows


def expected_count(frequency_hz, window_s=WINDOW_S):
    if not (isinstance(frequency_hz, (int, float)) and math.isfinite(frequency_hz)
            and frequency_hz > 0):
        raise EvaluationError(f"no usable frequency ({frequency_hz!r})")
    return frequency_hz * window_s


def judge(pairs, evaluations, frequencies, window_s=WINDOW_S):
    """Counts the pairs whose bit or counts disagree with the frequencies.

    pairs lists (a, b) in the order evaluated, evaluations holds exactly one
    evaluation per pair, and frequencies maps each ring to its measured
    frequency in Hz. A pair is wrong when either count lies more than two
    from that ring's frequency times the window, or when the counts differ by
    more than two and the bit is not the sign of the frequency difference."""
    if len(evaluations) != len(pairs):
        raise EvaluationError(f"{len(evaluations)} evaluations for {len(pairs)} pairs")

    bit_errors = 0
    decided = 0
    faults = []
    for (ring_a, ring_b), evaluation in zip(pairs, evaluations):
        if (evaluation.sel_a, evaluation.sel_b) != (ring_a, ring_b):
            raise EvaluationError(
                f"evaluation of ({evaluation.sel_a},{evaluation.sel_b}) where ({ring_a},{ring_b}) was due")
        if evaluation.error:
            raise EvaluationError(f"counter raised error on pair ({ring_a},{ring_b})")
        if ring_a not in frequencies or ring_b not in frequencies:
            raise EvaluationError(f"no measured frequency for pair ({ring_a},{ring_b})")

        wrong = False
        for ring, count in ((ring_a, evaluation.count_a), (ring_b, evaluation.count_b)):
            expected = expected_count(frequencies[ring], window_s)
            if abs(count - expected) > DECISION_COUNTS:
                wrong = True
                faults.append(f"ring {ring}: count {count}, expected {expected:.1f}")

        if abs(evaluation.count_a - evaluation.count_b) > DECISION_COUNTS:
            decided += 1
            faster = 1 if frequencies[ring_a] > frequencies[ring_b] else 0
            if evaluation.response != faster:
                wrong = True
                faults.append(f"pair ({ring_a},{ring_b}): bit {evaluation.response}, "
                              f"frequencies give {faster}")

        bit_errors += wrong
    return Verdict(bit_errors=bit_errors, decided_pairs=decided, faults=tuple(faults))
