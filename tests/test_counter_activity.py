# ==============================================================================
# test_counter_activity.py        Slice testbench, VCD window and activity power
# ==============================================================================
import re
from pathlib import Path

import pytest

from agoring import counter_activity, counter_power, whole
from agoring.counter_activity import Periodic, Steps
from agoring.counter_power import PairDrive, PortBit, RingDrive, SimulationError

CASES = Path(__file__).parent / "cases"
TINY = CASES / "counter_tiny.v"
UNITS = {"p": 1e-3, "n": 1.0}

# A slice from 420 to 1060 ns, as Icarus writes one
WINDOW_VCD = """\
$timescale
    1ps
$end
$scope module counter_slice $end
$scope module counter $end
$var wire 1 ! clk $end
$var wire 8 " ring_out [7:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
$dumpall
$end
#420000
$dumpvars
0!
b1 "
$end
#420050
1!
#422093
b0 "
#426571
b1 "
#430050
0!
#1060000
"""


def ring(**values):
    fields = dict(frequency=100e6, rise=80e-12, fall=160e-12, high=5e-9, wake=3e-9)
    fields.update(values)
    return RingDrive(**fields)


def pair_drive(pair=(0, 1), stopped=0.0):
    rings = {pair[0]: ring(), pair[1]: ring(frequency=113e6, rise=60e-12, fall=50e-12,
                                             high=4.4e-9, wake=3.2e-9)}
    return PairDrive(pair=pair, rings=rings,
                     stopped={index: stopped for index in range(8) if index not in pair},
                     window=220e-9)


def counter_ports():
    widths = [("clk", "input", 1), ("rst_n", "input", 1), ("start", "input", 1),
              ("sel_a", "input", 3), ("sel_b", "input", 3), ("test_mode", "input", 1),
              ("ring_out", "input", 8), ("ring_en", "output", 8), ("busy", "output", 1),
              ("done", "output", 1), ("error", "output", 1), ("response", "output", 1),
              ("count", "output", 12), ("long_window", "input", 1), ("challenge_mode", "input", 1),
              ("challenge", "input", 16), ("load", "input", 1)]
    return tuple(PortBit(name, index, width, direction)
                 for name, direction, width in widths for index in range(width))


def time_ns(word):
    return float(word[:-1]) * UNITS[word[-1]] if word[-1] in UNITS else float(word) * 1e9


def pulse_edges(source):
    """Half-swing crossings of an ngspice pulse: first rise, fall, period."""
    words = re.fullmatch(r"pulse\((.*)\)", source)[1].split()
    delay, rise, fall, width, period = (time_ns(word) for word in words[2:7])
    return delay + rise / 2, delay + rise + width + fall / 2, period


def pwl_edges(source):
    """Half-swing crossings of a pwl with ramps between pairs of points."""
    values = re.fullmatch(r"pwl\((.*)\)", source)[1].split()
    points = [(time_ns(values[i]), float(values[i + 1])) for i in range(0, len(values), 2)]
    return [((start + stop) / 2, int(after > before))
            for (start, before), (stop, after) in zip(points[1::2], points[2::2])]


# Stimulus against the transistor deck
def test_ring_edges_where_the_deck_puts_them():
    drive = pair_drive()
    for index, ring_drive in drive.rings.items():
        wave = counter_activity.ring_wave(ring_drive)
        rise, fall, period = pulse_edges(ring_drive.pulse(1.8, counter_power.START_NS))
        assert wave.rise_ns == pytest.approx(rise, abs=1e-6)
        assert wave.rise_ns + wave.high_ns == pytest.approx(fall, abs=1e-6)
        assert wave.period_ns == pytest.approx(period, abs=1e-6)
    # 80 and 160 ps edges of the first ring cross half swing 3 ns and 8 ns
    # after the start
    first = counter_activity.ring_wave(drive.rings[0])
    assert (first.rise_ns, first.rise_ns + first.high_ns) == pytest.approx((123.0, 128.0))


def test_clock_edges_where_the_deck_puts_them():
    line = counter_power.drive_lines(PortBit("clk", 0, 1, "input"), 1.8, pair_drive())[0]
    rise, fall, period = pulse_edges(line.split(" ", 3)[3])
    wave = counter_activity.clock_wave()
    assert (wave.rise_ns, wave.rise_ns + wave.high_ns, wave.period_ns) == pytest.approx(
        (rise, fall, period))
    assert wave.rise_ns == pytest.approx(0.05)


