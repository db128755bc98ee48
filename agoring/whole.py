# ==============================================================================
# whole.py        Whole-circuit transient with the pair counter
# ==============================================================================
"""The macro at one trim code: bias generator, ring array and the pair
counter in Icarus through d_cosim, evaluating the four fixed pairs in turn."""

import re
import subprocess
from dataclasses import dataclass

from agoring import evaluation, waveform
from agoring.decks import (EDGE_PS, PAIRS, RINGS, frequency_lines, supply_sources, trim_sources,
                           vring_target)
from agoring.ngspice import ROOT, Session, SimulationError, parse, preamble, require

CLOCK_NS = 20.0
RESET_NS = 100.0
FIRST_START_NS = 400.0
# One evaluation takes the window and about 540 ns of settle, warm-up, drain
# and result around it.
SHORT_CYCLES = 128
LONG_CYCLES = 1024
EVALUATION_OVERHEAD_NS = 540.0
PIN_OHMS = 100.0
ENABLE_OHMS = 200.0
OUTPUT_LOAD = "20f"
PIN_LOAD = "2f"
FREQUENCY_DELAY_NS = 400.0
STOPPED_SPAN_NS = 2000.0
PAUSE_MARGIN_NS = 20.0
FREQUENCY_PERIODS = 40
SETTLED_FRACTION = 0.01
SETTLED_DRIFT_V = 1e-3
VRING_TOLERANCE_PCT = 1.0
VRING_FILE = "whole_vring.txt"
EDGE_COUNT = 4
STOPPED_RINGS = tuple(ring for ring in RINGS if ring not in PAIRS[0])

