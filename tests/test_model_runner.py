import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import runner  # noqa: E402
import design_values  # noqa: E402
import bench  # noqa: E402

F_OUT = runner.target_out(26214)
F_SPUR = runner.target_out(runner.SPUR_FRAC)     # 929 ck2 edges in 64 reference cycles


def cycles_at(times, freq):
    return np.asarray(times) * freq


def test_window_error_reads_a_known_offset():
    times = np.arange(200) * runner.T_REF
    ends, errors = runner.window_errors_ppm(times, cycles_at(times, F_OUT * (1 + 25e-6)), F_OUT)
    assert np.allclose(errors, 25.0, atol=1e-6)
    assert ends[0] == pytest.approx(times[64], rel=1e-6, abs=0)


def test_window_error_sign_follows_the_frequency():
    times = np.arange(100) * runner.T_REF
    _, low = runner.window_errors_ppm(times, cycles_at(times, F_OUT * (1 - 3e-6)), F_OUT)
    assert np.all(low < 0)


def test_window_error_needs_more_than_a_window():
    times = np.arange(64) * runner.T_REF
    with pytest.raises(runner.ModelError):
        runner.window_errors_ppm(times, cycles_at(times, F_OUT), F_OUT)


def test_settle_time_is_the_first_span_that_stays():
    ends = np.arange(1000) * runner.T_REF
    errors = np.where(ends < 2e-6, 500.0, 2.0)
    errors[300] = -50.0          # an excursion after a first entry
    settled = runner.settle_time(ends, errors)
    assert settled == pytest.approx(ends[301])


def test_settle_time_needs_the_hold():
    ends = np.arange(1000) * runner.T_REF        # 8 us
    errors = np.where(ends < 6e-6, 500.0, 2.0)    # inside for the last 2 us only
    assert runner.settle_time(ends, errors) is None


def test_worst_coldstart_in_both_orders():
    fast = {"coldstart_us": 6.0, "frac": 1, "seed": 1}
    slow = {"coldstart_us": 9.0, "frac": 2, "seed": 1}
    assert bench.worst_coldstart([fast, slow])[0] == 9.0
    assert bench.worst_coldstart([slow, fast])[0] == 9.0
    never = {"coldstart_us": None, "frac": 3, "seed": 2}
    assert bench.worst_coldstart([slow, never])[0] is None
    assert bench.worst_coldstart([never, slow])[0] is None


def test_spur_of_a_known_tone():
    per_period, periods = 929, 4
    count = per_period * periods
    edges = np.arange(count) / F_SPUR
    amplitude = 1e-12
    bin_ = 3 * periods                            # third pattern harmonic
    edges = edges + amplitude * np.cos(2 * np.pi * bin_ * np.arange(count) / count)
    level, offset = runner.spur_dbc(edges, F_SPUR, per_period, periods)
    expected = 20 * math.log10(2 * math.pi * F_SPUR * amplitude / 2)
    assert level == pytest.approx(expected, abs=0.05)
    assert offset == pytest.approx(3 * runner.F_REF / 64, rel=1e-3)


def test_spur_leaves_out_the_reference():
    per_period, periods = 929, 2
    count = per_period * periods
    index = np.arange(count)
    edges = index / F_SPUR
    edges = edges + 5e-12 * np.sin(2 * np.pi * 64 * periods * index / count)   # 125 MHz
    edges = edges + 0.1e-12 * np.sin(2 * np.pi * 5 * periods * index / count)
    level, offset = runner.spur_dbc(edges, F_SPUR, per_period, periods)
    assert offset == pytest.approx(5 * runner.F_REF / 64, rel=1e-3)
    assert level < -60


def test_spur_needs_enough_edges():
    with pytest.raises(runner.ModelError):
        runner.spur_dbc(np.arange(100) / F_OUT, F_OUT, 929, 2)


def test_records_missing_and_garbled(tmp_path):
    with pytest.raises(runner.ModelError):
        runner.read_records(str(tmp_path / "none.txt"), ["time_s"])
    path = tmp_path / "bad.txt"
    path.write_text("time_s out_cycles\n1e-9 2\n2e-9 x\n")
    with pytest.raises(runner.ModelError):
        runner.read_records(str(path), ["time_s", "out_cycles"])
    path.write_text("time out_cycles\n1e-9 2\n")
    with pytest.raises(runner.ModelError):
        runner.read_records(str(path), ["time_s", "out_cycles"])
    path.write_text("time_s out_cycles\n1e-9\n")
    with pytest.raises(runner.ModelError):
        runner.read_records(str(path), ["time_s", "out_cycles"])


