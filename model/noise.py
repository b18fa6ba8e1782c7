#!/usr/bin/env python3
"""Phase-noise budget by source and supply-induced jitter, from the block measurements (estimates)."""

import argparse
import math
import os
import sys

import numpy as np


def _loop_module():
    """model/loop.py: the one already imported as loop, or loaded by path (benches/ has a loop.py too)."""
    here = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop.py")
    module = sys.modules.get("loop")
    if module is not None and os.path.abspath(getattr(module, "__file__", "")) == here:
        return module
    if "model_loop" not in sys.modules:
        import importlib.util
        spec = importlib.util.spec_from_file_location("model_loop", here)
        loaded = importlib.util.module_from_spec(spec)
        sys.modules["model_loop"] = loaded
        spec.loader.exec_module(loaded)
    return sys.modules["model_loop"]


lp = _loop_module()
LoopError, need, number, series = lp.LoopError, lp.need, lp.number, lp.series

BAND = (10e3, 40e6)            # integration span of the jitter row
GRID = 600                     # points a decade-spaced grid over the span holds
SUPPLY_AMPLITUDE = 3e-3        # V peak on vdda
SUPPLY_FREQUENCY = 1e6
# Contributions that no deck of the model bench simulates, at the architecture's allocation. They
# are carried into the total so that it is not optimistic, and each is printed as an allocation.
ALLOCATED_S = {"reference source (allocation, not simulated)": 0.2e-12,
               "div2 and mmd (allocation, not simulated)": 0.3e-12,
               "output buffer (allocation, not simulated)": 0.2e-12}


