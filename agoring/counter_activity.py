# ==============================================================================
# counter_activity.py        Counter power on the slice's own activity
# ==============================================================================
"""The gate-level counter simulated in Icarus under the transistor deck's
stimulus, and OpenSTA's power of the same netlist on the activity that the
simulation dumps over the slice."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from agoring.counter_power import (CLOCK_PORT, HELD_LOW_PORTS, LIBERTY, RING_PORT, START_NS,
                                   STEPPED_PORTS, TOP, PortBit, check_ports, expected_levels,
                                   kit_file, read_power_report, slice_after, stepped_levels,
                                   stopped_level, tool)
from agoring.decks import EDGE_PS
from agoring.ngspice import ROOT, SimulationError
from agoring.phases import padded
from agoring.whole import CLOCK_NS

BENCH     = "counter_slice"
INSTANCE  = "counter"
SCOPE     = f"{BENCH}/{INSTANCE}"
CELL_LIST = ROOT / "rtl" / "sky130_cells.f"

# The tt Liberty is characterised at 1.8 V, which also sets the rail that a
# stopped ring's output must rest at.
SUPPLY_V = 1.8

# Level two holds the counter's nets and the pins of every cell, which is
# where OpenSTA looks for activity. The kit's models below them are left out.
DUMP_DEPTH = 2

# The deck's sources ramp linearly, so a logic edge is placed where they cross
# half swing: the middle of a 100 ps control ramp.
HALF_EDGE_NS = EDGE_PS / 2000

# Testbench timescale and tool time-outs
TIME_UNIT_PS = 1
TIMEOUT_S    = 600

# ------------------------------------------------------------------------------
# Netlist ports
# ------------------------------------------------------------------------------
DECLARATION = re.compile(r"^\s*(input|output|inout)\s+(?:wire\s+)?"
                         r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([^;]+);", re.M)


def top_module(text):
    """The body of the counter's module in a gate-level netlist."""
    match = re.search(rf"^\s*module\s+{TOP}\s*\((.*?)^\s*endmodule", text, re.M | re.S)
    if not match:
        raise SimulationError(f"the netlist holds no module {TOP}")
    return match[1]


def netlist_ports(text):
    """PortBit of every bit of the counter's ports, from its declarations."""
    bits = []
    for direction, high, low, names in DECLARATION.findall(top_module(text)):
        if direction == "inout":
            raise SimulationError(f"{TOP} has an inout port ({names.strip()})")
        if high and int(low) != 0:
            raise SimulationError(f"port {names.strip()} does not start at bit 0")
        width = int(high) + 1 if high else 1
        for name in (word.strip() for word in names.split(",")):
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise SimulationError(f"unusable port name {name!r}")
            bits += [PortBit(name, index, width, direction) for index in range(width)]
    if not bits:
        raise SimulationError(f"{TOP} declares no port")
    check_ports(tuple(bits))
    return tuple(bits)

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Periodic:
    """A square wave: first rising edge, period and time high, in ns."""
    rise_ns: float
    period_ns: float
    high_ns: float


@dataclass(frozen=True)
class Steps:
    """A level at time zero and the (time_ns, level) steps after it."""
    initial: int
    steps: tuple


def clock_wave():
    """clk as the deck's pulse gives it, which rises from zero at time zero."""
    return Periodic(HALF_EDGE_NS, CLOCK_NS, CLOCK_NS / 2)


def ring_wave(ring):
    """A running ring from its RingDrive, edges at half swing."""
    return Periodic(START_NS + ring.wake * 1e9, 1e9 / ring.frequency, ring.high * 1e9)


def step_wave(points):
    """A control pin from stepped_levels, each edge at the middle of its ramp."""
    initial = points[0][1]
    steps = []
    level = initial
    for time_ns, new in points[1:]:
        if new != level:
            steps.append((time_ns + HALF_EDGE_NS, new))
            level = new
    return Steps(initial, tuple(steps))


def stimulus(ports, drive):
    """The wave of every input bit, by PortBit.node."""
    steps = stepped_levels(drive.pair)
    waves = {}
    for bit in ports:
        if bit.direction != "input":
            continue
        if bit.name == CLOCK_PORT:
            waves[bit.node] = clock_wave()
        elif bit.name == RING_PORT and bit.index in drive.rings:
            waves[bit.node] = ring_wave(drive.rings[bit.index])
        elif bit.name == RING_PORT:
            level = stopped_level(drive.stopped[bit.index], SUPPLY_V)
            waves[bit.node] = Steps(int(level > SUPPLY_V / 2), ())
        elif bit.name in STEPPED_PORTS:
            waves[bit.node] = step_wave(steps[bit.node])
        elif bit.name in HELD_LOW_PORTS:
            waves[bit.node] = Steps(0, ())
        else:
            raise SimulationError(f"no drive for input {bit.name} of {TOP}")
    return waves

# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------


def signal(bit):
    return bit.name if bit.width == 1 else f"{bit.name}[{bit.index}]"


def wave_lines(target, wave, until_ns):
    if isinstance(wave, Steps):
        lines = ["    initial begin", f"        {target} = 1'b{wave.initial};"]
        lines += [f"        #({time_ns:.4f} - $realtime) {target} = 1'b{level};"
                  for time_ns, level in wave.steps]
        return lines + ["    end"]

    # Each edge is timed from zero, so the rounding of a period to the
    # timescale does not accumulate over the run.
    cycles = math.floor((until_ns - wave.rise_ns) / wave.period_ns) + 2
    return ["    initial begin",
            f"        {target} = 1'b0;",
            f"        for (int cycle = 0; cycle < {cycles}; cycle++) begin",
            f"            #({wave.rise_ns:.6f} + cycle * {wave.period_ns:.6f} - $realtime) "
            f"{target} = 1'b1;",
            f"            #({wave.rise_ns:.6f} + cycle * {wave.period_ns:.6f} + {wave.high_ns:.6f}"
            f" - $realtime) {target} = 1'b0;",
            "        end",
            "    end"]


def testbench(ports, drive, vcd, dump_from_ns=None):
    """Testbench text around the netlist. The dump runs to the slice's end,
    from its beginning unless dump_from_ns is given."""
    span = slice_after(drive.window)
    begin = span.begin_ns if dump_from_ns is None else dump_from_ns
    if not 0 <= begin < span.end_ns:
        raise SimulationError(f"dump from {begin} ns in a slice that ends at {span.end_ns} ns")
    waves = stimulus(ports, drive)
    widths = {}
    for bit in ports:
        widths[bit.name] = (bit.width, bit.direction)

    lines = ["// " + "=" * 77,
             f"// {BENCH}.sv        Generated slice testbench of the counter netlist",
             "// " + "=" * 77,
             f"`timescale 1ns / {TIME_UNIT_PS}ps",
             "",
             f"module {BENCH};",
             ""]

    # Ports
    for name, (width, direction) in widths.items():
        kind = "logic" if direction == "input" else "wire "
        vector = f"[{width - 1}:0] " if width > 1 else ""
        lines.append(f"    {kind} {vector}{name};")
    connections = ",\n".join(f"        .{name}({name})" for name in widths)
    lines += ["", f"    {TOP} {INSTANCE} (", connections, "    );", ""]

    # Inputs
    for bit in ports:
        if bit.direction == "input":
            lines += [f"    // {bit.node}"] + wave_lines(signal(bit), waves[bit.node],
                                                        span.end_ns) + [""]

    # Dump
    lines += ["    initial begin",
              f"        #({begin:.4f});",
              f'        $dumpfile("{vcd}");',
              f"        $dumpvars({DUMP_DEPTH}, {BENCH}.{INSTANCE});",
              "    end",
              ""]

    # Levels at both slice ends
    by_node = {bit.node: bit for bit in ports}
    lines.append("    initial begin")
    for edge, at in (("begin", span.begin_ns), ("end", span.end_ns)):
        lines.append(f"        #({at:.4f} - $realtime);")
        lines += [f'        $display("level {node} {edge} %b", {signal(by_node[node])});'
                  for node in expected_levels(drive.pair)]
    lines += ["        $finish;",
              "    end",
              "",
              "endmodule",
              ""]
    return "\n".join(lines)


LEVEL = re.compile(r"^level (\w+) (begin|end) (\S+)$", re.M)


def check_levels(output, pair):
    """The outputs that show an evaluation in progress, at both slice ends."""
    seen = {(node, edge): value for node, edge, value in LEVEL.findall(output)}
    for node, high in expected_levels(pair).items():
        for edge in ("begin", "end"):
            value = seen.get((node, edge))
            if value is None:
                raise SimulationError(f"the testbench printed no level of {node} at the "
                                      f"slice's {edge}")
            if value != str(high):
                raise SimulationError(f"counter output {node} reads {value} at the slice's "
                                      f"{edge}, where it should be {high}")

# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------


