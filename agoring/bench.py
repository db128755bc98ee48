# ==============================================================================
# bench.py        Command benches: trim, supply and function
# ==============================================================================
"""Command benches that need the picked trim code. Each one runs the trim
search on the schematic reference ring first, because benches share no
results, and then simulates the array or the whole circuit at that code."""

import math
import sys

from agoring import evaluation, trim
from agoring.ngspice import SimulationError, corner_from_environment, preamble, require, run

CODES = range(16)
COLD_C = -40.0
HOT_C = 125.0
DRIFT_TEMPS_C = (-40.0, 0.0, 27.0, 85.0, 125.0)
SUPPLY_V = (1.62, 1.98)
PAIRS = ((0, 1), (2, 3), (4, 5), (6, 7))
RINGS = range(8)

# ------------------------------------------------------------------------------
# Frequency measurement
# ------------------------------------------------------------------------------
# Edges counted after the enable rises. A ring slower than the bound gives no
# edge SKIP + PERIODS and the run fails, so a stopped ring never reads as a count.
ENABLE_NS = 5.0
SKIP_EDGES = 2
PERIODS = 10
BOUND_NS = 600.0
SOURCE_OHMS = 1000.0
EDGE_PS = 100.0


def trim_sources(vdd, code):
    """Trim pins driven from static levels through a driver resistance."""
    lines = []
    for bit in range(4):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"vtrim{bit} trim{bit}_drive 0 dc {level}")
        lines.append(f"rtrim{bit} trim{bit}_drive t{bit} {SOURCE_OHMS}")
    return lines


def supply_sources(vdd, vref):
    return [
        f"vsupply vdd_pad 0 dc {vdd}",
        "rsupply vdd_pad vdd 0.5",
        f"vreference vref_pad 0 dc {vref}",
        "rreference vref_pad vref 100",
    ]


def enable_source(name):
    """An enable that rises to the supply's own level, whatever it is altered to."""
    rise = f"min(max((time - {ENABLE_NS}n) / {EDGE_PS}p, 0), 1)"
    return [
        f"b{name} {name}_drive 0 v = v(vdd_pad) * {rise}",
        f"r{name} {name}_drive {name} {SOURCE_OHMS}",
    ]


def alter_code(code, vdd):
    return [f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0.0}" for bit in range(4)]


def frequency_lines(key, node, half, first=SKIP_EDGES, periods=PERIODS, delay_ns=None):
    """Measures and echoes one ring frequency under a unique key, counting
    rising edges from the start or from delay_ns on."""
    after = "" if delay_ns is None else f" td={delay_ns}n"
    return [
        f"meas tran {key}_first when v({node})={half} rise={first}{after}",
        f"meas tran {key}_last when v({node})={half} rise={first + periods}{after}",
        f"let {key} = {periods} / ({key}_last - {key}_first)",
        f'echo "result {key} $&{key}"',
    ]


def count_of(frequency_hz):
    return math.floor(frequency_hz * evaluation.WINDOW_S)

# ------------------------------------------------------------------------------
# Reference ring for the trim search
# ------------------------------------------------------------------------------


def reference_ring_counts(corner, points, name):
    """Counts of the schematic reference ring at (temperature, code) points.

    The ring runs with the real DAC, op-amp and beta multiplier, and with its
    own output buffer and the counter's input load."""
    lines = [preamble(corner, "reference ring for the trim search")]
    lines += supply_sources(corner.vdd, corner.vref)
    lines += trim_sources(corner.vdd, 0)
    lines += enable_source("en")
    lines += [
        "xbias vref t0 t1 t2 t3 vbias vdd 0 agoring_bias",
        "xring en vbias ring vdd 0 agoring_ring",
        "xbuffer ring out vdd 0 agoring_outbuf",
        "cinput out 0 20f",
        ".control",
        "save v(out)",
    ]
    half = corner.vdd / 2
    keys = []
    for temp, code in points:
        key = f"f_{'m' if temp < 0 else 'p'}{abs(int(temp))}_c{code}"
        keys.append(key)
        lines.append(f"set temp = {temp}")
        lines += alter_code(code, corner.vdd)
        lines.append(f"tran 0.2n {BOUND_NS}n")
        lines += frequency_lines(key, "out", half)
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    results = run(corner, name, "\n".join(lines))
    return [count_of(value) for value in require(results, keys, name)]


