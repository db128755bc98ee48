# ==============================================================================
# test_phases.py        Counter's transistor run in phases of its moving cells
# ==============================================================================
import pytest

from agoring import phases
from agoring.counter_activity import Dump
from agoring.ngspice import SimulationError
from agoring.phases import Circuit, Instance, Phase


def circuit():
    """Two inverters in a row after an input, and a flop clocked by clk."""
    return Circuit(
        instances=(Instance("xa", "inv", ("in", "vgnd", "vgnd", "vpwr", "vpwr", "mid"),
                            frozenset({"mid"})),
                   Instance("xb", "inv", ("mid", "vgnd", "vgnd", "vpwr", "vpwr", "out"),
                            frozenset({"out"})),
                   Instance("xc", "flop", ("clk", "out", "vgnd", "vgnd", "vpwr", "vpwr", "q",
                                           "xc_qn_open"), frozenset({"q", "xc_qn_open"}))),
        wires={"mid": 1e-15, "out": 2e-15, "q": 3e-15},
        ties=(("count0", "vgnd"),),
        aliases={"in": "in", "mid": "mid", "out": "out", "clk": "clk", "q": "q",
                 "count[0]": "count0"})


def lines_of(**changes):
    return {node: values for node, values in changes.items()}


# Activity
def test_timelines_split_vectors_into_bits():
    dump = Dump(0.0, 10.0, {"bench/counter/bus[1:0]": [(0.0, "0"), (5.0, "10"), (7.0, "1")],
                            "bench/counter/in": [(0.0, "x"), (2.0, "1")],
                            "bench/counter/cell/inner": [(0.0, "1")]})
    found = phases.timelines(dump, "bench/counter", Circuit((), {}, (),
                                                         {"bus[1]": "b1", "bus[0]": "b0",
                                                          "in": "in", "inner": "inner"}))
    assert found == {"b1": [(0.0, "0"), (5.0, "1"), (7.0, "0")],
                     "b0": [(0.0, "0"), (5.0, "0"), (7.0, "1")],
                     "in": [(0.0, "x"), (2.0, "1")]}


def test_a_node_without_values_fails():
    lines = lines_of(**{"in": [(0, "0")], "mid": [(0, "1")], "out": [(0, "0")],
                        "clk": [(0, "0")]})
    with pytest.raises(SimulationError, match="no values of 1 nodes"):
        phases.edge_times(circuit(), lines)


def test_edge_times_of_each_cell():
    lines = lines_of(**{"in": [(0, "0"), (30, "1")], "mid": [(0, "1"), (30, "0")],
                        "out": [(0, "0"), (30, "1")], "clk": [(0, "0"), (10, "1"), (20, "0")],
                        "q": [(0, "0")]})
    assert phases.edge_times(circuit(), lines) == [[30], [30], [10, 20, 30]]


@pytest.mark.parametrize("guard, cells", [(2.0, {0}), (10.0, {0, 1})])
def test_moving_within_the_guard(guard, cells):
    assert phases.moving([[30.0], [50.0], []], 0.0, 41.0, guard) == cells


# Plan
def test_plan_spans_the_run_with_every_cell_first():
    times = [[1.0], [50.0], [90.0], [150.0]]
    plan = phases.plan(times, 95.0, 300.0, guard_ns=2.0, grid_ns=10.0, offset_ns=5.0,
                       overhead_ns=0.0)
    assert plan[0].begin_ns == 0.0 and plan[0].cells == frozenset(range(4))
    assert plan[-1] == Phase(95.0, 300.0, frozenset({3}))
    assert all(left.end_ns == right.begin_ns for left, right in zip(plan, plan[1:]))
    for phase in plan[1:]:
        assert phase.cells == phases.moving(times, phase.begin_ns, phase.end_ns, 2.0)


def test_plan_known_answer_of_least_cell_time():
    # the first phase holds all three cells for 5 ns, then cell 1 needs the
    # 10 ns around 50 ns and cell 2 the 10 ns around 90 ns
    times = [[1.0], [50.0], [90.0]]
    plan = phases.plan(times, 95.0, 200.0, guard_ns=2.0, grid_ns=10.0, offset_ns=5.0,
                       overhead_ns=0.0)
    lead = plan[:-1]
    assert sum(len(phase.cells) * (phase.end_ns - phase.begin_ns) for phase in lead) == 35.0
    assert lead[0] == Phase(0.0, 5.0, frozenset({0, 1, 2}))


def test_plan_overhead_joins_short_phases():
    times = [[1.0], [50.0], [52.0] + [60.0], [70.0]]
    joined = phases.plan(times, 95.0, 200.0, guard_ns=2.0, overhead_ns=100.0)
    apart = phases.plan(times, 95.0, 200.0, guard_ns=2.0, overhead_ns=0.0)
    assert len(joined) < len(apart)


def test_plan_without_room_fails():
    with pytest.raises(SimulationError):
        phases.plan([[1.0]], 0.0, 100.0)


def test_level_at():
    values = [(0.0, "x"), (10.0, "1"), (20.0, "0")]
    assert [phases.level_at(values, at) for at in (0.0, 9.9, 10.0, 25.0)] == ["x", "x", "1", "0"]