def simulate(directory, verilog, drive, dump_from_ns=None):
    """Runs the testbench on the netlist and returns the VCD's path."""
    verilog = Path(verilog).resolve()
    if not verilog.is_file():
        raise SimulationError(f"netlist {verilog} is missing")
    if not CELL_LIST.is_file():
        raise SimulationError(f"{CELL_LIST} is missing")
    kit_file("verilog", "sky130_fd_sc_hd.v")
    ports = netlist_ports(verilog.read_text(errors="replace"))

    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    vcd = directory / f"{BENCH}.vcd"
    vcd.unlink(missing_ok=True)
    bench = directory / f"{BENCH}.sv"
    bench.write_text(testbench(ports, drive, vcd.name, dump_from_ns))
    compiled = directory / f"{BENCH}.vvp"
    log = directory / f"{BENCH}.log"

    command = [tool("iverilog"), "-g2012", "-c", str(CELL_LIST), "-s", BENCH, "-o", str(compiled),
               str(verilog), str(bench)]
    process = subprocess.run(command, cwd=directory, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    log.write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        message = (process.stderr or process.stdout).strip()[-500:]
        raise SimulationError(f"iverilog failed: {message}")

    process = subprocess.run([tool("vvp"), "-n", str(compiled)], cwd=directory,
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    with log.open("a") as handle:
        handle.write(process.stdout + process.stderr)
    if process.returncode != 0 or "$finish called" not in process.stdout + process.stderr:
        raise SimulationError(f"vvp did not reach the slice's end: "
                              f"{(process.stderr or process.stdout).strip()[-500:]}")
    check_levels(process.stdout, drive.pair)
    if not vcd.is_file():
        raise SimulationError(f"vvp wrote no {vcd.name}")
    return vcd

# ------------------------------------------------------------------------------
# VCD
# ------------------------------------------------------------------------------
UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


@dataclass(frozen=True)
class Dump:
    """What a VCD holds: its first and last time in ns, and each variable's
    changes by scoped name."""
    first_ns: float
    last_ns: float
    changes: dict


def read_vcd(text):
    match = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end", text)
    if not match:
        raise SimulationError("the VCD has no timescale")
    unit_ns = int(match[1]) * UNITS[match[2]]
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise SimulationError("the VCD has no definitions")

    names = {}
    scope = []
    for token in re.finditer(r"\$(scope|upscope|var)\s+(.*?)\s*\$end", header, re.S):
        words = token[2].split()
        if token[1] == "scope":
            scope.append(words[1])
        elif token[1] == "upscope":
            scope.pop()
        else:
            names.setdefault(words[2], []).append("/".join(scope + ["".join(words[3:])]))

    changes = {name: [] for group in names.values() for name in group}
    times = []
    now = None
    words = iter(body.split())
    for word in words:
        if word.startswith("#"):
            try:
                now = int(word[1:]) * unit_ns
            except ValueError:
                raise SimulationError(f"unreadable VCD time {word}") from None
            times.append(now)
        elif word[0] in "01xzXZ" and now is not None:
            for name in names.get(word[1:], ()):
                changes[name].append((now, word[0]))
        elif word[0] in "bBrR" and now is not None:
            key = next(words, "")
            for name in names.get(key, ()):
                changes[name].append((now, word[1:]))
    if not times:
        raise SimulationError("the VCD holds no time")
    return Dump(times[0], times[-1], changes)


def full_width(text):
    """The VCD with every vector value written at its full width.

    Icarus drops a value's leading zeros as the VCD format allows, and
    OpenSTA's read_vcd gives a one-character vector value to every bit, so a
    vector that reads b1 would mark all its bits high. The values are
    therefore padded before OpenSTA reads them."""
    widths = {words[2]: int(words[1])
              for words in (match.split() for match in re.findall(r"\$var\s+(.*?)\s*\$end", text))}

    def pad(match):
        value, key = match[1], match[2]
        width = widths.get(key)
        if width is None:
            raise SimulationError(f"VCD value for an undeclared variable {key}")
        return f"b{padded(value, width, key)} {key}"

    return re.sub(r"^b([01xzXZ]+) (\S+)$", pad, text, flags=re.M)


def check_window(dump, span):
    """The dump must cover the slice and no more."""
    tolerance = TIME_UNIT_PS / 1000
    if (abs(dump.first_ns - span.begin_ns) > tolerance
            or abs(dump.last_ns - span.end_ns) > tolerance):
        raise SimulationError(f"the VCD runs from {dump.first_ns:.3f} to {dump.last_ns:.3f} ns, "
                              f"not over the slice from {span.begin_ns} to {span.end_ns} ns")

# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.\s*$", re.M)
ORIGIN    = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)\s*$", re.M)
BLACK_BOX = re.compile(r"^Warning[^:]*: .*module (\S+) not found\. Creating black box", re.M)
PHYSICAL  = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap)_\d+")
PERIOD    = re.compile(r"^Warning[^:]*: .*(vcd period .* differs from SDC|has no vcd "
                       r"transitions).*$", re.M)


