"""Oscillator bench: range, band overlap, Kvco, pushing, start time, temperature drift and current from the transients."""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, emit, frequency, read_table, run_dir, run_seconds  # noqa: E402

BANDS = 16
BAND_BITS = ("v(band0)", "v(band1)", "v(band2)", "v(band3)")
# v(v1) is the control voltage behind the loop filter's R3, which vctrl settles to
COLUMNS = ("vout", "v(v1)", *BAND_BITS, "v(vdda)", "isup")
VCTRL_LOW, VCTRL_HIGH = 0.35, 0.85
KVCO_LOW, KVCO_HIGH = 0.4, 0.8
PUSH_VCTRL = 0.6
PUSH_BAND = 7
# start and pushing run: each supply level is read over the last 20 ns before it changes
LEVEL_WINDOW = 20e-9
LEVEL_FLAT = 1e-3
LEVEL_STEP = 0.02
START_BANDS = (0.01, 0.001)
DRIFT_TEMPS = (-40, 125)
# the thermometer's Vbe at 1 uA falls about 0.28 V from -40 to 125 C; a run left at one
# temperature reads near zero
THERMOMETER_DROP = (0.2, 0.4)
# the transients start at 2 ns and hold about 2.5 ns; the first cycle is dropped
SETTLE = 0.3e-9
TOLERANCE = 0.01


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


def cycle_frequencies(time, vout):
    """Each oscillator cycle's frequency and the time of its end, from rising zero crossings."""
    edges = crossings(time, vout, 0.0, "rise")
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges in the start run")
    return edges[1:], 1.0 / np.diff(edges)


def supply_levels(time, supply):
    """Windows of the nominal, low and high supply of the start run, each the last LEVEL_WINDOW before it changes."""
    nominal = supply[0]
    moved = np.nonzero(np.abs(supply - nominal) > LEVEL_FLAT)[0]
    if not len(moved):
        raise MeasureError("the supply never leaves its starting level in the start run")
    low = supply.min()
    reached = np.nonzero(supply <= low + LEVEL_FLAT / 4)[0][0]
    rising = np.nonzero((time > time[reached]) & (supply > low + LEVEL_FLAT))[0]
    if not len(rising):
        raise MeasureError("the supply never rises from its low level in the start run")
    ends = []
    for index, level in ((moved[0], nominal), (rising[0], low)):
        while index > 0 and abs(supply[index] - level) > LEVEL_FLAT / 4:
            index -= 1
        ends.append(time[index])
    ends.append(time[-1])
    windows = []
    for end in ends:
        inside = (time >= end - LEVEL_WINDOW) & (time < end)
        if end - LEVEL_WINDOW < time[0] or np.ptp(supply[inside]) > LEVEL_FLAT:
            raise MeasureError(f"supply not flat for {LEVEL_WINDOW * 1e9:.0f} ns before {end * 1e9:.1f} ns")
        windows.append((end - LEVEL_WINDOW, end, float(np.mean(supply[inside]))))
    levels = [window[2] for window in windows]
    if not levels[1] + LEVEL_STEP <= levels[0] <= levels[2] - LEVEL_STEP:
        raise MeasureError("start run supplies %.4f, %.4f, %.4f V are not nominal, low, high" % tuple(levels))
    return windows


