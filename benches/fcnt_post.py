"""Count of the gated ck2 counter against the ck2 edges sent while en was high, and its hold.

The counter retimes en into ck2, which shifts both ends of its window by the same one or two
ck2 periods, so its count matches the edges between the en crossings at its input within one.
The count is read READ_AFTER the en fall and again READ_BY it, as the band search reads it.
After that the bits must stay at the levels first read until the end of the run (HOLD_MIN at
least): a bit that leaves its legal band at any sample of the hold is a hold error.

If the stage nodes n1 are in the table, the hold's worst stored node is reported too: a stage
whose clock (the previous stage's x) is high and whose q is high keeps n1 low only by its
keeper, and leakage that lifts n1 towards the n2 pull-down's threshold flips the bit.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, emit, read_table, run_dir, run_seconds  # noqa: E402

BITS = 10
READ_AFTER = 20e-9      # first read after en falls
READ_BY = 60e-9         # the band search reads within a few 8 ns reference periods
HOLD_MIN = 0.9e-6       # shortest hold after the first read that the bench must show
LEGAL = 0.2             # a bit within this share of a rail reads; otherwise it is an error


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


def hold_errors(table, start, word, vdd):
    """Bits that leave the legal band of their value in `word` at any sample from `start` on."""
    span = table["time"] >= start
    errors = 0
    for bit in range(BITS):
        level = table[f"v(q{bit})"][span]
        if (word >> bit) & 1:
            errors += int(np.min(level) <= (1 - LEGAL) * vdd)
        else:
            errors += int(np.max(level) >= LEGAL * vdd)
    return errors


def n1_peak(table, start, word):
    """Highest n1 from `start` on among stages that hold n1 low by their keeper alone.

    Those are the stages with q high whose clock, the previous stage's x, is high (its q low).
    Bit 0's clock is the gated ck2, low once stopped. Returns None if no stage is in that state.
    """
    span = table["time"] >= start
    peak = None
    for bit in range(1, BITS):
        if (word >> bit) & 1 and not (word >> (bit - 1)) & 1:
            name = f"v(xfcnt.n1b{bit})"
            if name not in table:
                raise MeasureError(f"no column {name}")
            level = float(np.max(table[name][span]))
            peak = level if peak is None else max(peak, level)
    return peak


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
    first_read, logic_read = stop + READ_AFTER, stop + READ_BY
    if time[-1] < first_read + HOLD_MIN:
        raise MeasureError(f"run ends {(time[-1] - first_read) * 1e9:.0f} ns after the first read: "
                           f"the hold must last {HOLD_MIN * 1e9:.0f} ns")
    ck = crossings(time, table["v(ck2)"], vdd / 2, "rise")
    sent = int(np.sum((ck > start) & (ck < stop)))
    if sent < 2 ** (BITS - 1):
        raise MeasureError(f"only {sent} ck2 edges in the window: bit {BITS - 1} is never reached")
    before, bad_before = read_word(table, start - 0.5e-9, vdd)
    count, bad_count = read_word(table, first_read, vdd)
    later, bad_later = read_word(table, logic_read, vdd)
    final, _ = read_word(table, time[-1], vdd)
    errors = int(abs(count - sent) > 1) + int(later != count) + int(before != 0)
    errors += bad_before + bad_count + bad_later
    result = {"sent": sent, "count": count, "later": later, "final": final, "before": before,
              "count_errors": errors, "hold_errors": hold_errors(table, first_read, count, vdd),
              "hold_s": time[-1] - first_read, "window_s": stop - start}
    if any(f"v(xfcnt.n1b{bit})" in table for bit in range(BITS)):
        peak = n1_peak(table, first_read, count)
        if peak is not None:
            result["hold_n1_peak_v"] = peak
    if "i(vd)" in table:
        running = (time > start + 5e-9) & (time < stop)
        idle = time > first_read
        for name, mask in (("power_on_w", running), ("power_off_w", idle)):
            if np.sum(mask) > 2:
                span = time[mask][-1] - time[mask][0]
                result[name] = -np.trapezoid(table["i(vd)"][mask], time[mask]) / span * vdd
    return result


def main():
    folder = run_dir()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD not set")
    result = analyse(read_table(os.path.join(folder, "fcnt.txt")), vdd)
    seconds = run_seconds(os.path.join(folder, "run.log"))
    emit("count_errors", result["count_errors"])
    emit("hold_errors", result["hold_errors"])
    emit("count", result["count"])
    emit("count_after_hold", result["final"])
    emit("edges_sent", result["sent"])
    emit("hold_ns", result["hold_s"] * 1e9, 4)
    if "hold_n1_peak_v" in result:
        emit("hold_n1_peak_mv", result["hold_n1_peak_v"] * 1e3, 4)
    if "power_on_w" in result:
        emit("power_on_uw", result["power_on_w"] * 1e6, 4)
        emit("power_off_uw", result["power_off_w"] * 1e6, 4)
    emit(*seconds, 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"fcnt_post: {error}", file=sys.stderr)
        sys.exit(1)