def sta_script(liberty, verilog, vcd, ring_periods, spef=None, scope=SCOPE):
    """ring_periods maps each running ring to its period in seconds."""
    lines = [f"read_liberty {liberty}", f"read_verilog {verilog}", f"link_design {TOP}"]
    if spef is not None:
        lines.append(f"read_spef {spef}")
    lines.append(f"create_clock -name clk -period {CLOCK_NS} [get_ports {CLOCK_PORT}]")
    for ring, period in sorted(ring_periods.items()):
        lines.append(f"create_clock -name ring{ring} -period {period * 1e9:.4f} "
                     f"[get_ports {{{RING_PORT}[{ring}]}}]")
    lines += [f"read_vcd -scope {scope} {vcd}", "report_activity_annotation",
              "report_power -digits 5", ""]
    return "\n".join(lines)


def check_cells(text):
    """Only cells without logic may be missing from the Liberty. OpenSTA
    makes any other missing cell a black box and charges it nothing."""
    for cell in BLACK_BOX.findall(text):
        if not PHYSICAL.fullmatch(cell):
            raise SimulationError(f"the Liberty has no cell {cell}, which OpenSTA left as a "
                                  "black box")


def read_annotation(text):
    """Pins that the VCD annotated, which must be every pin, and no clock
    whose simulated edges disagree with its definition."""
    counts = ANNOTATED.findall(text)
    if len(counts) != 1:
        raise SimulationError(f"OpenSTA reported {len(counts)} VCD annotations")
    annotated = int(counts[0])
    if annotated == 0:
        raise SimulationError("the VCD annotated no pin of the netlist")
    origins = dict(ORIGIN.findall(text))
    if "unannotated" not in origins or int(origins.get("vcd", 0)) != annotated:
        raise SimulationError(f"OpenSTA's annotation report {origins} does not hold the "
                              f"{annotated} pins of the VCD")

    # A pin left out would take OpenSTA's default activity instead of the
    # simulation's.
    if int(origins["unannotated"]):
        raise SimulationError(f"the VCD left {origins['unannotated']} pins unannotated")
    warning = PERIOD.search(text)
    if warning:
        raise SimulationError(f"OpenSTA: {warning[0].strip()}")
    return annotated


def run_sta(directory, verilog, vcd, ring_periods, spef=None, scope=SCOPE):
    """OpenSTA's power on the VCD: total and groups in watts, and the count
    of annotated pins."""
    for path in (verilog, vcd) + ((spef,) if spef is not None else ()):
        if not Path(path).is_file():
            raise SimulationError(f"{path} is missing")
    script = Path(directory) / f"{BENCH}.tcl"
    script.write_text(sta_script(kit_file("lib", LIBERTY), verilog, vcd, ring_periods, spef,
                                 scope))
    process = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                             cwd=directory, capture_output=True, text=True, timeout=TIMEOUT_S)
    output = process.stdout + "\n" + process.stderr
    (Path(directory) / f"{BENCH}.sta.log").write_text(output)
    if process.returncode != 0:
        raise SimulationError(f"OpenSTA exited with {process.returncode}")
    total, groups = read_power_report(output)
    check_cells(output)
    return total, groups, read_annotation(output)

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


class SlicePower(NamedTuple):
    total: float
    groups: dict
    annotated: int


def slice_power(directory, verilog, drive, spef=None):
    """OpenSTA's power of a gate-level counter over the slice, on the
    activity of its own simulation under the transistor deck's stimulus."""
    directory = Path(directory)
    vcd = simulate(directory, verilog, drive)
    text = vcd.read_text(errors="replace")
    check_window(read_vcd(text), slice_after(drive.window))
    padded = vcd.with_name(f"{BENCH}_full.vcd")
    padded.write_text(full_width(text))
    periods = {ring: 1.0 / ring_drive.frequency for ring, ring_drive in drive.rings.items()}
    total, groups, annotated = run_sta(directory, Path(verilog).resolve(), padded.resolve(),
                                       periods, spef and Path(spef).resolve())
    return SlicePower(total, groups, annotated)
