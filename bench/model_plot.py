#!/usr/bin/env python3
# ==============================================================================
# model_plot.py        Inter-die distance histogram of the model's dies
# ==============================================================================
"""Generates doc/plots/model_distance.png.

Run after `signoff run signoff/agoring.toml` (or `signoff sim` of the model
bench). The model bench writes the population that it drew its dies from to
model_population.json in its run folder; this script draws the same dies with
the same seeds, so its mean inter-die distance is that run's uniqueness."""

import argparse
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from agoring import model  # noqa: E402

RUN = pathlib.Path("build/signoff/agoring/spec/model/tt_sample_1")
POPULATION = "model_population.json"


def intra_die_distances(enrolled, bits):
    """Each die's share of its bits that flip against enrolment."""
    return np.mean(np.asarray(bits) != np.asarray(enrolled), axis=1)


def distance_plot(run, out):
    population = model.load_population(run / POPULATION)
    result = model.evaluations(model.draw_dies(population), model.LONG_WINDOW_S,
                               population.noise_counts["long"])
    inter = model.inter_die_distances(result.enrolled)
    swept = {key: intra_die_distances(result.enrolled, bits)
             for key, bits in result.swept.items()}
    worst, condition = max((float(np.mean(intra)), key) for key, intra in swept.items())
    intra = swept[condition]

    figure, axis = plt.subplots(figsize=(6, 3))
    edges = np.linspace(0.0, 1.0, 57)
    axis.hist(inter, bins=edges, density=True, color="tab:blue", alpha=0.7,
              label=f"inter-die, {len(inter)} pairs, mean {np.mean(inter):.4f}")
    axis.hist(intra, bins=edges, density=True, color="tab:red", alpha=0.7,
              label=f"intra-die at {condition[0]:g} C, {condition[1]:g} V, every bit, "
                    f"mean {worst:.4f}")
    axis.axvspan(0.45, 0.55, color="grey", alpha=0.15, label="uniqueness limits")
    axis.set_xlabel("fractional Hamming distance (56 select codes, 1024-cycle window)")
    axis.set_ylabel("density")
    axis.set_yscale("log")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    return float(np.mean(inter)), condition, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", type=pathlib.Path, default=RUN)
    parser.add_argument("--plots", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    args = parser.parse_args()
    out = args.plots / "model_distance.png"
    try:
        mean, condition, worst = distance_plot(args.run, out)
    except (OSError, model.ModelError) as error:
        sys.exit(str(error))
    print(f"wrote {out}: mean inter-die distance {mean:.4f}, worst intra-die mean {worst:.4f} "
          f"at {condition[0]:g} C and {condition[1]:g} V")


if __name__ == "__main__":
    main()
