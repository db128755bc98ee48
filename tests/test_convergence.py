# ==============================================================================
# test_convergence.py        Ring frequency against ngspice's largest step
# ==============================================================================
from pathlib import Path

import pytest

from agoring import convergence
from agoring.convergence import Case
from agoring.ngspice import Corner


def corner():
    return Corner("tt", "tt", 1.8, 27.0, 1.2, 0, Path("conv"), Path("header.spice"),
                  Path("cells.spice"))


def test_deck_gives_each_ring_its_own_supplies():
    lines = convergence.deck(corner(), Case(0.02, "tight", ("a", "b"), 0.3e-15), 1400.0)
    lines = lines.splitlines()
    for ring in "ab":
        assert f"v{ring}ring {ring}_vring 0 dc {1.2 * 79 / 60}" in lines
        assert f"v{ring}bias {ring}_vbias 0 dc {1.2 * 213 / 240}" in lines
        assert f"x{ring}ring {ring}_en {ring}_vbias {ring}_ring {ring}_vring 0 agoring_ring" in lines
    assert "cadded xbring.loop 0 3e-16" in lines
    assert ".option reltol=1e-4 trtol=1" in lines
    assert "tran 0.02n 1400n 0 0.02n" in lines
    assert len({line.split()[0] for line in lines if line.startswith("cwire_")}) == 20


def test_alone_case_has_no_added_load():
    text = convergence.deck(corner(), Case(0.2, "default", ("a",), 0.0), 1400.0)
    assert "cadded" not in text and "xbring" not in text


def frequencies(step, tolerance, error, pull=0.0):
    """Results of one setting: ring a at 100 MHz, b 0.1% and 0.5% slower,
    each off by error percent, and pulled by pull pp when together."""
    base = 100e6 * (1 + error / 100)
    b = {0.05e-15: base * 0.999, 0.3e-15: base * 0.995}
    results = {Case(step, tolerance, ("a",), 0.0): ({"a": base}, 1.0)}
    for load, value in b.items():
        results[Case(step, tolerance, ("b",), load)] = ({"b": value}, 1.0 / step)
        results[Case(step, tolerance, ("a", "b"), load)] = (
            {"a": base, "b": value * (1 + pull / 100)}, 2.0)
    return results


def test_choose_the_coarsest_converged_setting():
    results = {}
    # default tolerances: 0.5% off at 0.2 ns, 0.004% at 0.1 ns, then converged
    for step, error in ((0.2, 0.5), (0.1, 0.004), (0.05, 0.001), (0.02, 0.0), (0.01, 0.0)):
        results.update(frequencies(step, "default", error))
    # tight tolerances converge at 0.05 ns
    for step, error in ((0.2, 0.3), (0.1, 0.02), (0.05, 0.0), (0.02, 0.0), (0.01, 0.0)):
        results.update(frequencies(step, "tight", error))
    table = convergence.settings(results)
    step, _, tolerance, moved, control = convergence.choose(table)
    assert (step, tolerance) == (0.1, "default")
    assert moved == pytest.approx(0.003, abs=1e-6) and control == pytest.approx(0.0, abs=1e-9)


def test_a_pulled_control_is_not_chosen():
    results = {}
    for step in convergence.STEPS_NS:
        results.update(frequencies(step, "default", 0.0, pull=0.01 if step > 0.02 else 0.0))
    step, *_ = convergence.choose(convergence.settings(results))
    assert step == 0.02


def test_nothing_converged_gives_none():
    results = {}
    for step in convergence.STEPS_NS:
        results.update(frequencies(step, "default", 10 * step))
    assert convergence.choose(convergence.settings(results)) is None
