# ==============================================================================
# counter_power.py        Pair counter's power on the kit's standard cells
# ==============================================================================
"""The pair counter synthesised onto sky130_fd_sc_hd, simulated on the kit's
standard-cell SPICE from reset into its counting window, with OpenSTA's
estimate of the same netlist and clocks."""

import json
import math
import os
import queue
import random
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from agoring import binning, phases
from agoring.decks import EDGE_PS, MISMATCH_OFF, PAIRS
from agoring.ngspice import (SimulationError, end_process, preamble, require, run, run_timed,
                             statements)
from agoring.whole import CLOCK_NS, PIN_LOAD, PIN_OHMS, pwl

TOP      = "agoring_counter"
LIBRARY  = "sky130_fd_sc_hd"
LIBERTY  = "sky130_fd_sc_hd__tt_025C_1v80.lib"
TIE_CELL = "sky130_fd_sc_hd__conb_1"

# Multi-domain and probe cells carry pins or shapes that the counter cannot
# use, and the flow's platform excludes them too.
DONT_USE = ("*lpflow*", "*probe*")

# ------------------------------------------------------------------------------
# Stimulus and slice
# ------------------------------------------------------------------------------
# Reset, the selects and start are driven as in the whole-circuit bench's
# first evaluation, with the idle time before the start cut to what the reset
# synchroniser needs.
RESET_NS           = 30.0
START_NS           = 120.0
SELECT_LEAD_CYCLES = 2
SLICE_DELAY_CYCLES = 4
SLICE_CYCLES       = 32
WINDOW_CYCLES      = 128
STEP_NS            = 0.2

# Steps of up to 2 ns between edges, KLU and device bypass take half the time
# of 0.2 ns steps on the default solver, and moved the mean current of today's
# counter from 150 to 300 ns by 0.04%.
MAX_STEP_NS = 2.0
OPTIONS     = ".option klu bypass=1"

# The routed counter on extracted cells reached 1.0 of its 1.08 us in an hour
# with every core busy, so the run is bounded by its design run's own
# time-out rather than by the driver's default of 30 minutes.
RUN_TIMEOUT_S = 10800

# The two halves of the slice must agree, because the activity in a window
# repeats with the counts.
SETTLED_PCT = 5.0

# ngspice ramps a pulse linearly from 0 to 100%, while the ring's edges are
# measured from 10 to 90%.
RAMP_SHARE = 0.8

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
CLOCK_PORT       = "clk"
RING_PORT        = "ring_out"
STEPPED_PORTS    = ("rst_n", "start", "sel_a", "sel_b")
HELD_LOW_PORTS   = ("test_mode", "long_window", "challenge_mode", "challenge", "load")
REQUIRED_INPUTS  = {"clk": 1, "rst_n": 1, "start": 1, "sel_a": 3, "sel_b": 3, "ring_out": 8}
REQUIRED_OUTPUTS = {"ring_en": 8, "busy": 1, "done": 1, "error": 1}

SUPPLY_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
CONSTANTS   = {"tie_high": "vpwr", "tie_low": "vgnd"}


@dataclass(frozen=True)
class PortBit:
    name: str
    index: int
    width: int
    direction: str

    @property
    def node(self):
        return self.name if self.width == 1 else f"{self.name}{self.index}"


@dataclass(frozen=True)
class Netlist:
    verilog: Path
    spice: Path
    cells: Path
    ports: tuple
    instances: int
    transistors: int
    circuit: object = None


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.ref", LIBRARY, *parts)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return path


def tool(name):
    if shutil.which(name) is None:
        raise SimulationError(f"{name} is not installed")
    return name

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------


def hdl_sources(sources):
    """The Verilog and SystemVerilog sources of a compile list. Icarus command
    files (.f) only bring in the kit's cell models."""
    kept = []
    for path in map(Path, sources):
        if path.suffix in (".sv", ".v"):
            kept.append(path)
        elif path.suffix != ".f":
            raise SimulationError(f"{path.name} is neither a source nor an Icarus command file")
    if not kept:
        raise SimulationError("the compile list holds no source")
    return kept


def library_modules(sources):
    """Library cells that a source defines, such as a clock gate's model for
    Icarus. Yosys keeps them as the Liberty's cells."""
    names = set()
    for path in sources:
        text = Path(path).read_text(errors="replace")
        names.update(re.findall(rf"^\s*module\s+({LIBRARY}__\w+)", text, re.M))
    return sorted(names)


def synthesis_script(sources, liberty, outputs):
    """outputs maps verilog, spice and json to the files to write."""
    blackboxes = "".join(f" --blackboxed-module {name}" for name in library_modules(sources))
    dont_use = "".join(f" -dont_use {pattern}" for pattern in DONT_USE)
    files = " ".join(str(path) for path in sources)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang --top {TOP}{blackboxes} {files}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}{dont_use}",
        f"abc -liberty {liberty}{dont_use}",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {TIE_CELL} HI -locell {TIE_CELL} LO",
        "opt_clean -purge",
        "hierarchy -purge_lib",
        "stat",
        f"write_verilog -noattr {outputs['verilog']}",
        f"write_json {outputs['json']}",
        # Without the top attribute write_spice writes the counter as a
        # subcircuit with its ports.
        f"setattr -mod -unset top {TOP}",
        f"write_spice -pos tie_high -neg tie_low {outputs['spice']}",
        ""])


