# ==============================================================================
# routed_counter.py        Routed pair counter on Magic-extracted cells
# ==============================================================================
"""The counter as the OpenROAD flow routed it, on cells that Magic extracts
from the kit's layouts, with each routed net's capacitance from the SPEF."""

import argparse
import importlib.util
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from agoring.counter_power import (LIBRARY, SUPPLY_PINS, TOP, Netlist, PortBit, check_ports,
                                   kit_file, read_subcircuits, tool)
from agoring.decks import EDGE_PS, MISMATCH_OFF
from agoring.ngspice import ROOT, Corner, SimulationError, require, run, statements
from agoring.phases import Circuit, Instance

FLOW_SCRIPT = ROOT / "flow" / "run_flow.py"
BLACKBOX    = "sky130_fd_sc_hd__blackbox.v"
MAGIC_RC    = ("libs.tech", "magic", "sky130A.magicrc")

MAGIC_TIMEOUT_S = 600
YOSYS_TIMEOUT_S = 300

# Node names that the subcircuit keeps for itself or that ngspice reserves.
RESERVED_NODES = {"0", "gnd", "vpwr", "vgnd"}
CONSTANT_BITS  = {"0": "vgnd", "1": "vpwr"}


@dataclass(frozen=True)
class RoutedCounter:
    netlist: Netlist
    library: Path
    spef: Path
    flow: object
    cells: int
    capacitors: int
    wire_farads: float
    nodes: int

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------


def flow_module():
    """flow/run_flow.py, which is a script and no package module."""
    name = "agoring_run_flow"
    if name not in sys.modules:
        if not FLOW_SCRIPT.is_file():
            raise SimulationError(f"{FLOW_SCRIPT} is missing")
        spec = importlib.util.spec_from_file_location(name, FLOW_SCRIPT)
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


def route(directory):
    """Runs the flow in directory/flow and returns its result."""
    module = flow_module()
    try:
        result = module.run_flow(Path(directory) / "flow")
    except module.FlowError as failure:
        raise SimulationError(f"flow: {failure}") from None
    for path in (result.verilog, result.spef):
        if not path.is_file():
            raise SimulationError(f"the flow wrote no {path.name}")
    return result

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------


def extraction_script(cells):
    """One Magic session that extracts every cell into cell.spice."""
    lines = []
    for cell in cells:
        lines += [f"load {cell}", "select top cell", "extract all", "ext2spice lvs",
                  "ext2spice cthresh 0", f"ext2spice -o {cell}.spice"]
    return "\n".join(lines + ["quit -noprompt", ""])


def extract_cells(directory, cells):
    """Magic's netlist of every cell, by name."""
    root = os.environ.get("PDK_ROOT")
    rc_file = Path(root or "", "sky130A", *MAGIC_RC)
    if not root or not rc_file.is_file():
        raise SimulationError(f"{rc_file} is missing")
    cells = sorted(cells)
    work = Path(directory) / "cells"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    for cell in cells:
        shutil.copy(kit_file("mag", f"{cell}.mag"), work / f"{cell}.mag")

    (work / "extract.tcl").write_text(extraction_script(cells))
    try:
        process = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc_file),
                                  "extract.tcl"], cwd=work, capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"magic ran past {MAGIC_TIMEOUT_S} s") from None
    (work / "extract.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise SimulationError(f"magic exited with {process.returncode}, see {work / 'extract.log'}")

    extracted = {}
    for cell in cells:
        path = work / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"magic did not extract {cell}")
        extracted[cell] = path.read_text(errors="replace")
    return extracted


def read_extracted(text, cell):
    """Pins and body of the one subcircuit in Magic's netlist of cell."""
    pins = None
    body = []
    closed = False
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if pins is not None or len(words) < 2 or words[1] != cell:
                raise SimulationError(f"magic's {cell} holds subcircuit {words[1:2]}")
            pins = words[2:]
        elif keyword == ".ends":
            if pins is None or closed:
                raise SimulationError(f"magic's {cell} has a stray .ends")
            closed = True
        elif pins is None or closed:
            raise SimulationError(f"magic's {cell} has a line outside its subcircuit: {statement}")
        else:
            body.append(statement)
    if pins is None or not closed:
        raise SimulationError(f"magic's netlist of {cell} holds no whole subcircuit")
    return pins, body


def kit_order(cell, pins, kit_pins):
    if len(set(pins)) != len(pins) or set(pins) != set(kit_pins):
        raise SimulationError(f"magic's {cell} has pins {' '.join(pins)}, the kit's "
                              f"{' '.join(kit_pins)}")
    return list(kit_pins)


