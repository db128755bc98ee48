# ==============================================================================
# phases.py        Pair counter's transistor run in phases of its moving cells
# ==============================================================================
"""The counter's transistor run cut into phases in time. A phase simulates
the cells that have a pin moving in it, from the node voltages that the
phases before it left; every other cell rests at its voltages. The Icarus
run of the same netlist under the same stimulus says which cell moves when,
and each phase's end is checked against it. Over the slice, the resting
cells' leakage is taken from a run of those cells alone at their state."""

import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

from agoring.ngspice import SimulationError, require, run_timed

RAILS = ("vpwr", "vgnd")

# A cell is simulated from GUARD_NS before to GUARD_NS after each logic edge
# on its pins, which covers a ripple through twelve stages on transistors
# against Icarus's zero-delay cells.
GUARD_NS = 10.0

# Phase boundaries fall midway between clk's edges, away from every edge of
# clk and of the stepped inputs.
GRID_NS        = 10.0
GRID_OFFSET_NS = 5.0

# The slice's phase opens this long before the slice, so that the handover
# has settled when the slice begins.
SLICE_LEAD_NS = 15.0

# A phase's set-up costs about as much as this many nanoseconds of its cells.
OVERHEAD_NS = 10.0

# A resting node lies within this share of the supply of its logic level.
RAIL_SHARE = 0.1

# A phase that hands over saves only its last STATE_NS, and hands over the
# node voltages of its last point.
STATE_NS = 0.02

# Cell nets stand at the top level of a phase's deck, so ngspice's print of
# the initial solution, which starts each line with a node's name, is left
# out: a net such as result_enable would read as a result.
QUIET = ".option noinit"

# The handed-over voltages hold each node through a switch that opens
# RELEASE_PS into the phase. ngspice's own .ic costs seconds an iteration of
# the initial operating point on a deck of some 5000 held nodes, with KLU.
RELEASE_PS = 5.0
HOLD_MODEL = ".model hold_switch sw vt=0.5 vh=0.1 ron=1e-3 roff=1e15"

# The resting cells' leakage: a run of those cells alone from the slice's
# state, averaged over its second half. A node left between two off
# transistors relaxes for nanoseconds after its release.
REST_NS      = 20.0
REST_STEP_NS = 0.1


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nodes: tuple
    outputs: frozenset


@dataclass(frozen=True)
class Circuit:
    """The counter's cells with their nodes, each net's capacitance to vgnd,
    ports tied to a rail, and the SPICE node of each Verilog bit name."""
    instances: tuple
    wires: dict
    ties: tuple
    aliases: dict


@dataclass(frozen=True)
class Phase:
    begin_ns: float
    end_ns: float
    cells: frozenset


@dataclass(frozen=True)
class Outcome:
    """What the phased run gives: the slice phase's results, the resting
    cells' supply current, the phases, the nodes checked at the handovers
    and the CPU and wall time of every run."""
    results: dict
    resting_current: float
    phases: tuple
    checked: int
    cpu_s: float
    wall_s: float

# ------------------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------------------
VECTOR = re.compile(r"^(.*)\[(\d+):(\d+)\]$")


def padded(value, width, name):
    """A vector value at its full width: Icarus drops leading zeros, and an
    x or z in front stands for every bit it drops."""
    if len(value) > width:
        raise SimulationError(f"VCD value b{value} is wider than {name}'s {width} bits")
    fill = value[0] if value[0] in "xXzZ" else "0"
    return value.rjust(width, fill)


def timelines(dump, scope, circuit):
    """Each node's logic values over time, [(ns, char)], from a VCD Dump of
    the counter's own scope."""
    prefix = scope.rstrip("/") + "/"
    lines = {}
    for name, changes in dump.changes.items():
        if not name.startswith(prefix) or "/" in name[len(prefix):]:
            continue
        base = name[len(prefix):].lstrip("\\")
        vector = VECTOR.match(base)
        if vector:
            high, low = int(vector[2]), int(vector[3])
            indices = list(range(high, low - 1, -1)) if high >= low else list(range(high, low + 1))
            bits = [f"{vector[1]}[{index}]" for index in indices]
        else:
            bits = [base]
        for position, bit in enumerate(bits):
            node = circuit.aliases.get(bit)
            if node is None:
                continue
            lines[node.lower()] = [(at, padded(value, len(bits), name)[position].lower())
                                   for at, value in changes]
    return lines