def synthesise(directory, sources):
    """Gate-level Verilog and SPICE of the counter, and its cells on the
    kit's pins."""
    liberty = kit_file("lib", LIBERTY)
    sources = hdl_sources(sources)
    outputs = {"verilog": directory / "counter_gates.v", "spice": directory / "counter_gates.spice",
               "json": directory / "counter_gates.json"}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    script = directory / "counter_synth.ys"
    script.write_text(synthesis_script(sources, liberty, outputs))
    log = directory / "counter_synth.log"
    process = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-s", str(script)],
                             cwd=directory, env=dict(os.environ, TMPDIR="/tmp"),
                             capture_output=True, text=True)
    if process.returncode != 0:
        raise SimulationError(f"yosys failed: {(process.stderr or process.stdout).strip()[-500:]}")
    for path in outputs.values():
        if not path.is_file():
            raise SimulationError(f"yosys wrote no {path.name}")

    design = read_design(outputs["json"].read_text())
    library = read_subcircuits(kit_file("spice", f"{LIBRARY}.spice").read_text(errors="replace"))
    text, ports, instances, transistors = adapt(outputs["spice"].read_text(), design, library)
    cells = directory / "counter_cells.spice"
    cells.write_text(text)
    return Netlist(verilog=outputs["verilog"], spice=outputs["spice"], cells=cells, ports=ports,
                   instances=instances, transistors=transistors)

# ------------------------------------------------------------------------------
# SPICE on the kit's pins
# ------------------------------------------------------------------------------


def read_design(text):
    """The top's ports, (name, direction, width) in order, and each cell's
    pins in the order that write_spice lists them, from Yosys's JSON."""
    try:
        modules = json.loads(text)["modules"]
        top = modules[TOP]
        ports = [(name, port["direction"], len(port["bits"]))
                 for name, port in top["ports"].items()]
        cells = {name: tuple(module["ports"]) for name, module in modules.items() if name != TOP}
    except (ValueError, KeyError, TypeError) as failure:
        raise SimulationError(f"unreadable Yosys design ({failure})") from None
    return {"ports": ports, "cells": cells}


def read_subcircuits(text):
    """Pins and transistor count of every subcircuit in a SPICE library."""
    library = {}
    current = None
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            library[current] = [tuple(word for word in words[2:] if "=" not in word), 0]
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.startswith("sky130_fd_pr__") and "fet" in model:
                library[current][1] += 1
    return {name: (pins, count) for name, (pins, count) in library.items()}


def port_bits(ports, header):
    """PortBit of every name in the subcircuit header of write_spice."""
    widths = {name: (direction, width) for name, direction, width in ports}
    bits = []
    for token in header:
        if token in widths and widths[token][1] == 1:
            name, index = token, 0
        else:
            name, _, digits = token.rpartition(".")
            if name not in widths or not digits.isdigit():
                raise SimulationError(f"subcircuit pin {token} is no port of {TOP}")
            index = int(digits)
        direction, width = widths[name]
        if direction not in ("input", "output"):
            raise SimulationError(f"port {name} is an {direction}")
        bits.append(PortBit(name, index, width, direction))
    nodes = [bit.node for bit in bits]
    if len(set(nodes)) != len(nodes) or set(nodes) & set(CONSTANTS.values()):
        raise SimulationError(f"port names of {TOP} collide once flattened: {nodes}")
    expected = sum(width for _, _, width in ports)
    if len(bits) != expected:
        raise SimulationError(f"write_spice lists {len(bits)} port bits of {expected}")
    return tuple(bits)


def connected_jumpers(body, ports, jumpers):
    """The jumpers that reach a cell pin or a port. write_spice ties the
    constant bits of an unused vector to each other, and such an island of
    jumpers alone would leave ngspice a singular matrix."""
    reached = {bit.node for bit in ports} | set(CONSTANTS.values())
    for line in body:
        reached.update(line.split()[1:-1])
    kept, left = [], list(jumpers)
    while True:
        joined = [jumper for jumper in left if jumper[0] in reached or jumper[1] in reached]
        if not joined:
            return kept
        kept += joined
        left = [jumper for jumper in left if jumper not in joined]
        for first, second, _ in joined:
            reached.update((first, second))


