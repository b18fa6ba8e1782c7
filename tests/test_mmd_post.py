"""mmd_post: counts, delays and power from synthetic div2/mmd waveforms with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import mmd_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
FIN = 3.6e9
T_CK = 2 / FIN
EDGE = 20e-12


def square(time, rises, width, edge=EDGE):
    """Rail-to-rail pulses of the given width starting at each rise, with linear edges."""
    value = np.zeros_like(time)
    for start in rises:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        value = np.maximum(value, up - down)
    return VDD * value


def waveforms(pattern=(0, 1, 0, 0, 1), stop=62e-9, latch_delay=60e-12, converter_delay=200e-12,
              div_delay=100e-12, mod_delay=250e-12, shift=None, dead=False):
    """ck2 from the oscillator, div from a 2/3 chain that reads mod at the launching ck2 edge."""
    time = np.arange(0, stop, 1e-12)
    phase = 2 * np.pi * FIN * time
    inp = 0.6 + 0.4 * np.sin(phase)
    inn = 0.6 - 0.4 * np.sin(phase)
    # oscillator differential falls at (k + 1/2) / FIN; the slave output falls after every
    # second one and ck2 rises after that
    slave_falls = np.arange(0.5 / FIN, stop, T_CK) + latch_delay
    slave = 0.25 - 0.5 * square(time, slave_falls, T_CK / 2, edge=1e-12) / VDD
    ck_rises = slave_falls + converter_delay - EDGE / 2
    ck2 = square(time, ck_rises, T_CK / 2)
    launches, mods, index, k = [], [], 3, 0
    mod_level = pattern[0]
    mod_times, mod_values = [0.0], [mod_level]
    while index < len(ck_rises) - 1:
        launches.append(index)
        count = 14 + mod_level
        k += 1
        mod_level = pattern[k % len(pattern)]
        mod_times.append(ck_rises[index] + div_delay + mod_delay)
        mod_values.append(mod_level)
        index += count
    div_rises = ck_rises[launches] + div_delay
    if shift is not None:
        div_rises[shift] += T_CK
    div = np.zeros_like(time) if dead else square(time, div_rises, T_CK)
    mod = np.zeros_like(time)
    for when, level in zip(mod_times, mod_values):
        mod = np.where(time >= when, level * VDD, mod)
    table = {"time": time, "v(inp)": inp, "v(inn)": inn, "v(xdiv2.sp)": 0.9 + slave / 2,
             "v(xdiv2.sn)": 0.9 - slave / 2, "v(ck2)": ck2, "v(div)": div, "v(mod)": mod}
    for block, current in (("div2", 1.6e-3), ("mmd", 0.2e-3), ("obuf", 0.6e-3)):
        table[f"i(v{block})"] = np.full_like(time, -current)
    return table


def test_clean_run_has_no_errors_and_known_delays():
    result = mmd_post.analyse(waveforms(), VDD)
    assert result["count_errors"] == 0
    assert result["periods"] >= 5
    assert set(result["counts"]) == {14, 15}
    assert result["div_delay_s"] == pytest.approx(100e-12, abs=2e-12)
    assert result["div2_delay_s"] == pytest.approx(260e-12, abs=2e-12)
    assert result["mod_hold_s"] == pytest.approx(350e-12 - EDGE / 2, abs=2e-12)


def test_delays_follow_their_edges():
    result = mmd_post.analyse(waveforms(converter_delay=110e-12, div_delay=200e-12), VDD)
    assert result["div_delay_s"] == pytest.approx(200e-12, abs=2e-12)
    assert result["div2_delay_s"] == pytest.approx(170e-12, abs=2e-12)


def test_oscillator_delay_longer_than_its_period():
    # 350 ps against a 278 ps oscillator period: the delay must not wrap
    result = mmd_post.analyse(waveforms(latch_delay=90e-12, converter_delay=260e-12), VDD)
    assert result["div2_delay_s"] == pytest.approx(350e-12, abs=2e-12)
    assert result["count_errors"] == 0


def test_counts_follow_mod_read_at_the_launching_edge():
    # a mod that changes soon after div would read wrong if sampled after the div edge
    result = mmd_post.analyse(waveforms(mod_delay=10e-12), VDD)
    assert result["count_errors"] == 0
    assert result["expected"] == result["counts"]


def test_one_late_div_edge_is_two_errors():
    result = mmd_post.analyse(waveforms(shift=3), VDD)
    assert result["count_errors"] == 2


def test_dead_divider_counts_every_period_wrong():
    result = mmd_post.analyse(waveforms(dead=True), VDD)
    assert result["count_errors"] >= 5


def test_mod_stuck_cannot_show_both_ratios():
    with pytest.raises(MeasureError):
        mmd_post.analyse(waveforms(pattern=(0,)), VDD)


def test_power_of_each_block():
    result = mmd_post.analyse(waveforms(), VDD)
    assert result["power_div2_w"] == pytest.approx(1.92e-3, rel=1e-3)
    assert result["power_mmd_w"] == pytest.approx(0.24e-3, rel=1e-3)
    assert result["power_obuf_w"] == pytest.approx(0.72e-3, rel=1e-3)


def test_missing_column_fails():
    table = waveforms()
    del table["v(mod)"]
    with pytest.raises(MeasureError):
        mmd_post.analyse(table, VDD)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mmd_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_garbled_input_exits_non_zero():
    done = run_main(os.path.join(ROOT, "tests", "cases", "mmd_garbled"))
    assert done.returncode != 0
    assert "mmd_post" in done.stderr


def test_missing_input_exits_non_zero():
    done = run_main(os.path.join(ROOT, "tests", "cases", "mmd_missing"))
    assert done.returncode != 0


def test_run_time_from_rusage_is_named_elapsed():
    path = os.path.join(ROOT, "tests", "cases", "mmd_garbled", "run.log")
    assert mmd_post.run_seconds(path) == ("elapsed_s", pytest.approx(123.5))
