"""Count of the gated ck2 counter against the ck2 edges sent while en was high.

The counter retimes en into ck2, which shifts both ends of its window by the same one or two
ck2 periods, so its count matches the edges between the en crossings at its input within one.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, emit, read_table, run_dir  # noqa: E402

BITS = 10
READ_AFTER = 20e-9      # first read after en falls
LEGAL = 0.2             # a bit within this share of a rail reads; otherwise it is an error
ELAPSED = re.compile(r"^\s*Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def read_word(table, when, vdd):
    """Counter value at time `when` and the number of bits at no legal level."""
    time = table["time"]
    word, bad = 0, 0
    for bit in range(BITS):
        level = float(np.interp(when, time, table[f"v(q{bit})"]))
        if level > (1 - LEGAL) * vdd:
            word |= 1 << bit
        elif level >= LEGAL * vdd:
            bad += 1
    return word, bad


def analyse(table, vdd):
    names = ["time", "v(ck2)", "v(en)"] + [f"v(q{bit})" for bit in range(BITS)]
    for name in names:
        if name not in table:
            raise MeasureError(f"no column {name}")
    time = table["time"]
    rises = crossings(time, table["v(en)"], vdd / 2, "rise")
    falls = crossings(time, table["v(en)"], vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"en must rise once and then fall once ({len(rises)} rises, {len(falls)} falls)")
    start, stop = rises[0], falls[0]
    first_read, last_read = stop + READ_AFTER, time[-1] - 1e-9
    if last_read < first_read + 5e-9:
        raise MeasureError("run ends too soon after en falls")
    ck = crossings(time, table["v(ck2)"], vdd / 2, "rise")
    sent = int(np.sum((ck > start) & (ck < stop)))
    if sent < 2 ** (BITS - 1):
        raise MeasureError(f"only {sent} ck2 edges in the window: bit {BITS - 1} is never reached")
    before, bad_before = read_word(table, start - 0.5e-9, vdd)
    count, bad_count = read_word(table, first_read, vdd)
    later, bad_later = read_word(table, last_read, vdd)
    errors = int(abs(count - sent) > 1) + int(later != count) + int(before != 0)
    errors += bad_before + bad_count + bad_later
    result = {"sent": sent, "count": count, "later": later, "before": before, "count_errors": errors,
              "window_s": stop - start}
    if "i(vd)" in table:
        running = (time > start + 5e-9) & (time < stop)
        idle = time > first_read
        for name, mask in (("power_on_w", running), ("power_off_w", idle)):
            if np.sum(mask) > 2:
                span = time[mask][-1] - time[mask][0]
                result[name] = -np.trapezoid(table["i(vd)"][mask], time[mask]) / span * vdd
    return result


def cpu_seconds(log_path):
    """ngspice's own run time from `rusage everything` (one thread, so CPU seconds)."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such file")
    with open(log_path) as handle:
        found = ELAPSED.findall(handle.read())
    if not found:
        raise MeasureError(f"{log_path}: no 'Total elapsed time' line (rusage missing?)")
    return float(found[-1])


def main():
    folder = run_dir()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD not set")
    result = analyse(read_table(os.path.join(folder, "fcnt.txt")), vdd)
    emit("count_errors", result["count_errors"])
    emit("count", result["count"])
    emit("edges_sent", result["sent"])
    if "power_on_w" in result:
        emit("power_on_uw", result["power_on_w"] * 1e6, 4)
        emit("power_off_uw", result["power_off_w"] * 1e6, 4)
    emit("cpu_s", cpu_seconds(os.path.join(folder, "run.log")), 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"fcnt_post: {error}", file=sys.stderr)
        sys.exit(1)