def adapt(text, design, library):
    """write_spice's counter as one subcircuit on the kit's cells: each cell's
    pins in the kit's order, its supply pins on vpwr and vgnd, and every
    inner net renamed. Returns the text, the ports, and the counts of
    instances and transistors."""
    header = None
    body = []
    jumpers = []
    nets = dict(CONSTANTS)
    inner = []
    instances = transistors = 0

    def net(name):
        if name not in nets:
            inner.append(name)
            nets[name] = f"n{len(inner)}"
        return nets[name]

    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != TOP or header is not None:
                raise SimulationError(f"unexpected subcircuit {words[1]} from write_spice")
            header = words[2:]
            ports = port_bits(design["ports"], header)
            nets.update({token: bit.node for token, bit in zip(header, ports)})
        elif keyword == ".ends":
            continue
        elif header is None:
            raise SimulationError(f"write_spice line outside the counter: {statement}")
        elif keyword.startswith("x"):
            cell, connected = words[-1], words[1:-1]
            if cell not in library:
                raise SimulationError(f"cell {cell} has no subcircuit in the kit's SPICE")
            pins = design["cells"].get(cell)
            if pins is None or len(pins) != len(connected):
                raise SimulationError(f"instance {words[0]} of {cell} does not match its pins")
            by_pin = dict(zip(pins, connected))
            kit_pins, count = library[cell]
            order = []
            for pin in kit_pins:
                if pin in by_pin:
                    order.append(net(by_pin.pop(pin)))
                elif pin in SUPPLY_PINS:
                    order.append(SUPPLY_PINS[pin])
                else:
                    raise SimulationError(f"pin {pin} of {cell} is neither a Liberty pin "
                                          "nor a supply")
            if by_pin:
                raise SimulationError(f"pins {sorted(by_pin)} of {cell} are not in the kit's SPICE")
            instances += 1
            transistors += count
            body.append(f"x{instances} {' '.join(order)} {cell}")
        elif keyword.startswith("v") and len(words) == 5 and words[3].lower() == "dc":
            jumpers.append((net(words[1]), net(words[2]), words[4]))
        else:
            raise SimulationError(f"unexpected write_spice line: {statement}")
    if header is None:
        raise SimulationError(f"write_spice wrote no subcircuit {TOP}")
    if not instances:
        raise SimulationError(f"{TOP} holds no cell")
    body += [f"vjumper{index} {first} {second} dc {volts}"
             for index, (first, second, volts) in enumerate(connected_jumpers(body, ports, jumpers))]

    nodes = " ".join(bit.node for bit in ports)
    lines = [f"* {TOP} on the kit's standard cells, from Yosys write_spice",
             f".subckt {TOP}_cells {nodes} vpwr vgnd", *body, f".ends {TOP}_cells", ""]
    return "\n".join(lines), ports, instances, transistors

# ------------------------------------------------------------------------------
# Drive from the whole-circuit run
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class RingDrive:
    """A running ring's output as the whole circuit gave it: frequency, 10 to
    90% rise and fall, time high at half swing, and its first rising edge
    after the start."""

    frequency: float
    rise: float
    fall: float
    high: float
    wake: float

    def __post_init__(self):
        values = (self.frequency, self.rise, self.fall, self.high, self.wake)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                   for value in values):
            raise SimulationError(f"unusable ring drive {values}")
        period = 1.0 / self.frequency
        if self.rise > period / 4 or self.fall > period / 4:
            raise SimulationError(f"ring edges of {self.rise * 1e12:.0f} and "
                                  f"{self.fall * 1e12:.0f} ps in a {period * 1e9:.2f} ns period")
        if not (self.rise + self.fall) / (2 * RAMP_SHARE) < self.high < period - (
                self.rise + self.fall) / (2 * RAMP_SHARE):
            raise SimulationError(f"ring high for {self.high * 1e9:.3f} ns of "
                                  f"{period * 1e9:.3f} ns")

    def pulse(self, vdd, start_ns):
        """ngspice pulse source that starts at start_ns."""
        rise = self.rise / RAMP_SHARE
        fall = self.fall / RAMP_SHARE
        width = self.high - (rise + fall) / 2
        delay = start_ns * 1e-9 + self.wake - rise / 2
        return (f"pulse(0 {vdd} {delay * 1e9:.6f}n {rise * 1e12:.4f}p {fall * 1e12:.4f}p "
                f"{width * 1e9:.6f}n {1e9 / self.frequency:.6f}n)")


@dataclass(frozen=True)
class PairDrive:
    """The first pair's rings by index, the level of each stopped ring's
    output, and the time from the start to the window's opening."""

    pair: tuple
    rings: dict
    stopped: dict
    window: float

    def __post_init__(self):
        if set(self.rings) != set(self.pair) or len(self.pair) != 2:
            raise SimulationError(f"drive for rings {sorted(self.rings)} of pair {self.pair}")
        if set(self.stopped) & set(self.pair) or len(self.pair) + len(self.stopped) != 8:
            raise SimulationError(f"stopped rings {sorted(self.stopped)} beside pair {self.pair}")
        if not (math.isfinite(self.window) and 0 < self.window):
            raise SimulationError(f"window opens {self.window * 1e9:.1f} ns after the start")


def stopped_level(level, vdd):
    """A stopped ring's output, which must rest at a rail."""
    if not math.isfinite(level) or min(abs(level), abs(level - vdd)) > 0.05 * vdd:
        raise SimulationError(f"a stopped ring's output rests at {level:.3f} V, at no rail")
    return level


def pair_drive(function, vdd):
    """The first pair's drive from the whole-circuit run."""
    return PairDrive(pair=PAIRS[0],
                     rings={ring: RingDrive(**edges) for ring, edges in function.edges.items()},
                     stopped={ring: stopped_level(level, vdd)
                              for ring, level in function.stopped.items()},
                     window=function.window_s)

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Slice:
    begin_ns: float
    middle_ns: float
    end_ns: float


