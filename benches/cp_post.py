"""Charge pump bench: up/down mismatch over the output range, Icp at 0.6 V, CPU seconds."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, emit, read_table, run_dir  # noqa: E402

LOW, HIGH, MIDDLE = 0.35, 0.85, 0.6
ELAPSED = re.compile(r"^\s*Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def cpu_seconds(log_text):
    """ngspice's own run time from `rusage everything` (one thread, so CPU seconds)."""
    found = ELAPSED.findall(log_text)
    if not found:
        raise MeasureError("run.log: no 'Total elapsed time' line (rusage missing?)")
    return float(found[-1])


def sweep(path, column):
    """Output voltage and current columns of one DC sweep, checked for range and sign."""
    table = read_table(path)
    if column not in table:
        raise MeasureError(f"{path}: no column {column}")
    volts = next(iter(table.values()))
    current = table[column]
    if len(volts) < 3 or np.any(np.diff(volts) <= 0):
        raise MeasureError(f"{path}: sweep not rising")
    if volts[0] > LOW + 1e-6 or volts[-1] < HIGH - 1e-6:
        raise MeasureError(f"{path}: sweep {volts[0]:g}..{volts[-1]:g} V misses {LOW}..{HIGH} V")
    if np.any(current <= 0):
        raise MeasureError(f"{path}: {column} not positive everywhere (pump off or sign swapped)")
    return volts, current


def mismatch(volts, up, down):
    """Worst |Iup - Idn| / mean in percent over LOW..HIGH, and where it is."""
    inside = (volts >= LOW - 1e-9) & (volts <= HIGH + 1e-9)
    ratio = 100.0 * np.abs(up - down) / (0.5 * (up + down))
    ratio = np.where(inside, ratio, -1.0)
    worst = int(np.argmax(ratio))
    return float(ratio[worst]), float(volts[worst])


def at(volts, values, where):
    return float(np.interp(where, volts, values))


def main():
    folder = run_dir()
    volts_up, up = sweep(os.path.join(folder, "cp_up.txt"), "iup")
    volts_down, down = sweep(os.path.join(folder, "cp_dn.txt"), "idn")
    if len(volts_up) != len(volts_down) or np.any(np.abs(volts_up - volts_down) > 1e-9):
        raise MeasureError("up and down sweeps are on different voltages")
    worst, _ = mismatch(volts_up, up, down)
    up_mid, down_mid = at(volts_up, up, MIDDLE), at(volts_up, down, MIDDLE)
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        seconds = cpu_seconds(handle.read())
    emit("mismatch_pct", worst, 4)
    emit("mismatch_mid_pct", 100.0 * abs(up_mid - down_mid) / (0.5 * (up_mid + down_mid)), 4)
    emit("icp_ua", 0.5 * (up_mid + down_mid) * 1e6, 5)
    emit("cpu_s", seconds, 4)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"cp_post: {error}", file=sys.stderr)
        sys.exit(1)