def integrate(freq, psd, low, high, points=4000):
    """Integral of a one-sided density over [low, high], interpolated log-log between its points."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise LoopError("a noise density must be positive on rising frequencies")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or high <= low:
        raise LoopError(f"integration span {low:g}..{high:g} Hz lies outside the density's {freq[0]:g}..{freq[-1]:g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def spectrum(params, path):
    freq = series(params, f"{path}.freq_hz")
    psd = series(params, f"{path}.psd", len(freq))
    if len(freq) < 10 or np.any(np.diff(freq) <= 0) or np.any(psd <= 0):
        raise LoopError(f"params: {path} is no noise spectrum")
    return freq, psd


def on_grid(freq, psd, grid):
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))


def flicker(freq, psd):
    """The part of a density above its value at the top of its sweep (the white floor there)."""
    return np.maximum(np.asarray(psd) - psd[-1], 0.0)


# ---- sources, as output time-error densities (s^2/Hz, one-sided) ----------------------------

def edge_jitter(params, name):
    """rms time error of one edge of a stage: its output noise at its switching point over the edge's slope.

    The receiver's first stage is taken so (its term is small); the DTC's cells are taken on the edge,
    by dtc_edge.
    """
    freq, psd = spectrum(params, f"noise.{name}")
    slope = number(params, f"noise.slopes_v_per_s.{name}")
    if slope <= 0:
        raise LoopError(f"params: noise.slopes_v_per_s.{name} is not positive")
    return math.sqrt(integrate(freq, psd, freq[0], freq[-1])) / slope


DTC_CELLS = ("dtc_cell1", "dtc_cell2")


def dtc_edge(params, grid):
    """The DTC's white delay variance of one edge (s^2) and its slow delay density on grid (s^2/Hz).

    Each cell gives its delay's sensitivity h (s/C) to charge at its RC node at instants along the
    timed edge, and the noise current density S (A^2/Hz, one-sided) into that node held at each
    instant. The white part gives the integral of h^2 S_white / 2 over the edge. The flicker part
    (the density above the white) is slow against the edge, so it moves nearby edges alike: its
    delay is the integral of h sqrt(S_flicker) over the edge, a density at its own frequency and
    no per-edge white. The cells add in power.
    """
    variance, slow = 0.0, np.zeros_like(grid)
    for name in DTC_CELLS:
        path = f"noise.dtc_edge.{name}"
        instants = series(params, f"{path}.instants_s")
        count = len(instants)
        if count < 3 or np.any(np.diff(instants) <= 0):
            raise LoopError(f"params: {path}.instants_s needs three or more rising instants")
        h = series(params, f"{path}.h_s_per_c", count)
        white = series(params, f"{path}.white_psd", count)
        if np.any(white <= 0):
            raise LoopError(f"params: {path}.white_psd is not positive")
        freq = series(params, f"{path}.freq_hz")
        densities = need(params, f"{path}.psd")
        if not isinstance(densities, list) or len(densities) != count:
            raise LoopError(f"params: {path}.psd needs one density an instant")
        flicker_amplitude = np.zeros((count, len(grid)))
        for index, density in enumerate(densities):
            _, psd = spectrum({"p": {"freq_hz": freq.tolist(), "psd": density}}, "p")
            flicker_amplitude[index] = np.sqrt(on_grid(freq, np.maximum(psd - white[index], 0.0) + 1e-300, grid))
        variance += float(np.trapezoid(h ** 2 * white / 2, instants))
        slow += np.trapezoid(h[:, None] * flicker_amplitude, instants, axis=0) ** 2
    return variance, slow


def sampled(sigma, grid):
    """A per-reference-edge white time error as a one-sided density up to half the reference rate."""
    return np.full_like(grid, 2 * sigma ** 2 / lp.F_REF)


def pump_input(params, icp, grid):
    """Pump noise at the reference, in time: the noise with both switches on, gated by the reset pulse."""
    freq, psd = spectrum(params, "noise.cp_on")
    duty = number(params, "pfd.min_pulse_s") / lp.T_REF
    if not 0 < duty < 0.5:
        raise LoopError(f"pump on for {duty:.3g} of a cycle")
    white = psd[-1]
    current = duty * white + duty ** 2 * on_grid(freq, flicker(freq, psd) + 1e-300, grid)
    return current * (lp.T_REF / icp) ** 2


def filter_oscillator(params, kvco, f_osc, grid):
    """The filter's open-loop noise at vctrl, through the oscillator's gain, as time at the oscillator."""
    freq, psd = spectrum(params, "noise.lf_vctrl")
    return on_grid(freq, psd, grid) * (kvco / (2 * np.pi * f_osc * grid)) ** 2


def isf_value(coefficients, phase):
    value = coefficients[0]
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * order - 1] * math.cos(2 * math.pi * order * phase)
        value += coefficients[2 * order] * math.sin(2 * math.pi * order * phase)
    return value


WEIGHT_AGREE = 1e-6            # of the ISF's largest coefficient: a point's weights against the fit


def oscillator(params, f_osc, grid):
    """Tank noise through the impulse sensitivity, cyclostationary, from one weighted sum a bias point.

    At each bias point .noise gives the density of h(theta) i_outp + h(theta + 1/2) i_outn (kicks
    went into outp only; outn's sensitivity is outp's half a cycle later), so a device that reaches
    both nodes adds in amplitude and independent devices in power. White: the sum's density at the
    carrier, averaged over the cycle. Flicker: a slow source stays one source over the cycle, so
    the sum's flicker amplitudes add over the bias points, each signed as h_p sqrt(S_p) + h_n sqrt(S_n)
    of the nodes' own flicker (both nodes' slow currents taken as one sign).
    """
    coefficients = series(params, "vco.isf.h_fourier_rad_per_c")
    if len(coefficients) < 3 or len(coefficients) % 2 == 0:
        raise LoopError("params: vco.isf.h_fourier_rad_per_c needs an odd count of three or more")
    points = need(params, "noise.vco_tank.points")
    if not isinstance(points, list) or len(points) < 4:
        raise LoopError("params: noise.vco_tank.points needs four or more bias points")
    tolerance = WEIGHT_AGREE * float(np.max(np.abs(coefficients)))
    white, amplitude = 0.0, np.zeros_like(grid)
    for index, entry in enumerate(points):
        wrapped = {"p": entry}
        phase = number(wrapped, "p.phase")
        weights = {}
        for node, shift in (("outp", 0.0), ("outn", 0.5)):
            weights[node] = number(wrapped, f"p.weight_rad_per_c.{node}")
            if abs(weights[node] - isf_value(coefficients, phase + shift)) > tolerance:
                raise LoopError(f"params: bias point {index}'s {node} weight {weights[node]:.6g} rad/C is not the "
                                f"impulse sensitivity {isf_value(coefficients, phase + shift):.6g} at its phase")
        level = number(wrapped, "p.weighted.white_psd")
        if level <= 0:
            raise LoopError(f"params: bias point {index}'s weighted white density {level:.3g} is not positive")
        white += level / len(points)
        freq, psd = spectrum(wrapped, "p.weighted")
        magnitude = np.sqrt(on_grid(freq, flicker(freq, psd) + 1e-300, grid))
        sign = np.zeros_like(grid)
        for node in ("outp", "outn"):
            freq, psd = spectrum(wrapped, f"p.{node}")
            sign += weights[node] * np.sqrt(on_grid(freq, flicker(freq, psd) + 1e-300, grid))
        amplitude += np.sign(sign) * magnitude / len(points)
    phase_psd = (white + amplitude ** 2) / (2 * np.pi * grid) ** 2
    return phase_psd / (2 * np.pi * f_osc) ** 2


def quantisation(params, grid):
    """The DTC's rounding after LMS, as a white per-edge error: deterministic, shown apart from the total."""
    delays = series(params, "dtc.delay_s", 128)
    lsb = (delays[-1] - delays[0]) / 127
    return sampled(lsb / math.sqrt(12), grid)


