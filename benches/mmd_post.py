"""Counts, delays and power of div2 -> mmd from the mmd bench.

A divider period runs from one div rising edge to the next; its count is the number of ck2
rising edges between the ck2 edges that launched them. The mmd reads mod at the launching
ck2 edge, so the expected count is 14 + (mod high at that edge).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, emit, read_table, run_dir, run_seconds  # noqa: E402

SETTLE = 10e-9          # div2 converter bias and first mmd cycles
MEAN_RATIO = 14.4       # 14, 15, 14, 14, 15


def need(table, *names):
    for name in names:
        if name not in table:
            raise MeasureError(f"no column {name}")


def launch_index(ck_rises, div_rises):
    """Index of the last ck2 rise before each div rise (-1 where none)."""
    return np.searchsorted(ck_rises, div_rises, side="left") - 1


def analyse(table, vdd, settle=SETTLE):
    """Count errors, delays and block power of one run."""
    need(table, "time", "v(inp)", "v(inn)", "v(xdiv2.sp)", "v(xdiv2.sn)", "v(ck2)", "v(div)", "v(mod)")
    time = table["time"]
    if time[-1] <= settle:
        raise MeasureError(f"run ends at {time[-1]:g} s, before the {settle:g} s settling")
    level = vdd / 2
    osc = crossings(time, table["v(inp)"] - table["v(inn)"], 0.0, "rise")
    osc_after = osc[osc >= settle]
    if len(osc_after) < 3:
        raise MeasureError("oscillator stand-in has no edges")
    fin = (len(osc_after) - 1) / (osc_after[-1] - osc_after[0])
    expected_periods = int((time[-1] - settle) * fin / 2 / MEAN_RATIO) - 1
    ck = crossings(time, table["v(ck2)"], level, "rise")
    div = crossings(time, table["v(div)"], level, "rise")
    div = div[div >= settle]
    result = {"fin_hz": fin, "periods": 0, "counts": [], "expected": []}
    if len(ck) < 3 or len(div) < 2:
        result["count_errors"] = max(expected_periods, 1)
        return result
    launch = launch_index(ck, div)
    if launch[0] < 0:
        raise MeasureError("div rises before any ck2 edge")
    mod_high = np.interp(ck[launch], time, table["v(mod)"]) > level
    counts = np.diff(launch)
    expected = 14 + mod_high[:-1].astype(int)
    errors = int(np.sum(counts != expected))
    errors += max(0, expected_periods - len(counts))
    result.update(periods=len(counts), counts=counts.tolist(), expected=expected.tolist(),
                  count_errors=errors)
    if len(set(expected.tolist())) < 2:
        raise MeasureError("mod never toggled: the run cannot show both ratios")
    result["div_delay_s"] = float(np.mean(div - ck[launch]))
    # oscillator to ck2: the slave latch turns over after a falling crossing of inp - inn and
    # its falling output becomes the ck2 rise; taken in two steps, each shorter than a period,
    # since the sum can exceed one oscillator period
    osc_falls = crossings(time, table["v(inp)"] - table["v(inn)"], 0.0, "fall")
    slave_falls = crossings(time, table["v(xdiv2.sp)"] - table["v(xdiv2.sn)"], 0.0, "fall")
    delays = []
    for edge in ck[ck >= settle]:
        slave = slave_falls[slave_falls < edge]
        if len(slave) == 0:
            continue
        osc_before = osc_falls[osc_falls < slave[-1]]
        if len(osc_before):
            delays.append(edge - osc_before[-1])
    if not delays:
        raise MeasureError("no slave latch edge before ck2")
    result["div2_delay_s"] = float(np.mean(delays))
    # mod hold: from each sampling edge to mod's next crossing
    mod_edges = np.sort(np.concatenate([crossings(time, table["v(mod)"], level, "rise"),
                                        crossings(time, table["v(mod)"], level, "fall")]))
    holds = []
    for edge in ck[launch]:
        later = mod_edges[mod_edges > edge]
        if len(later):
            holds.append(later[0] - edge)
    result["mod_hold_s"] = float(min(holds)) if holds else float("nan")
    # power over whole divider periods
    window = (time >= div[0]) & (time <= div[-1])
    for block in ("div2", "mmd", "obuf"):
        column = f"i(v{block})"
        if column in table:
            current = np.trapezoid(table[column][window], time[window]) / (div[-1] - div[0])
            result[f"power_{block}_w"] = -current * vdd
    return result


def main():
    folder = run_dir()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD not set")
    nominal = analyse(read_table(os.path.join(folder, "mmd_3g6.txt")), vdd)
    fast = analyse(read_table(os.path.join(folder, "mmd_4g2.txt")), vdd)
    seconds = run_seconds(os.path.join(folder, "run.log"))
    emit("count_errors", nominal["count_errors"])
    emit("periods", nominal["periods"])
    emit("count_errors_2g1", fast["count_errors"])
    emit("periods_2g1", fast["periods"])
    emit("div_delay_ps", nominal["div_delay_s"] * 1e12, 4)
    emit("div2_delay_ps", nominal["div2_delay_s"] * 1e12, 4)
    emit("mod_hold_ps", nominal["mod_hold_s"] * 1e12, 4)
    blocks = [nominal[f"power_{b}_w"] for b in ("div2", "mmd", "obuf")]
    for name, value in zip(("div2", "mmd", "obuf"), blocks):
        emit(f"power_{name}_mw", value * 1e3, 4)
    emit("power_mw", sum(blocks) * 1e3, 4)
    emit(*seconds, 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"mmd_post: {error}", file=sys.stderr)
        sys.exit(1)