def slice_after(window_s, start_ns=START_NS):
    """SLICE_CYCLES of clk from a rising edge SLICE_DELAY_CYCLES after the
    window opens; the slice must end inside the window."""
    opening = start_ns + window_s * 1e9
    begin = (math.ceil(opening / CLOCK_NS - 1e-6) + SLICE_DELAY_CYCLES) * CLOCK_NS
    end = begin + SLICE_CYCLES * CLOCK_NS
    if end > opening + WINDOW_CYCLES * CLOCK_NS:
        raise SimulationError(f"slice to {end:.0f} ns leaves the window opened at {opening:.0f} ns")
    return Slice(begin, (begin + end) / 2, end)


def stepped_levels(pair):
    """Steps of reset, start and the selects for one evaluation of pair."""
    half = CLOCK_NS / 2
    lead = START_NS - SELECT_LEAD_CYCLES * CLOCK_NS
    steps = {"rst_n": [(0, 0), (RESET_NS, 1)],
             "start": [(0, 0), (START_NS - half, 1), (START_NS + half, 0)]}
    for name, ring in zip(("sel_a", "sel_b"), pair):
        for bit in range(3):
            steps[f"{name}{bit}"] = [(0, 0), (lead, (ring >> bit) & 1)]
    return steps


def shifted_pwl(points, vdd, offset_ns):
    """pwl of (time_ns, level) steps as seen from offset_ns on."""
    level = points[0][1]
    later = []
    for time_ns, new in points[1:]:
        if abs(time_ns - offset_ns) < EDGE_PS / 1000 + 1e-9:
            raise SimulationError(f"a step at {time_ns} ns meets a phase's start")
        if time_ns < offset_ns:
            level = new
        else:
            later.append((time_ns - offset_ns, new))
    return pwl([(0, level)] + later, vdd)


def drive_lines(bit, vdd, drive, offset_ns=0.0):
    """Sources on one input bit of the counter, with time counted from
    offset_ns."""
    node = bit.node
    if bit.name == CLOCK_PORT:
        width = CLOCK_NS / 2 - EDGE_PS / 1000
        source = (f"pulse(0 {vdd} {-offset_ns:g}n {EDGE_PS}p {EDGE_PS}p {width}n "
                  f"{CLOCK_NS}n)")
    elif bit.name == RING_PORT:
        if bit.index in drive.rings:
            source = drive.rings[bit.index].pulse(vdd, START_NS - offset_ns)
        else:
            source = f"dc {drive.stopped[bit.index]}"
    elif bit.name in STEPPED_PORTS:
        source = shifted_pwl(stepped_levels(drive.pair)[node], vdd, offset_ns)
    elif bit.name in HELD_LOW_PORTS:
        source = "dc 0"
    else:
        raise SimulationError(f"no drive for input {bit.name} of {TOP}")
    return [f"v{node} {node}_drive 0 {source}", f"r{node} {node}_drive {node} {PIN_OHMS}",
            f"c{node} {node} 0 {PIN_LOAD}"]


def check_ports(ports):
    """Every port that the run drives or judges, at its width."""
    for required, direction in ((REQUIRED_INPUTS, "input"), (REQUIRED_OUTPUTS, "output")):
        for name, width in required.items():
            found = [bit for bit in ports if bit.name == name and bit.direction == direction]
            if len(found) != width:
                raise SimulationError(f"{TOP} has {len(found)} bits of {direction} {name}, "
                                      f"not {width}")


def expected_levels(pair):
    """Outputs that show an evaluation in progress, high (1) or low (0)."""
    levels = {"busy": 1, "done": 0, "error": 0}
    levels.update({f"ring_en{ring}": int(ring in pair) for ring in range(8)})
    return levels


def deck(corner, netlist, drive, cell_library):
    vdd = corner.vdd
    check_ports(netlist.ports)
    span = slice_after(drive.window)
    lines = ["* pair counter on the kit's standard cells",
             f".include {corner.header}",
             f".include {cell_library}",
             f".include {netlist.cells}",
             f"vcounter vpwr 0 dc {vdd}"]

    # Inputs and output loads
    for bit in netlist.ports:
        if bit.direction == "input":
            lines += drive_lines(bit, vdd, drive)
        else:
            lines.append(f"c{bit.node} {bit.node} 0 {PIN_LOAD}")
    nodes = " ".join(bit.node for bit in netlist.ports)
    lines.append(f"xcounter {nodes} vpwr 0 {TOP}_cells")

    # Analysis and measures
    lines += slice_lines(span, drive.pair)
    lines += [".end", ""]
    return "\n".join(lines)