# Decks
class Stimulus:
    nodes = ("in", "clk")
    load = "2f"

    @staticmethod
    def lines(offset):
        return [f"vin in 0 dc 0 * from {offset:g}", "vclk clk 0 dc 0"]


def test_phase_deck_holds_what_resting_cells_drive():
    state = {"in": 0.0, "mid": 1.8, "out": 0.0, "clk": 0.0, "q": 1.8, "xc_qn_open": 0.0,
             "count0": 0.0, "xb.a_1#": 0.9, "xa.a_1#": 0.1, "xb.x0.inner": 0.5}
    deck = phases.phase_deck(["* head"], circuit(), Phase(10.0, 40.0, frozenset({1})), 3, state,
                             Stimulus, ("q", "count0"), 1.8, [".end"],
                             draws=lambda instance: f" mm_x0_1={len(instance.name)}")
    lines = deck.splitlines()
    assert lines[0] == "* pair counter, phase 3: 10 to 40 ns, 1 of 3 cells"
    assert "xb mid 0 0 vpwr vpwr out inv mm_x0_1=2" in lines
    assert not any(line.startswith(("xa ", "xc ")) for line in lines)
    # mid's driver rests, so mid is held; out is driven and keeps its wire
    assert "vhold_mid mid 0 dc 1.8" in lines and "cwire_out out 0 2e-15" in lines
    assert not any(line.startswith("cwire_mid") for line in lines)
    # q's driver rests: the output port is held; count0 is tied and loaded
    assert "vhold_q q 0 dc 1.8" in lines and "cload_count0 count0 0 2f" in lines
    assert "vtie_count0 count0 0 dc 0" in lines
    assert "vin in 0 dc 0 * from 10" in lines
    # free nodes and xb's own inner node are held until the release, xa's not
    held = [line.split()[1] for line in lines if line.startswith("sheld")]
    assert held == ["count0", "out", "xb.a_1#"]


def test_first_phase_starts_from_the_operating_point():
    deck = phases.phase_deck([], circuit(), Phase(0.0, 5.0, frozenset({0, 1, 2})), 0, {},
                             Stimulus, ("q",), 1.8, [".end"])
    assert "release" not in deck and "vhold" not in deck
    assert "xa in 0 0 vpwr vpwr mid inv" in deck.splitlines()


def test_missing_voltage_fails():
    with pytest.raises(SimulationError, match="no voltage"):
        phases.phase_deck([], circuit(), Phase(10.0, 40.0, frozenset({1})), 1,
                          {"in": 0.0, "mid": 1.8}, Stimulus, ("q",), 1.8, [".end"])


def test_rest_deck_holds_what_moving_cells_and_ports_drive():
    state = {"in": 0.0, "mid": 1.8, "out": 0.0, "clk": 0.0, "q": 1.8, "xc_qn_open": 0.0,
             "xc.a_2#": 1.7}
    deck = phases.rest_deck([], circuit(), frozenset({2}), state, Stimulus, 1.8, ".option klu")
    lines = deck.splitlines()
    assert "vrest vpwr 0 dc 1.8" in lines
    assert "vhold_out out 0 dc 0" in lines and "vhold_clk clk 0 dc 0" in lines
    assert [line.split()[1] for line in lines if line.startswith("sheld")] == [
        "q", "xc.a_2#", "xc_qn_open"]
    assert any(line.startswith("meas tran rest_current avg i(vrest) from=10n") for line in lines)

# State
RAW = """Title: * test
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(mid)\tvoltage
\t2\tv(xb.a_1#)\tvoltage
\t3\ti(vcounter)\tcurrent
Values:
 0\t1.0e-09
\t1.7
\t0.2
\t-1e-6

 1\t1.01e-09
\t1.75
\t0.25
\t-2e-6
"""


def test_raw_known_answer_takes_the_last_point():
    assert phases.read_raw(RAW) == {"mid": 1.75, "xb.a_1#": 0.25}


@pytest.mark.parametrize("broken", [RAW.replace("No. Variables: 4", "No. Variables: 5"),
                                    RAW.replace("\t-2e-6\n", ""),
                                    RAW.replace("Values:", "Points:"),
                                    RAW.replace("1.75", "garbled")])
def test_garbled_raw_fails(broken):
    with pytest.raises(SimulationError):
        phases.read_raw(broken)


def test_handover_checks_quiet_nodes_against_the_logic():
    lines = {"a": [(0.0, "0"), (10.0, "1")], "b": [(0.0, "1"), (48.0, "0")],
             "c": [(0.0, "x")], "d": [(0.0, "0")]}
    state = {"a": 1.75, "b": 0.9, "c": 0.9, "d": 0.05}
    assert phases.check_handover(state, lines, {"a", "b", "c", "d"}, 50.0, 1.8) == 2
    state["a"] = 1.2
    with pytest.raises(SimulationError, match="node a at 1.200 V"):
        phases.check_handover(state, lines, {"a"}, 50.0, 1.8)