# The Icarus shim cannot step back when ngspice rejects a time step after the
# counter has advanced, and reports each case as a time reversal. Up to 50 ps
# (under 1% of the fastest ring's half period) is accepted and reported, and
# a miscounted edge would still show in the count check against frequency.
REVERSAL = re.compile(r"Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT_S = 50e-12

# Twice the longest whole-circuit run with every core busy: the short window's
# took up to 43 minutes at slow_cold in the CI run of commit 7ce55e7. The long
# window's run holds about 85 us of co-simulation, some seven times the short
# one's, and took over 30 minutes beside other runs.
RUN_TIMEOUT_S      = 5400
LONG_RUN_TIMEOUT_S = 7200

# The counter's sources, which Icarus compiles with the wrapper and Yosys
# synthesises alone. A .f file is an Icarus command file, such as the kit's
# cell models, and Yosys takes those cells from the Liberty instead.
RTL = [ROOT / "rtl" / "agoring_counter.sv", ROOT / "rtl" / "sky130_cells.f"]
COSIM_WRAPPER = ROOT / "bench" / "agoring_counter_cosim.sv"

# ------------------------------------------------------------------------------
# Counter interface
# ------------------------------------------------------------------------------
# Bit order of the wrapper's vectors, least significant first. ngspice ties the
# first node of a d_cosim vector to its most significant bit, so the instance
# lists them reversed.
INPUTS = (["clk", "rst_n", "start"] + [f"sel_a{bit}" for bit in range(3)]
          + [f"sel_b{bit}" for bit in range(3)] + ["test_mode"]
          + [f"ring{ring}" for ring in RINGS] + ["long_window"])
OUTPUTS = ([f"en{ring}" for ring in RINGS] + ["busy", "done", "error", "response"]
           + [f"count{bit}" for bit in range(12)])


def window_cycles(long_window):
    return LONG_CYCLES if long_window else SHORT_CYCLES


def start_spacing_ns(long_window=False):
    return window_cycles(long_window) * CLOCK_NS + EVALUATION_OVERHEAD_NS


def start_times_ns(long_window=False):
    return [FIRST_START_NS + index * start_spacing_ns(long_window) for index in range(len(PAIRS))]


def stop_ns(long_window=False):
    return start_times_ns(long_window)[-1] + start_spacing_ns(long_window)


def pwl(points, vdd):
    """A pin waveform from (time_ns, level) steps, with real edges."""
    values = ["0", f"{points[0][1] * vdd}"]
    level = points[0][1]
    for time_ns, new in points[1:]:
        if new == level:
            continue
        values += [f"{time_ns}n", f"{level * vdd}", f"{time_ns + EDGE_PS / 1000}n", f"{new * vdd}"]
        level = new
    return "pwl(" + " ".join(values) + ")"


def control_waveforms(long_window=False):
    """Steps of every control pin: reset, then one start for each pair.
    long_window is held for the whole run."""
    waves = {"rst_n": [(0, 0), (RESET_NS, 1)], "start": [(0, 0)], "test_mode": [(0, 0)],
             "long_window": [(0, int(long_window))]}
    for bit in range(3):
        waves[f"sel_a{bit}"] = [(0, 0)]
        waves[f"sel_b{bit}"] = [(0, 0)]

    half = CLOCK_NS / 2
    for (ring_a, ring_b), start in zip(PAIRS, start_times_ns(long_window)):
        for bit in range(3):
            waves[f"sel_a{bit}"].append((start - 2 * CLOCK_NS, (ring_a >> bit) & 1))
            waves[f"sel_b{bit}"].append((start - 2 * CLOCK_NS, (ring_b >> bit) & 1))
        waves["start"] += [(start - half, 1), (start + half, 0)]
    return waves


def icarus_sources(paths):
    arguments = []
    for path in paths:
        arguments += ["-c", str(path)] if path.suffix == ".f" else [str(path)]
    return arguments


def compile_counter(directory):
    target = directory / "agoring_counter.vvp"
    process = subprocess.run(
        ["iverilog", "-g2012", "-s", "agoring_counter_cosim", "-o", str(target)]
        + icarus_sources(RTL + [COSIM_WRAPPER]),
        capture_output=True, text=True)
    if process.returncode != 0:
        raise SimulationError(f"iverilog failed: {process.stderr.strip()}")
    return target

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def deck(corner, code, vvp, long_window=False):
    vdd = corner.vdd
    lines = [preamble(corner, "whole circuit with the pair counter")]
    lines += supply_sources(vdd, corner.vref)
    lines += trim_sources(vdd, code)

    # Clock and control pins
    period = f"{CLOCK_NS}n"
    width = f"{CLOCK_NS / 2 - EDGE_PS / 1000}n"
    lines.append(f"vclk clk_drive 0 pulse(0 {vdd} 0 {EDGE_PS}p {EDGE_PS}p {width} {period})")
    for pin, points in control_waveforms(long_window).items():
        if pin != "clk":
            lines.append(f"v{pin} {pin}_drive 0 {pwl(points, vdd)}")
    for pin in INPUTS:
        if pin.startswith("ring"):
            continue
        lines.append(f"r{pin} {pin}_drive {pin} {PIN_OHMS}")
        lines.append(f"c{pin} {pin} 0 {PIN_LOAD}")

    # Macro
    enables = " ".join(f"en{ring}" for ring in RINGS)
    outputs = " ".join(f"out{ring}" for ring in RINGS)
    lines.append(f"xtop vref t0 t1 t2 t3 {enables} {outputs} vdd 0 agoring_top")
    lines += [f"cinput{ring} out{ring} 0 {OUTPUT_LOAD}" for ring in RINGS]

    # Bridges and counter
    # One threshold, because a bridge input between two thresholds reads as X,
    # and Verilog counts both 0 to X and X to 1 as rising edges.
    inputs = " ".join(f"{pin}" if not pin.startswith("ring") else f"out{pin[4:]}" for pin in INPUTS)
    digital_in = " ".join(f"d_{pin}" for pin in INPUTS)
    msb_first_in = " ".join(f"d_{pin}" for pin in reversed(INPUTS))
    msb_first_out = " ".join(f"d_{pin}" for pin in reversed(OUTPUTS))
    lines += [
        f"abridge_in [{inputs}] [{digital_in}] bridge_in",
        f".model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        "rise_delay=10p fall_delay=10p)",
        f"acounter [{msb_first_in}] [{msb_first_out}] counter",
        f'.model counter d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=10p)',
    ]
    driven = " ".join(f"d_en{ring}" for ring in RINGS) + " d_busy d_done d_error d_response"
    analog = " ".join(f"en{ring}_drive" for ring in RINGS) + " busy done error response"
    lines += [
        f"abridge_out [{driven}] [{analog}] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE_PS}p t_fall={EDGE_PS}p)",
    ]
    lines += [f"renable{ring} en{ring}_drive en{ring} {ENABLE_OHMS}" for ring in RINGS]
    lines += [f"cstatus_{pin} {pin} 0 {PIN_LOAD}" for pin in ("busy", "done", "error", "response")]

    # XSPICE cuts trtol to 1, which makes the run about 40% longer. At trtol 7
    # the ring frequencies move by about 0.2%, well inside the two counts
    # allowed.
    lines += [".option xtrtol=7", ".option klu", ".end", ""]
    return "\n".join(lines)


