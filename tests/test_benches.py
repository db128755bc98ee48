# ==============================================================================
# test_benches.py        Bench decks, sized runs and pulling figures
# ==============================================================================
from pathlib import Path

import pytest

from agoring import array_runs, bench, decks, whole
from agoring.evaluation import Evaluation, EvaluationError, Window, read_windows
from agoring.ngspice import Corner, SimulationError, subcircuit_capacitors
from agoring.waveform import WaveformError
from tests.test_waveform import SWING, square

CASES = Path(__file__).parent / "cases"


def corner(directory=Path("run")):
    return Corner(name="tt", process="tt", vdd=1.8, temp=27.0, vref=1.2, seed=0,
                  directory=directory, header=directory / "header.spice",
                  netlist=directory / "cells.spice")


# Decks on vring
def test_reference_deck_ports_and_loads():
    deck = bench.reference_deck(corner()).splitlines()
    assert ("xbias vref t0 t1 t2 t3 bias_out bias_out reg_div reg_div vbias vring vdd 0 "
            "agoring_bias") in deck
    assert "xring en vbias ring vring 0 agoring_ring" in deck
    assert "xbuffer ring out vring vdd 0 agoring_outbuf" in deck
    loads = {line.split()[1]: line.split()[3] for line in deck if line.startswith("cwire_")}
    # the extracted totals of ring 0 of the drawn array
    assert loads == {"xring.node1": "1.18f", "xring.node2": "1.17f", "xring.node3": "1.17f",
                     "xring.node4": "1.17f", "xring.back": "0.87f", "xring.loop": "0.89f",
                     "xring.nand": "0.02f", "ring": "5.58f", "xbuffer.mid": "0.96f",
                     "out": "0.74f"}
    assert ".control" not in deck


def test_array_deck_selects_every_ring():
    deck = array_runs.array_deck(corner(), 8, "array").splitlines()
    top = [line for line in deck if line.startswith("xtop ")]
    assert top == ["xtop vref t0 t1 t2 t3 en0 en1 en2 en3 en4 en5 en6 en7 "
                   "out0 out1 out2 out3 out4 out5 out6 out7 vdd 0 agoring_top"]
    for ring in decks.RINGS:
        assert f"vselect{ring} select{ring} 0 dc 1" in deck
        assert any(line.startswith(f"ben{ring} ") and f"v(select{ring})" in line
                   for line in deck)
    # code 8 sets trim bit 3 alone
    assert [line for line in deck if line.startswith("vtrim")] == [
        "vtrim0 trim0_drive 0 dc 0.0", "vtrim1 trim1_drive 0 dc 0.0",
        "vtrim2 trim2_drive 0 dc 0.0", "vtrim3 trim3_drive 0 dc 1.8"]


def test_vring_target():
    assert decks.vring_target(1.2) == pytest.approx(1.58)


# Capacitors of the array
def test_schematic_array_capacitors():
    text = (CASES / "cells_schematic.spice").read_text()
    assert subcircuit_capacitors(text, "agoring_array") == 40
    assert subcircuit_capacitors(text, "agoring_ring") == 5


def test_extracted_array_capacitors():
    text = (CASES / "array_extracted.spice").read_text()
    assert subcircuit_capacitors(text, "agoring_array") == 5


def test_missing_array_fails():
    with pytest.raises(SimulationError):
        subcircuit_capacitors("* nothing\n.subckt other a b\n.ends\n", "agoring_array")
    with pytest.raises(SimulationError):
        subcircuit_capacitors("", "agoring_array")


# Sized runs with a stand-in session
class FakeSession:
    """Writes a clean clock of one period for every output asked for."""

    name = "fake"

    def __init__(self, period):
        self.period = period
        self.stops = []

    def transient(self, stop_ns, vectors, step_ns):
        self.stops.append(stop_ns)
        times, values = square(self.period, stop_ns * 1e-9)
        return len(self.stops), times, {vector: values for vector in vectors}


def test_sized_run_needs_no_retry():
    session = FakeSession(10e-9)
    rings = array_runs.Rings(session)
    plot, frequencies, _ = rings.counted(["out"], SWING)
    assert frequencies["out"] == pytest.approx(100e6, rel=1e-9)
    assert (plot, rings.retries) == (1, 0)
    assert session.stops == [pytest.approx(array_runs.COUNTING.length(array_runs.FIRST_PERIOD_S) * 1e9)]

    # the next run is sized from this one's period
    rings.counted(["out"], SWING)
    assert session.stops[1] == pytest.approx(array_runs.COUNTING.length(10e-9) * 1e9)


def test_slow_ring_is_retried_in_the_session():
    session = FakeSession(30e-9)
    rings = array_runs.Rings(session)
    plot, frequencies, _ = rings.counted(["out"], SWING)
    assert frequencies["out"] == pytest.approx(1 / 30e-9, rel=1e-9)
    assert plot == len(session.stops) == 2 and rings.retries == 1


def test_ring_slower_than_the_bound_fails():
    session = FakeSession(100e-9)
    with pytest.raises(WaveformError):
        array_runs.Rings(session).counted(["out"], SWING)
    assert len(session.stops) <= array_runs.ATTEMPTS


