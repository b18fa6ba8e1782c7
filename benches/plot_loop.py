"""Draw doc/loop_lock_tt.png from a loop bench run folder (default: the tt run)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_cycles  # noqa: E402
import loop_run  # noqa: E402
import loop_standin  # noqa: E402
import measure as wv  # noqa: E402

RUN = "build/signoff/rudnel.sim.loop/spec/loop/tt"


def pairs(table, refd, div, enable, vdd=1.2):
    t = table["time"]
    start = wv.crossings(t, table[enable], vdd / 2, "rise")
    if len(start) == 0:
        raise wv.MeasureError("the PFD never turned on")
    return loop_run.pair_errors(wv.crossings(t, table[refd], vdd / 2, "rise"),
                            wv.crossings(t, table[div], vdd / 2, "rise"), start[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=RUN)
    parser.add_argument("--out", default="doc/loop_lock_tt.png")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    settle = wv.read_table(os.path.join(args.run, "settle.txt"))
    lock = wv.read_table(os.path.join(args.run, "lock.txt"))
    times, errors = pairs(settle, "v(refd)", "v(div)", "v(pfd_en)")
    lock_times, lock_errors = pairs(lock, "v(xtop.refd)", "v(div)", "v(pfd_en)")
    # the settling run steps its reference once it has held: the logic's line in its log says when
    with open(os.path.join(args.run, "settle.log"), errors="replace") as handle:
        stepped_at = loop_standin.step_time(handle.read())
    if stepped_at is None:
        raise wv.MeasureError("the settling run took no phase step")
    stepped = loop_standin.step_index(times, errors, stepped_at)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 7.8), dpi=100,
                                                 gridspec_kw={"height_ratios": [3, 2, 2]})
    top.plot(times * 1e6, errors * 1e12, linewidth=0.8, marker=".", markersize=2)
    top.axhspan(-20, 20, color="0.85", zorder=0, label="within 20 ps")
    top.set_ylabel("div - refd (ps)")
    top.set_xlabel("time (us)")
    top.axvline(stepped_at * 1e6, color="0.4", linestyle="--", linewidth=0.8, label="reference step")
    top.set_title(f"Settling run, {args.corner}: oscillator and dividers stood in", fontsize=10)
    top.legend(loc="upper right", fontsize=8)
    deviation = loop_standin.step_deviation(errors, stepped)[:loop_standin.STEP_COMPARED]
    shown = slice(stepped - 2 * loop_run.PHASES, None)
    cycles = np.arange(len(errors))[shown] - stepped
    middle.plot(cycles, errors[shown] * 1e12, linewidth=0.6, color="0.6", label="per cycle")
    means = loop_standin.group_means(deviation)
    middle.plot(np.arange(len(means)) * loop_run.PHASES + (loop_run.PHASES - 1) / 2, means * 1e12, marker="o", markersize=3,
                label="five-cycle mean, less the phase's error before the step")
    middle.set_xlabel("reference cycle after the step")
    middle.set_ylabel("div - refd (ps)")
    middle.set_title(f"Settling run, {args.corner}: reference {loop_standin.STEP * 1e12:.0f} ps later, after the hold", fontsize=10)
    middle.legend(loc="lower right", fontsize=8)
    before = loop_cycles.TURN_ON_CYCLES + loop_cycles.LOCKED_CYCLES
    shown = lock_errors[:before + 11]
    bottom.axvspan(-0.5, loop_cycles.TURN_ON_CYCLES - 0.5, color="0.9", zorder=0, label="after the PFD's turn-on")
    bottom.axvspan(loop_cycles.TURN_ON_CYCLES - 0.5, before - 0.5, color="0.8", zorder=0, label="judged locked cycles")
    bottom.plot(np.arange(len(shown)), shown * 1e12, marker="o", markersize=3)
    bottom.axhline(0, color="0.6", linewidth=0.6)
    bottom.axvline(before - 0.5, color="0.4", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("reference cycle after the PFD turns on")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_title(f"All on transistors: {loop_cycles.TURN_ON_CYCLES} turn-on, {loop_cycles.LOCKED_CYCLES} locked cycles, "
                     f"then the reference {loop_run.LOCK_OFFSET * 1e12:.0f} ps early", fontsize=10)
    bottom.legend(loc="lower right", fontsize=8)
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
