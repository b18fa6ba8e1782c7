import math

import numpy as np
import pytest

from model_scripts import load


lp = load("model_loop", "loop.py")
nz = load("model_noise", "noise.py")

FREQS = np.logspace(3, 9, 61)


def test_white_integrates_to_its_span():
    assert nz.integrate(FREQS, np.full_like(FREQS, 1e-30), 1e4, 4e7) == pytest.approx(1e-30 * (4e7 - 1e4), rel=1e-6, abs=0)


def test_one_over_f_squared():
    assert nz.integrate(FREQS, 1e-10 / FREQS ** 2, 1e4, 4e7) == pytest.approx(1e-10 * (1 / 1e4 - 1 / 4e7), rel=1e-4, abs=0)


def test_per_edge_white_noise_integrates_to_its_variance():
    grid = np.logspace(0, math.log10(lp.F_REF / 2), 50)
    assert nz.integrate(grid, nz.sampled(1e-12, grid), 1, lp.F_REF / 2) == pytest.approx(1e-24, rel=1e-6, abs=0)


def test_integration_outside_the_sweep_fails():
    with pytest.raises(lp.LoopError):
        nz.integrate(FREQS, np.full_like(FREQS, 1e-30), 10, 4e7)
    with pytest.raises(lp.LoopError):
        nz.integrate(FREQS, np.full_like(FREQS, -1e-30), 1e4, 4e7)


def spectrum(level):
    return {"freq_hz": FREQS.tolist(), "psd": [level] * len(FREQS)}


def test_pump_noise_gated_by_its_pulse():
    params = {"noise": {"cp_on": spectrum(4e-24)}, "pfd": {"min_pulse_s": 0.8e-9}}
    grid = np.array([1e5, 1e6])
    expected = 0.1 * 4e-24 * (lp.T_REF / 200e-6) ** 2
    assert np.allclose(nz.pump_input(params, 200e-6, grid), expected, rtol=1e-9, atol=0)


FLAT_ISF = [1e11, 0.0, 0.0]
COSINE_ISF = [0.0, 1e11, 0.0]
F_OSC = 3.6e9


def tank_point(phase, coefficients, white, slow=0.0, node_slow=(1e-12, 1e-12)):
    """A bias point: the weighted sum white plus slow / f, each node 1e-22 A^2/Hz plus node_slow / f."""
    weights = {node: nz.isf_value(coefficients, phase + shift) for node, shift in (("outp", 0.0), ("outn", 0.5))}
    point = {"phase": phase, "weight_rad_per_c": weights,
             "weighted": {"freq_hz": FREQS.tolist(), "psd": (white + slow / FREQS).tolist(), "white_psd": white}}
    for node, level in zip(("outp", "outn"), node_slow):
        point[node] = {"freq_hz": FREQS.tolist(), "psd": (1e-22 + level / FREQS).tolist()}
    return point


def tank_params(coefficients, points):
    return {"vco": {"isf": {"h_fourier_rad_per_c": coefficients}}, "noise": {"vco_tank": {"points": points}}}


def to_time(phase_rate, grid):
    return phase_rate / (2 * np.pi * grid) ** 2 / (2 * np.pi * F_OSC) ** 2


def slow_part(slow, grid):
    """The weighted sum's slow part as the budget reads it: above its value at the sweep's top."""
    return slow / grid - slow / FREQS[-1]


def test_oscillator_white_is_the_cycle_mean_of_the_weighted_sum():
    params = tank_params(FLAT_ISF, [tank_point(k / 4, FLAT_ISF, white) for k, white in enumerate((100, 300, 100, 300))])
    grid = np.array([1e6])
    assert nz.oscillator(params, F_OSC, grid)[0] == pytest.approx(to_time(200.0, grid)[0], rel=1e-6, abs=0)


def test_one_slow_source_adds_in_amplitude_over_the_cycle():
    # sqrt 1, 2, 1, 2 averaged: 1.5 squared, not the 2.5 of a mean in power
    points = [tank_point(k / 4, FLAT_ISF, 1.0, slow) for k, slow in enumerate((1e6, 4e6, 1e6, 4e6))]
    grid = np.array([1e5, 1e6])
    expected = to_time(1.0 + 2.25 * slow_part(1e6, grid), grid)
    assert np.allclose(nz.oscillator(tank_params(FLAT_ISF, points), F_OSC, grid), expected, rtol=1e-6, atol=0)


