#!/usr/bin/env python3
"""Cold-start plot of a model run: output frequency error over 64 reference cycles, and vctrl.

Usage: python3 model/plot_model.py RECORDS.txt OUT.png [--title TEXT]
RECORDS.txt is a cold-start record file that model/runner.py leaves in the run folder.
"""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    options = parser.parse_args()
    match = re.search(r"coldstart_(\d+)_", os.path.basename(options.records))
    if not match:
        print(f"{options.records}: not a cold-start record file", file=sys.stderr)
        return 1
    frac = int(match.group(1))
    data = runner.read_records(options.records, ["time_s", "out_cycles", "vctrl_v", "band", "code", "locked",
                                                 "error_s", "pairs"])
    ends, errors = runner.window_errors_ppm(data["time_s"], data["out_cycles"], runner.target_out(frac))
    running = data["out_cycles"] > 0

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(ends * 1e6, np.clip(errors, -2000, 2000), lw=0.8)
    top.axhline(10, color="grey", lw=0.5, ls="--")
    top.axhline(-10, color="grey", lw=0.5, ls="--")
    top.set_yscale("symlog", linthresh=10)
    top.set_ylabel("output error, 64-cycle mean (ppm)")
    bottom.plot(data["time_s"][running] * 1e6, data["vctrl_v"][running], lw=0.8, label="vctrl")
    locked = data["locked"] > 0
    if np.any(locked):
        bottom.axvline(data["time_s"][locked][0] * 1e6, color="grey", lw=0.5, ls=":", label="locked")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from reset (us)")
    bottom.legend(loc="lower right", fontsize=8)
    top.set_title(options.title or f"cold start to {runner.target_out(frac) / 1e9:.5f} GHz (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
