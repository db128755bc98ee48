# ==============================================================================
# convergence.py        Ring frequency against ngspice's largest step
# ==============================================================================
"""Two schematic rings, each with its output buffer and the counter's input
load, each on its own ideal vring and vbias, so that nothing couples them
(the uncoupled control). Ring b's loop carries an added load. Each ring is
run alone and both together at every largest step and tolerance setting,
and the setting chosen is the coarsest at which a ring's frequency moves by
less than MOVE_PCT to the next finer step and the pair run together keeps
its alone difference within CONTROL_PP."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from agoring.decks import EDGE_PS, INPUT_LOAD, MISMATCH_OFF, reference_ring_loads, vring_target
from agoring.ngspice import SimulationError, preamble, require, run_timed

STEPS_NS   = (0.2, 0.1, 0.05, 0.02, 0.01)
TOLERANCES = {"default": "", "tight": ".option reltol=1e-4 trtol=1"}
LOADS_F    = (0.05e-15, 0.3e-15)

# A ring runs SETTLE_NS before its frequency is taken over PERIODS periods,
# each shorter than PERIOD_NS (11.0 ns at tt).
SETTLE_NS = 100.0
PERIODS   = 100
PERIOD_NS = 13.0

# echo prints six digits, so the span of the periods is printed less a round
# OFFSET_NS, which leaves a microsecond's span resolved to about a femtosecond.
OFFSET_NS = PERIODS * 10.0

# The DAC's tap at code 8, a fraction of vref, near the middle of the window.
BIAS_SHARE = 213 / 240

MOVE_PCT   = 0.005
CONTROL_PP = 0.005

# Runs side by side, one ngspice thread each.
WORKERS = 4


@dataclass(frozen=True)
class Case:
    step_ns: float
    tolerance: str
    rings: tuple
    load_f: float

    @property
    def name(self):
        rings = "".join(self.rings)
        return (f"conv_{self.tolerance}_{self.step_ns * 1000:g}ps_{rings}"
                f"_{self.load_f * 1e18:g}af")


def deck(corner, case, stop_ns):
    vdd = corner.vdd
    vring = vring_target(corner.vref)
    lines = [preamble(corner, f"uncoupled rings, {case.name}"), MISMATCH_OFF,
             f"vsupply vdd 0 dc {vdd}"]
    for ring in case.rings:
        lines += [f"v{ring}ring {ring}_vring 0 dc {vring}",
                  f"v{ring}bias {ring}_vbias 0 dc {corner.vref * BIAS_SHARE}",
                  f"v{ring}en {ring}_en 0 pwl(0 0 5n 0 {5 + EDGE_PS / 1000}n {vring})",
                  f"x{ring}ring {ring}_en {ring}_vbias {ring}_ring {ring}_vring 0 agoring_ring",
                  f"x{ring}buffer {ring}_ring {ring}_out {ring}_vring vdd 0 agoring_outbuf",
                  f"c{ring}input {ring}_out 0 {INPUT_LOAD}"]
        lines += [line.replace("cwire_", f"cwire_{ring}_")
                  for line in reference_ring_loads(f"x{ring}ring", f"{ring}_ring",
                                                   f"x{ring}buffer", f"{ring}_out")]
    if "b" in case.rings:
        lines.append(f"cadded xbring.loop 0 {case.load_f:.4g}")
    lines += [TOLERANCES[case.tolerance], ".option klu", ".control",
              "save " + " ".join(f"v({ring}_out)" for ring in case.rings),
              f"tran {case.step_ns}n {stop_ns:g}n 0 {case.step_ns}n"]
    half = vdd / 2
    for ring in case.rings:
        lines += [f"meas tran {ring}_first when v({ring}_out)={half} rise=1 td={SETTLE_NS}n",
                  f"meas tran {ring}_last when v({ring}_out)={half} rise={PERIODS + 1} "
                  f"td={SETTLE_NS}n",
                  f"let {ring}_excess = ({ring}_last - {ring}_first) * 1e9 - {OFFSET_NS:g}",
                  f'echo "result {ring}_excess $&{ring}_excess"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cases():
    every = []
    for tolerance in TOLERANCES:
        for step in STEPS_NS:
            every.append(Case(step, tolerance, ("a",), 0.0))
            for load in LOADS_F:
                every.append(Case(step, tolerance, ("b",), load))
                every.append(Case(step, tolerance, ("a", "b"), load))
    return every


def run_case(corner, case, stop_ns):
    timed = run_timed(corner, case.name, deck(corner, case, stop_ns), timeout_s=3600)
    keys = [f"{ring}_excess" for ring in case.rings]
    values = [PERIODS / ((excess + OFFSET_NS) * 1e-9)
              for excess in require(timed.results, keys, case.name)]
    for value in values:
        if not (math.isfinite(value) and value > 0):
            raise SimulationError(f"{case.name}: ring frequency {value}")
    return dict(zip(case.rings, values)), timed.cpu_s


def change_pct(reference, value):
    """value's change from reference, in percent."""
    return (value / reference - 1.0) * 100.0


