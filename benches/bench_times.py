#!/usr/bin/env python3
"""Seconds of every bench run of a signoff run: CPU where the run measured it, ngspice's elapsed
time where only that is known; the longest single run; and the runs that ended last.

The command benches print CPU seconds read from the system (cpu_*_s). The deck benches print what
ngspice's log gives: its CPU time (cpu_s) where ngspice reads it, or else its elapsed time
(elapsed_s), which the ngspice installed here prints and which a loaded machine stretches, so the
two are kept apart and never added. The wall-clock part reads file times: a run folder starts with
the first file written in it and ends with the last, so on a loaded machine it shows which runs set
the whole run's length (the critical path), which the seconds alone do not."""

import math
import os
import re
import sys

FIGURE = re.compile(r"^\s*((cpu|elapsed)\w*_s)\s*=(.*)$")
KINDS = ("cpu", "elapsed")


def run_times(folder):
    """Map (bench, corner, run) to {"cpu": s, "elapsed": s} from the cpu_*_s and elapsed_*_s lines
    of each run's logs; a kind that a run does not print is left out, and so is a run with neither.
    Such a line whose value is no finite number of seconds raises ValueError.

    A run folder is one that holds a log; its path below spec/ names the bench and corner. Each
    [[fault]]'s runs (faults/NAME/run/spec/BENCH/CORNER) count as bench faults/NAME. A rate (a name
    with _per_, such as cpu_per_ns_s) is no run time and is not counted.
    """
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no spec folder")
    places = [(None, spec)]
    faults = os.path.join(folder, "faults")
    places += [(f"faults/{name}", os.path.join(faults, name, "run", "spec"))
               for name in (sorted(os.listdir(faults)) if os.path.isdir(faults) else [])]
    times = {}
    for fault, place in places:
        for root, _, files in os.walk(place):
            logs = sorted(name for name in files if name.endswith(".log"))
            parts = os.path.relpath(root, place).split(os.sep)
            if not logs or len(parts) < 2:
                continue
            if fault:
                key = (fault, parts[1], "/".join([parts[0], *parts[2:]]))
            else:
                key = (parts[0], parts[1], "/".join(parts[2:]))
            seconds = {}
            for name in logs:
                with open(os.path.join(root, name), errors="replace") as handle:
                    for line in handle:
                        match = FIGURE.match(line)
                        if match and "_per_" not in match.group(1):
                            seconds[match.group(1)] = (match.group(2), number(match.group(3), root, name))
            kinds = {kind: sum(value for k, value in seconds.values() if k == kind)
                     for kind in KINDS if any(k == kind for k, _ in seconds.values())}
            if kinds:
                times[key] = kinds
    return times


def number(text, root, log):
    """A figure's seconds from the text after its '='; anything else is an error naming the log."""
    try:
        value = float(text.strip())
    except ValueError:
        value = float("nan")
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{os.path.join(root, log)}: time figure garbled: {text.strip()!r}")
    return value


def run_walls(folder):
    """Map each run to (start, end) in epoch seconds: the earliest and latest change of its files.

    A run is a bench at a corner (spec/BENCH/CORNER, its subfolders taken whole) that holds a log;
    each [[fault]]'s folder under faults/ is one more, keyed ("faults", name, "").
    """
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no spec folder")
    walls = {}
    places = [((bench, corner, ""), os.path.join(spec, bench, corner))
              for bench in sorted(os.listdir(spec)) if os.path.isdir(os.path.join(spec, bench))
              for corner in sorted(os.listdir(os.path.join(spec, bench)))]
    faults = os.path.join(folder, "faults")
    places += [(("faults", name, ""), os.path.join(faults, name))
               for name in (sorted(os.listdir(faults)) if os.path.isdir(faults) else [])]
    for key, place in places:
        found = [(file, os.path.getmtime(os.path.join(root, file)))
                 for root, _, files in os.walk(place) for file in files]
        if any(file.endswith(".log") for file, _ in found):
            stamps = [when for _, when in found]
            walls[key] = (min(stamps), max(stamps))
    return walls


def wall_report(walls, shown=6):
    """Lines naming the runs that ended last, in minutes from the first run's start."""
    if not walls:
        return ["run walls: no run folder with a log"]
    origin = min(start for start, _ in walls.values())
    last = sorted(walls, key=lambda key: walls[key][1], reverse=True)[:shown]
    lines = [f"wall clock, minutes from the first run's start (the {len(last)} runs that ended last):"]
    for key in last:
        start, end = walls[key]
        lines.append(f"  {'/'.join(part for part in key if part):32s} {(start - origin) / 60:7.1f} -> "
                     f"{(end - origin) / 60:7.1f}  ({(end - start) / 60:.1f} min)")
    end = walls[last[0]][1]
    lines.append(f"critical path (wall): {'/'.join(part for part in last[0] if part)} ended last, "
                 f"{(end - origin) / 60:.1f} min after the first run started")
    return lines


def report(times):
    """Lines of the tables, CPU and elapsed apart: bench by corner, then the longest run and the totals."""
    if not times:
        return ["bench times: no run printed cpu or elapsed seconds"]
    # signoff names a sample's or a condition's run folder after its corner: tt_sample_3, ss_temp_125
    corners = sorted({corner.split("_")[0] for _, corner, _ in times})
    headings = {"cpu": "CPU seconds (read from the system; summed over the samples and conditions of each corner):",
                "elapsed": "elapsed seconds of the deck runs whose ngspice gives no CPU time (its clock, which a "
                           "loaded machine stretches; not CPU):"}
    lines = []
    for kind in KINDS:
        benches = sorted({bench for (bench, _, _), kinds in times.items() if kind in kinds})
        if not benches:
            continue
        width = max(10, *(len(bench) + 2 for bench in benches))
        lines += [headings[kind], "  " + "bench".ljust(width) + "".join(corner.rjust(10) for corner in corners)]
        for bench in benches:
            cells = []
            for corner in corners:
                total = sum(kinds.get(kind, 0.0) for (b, c, _), kinds in times.items()
                            if b == bench and c.split("_")[0] == corner)
                cells.append(f"{total:10.1f}")
            lines.append("  " + bench.ljust(width) + "".join(cells))
    for kind in KINDS:
        runs = {key: kinds[kind] for key, kinds in times.items() if kind in kinds}
        if not runs:
            continue
        longest = max(runs, key=runs.get)
        name = "/".join(part for part in longest if part)
        label = "CPU" if kind == "cpu" else "elapsed"
        lines.append(f"longest single run by {label} seconds: {name} at {runs[longest]:.1f} s")
        lines.append(f"total {label}: {sum(runs.values()):.1f} s over {len(runs)} runs")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        times = run_times(argv[1])
    except (FileNotFoundError, ValueError) as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(times)))
    print("\n".join(wall_report(run_walls(argv[1]))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
