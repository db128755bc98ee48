# ==============================================================================
# waveform.py        Edges and levels of written ngspice waveforms
# ==============================================================================
import bisect
import math
from dataclasses import dataclass
from pathlib import Path

# A rising edge counts only once the output has fallen below a quarter of its
# swing since the last one, so ripple around mid-level never counts twice.
ARMING_FRACTION = 0.25
THRESHOLD_FRACTION = 0.5


class WaveformError(ValueError):
    """A waveform or a count that a bench must not use."""

# ------------------------------------------------------------------------------
# Written data
# ------------------------------------------------------------------------------


def read_wrdata(path, names):
    """Time and one column per name, from wrdata with one scale and names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path.name} was not written")
    rows = path.read_text(errors="replace").splitlines()
    if not rows:
        raise WaveformError(f"{path.name} is empty")

    header = [word.lower() for word in rows[0].split()]
    expected = ["time"] + [name.lower() for name in names]
    if header != expected:
        raise WaveformError(f"{path.name} holds {header}, not {expected}")

    times = []
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path.name} line {number} is garbled: {row.strip()!r}") from None
        if len(values) != len(expected) or not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path.name} line {number} is garbled: {row.strip()!r}")
        if times and values[0] < times[-1]:
            raise WaveformError(f"{path.name} line {number} steps back in time")
        times.append(values[0])
        for column, value in zip(columns, values[1:]):
            column.append(value)

    if len(times) < 2:
        raise WaveformError(f"{path.name} holds fewer than two points")
    return times, dict(zip(names, columns))


def value_at(times, values, time):
    """Linear interpolation; a time outside the data raises."""
    if not times or not times[0] <= time <= times[-1]:
        raise WaveformError(f"no data at {time:.4g} s")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    before, after = index - 1, index
    share = (time - times[before]) / (times[after] - times[before])
    return values[before] + share * (values[after] - values[before])

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------


def rising_edges(times, values, swing):
    """Times at which the signal rises through half of swing."""
    if not swing > 0:
        raise WaveformError(f"swing {swing!r} must be positive")
    arming = ARMING_FRACTION * swing
    threshold = THRESHOLD_FRACTION * swing
    edges = []
    armed = False
    for index, value in enumerate(values):
        if value <= arming:
            armed = True
        elif armed and value >= threshold:
            before = values[index - 1]
            start = times[index - 1]
            edges.append(start + (threshold - before) * (times[index] - start) / (value - before))
            armed = False
    return edges


def window_frequency(edges, start, length):
    """Mean frequency from the first to the last edge inside a window."""
    inside = [edge for edge in edges if start <= edge <= start + length]
    if len(inside) < 2:
        raise WaveformError(f"{len(inside)} edges in the {length * 1e9:.0f} ns window from "
                            f"{start * 1e9:.0f} ns, too few for a frequency")
    return (len(inside) - 1) / (inside[-1] - inside[0])

# ------------------------------------------------------------------------------
# Sized counting runs
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Counting:
    """Edges skipped and periods counted from start on, in runs sized from
    the expected period and bounded by the slowest period that is accepted."""

    start: float
    skip: int
    periods: int
    margin: float
    slowest_period: float

    @property
    def edges_needed(self):
        return self.skip + self.periods + 1

    def counted(self, edges):
        return [edge for edge in edges if edge >= self.start]

    def length(self, period):
        return self.start + self.edges_needed * period * self.margin

    def frequency(self, edges):
        """The frequency over the counted periods, or None with too few edges."""
        counted = self.counted(edges)
        if len(counted) < self.edges_needed:
            return None
        period = (counted[self.skip + self.periods] - counted[self.skip]) / self.periods
        if period > self.slowest_period:
            raise WaveformError(f"period {period * 1e9:.2f} ns is slower than the bound of "
                                f"{self.slowest_period * 1e9:.2f} ns")
        return 1.0 / period

    def next_period(self, edges, period):
        """The period to size the next run from, after a run that saw too few
        edges. Raises when the ring is slower than the bound."""
        if period >= self.slowest_period:
            raise WaveformError(f"too few edges in a run sized for the bound of "
                                f"{self.slowest_period * 1e9:.2f} ns")
        counted = self.counted(edges)
        if len(counted) >= 2:
            estimate = (counted[-1] - counted[0]) / (len(counted) - 1)
        else:
            estimate = self.slowest_period
        if estimate > self.slowest_period:
            raise WaveformError(f"period {estimate * 1e9:.2f} ns is slower than the bound of "
                                f"{self.slowest_period * 1e9:.2f} ns")
        return min(max(estimate, period * self.margin), self.slowest_period)
