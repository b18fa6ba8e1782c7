"""Figures of the logic's OpenROAD flow from its work folder (flow/flow.sh WORK_DIR).

The routed layout is timed again in OpenROAD's OpenSTA, one session a corner with only that corner's
Liberty, the flow's final SPEF and flow/ctrl.sdc with its 5 % derate and propagated clocks. The
worst setup and hold slack over the slow and fast corners, the violations the detailed router left,
the netlist's cells and their area, and the flow's CPU time are printed as signoff reads them.
"""

import argparse
import os
import re
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(FLOW), "benches"))
from measure import MeasureError, emit  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "ctrl"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")


def folders(work):
    """The flow's results, logs and reports folders under WORK_DIR."""
    tail = os.path.join(PLATFORM, DESIGN, "base")
    paths = {name: os.path.join(work, name, tail) for name in ("results", "logs", "reports")}
    for name, path in paths.items():
        if not os.path.isdir(path):
            raise MeasureError(f"{path}: no {name} folder; has the flow run into {work}?")
    return paths


def read(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


def route_violations(log_text, drc_text):
    """Violations left after detailed routing: the router's last count in its log, which must agree
    with the entries of its DRC report."""
    counts = []
    for line in log_text.splitlines():
        if "Number of violations" in line:
            found = VIOLATIONS.search(line)
            if not found:
                raise MeasureError(f"detailed route log: unparsed line {line.strip()!r}")
            counts.append(int(found.group(1)))
    if not counts:
        raise MeasureError("detailed route log: no 'Number of violations' line")
    if "Complete detail routing" not in log_text:
        raise MeasureError("detailed route log: the router did not complete")
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != counts[-1]:
        raise MeasureError(f"detailed route: the log ends with {counts[-1]} violations, its DRC report lists {listed}")
    return counts[-1]


def one(text, pattern, what, kind=float):
    """The value of the single line that starts as `pattern`; any other form of that line is an error."""
    values = []
    for line in text.splitlines():
        if line.startswith(pattern):
            found = re.fullmatch(re.escape(pattern) + r"\s+" + NUMBER + r"\s*", line)
            if not found:
                raise MeasureError(f"{what}: unparsed line {line.strip()!r}")
            values.append(kind(found.group(1)))
    if len(values) != 1:
        raise MeasureError(f"{what}: {len(values)} '{pattern}' lines, not one")
    return values[0]


def unannotated(text, what):
    """Check that the SPEF covers every driver but the clock tree's dummy loads, whose outputs
    (clkload*) drive nothing."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.fullmatch(r"Found \d+ unannotated drivers\.", line)]
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.$", text, re.MULTILINE)
    if len(heads) != 1 or len(partial) != 1:
        raise MeasureError(f"{what}: no parasitic annotation report")
    if int(partial[0]):
        raise MeasureError(f"{what}: {partial[0]} drivers only partly annotated from the SPEF")
    count = int(re.search(r"\d+", lines[heads[0]]).group())
    listed = [line.strip() for line in lines[heads[0] + 1:heads[0] + 1 + count]]
    if len(listed) != count or not all(re.fullmatch(r"\S+/\S+", pin) for pin in listed):
        raise MeasureError(f"{what}: the list of {count} unannotated drivers is cut short or garbled")
    others = [pin for pin in listed if not pin.startswith("clkload")]
    if others:
        raise MeasureError(f"{what}: {len(others)} drivers without parasitics from the SPEF, such as {others[0]}")


def corner_figures(text, corner):
    """Worst setup and hold slack (ns), cells and area of one corner's timing session."""
    what = f"timing at {corner}"
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise MeasureError(f"{what}: {line.strip()}")
    unannotated(text, what)
    return {
        "setup": one(text, "worst slack max", what),
        "hold": one(text, "worst slack min", what),
        "cells": one(text, "cells", what, int),
        "fill": one(text, "fill_cells", what, int),
        "antenna": one(text, "antenna_cells", what, int),
        "area": one(text, "area_um2", what),
    }


def worst(by_corner):
    """Worst setup and hold slack over the corners, with every corner required."""
    missing = [corner for corner in LIBERTY if corner not in by_corner]
    if missing:
        raise MeasureError(f"no timing at the {', '.join(missing)} corner")
    setup = min(figures["setup"] for figures in by_corner.values())
    hold = min(figures["hold"] for figures in by_corner.values())
    netlist = {(figures["cells"], figures["area"]) for figures in by_corner.values()}
    if len(netlist) != 1:
        raise MeasureError(f"the corners' sessions read different netlists: {sorted(netlist)}")
    return setup, hold


def flow_time(text):
    """Wall and CPU seconds (user and system) of the flow, as flow/flow.sh records them."""
    fields = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"(wall_s|user_s|system_s) " + NUMBER, line.strip())
        if not found:
            raise MeasureError(f"flow time: unparsed line {line.strip()!r}")
        fields[found.group(1)] = float(found.group(2))
    if set(fields) != {"wall_s", "user_s", "system_s"}:
        raise MeasureError(f"flow time: has {sorted(fields)}, needs wall_s, user_s and system_s")
    return fields["wall_s"], fields["user_s"] + fields["system_s"]


def time_corner(work, paths, corner):
    """Run the timing session of one corner; its log is kept in WORK_DIR."""
    platform = os.environ.get("FLOW_HOME")
    if not platform:
        raise MeasureError("FLOW_HOME is not set: the Liberty files come from the flow's platform")
    liberty = os.path.join(platform, "platforms", PLATFORM, "lib", LIBERTY[corner])
    files = {"TIMING_LIBERTY": liberty, "TIMING_ODB": os.path.join(paths["results"], "6_final.odb"),
             "TIMING_SPEF": os.path.join(paths["results"], "6_final.spef"),
             "TIMING_SDC": os.path.join(FLOW, "ctrl.sdc")}
    for path in files.values():
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", os.path.join(FLOW, "timing.tcl")],
                          env={**os.environ, **files}, capture_output=True, text=True)
    log = os.path.join(work, f"timing_{corner}.log")
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"timing at {corner}: openroad exited with {done.returncode}; see {log}")
    return corner_figures(done.stdout + done.stderr, corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("work", help="the flow's work folder")
    options = parser.parse_args()
    work = os.path.abspath(options.work)

    try:
        paths = folders(work)
        violations = route_violations(read(os.path.join(paths["logs"], "5_2_route.log")),
                                      read(os.path.join(paths["reports"], "5_route_drc.rpt")))
        wall, cpu = flow_time(read(os.path.join(work, "flow_time.txt")))
        by_corner = {corner: time_corner(work, paths, corner) for corner in LIBERTY}
        setup, hold = worst(by_corner)
        for corner, figures in by_corner.items():
            print(f"{corner}: setup {figures['setup']:.4f} ns, hold {figures['hold']:.4f} ns")
        slow = by_corner["slow"]
        print(f"cells of the netlist, without {slow['fill']} fill cells and {slow['antenna']} antenna diodes "
              "(the kit has no tap cells)")
        emit("route_violations", violations)
        emit("setup_slack_ns", setup, 4)
        emit("hold_slack_ns", hold, 4)
        emit("cells", slow["cells"])
        emit("area_um2", slow["area"])
        emit("cpu_flow_s", cpu, 5)
        emit("wall_flow_s", wall, 5)
    except (MeasureError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