def needed_nodes(circuit):
    """Nodes that a logic level decides: every cell node but the rails and
    unconnected outputs."""
    return {node.lower() for instance in circuit.instances for node in instance.nodes
            if node.lower() not in RAILS and not node.lower().endswith("_open")}


def edge_times(circuit, lines):
    """Sorted times of every logic edge on each instance's pins."""
    missing = sorted(needed_nodes(circuit) - set(lines))
    if missing:
        raise SimulationError(f"the VCD holds no values of {len(missing)} nodes, such as "
                              f"{missing[:3]}")
    times = []
    for instance in circuit.instances:
        found = set()
        for node in instance.nodes:
            values = lines.get(node.lower())
            if values:
                found.update(at for at, _ in values[1:])
        times.append(sorted(found))
    return times


def moving(times, begin_ns, end_ns, guard_ns=GUARD_NS):
    """Indices of the instances with an edge within guard of [begin, end]."""
    cells = set()
    for index, edges in enumerate(times):
        at = bisect.bisect_left(edges, begin_ns - guard_ns)
        if at < len(edges) and edges[at] <= end_ns + guard_ns:
            cells.add(index)
    return frozenset(cells)


def plan(times, lead_ns, end_ns, guard_ns=GUARD_NS, grid_ns=GRID_NS, offset_ns=GRID_OFFSET_NS,
         overhead_ns=OVERHEAD_NS):
    """Phases from 0 to end_ns: the first holds every cell and starts from the
    operating point; the boundaries up to lead_ns are chosen on the grid for
    the least cell-nanoseconds; the last runs from lead_ns to end_ns."""
    if not 0 < lead_ns < end_ns:
        raise SimulationError(f"the slice's phase from {lead_ns} to {end_ns} ns")
    points = [0.0] + [offset_ns + grid_ns * step
                      for step in range(int(math.ceil((lead_ns - offset_ns) / grid_ns)))
                      if 0 < offset_ns + grid_ns * step < lead_ns] + [lead_ns]
    count = len(times)
    best = {0: (0.0, None)}
    for right in range(1, len(points)):
        choices = []
        for left in range(right):
            cells = count if left == 0 else len(moving(times, points[left], points[right],
                                                       guard_ns))
            cost = best[left][0] + cells * (points[right] - points[left] + overhead_ns)
            choices.append((cost, left))
        best[right] = min(choices)
    bounds = [len(points) - 1]
    while bounds[-1] != 0:
        bounds.append(best[bounds[-1]][1])
    bounds.reverse()
    everything = frozenset(range(count))
    phases = []
    for left, right in zip(bounds, bounds[1:]):
        cells = everything if left == 0 else moving(times, points[left], points[right], guard_ns)
        phases.append(Phase(points[left], points[right], cells))
    phases.append(Phase(lead_ns, end_ns, moving(times, lead_ns, end_ns, guard_ns)))
    return tuple(phases)


def level_at(values, at_ns):
    """The logic value at a time, from [(ns, char)]."""
    index = bisect.bisect_right([at for at, _ in values], at_ns) - 1
    return values[index][1] if index >= 0 else "x"

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def spice_node(node):
    return "0" if node.lower() == "vgnd" else node.lower()


def drivers(circuit):
    """The instance index that drives each node."""
    driven = {}
    for index, instance in enumerate(circuit.instances):
        for node in instance.outputs:
            driven[node.lower()] = index
    return driven


def inner_state(state, names):
    """State entries of nodes inside the named instances."""
    inside = {}
    for key, value in state.items():
        head, dot, tail = key.partition(".")
        if dot and head in names and "." not in tail and "#branch" not in tail:
            inside[key] = value
    return inside


def cell_lines(circuit, cells, held, state, vdd, supply, draws=None):
    """Instances, wires and held nodes of a set of cells; draws(instance)
    gives the parameters of its devices' mismatch."""
    instances = [circuit.instances[index] for index in sorted(cells)]
    nodes = {node.lower() for instance in instances for node in instance.nodes} - set(RAILS)
    lines = [f"{supply} vpwr 0 dc {vdd}"]
    lines += [f"{instance.name.lower()} {' '.join(spice_node(node) for node in instance.nodes)} "
              f"{instance.cell}{draws(instance) if draws else ''}" for instance in instances]
    for node in sorted(nodes & held):
        if node not in state:
            raise SimulationError(f"no voltage to hold node {node} at")
        lines.append(f"vhold_{node} {node} 0 dc {state[node]:.6g}")
    for node, farads in sorted(circuit.wires.items()):
        node = node.lower()
        if node in nodes and node not in held and farads > 0:
            lines.append(f"cwire_{node} {node} 0 {farads:.6g}")
    return lines, nodes