def cell_library(extracted, kit):
    """Every extracted cell as a subcircuit on the kit's pins, in the kit's
    order. kit maps each cell to its pins as read_subcircuits gives them."""
    lines = ["* sky130_fd_sc_hd cells extracted by Magic from the kit's layouts"]
    for cell in sorted(extracted):
        if cell not in kit:
            raise SimulationError(f"cell {cell} has no subcircuit in the kit's SPICE")
        pins, body = read_extracted(extracted[cell], cell)
        order = kit_order(cell, pins, kit[cell][0])
        lines += [f".subckt {cell} {' '.join(order)}", *body, f".ends {cell}"]
    return "\n".join(lines + [""])

# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------
CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12}
HEADER_KEYWORDS = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION",
                   "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT",
                   "*C_UNIT", "*R_UNIT", "*L_UNIT"}
NET_SECTIONS = {"*CONN", "*CAP", "*RES", "*INDUC"}
NET_ENTRY = re.compile(r"^(\*[IP]\s|\d)")


@dataclass(frozen=True)
class Spef:
    design: str
    farads: dict


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(text):
    """Each D_NET's total capacitance in farads, by its unescaped name."""
    design = None
    unit = None
    names = {}
    farads = {}
    section = None
    net = None

    def resolve(token):
        if re.fullmatch(r"\*\d+", token):
            if token not in names:
                raise SimulationError(f"SPEF net {token} is not in the name map")
            return names[token]
        return unescape(token)

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("//"):
            continue
        keyword = words[0]
        where = f"SPEF line {number}"

        # Inside a net
        if net is not None:
            if keyword == "*END":
                net = None
            elif keyword in NET_SECTIONS or NET_ENTRY.match(line.strip()):
                pass
            else:
                raise SimulationError(f"{where}: {line.strip()!r} inside net {net}")
            continue

        # Sections and header
        if keyword in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = keyword
        elif keyword == "*D_NET":
            if unit is None:
                raise SimulationError(f"{where}: a net before *C_UNIT")
            if len(words) != 3:
                raise SimulationError(f"{where}: unreadable *D_NET {line.strip()!r}")
            net = resolve(words[1])
            try:
                value = float(words[2])
            except ValueError:
                raise SimulationError(f"{where}: capacitance {words[2]!r} of {net}") from None
            if not math.isfinite(value) or value < 0:
                raise SimulationError(f"{where}: capacitance {words[2]} of {net}")
            if net in farads:
                raise SimulationError(f"{where}: net {net} appears twice")
            farads[net] = value * unit
            section = None
        elif keyword in HEADER_KEYWORDS:
            if section is not None:
                raise SimulationError(f"{where}: {keyword} after the header")
            if keyword == "*DESIGN":
                design = line.split(None, 1)[1].strip().strip('"') if len(words) > 1 else ""
            elif keyword == "*C_UNIT":
                if unit is not None:
                    raise SimulationError(f"{where}: a second *C_UNIT")
                try:
                    multiplier = float(words[1])
                    unit = multiplier * CAPACITANCE_UNITS[words[2].upper()]
                except (IndexError, ValueError, KeyError):
                    raise SimulationError(f"{where}: unread unit {line.strip()!r}") from None
                if len(words) != 3 or not multiplier > 0:
                    raise SimulationError(f"{where}: unread unit {line.strip()!r}")
        elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", keyword) and len(words) == 2:
            if keyword in names:
                raise SimulationError(f"{where}: {keyword} is mapped twice")
            names[keyword] = unescape(words[1])
        elif section in ("*PORTS", "*POWER_NETS", "*GROUND_NETS") and not keyword.startswith("*"):
            pass
        elif section == "*PORTS" and re.fullmatch(r"\*\d+", keyword):
            pass
        else:
            raise SimulationError(f"{where}: unread line {line.strip()!r}")

    if net is not None:
        raise SimulationError(f"SPEF ends inside net {net}")
    if unit is None:
        raise SimulationError("SPEF has no *C_UNIT")
    if not farads:
        raise SimulationError("SPEF holds no *D_NET")
    return Spef(design=design, farads=farads)

# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------


