"""Range, LSB, INL, base delay, supply sensitivity and power of the receiver and DTC."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, emit, read_table, run_dir  # noqa: E402

TOP = 127
SUPPLY_STEP = 0.02
ELAPSED = re.compile(r"^\s*Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def table(folder, name, columns, rows=None):
    data = read_table(os.path.join(folder, name))
    if list(data) != columns:
        raise MeasureError(f"{name}: columns {list(data)}, want {columns}")
    if rows is not None and len(data[columns[0]]) != rows:
        raise MeasureError(f"{name}: {len(data[columns[0]])} rows, want {rows}")
    return data


def code_delays(folder):
    """Swept codes and their delays from ref_in to refd, in seconds."""
    data = table(folder, "dtc_codes.txt", ["code", "delay"])
    code, delay = data["code"], data["delay"]
    if (len(code) < 16 or code[0] != 0 or code[-1] != TOP or np.any(np.diff(code) <= 0)
            or np.any(code != np.round(code))):
        raise MeasureError(f"dtc_codes.txt: want at least 16 rising integer codes from 0 to {TOP}")
    # the deck leaves -1 where a measurement found no edge
    failed = code[delay <= 0]
    if len(failed):
        raise MeasureError(f"dtc_codes.txt: no edge measured at codes {failed.astype(int).tolist()}")
    return code.astype(int), delay


def supply_delays(folder):
    """Delays at mid code with the supply 20 mV low, nominal and 20 mV high."""
    data = table(folder, "dtc_supply.txt", ["step", "delay"], rows=3)
    if not np.allclose(data["step"], [-SUPPLY_STEP, 0.0, SUPPLY_STEP], atol=1e-6):
        raise MeasureError(f"dtc_supply.txt: want steps -20, 0, +20 mV, got {data['step'].tolist()}")
    if np.any(data["delay"] <= 0):
        raise MeasureError("dtc_supply.txt: no edge measured at some supply")
    return data["delay"]


def cycle(folder):
    """Codes 0 and 127 over a full cycle: the next edge's delays and the supply powers."""
    data = table(folder, "dtc_power.txt", ["code", "delay", "rx_delay", "dtc_power", "rx_power"], rows=2)
    if not np.array_equal(data["code"], [0, TOP]):
        raise MeasureError(f"dtc_power.txt: want codes 0 and {TOP}")
    if any(np.any(data[name] <= 0) for name in ["delay", "rx_delay", "dtc_power", "rx_power"]):
        raise MeasureError("dtc_power.txt: a delay or power is missing or not positive")
    return data


def park(folder):
    data = table(folder, "dtc_park.txt", ["state", "ref_level", "rx_current"], rows=1)
    return data["ref_level"][0], data["rx_current"][0]


def cpu_seconds(folder):
    """ngspice's own run time from `rusage everything` (one thread, so CPU seconds)."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        found = ELAPSED.findall(handle.read())
    if not found:
        raise MeasureError(f"{path}: no 'Total elapsed time' line (rusage missing?)")
    return float(found[-1])


def linearity(code, delay):
    """Figures in ps; INL against the line through codes 0 and 127."""
    delay_ps = delay * 1e12
    span = delay_ps[-1] - delay_ps[0]
    lsb = span / TOP
    inl = delay_ps - (delay_ps[0] + lsb * code)
    slope = np.diff(delay_ps) / np.diff(code)
    adjacent = np.diff(code) == 1
    figures = {
        "range_ps": span,
        "lsb_ps": lsb,
        "inl_ps": float(np.max(np.abs(inl))),
        # smallest delay rise per code between neighbouring sweep points: below 0 is not monotonic
        "min_step_ps": float(np.min(slope)),
        "delay_ps": delay_ps[0],
    }
    if np.any(adjacent):
        figures["dnl_lsb"] = float(np.max(np.abs(slope[adjacent] / lsb - 1.0)))
    return figures


def figures(folder):
    code, delay = code_delays(folder)
    result = linearity(code, delay)
    supply = supply_delays(folder)
    # delay change for a 1 mV rise of the supply, from +-20 mV at code 64
    result["dly_per_mv"] = (supply[2] - supply[0]) * 1e12 / (2 * SUPPLY_STEP * 1e3)
    full = cycle(folder)
    # the sweep takes the first edge after a settling cycle; the next one must agree
    result["edge_repeat_ps"] = float(np.max(np.abs(full["delay"] - delay[[0, -1]]))) * 1e12
    result["rx_delay_ps"] = float(np.max(full["rx_delay"])) * 1e12
    # rx alone at code 0; at code 127 its output stage also charges the first bank
    result["rx_mw"] = full["rx_power"][0] * 1e3
    result["power_mw"] = float(np.max(full["rx_power"] + full["dtc_power"])) * 1e3
    level, current = park(folder)
    result["park_mv"] = level * 1e3
    result["rx_off_ua"] = current * 1e6
    return result


def main():
    folder = run_dir()
    try:
        result = figures(folder)
        cpu = cpu_seconds(folder)
    except MeasureError as error:
        print(f"dtc_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        emit(name, value)
    emit("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