def test_stopped_ring_fails():
    class Stopped(FakeSession):
        def transient(self, stop_ns, vectors, step_ns):
            self.stops.append(stop_ns)
            return len(self.stops), [0.0, stop_ns * 1e-9], {vector: [0.0, 0.0] for vector in vectors}

    session = Stopped(10e-9)
    with pytest.raises(WaveformError):
        array_runs.Rings(session).counted(["out"], SWING)
    assert session.stops[-1] == pytest.approx(array_runs.COUNTING.length(array_runs.SLOWEST_PERIOD_S) * 1e9)


# Pulling
def test_closest_pair_in_both_orders():
    frequencies = {0: 100.0, 1: 104.0, 2: 99.0, 3: 100.0, 4: 96.0, 5: 103.0, 6: 101.0, 7: 98.0}
    assert bench.closest_pair(frequencies) == (2, 3)
    frequencies.update({2: 100.0, 3: 99.0})
    assert bench.closest_pair(frequencies) == (2, 3)
    frequencies.update({6: 100.2, 7: 100.0})
    assert bench.closest_pair(frequencies) == (6, 7)


def test_pulling_shift_known_answer():
    alone = {2: 101.0, 3: 99.0}
    assert bench.pulling_shift_pp(alone, {2: 100.6, 3: 99.4}, (2, 3)) == pytest.approx(0.8)
    # pulled through to the other sign
    assert bench.pulling_shift_pp(alone, {2: 99.4, 3: 100.6}, (2, 3)) == pytest.approx(3.2)
    assert bench.pulling_shift_pp({2: 99.0, 3: 101.0}, {2: 99.4, 3: 100.6}, (2, 3)) == \
        pytest.approx(0.8)


# vring at the window openings
def windows_at(times_ns):
    return [Window(t_ns=time, sel_a=a, sel_b=b) for time, (a, b) in zip(times_ns, decks.PAIRS)]


def evaluations_after(windows):
    return [Evaluation(window.t_ns + 2700.0, window.sel_a, window.sel_b, 256, 250, 1, 0)
            for window in windows]


def test_vring_at_windows_worst_in_both_orders():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    low_first = [1.58 * 0.98, 1.58, 1.58 * 1.005, 1.58]
    windows = windows_at([0.0, 2000.0])
    assert whole.vring_at_windows((times, low_first), windows, 1.58) == pytest.approx(2.0)
    high_first = [1.58 * 1.004, 1.58, 1.58 * 0.997, 1.58]
    assert whole.vring_at_windows((times, high_first), windows, 1.58) == pytest.approx(0.4)
    # the worst window last
    low_last = [1.58 * 0.995, 1.58, 1.58 * 0.97, 1.58]
    assert whole.vring_at_windows((times, low_last), windows, 1.58) == pytest.approx(3.0)
    high_last = [1.58 * 1.001, 1.58, 1.58 * 1.006, 1.58]
    assert whole.vring_at_windows((times, high_last), windows, 1.58) == pytest.approx(0.6)
    # half way between two points
    assert whole.vring_at_windows((times, low_first), windows_at([500.0]), 1.58) == \
        pytest.approx(1.0)


def test_vring_without_windows_fails():
    with pytest.raises(SimulationError):
        whole.vring_at_windows(([0.0, 1e-6], [1.58, 1.58]), [], 1.58)
    with pytest.raises(WaveformError):
        whole.vring_at_windows(([0.0, 1e-6], [1.58, 1.58]), windows_at([5000.0]), 1.58)


def test_window_checks():
    windows = windows_at([start + 120.0 for start in whole.start_times_ns()])
    whole.check_windows(windows, evaluations_after(windows))
    with pytest.raises(SimulationError):
        whole.check_windows(windows[:3], evaluations_after(windows))
    swapped = [windows[1], windows[0]] + windows[2:]
    with pytest.raises(SimulationError):
        whole.check_windows(swapped, evaluations_after(windows))
    late = windows[:3] + [Window(whole.stop_ns() + 10.0, 6, 7)]
    with pytest.raises(SimulationError):
        whole.check_windows(late, evaluations_after(windows))


def test_read_windows():
    text = ("agoring_window: t_ns=520.000 sel_a=0 sel_b=1\n"
            "agoring_counter: t_ns=3100.0 sel_a=0 sel_b=1 count_a=2 count_b=3 response=0 error=0\n"
            "agoring_window: t_ns=3620.500 sel_a=2 sel_b=3\n")
    assert read_windows(text) == [Window(520.0, 0, 1), Window(3620.5, 2, 3)]
    for garbled in ("agoring_window: t_ns=x sel_a=0 sel_b=1\n",
                    "agoring_window: t_ns=nan sel_a=0 sel_b=1\n",
                    "agoring_window: sel_a=0\n"):
        with pytest.raises(EvaluationError):
            read_windows(garbled)


def test_nearest_period_in_both_orders():
    assert bench.nearest_period({}, 3) is None
    assert bench.nearest_period({0: 20e-9, 15: 8e-9}, 3) == 20e-9
    assert bench.nearest_period({0: 20e-9, 15: 8e-9}, 12) == 8e-9
    # a tie takes the lower code, the slower ring
    assert bench.nearest_period({6: 11e-9, 10: 9e-9}, 8) == 11e-9
    assert bench.nearest_period({10: 9e-9, 6: 11e-9}, 8) == 11e-9


def test_run_sized_for_the_period_asked():
    session = FakeSession(10e-9)
    rings = array_runs.Rings(session)
    rings.counted(["out"], SWING, 8e-9)
    assert session.stops == [pytest.approx(array_runs.COUNTING.length(8e-9) * 1e9)]