@dataclass(frozen=True)
class Setting:
    """The figures of one step and tolerance."""
    step_ns: float
    tolerance: str
    alone: dict
    together: dict
    cpu_s: float

    def control_pp(self, load):
        alone = change_pct(self.alone[("a", 0.0)], self.alone[("b", load)])
        pair = self.together[load]
        return abs(change_pct(pair["a"], pair["b"]) - alone)

    def worst_control_pp(self):
        return max(self.control_pp(load) for load in LOADS_F)

    def moved_pct(self, finer):
        """Largest move of a ring's frequency alone to the finer setting."""
        return max(abs(change_pct(finer.alone[key], value)) for key, value in self.alone.items())


def settings(results):
    """Setting of each step and tolerance from {case: (frequencies, cpu_s)}."""
    found = {}
    for case, (frequencies, cpu) in results.items():
        key = (case.tolerance, case.step_ns)
        entry = found.setdefault(key, {"alone": {}, "together": {}, "cpu": 0.0})
        entry["cpu"] += cpu
        if len(case.rings) == 1:
            ring = case.rings[0]
            entry["alone"][(ring, case.load_f if ring == "b" else 0.0)] = frequencies[ring]
        else:
            entry["together"][case.load_f] = frequencies
    return {key: Setting(key[1], key[0], entry["alone"], entry["together"], entry["cpu"])
            for key, entry in found.items()}


def choose(table):
    """The coarsest setting whose frequencies move by less than MOVE_PCT to
    the next finer step and whose control holds, and its two figures; None
    when no setting qualifies."""
    best = None
    for tolerance in TOLERANCES:
        steps = sorted((step for (kind, step) in table if kind == tolerance), reverse=True)
        for coarse, fine in zip(steps, steps[1:]):
            setting = table[(tolerance, coarse)]
            moved = setting.moved_pct(table[(tolerance, fine)])
            control = setting.worst_control_pp()
            if moved < MOVE_PCT and control < CONTROL_PP:
                candidate = (coarse, setting.cpu_s, tolerance, moved, control)
                if best is None or (candidate[0], -candidate[1]) > (best[0], -best[1]):
                    best = candidate
                break
    return best


def bench(corner):
    stop_ns = SETTLE_NS + (PERIODS + 3) * PERIOD_NS
    every = cases()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda case: run_case(corner, case, stop_ns), every))
    table = settings(dict(zip(every, runs)))
    for (tolerance, step), setting in sorted(table.items(), key=lambda item: (item[0][0],
                                                                               -item[0][1])):
        finer = [other for (kind, other) in table if kind == tolerance and other < step]
        moved = (f"{setting.moved_pct(table[(tolerance, max(finer))]):.4f}%"
                 if finer else "finest")
        print(f"note: {tolerance} tolerances, largest step {step * 1000:g} ps: ring a "
              f"{setting.alone[('a', 0.0)] / 1e6:.4f} MHz, b with "
              + ", ".join(f"{load * 1e15:g} fF {change_pct(setting.alone[('a', 0.0)], setting.alone[('b', load)]):+.4f}%"
                          for load in LOADS_F)
              + f" alone; control {setting.worst_control_pp():.4f} pp; "
              f"move to the next finer step {moved}; {setting.cpu_s:.1f} CPU-s")
    chosen = choose(table)
    if chosen is None:
        raise SimulationError("no step and tolerance meets the convergence criteria")
    step, cpu, tolerance, moved, control = chosen
    print(f"note: chosen: {tolerance} tolerances at a largest step of {step * 1000:g} ps")
    print(f"step_ps = {step * 1000:g}")
    print(f"moved_pct = {moved:.5f}")
    print(f"control_pp = {control:.5f}")
