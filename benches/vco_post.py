"""Oscillator bench: range, band overlap, Kvco, pushing and current from the tuning transients."""

import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, emit, frequency, read_table, run_dir  # noqa: E402

BANDS = 16
BAND_BITS = ("v(band0)", "v(band1)", "v(band2)", "v(band3)")
# v(v1) is the control voltage behind the loop filter's R3, which vctrl settles to
COLUMNS = ("vout", "v(v1)", *BAND_BITS, "v(vdda)", "isup")
VCTRL_LOW, VCTRL_HIGH = 0.35, 0.85
KVCO_LOW, KVCO_HIGH = 0.4, 0.8
PUSH_VCTRL = 0.6
# the transients start at 2 ns and hold about 2.5 ns; the first cycle is dropped
SETTLE = 0.3e-9
TOLERANCE = 0.01
ELAPSED = re.compile(r"^\s*Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def point(path):
    """Frequency, control voltage, band code, supply and current of one transient."""
    table = read_table(path)
    for column in COLUMNS:
        if column not in table:
            raise MeasureError(f"{path}: no column {column}")
    time = table["time"]
    supply = float(np.mean(table["v(vdda)"]))
    bits = [float(np.mean(table[name])) for name in BAND_BITS]
    for level in bits:
        if 0.1 * supply < level < 0.9 * supply:
            raise MeasureError(f"{path}: band bit at {level:.3f} V is no logic level")
    code = sum(1 << index for index, level in enumerate(bits) if level > supply / 2)
    return {
        "band": code,
        "vctrl": float(np.mean(table["v(v1)"])),
        "freq": frequency(time, table["vout"], 0.0, start=time[0] + SETTLE),
        "vdd": supply,
        "current": float(np.mean(table["isup"])),
    }


def tuning(points):
    """Per band: control voltages and frequencies sorted by control voltage."""
    curves = {}
    for entry in points:
        curves.setdefault(entry["band"], []).append((entry["vctrl"], entry["freq"]))
    missing = [band for band in range(BANDS) if band not in curves]
    if missing:
        raise MeasureError(f"no transient for bands {missing}")
    for band, curve in curves.items():
        curve.sort()
        volts = [v for v, _ in curve]
        if volts[0] > VCTRL_LOW + TOLERANCE or volts[-1] < VCTRL_HIGH - TOLERANCE:
            raise MeasureError(f"band {band}: control voltage {volts[0]:.3f}..{volts[-1]:.3f} V "
                               f"misses {VCTRL_LOW}..{VCTRL_HIGH} V")
        if np.any(np.diff(volts) < TOLERANCE / 2):
            raise MeasureError(f"band {band}: two transients at one control voltage")
    return {band: (np.array([v for v, _ in c]), np.array([f for _, f in c])) for band, c in curves.items()}


def overlap_min_pct(curves):
    """Smallest overlap of adjacent bands' ranges as a share of the step between their centres."""
    worst = None
    for band in range(BANDS - 1):
        low = curves[band][1]
        high = curves[band + 1][1]
        step = (high.min() + high.max()) / 2 - (low.min() + low.max()) / 2
        if step <= 0:
            raise MeasureError(f"band {band + 1} is not above band {band}")
        share = 100 * (min(low.max(), high.max()) - max(low.min(), high.min())) / step
        worst = share if worst is None else min(worst, share)
    return worst


def kvco_bands(curves):
    """Per band with three or more points in the Kvco window: slopes in MHz/V between neighbours."""
    bands = {}
    for band in sorted(curves):
        volts, freqs = curves[band]
        inside = (volts > KVCO_LOW - TOLERANCE) & (volts < KVCO_HIGH + TOLERANCE)
        if np.count_nonzero(inside) >= 3:
            bands[band] = np.diff(freqs[inside]) / np.diff(volts[inside]) / 1e6
    if not bands:
        raise MeasureError(f"no band has three points in {KVCO_LOW}..{KVCO_HIGH} V")
    return bands


def kvco_slopes(curves):
    """All slopes of kvco_bands, in MHz/V."""
    return np.concatenate(list(kvco_bands(curves).values()))


def kvco_flat_pct(curves):
    """Worst band's Kvco spread over the window, as +- percent of the middle of its extremes."""
    return max(100 * (s.max() - s.min()) / (s.max() + s.min()) for s in kvco_bands(curves).values())


def pushing(low, high):
    """Frequency change per volt of supply, MHz/V, from two transients of one band and vctrl."""
    if low["band"] != high["band"] or abs(low["vctrl"] - high["vctrl"]) > TOLERANCE:
        raise MeasureError("pushing transients differ in band or control voltage")
    if abs(low["vctrl"] - PUSH_VCTRL) > TOLERANCE:
        raise MeasureError(f"pushing taken at {low['vctrl']:.3f} V, not {PUSH_VCTRL} V")
    change = high["vdd"] - low["vdd"]
    if change < 0.02:
        raise MeasureError(f"pushing supplies only {change * 1e3:.1f} mV apart")
    return (high["freq"] - low["freq"]) / change / 1e6


def cpu_seconds(path):
    """ngspice's own run time from `rusage everything` (one thread, so CPU seconds)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        found = ELAPSED.findall(handle.read())
    if not found:
        raise MeasureError(f"{path}: no 'Total elapsed time' line")
    return float(found[-1])


def nominal(points, band, vctrl):
    for entry in points:
        if entry["band"] == band and abs(entry["vctrl"] - vctrl) < TOLERANCE:
            return entry
    raise MeasureError(f"no transient of band {band} at {vctrl} V")


def write_curves(path, curves):
    with open(path, "w") as handle:
        handle.write("band vctrl_v fosc_ghz\n")
        for band in sorted(curves):
            for volts, freq in zip(*curves[band]):
                handle.write(f"{band} {volts:.4f} {freq / 1e9:.6f}\n")


def main():
    folder = run_dir()
    files = sorted(glob.glob(os.path.join(folder, "tune_b*_v*.dat")))
    if not files:
        raise MeasureError(f"{folder}: no tune_b*_v*.dat")
    points = [point(path) for path in files]
    curves = tuning(points)
    push = [point(os.path.join(folder, f"push_{step}.dat")) for step in ("-0.03", "0.03")]
    slopes = kvco_slopes(curves)
    low = min(f.min() for _, f in curves.values())
    high = max(f.max() for _, f in curves.values())
    middle = nominal(points, push[0]["band"], PUSH_VCTRL)
    figures = [
        ("fout_min_ghz", low / 2e9, 6),
        ("fout_max_ghz", high / 2e9, 6),
        ("overlap_min_pct", overlap_min_pct(curves), 4),
        ("kvco_min_mhz_per_v", slopes.min(), 4),
        ("kvco_max_mhz_per_v", slopes.max(), 4),
        ("kvco_flat_pct", kvco_flat_pct(curves), 4),
        ("pushing_mhz_per_v", abs(pushing(*push)), 4),
        ("i_ma", middle["current"] * 1e3, 4),
        ("cpu_s", cpu_seconds(os.path.join(folder, "run.log")), 4),
    ]
    write_curves(os.path.join(folder, "vco_tuning.txt"), curves)
    for name, value, digits in figures:
        emit(name, value, digits)

if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"vco_post: {error}", file=sys.stderr)
        sys.exit(1)