@pytest.mark.parametrize("nodes", [(4e-12, 1e-12), (1e-12, 4e-12)])
def test_sign_swapped_weights_cancel_the_slow_source(nodes):
    # h = cos: outp's weight is +0.81 at 0.1 and 0.9 and -0.81 at 0.4 and 0.6, outn's the opposite;
    # the larger node's weight signs each point, so the four equal slow terms cancel
    points = [tank_point(phase, COSINE_ISF, 1.0, 1e6, nodes) for phase in (0.1, 0.4, 0.6, 0.9)]
    grid = np.array([1e5, 1e6])
    assert np.allclose(nz.oscillator(tank_params(COSINE_ISF, points), F_OSC, grid), to_time(1.0, grid), rtol=1e-6, atol=0)
    # with a large dc term every weight is positive and the terms add
    shifted = [5e11, 1e11, 0.0]
    points = [tank_point(phase, shifted, 1.0, 1e6, nodes) for phase in (0.1, 0.4, 0.6, 0.9)]
    expected = to_time(1.0 + slow_part(1e6, grid), grid)
    assert np.allclose(nz.oscillator(tank_params(shifted, points), F_OSC, grid), expected, rtol=1e-6, atol=0)


def test_garbled_or_missing_oscillator_noise_fails():
    good = [tank_point(k / 4, FLAT_ISF, 100.0) for k in range(4)]
    assert nz.oscillator(tank_params(FLAT_ISF, good), F_OSC, FREQS[20:40]).min() > 0
    broken = []
    for change in ("weight", "white", "psd", "weighted", "node", "points"):
        points = [dict(point) for point in good]
        if change == "weight":
            points[1]["weight_rad_per_c"] = {"outp": 1e11, "outn": 1.1e11}
        elif change == "white":
            points[2]["weighted"] = {**points[2]["weighted"], "white_psd": -100.0}
        elif change == "psd":
            points[0]["weighted"] = {**points[0]["weighted"], "psd": ["x"] * len(FREQS)}
        elif change == "weighted":
            del points[3]["weighted"]
        elif change == "node":
            del points[3]["outn"]
        else:
            points = points[:3]
        broken.append(points)
    for points in broken:
        with pytest.raises(lp.LoopError):
            nz.oscillator(tank_params(FLAT_ISF, points), F_OSC, FREQS[20:40])


class FlatLoop:
    def closed(self, freq):
        return 1.0

    def error(self, freq):
        return 1.0


def test_supply_jitter_known_answer():
    params = {"rx": {"supply_s_per_v": -0.1e-9}, "dtc": {"supply_s_per_v": -0.5e-9},
              "vco": {"pushing_hz_per_v": -3e6}}
    result = nz.supply_jitter(params, {"loop": FlatLoop(), "f_out_hz": 1.8e9})
    assert result["reference_s"] == pytest.approx(2 * 0.6e-9 * 3e-3, rel=1e-6, abs=0)
    assert result["oscillator_s"] == pytest.approx(2 * 3e6 * 3e-3 / (2 * np.pi * 1e6 * 3.6e9), rel=1e-6, abs=0)
    assert result["total_s"] == pytest.approx(result["reference_s"] + result["oscillator_s"], rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_both_orders(order):
    entries = [{"total_s": 1.1e-12}, {"total_s": 2.3e-12}][::order]
    assert entries[nz.largest(entries)]["total_s"] == 2.3e-12


def test_missing_or_garbled_spectrum_fails():
    with pytest.raises(lp.LoopError):
        nz.pump_input({"noise": {}, "pfd": {"min_pulse_s": 1e-10}}, 2e-4, FREQS)
    broken = spectrum(1e-24)
    broken["psd"][5] = "x"
    with pytest.raises(lp.LoopError):
        nz.pump_input({"noise": {"cp_on": broken}, "pfd": {"min_pulse_s": 1e-10}}, 2e-4, FREQS)