def pause_ns(long_window=False):
    """Where the run pauses once the first pair's figures are all in."""
    return start_times_ns(long_window)[0] + FREQUENCY_DELAY_NS + STOPPED_SPAN_NS + PAUSE_MARGIN_NS


def run_commands(long_window=False):
    saved = " ".join(f"v(out{ring})" for ring in RINGS)
    return [f"save {saved} v(xtop.vbias) v(xtop.xbias.tap) v(xtop.vring) i(vsupply) "
            "i(vreference)",
            f"stop when time > {pause_ns(long_window)}n",
            f"tran 0.2n {stop_ns(long_window)}n"]


def pair_frequency_lines(index, vdd, long_window=False):
    """Measures of both rings of pair index, from FREQUENCY_DELAY_NS after
    its start."""
    start = start_times_ns(long_window)[index]
    lines = []
    for ring in PAIRS[index]:
        lines += frequency_lines(f"f_p{index}_r{ring}", f"out{ring}", vdd / 2, first=1,
                                 periods=FREQUENCY_PERIODS, delay_ns=start + FREQUENCY_DELAY_NS)
    return lines


def first_pair_commands(vdd, vref, long_window=False):
    """Measures of the settled bias, the first pair and the analog power,
    all inside the span before the pause."""
    first = start_times_ns(long_window)[0]
    lines = [
        f"meas tran vbias_start find v(xtop.vbias) at={first}n",
        f"meas tran vbias_early find v(xtop.vbias) at={first / 2}n",
        f"meas tran tap_start find v(xtop.xbias.tap) at={first}n",
        'echo "result vbias_start $&vbias_start"',
        'echo "result vbias_early $&vbias_early"',
        'echo "result tap_start $&tap_start"',
    ]
    lines += pair_frequency_lines(0, vdd, long_window)
    window_from = first + FREQUENCY_DELAY_NS
    window_to = window_from + STOPPED_SPAN_NS
    lines += edge_lines(vdd, first)
    lines += [f"meas tran stopped_r{ring} avg v(out{ring}) from={window_from}n to={window_to}n"
              for ring in STOPPED_RINGS]
    lines += [f'echo "result stopped_r{ring} $&stopped_r{ring}"' for ring in STOPPED_RINGS]
    lines += [
        f"meas tran supply_current avg i(vsupply) from={window_from}n to={window_to}n",
        f"meas tran reference_current avg i(vreference) from={window_from}n to={window_to}n",
        f"let supply_uw = -supply_current * {vdd} * 1e6",
        f"let reference_uw = -reference_current * {vref} * 1e6",
        'echo "result supply_uw $&supply_uw"',
        'echo "result reference_uw $&reference_uw"',
    ]
    return lines


def final_commands(vdd, long_window=False):
    """Measures of the other pairs, and vring written out."""
    lines = []
    for index in range(1, len(PAIRS)):
        lines += pair_frequency_lines(index, vdd, long_window)
    lines.append(f"wrdata {VRING_FILE} v(xtop.vring)")
    return lines


