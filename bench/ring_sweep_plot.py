#!/usr/bin/env python3
# ==============================================================================
# ring_sweep_plot.py        Generates doc/plots/ring_sweep.png from the sweep
# ==============================================================================
"""Generates doc/plots/ring_sweep.png from the tables of the ring sweep.

Run after `signoff sim signoff/agoring.toml ring_sweep --corner
tt,slow_cold,fast_hot`. Each corner's run folder holds ring_sweep.txt.
"""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = pathlib.Path("build/signoff/agoring.sim.ring_sweep/spec/ring_sweep")
CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPERATURES = (-40, 27, 125)
COLUMNS = ["vbias", "temp", "freq_mhz", "power_uw"]


def read_table(path):
    """Return {temperature: [(vbias, freq_mhz), ...]} sorted by bias."""
    lines = path.read_text().split("\n")
    if lines[0].split() != COLUMNS:
        raise ValueError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    curves = {temp: [] for temp in TEMPERATURES}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} fields")
        vbias, temp, freq = float(fields[0]), float(fields[1]), float(fields[2])
        if not all(math.isfinite(x) for x in (vbias, temp, freq)) or freq <= 0:
            raise ValueError(f"{path}:{number}: bad value")
        if int(temp) not in curves or temp != int(temp):
            raise ValueError(f"{path}:{number}: unexpected temperature {temp}")
        curves[int(temp)].append((vbias, freq))
    for temp, points in curves.items():
        if len(points) < 2:
            raise ValueError(f"{path}: fewer than two points at {temp} C")
        points.sort()
    return curves


def dac_window(path=pathlib.Path("spice/agoring_dac.spice"), vref=1.2, units=240):
    """Taps of code 0 and code 15, read from the first-level switches of the
    DAC's tree: xg0_0l takes code 0 and xg0_7h code 15."""
    taps = {}
    for line in path.read_text().split("\n"):
        fields = line.split()
        if fields and fields[0] in ("xg0_0ln", "xg0_7hn"):
            taps[fields[0]] = int(fields[1].lstrip("s")) * vref / units
    if len(taps) != 2:
        raise ValueError(f"{path}: no switches of codes 0 and 15")
    return taps["xg0_0ln"], taps["xg0_7hn"]


def flat_bias(curves):
    """Bias where f(-40) equals f(125), by linear interpolation, or None."""
    cold = dict(curves[-40])
    hot = dict(curves[125])
    common = sorted(set(cold) & set(hot))
    for low, high in zip(common, common[1:]):
        below = cold[low] - hot[low]
        above = cold[high] - hot[high]
        if below < 0 <= above:
            return low + below / (below - above) * (high - low)
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS,
                        help="folder that holds one run folder a corner")
    parser.add_argument("--out", type=pathlib.Path,
                        default=pathlib.Path("doc/plots/ring_sweep.png"))
    args = parser.parse_args()

    tables = {}
    for corner in CORNERS:
        path = args.runs / corner / "ring_sweep.txt"
        if not path.is_file():
            sys.exit(f"missing {path}")
        try:
            tables[corner] = read_table(path)
        except ValueError as error:
            sys.exit(str(error))

    try:
        window = dac_window()
    except (OSError, ValueError) as error:
        sys.exit(str(error))

    # Frequency against bias
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3), sharey=True)
    styles = {-40: ("tab:blue", "-"), 27: ("black", "--"), 125: ("tab:red", "-")}
    for axis, corner in zip(axes, CORNERS):
        for temp in TEMPERATURES:
            bias, freq = zip(*tables[corner][temp])
            color, line = styles[temp]
            axis.plot(bias, freq, color=color, linestyle=line, linewidth=1,
                      label=f"{temp} C")
        axis.axvspan(*window, color="tab:green", alpha=0.08, linewidth=0)
        flat = flat_bias(tables[corner])
        if flat is not None:
            axis.axvline(flat, color="grey", linewidth=0.8)
            axis.text(flat, 0.03, f" {flat:.3f} V", color="grey", fontsize=7,
                      transform=axis.get_xaxis_transform())
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vbias (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("ring frequency (MHz)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left")
    figure.tight_layout()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
