#!/usr/bin/env python3
# ==============================================================================
# array_plots.py        Drift and supply plots of the extracted array
# ==============================================================================
"""Generates doc/plots/array_drift.png and doc/plots/pair_supply.png.

Run after `signoff run signoff/agoring.toml` (or `signoff sim` of the trim and
supply benches). Each run folder's command.log holds the rings' frequencies
as note lines."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = pathlib.Path("build/signoff/agoring/spec")
CORNERS = ("tt", "slow_cold", "fast_hot")
PAIRS = ((0, 1), (2, 3), (4, 5), (6, 7))
LINE = re.compile(r"^note: at (\S+) (C|V) the rings run at ((?:\S+ ){7}\S+) MHz$")


def read_rows(path, unit):
    """{condition: [f0 .. f7]} from one run's command.log."""
    rows = {}
    for line in path.read_text().split("\n"):
        match = LINE.match(line)
        if match and match.group(2) == unit:
            rows[float(match.group(1))] = [float(value) for value in match.group(3).split()]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two conditions with eight rings")
    return rows


def drift_plot(runs, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        rows = read_rows(runs / "trim" / f"{corner}_sample_1" / "command.log", "C")
        temps = sorted(rows)
        for ring in range(8):
            drift = [(rows[temp][ring] / rows[27.0][ring] - 1) * 100 for temp in temps]
            axis.plot(temps, drift, linewidth=1, label=f"ring {ring}")
        axis.axhline(5, color="grey", linewidth=0.8, linestyle=":")
        axis.axhline(-5, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(corner)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("f(T) / f(27 C) - 1 (%)")
    axes[0].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def supply_plot(runs, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        rows = read_rows(runs / "supply" / f"{corner}_sample_1" / "command.log", "V")
        supplies = sorted(rows)
        for ring_a, ring_b in PAIRS:
            difference = [(rows[v][ring_a] - rows[v][ring_b]) / ((rows[v][ring_a] + rows[v][ring_b]) / 2)
                          * 100 for v in supplies]
            axis.plot(supplies, difference, marker="o", linewidth=1, label=f"({ring_a},{ring_b})")
        axis.set_title(corner)
        axis.set_xlabel("vdd (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("pair difference (%)")
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS)
    parser.add_argument("--plots", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    args = parser.parse_args()
    try:
        drift_plot(args.runs, args.plots / "array_drift.png")
        supply_plot(args.runs, args.plots / "pair_supply.png")
    except (OSError, ValueError, KeyError) as error:
        sys.exit(str(error))
    print(f"wrote {args.plots / 'array_drift.png'} and {args.plots / 'pair_supply.png'}")


if __name__ == "__main__":
    main()
