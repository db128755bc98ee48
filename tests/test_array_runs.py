# ==============================================================================
# test_array_runs.py        Rings counted as the macro runs them
# ==============================================================================
import re
from pathlib import Path

import numpy
import pytest

from agoring import array_runs, decks
from agoring.ngspice import Corner, SimulationError

TARGET = decks.vring_target(1.2)
GRID_S = 10e-12


def corner(directory=Path("run")):
    return Corner(name="tt", process="tt", vdd=1.8, temp=27.0, vref=1.2, seed=0,
                  directory=directory, header=directory / "header.spice",
                  netlist=directory / "cells.spice")


def clock(times, period, swing):
    """A square wave of period with its rising edges on the grid's midpoints."""
    return numpy.where(numpy.mod(times / period, 1.0) < 0.5, swing, 0.0)


class FakeArraySession:
    """Clocks every running ring at its own period, a ring's period picked
    by period_of(ring, time), and holds vring at vring(time) times its
    target. Rings run once their select has been altered to 1."""

    name = "fake"

    def __init__(self, period_of, vring=lambda time: 1.0, swing=1.8):
        self.period_of = period_of
        self.vring = vring
        self.swing = swing
        self.running = set(decks.RINGS)
        self.stops = []
        self.runs = 0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def send(self, lines):
        for line in lines:
            select = re.match(r"alter vselect(\d) dc = (\d)", line)
            if select:
                ring, level = int(select.group(1)), int(select.group(2))
                (self.running.add if level else self.running.discard)(ring)
        return ""

    def transient(self, stop_ns, vectors, step_ns):
        self.runs += 1
        self.stops.append(stop_ns)
        times = numpy.arange(0.0, stop_ns * 1e-9 + GRID_S / 2, GRID_S)
        values = {}
        for vector in vectors:
            out = re.match(r"v\(out(\d)\)", vector)
            if out and int(out.group(1)) in self.running:
                ring = int(out.group(1))
                phase = numpy.cumsum(GRID_S / numpy.array([self.period_of(ring, time)
                                                          for time in times]))
                values[vector] = numpy.where(numpy.mod(phase, 1.0) < 0.5, self.swing, 0.0)
            elif out:
                values[vector] = numpy.zeros_like(times)
            else:
                values[vector] = numpy.array([self.vring(time) * TARGET for time in times])
        return self.runs, list(times), {key: list(value) for key, value in values.items()}


def ring_period(ring, time):
    return 10e-9 * (1.0 + 0.01 * ring)


# A pair counted on a settled vring
def test_array_fails_when_vring_is_off_while_counted():
    start = array_runs.PAIR_COUNTING.start
    for late in (1.011, 0.989):
        session = FakeArraySession(ring_period,
                                   vring=lambda time: late if time > start + 50e-9 else 1.0)
        array = array_runs.Array(corner(), session, 10e-9, array_runs.PAIR_COUNTING)
        with pytest.raises(SimulationError, match="vring is 1.10% from its target"):
            array.counted(27.0, 1.8, 8, running=(0, 1))


def test_array_takes_a_dip_before_counting_starts():
    start = array_runs.PAIR_COUNTING.start
    session = FakeArraySession(ring_period,
                               vring=lambda time: 0.97 if time < start else 1.009)
    array = array_runs.Array(corner(), session, 10e-9, array_runs.PAIR_COUNTING)
    frequencies = array.counted(27.0, 1.8, 8, running=(2, 3))
    assert sorted(frequencies) == [2, 3]
    assert frequencies[3] == pytest.approx(1 / 10.3e-9, rel=1e-4)
    assert array.vring_error_pct == pytest.approx(0.9)


def test_pairs_over_temperature_put_every_ring_in_its_place(monkeypatch):
    sessions = []

    def fake_session(corner, name, deck):
        sessions.append(name)
        return FakeArraySession(ring_period)

    monkeypatch.setattr(array_runs, "Session", fake_session)
    rows = array_runs.pairs_over_temperature(corner(), 8, (-40.0, 27.0), 10e-9)
    assert sorted(sessions) == ["array_drift0", "array_drift1"]
    assert len(rows) == 2
    for row in rows:
        assert row == pytest.approx([1 / ring_period(ring, 0.0) for ring in decks.RINGS],
                                    rel=1e-4)