def read_gates(directory, verilog):
    """Yosys's JSON of the routed Verilog, with every kit cell as a black box.
    The kit's black boxes hold the physical cells as well, which the Liberty
    leaves out."""
    blackbox = kit_file("verilog", BLACKBOX)
    output = Path(directory) / "routed_gates.json"
    output.unlink(missing_ok=True)
    script = Path(directory) / "routed_read.ys"
    script.write_text("\n".join([f"read_verilog -lib {blackbox}", f"read_verilog {verilog}",
                                 f"hierarchy -check -top {TOP}", f"write_json {output}", ""]))
    log = Path(directory) / "routed_read.log"
    try:
        process = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-s", str(script)],
                                 cwd=directory, env=dict(os.environ, TMPDIR="/tmp"),
                                 capture_output=True, text=True, timeout=YOSYS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"yosys ran past {YOSYS_TIMEOUT_S} s") from None
    if process.returncode != 0 or not output.is_file():
        raise SimulationError(f"yosys could not read {Path(verilog).name}: "
                              f"{(process.stderr or process.stdout).strip()[-500:]}")
    try:
        return json.loads(output.read_text())["modules"]
    except (ValueError, KeyError):
        raise SimulationError("unreadable Yosys JSON of the routed netlist") from None


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_names(module):
    """The public names of every bit, a bus bit written as name[index]."""
    names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        if net.get("upto"):
            raise SimulationError(f"net {name} is declared with an ascending range")
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                names.setdefault(bit, []).append(name if len(bits) == 1
                                                 else f"{name}[{offset + index}]")
    return names


