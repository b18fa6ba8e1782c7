"""Pulse widths, balance and gain near zero of the PFD, and the turn-on of the pump's switches."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, post, read_table, supply  # noqa: E402

CYCLE = 4e-9
FIRST = 1.0e-9          # source edge of cycle 0
# div after ref in each cycle, as the deck sets them at the sources
SKEWS = [0.0, 0.0, 10e-12, -10e-12, 1000e-12, -1000e-12]
ZERO, LEAD, LAG, UP_LONG, DOWN_LONG = 1, 2, 3, 4, 5
# the switch is on once its gate has swung 90 % of the supply
SWING = 0.9
COLUMNS = ["time", "v(refd)", "v(div)", "v(up)", "v(dnb)", "v(xcp.upbgate)", "v(xcp.dngate)"]


def one(edges, start, stop, what):
    found = edges[(edges >= start) & (edges < stop)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {what} edges in {start * 1e9:.2f}..{stop * 1e9:.2f} ns, want 1")
    return float(found[0])


def waves(folder):
    data = read_table(os.path.join(folder, "pfd_waves.txt"))
    if list(data) != COLUMNS:
        raise MeasureError(f"pfd_waves.txt: columns {list(data)}, want {COLUMNS}")
    if data["time"][-1] < FIRST + (len(SKEWS) - 1) * CYCLE + 2.5e-9:
        raise MeasureError(f"pfd_waves.txt ends at {data['time'][-1] * 1e9:.2f} ns")
    return data


def cycles(data, vdd):
    """Per cycle: measured skew at the PFD pins, up width (up high) and dn width (dnb low)."""
    time, half = data["time"], vdd / 2
    edges = {
        "refd": crossings(time, data["v(refd)"], half, "rise"),
        "div": crossings(time, data["v(div)"], half, "rise"),
        "up rise": crossings(time, data["v(up)"], half, "rise"),
        "up fall": crossings(time, data["v(up)"], half, "fall"),
        "dnb fall": crossings(time, data["v(dnb)"], half, "fall"),
        "dnb rise": crossings(time, data["v(dnb)"], half, "rise"),
    }
    rows = []
    for index in range(len(SKEWS)):
        start = FIRST + index * CYCLE - 1.5e-9
        stop = start + CYCLE
        at = {name: one(found, start, stop, name) for name, found in edges.items()}
        rows.append({
            "skew": at["div"] - at["refd"],
            "up": at["up fall"] - at["up rise"],
            "dn": at["dnb rise"] - at["dnb fall"],
            "up_start": at["up rise"],
            "dn_start": at["dnb fall"],
        })
    for index, (row, skew) in enumerate(zip(rows, SKEWS)):
        # identical drivers: the pins may differ from the sources only by their loads
        if abs(row["skew"] - skew) > 20e-12:
            raise MeasureError(f"cycle {index}: skew {row['skew'] * 1e12:.1f} ps at the pins, "
                               f"{skew * 1e12:.0f} ps at the sources")
    return rows


def turn_on(time, gate, start, level, edge):
    """Time from a PFD output edge to the switch gate crossing level."""
    found = crossings(time, gate, level, edge)
    found = found[found > start - 20e-12]
    if len(found) == 0:
        raise MeasureError("a switch gate never completes its swing")
    return float(found[0]) - start


def figures(folder, vdd):
    data = waves(folder)
    rows = cycles(data, vdd)
    zero, lead, lag = rows[ZERO], rows[LEAD], rows[LAG]
    result = {
        "up_ps": zero["up"] * 1e12,
        "dn_ps": zero["dn"] * 1e12,
        "min_pulse_ps": min(zero["up"], zero["dn"]) * 1e12,
        "skew_ps": zero["skew"] * 1e12,
        # up less dn beyond what the skew at the pins accounts for
        "balance_ps": ((zero["up"] - zero["dn"]) - zero["skew"]) * 1e12,
        # d(up - dn)/d(skew) between +10 and -10 ps; 1 is ideal
        "gain": ((lead["up"] - lead["dn"]) - (lag["up"] - lag["dn"])) / (lead["skew"] - lag["skew"]),
    }
    time = data["time"]
    up_on = turn_on(time, data["v(xcp.upbgate)"], rows[UP_LONG]["up_start"], (1 - SWING) * vdd, "fall")
    dn_on = turn_on(time, data["v(xcp.dngate)"], rows[DOWN_LONG]["dn_start"], SWING * vdd, "rise")
    result["up_turn_on_ps"] = up_on * 1e12
    result["dn_turn_on_ps"] = dn_on * 1e12
    result["turn_on_ps"] = max(up_on, dn_on) * 1e12
    # each pulse at zero skew against the turn-on of the switch it drives
    result["pulse_margin_ps"] = min(zero["up"] - up_on, zero["dn"] - dn_on) * 1e12
    return result


def main():
    return post("pfd_post", lambda folder: figures(folder, supply()))


if __name__ == "__main__":
    sys.exit(main())
