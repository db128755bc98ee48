# ==============================================================================
# decks.py        Deck pieces shared by the command benches
# ==============================================================================
import math

from agoring import evaluation

PAIRS = ((0, 1), (2, 3), (4, 5), (6, 7))
RINGS = range(8)
MACROS = range(2)

# The kit scales every mismatch draw by mismatch_factor, and ngspice keeps the
# last value given to a parameter, so this line after the header gives the
# nominal array at the same corner.
MISMATCH_OFF = ".param mismatch_factor=0"


# ------------------------------------------------------------------------------
# Timing and drive
# ------------------------------------------------------------------------------
# A ring that is enabled loads vring with a step of current, so counting starts
# SETTLE_NS after the enable, once the regulator has recovered.
ENABLE_NS = 5.0
SETTLE_NS = 200.0
SKIP_EDGES = 2
PERIODS = 10
STEP_NS = 0.2
SOURCE_OHMS = 1000.0
EDGE_PS = 100.0
INPUT_LOAD = "20f"

# The regulator's divider sets vring to vref times 79/60.
VRING_RATIO = 79 / 60

# ------------------------------------------------------------------------------
# Estimated wiring of the schematic reference ring
# ------------------------------------------------------------------------------
# The drawn cells hold kit devices only, so the schematic reference ring gets
# its wire loads here. Each value is the total capacitance of that node of ring
# 0 in the capacitance-only extraction of the drawn array (layout/agoring_array.py,
# `signoff extract signoff/agoring_array.toml agoring_array`), rounded to
# 0.01 fF, with coupling to static nets taken to ground.
RING_LOADS = (
    ("node1", "1.18f"),
    ("node2", "1.17f"),
    ("node3", "1.17f"),
    ("node4", "1.17f"),
    ("back",  "0.87f"),
    ("loop",  "0.89f"),
    ("nand",  "0.02f"),
)
TAP_LOAD = "5.58f"
BUFFER_MID_LOAD = "0.96f"
BUFFER_OUT_LOAD = "0.74f"


def vring_target(vref):
    return vref * VRING_RATIO


def reference_ring_loads(ring, tap, buffer, out):
    """Estimated wire loads of one schematic ring and its output buffer."""
    lines = [f"cwire_{node} {ring}.{node} 0 {value}" for node, value in RING_LOADS]
    lines.append(f"cwire_tap {tap} 0 {TAP_LOAD}")
    lines.append(f"cwire_mid {buffer}.mid 0 {BUFFER_MID_LOAD}")
    lines.append(f"cwire_out {out} 0 {BUFFER_OUT_LOAD}")
    return lines

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------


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


def enable_source(name, select=None):
    """An enable that rises to the supply's own level, whatever it is altered to.

    With select, the enable also follows v(select), a 0 or 1 level that a
    session alters to choose the rings of the next run."""
    rise = f"min(max((time - {ENABLE_NS}n) / {EDGE_PS}p, 0), 1)"
    gate = f" * v({select})" if select else ""
    return [
        f"b{name} {name}_drive 0 v = v(vdd_pad) * {rise}{gate}",
        f"r{name} {name}_drive {name} {SOURCE_OHMS}",
    ]


def alter_code(code, vdd):
    return [f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0.0}" for bit in range(4)]

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------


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