def edge_lines(vdd, start_ns):
    """Measures of the first pair's output edges: 10 to 90% rise and fall of
    EDGE_COUNT edges, the time high and the first rising edge after the start.
    Each level is searched from a quarter period ahead of its edge, because a
    search that starts inside the time step of an edge can miss or misplace
    the crossing."""
    half, low, high = (f"{share * vdd:.6g}" for share in (0.5, 0.1, 0.9))
    lines = []
    for ring in PAIRS[0]:
        key, node = f"p0_r{ring}", f"v(out{ring})"
        lines += [f"let {key}_ahead = f_{key}_first - 0.25 / f_{key}",
                  f"let {key}_behind = f_{key}_first + 0.25 / f_{key}"]
        for edge in range(1, EDGE_COUNT + 1):
            name = f"{key}_e{edge}"
            lines += [
                f"meas tran {name}_rise_low when {node}={low} rise={edge} td=$&{key}_ahead",
                f"meas tran {name}_rise_high when {node}={high} rise={edge} td=$&{key}_ahead",
                f"meas tran {name}_fall_high when {node}={high} fall={edge} td=$&{key}_behind",
                f"meas tran {name}_fall_low when {node}={low} fall={edge} td=$&{key}_behind",
                f"let {name}_rise = {name}_rise_high - {name}_rise_low",
                f"let {name}_fall = {name}_fall_low - {name}_fall_high",
                f'echo "result {name}_rise $&{name}_rise"',
                f'echo "result {name}_fall $&{name}_fall"',
            ]
        lines += [
            f"meas tran {key}_fall_half when {node}={half} fall=1 td=$&{key}_behind",
            f"meas tran {key}_wake when {node}={half} rise=1 td={start_ns}n",
            f"let {key}_high = {key}_fall_half - f_{key}_first",
            f"let {key}_wake_delay = {key}_wake - {start_ns}n",
            f'echo "result {key}_high $&{key}_high"',
            f'echo "result {key}_wake_delay $&{key}_wake_delay"',
        ]
    return lines

# ------------------------------------------------------------------------------
# Run and judge
# ------------------------------------------------------------------------------


def vring_at_windows(waves, windows, target):
    """Worst error of vring from its target where a window opens, in percent."""
    if not windows:
        raise SimulationError("no counting window opened")
    times, values = waves
    return max(abs(waveform.value_at(times, values, window.t_ns * 1e-9) / target - 1.0) * 100.0
               for window in windows)


def check_windows(windows, evaluations, long_window=False):
    """One window for each evaluation, opened between its start and its end."""
    if len(windows) != len(PAIRS):
        raise SimulationError(f"{len(windows)} counting windows for {len(PAIRS)} pairs")
    for index, (window, record) in enumerate(zip(windows, evaluations)):
        if (window.sel_a, window.sel_b) != PAIRS[index]:
            raise SimulationError(f"window {index} of ({window.sel_a},{window.sel_b}) where "
                                  f"{PAIRS[index]} was due")
        if not start_times_ns(long_window)[index] < window.t_ns < record.t_ns:
            raise SimulationError(f"window {index} opened at {window.t_ns} ns, outside its "
                                  f"evaluation")


def first_pair_edges(results):
    """Frequency, mean 10 to 90% rise and fall, time high and the delay of
    the first rising edge after the start, of each ring of the first pair."""
    edges = {}
    for ring in PAIRS[0]:
        key = f"p0_r{ring}"
        frequency, high, wake = require(results, [f"f_{key}", f"{key}_high", f"{key}_wake_delay"],
                                        "whole")
        ramps = {}
        for direction in ("rise", "fall"):
            times = require(results, [f"{key}_e{edge}_{direction}"
                                      for edge in range(1, EDGE_COUNT + 1)], "whole")
            if min(times) <= 0:
                raise SimulationError(f"ring {ring} has a {direction} time of {min(times):.4g} s")
            ramps[direction] = sum(times) / len(times)
        edges[ring] = {"frequency": frequency, "rise": ramps["rise"], "fall": ramps["fall"],
                       "high": high, "wake": wake}
    return edges


def stopped_levels(results):
    """Output level of each ring that the first pair leaves stopped."""
    return dict(zip(STOPPED_RINGS, require(results, [f"stopped_r{ring}" for ring in STOPPED_RINGS],
                                           "whole")))


@dataclass(frozen=True)
class Function:
    verdict: evaluation.Verdict
    supply_uw: float
    reference_uw: float
    edges: dict
    stopped: dict
    window_s: float

    @property
    def analog_uw(self):
        """The analog macro's power from vdd and vref."""
        return self.supply_uw + self.reference_uw


@dataclass(frozen=True)
class FirstPair:
    """What the counter's own run needs from the whole circuit: the first
    pair's edges, the stopped rings' levels and where the window opens."""
    edges: dict
    stopped: dict
    window_s: float


def first_window_s(log, long_window=False):
    windows = evaluation.read_windows(log)
    if not windows:
        raise SimulationError("no counting window opened before the pause")
    return (windows[0].t_ns - start_times_ns(long_window)[0]) * 1e-9