def slice_lines(span, pair, offset_ns=0.0, extra_ns=1.0):
    """The analysis to the slice's end and its measures, with time counted
    from offset_ns."""
    levels = expected_levels(pair)
    begin, middle, end = (at - offset_ns for at in (span.begin_ns, span.middle_ns, span.end_ns))
    lines = [OPTIONS, ".control",
             "save i(vcounter) " + " ".join(f"v({node})" for node in levels),
             f"tran {STEP_NS}n {end + extra_ns:g}n 0 {MAX_STEP_NS}n",
             f"meas tran counter_current avg i(vcounter) from={begin:g}n to={end:g}n",
             f"meas tran counter_first avg i(vcounter) from={begin:g}n to={middle:g}n",
             f"meas tran counter_second avg i(vcounter) from={middle:g}n to={end:g}n"]
    for node in levels:
        for edge, at in (("begin", begin), ("end", end)):
            lines.append(f"meas tran level_{node}_{edge} find v({node}) at={at:g}n")
    keys = ["counter_current", "counter_first", "counter_second"] + [
        f"level_{node}_{edge}" for node in levels for edge in ("begin", "end")]
    lines += [f'echo "result {key} $&{key}"' for key in keys]
    return lines + [".endc"]

# ------------------------------------------------------------------------------
# Run and judge
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class CounterPower:
    power_uw: float
    first_uw: float
    second_uw: float
    span: Slice
    instances: int
    transistors: int
    binned: int
    cpu_s: float
    wall_s: float
    resting_uw: float = 0.0
    phases: tuple = ()
    checked: int = 0


def check_levels(results, pair, vdd):
    for node, high in expected_levels(pair).items():
        for edge in ("begin", "end"):
            (level,) = require(results, [f"level_{node}_{edge}"], "counter")
            if (level > 0.9 * vdd) != bool(high) or (level < 0.1 * vdd) != (not high):
                raise SimulationError(f"counter output {node} at {level:.3f} V at the slice's "
                                      f"{edge}, where it should be {'high' if high else 'low'}")


def supply_power_uw(current, vdd):
    """Power delivered by a source from its branch current, which ngspice
    counts negative while the source delivers."""
    power = -current * vdd * 1e6
    if not (math.isfinite(power) and power > 0):
        raise SimulationError(f"the counter's supply delivers {power:.4g} uW")
    return power


def settled(first_uw, second_uw):
    spread = abs(first_uw - second_uw) / ((first_uw + second_uw) / 2) * 100.0
    if spread > SETTLED_PCT:
        raise SimulationError(f"the slice's halves draw {first_uw:.2f} and {second_uw:.2f} uW, "
                              f"{spread:.1f}% apart, over {SETTLED_PCT}%")
    return spread


def simulate(corner, netlist, drive, cell_library=None, started=None, dump=None):
    """The counter's power over the slice on transistors. With a dump of
    the Icarus run from time 0 and a netlist that carries its circuit, the
    run goes in phases of the moving cells; otherwise the whole netlist runs
    from reset to the slice's end."""
    cell_library = cell_library or kit_file("spice", f"{LIBRARY}.spice")
    library = corner.directory / "counter_library.spice"
    corner.directory.mkdir(parents=True, exist_ok=True)
    binned = binning.prebinned_library(corner.header, cell_library, library)
    span = slice_after(drive.window)
    if dump is None or netlist.circuit is None:
        timed = run_timed(corner, "counter", deck(corner, netlist, drive, library),
                          timeout_s=RUN_TIMEOUT_S, started=started)
        results, resting, plan, checked = timed.results, 0.0, (), 0
        cpu_s, wall_s = timed.cpu_s, timed.wall_s
    else:
        outcome = phased(corner, netlist, drive, library, dump, span, started)
        results, resting, plan, checked = (outcome.results, outcome.resting_current,
                                           outcome.phases, outcome.checked)
        cpu_s, wall_s = outcome.cpu_s, outcome.wall_s

    check_levels(results, drive.pair, corner.vdd)
    current, first, second = require(results, ["counter_current", "counter_first",
                                               "counter_second"], "counter")
    power, first_uw, second_uw = (supply_power_uw(value + resting, corner.vdd)
                                  for value in (current, first, second))
    settled(first_uw, second_uw)
    return CounterPower(power_uw=power, first_uw=first_uw, second_uw=second_uw,
                        span=span, instances=netlist.instances,
                        transistors=netlist.transistors, binned=binned, cpu_s=cpu_s,
                        wall_s=wall_s, resting_uw=-resting * corner.vdd * 1e6,
                        phases=plan, checked=checked)


def phased(corner, netlist, drive, library, dump, span, started=None):
    """The run in phases of the cells that move, as phases.run_phases runs
    them, on the stimulus of the whole netlist's deck."""
    from agoring import counter_activity

    check_ports(netlist.ports)
    vdd = corner.vdd
    circuit = netlist.circuit
    lines = phases.timelines(dump, counter_activity.SCOPE, circuit)
    plan = phases.plan(phases.edge_times(circuit, lines), span.begin_ns - phases.SLICE_LEAD_NS,
                       span.end_ns + 1.0)
    driven = [bit for bit in netlist.ports if bit.direction == "input"]
    inputs = phases.Inputs(
        nodes=tuple(bit.node for bit in driven),
        lines=lambda offset: [line for bit in driven
                              for line in drive_lines(bit, vdd, drive, offset)],
        load=PIN_LOAD)
    outputs = tuple(bit.node for bit in netlist.ports if bit.direction == "output")
    drawn_text, keys = binning.explicit_mismatch(Path(library).read_text())
    drawn = corner.directory / "counter_library_drawn.spice"
    drawn.write_text(drawn_text)
    head = [f".include {corner.header}", f".include {drawn}"]

    def draws(instance):
        return "".join(f" {key}={mismatch_draw(corner.seed, instance.name, key):.6g}"
                       for key in keys.get(instance.cell, ()))

    return phases.run_phases(corner, circuit, plan, lines, head, inputs, outputs,
                             lambda offset: slice_lines(span, drive.pair, offset) + [".end"],
                             (STEP_NS, MAX_STEP_NS, OPTIONS), RUN_TIMEOUT_S, started, draws)


