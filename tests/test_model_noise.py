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


def test_oscillator_white_noise_through_a_flat_sensitivity():
    points = [{"phase": k / 4, "outp": {**spectrum(1e-22), "white_psd": 1e-22},
               "outn": {**spectrum(3e-22), "white_psd": 3e-22}} for k in range(4)]
    params = {"vco": {"isf": {"h_fourier_rad_per_c": [1e11, 0.0, 0.0]}}, "noise": {"vco_tank": {"points": points}}}
    grid = np.array([1e6])
    expected = (1e11 ** 2 * 4e-22) / (2 * np.pi * 1e6) ** 2 / (2 * np.pi * 3.6e9) ** 2
    assert nz.oscillator(params, 3.6e9, grid)[0] == pytest.approx(expected, rel=1e-9)


class FlatLoop:
    def closed(self, freq):
        return 1.0

    def error(self, freq):
        return 1.0


def test_supply_jitter_known_answer():
    params = {"rx": {"supply_s_per_v": -0.1e-9}, "dtc": {"supply_s_per_v": -0.5e-9},
              "vco": {"pushing_hz_per_v": -3e6}}
    result = nz.supply_jitter(params, {"loop": FlatLoop(), "f_out_hz": 1.8e9})
    assert result["reference_s"] == pytest.approx(2 * 0.6e-9 * 3e-3)
    assert result["oscillator_s"] == pytest.approx(2 * 3e6 * 3e-3 / (2 * np.pi * 1e6 * 3.6e9))
    assert result["total_s"] == pytest.approx(result["reference_s"] + result["oscillator_s"])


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