# The supply bench's pairs
def test_supply_timeline_runs_two_whole_windows_around_a_resting_ramp():
    low, high, off, on, ramp, stop = array_runs.supply_timeline()
    assert low[1] - low[0] == high[1] - high[0] == pytest.approx(128 * 20.0)
    assert low[0] == pytest.approx(decks.ENABLE_NS + array_runs.WINDOW_OPEN_NS)
    assert low[1] < off < ramp < ramp + array_runs.SUPPLY_RAMP_NS < on < high[0] < high[1] < stop
    assert high[0] - on == pytest.approx(array_runs.WINDOW_OPEN_NS)


def test_supply_deck_steps_vdd_and_runs_only_the_pair():
    deck = array_runs.supply_deck(corner(), 5, (2, 3)).splitlines()
    supply = [line for line in deck if line.startswith("vsupply ")]
    assert len(supply) == 1 and "1.62" in supply[0] and "1.98" in supply[0]
    assert "vselect0 select0 0 dc 0" in deck and "vselect7 select7 0 dc 0" in deck
    assert any(line.startswith("vselect2 select2 0 pwl(0 1 ") for line in deck)
    assert any(line.startswith("vselect3 select3 0 pwl(0 1 ") for line in deck)
    # code 5 is bits 0 and 2, which follow the supply
    assert "btrim0 trim0_drive 0 v = v(vdd_pad) * 1" in deck
    assert "btrim1 trim1_drive 0 v = v(vdd_pad) * 0" in deck
    assert "btrim2 trim2_drive 0 v = v(vdd_pad) * 1" in deck
    assert not any(line.startswith("vtrim") for line in deck)
    assert ".option klu" in deck


def test_step_pwl_holds_each_level_to_its_edge():
    assert array_runs.step_pwl([(0, 1), (100.0, 0), (400.0, 1)]) == (
        "pwl(0 1 100.0n 1 100.1n 0 400.0n 0 400.1n 1)")


@pytest.mark.parametrize("faster", [0, 1])
def test_pair_at_supplies_counts_each_window(monkeypatch, faster):
    low, high, _, on, _, _ = array_runs.supply_timeline()
    slower = 1 - faster

    def period_of(ring, time):
        base = 10e-9 if time < on * 1e-9 else 9e-9
        return base * (1.0 if ring == faster else 1.003)

    monkeypatch.setattr(array_runs, "Session",
                        lambda corner, name, deck: FakeArraySession(period_of))
    low_f, high_f, worst = array_runs.pair_at_supplies(corner(), 8, (0, 1))
    assert low_f[faster] == pytest.approx(1e8, rel=1e-4)
    assert low_f[slower] == pytest.approx(1 / 10.03e-9, rel=1e-4)
    assert high_f[faster] == pytest.approx(1 / 9e-9, rel=1e-4)
    assert worst == pytest.approx(0.0)


def test_pair_at_supplies_fails_when_vring_leaves_a_window(monkeypatch):
    low, high, _, _, _, _ = array_runs.supply_timeline()
    middle = (high[0] + high[1]) / 2 * 1e-9
    session = FakeArraySession(ring_period,
                               vring=lambda time: 0.985 if abs(time - middle) < 1e-9 else 1.0)
    monkeypatch.setattr(array_runs, "Session", lambda corner, name, deck: session)
    with pytest.raises(SimulationError, match="inside the window at 1.98 V"):
        array_runs.pair_at_supplies(corner(), 8, (4, 5))


# The trim search's reference ring
class FakeReferenceSession(FakeArraySession):
    """The reference ring's output and vring under their own names."""

    def transient(self, stop_ns, vectors, step_ns):
        renamed = ["v(out0)" if vector == "v(out)" else "v(xtop.vring)" for vector in vectors]
        plot, times, values = super().transient(stop_ns, renamed, step_ns)
        return plot, times, {vector: values[name] for vector, name in zip(vectors, renamed)}


def test_reference_ring_fails_on_an_unsettled_vring():
    from agoring import bench

    start = array_runs.COUNTING.start
    for late in (1.012, 0.988):
        session = FakeReferenceSession(ring_period,
                                       vring=lambda time: late if time > start + 30e-9 else 1.0)
        ring = bench.ReferenceRing(corner(), session)
        with pytest.raises(SimulationError, match="vring is 1.20% from its target"):
            ring.reading(125.0, 4)

    session = FakeReferenceSession(ring_period, vring=lambda time: 0.95 if time < start else 0.995)
    ring = bench.ReferenceRing(corner(), session)
    assert ring.reading(-40.0, 4).count > 0
    assert ring.vring_error_pct == pytest.approx(0.5)