def initial_lines(state, nodes, names):
    """Every node of the cells, and every node inside them, held at its
    handed-over voltage until the release."""
    values = {node: state[node] for node in nodes if node in state}
    missing = sorted(set(nodes) - set(values))
    if missing:
        raise SimulationError(f"no voltage handed over for {len(missing)} nodes, such as "
                              f"{missing[:3]}")
    values.update(inner_state(state, names))
    lines = [HOLD_MODEL,
             f"vrelease release 0 pwl(0 1 {RELEASE_PS:g}p 1 {RELEASE_PS + 1:g}p 0)"]
    for index, (node, value) in enumerate(sorted(values.items())):
        lines += [f"vheld{index} held{index} 0 dc {value:.6g}",
                  f"sheld{index} {node} held{index} release 0 hold_switch"]
    return lines


def phase_deck(head, circuit, phase, index, state, inputs, outputs, vdd, tail, draws=None):
    """One phase's deck. head is the deck's includes, inputs(offset_ns) the
    lines that drive the input ports, outputs the output port nodes, tail
    the analysis."""
    driven = drivers(circuit)
    ported = {node.lower() for node in inputs.nodes}
    tied = {node.lower() for node, _ in circuit.ties}
    held = {node for node, driver in driven.items() if driver not in phase.cells}
    every = needed_nodes(circuit) | {node.lower() for node in outputs}
    held |= {node for node in every if node not in driven and node not in ported
             and node not in tied}
    held -= ported
    lines = [f"* pair counter, phase {index}: {phase.begin_ns:g} to {phase.end_ns:g} ns, "
             f"{len(phase.cells)} of {len(circuit.instances)} cells", *head]
    body, nodes = cell_lines(circuit, phase.cells, held, state, vdd, "vcounter", draws)
    lines += body
    lines += [f"vtie_{node.lower()} {node.lower()} {spice_node(rail)} dc 0"
              for node, rail in circuit.ties]
    lines += inputs.lines(phase.begin_ns)
    for node in outputs:
        node = node.lower()
        if node in held:
            if node not in nodes:
                if node not in state:
                    raise SimulationError(f"no voltage to hold output {node} at")
                lines.append(f"vhold_{node} {node} 0 dc {state[node]:.6g}")
        else:
            lines.append(f"cload_{node} {node} 0 {inputs.load}")
    if state:
        names = {circuit.instances[cell].name.lower() for cell in phase.cells}
        free = (nodes - held) | {node.lower() for node in outputs if node.lower() not in held}
        lines += initial_lines(state, free, names)
    return "\n".join(lines + tail + [""])


def rest_deck(head, circuit, cells, state, inputs, vdd, options, draws=None):
    """The cells that rest over the slice, alone on their own supply, with
    every node that another cell or a port drives held."""
    driven = drivers(circuit)
    held = {node for node, driver in driven.items() if driver not in cells}
    held |= {node.lower() for node in inputs.nodes}
    every = needed_nodes(circuit)
    held |= {node for node in every if node not in driven}
    lines = [f"* pair counter: the {len(cells)} cells that rest over the slice", *head]
    body, nodes = cell_lines(circuit, cells, held, state, vdd, "vrest", draws)
    lines += body
    names = {circuit.instances[cell].name.lower() for cell in cells}
    lines += initial_lines(state, nodes - held, names)
    half = REST_NS / 2
    lines += [options, QUIET, ".control", f"tran {REST_STEP_NS}n {REST_NS}n 0 {half / 5:g}n",
              f"meas tran rest_current avg i(vrest) from={half:g}n to={REST_NS:g}n",
              'echo "result rest_current $&rest_current"', ".endc", ".end", ""]
    return "\n".join(lines)


def state_tail(phase, directory, name, step_ns, max_step_ns, options):
    """Analysis of a phase that hands over: every node of its last points
    written as ASCII."""
    span = phase.end_ns - phase.begin_ns
    raw = Path(directory) / f"{name}.raw"
    return [options, QUIET, ".control", "set filetype=ascii", "save all",
            f"tran {step_ns}n {span:.6g}n {span - STATE_NS:.6g}n {max_step_ns}n",
            f"write {raw.name}", 'echo "result phase_done 1"', ".endc", ".end"]

