"""PFD, pump and filter bench: control ripple at the reference, the spur it makes, preset hold."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, emit, frequency, read_table, run_dir, run_seconds  # noqa: E402

REFERENCE = 125e6
SKEWS = ("zero", "offset")
GAIN_POINTS = (0.55, 0.65)
CYCLES = 6                 # cycles of the locked run analysed, at its end
PRESET_SECONDS = 2e-6
C1 = 30e-12                # the filter's series capacitor
ICP = 200e-6               # nominal pump current


def column(table, name, path):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def tone(time, value, freq, cycles):
    """Peak amplitude of the freq component over the last whole cycles.

    Least squares of offset, ramp, cosine and sine together, so a drifting control voltage
    neither leaks into the tone nor takes part of it.
    """
    period = 1.0 / freq
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0]:
        raise MeasureError(f"run shorter than {cycles} cycles")
    points = 400 * cycles
    grid = start + (np.arange(points) + 0.5) * (cycles * period / points)
    sample = np.interp(grid, time, value)
    angle = 2 * math.pi * freq * grid
    basis = np.column_stack([np.ones_like(grid), (grid - start) / period, np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return float(math.hypot(coefficients[2], coefficients[3]))


def pulsing(time, up, down, freq, cycles, high):
    """Both pump inputs rise in every analysed cycle, or the run says nothing about lock."""
    period = 1.0 / freq
    stop = time[-1]
    for k in range(cycles):
        window = (time >= stop - (k + 1) * period) & (time < stop - k * period)
        if up[window].max(initial=0) < high or down[window].max(initial=0) < high:
            raise MeasureError(f"no up or dn pulse in cycle {k} before the end of the locked run")


def locked_ripple(folder, skew):
    path = os.path.join(folder, f"pfdcp_locked_{skew}.txt")
    table = read_table(path)
    time = next(iter(table.values()))
    vctrl = column(table, "v(vctrl)", path)
    supply = column(table, "v(ref)", path).max()
    pulsing(time, column(table, "v(up)", path), column(table, "v(dn)", path), REFERENCE, CYCLES, 0.5 * supply)
    return tone(time, vctrl, REFERENCE, CYCLES)


def static_offset(folder):
    """Skew (div after ref) that cancels the zero-skew run's charge a cycle, from C1's drift over the last cycles."""
    path = os.path.join(folder, "pfdcp_locked_zero.txt")
    table = read_table(path)
    time = next(iter(table.values()))
    node = column(table, "v(xfilter.vc)", path)
    stop = time[-1] - 0.1e-9
    start = stop - CYCLES / REFERENCE
    if start < time[0]:
        raise MeasureError(f"{path}: run shorter than {CYCLES} cycles")
    charge = C1 * (np.interp(stop, time, node) - np.interp(start, time, node)) / CYCLES
    return -charge / ICP


def oscillator_gain(folder):
    """Output-clock gain in Hz/V: half the oscillator's slope between the two control voltages."""
    freqs = []
    for level in GAIN_POINTS:
        path = os.path.join(folder, f"pfdcp_gain_{level}.txt")
        table = read_table(path)
        time = next(iter(table.values()))
        freqs.append(frequency(time, column(table, "vout", path), 0.0))
    slope = (freqs[1] - freqs[0]) / (GAIN_POINTS[1] - GAIN_POINTS[0])
    if slope <= 0:
        raise MeasureError(f"oscillator frequency does not rise with vctrl ({freqs[0]:g}, {freqs[1]:g} Hz)")
    return slope / 2.0, freqs


def spur_dbc(gain_out, amplitude, freq=REFERENCE):
    """Narrow-band FM: sideband = beta / 2, beta = gain * amplitude / freq."""
    return 20.0 * math.log10(gain_out * amplitude / (2.0 * freq))


def preset_drift(folder):
    path = os.path.join(folder, "pfdcp_preset.txt")
    table = read_table(path)
    time = next(iter(table.values()))
    vctrl = column(table, "v(vctrl)", path)
    ref, div = column(table, "v(ref)", path), column(table, "v(div)", path)
    high = 0.5 * ref.max()
    if time[-1] - time[0] < PRESET_SECONDS:
        raise MeasureError(f"{path}: run of {time[-1] - time[0]:g} s, shorter than 2 us")
    edges_ref = len(crossings(time, ref, high, "rise"))
    edges_div = len(crossings(time, div, high, "rise"))
    if edges_ref < 200 or edges_ref == edges_div:
        raise MeasureError(f"{path}: ref {edges_ref} and div {edges_div} edges, not two clocks 1 % apart")
    if max(column(table, "v(up)", path).max(), column(table, "v(dn)", path).max()) > high:
        raise MeasureError(f"{path}: the pump switched while the PFD was off")
    return float(np.max(np.abs(vctrl - vctrl[0])))


def main():
    folder = run_dir()
    ripple = max(locked_ripple(folder, skew) for skew in SKEWS)
    gain_out, _ = oscillator_gain(folder)
    drift = preset_drift(folder)
    offset = static_offset(folder)
    seconds = run_seconds(os.path.join(folder, "run.log"))
    emit("ripple_uv", ripple * 1e6, 4)
    emit("kvco_out_mhz_v", gain_out / 1e6, 4)
    emit("ref_spur_dbc", spur_dbc(gain_out, ripple), 4)
    emit("static_offset_ps", offset * 1e12, 4)
    emit("preset_drift_mv", drift * 1e3, 4)
    emit(*seconds, 4)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"pfdcp_post: {error}", file=sys.stderr)
        sys.exit(1)