def test_design_values_carry_every_key_the_models_read():
    params = design_values.design_values()
    assert len(params["vco"]["bands"]) == 16
    assert len(params["dtc"]["delay_s"]) == 128
    for key in ("pushing_hz_per_v", "drift_hz_per_k"):
        assert key in params["vco"]
    for block, keys in (("cp", ("vout", "iup_a", "idn_a", "unit_a", "leak_a")),
                        ("lf", ("r1", "c1", "c2", "r3", "c3", "preset_v")),
                        ("pfd", ("reset_delay_s", "min_pulse_s", "up_holds", "dn_holds")),
                        ("bbpd", ("offset_s", "window_s", "late_when_div_late")), ("div", ("delay_s", "high_s")), ("div2", ("delay_s",)), ("rx", ("supply_s_per_v",))):
        for key in keys:
            assert key in params[block], f"{block}.{key}"
    # reset code current and the range the bands cover
    middle = params["cp"]["vout"].index(0.6)
    assert params["cp"]["iup_a"][middle] == pytest.approx(8 * params["cp"]["unit_a"], rel=0.01)
    low = min(b["f_osc_hz"][0] for b in params["vco"]["bands"])
    high = max(b["f_osc_hz"][-1] for b in params["vco"]["bands"])
    assert low < 3.51e9 and high > 3.69e9


def test_band_edges_lie_between_band_centres():
    params = design_values.design_values()
    words = bench.band_edge_fracs(params)
    assert words and all(bench.FRAC_LOW < word < bench.FRAC_HIGH for word in words)
    centres = sorted(np.interp(0.6, b["vctrl"], b["f_osc_hz"]) for b in params["vco"]["bands"])
    for word in words:
        f_osc = 2 * runner.target_out(word)
        below = max(c for c in centres if c <= f_osc)
        above = min(c for c in centres if c >= f_osc)
        assert f_osc - below == pytest.approx(above - f_osc, rel=0.01)
    targets = bench.targets(params)
    assert targets[0] == bench.FRAC_LOW and targets[-1] == bench.FRAC_HIGH


# ---- LMS's settled gain ----------------------------------------------------------------------

def gain_run(gains, locked=None, frac=26214, span=8e-6):
    times = np.arange(0.0, span, runner.T_REF)
    gains = np.interp(times, np.linspace(0.0, span, len(gains)), gains)
    locked = np.ones_like(times) if locked is None else locked(times)
    return times, gains, locked


def test_settled_gain_averages_only_the_last_window():
    # 100 codes for the first half, 80 after: the last 4 us read 80, not the run's mean of 90
    times = np.arange(0.0, 8e-6, runner.T_REF)
    gains = np.where(times < 4e-6 - 2 * runner.T_REF, 100.0, 80.0)
    assert runner.settled_gain(times, gains, np.ones_like(times)) == pytest.approx(80.0, abs=1e-9)


def test_settled_gain_unlocked_in_the_window_is_none():
    times, gains, locked = gain_run([85.0, 85.0], locked=lambda t: (t < 7e-6).astype(float))
    assert runner.settled_gain(times, gains, locked) is None
    # unlocked only before the window: still read
    times, gains, locked = gain_run([85.0, 85.0], locked=lambda t: (t > 1e-6).astype(float))
    assert runner.settled_gain(times, gains, locked) == pytest.approx(85.0)


@pytest.mark.parametrize("broken", ["short", "empty", "unequal"])
def test_settled_gain_short_or_garbled_fails(broken):
    times, gains, locked = gain_run([85.0, 85.0])
    if broken == "short":
        times, gains, locked = times[:300], gains[:300], locked[:300]
    elif broken == "empty":
        times, gains, locked = times[:0], gains[:0], locked[:0]
    else:
        gains = gains[:-1]
    with pytest.raises(runner.ModelError):
        runner.settled_gain(times, gains, locked)


def test_ideal_gain_is_codes_per_output_period():
    params = design_values.design_values()
    delay = np.asarray(params["dtc"]["delay_s"])
    lsb = np.polyfit(np.arange(20, 109), delay[20:109], 1)[0]
    for frac in (2621, 49807):
        assert runner.ideal_gain(params, frac) == pytest.approx(1 / runner.target_out(frac) / lsb, rel=0.02)
    # a higher output frequency has a shorter period: fewer codes
    assert runner.ideal_gain(params, 49807) < runner.ideal_gain(params, 2621)


def test_worst_gain_error_in_both_orders():
    params = design_values.design_values()
    ideal = runner.ideal_gain(params, 26214)
    close = {"case": "coldstart", "frac": 26214, "seed": 1, "gain_codes": ideal + 0.5}
    low = {"case": "coldstart", "frac": 26214, "seed": 2, "gain_codes": ideal - 2.0}
    for order in ([close, low], [low, close]):
        error, which = bench.worst_gain_error(order, params)
        assert error == pytest.approx(-2.0, abs=1e-9) and which is low
    unsettled = {"case": "spur", "frac": runner.SPUR_FRAC, "seed": 1, "gain_codes": None}
    for order in ([close, unsettled], [unsettled, close]):
        assert bench.worst_gain_error(order, params) == (None, unsettled)
