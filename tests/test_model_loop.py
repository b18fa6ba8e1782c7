import json
import math

import numpy as np
import pytest

from model_scripts import load


lp = load("model_loop", "loop.py")


def second_order(unity, zero_ratio):
    """L(s) = K (1 + s/wz) / s^2 with |L| = 1 at unity: phase margin atan(unity / zero)."""
    wu, wz = 2 * math.pi * unity, 2 * math.pi * unity / zero_ratio
    k = wu ** 2 / math.sqrt(1 + (wu / wz) ** 2)
    return lambda f: k * (1 + 2j * np.pi * np.asarray(f) / wz) / (2j * np.pi * np.asarray(f)) ** 2


def test_textbook_second_order():
    unity, margin = lp.unity_gain(second_order(2e6, 3.0))
    assert unity == pytest.approx(2e6, rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(3.0)), abs=0.01)


def series_rc_loop(delay=0.0):
    """Icp into R1 + C1 alone (C2, C3 negligible, R3 none): PM = atan(wu R1 C1)."""
    values = {"r1": 13e3, "c1": 30e-12, "c2": 1e-21, "r3": 1e-6, "c3": 1e-21}
    return lp.Loop(200e-6, values, 150e6, 2 * 1.8e9 / lp.F_REF, delay)


def test_filter_loop_matches_the_rc_formula():
    loop = series_rc_loop()
    unity, margin = loop.unity()
    expected = 200e-6 * 150e6 / (2 * 1.8e9 / lp.F_REF) * 13e3 / (2 * math.pi)   # high-frequency asymptote
    assert unity == pytest.approx(expected, rel=0.02)
    assert margin == pytest.approx(math.degrees(math.atan(2 * math.pi * unity * 13e3 * 30e-12)), abs=0.05)


def test_delay_takes_its_phase():
    unity, margin = series_rc_loop().unity()
    _, delayed = series_rc_loop(4e-9).unity()
    assert margin - delayed == pytest.approx(360 * unity * 4e-9, rel=0.02)


def test_closed_and_error_add_to_one():
    loop = series_rc_loop(4e-9)
    freqs = np.logspace(4, 8, 20)
    assert np.allclose(loop.closed(freqs) + loop.error(freqs), 1.0)
    assert abs(loop.closed(1e4)) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_farthest_bandwidth_and_smallest_margin(order):
    results = [{"f_out_hz": 1.755e9, "bw_hz": 1.5e6, "pm_deg": 58.0},
               {"f_out_hz": 1.845e9, "bw_hz": 2.4e6, "pm_deg": 52.0}][::order]
    bandwidth, margin = lp.worst(results)
    assert bandwidth["bw_hz"] == 1.5e6
    assert margin["pm_deg"] == 52.0


def band(number, offset):
    volts = [0.3, 0.5, 0.7, 0.9]
    return {"band": number, "vctrl": volts, "f_osc_hz": [3.3e9 + 30e6 * number + offset + 150e6 * v for v in volts]}


def params():
    volts = list(np.round(np.arange(0.1, 1.11, 0.01), 3))
    return {"vco": {"bands": [band(number, 0.0) for number in range(16)], "cvar_f": 0.3e-12},
            "cp": {"vout": volts, "iup_a": [200e-6] * len(volts), "idn_a": [200e-6] * len(volts),
                   "pulse_s": [25e-12, 100e-12], "pulse_up": [1.0, 0.7], "pulse_dn": [1.0, 0.7]},
            "lf": {"r1": 13e3, "c1": 30e-12, "c2": 1e-12, "r3": 8.3e3, "c3": 0.5e-12},
            "div2": {"delay_s": 100e-12}, "div": {"delay_s": 300e-12}}


def test_lock_point_reads_the_band_slope():
    band_chosen, vlock, kvco = lp.lock_point(lp.band_curves(params()), 3.6e9)
    assert kvco == pytest.approx(150e6, rel=1e-6)
    assert 3.3e9 + 30e6 * band_chosen + 150e6 * vlock == pytest.approx(3.6e9, rel=1e-9)
    assert abs(vlock - 0.6) < 0.11


def test_analyse_gives_three_points_near_design():
    summary = lp.analyse(params())
    assert len(summary["points"]) == 3
    assert 1.0e6 < summary["bw_hz"] < 3.0e6
    assert 40 < summary["pm_deg"] < 70


def test_pump_gain_in_lock_is_the_first_pulse_span():
    plain = lp.pump_current(params(), 0.6)
    slow = params()
    slow["cp"]["pulse_up"] = [0.8, 0.5]
    slow["cp"]["pulse_dn"] = [0.6, 0.5]
    assert plain == pytest.approx(200e-6)
    assert lp.pump_current(slow, 0.6) == pytest.approx(140e-6)
    del slow["cp"]["pulse_dn"]
    with pytest.raises(lp.LoopError):
        lp.pump_current(slow, 0.6)


@pytest.mark.parametrize("damage", ["missing", "string", "short_band", "nan"])
def test_bad_params_fail(damage):
    broken = params()
    if damage == "missing":
        del broken["lf"]["r3"]
    elif damage == "string":
        broken["div"]["delay_s"] = "300p"
    elif damage == "short_band":
        broken["vco"]["bands"] = broken["vco"]["bands"][:15]
    else:
        broken["cp"]["iup_a"][40] = float("nan")
    with pytest.raises(lp.LoopError):
        lp.analyse(broken)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"vco": ')
    with pytest.raises(lp.LoopError):
        lp.load(str(path))
    with pytest.raises(lp.LoopError):
        lp.load(str(tmp_path / "none.json"))
    path.write_text(json.dumps([1, 2]))
    with pytest.raises(lp.LoopError):
        lp.load(str(path))
