"""Sign of the PFD and pump's net charge a cycle with div from the 14/15 divider, div 1-3 ns either side of refd."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, post, read_table, supply  # noqa: E402

PERIOD = 8e-9           # div at 14 x (8 ns / 14)
# div after refd in each segment of the deck, in its order; five cycles a segment, the first after
# the step settles and the other four are integrated
SKEWS = [-3e-9, -2e-9, -1e-9, 1e-9, 2e-9, 3e-9]
NAMES = ["early_3ns", "early_2ns", "early_1ns", "late_1ns", "late_2ns", "late_3ns"]
CYCLES, SETTLE, COUNTED = 5, 1, 4
# Where each segment's window starts, from the div rising edge of its first counted cycle. The
# window ends before the next segment's first refd edge can act, so its four whole periods hold four
# repeated cycles' charge wherever in the cycle it starts (a pulse cut at the start is the same
# pulse cut at the end).
STARTS = [1.5e-9, -0.8e-9, -2.0e-9, -3.0e-9, -4.0e-9, -4.5e-9]
# the pins' skew may differ from the intended one by the corners' spread of refd's and div's paths
SKEW_TOLERANCE = 50e-12
# div periods other than 8 ns by more than this are a miscount (one ck2 period is 571 ps)
PERIOD_TOLERANCE = 20e-12
# Pump current at icp code 4: 8 units of 3.125 uA into the bias, times the pump's gain of 8
# (row cp_gain). A charge a cycle smaller than a quarter of what 1 ns of it gives is undecided.
ICP = 8 * 3.125e-6 * 8
THRESHOLD = 0.25 * ICP * 1e-9
COLUMNS = ["time", "v(refd)", "v(div)", "i(vhold)"]


def waves(folder):
    data = read_table(os.path.join(folder, "pfd_sign_waves.txt"))
    if list(data) != COLUMNS:
        raise MeasureError(f"pfd_sign_waves.txt: columns {list(data)}, want {COLUMNS}")
    return data


def charge(time, current, start, stop):
    """Integral of current from start to stop, trapezoids, the ends interpolated."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start * 1e9:.2f}..{stop * 1e9:.2f} ns outside the run "
                           f"{time[0] * 1e9:.2f}..{time[-1] * 1e9:.2f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def div_edges(time, div, half):
    """div's rising and falling edges; the rising ones 8 ns apart through the last window."""
    rises = crossings(time, div, half, "rise")
    falls = crossings(time, div, half, "fall")
    need = len(SKEWS) * CYCLES
    if len(rises) < need:
        raise MeasureError(f"{len(rises)} div rising edges, want at least {need}")
    periods = np.diff(rises)
    bad = np.nonzero(np.abs(periods - PERIOD) > PERIOD_TOLERANCE)[0]
    if len(bad):
        raise MeasureError(f"div period {periods[bad[0]] * 1e9:.4f} ns after {rises[bad[0]] * 1e9:.3f} ns, "
                           f"want {PERIOD * 1e9:g} ns")
    return rises, falls


def high_time(rises, falls):
    """Mean time div stays high, each rising edge to the next falling one."""
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            widths.append(after[0] - rise)
    if not widths or max(widths) >= PERIOD / 2:
        raise MeasureError("div has no falling edge after its rising ones, or is high half the period")
    return float(np.mean(widths))


def segments(data, vdd):
    """Per segment: the measured skews at the pins and the net charge a cycle into v1."""
    time, half = data["time"], vdd / 2
    rises, falls = div_edges(time, data["v(div)"], half)
    refd = crossings(time, data["v(refd)"], half, "rise")
    rows = []
    for index, (skew, offset) in enumerate(zip(SKEWS, STARTS)):
        start = rises[index * CYCLES + SETTLE] + offset
        stop = start + COUNTED * PERIOD
        edges = refd[(refd >= start) & (refd < stop)]
        divs = rises[(rises >= start) & (rises < stop)]
        if len(edges) != COUNTED or len(divs) != COUNTED:
            raise MeasureError(f"skew {skew * 1e9:+g} ns: {len(edges)} refd and {len(divs)} div rising edges "
                               f"in {start * 1e9:.2f}..{stop * 1e9:.2f} ns, want {COUNTED} each")
        # each refd edge against the div edge nearest it (the skews are under half a period)
        nearest = rises[np.argmin(np.abs(rises[None, :] - edges[:, None]), axis=1)]
        measured = nearest - edges
        worst = measured[np.argmax(np.abs(measured - skew))]
        if abs(worst - skew) > SKEW_TOLERANCE:
            raise MeasureError(f"skew {skew * 1e9:+g} ns reads {worst * 1e9:+.4f} ns at the pins")
        rows.append({"skew": float(np.mean(measured)),
                     "charge": charge(time, data["i(vhold)"], start, stop) / COUNTED})
    return rows, high_time(rises, falls)


def wrong(skew, cycle_charge, threshold=THRESHOLD):
    """Div early must give net down charge (out of v1, lowering vctrl), div late net up; a charge
    smaller than the threshold either way is undecided and counts as wrong too."""
    if abs(cycle_charge) < threshold:
        return True
    return (cycle_charge > 0) != (skew > 0)


def figures(folder, vdd):
    rows, high = segments(waves(folder), vdd)
    result = {"wrong_sign": sum(wrong(row["skew"], row["charge"]) for row in rows)}
    for name, row in zip(NAMES, rows):
        result[f"charge_{name}_fc"] = row["charge"] * 1e15
    for name, row in zip(NAMES, rows):
        result[f"skew_{name}_ps"] = row["skew"] * 1e12
    result["div_high_ps"] = high * 1e12
    return result


def main():
    return post("pfd_sign_post", lambda folder: figures(folder, supply()))


if __name__ == "__main__":
    sys.exit(main())