# ---- budget ----------------------------------------------------------------------------------

def budget(params, point, grid=None):
    """Output time-error densities by source at one loop point, and their integrals over BAND."""
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), GRID) if grid is None else grid
    loop = point["loop"]
    closed = np.abs(loop.closed(grid)) ** 2
    error = np.abs(loop.error(grid)) ** 2
    f_osc = 2 * point["f_out_hz"]
    dtc_white, dtc_slow = dtc_edge(params, grid)
    densities = {
        "receiver": sampled(edge_jitter(params, "rx"), grid) * closed,
        "DTC": (sampled(math.sqrt(dtc_white), grid) + dtc_slow) * closed,
        "pump": pump_input(params, point["icp_a"], grid) * closed,
        "filter": filter_oscillator(params, point["kvco_hz_per_v"], f_osc, grid) * error,
        "oscillator": oscillator(params, f_osc, grid) * error,
    }
    rms = {name: math.sqrt(integrate(grid, density, *BAND)) for name, density in densities.items()}
    for name, value in ALLOCATED_S.items():
        rms[name] = value
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    apart = math.sqrt(integrate(grid, quantisation(params, grid) * closed, *BAND))
    return {"grid": grid, "densities": densities, "rms_s": rms, "total_s": total, "quantisation_s": apart,
            "f_out_hz": point["f_out_hz"]}


def supply_jitter(params, point, amplitude=SUPPLY_AMPLITUDE, freq=SUPPLY_FREQUENCY):
    """Peak-to-peak output time error for a supply sine: the reference path's delay through the closed loop
    plus the oscillator's pushing through the error transfer, added as if in phase."""
    loop = point["loop"]
    delay = abs(number(params, "rx.supply_s_per_v") + number(params, "dtc.supply_s_per_v"))
    reference = 2 * delay * amplitude * abs(loop.closed(freq))
    push = abs(number(params, "vco.pushing_hz_per_v"))
    oscillator_part = 2 * push * amplitude / (2 * np.pi * freq * 2 * point["f_out_hz"]) * abs(loop.error(freq))
    return {"reference_s": float(reference), "oscillator_s": float(oscillator_part),
            "total_s": float(reference + oscillator_part)}


def largest(entries):
    """Index of the entry with the largest total."""
    if not entries:
        raise LoopError("nothing to pick a worst from")
    return max(range(len(entries)), key=lambda index: entries[index]["total_s"])


def analyse(params):
    summary = lp.analyse(params)
    budgets = [budget(params, point) for point in summary["points"]]
    supplies = [supply_jitter(params, point) for point in summary["points"]]
    worst_budget, worst_supply = largest(budgets), largest(supplies)
    return {"loop": summary, "budgets": budgets, "supplies": supplies, "jitter_s": budgets[worst_budget]["total_s"],
            "jitter_at_hz": budgets[worst_budget]["f_out_hz"], "supply_jitter_s": supplies[worst_supply]["total_s"],
            "supply_at_hz": summary["points"][worst_supply]["f_out_hz"]}


def analyse_file(path, program):
    """The params file at path and its analysis; a bad one ends the program as lp.exit_on_error does."""
    def work():
        params = lp.load(path)
        return params, analyse(params)
    return lp.exit_on_error(program, work)


def report(result):
    for entry, supply in zip(result["budgets"], result["supplies"]):
        print(f"estimate at {entry['f_out_hz'] / 1e9:.3f} GHz, 10 kHz to 40 MHz: "
              + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in entry["rms_s"].items())
              + f" ps rms; total {entry['total_s'] * 1e12:.3f} ps rms (DTC rounding, deterministic, "
              f"{entry['quantisation_s'] * 1e12:.3f} ps apart); supply 3 mV at 1 MHz: reference path "
              f"{supply['reference_s'] * 1e12:.2f}, oscillator {supply['oscillator_s'] * 1e12:.2f}, "
              f"sum {supply['total_s'] * 1e12:.2f} ps pk-pk")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json from model/measure.py")
    options = parser.parse_args()
    _, result = analyse_file(options.params, "noise")
    report(result)
    print(f"jitter_ps = {result['jitter_s'] * 1e12:.4g}")
    print(f"supply_jitter_ps = {result['supply_jitter_s'] * 1e12:.4g}")


if __name__ == "__main__":
    main()