def routed_subcircuit(modules, library, spef):
    """The routed counter as one subcircuit on library's cells, with a
    capacitor to vgnd on every routed net. library maps a cell to its pins
    and transistor count. Returns the text, the ports and the counts."""
    try:
        module = modules[TOP]
        ports_of = module["ports"]
        cells = module["cells"]
        names = bit_names(module)
    except (KeyError, TypeError):
        raise SimulationError(f"the routed netlist has no module {TOP}") from None

    # Nets named after the SPEF
    by_name = {}
    for bit, aliases in names.items():
        for name in aliases:
            by_name[name] = bit
    wire = {}
    for net, value in spef.farads.items():
        if net not in by_name:
            raise SimulationError(f"SPEF net {net} is not in the routed netlist")
        bit = by_name[net]
        if bit in wire:
            raise SimulationError(f"SPEF nets {wire[bit][0]} and {net} are one net")
        wire[bit] = (net, value)

    # Ports
    ports = []
    nodes = {}
    ties = []
    for name, port in ports_of.items():
        width = len(port["bits"])
        offset = module["netnames"].get(name, {}).get("offset", 0)
        for index, bit in enumerate(port["bits"]):
            port_bit = PortBit(name, offset + index, width, port["direction"])
            if port_bit.direction not in ("input", "output"):
                raise SimulationError(f"port {name} is an {port_bit.direction}")
            ports.append(port_bit)
            if bit in CONSTANT_BITS:
                ties.append((port_bit.node, CONSTANT_BITS[bit]))
            elif bit in nodes:
                raise SimulationError(f"ports {nodes[bit]} and {port_bit.node} are one net")
            else:
                nodes[bit] = port_bit.node

    def node(bit):
        if bit in CONSTANT_BITS:
            return CONSTANT_BITS[bit]
        if not isinstance(bit, int):
            raise SimulationError(f"a cell pin is tied to {bit!r}")
        if bit not in nodes:
            name = wire[bit][0] if bit in wire else (names.get(bit) or [f"bit{bit}"])[0]
            nodes[bit] = node_name(name)
        return nodes[bit]

    # Cells on the kit's pin order
    body = []
    instances_of = []
    driven = set()
    loads = set()
    terminals = {bit: 1 for bit in nodes}
    instances = transistors = 0
    for instance, cell in sorted(cells.items()):
        kind = cell["type"]
        if kind not in library:
            raise SimulationError(f"cell {kind} of {instance} has no subcircuit")
        box = modules.get(kind, {}).get("ports")
        if box is None:
            raise SimulationError(f"cell {kind} of {instance} has no black box")
        connections = dict(cell.get("connections", {}))
        kit_pins, count = library[kind]
        order = []
        outputs = set()
        for pin in kit_pins:
            if pin in connections:
                bits = connections.pop(pin)
                if len(bits) != 1:
                    raise SimulationError(f"pin {pin} of {instance} has {len(bits)} bits")
                order.append(node(bits[0]))
                if box[pin]["direction"] == "output":
                    outputs.add(order[-1])
                if isinstance(bits[0], int):
                    (driven if box[pin]["direction"] == "output" else loads).add(bits[0])
                    terminals[bits[0]] = terminals.get(bits[0], 0) + 1
            elif pin in SUPPLY_PINS:
                order.append(SUPPLY_PINS[pin])
            elif pin in box and box[pin]["direction"] == "output":
                order.append(node_name(f"{instance}_{pin}_open"))
                outputs.add(order[-1])
            else:
                raise SimulationError(f"pin {pin} of {instance} ({kind}) is not connected")
        if connections:
            raise SimulationError(f"pins {sorted(connections)} of {kind} are not in its "
                                  "subcircuit")
        instances += 1
        transistors += count
        body.append(f"x{node_name(instance)} {' '.join(order)} {kind}")
        instances_of.append(Instance(f"x{node_name(instance)}", kind, tuple(order),
                                     frozenset(outputs) - set(CONSTANT_BITS.values())))
    if not instances:
        raise SimulationError(f"{TOP} holds no cell")

    # A SPEF net must reach a cell or a port, or its capacitor would float.
    for bit, (net, _) in wire.items():
        if not terminals.get(bit):
            raise SimulationError(f"SPEF net {net} reaches no cell or port")

    # Every node and instance name once, in ngspice's lower case
    port_bits = {bit for port in ports_of.values() for bit in port["bits"]}
    inner = [name for bit, name in nodes.items() if bit not in port_bits]
    opens = [word for line in body for word in line.split()[1:-1] if word.endswith("_open")]
    node_names = [bit.node for bit in ports] + inner + opens
    for names_of_kind in (node_names, [line.split()[0] for line in body]):
        folded = Counter(name.lower() for name in names_of_kind)
        clash = {name for name, count in folded.items() if count > 1}
        clash |= set(folded) & RESERVED_NODES if names_of_kind is node_names else set()
        if clash:
            raise SimulationError(f"routed names collide once made SPICE names: "
                                  f"{sorted(clash)[:5]}")

    # A net with one terminal, such as an unused cell output, has no wire.
    for bit in sorted(driven | loads):
        if bit not in wire and terminals[bit] > 1:
            raise SimulationError(f"routed net {node(bit)} has no SPEF net")
    for bit in sorted(loads - driven):
        if not any(nodes[bit] == port.node and port.direction == "input" for port in ports):
            raise SimulationError(f"net {nodes[bit]} reaches cells and has no driver")

    # Wire capacitance
    capacitors = []
    total = 0.0
    for bit, (net, value) in sorted(wire.items(), key=lambda item: node(item[0])):
        total += value
        if value > 0:
            capacitors.append(f"cwire_{node(bit)} {node(bit)} vgnd {value:.6g}")
    body += capacitors
    body += [f"vtie_{port} {port} {rail} dc 0" for port, rail in ties]

    header = " ".join(bit.node for bit in ports)
    lines = [f"* {TOP} as routed, on extracted cells, with the SPEF's net capacitance",
             f".subckt {TOP}_cells {header} vpwr vgnd", *body, f".ends {TOP}_cells", ""]
    counts = {"instances": instances, "transistors": transistors, "capacitors": len(capacitors),
              "farads": total, "nodes": len(node_names) + 2}
    aliases = {name: nodes[bit] for bit, names_of_bit in names.items() if bit in nodes
               for name in names_of_bit}
    circuit = Circuit(instances=tuple(instances_of),
                      wires={node(bit): value for bit, (_, value) in wire.items()},
                      ties=tuple(ties), aliases=aliases)
    return "\n".join(lines), tuple(ports), counts, circuit

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------


def routed_netlist(directory, flow=None):
    """Runs the flow in directory unless flow holds its result, extracts the
    cells it uses and writes the counter's subcircuit. The extracted cells
    must be given to counter_power.simulate as its cell library."""
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    flow = flow or route(directory)

    modules = read_gates(directory, flow.verilog)
    used = sorted({cell["type"] for cell in modules.get(TOP, {}).get("cells", {}).values()})
    kit = read_subcircuits(kit_file("spice", f"{LIBRARY}.spice").read_text(errors="replace"))
    for cell in used:
        if cell not in kit:
            raise SimulationError(f"cell {cell} has no subcircuit in the kit's SPICE")
    library_path = directory / "cells_extracted.spice"
    library_text = cell_library(extract_cells(directory, used), kit)
    library_path.write_text(library_text)
    library = read_subcircuits(library_text)

    spef = read_spef(flow.spef.read_text(errors="replace"))
    if spef.design != TOP:
        raise SimulationError(f"the SPEF is of design {spef.design!r}, not {TOP}")
    text, ports, counts, circuit = routed_subcircuit(modules, library, spef)
    check_ports(ports)
    path = directory / "counter_routed.spice"
    path.write_text(text)
    netlist = Netlist(verilog=flow.verilog, spice=path, cells=path, ports=ports,
                      instances=counts["instances"], transistors=counts["transistors"],
                      circuit=circuit)
    return RoutedCounter(netlist=netlist, library=library_path, spef=flow.spef, flow=flow,
                         cells=len(used), capacitors=counts["capacitors"],
                         wire_farads=counts["farads"], nodes=counts["nodes"])

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Magic writes sizes in microns and areas in square microns, which the kit's
# scale option of 1u reads as the kit's own w=650000u does. One inverter's
# pull-down on the extraction must match the kit's cell SPICE.
SIZE_CELL      = "sky130_fd_sc_hd__inv_1"
SIZE_TOLERANCE = 0.02
SIZE_PINS      = {"A": "high", "VGND": "0", "VNB": "0", "VPB": "high", "VPWR": "high"}


