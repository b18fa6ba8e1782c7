"""Charge pump bench: up/down mismatch over the output range, Icp at 0.6 V, its gain over iref, ngspice's run time."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, emit, read_table, run_dir, run_seconds  # noqa: E402

LOW, HIGH, MIDDLE = 0.35, 0.85, 0.6
REFERENCE = "iin"


def sweep(path, column):
    """Output voltage, output current and reference current of one DC sweep, checked for range and sign.

    The reference current (column iin) is what the bias feeds into the pump's iref pin.
    """
    table = read_table(path)
    for name in (column, REFERENCE):
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
    volts = next(iter(table.values()))
    current = table[column]
    if len(volts) < 3 or np.any(np.diff(volts) <= 0):
        raise MeasureError(f"{path}: sweep not rising")
    if volts[0] > LOW + 1e-6 or volts[-1] < HIGH - 1e-6:
        raise MeasureError(f"{path}: sweep {volts[0]:g}..{volts[-1]:g} V misses {LOW}..{HIGH} V")
    if np.any(current <= 0):
        raise MeasureError(f"{path}: {column} not positive everywhere (pump off or sign swapped)")
    if np.any(table[REFERENCE] <= 0):
        raise MeasureError(f"{path}: {REFERENCE} not positive everywhere (bias off or sign swapped)")
    return volts, current, table[REFERENCE]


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
    volts_up, up, ref_up = sweep(os.path.join(folder, "cp_up.txt"), "iup")
    volts_down, down, ref_down = sweep(os.path.join(folder, "cp_dn.txt"), "idn")
    if len(volts_up) != len(volts_down) or np.any(np.abs(volts_up - volts_down) > 1e-9):
        raise MeasureError("up and down sweeps are on different voltages")
    worst, _ = mismatch(volts_up, up, down)
    up_mid, down_mid = at(volts_up, up, MIDDLE), at(volts_up, down, MIDDLE)
    seconds = run_seconds(os.path.join(folder, "run.log"))
    emit("mismatch_pct", worst, 4)
    emit("mismatch_mid_pct", 100.0 * abs(up_mid - down_mid) / (0.5 * (up_mid + down_mid)), 4)
    reference = 0.5 * (at(volts_up, ref_up, MIDDLE) + at(volts_down, ref_down, MIDDLE))
    emit("icp_ua", 0.5 * (up_mid + down_mid) * 1e6, 5)
    emit("iref_ua", reference * 1e6, 5)
    emit("gain", 0.5 * (up_mid + down_mid) / reference, 5)
    emit(*seconds, 4)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"cp_post: {error}", file=sys.stderr)
        sys.exit(1)
