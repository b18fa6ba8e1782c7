#!/usr/bin/env python3
"""Output phase noise by source (estimate) from a params file, as a PNG."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise as nz  # noqa: E402


def single_sideband(density, f_out):
    """Output time-error density (s^2/Hz, one-sided) as L(f) in dBc/Hz at the output."""
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * np.asarray(density) / 2)


def plot(entry, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    grid = entry["grid"]
    total = np.zeros_like(grid)
    for name, density in entry["densities"].items():
        total += density
        axes.semilogx(grid, single_sideband(density, entry["f_out_hz"]),
                      label=f"{name} ({entry['rms_s'][name] * 1e12:.2f} ps)")
    axes.semilogx(grid, single_sideband(total, entry["f_out_hz"]), "k", linewidth=2,
                  label=f"simulated sources ({math.sqrt(sum(entry['rms_s'][n] ** 2 for n in entry['densities'])) * 1e12:.2f} ps)")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz), estimate")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_worst(params, result, path, run=""):
    """The plot at the output frequency of the worst jitter, titled with the corner and the run's name."""
    entry = next(b for b in result["budgets"] if b["f_out_hz"] == result["jitter_at_hz"])
    plot(entry, path, f"Rudnel phase noise by source at {entry['f_out_hz'] / 1e9:.3f} GHz, "
                      f"{params.get('corner', '?')}, model estimate {run}".strip())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("png")
    parser.add_argument("--run", default="", help="name of the run, for the title")
    options = parser.parse_args()
    params, result = nz.analyse_file(options.params, "plot_phase_noise")
    plot_worst(params, result, options.png, options.run)


if __name__ == "__main__":
    main()