def mismatch_draw(seed, instance, key):
    """One device's standard normal draw, fixed by the sample's seed, the
    instance and the device, in whatever deck the device stands."""
    return random.Random(f"{seed}/{instance.lower()}/{key}").gauss(0.0, 1.0)

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# The kit's cells give widths such as w=650000u, which its scale option turns
# into 0.65 um. One inverter's pull-down is compared with a plain device of
# that size in microns, as the project's own cells give it, with mismatch off
# so that both devices are the same.
SIZE_CELL = "sky130_fd_sc_hd__inv_1"
SIZE_TOLERANCE = 0.01
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(word):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk])?", word.strip().lower())
    if not match:
        raise SimulationError(f"unreadable SPICE number {word!r}")
    try:
        return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)
    except ValueError:
        raise SimulationError(f"unreadable SPICE number {word!r}") from None


def pull_down(library_text, cell=SIZE_CELL):
    """The nfet of a one-device pull-down cell: (model, width, length) in the
    file's own units, which the scale option reads as microns."""
    inside = False
    for statement in statements(library_text):
        words = statement.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif inside and words[0].lower().startswith("x") and "nfet" in words[5]:
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            return words[5], spice_number(sizes["w"]), spice_number(sizes["l"])
    raise SimulationError(f"no nfet in {cell}")


def size_deck(corner, cell_library, pins, device):
    model, width, length = device
    by_pin = {"A": "high", "Y": "drain_cell", "VGND": "0", "VNB": "0", "VPB": "high",
              "VPWR": "high"}
    nodes = " ".join(by_pin[pin] for pin in pins)
    return "\n".join([
        "* one inverter against a plain device of its size",
        f".include {corner.header}",
        MISMATCH_OFF,
        f".include {cell_library}",
        f"vhigh high 0 dc {corner.vdd}",
        f"vcell drain_cell 0 dc {corner.vdd}",
        f"vplain drain_plain 0 dc {corner.vdd}",
        f"xcell {nodes} {SIZE_CELL}",
        f"xplain drain_plain high 0 0 {model} w={width:.6g} l={length:.6g}",
        ".control", "op",
        "let cell_current = -i(vcell)", "let plain_current = -i(vplain)",
        'echo "result cell_current $&cell_current"', 'echo "result plain_current $&plain_current"',
        ".endc", ".end", ""])


def check_sizes(corner, cell_library=None):
    """Runs the inverter against the plain device and returns both currents."""
    cell_library = cell_library or kit_file("spice", f"{LIBRARY}.spice")
    text = Path(cell_library).read_text(errors="replace")
    pins = read_subcircuits(text)[SIZE_CELL][0]
    device = pull_down(text)
    results = run(corner, "counter_sizes", size_deck(corner, cell_library, pins, device))
    cell, plain = require(results, ["cell_current", "plain_current"], "counter_sizes")
    if not plain > 0 or abs(cell / plain - 1.0) > SIZE_TOLERANCE:
        raise SimulationError(f"{SIZE_CELL} pulls down {cell * 1e6:.2f} uA where a "
                              f"{device[1]:.3g}/{device[2]:.3g} um nfet pulls {plain * 1e6:.2f} uA")
    return device, cell

# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)
POWER_GROUP = re.compile(r"^(Sequential|Combinational|Clock)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)


def sta_script(liberty, verilog, ring_periods):
    """ring_periods maps each running ring to its period in seconds."""
    lines = [f"read_liberty {liberty}", f"read_verilog {verilog}", f"link_design {TOP}",
             f"create_clock -name clk -period {CLOCK_NS} [get_ports {CLOCK_PORT}]"]
    for ring, period in sorted(ring_periods.items()):
        lines.append(f"create_clock -name ring{ring} -period {period * 1e9:.4f} "
                     f"[get_ports {{{RING_PORT}[{ring}]}}]")
    lines += ["set_power_activity -input -activity 0", "report_power -digits 5", ""]
    return "\n".join(lines)


def read_power_report(text):
    """Total and each group's power in watts from report_power."""
    for line in text.splitlines():
        if line.lstrip().startswith("Error"):
            raise SimulationError(f"OpenSTA: {line.strip()}")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise SimulationError(f"OpenSTA printed {len(totals)} power totals")

    def numbers(row, label):
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise SimulationError(f"OpenSTA's {label} power row is garbled: {row}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise SimulationError(f"OpenSTA's {label} power row is garbled: {row}")
        internal, switching, leakage, total = values
        if abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
            raise SimulationError(f"OpenSTA's {label} power does not add up: {row}")
        return total

    total = numbers(totals[0], "total")
    if not total > 0:
        raise SimulationError("OpenSTA estimates no power")
    groups = {name: numbers(row, name) for name, *row in POWER_GROUP.findall(text)}
    return total, groups


def sta_power(directory, netlist, ring_periods):
    script = directory / "counter_power.tcl"
    script.write_text(sta_script(kit_file("lib", LIBERTY), netlist.verilog, ring_periods))
    process = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                             cwd=directory, capture_output=True, text=True)
    (directory / "counter_power.sta.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise SimulationError(f"OpenSTA exited with {process.returncode}")
    return read_power_report(process.stdout + "\n" + process.stderr)

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Prepared:
    """The counter's netlist as the transistor run takes it: its cells'
    library, the gate-level Verilog and SPEF that OpenSTA reads, and a few
    words that name what it is built from."""
    netlist: Netlist
    cell_library: Path
    spef: object
    built_from: str


@dataclass(frozen=True)
class Estimate:
    transistor: CounterPower
    sta_uw: float
    sta_groups: dict
    sta_pins: int
    pull_down_ua: float
    built_from: str


def prepare_synthesised(corner, sources):
    """The counter synthesised alone, on the kit's standard-cell SPICE."""
    netlist = synthesise(corner.directory, sources)
    return Prepared(netlist=netlist, cell_library=kit_file("spice", f"{LIBRARY}.spice"),
                    spef=None, built_from="Yosys's netlist on the kit's cell SPICE, no wires")


def measure(corner, prepared, first, started=None):
    """The counter's power on transistors over the slice, and OpenSTA's on
    the same slice's activity."""
    from agoring import counter_activity

    drive = pair_drive(first, corner.vdd)
    _, pull_down_current = check_sizes(corner)
    activity = counter_activity.slice_power(corner.directory / "activity",
                                            prepared.netlist.verilog, drive, prepared.spef)
    dump = None
    if prepared.netlist.circuit is not None:
        lead = counter_activity.simulate(corner.directory / "activity_lead",
                                         prepared.netlist.verilog, drive, dump_from_ns=0.0)
        dump = counter_activity.read_vcd(lead.read_text(errors="replace"))
    transistor = simulate(corner, prepared.netlist, drive, prepared.cell_library, started, dump)
    return Estimate(transistor=transistor, sta_uw=activity.total * 1e6,
                    sta_groups={name: value * 1e6 for name, value in activity.groups.items()},
                    sta_pins=activity.annotated, pull_down_ua=pull_down_current * 1e6,
                    built_from=prepared.built_from)

# ------------------------------------------------------------------------------
# Run beside the whole circuit
# ------------------------------------------------------------------------------


class CounterRun:
    """The counter's transistor run on a thread of its own. Its netlist is
    built at once; its run starts when the whole circuit hands over the
    first pair (start), and result waits for it."""

    def __init__(self, corner, prepare):
        self.corner = corner
        self.prepare = prepare
        self.first = queue.Queue(maxsize=1)
        self.cancelled = threading.Event()
        self.process = None
        self.estimate = None
        self.failure = None
        self.thread = threading.Thread(target=self._work, name="counter", daemon=True)
        self.thread.start()

    def start(self, first):
        self.first.put(first)

    def handed_over(self):
        """Ends the wait of a run that the whole circuit never started."""
        try:
            self.first.put_nowait(None)
        except queue.Full:
            pass

    def _started(self, process):
        self.process = process
        if self.cancelled.is_set():
            end_process(process)

    def _work(self):
        try:
            prepared = self.prepare()
            first = self.first.get()
            if first is not None and not self.cancelled.is_set():
                self.estimate = measure(self.corner, prepared, first, self._started)
        except Exception as failure:
            self.failure = failure

    def cancel(self):
        """Ends the run, or keeps it from starting, and waits for the thread."""
        self.cancelled.set()
        self.handed_over()
        if self.process is not None:
            end_process(self.process)
        self.thread.join()

    def result(self):
        self.thread.join()
        if self.failure is not None:
            raise self.failure
        if self.estimate is None:
            raise SimulationError("the counter's run ended without a figure")
        return self.estimate

# ------------------------------------------------------------------------------
# Parasitics the kit's cell SPICE leaves out
# ------------------------------------------------------------------------------
# The kit's cell SPICE gives each transistor its width and length alone. Magic
# extracts the same cell from the kit's layout with junction areas and
# perimeters and every wire's capacitance, and both netlists are clocked side
# by side: once with Q toggling in every cycle, as in a ripple stage, and once
# with D held high, as a flop whose clock runs and whose data rests.
PARASITIC_CELL = "sky130_fd_sc_hd__dfrtp_1"
EXTRACTED_SUFFIX = "_extracted"
FLOP_CLOCK_NS = 20.0
FLOP_LOAD = "2f"
FLOP_FROM_NS = 80.0
FLOP_TO_NS = 400.0
FLOP_CASES = ("toggle", "clock")


def extraction_script(cell, output):
    return "\n".join([f"load {cell}", "select top cell", "extract all", "ext2spice lvs",
                      "ext2spice cthresh 0", f"ext2spice -o {output}", "quit -noprompt", ""])


def extract_cell(directory, cell=PARASITIC_CELL):
    """Magic's extraction of a kit cell as the subcircuit cell_extracted;
    returns its path and its counts of transistors and capacitors."""
    layout = kit_file("mag", f"{cell}.mag")
    rc_file = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not rc_file.is_file():
        raise SimulationError(f"{rc_file} is missing")
    work = directory / "extraction"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(layout, work / layout.name)
    raw = work / f"{cell}.spice"
    raw.unlink(missing_ok=True)
    (work / "extract.tcl").write_text(extraction_script(cell, raw.name))
    process = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc_file),
                              "extract.tcl"], cwd=work, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, timeout=300)
    (work / "extract.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0 or not raw.is_file():
        raise SimulationError(f"magic did not extract {cell}")
    text = raw.read_text(errors="replace")
    if not re.search(rf"^\.subckt {cell} ", text, re.M):
        raise SimulationError(f"magic's netlist holds no subcircuit {cell}")
    renamed = re.sub(rf"^\.subckt {cell} ", f".subckt {cell}{EXTRACTED_SUFFIX} ", text,
                     flags=re.M)
    path = directory / f"{cell}{EXTRACTED_SUFFIX}.spice"
    path.write_text(renamed)
    devices = statements(renamed)
    transistors = sum(1 for line in devices if line.split()[0].lower().startswith("x")
                      and "fet" in line)
    capacitors = sum(1 for line in devices if line.split()[0].lower().startswith("c"))
    if not transistors:
        raise SimulationError(f"magic's {cell} holds no transistor")
    return path, transistors, capacitors


def flop_deck(corner, extracted, cell=PARASITIC_CELL, cell_library=None):
    """Both netlists of the cell, in both cases, each on its own supply."""
    cell_library = cell_library or kit_file("spice", f"{LIBRARY}.spice")
    vdd = corner.vdd
    width = FLOP_CLOCK_NS / 2 - EDGE_PS / 1000
    lines = [preamble(corner, f"{cell}: kit cell SPICE against its extraction"),
             f".include {cell_library}", f".include {extracted}",
             f"vclk clk 0 pulse(0 {vdd} {FLOP_CLOCK_NS / 4}n {EDGE_PS}p {EDGE_PS}p {width}n "
             f"{FLOP_CLOCK_NS}n)",
             # D changes half a cycle before each rising edge, so Q toggles
             f"vtoggle d_toggle 0 pulse(0 {vdd} 0 {EDGE_PS}p {EDGE_PS}p "
             f"{FLOP_CLOCK_NS - EDGE_PS / 1000}n {2 * FLOP_CLOCK_NS}n)",
             f"vclock d_clock 0 dc {vdd}",
             f"vreset reset_b 0 dc {vdd}"]
    keys = []
    for case in FLOP_CASES:
        for kind, name in (("kit", cell), ("extracted", cell + EXTRACTED_SUFFIX)):
            key = f"{kind}_{case}"
            lines += [f"v{key} p_{key} 0 dc {vdd}",
                      f"x{key} clk d_{case} reset_b 0 0 p_{key} p_{key} q_{key} {name}",
                      f"c{key} q_{key} 0 {FLOP_LOAD}"]
            keys.append(key)
    lines += [".option klu", ".control", f"tran 10p {FLOP_TO_NS}n"]
    for key in keys:
        lines += [f"meas tran i_{key} avg i(v{key}) from={FLOP_FROM_NS}n to={FLOP_TO_NS}n",
                  f'echo "result i_{key} $&i_{key}"']
    # Q of the toggling pair, one cycle apart
    for key in ("kit_toggle", "extracted_toggle"):
        for edge, at in (("first", FLOP_FROM_NS), ("second", FLOP_FROM_NS + FLOP_CLOCK_NS)):
            lines += [f"meas tran q_{key}_{edge} find v(q_{key}) at={at}n",
                      f'echo "result q_{key}_{edge} $&q_{key}_{edge}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def energy_fj(current, vdd, clock_ns=FLOP_CLOCK_NS):
    """Energy a clock cycle from a supply's mean branch current."""
    return supply_power_uw(current, vdd) * 1e-6 * clock_ns * 1e-9 * 1e15


def flop_parasitics(corner):
    """Energy a cycle of the kit's flop on its cell SPICE and on its
    extraction, by case; and the extraction's counts."""
    extracted, transistors, capacitors = extract_cell(corner.directory)
    results = run(corner, "flop_parasitics", flop_deck(corner, extracted))
    for key in ("kit_toggle", "extracted_toggle"):
        first, second = require(results, [f"q_{key}_first", f"q_{key}_second"], "flop_parasitics")
        if abs(first - second) < 0.8 * corner.vdd:
            raise SimulationError(f"{key}: Q reads {first:.3f} and {second:.3f} V a cycle apart, "
                                  "so it does not toggle")
    energies = {}
    for case in FLOP_CASES:
        for kind in ("kit", "extracted"):
            (current,) = require(results, [f"i_{kind}_{case}"], "flop_parasitics")
            energies[(kind, case)] = energy_fj(current, corner.vdd)
    return energies, transistors, capacitors