def renamed_cell(text, cell, name):
    """One subcircuit of a library under another name."""
    lines = []
    inside = False
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            if inside:
                statement = " ".join([".subckt", name, *words[2:]])
        if inside:
            lines.append(f".ends {name}" if keyword == ".ends" else statement)
        if keyword == ".ends":
            inside = False
    if not lines:
        raise SimulationError(f"no subcircuit {cell} in the extracted cells")
    return "\n".join(lines + [""])


def size_deck(corner, kit_library, extracted, pins):
    lines = ["* kit cell SPICE against the extraction of one inverter",
             f".include {corner.header}", MISMATCH_OFF, f".include {kit_library}",
             f".include {extracted}", f"vhigh high 0 dc {corner.vdd}"]
    for kind, name in (("kit", SIZE_CELL), ("extracted", f"{SIZE_CELL}_extracted")):
        nodes = " ".join(SIZE_PINS.get(pin, f"drain_{kind}") for pin in pins)
        lines += [f"v{kind} drain_{kind} 0 dc {corner.vdd}", f"x{kind} {nodes} {name}"]
    lines += [".control", "op", "let kit_current = -i(vkit)",
              "let extracted_current = -i(vextracted)",
              'echo "result kit_current $&kit_current"',
              'echo "result extracted_current $&extracted_current"', ".endc", ".end", ""]
    return "\n".join(lines)


def check_sizes(corner, library):
    """Pull-down currents of the kit's inverter and of its extraction."""
    kit_library = kit_file("spice", f"{LIBRARY}.spice")
    pins = read_subcircuits(kit_library.read_text(errors="replace"))[SIZE_CELL][0]
    extracted = corner.directory / f"{SIZE_CELL}_extracted.spice"
    corner.directory.mkdir(parents=True, exist_ok=True)
    extracted.write_text(renamed_cell(Path(library).read_text(), SIZE_CELL,
                                      f"{SIZE_CELL}_extracted"))
    results = run(corner, "routed_sizes", size_deck(corner, kit_library, extracted, pins))
    kit, cell = require(results, ["kit_current", "extracted_current"], "routed_sizes")
    if not kit > 0 or abs(cell / kit - 1.0) > SIZE_TOLERANCE:
        raise SimulationError(f"the extracted {SIZE_CELL} pulls down {cell * 1e6:.2f} uA, the "
                              f"kit's cell SPICE {kit * 1e6:.2f} uA")
    return kit, cell

def prepare_routed(corner):
    """The routed counter as the function bench's transistor run takes it,
    flowed and extracted in the run's own folder."""
    from agoring.counter_power import Prepared

    routed = routed_netlist(corner.directory / "routed")
    kit, cell = check_sizes(corner, routed.library)
    built_from = (f"routed by the flow, on Magic's extraction of its {routed.cells} cell types "
                  f"with their junctions and {routed.capacitors} capacitors, "
                  f"{routed.wire_farads * 1e12:.3f} pF of it routed wire from the SPEF; "
                  f"the extracted inv_1 pulls down {cell * 1e6:.1f} uA against the kit "
                  f"SPICE's {kit * 1e6:.1f} uA")
    return Prepared(netlist=routed.netlist, cell_library=routed.library, spef=routed.spef,
                    built_from=built_from)


