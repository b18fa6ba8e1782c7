"""Range, LSB, INL, code history, base delay, supply sensitivity and power of the receiver and DTC."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, post, read_table  # noqa: E402

TOP = 127
WARM = 6                # cycles at the start that only settle the receiver
SUPPLY_STEP = 0.02
SEQUENCE = ["cycle", "code", "delay", "rx_delay", "total", "dtc_power", "rx_power"]


def table(folder, name, columns, rows=None):
    data = read_table(os.path.join(folder, name))
    if list(data) != columns:
        raise MeasureError(f"{name}: columns {list(data)}, want {columns}")
    if rows is not None and len(data[columns[0]]) != rows:
        raise MeasureError(f"{name}: {len(data[columns[0]])} rows, want {rows}")
    return data


def sequence(folder):
    """The judged cycles of the code sequence: code, DTC delay, receiver delay, powers."""
    data = table(folder, "dtc_sequence.txt", SEQUENCE)
    code = data["code"]
    if len(code) < WARM + 32:
        raise MeasureError(f"dtc_sequence.txt: {len(code)} cycles, want at least {WARM + 32}")
    if np.any(code != np.round(code)) or np.any(code < 0) or np.any(code > TOP):
        raise MeasureError("dtc_sequence.txt: codes must be integers from 0 to 127")
    judged = {name: values[WARM:] for name, values in data.items()}
    # the deck leaves -1 where a measurement found no edge; an extra refd edge in the low phase
    # comes before the timed ref edge and reads as a negative delay
    for name in ["delay", "rx_delay", "total"]:
        bad = judged["cycle"][judged[name] <= 0]
        if len(bad):
            raise MeasureError(f"dtc_sequence.txt: no {name} edge, or one too early, in cycles "
                               f"{bad.astype(int).tolist()}")
    codes = set(judged["code"].astype(int).tolist())
    if 0 not in codes or TOP not in codes or len(codes) < 16:
        raise MeasureError(f"dtc_sequence.txt: want at least 16 codes with 0 and {TOP}")
    return judged


def by_code(codes, values):
    """Sorted codes and, for each, the values of its visits."""
    codes = codes.astype(int)
    keys = sorted(set(codes.tolist()))
    return np.array(keys), [values[codes == key] for key in keys]


def history(codes, delays):
    """Largest spread of one code's delay over its visits, in ps, and that code."""
    keys, visits = by_code(codes, delays)
    spreads = [(float(np.ptp(found)) * 1e12, int(key)) for key, found in zip(keys, visits) if len(found) > 1]
    if not spreads:
        raise MeasureError("dtc_sequence.txt: no code is visited twice")
    return max(spreads)


def supply_delays(folder):
    """Delays at code 64 with the supply 20 mV low, nominal and 20 mV high."""
    data = table(folder, "dtc_supply.txt", ["step", "delay"], rows=3)
    if not np.allclose(data["step"], [-SUPPLY_STEP, 0.0, SUPPLY_STEP], atol=1e-6):
        raise MeasureError(f"dtc_supply.txt: want steps -20, 0, +20 mV, got {data['step'].tolist()}")
    if np.any(data["delay"] <= 0):
        raise MeasureError("dtc_supply.txt: no edge measured at some supply")
    return data["delay"]


def park(folder):
    data = table(folder, "dtc_park.txt", ["state", "ref_level", "rx_current"], rows=1)
    return data["ref_level"][0], data["rx_current"][0]


def linearity(code, delay):
    """Figures in ps from each code's mean delay; INL against the line through codes 0 and 127."""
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
    }
    if np.any(adjacent):
        figures["dnl_lsb"] = float(np.max(np.abs(slope[adjacent] / lsb - 1.0)))
    return figures


def figures(folder):
    run = sequence(folder)
    keys, visits = by_code(run["code"], run["delay"])
    result = linearity(keys, np.array([np.mean(found) for found in visits]))
    result["history_ps"], result["history_code"] = history(run["code"], run["delay"])
    # the receiver's delay drifts a few ps over the run, which the total keeps
    at_zero = run["code"] == 0
    result["delay_ps"] = float(np.mean(run["total"][at_zero])) * 1e12
    supply = supply_delays(folder)
    # delay change for a 1 mV rise of the supply, from +-20 mV at code 64
    result["dly_per_mv"] = (supply[2] - supply[0]) * 1e12 / (2 * SUPPLY_STEP * 1e3)
    result["rx_delay_ps"] = float(np.max(run["rx_delay"])) * 1e12
    # power over a cycle at codes 0 and 127; the last cycle has none
    powered = run["dtc_power"] > 0
    sums = []
    for end in (0, TOP):
        chosen = powered & (run["code"] == end)
        if not np.any(chosen) or np.any(run["rx_power"][chosen] <= 0):
            raise MeasureError(f"dtc_sequence.txt: no power over a cycle at code {end}")
        sums.append(float(np.mean(run["dtc_power"][chosen] + run["rx_power"][chosen])))
        if end == 0:
            result["rx_mw"] = float(np.mean(run["rx_power"][chosen])) * 1e3
    result["power_mw"] = max(sums) * 1e3
    level, current = park(folder)
    result["park_mv"] = level * 1e3
    result["rx_off_ua"] = current * 1e6
    return result


def main():
    return post("dtc_post", figures)


if __name__ == "__main__":
    sys.exit(main())
