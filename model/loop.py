#!/usr/bin/env python3
"""Linear s-domain loop from the block measurements: bandwidth and phase margin at the range's ends and middle."""

import argparse
import json
import math
import sys

import numpy as np

F_REF = 125e6
T_REF = 1 / F_REF
OUTPUTS_HZ = (1.755e9, 1.8e9, 1.845e9)
V_SEARCH = 0.6                 # the band search compares bands with vctrl preset here
BW_TARGET_HZ = 2e6
SEARCH = (1e4, 1e9)            # unity-gain frequency search span


class LoopError(Exception):
    """A params file that is missing a key, garbled, or gives no loop."""


def need(params, path):
    """params[a][b].. for path 'a.b..'; a missing key is an error, never a default."""
    value = params
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise LoopError(f"params: no {path}")
        value = value[key]
    return value


def number(params, path):
    value = need(params, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"params: {path} = {value!r} is no finite number")
    return float(value)


def series(params, path, length=None):
    value = need(params, path)
    if not isinstance(value, list) or not value:
        raise LoopError(f"params: {path} is no list")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise LoopError(f"params: {path} holds something other than numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)) or (length is not None and len(array) != length):
        raise LoopError(f"params: {path} is garbled")
    return array


# ---- blocks ----------------------------------------------------------------------------------

def band_curves(params):
    bands = need(params, "vco.bands")
    if not isinstance(bands, list) or len(bands) != 16:
        raise LoopError("params: vco.bands must list 16 bands")
    curves = {}
    for entry in bands:
        if not isinstance(entry, dict):
            raise LoopError("params: vco.bands holds a non-object")
        band = int(number({"b": entry}, "b.band"))
        volts = series({"b": entry}, "b.vctrl")
        freqs = series({"b": entry}, "b.f_osc_hz", len(volts))
        if len(volts) < 3 or np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
            raise LoopError(f"params: band {band} needs three or more points rising in vctrl and frequency")
        curves[band] = (volts, freqs)
    if sorted(curves) != list(range(16)):
        raise LoopError("params: vco.bands does not hold bands 0..15 once each")
    return curves


def fit(volts, freqs):
    """Quadratic (three points) or cubic (more) through a band's points."""
    return np.polyfit(volts, freqs, min(3, len(volts) - 1))


def chosen_band(curves, f_osc):
    """The band whose frequency at the preset is nearest the target, as the band search lands."""
    return min(curves, key=lambda band: abs(np.polyval(fit(*curves[band]), V_SEARCH) - f_osc))


def lock_point(curves, f_osc):
    """(band, vctrl, Kvco in Hz/V of the oscillator) where the chosen band runs at f_osc, within its points."""
    band = chosen_band(curves, f_osc)
    coefficients = fit(*curves[band])
    low, high = curves[band][0][0], curves[band][0][-1]
    volts = np.linspace(low, high, 801)
    freqs = np.polyval(coefficients, volts)
    if np.any(np.diff(freqs) <= 0):
        raise LoopError(f"band {band}: the fitted curve does not rise over {low}..{high} V")
    if not freqs[0] <= f_osc <= freqs[-1]:
        raise LoopError(f"band {band} does not reach {f_osc / 1e9:.4f} GHz within {low}..{high} V")
    vlock = float(np.interp(f_osc, freqs, volts))
    kvco = float(np.polyval(np.polyder(coefficients), vlock))
    return band, vlock, kvco


def pump_current(params, vlock):
    volts = series(params, "cp.vout")
    up = series(params, "cp.iup_a", len(volts))
    down = series(params, "cp.idn_a", len(volts))
    if not volts[0] <= vlock <= volts[-1]:
        raise LoopError(f"the lock point {vlock:.3f} V lies outside the pump sweep")
    # in lock each switch is on alone for a few picoseconds at most: the first span's pulse ratio
    up_ratio = series(params, "cp.pulse_up")[0]
    down_ratio = series(params, "cp.pulse_dn")[0]
    current = (np.interp(vlock, volts, up) * up_ratio + np.interp(vlock, volts, down) * down_ratio) / 2
    if current <= 0:
        raise LoopError(f"pump current {current} A at {vlock:.3f} V")
    return float(current)


def filter_values(params):
    values = {name: number(params, f"lf.{name}") for name in ("r1", "c1", "c2", "r3", "c3")}
    values["c3"] += number(params, "vco.cvar_f")
    for name, value in values.items():
        if value <= 0:
            raise LoopError(f"params: lf.{name} = {value} is not positive")
    return values


def impedance(values, s):
    """Pump current at v1 to vctrl: C2 parallel to R1+C1 and to R3+C3 (the oscillator's load in C3)."""
    admittance = s * values["c2"] + 1 / (values["r1"] + 1 / (s * values["c1"])) + 1 / (values["r3"] + 1 / (s * values["c3"]))
    return (1 / admittance) / (1 + s * values["r3"] * values["c3"])


# ---- loop ------------------------------------------------------------------------------------

class Loop:
    """Open-loop gain L(s) = Icp Z(s) Kvco / (s N_osc) exp(-s tau), in the oscillator's phase.

    tau is half a reference period for the sampling PFD, plus the divider path's delays. The DTC
    sits in the reference path, outside the loop, so its delay does not enter.
    """

    def __init__(self, icp, values, kvco, n_osc, delay):
        if icp <= 0 or kvco <= 0 or n_osc <= 0 or delay < 0:
            raise LoopError(f"no loop: Icp {icp}, Kvco {kvco}, N {n_osc}, delay {delay}")
        self.icp, self.values, self.kvco, self.n_osc, self.delay = icp, values, kvco, n_osc, delay

    def gain(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return self.icp * impedance(self.values, s) * self.kvco / (s * self.n_osc) * np.exp(-s * self.delay)

    def closed(self, freq):
        """Reference to output (time or phase, unity at DC)."""
        gain = self.gain(freq)
        return gain / (1 + gain)

    def error(self, freq):
        """Noise added at the oscillator to output."""
        return 1 / (1 + self.gain(freq))

    def unity(self):
        """Unity-gain frequency (the bandwidth) and phase margin in degrees."""
        return unity_gain(self.gain)


def unity_gain(gain, span=SEARCH):
    freqs = np.logspace(math.log10(span[0]), math.log10(span[1]), 4001)
    magnitude = np.abs(gain(freqs))
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise LoopError("the loop gain does not cross unity once within the search span")
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) != 1:
        raise LoopError(f"the loop gain crosses unity {len(crossings)} times")
    low, high = freqs[crossings[0]], freqs[crossings[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) >= 1 else (low, middle)
    unity = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(gain(unity)))
    margin = (margin + 180) % 360 - 180
    return unity, margin


def loop_at(params, f_out):
    curves = band_curves(params)
    f_osc = 2 * f_out
    band, vlock, kvco = lock_point(curves, f_osc)
    icp = pump_current(params, vlock)
    delay = T_REF / 2 + number(params, "div2.delay_s") + number(params, "div.delay_s")
    loop = Loop(icp, filter_values(params), kvco, f_osc / F_REF, delay)
    bandwidth, margin = loop.unity()
    return {"f_out_hz": f_out, "band": band, "vctrl_v": vlock, "kvco_hz_per_v": kvco, "icp_a": icp,
            "n": f_out / F_REF, "delay_s": delay, "bw_hz": bandwidth, "pm_deg": margin, "loop": loop}


def worst(results):
    """The bandwidth farthest from 2 MHz (relative) and the smallest phase margin."""
    if not results:
        raise LoopError("no loop results")
    bandwidth = max(results, key=lambda result: abs(math.log(result["bw_hz"] / BW_TARGET_HZ)))
    margin = min(results, key=lambda result: result["pm_deg"])
    return bandwidth, margin


def analyse(params, outputs=OUTPUTS_HZ):
    results = [loop_at(params, f_out) for f_out in outputs]
    bandwidth, margin = worst(results)
    return {"points": results, "bw_hz": bandwidth["bw_hz"], "bw_at_hz": bandwidth["f_out_hz"],
            "bw_min_hz": min(r["bw_hz"] for r in results), "bw_max_hz": max(r["bw_hz"] for r in results),
            "pm_deg": margin["pm_deg"], "pm_at_hz": margin["f_out_hz"]}


def load(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise LoopError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise LoopError(f"{path}: not a JSON object")
    return params


def exit_on_error(program, work):
    """work(); a LoopError from it goes to stderr under the program's name and ends it with status 1."""
    try:
        return work()
    except LoopError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)


def report(summary):
    for point in summary["points"]:
        print(f"loop at {point['f_out_hz'] / 1e9:.3f} GHz: band {point['band']}, vctrl {point['vctrl_v']:.3f} V, "
              f"Kvco {point['kvco_hz_per_v'] / 1e6:.1f} MHz/V, Icp {point['icp_a'] * 1e6:.1f} uA, N {point['n']:.3f}, "
              f"delay {point['delay_s'] * 1e9:.2f} ns: bandwidth {point['bw_hz'] / 1e6:.3f} MHz, "
              f"phase margin {point['pm_deg']:.1f} deg")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json from model/measure.py")
    options = parser.parse_args()
    summary = exit_on_error("loop", lambda: analyse(load(options.params)))
    report(summary)
    print(f"bw_mhz = {summary['bw_hz'] / 1e6:.4g}")
    print(f"pm_deg = {summary['pm_deg']:.4g}")


if __name__ == "__main__":
    main()