def trim_search(corner):
    """Production trim on the reference ring: all codes cold, then the search hot."""
    cold_counts = reference_ring_counts(corner, [(COLD_C, code) for code in CODES], "trim_cold")
    stored = trim.first_insertion(lambda code: cold_counts[code], CODES)

    def measure_hot(code):
        return reference_ring_counts(corner, [(HOT_C, code)], f"trim_hot_c{code}")[0]

    return trim.second_insertion(stored, measure_hot)

# ------------------------------------------------------------------------------
# Array at the picked code
# ------------------------------------------------------------------------------


def array_frequencies(corner, code, conditions, name):
    """Frequencies of all eight rings of the array, every ring enabled, at
    each (temperature, supply) condition; returns one list per condition."""
    lines = [preamble(corner, "array at the picked code")]
    lines += supply_sources(corner.vdd, corner.vref)
    lines += trim_sources(corner.vdd, code)
    lines += enable_source("en")
    enables = " ".join("en" for _ in RINGS)
    outputs = " ".join(f"out{ring}" for ring in RINGS)
    lines.append(f"xtop vref t0 t1 t2 t3 {enables} {outputs} vdd 0 agoring_top")
    lines += [f"cinput{ring} out{ring} 0 20f" for ring in RINGS]
    lines += [".control", "save " + " ".join(f"v(out{ring})" for ring in RINGS)]

    keys = []
    for index, (temp, vdd) in enumerate(conditions):
        lines.append(f"set temp = {temp}")
        lines.append(f"alter vsupply dc = {vdd}")
        lines += alter_code(code, vdd)
        lines.append(f"tran 0.2n {BOUND_NS}n")
        row = []
        for ring in RINGS:
            key = f"f_k{index}_r{ring}"
            row.append(key)
            lines += frequency_lines(key, f"out{ring}", vdd / 2)
        keys.append(row)
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    results = run(corner, name, "\n".join(lines))
    return [require(results, row, name) for row in keys]


def temperature_drift_pct(rows, temps):
    """Largest |f(T)/f(27 C) - 1| of any ring, in percent."""
    reference = rows[temps.index(27.0)]
    worst = 0.0
    for row in rows:
        for frequency, nominal in zip(row, reference):
            worst = max(worst, abs(frequency / nominal - 1.0) * 100.0)
    return worst


def pair_shift_pp(low, high):
    """Largest change of a fixed pair's fractional difference between supplies."""
    worst = 0.0
    for ring_a, ring_b in PAIRS:
        def fraction(row):
            return (row[ring_a] - row[ring_b]) / ((row[ring_a] + row[ring_b]) / 2) * 100.0
        worst = max(worst, abs(fraction(high) - fraction(low)))
    return worst

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------


def bench_trim(corner):
    picked = trim_search(corner)
    rows = array_frequencies(corner, picked.code,
                             [(temp, corner.vdd) for temp in DRIFT_TEMPS_C], "array_drift")
    print(f"code = {picked.code}")
    print(f"drift_pct = {temperature_drift_pct(rows, list(DRIFT_TEMPS_C)):.4f}")


def bench_supply(corner):
    picked = trim_search(corner)
    low, high = array_frequencies(corner, picked.code,
                                  [(corner.temp, vdd) for vdd in SUPPLY_V], "array_supply")
    print(f"code = {picked.code}")
    print(f"pair_shift_pp = {pair_shift_pp(low, high):.4f}")


def bench_function(corner):
    from agoring import whole
    picked = trim_search(corner)
    verdict, power_uw = whole.run_function(corner, picked.code)
    for fault in verdict.faults:
        print(f"fault: {fault}")
    print(f"code = {picked.code}")
    print(f"bit_errors = {verdict.bit_errors}")
    print(f"decided_pairs = {verdict.decided_pairs}")
    print(f"power_uw = {power_uw:.3f}")


BENCHES = {"trim": bench_trim, "supply": bench_supply, "function": bench_function}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m agoring.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](corner_from_environment())
    except (SimulationError, trim.TrimError, evaluation.EvaluationError) as failure:
        print(f"{argv[0]} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