# ------------------------------------------------------------------------------
# Held in reset
# ------------------------------------------------------------------------------
# A short run with clk and two rings running and rst_n low shows that the
# deck loads and converges, and that every output rests low.
RESET_RUN_NS   = 50.0
RESET_RING_NS  = 10.0
RESET_RINGS    = (0, 1)
RESET_STEP_NS  = 0.2
RESET_MAX_NS   = 2.0
RESET_LOAD     = "2f"
RESET_CLOCK_NS = 20.0


def reset_deck(corner, routed):
    vdd = corner.vdd
    netlist = routed.netlist
    lines = ["* routed pair counter held in reset", f".include {corner.header}",
             f".include {routed.library}", f".include {netlist.cells}",
             f"vcounter vpwr 0 dc {vdd}"]

    # Inputs and loads
    for bit in netlist.ports:
        node = bit.node
        if bit.direction == "output":
            lines.append(f"c{node} {node} 0 {RESET_LOAD}")
        elif bit.name == "clk":
            half = RESET_CLOCK_NS / 2 - EDGE_PS / 1000
            lines.append(f"v{node} {node} 0 pulse(0 {vdd} 0 {EDGE_PS}p {EDGE_PS}p {half}n "
                         f"{RESET_CLOCK_NS}n)")
        elif bit.name == "ring_out" and bit.index in RESET_RINGS:
            half = RESET_RING_NS / 2 - EDGE_PS / 1000
            lines.append(f"v{node} {node} 0 pulse(0 {vdd} {bit.index}n {EDGE_PS}p {EDGE_PS}p "
                         f"{half}n {RESET_RING_NS}n)")
        else:
            lines.append(f"v{node} {node} 0 dc 0")
    nodes = " ".join(bit.node for bit in netlist.ports)
    lines.append(f"xcounter {nodes} vpwr 0 {TOP}_cells")

    # Analysis
    outputs = [bit.node for bit in netlist.ports if bit.direction == "output"]
    lines += [".option klu bypass=1", ".control",
              "save i(vcounter) " + " ".join(f"v({node})" for node in outputs),
              f"tran {RESET_STEP_NS}n {RESET_RUN_NS + 1.0}n 0 {RESET_MAX_NS}n",
              f"meas tran counter_current avg i(vcounter) from={RESET_RUN_NS / 2}n "
              f"to={RESET_RUN_NS}n",
              'echo "result counter_current $&counter_current"']
    for node in outputs:
        lines += [f"meas tran level_{node} find v({node}) at={RESET_RUN_NS}n",
                  f'echo "result level_{node} $&level_{node}"']
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines), outputs


def reset_run(corner, routed):
    """The counter's supply current in reset and its CPU time."""
    text, outputs = reset_deck(corner, routed)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = run(corner, "routed_reset", text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    levels = require(results, [f"level_{node}" for node in outputs], "routed_reset")
    for node, level in zip(outputs, levels):
        if level > 0.1 * corner.vdd:
            raise SimulationError(f"output {node} at {level:.3f} V in reset")
    (current,) = require(results, ["counter_current"], "routed_reset")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return -current, cpu

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="routed counter on extracted cells")
    parser.add_argument("directory", type=Path)
    parser.add_argument("--header", type=Path, required=True, help="the kit's header at tt")
    parser.add_argument("--flow", type=Path, help="a finished flow's folder, reused")
    arguments = parser.parse_args()

    directory = arguments.directory.resolve()
    flow = None
    if arguments.flow:
        results = arguments.flow.resolve() / "results" / flow_module().DESIGN
        flow = argparse.Namespace(verilog=results / "6_final.v", spef=results / "6_final.spef")
    started = time.monotonic()
    routed = routed_netlist(directory, flow)
    built = time.monotonic() - started

    corner = Corner(name="tt", process="tt", vdd=1.8, temp=27.0, vref=1.2, seed=0,
                    directory=directory / "runs", header=arguments.header.resolve(),
                    netlist=routed.netlist.cells)
    kit, extracted = check_sizes(corner, routed.library)
    current, cpu = reset_run(corner, routed)
    print(f"cells {routed.cells} kinds, {routed.netlist.instances} instances, "
          f"{routed.netlist.transistors} transistors")
    print(f"wires {routed.capacitors} capacitors, {routed.wire_farads * 1e12:.3f} pF, "
          f"{routed.nodes} nodes")
    print(f"built in {built:.1f} s")
    print(f"inverter pull-down {kit * 1e6:.2f} uA on the kit's SPICE, "
          f"{extracted * 1e6:.2f} uA extracted")
    print(f"reset run {current * 1e6:.2f} uA from vpwr, {cpu:.1f} s CPU")


if __name__ == "__main__":
    main()
