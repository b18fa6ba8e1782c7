#!/usr/bin/env python3
"""CPU seconds of every bench run of a signoff run, the longest single run, and the runs that ended last.

The wall-clock part reads file times: a run folder starts with the first file written in it and
ends with the last, so on a loaded machine it shows which runs set the whole run's length (the
critical path), which the CPU seconds alone do not."""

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
    """Lines of the table: bench by corner, then the longest run and the total."""
    if not times:
        return ["bench times: no run printed cpu seconds"]
    benches = sorted({bench for bench, _, _ in times})
    # signoff names a sample's or a condition's run folder after its corner: tt_sample_3, ss_temp_125
    corners = sorted({corner.split("_")[0] for _, corner, _ in times})
    lines = ["bench times (s, summed over the samples and conditions of each corner; the command benches read"
             " their processes' CPU, the deck benches ngspice's elapsed time, which a loaded machine stretches):",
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
    print("\n".join(wall_report(run_walls(argv[1]))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