@pytest.mark.parametrize("pair", [(2, 5), (5, 2)])
def test_control_steps_where_the_deck_puts_them(pair):
    drive = pair_drive(pair)
    waves = counter_activity.stimulus(counter_ports(), drive)
    steps = counter_power.stepped_levels(pair)
    for node in ("rst_n", "start", "sel_a0", "sel_a1", "sel_a2", "sel_b0", "sel_b1", "sel_b2"):
        edges = pwl_edges(whole.pwl(steps[node], 1.8))
        assert waves[node].initial == steps[node][0][1] == 0
        assert [level for _, level in waves[node].steps] == [level for _, level in edges]
        for (placed, _), (crossing, _) in zip(waves[node].steps, edges):
            assert placed == pytest.approx(crossing, abs=1e-9)
    assert [time for time, _ in waves["start"].steps] == pytest.approx([110.05, 130.05])
    assert [time for time, _ in waves["rst_n"].steps] == pytest.approx([30.05])
    # ring 5 selects bits 0 and 2, ring 2 bit 1
    selected = "sel_a" if pair[0] == 5 else "sel_b"
    assert [waves[f"{selected}{bit}"].steps != () for bit in range(3)] == [True, False, True]


def test_stopped_rings_and_held_pins():
    waves = counter_activity.stimulus(counter_ports(), pair_drive())
    assert waves["ring_out3"] == Steps(0, ())
    assert waves["challenge7"] == Steps(0, ())
    high = counter_activity.stimulus(counter_ports(), pair_drive(stopped=1.79))
    assert high["ring_out3"] == Steps(1, ())
    with pytest.raises(SimulationError):
        counter_activity.stimulus(counter_ports(), pair_drive(stopped=0.9))
    with pytest.raises(SimulationError):
        counter_activity.stimulus(counter_ports() + (PortBit("scan_enable", 0, 1, "input"),),
                                  pair_drive())


def periodic_edges(wave, until_ns):
    """(time_ns, level) of every edge of a wave up to until_ns."""
    edges = []
    cycle = 0
    while wave.rise_ns + cycle * wave.period_ns <= until_ns:
        rise = wave.rise_ns + cycle * wave.period_ns
        edges += [(rise, 1)] + ([(rise + wave.high_ns, 0)] if rise + wave.high_ns <= until_ns
                                else [])
        cycle += 1
    return edges


def test_periodic_edges():
    edges = periodic_edges(Periodic(1.0, 10.0, 4.0), 24.0)
    assert edges == [(1.0, 1), (5.0, 0), (11.0, 1), (15.0, 0), (21.0, 1)]


def test_testbench_places_the_waves():
    text = counter_activity.testbench(counter_ports(), pair_drive(), "slice.vcd")
    assert "#(123.000000 + cycle * 10.000000 - $realtime) ring_out[0] = 1'b1;" in text
    assert ("#(123.000000 + cycle * 10.000000 + 5.000000 - $realtime) ring_out[0] = 1'b0;"
            in text)
    assert "#(0.050000 + cycle * 20.000000 + 10.000000 - $realtime) clk = 1'b0;" in text
    assert "#(110.0500 - $realtime) start = 1'b1;" in text
    assert "#(80.0500 - $realtime) sel_b[0] = 1'b1;" in text
    # the window opens at 340 ns, and the slice runs from 420 to 1060 ns
    assert "        #(420.0000);\n        $dumpfile(\"slice.vcd\");" in text
    assert "$dumpvars(2, counter_slice.counter);" in text
    assert "#(420.0000 - $realtime);" in text and "#(1060.0000 - $realtime);" in text


# Netlist ports
def test_ports_of_both_netlist_styles():
    ports = counter_activity.netlist_ports(TINY.read_text())
    assert ports == counter_ports()
    # OpenROAD lists the scalar ports first, and the order must not matter
    text = TINY.read_text()
    declarations = re.findall(r"^  (?:input|output) .*;\n", text, re.M)
    reordered = text.replace("".join(declarations), "".join(
        sorted(declarations, key=lambda line: "[" in line)).replace("input [2", "input wire [2"))
    assert reordered != text
    routed = counter_activity.netlist_ports(reordered)
    assert routed[0] == PortBit("clk", 0, 1, "input") and routed[-1].name == "challenge"
    assert set(routed) == set(ports) and len(routed) == len(ports)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("module agoring_counter", "module agoring_counter_cells"),
    lambda text: text.replace("input [7:0] ring_out;", "input [5:0] ring_out;"),
    lambda text: text.replace("output busy;", "inout busy;"),
])
def test_unusable_netlist_fails(edit):
    with pytest.raises(SimulationError):
        counter_activity.netlist_ports(edit(TINY.read_text()))


