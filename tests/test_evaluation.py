# ==============================================================================
# test_evaluation.py        Response judging and bench figures
# ==============================================================================
import math

import pytest

from agoring import evaluation
from agoring.bench import pair_shift_pp, temperature_drift_pct
from agoring.evaluation import Evaluation, EvaluationError, judge, read_evaluations
from agoring.ngspice import SimulationError, parse, require

WINDOW = evaluation.WINDOW_S


def record(sel_a, sel_b, count_a, count_b, response, error=0):
    return Evaluation(1000.0, sel_a, sel_b, count_a, count_b, response, error)


# Counter lines
def test_reads_counter_line():
    text = "noise\nagoring_counter: t_ns=3512.0 sel_a=2 sel_b=3 count_a=260 count_b=251 response=1 error=0\n"
    (only,) = read_evaluations(text)
    assert (only.sel_a, only.sel_b, only.count_a, only.count_b, only.response) == (2, 3, 260, 251, 1)


def test_garbled_counter_line_fails():
    with pytest.raises(EvaluationError):
        read_evaluations("agoring_counter: t_ns=1 sel_a=2 count_a=x\n")


# Judging
def test_correct_bits_in_both_orders():
    frequencies = {0: 101e6, 1: 97e6, 2: 95e6, 3: 99e6}
    evaluations = [record(0, 1, math.floor(101e6 * WINDOW), math.floor(97e6 * WINDOW), 1),
                   record(2, 3, math.floor(95e6 * WINDOW), math.floor(99e6 * WINDOW), 0)]
    verdict = judge([(0, 1), (2, 3)], evaluations, frequencies)
    assert (verdict.bit_errors, verdict.decided_pairs) == (0, 2)


def test_swapped_bit_is_an_error():
    frequencies = {0: 101e6, 1: 97e6}
    evaluations = [record(0, 1, math.floor(101e6 * WINDOW), math.floor(97e6 * WINDOW), 0)]
    assert judge([(0, 1)], evaluations, frequencies).bit_errors == 1


def test_close_pair_is_undecided_not_wrong():
    frequencies = {0: 100.0e6, 1: 99.8e6}
    evaluations = [record(0, 1, 256, 255, 0)]
    verdict = judge([(0, 1)], evaluations, frequencies)
    assert (verdict.bit_errors, verdict.decided_pairs) == (0, 0)


def test_dead_rings_count_as_errors():
    frequencies = {0: 100e6, 1: 96e6}
    evaluations = [record(0, 1, 0, 0, 0)]
    verdict = judge([(0, 1)], evaluations, frequencies)
    assert verdict.bit_errors == 1 and verdict.decided_pairs == 0


def test_count_off_by_three_is_an_error():
    frequencies = {0: 100e6, 1: 90e6}
    evaluations = [record(0, 1, 256 + 3, math.floor(90e6 * WINDOW), 1)]
    assert judge([(0, 1)], evaluations, frequencies).bit_errors == 1


def test_missing_evaluation_or_frequency_fails():
    with pytest.raises(EvaluationError):
        judge([(0, 1), (2, 3)], [record(0, 1, 256, 250, 1)], {0: 1e8, 1: 9.8e7})
    with pytest.raises(EvaluationError):
        judge([(0, 1)], [record(0, 1, 256, 250, 1)], {0: 1e8})
    with pytest.raises(EvaluationError):
        judge([(0, 1)], [record(0, 1, 256, 250, 1)], {0: 1e8, 1: float("nan")})


def test_counter_error_fails():
    with pytest.raises(EvaluationError):
        judge([(0, 1)], [record(0, 1, 256, 250, 1, error=1)], {0: 1e8, 1: 9.8e7})


# Bench figures
def test_drift_known_answer_and_worst_in_both_orders():
    temps = [-40.0, 27.0, 125.0]
    rows = [[97.0, 100.0], [100.0, 100.0], [100.0, 104.0]]
    assert temperature_drift_pct(rows, temps) == pytest.approx(4.0)
    rows = [[100.0, 96.0], [100.0, 100.0], [103.0, 100.0]]
    assert temperature_drift_pct(rows, temps) == pytest.approx(4.0)


def test_pair_shift_known_answer():
    low = [101.0, 99.0] + [100.0] * 6
    high = [100.0, 100.0] + [100.0] * 6
    assert pair_shift_pp(low, high) == pytest.approx(2.0)
    assert pair_shift_pp(high, low) == pytest.approx(2.0)


def test_pair_shift_takes_the_worst_of_every_pair_moved():
    # every pair moves, by 1, 0.5, 0.25 and 3 pp; the worst is last
    low = [100.5, 99.5, 100.25, 99.75, 100.125, 99.875, 101.5, 98.5]
    high = [100.0] * 8
    assert pair_shift_pp(low, high) == pytest.approx(3.0, rel=1e-3)
    assert pair_shift_pp(high, low) == pytest.approx(3.0, rel=1e-3)
    # the same moves in the other order, the worst first
    low = [101.5, 98.5, 100.125, 99.875, 100.25, 99.75, 100.5, 99.5]
    assert pair_shift_pp(low, high) == pytest.approx(3.0, rel=1e-3)
    # pairs that move in opposite directions do not cancel
    low = [99.5, 100.5, 100.5, 99.5, 100.0, 100.0, 100.0, 100.0]
    assert pair_shift_pp(low, high) == pytest.approx(1.0, rel=1e-3)


# ngspice output
def test_parse_reads_results_and_rejects_garbage():
    assert parse("result f_k0 1.5E+08\n") == {"f_k0": 1.5e8}
    with pytest.raises(SimulationError):
        parse("result f_k0\n")
    with pytest.raises(SimulationError):
        parse("result f_k0 nan\n")
    with pytest.raises(SimulationError):
        parse("Error: no such vector f_k0\nresult f_k1 2\n")
    with pytest.raises(SimulationError):
        require({"a": 1.0}, ["a", "b"])


def test_parse_ignores_a_node_named_error():
    assert parse("error                                        0\nresult a 1\n") == {"a": 1.0}


def test_parse_skips_only_tolerated_errors():
    from agoring.whole import REVERSAL
    line = "Error: time reversal (3.160079e-06->3.160075535e-06) in Icarus Shim VPI!"
    assert parse(line + "\nresult a 1\n", tolerated=REVERSAL) == {"a": 1.0}
    with pytest.raises(SimulationError):
        parse(line + "\nresult a 1\n")
    with pytest.raises(SimulationError):
        parse(line + "\nError: singular matrix\nresult a 1\n", tolerated=REVERSAL)
    ahead, back = REVERSAL.search(line).groups()
    assert float(ahead) - float(back) == pytest.approx(3.465e-12)
