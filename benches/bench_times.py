#!/usr/bin/env python3
"""CPU seconds of every bench run of a signoff run, and the longest single run."""

import os
import re
import sys

FIGURE = re.compile(r"^\s*(cpu\w*_s)\s*=\s*([-+0-9.eE]+)\s*$")


def run_times(folder):
    """Map (bench, corner, run) to CPU seconds from the cpu_*_s lines of each run's logs.

    A run folder is one that holds a log; its path below spec/ names the bench and corner.
    """
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no spec folder")
    times = {}
    for root, _, files in os.walk(spec):
        logs = sorted(name for name in files if name.endswith(".log"))
        if not logs:
            continue
        parts = os.path.relpath(root, spec).split(os.sep)
        if len(parts) < 2:
            continue
        key = (parts[0], parts[1], "/".join(parts[2:]))
        seconds = {}
        for name in logs:
            with open(os.path.join(root, name), errors="replace") as handle:
                for line in handle:
                    match = FIGURE.match(line)
                    if match:
                        seconds[match.group(1)] = float(match.group(2))
        if seconds:
            times[key] = sum(seconds.values())
    return times


def report(times):
    """Lines of the table: bench by corner, then the longest run and the total."""
    if not times:
        return ["bench times: no run printed cpu seconds"]
    benches = sorted({bench for bench, _, _ in times})
    # signoff names a sample's or a condition's run folder after its corner: tt_sample_3, ss_temp_125
    corners = sorted({corner.split("_")[0] for _, corner, _ in times})
    lines = ["bench times (CPU s, summed over the samples and conditions of each corner):",
             "  " + "bench".ljust(10) + "".join(corner.rjust(10) for corner in corners)]
    for bench in benches:
        cells = []
        for corner in corners:
            total = sum(value for (b, c, _), value in times.items() if b == bench and c.split("_")[0] == corner)
            cells.append(f"{total:10.1f}")
        lines.append("  " + bench.ljust(10) + "".join(cells))
    longest = max(times, key=times.get)
    name = "/".join(part for part in longest if part)
    lines.append(f"critical path: {name} at {times[longest]:.1f} s (the longest single run)")
    lines.append(f"total CPU: {sum(times.values()):.1f} s")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        times = run_times(argv[1])
    except FileNotFoundError as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(times)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
