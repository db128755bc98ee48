# ==============================================================================
# test_waveform.py        Edges, sized runs and written waveforms
# ==============================================================================
import math

import pytest

from agoring.waveform import (Counting, WaveformError, read_wrdata, rising_edges, value_at,
                              window_frequency)

SWING = 1.8
EDGE = 0.1e-9


def square(period, stop, delay=1e-9, high=SWING, duty=0.5, periods=None):
    """A trapezoid clock from 0 that first rises at delay, with 0.1 ns edges;
    periods lists the period of each cycle where it varies."""
    times, values = [0.0], [0.0]
    start = delay
    index = 0
    while start < stop:
        length = periods[index] if periods and index < len(periods) else period
        fall = start + duty * length
        for time, value in ((start, 0.0), (start + EDGE, high), (fall, high), (fall + EDGE, 0.0)):
            if time > times[-1]:
                times.append(time)
                values.append(value)
        start += length
        index += 1
    return times, values


def midpoints(period, count, delay=1e-9):
    return [delay + EDGE / 2 + index * period for index in range(count)]


COUNTING = Counting(start=205e-9, skip=2, periods=10, margin=1.25, slowest_period=80e-9)


# Edges
def test_rising_edges_known_times():
    times, values = square(10e-9, 60e-9)
    edges = rising_edges(times, values, SWING)
    assert edges == pytest.approx(midpoints(10e-9, 6), abs=1e-15)


def test_falling_edges_do_not_count():
    times, values = square(10e-9, 60e-9, duty=0.3)
    edges = rising_edges(times, values, SWING)
    # a falling edge would sit 3 ns after each rising one
    assert [edge - first for edge, first in zip(edges, midpoints(10e-9, 6))] == pytest.approx(
        [0.0] * 6, abs=1e-15)


def test_ripple_at_threshold_counts_once():
    times = [0, 1e-9, 1.1e-9, 1.2e-9, 1.3e-9, 1.4e-9, 5e-9, 5.1e-9, 8e-9, 8.1e-9]
    values = [0, 0, 0.95, 0.85, 0.95, 1.8, 1.8, 0, 0, 1.8]
    edges = rising_edges(times, values, SWING)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(1e-9 + 0.9 / 0.95 * 0.1e-9)


def test_small_swing_is_not_an_edge():
    times, values = square(10e-9, 100e-9, high=0.8)
    assert rising_edges(times, values, SWING) == []


# Counted frequency
def test_counted_frequency_known_answer():
    times, values = square(10e-9, COUNTING.length(10e-9))
    frequency = COUNTING.frequency(rising_edges(times, values, SWING))
    assert frequency == pytest.approx(100e6, rel=1e-9)


def test_edges_before_start_are_not_counted():
    # 20 ns cycles up to the start, then 10 ns ones
    times, values = square(10e-9, 400e-9, periods=[20e-9] * 11)
    frequency = COUNTING.frequency(rising_edges(times, values, SWING))
    assert frequency == pytest.approx(100e6, rel=1e-9)


def test_too_few_edges_give_no_frequency():
    times, values = square(10e-9, 300e-9)
    assert COUNTING.frequency(rising_edges(times, values, SWING)) is None


def test_ring_slower_than_the_bound_is_an_error():
    counting = Counting(start=0.0, skip=0, periods=2, margin=1.25, slowest_period=50e-9)
    times, values = square(60e-9, 200e-9)
    with pytest.raises(WaveformError, match="slower"):
        counting.frequency(rising_edges(times, values, SWING))


# Sizing and retries
def test_length_known_answer():
    assert COUNTING.edges_needed == 13
    assert COUNTING.length(10e-9) == pytest.approx(205e-9 + 13 * 10e-9 * 1.25)


def test_next_period_from_the_edges_seen():
    edges = [210e-9, 230e-9, 250e-9, 270e-9]
    assert COUNTING.next_period(edges, 10e-9) == pytest.approx(20e-9)
    # never less than the margin over the last size
    assert COUNTING.next_period(edges, 18e-9) == pytest.approx(22.5e-9)


def test_next_period_without_edges_goes_to_the_bound():
    assert COUNTING.next_period([100e-9], 10e-9) == pytest.approx(80e-9)
    assert COUNTING.next_period([], 10e-9) == pytest.approx(80e-9)


def test_next_period_past_the_bound_is_an_error():
    with pytest.raises(WaveformError, match="slower"):
        COUNTING.next_period([210e-9, 300e-9, 390e-9], 10e-9)
    with pytest.raises(WaveformError, match="bound"):
        COUNTING.next_period([], 80e-9)


# Window frequency
def test_window_frequency_known_answer():
    times, values = square(10e-9, 3e-6)
    edges = rising_edges(times, values, SWING)
    assert window_frequency(edges, 205e-9, 2.56e-6) == pytest.approx(100e6, rel=1e-9)
    with pytest.raises(WaveformError):
        window_frequency(edges, 4e-6, 2.56e-6)


# Written data
def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time            v(out)          v(xtop.vring)\n"
                    " 0.0e+00  0.0e+00  1.58e+00\n"
                    " 1.0e-09  1.8e+00  1.57e+00\n")
    times, columns = read_wrdata(path, ["v(out)", "v(xtop.vring)"])
    assert times == [0.0, 1e-9]
    assert columns == {"v(out)": [0.0, 1.8], "v(xtop.vring)": [1.58, 1.57]}


@pytest.mark.parametrize("text", [
    "",
    " time v(other)\n 0 0\n 1e-9 1\n",
    " time v(out)\n 0 0\n 1e-9\n",
    " time v(out)\n 0 0\n 1e-9 x\n",
    " time v(out)\n 0 0\n 1e-9 nan\n",
    " time v(out)\n 1e-9 0\n 0 1\n",
    " time v(out)\n 0 0\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(out)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(WaveformError, match="not written"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_value_at_interpolates_and_bounds():
    times, values = [0.0, 1e-9, 3e-9], [1.0, 2.0, 0.0]
    assert value_at(times, values, 0.5e-9) == pytest.approx(1.5)
    assert value_at(times, values, 2.5e-9) == pytest.approx(0.5)
    assert value_at(times, values, 1e-9) == 2.0
    with pytest.raises(WaveformError):
        value_at(times, values, 4e-9)
    with pytest.raises(WaveformError):
        value_at(times, values, math.nan)