# ------------------------------------------------------------------------------
# State
# ------------------------------------------------------------------------------


def read_raw(text):
    """Node voltages of the last point of an ASCII raw file, by lower-case
    node name."""
    header, marker, values = text.partition("\nValues:\n")
    if not marker:
        raise SimulationError("the raw file holds no values")
    match = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    variables = header.partition("\nVariables:\n")[2].splitlines()
    if not match or len(variables) != int(match[1]):
        raise SimulationError("the raw file's variables do not match their count")
    names = []
    for line in variables:
        words = line.split()
        if len(words) < 3:
            raise SimulationError(f"unreadable raw variable {line!r}")
        names.append((words[1].lower(), words[2]))
    numbers = values.split()
    width = len(names) + 1
    if len(numbers) < width or len(numbers) % width:
        raise SimulationError("the raw file's values do not fill its points")
    last = numbers[-width:]
    state = {}
    for (name, kind), number in zip(names, last[1:]):
        if kind != "voltage":
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        try:
            state[node] = float(number)
        except ValueError:
            raise SimulationError(f"unreadable raw value {number!r}") from None
    if not state:
        raise SimulationError("the raw file holds no node voltage")
    return state


def check_handover(state, lines, nodes, at_ns, vdd, guard_ns=GUARD_NS):
    """Nodes with no logic edge near the handover must rest at the rail of
    their logic level. Returns how many were checked."""
    checked = 0
    for node in sorted(nodes):
        values = lines.get(node)
        if not values or node not in state:
            continue
        if any(abs(at - at_ns) <= guard_ns for at, _ in values[1:]):
            continue
        level = level_at(values, at_ns)
        if level not in "01":
            continue
        target = vdd if level == "1" else 0.0
        if abs(state[node] - target) > RAIL_SHARE * vdd:
            raise SimulationError(f"node {node} at {state[node]:.3f} V at {at_ns:g} ns, where "
                                  f"the logic holds it at {level}")
        checked += 1
    return checked

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Inputs:
    """The input ports' nodes, the lines that drive them from offset_ns on,
    and the load of an output port."""
    nodes: tuple
    lines: object
    load: str


def run_phases(corner, circuit, phases, lines, head, inputs, outputs, slice_tail, settings,
               timeout_s, started=None, draws=None):
    """Runs the phases in turn and the resting cells' leakage, and returns
    the Outcome. slice_tail(offset_ns) is the last phase's analysis;
    settings holds step_ns, max_step_ns and the options line."""
    vdd = corner.vdd
    state = {}
    cpu = wall = 0.0
    checked = 0
    for index, phase in enumerate(phases[:-1]):
        name = f"counter_phase{index}"
        tail = state_tail(phase, corner.directory, name, *settings)
        deck = phase_deck(head, circuit, phase, index, state, inputs, outputs, vdd, tail, draws)
        timed = run_timed(corner, name, deck, timeout_s=timeout_s, started=started)
        cpu += timed.cpu_s
        wall += timed.wall_s
        raw = corner.directory / f"{name}.raw"
        if not raw.is_file():
            raise SimulationError(f"{name} wrote no {raw.name}")
        handed = read_raw(raw.read_text(errors="replace"))
        raw.unlink()
        state.update(handed)
        checked += check_handover(state, lines, {node for node in handed if node in lines},
                                  phase.end_ns, vdd)

    last = phases[-1]
    name = "counter_slice_phase"
    deck = phase_deck(head, circuit, last, len(phases) - 1, state, inputs, outputs, vdd,
                      [QUIET] + slice_tail(last.begin_ns), draws)
    timed = run_timed(corner, name, deck, timeout_s=timeout_s, started=started)
    cpu += timed.cpu_s
    wall += timed.wall_s
    results = timed.results

    resting = frozenset(range(len(circuit.instances))) - last.cells
    current = 0.0
    if resting:
        rest = run_timed(corner, "counter_rest", rest_deck(head, circuit, resting, state, inputs,
                                                           vdd, settings[2], draws),
                         timeout_s=timeout_s, started=started)
        cpu += rest.cpu_s
        wall += rest.wall_s
        (current,) = require(rest.results, ["rest_current"], "counter_rest")
    return Outcome(results=results, resting_current=current, phases=tuple(phases),
                   checked=checked, cpu_s=cpu, wall_s=wall)