def merged(early, late):
    twice = sorted(set(early) & set(late))
    if twice:
        raise SimulationError(f"whole: {', '.join(twice[:5])} measured twice")
    return {**early, **late}


def run_function(corner, code, long_window=False, first_pair=None):
    """The whole circuit over the four fixed pairs, at the short window or
    with long_window held high. The run pauses once the first pair's
    figures are in, and first_pair, if given, is called there with them."""
    vvp = compile_counter(corner.directory)
    name = "whole"
    (corner.directory / VRING_FILE).unlink(missing_ok=True)
    timeout = LONG_RUN_TIMEOUT_S if long_window else RUN_TIMEOUT_S
    text = deck(corner, code, vvp, long_window)
    with Session(corner, name, text, timeout_s=timeout, tolerated=REVERSAL) as session:
        session.send(run_commands(long_window))
        early = parse(session.send(first_pair_commands(corner.vdd, corner.vref, long_window)),
                      name, session.log_path, REVERSAL)
        if first_pair is not None:
            log = session.log_path.read_text(errors="replace")
            first_pair(FirstPair(edges=first_pair_edges(early), stopped=stopped_levels(early),
                                 window_s=first_window_s(log, long_window)))
        session.send(["delete all", "resume"])
        late = parse(session.send(final_commands(corner.vdd, long_window)), name,
                     session.log_path, REVERSAL)
    results = merged(early, late)
    log = (corner.directory / f"{name}.log").read_text(errors="replace")
    reversals = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(log)]
    if reversals:
        largest = max(reversals)
        print(f"note: {len(reversals)} co-simulation time reversals, largest {largest * 1e12:.2f} ps")
        if largest > REVERSAL_LIMIT_S:
            raise SimulationError(f"co-simulation time reversal of {largest * 1e12:.1f} ps")

    vbias, early_bias, tap = require(results, ["vbias_start", "vbias_early", "tap_start"], name)
    if abs(vbias - tap) > SETTLED_FRACTION * tap or abs(vbias - early_bias) > SETTLED_DRIFT_V:
        raise SimulationError(
            f"bias not settled before the first start: vbias {vbias:.4f} V, "
            f"{early_bias:.4f} V earlier, tap {tap:.4f} V")

    frequencies = {}
    for index, pair in enumerate(PAIRS):
        keys = [f"f_p{index}_r{ring}" for ring in pair]
        frequencies.update(zip(pair, require(results, keys, name)))

    # A missing image only draws a warning from the co-simulation shim.
    if "mismatched XSPICE/co-simulator" in log:
        raise SimulationError("the pair counter image did not load")
    evaluations = evaluation.read_evaluations(log)
    if len(evaluations) != len(PAIRS):
        raise SimulationError(f"{len(evaluations)} evaluations for {len(PAIRS)} pairs")
    starts = start_times_ns(long_window) + [stop_ns(long_window)]
    for index, record in enumerate(evaluations):
        if record.t_ns >= starts[index + 1]:
            raise SimulationError(f"evaluation {index} ended at {record.t_ns} ns, after the next start")

    verdict = evaluation.judge(PAIRS, evaluations, frequencies,
                               window_cycles(long_window) * CLOCK_NS * 1e-9)
    supply_uw, reference_uw = require(results, ["supply_uw", "reference_uw"], name)

    # vring where each window opens
    windows = evaluation.read_windows(log)
    check_windows(windows, evaluations, long_window)
    times, columns = waveform.read_wrdata(corner.directory / VRING_FILE, ["v(xtop.vring)"])
    target = vring_target(corner.vref)
    worst = vring_at_windows((times, columns["v(xtop.vring)"]), windows, target)
    print(f"note: vring within {worst:.3f}% of {target:.4f} V where each window opens")
    if worst > VRING_TOLERANCE_PCT:
        raise SimulationError(f"vring is {worst:.2f}% from its target where a window opens, "
                              f"over {VRING_TOLERANCE_PCT}%")
    return Function(verdict=verdict, supply_uw=supply_uw, reference_uw=reference_uw,
                    edges=first_pair_edges(results), stopped=stopped_levels(results),
                    window_s=(windows[0].t_ns - start_times_ns(long_window)[0]) * 1e-9)