def window_frequency(ends, freqs, window):
    inside = (ends >= window[0]) & (ends < window[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three cycles between {window[0] * 1e9:.1f} and {window[1] * 1e9:.1f} ns")
    return (np.count_nonzero(inside)) / np.sum(1.0 / freqs[inside])


def start_times(table):
    """Start time to each band of START_BANDS, and the start run's nominal, low and high supply points.

    The start time runs from the enable's rising edge to the end of the last cycle whose frequency
    lies outside the band about the final frequency, read over the nominal supply's window.
    """
    for column in ("vout", "v(v1)", *BAND_BITS, "v(vdda)", "v(en)"):
        if column not in table:
            raise MeasureError(f"start run: no column {column}")
    time = table["time"]
    windows = supply_levels(time, table["v(vdda)"])
    enables = crossings(time, table["v(en)"], windows[0][2] / 2, "rise")
    if not len(enables) or enables[0] >= windows[0][0]:
        raise MeasureError("the enable does not rise before the start run's nominal window")
    ends, freqs = cycle_frequencies(time, table["vout"])
    bits = [float(np.mean(table[name])) for name in BAND_BITS]
    code = sum(1 << index for index, level in enumerate(bits) if level > windows[0][2] / 2)
    vctrl = float(np.mean(table["v(v1)"]))
    levels = [{"band": code, "vctrl": vctrl, "vdd": window[2], "freq": window_frequency(ends, freqs, window)}
              for window in windows]
    final = levels[0]["freq"]
    times = []
    for band in START_BANDS:
        before = ends < windows[0][1]
        outside = np.nonzero(before & (np.abs(freqs / final - 1) > band))[0]
        last = ends[outside[-1]] if len(outside) else ends[0]
        times.append(last - enables[0])
    return times, levels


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


def drift(cold, hot):
    """Oscillator frequency change from the cold to the hot run at one band and vctrl, MHz (hot minus cold)."""
    if cold["band"] != PUSH_BAND or hot["band"] != PUSH_BAND:
        raise MeasureError(f"drift runs in bands {cold['band']} and {hot['band']}, not {PUSH_BAND}")
    for entry in (cold, hot):
        if abs(entry["vctrl"] - PUSH_VCTRL) > TOLERANCE:
            raise MeasureError(f"drift taken at {entry['vctrl']:.3f} V, not {PUSH_VCTRL} V")
    if abs(cold["vdd"] - hot["vdd"]) > 1e-3:
        raise MeasureError(f"drift runs at {cold['vdd']:.4f} V and {hot['vdd']:.4f} V")
    drop = cold["therm"] - hot["therm"]
    if not THERMOMETER_DROP[0] <= drop <= THERMOMETER_DROP[1]:
        raise MeasureError(f"thermometer fell {drop:.3f} V from the cold to the hot run, not "
                           f"{THERMOMETER_DROP[0]}..{THERMOMETER_DROP[1]} V: the temperature did not change as asked")
    return (hot["freq"] - cold["freq"]) / 1e6


def drift_point(path):
    """A drift run: a tuning point with the thermometer's voltage."""
    entry = point(path)
    table = read_table(path)
    if "v(therm)" not in table:
        raise MeasureError(f"{path}: no column v(therm)")
    entry["therm"] = float(np.mean(table["v(therm)"]))
    return entry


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
    (start, start_fine), (_, low_supply, high_supply) = start_times(read_table(os.path.join(folder, "start.dat")))
    cold, hot = (drift_point(os.path.join(folder, f"drift_{temp}.dat")) for temp in DRIFT_TEMPS)
    slopes = kvco_slopes(curves)
    low = min(f.min() for _, f in curves.values())
    high = max(f.max() for _, f in curves.values())
    middle = nominal(points, PUSH_BAND, PUSH_VCTRL)
    figures = [
        ("fout_min_ghz", low / 2e9, 6),
        ("fout_max_ghz", high / 2e9, 6),
        ("overlap_min_pct", overlap_min_pct(curves), 4),
        ("kvco_min_mhz_per_v", slopes.min(), 4),
        ("kvco_max_mhz_per_v", slopes.max(), 4),
        ("kvco_flat_pct", kvco_flat_pct(curves), 4),
        ("pushing_mhz_per_v", abs(pushing(*push)), 4),
        ("pushing_step_mhz_per_v", abs(pushing(low_supply, high_supply)), 4),
        ("start_ns", start * 1e9, 4),
        ("start_fine_ns", start_fine * 1e9, 4),
        ("drift_mhz", drift(cold, hot), 4),
        ("i_ma", middle["current"] * 1e3, 4),
        (*run_seconds(os.path.join(folder, "run.log")), 4),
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