# VCD
def test_vectors_at_full_width():
    text = counter_activity.full_width(WINDOW_VCD)
    assert '\nb00000001 "\n' in text and '\nb00000000 "\n' in text and "\n1!\n" in text
    assert counter_activity.full_width('$var wire 4 # bus [3:0] $end\nbx1 #\n').endswith(
        "bxxx1 #\n")
    with pytest.raises(SimulationError):
        counter_activity.full_width('$var wire 4 # bus [3:0] $end\nb10011 #\n')
    with pytest.raises(SimulationError):
        counter_activity.full_width('$var wire 4 # bus [3:0] $end\nb1 $\n')


def test_vcd_window_is_the_slice():
    dump = counter_activity.read_vcd(WINDOW_VCD)
    assert (dump.first_ns, dump.last_ns) == (420.0, 1060.0)
    assert dump.changes["counter_slice/counter/clk"] == [(420.0, "0"), (420.05, "1"),
                                                         (430.05, "0")]
    assert dump.changes["counter_slice/counter/ring_out[7:0]"][1] == (422.093, "0")
    span = counter_power.slice_after(220e-9)
    counter_activity.check_window(dump, span)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("#420000\n", "#400000\n"),
    lambda text: text.replace("#1060000", "#1080000"),
    lambda text: text.replace("#1060000", "#1040000"),
])
def test_vcd_outside_the_slice_fails(edit):
    dump = counter_activity.read_vcd(edit(WINDOW_VCD))
    with pytest.raises(SimulationError):
        counter_activity.check_window(dump, counter_power.slice_after(220e-9))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("1ps", "1 ms"),
    lambda text: text.replace("$enddefinitions", "$definitions"),
    lambda text: re.sub(r"^#\d+\n", "", text, flags=re.M),
])
def test_garbled_vcd_fails(edit):
    with pytest.raises(SimulationError):
        counter_activity.read_vcd(edit(WINDOW_VCD))


# OpenSTA
def test_annotation_known_answer():
    text = (CASES / "counter_vcd_power.txt").read_text()
    assert counter_activity.read_annotation(text) == 120
    total, groups = counter_power.read_power_report(text)
    assert total == pytest.approx(6.0e-5)
    assert groups["Clock"] == pytest.approx(5.998e-6)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Annotated 120", "Annotated 0").replace("vcd           120\n", ""),
    lambda text: text.replace("Annotated 120 pin activities.\n", ""),
    lambda text: text.replace("vcd           120", "vcd           119"),
    lambda text: text.replace("unannotated     0\n", ""),
    lambda text: text.replace("unannotated     0", "unannotated     4"),
    lambda text: text + "Warning: read_vcd clock ring0 vcd period 17.8 differs from SDC clock "
                        "period 8.9\n",
    lambda text: "Warning: clock ring1 pin ring_out[1] has no vcd transitions.\n" + text,
])
def test_unusable_annotation_fails(edit):
    with pytest.raises(SimulationError):
        counter_activity.read_annotation(edit((CASES / "counter_vcd_power.txt").read_text()))


def test_cells_missing_from_the_liberty():
    warning = ("Warning 198: counter.v line {}, module sky130_fd_sc_hd__{} not found. "
               "Creating black box for {}.\n")
    counter_activity.check_cells(warning.format(10, "tapvpwrvgnd_1", "TAP_1")
                                 + warning.format(11, "fill_8", "FILLER_2")
                                 + warning.format(12, "decap_4", "FILLER_3"))
    with pytest.raises(SimulationError, match="dfrtp_1"):
        counter_activity.check_cells(warning.format(10, "tapvpwrvgnd_1", "TAP_1")
                                     + warning.format(13, "dfrtp_1", "_301_"))


def test_script_reads_the_vcd_after_the_clocks():
    script = counter_activity.sta_script(Path("tt.lib"), Path("counter.v"), Path("slice.vcd"),
                                         {1: 1 / 113e6, 0: 1 / 100e6},
                                         spef=Path("counter.spef")).splitlines()
    assert script.index("read_spef counter.spef") == 3
    assert "create_clock -name ring1 -period 8.8496 [get_ports {ring_out[1]}]" in script
    assert script.index("read_vcd -scope counter_slice/counter slice.vcd") > script.index(
        "create_clock -name ring0 -period 10.0000 [get_ports {ring_out[0]}]")
    assert not any("set_power_activity" in line for line in script)


# Icarus and OpenSTA on a small netlist
def bit_edges(changes, index):
    """(time_ns, level) of each change of one bit of a dumped vector."""
    edges = []
    level = None
    for time, value in changes:
        new = int(value[-1 - index]) if index < len(value) else 0
        if level is not None and new != level:
            edges.append((time, new))
        level = new
    return edges


def test_small_netlist_end_to_end(tmp_path):
    drive = pair_drive()
    span = counter_power.slice_after(drive.window)
    total, groups, annotated = counter_activity.slice_power(tmp_path / "slice", TINY, drive)
    # 61 port bits, and 29 cell pins: conb 2, or2 3, five flops 4 each, two
    # inverters 2 each
    assert annotated == 90
    assert total > 0 and groups["Sequential"] > groups["Combinational"] > 0
    dump = counter_activity.read_vcd((tmp_path / "slice" / "counter_slice.vcd").read_text())
    assert (dump.first_ns, dump.last_ns) == (span.begin_ns, span.end_ns)
    assert all(name.count("/") in (2, 3) for name in dump.changes)

    # ring edges inside the slice, to the picosecond
    wave = counter_activity.ring_wave(drive.rings[1])
    expected = [edge for edge in periodic_edges(wave, span.end_ns) if edge[0] > span.begin_ns]
    found = bit_edges(dump.changes["counter_slice/counter/ring_out[7:0]"], 1)
    assert len(found) == len(expected) > 100
    assert [level for _, level in found] == [level for _, level in expected]
    assert max(abs(a[0] - b[0]) for a, b in zip(found, expected)) <= 0.001


def test_small_netlist_control_steps(tmp_path):
    drive = pair_drive()
    span = counter_power.slice_after(drive.window)
    vcd = counter_activity.simulate(tmp_path, TINY, drive, dump_from_ns=0.0)
    changes = counter_activity.read_vcd(vcd.read_text()).changes
    assert bit_edges(changes["counter_slice/counter/rst_n"], 0) == [(30.05, 1)]
    assert bit_edges(changes["counter_slice/counter/start"], 0) == [(110.05, 1), (130.05, 0)]
    assert bit_edges(changes["counter_slice/counter/sel_b[2:0]"], 0) == [(80.05, 1)]
    assert bit_edges(changes["counter_slice/counter/sel_a[2:0]"], 0) == []


def test_wrong_scope_annotates_nothing(tmp_path):
    drive = pair_drive()
    vcd = counter_activity.simulate(tmp_path, TINY, drive)
    with pytest.raises(SimulationError, match="annotated no pin"):
        counter_activity.run_sta(tmp_path, TINY.resolve(), vcd, {0: 1e-8, 1: 1 / 113e6},
                                 scope="counter_slice/ring")


def test_wrong_clock_period_fails(tmp_path):
    drive = pair_drive()
    vcd = counter_activity.simulate(tmp_path, TINY, drive)
    vcd.write_text(counter_activity.full_width(vcd.read_text()))
    # ring 1 defined at ring 0's period, 13% off its simulated one
    with pytest.raises(SimulationError, match="differs"):
        counter_activity.run_sta(tmp_path, TINY.resolve(), vcd, {0: 1e-8, 1: 1e-8})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        counter_activity.slice_power(tmp_path, tmp_path / "none.v", pair_drive())
    vcd = tmp_path / "slice.vcd"
    vcd.write_text(WINDOW_VCD)
    with pytest.raises(SimulationError, match="missing"):
        counter_activity.run_sta(tmp_path, tmp_path / "none.v", vcd, {0: 1e-8})
    with pytest.raises(SimulationError, match="missing"):
        counter_activity.run_sta(tmp_path, TINY.resolve(), vcd, {0: 1e-8},
                                 spef=tmp_path / "none.spef")


def test_counter_outside_its_window_fails(tmp_path):
    netlist = tmp_path / "stuck.v"
    netlist.write_text(TINY.read_text().replace(".Q(busy)", ".Q(busy_idle)").replace(
        "wire low;", "wire low;\n  wire busy_idle;\n  assign busy = low;"))
    with pytest.raises(SimulationError, match="busy"):
        counter_activity.simulate(tmp_path, netlist, pair_drive())
