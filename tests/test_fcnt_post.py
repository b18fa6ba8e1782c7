"""fcnt_post: counter read-out against the ck2 edges sent, on synthetic waveforms with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fcnt_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
FCK = 1.8e9
START, STOP, END = 4.1e-9, 516.1e-9, 566e-9


def edges_in_window():
    # ck2 rises at (k + 0.25) / FCK: the sine below crosses zero upward there
    rises = (np.arange(0, END * FCK) + 0.25) / FCK
    return int(np.sum((rises > START) & (rises < STOP)))


def waveforms(final=None, later=None, before=0, mid_bit=None, stop=STOP, step=10e-12):
    """ck2 at 1.8 GHz, en high from START to stop, q showing `before`, then `final` from stop + 2 ns."""
    time = np.arange(0, END, step)
    ck2 = np.where(np.sin(2 * np.pi * FCK * time - np.pi / 2) > 0, VDD, 0.0)
    en = np.where((time > START) & (time < stop), VDD, 0.0)
    if final is None:
        final = edges_in_window()
    table = {"time": time, "v(ck2)": ck2, "v(en)": en, "v(clr)": np.zeros_like(time)}
    for bit in range(10):
        level = np.where(time < START + 1e-9, (before >> bit) & 1, (final >> 1 >> bit) & 1)
        level = np.where(time > stop + 2e-9, (final >> bit) & 1, level)
        if later is not None:
            level = np.where(time > stop + 35e-9, (later >> bit) & 1, level)
        table[f"v(q{bit})"] = level * VDD
    if mid_bit is not None:
        table[f"v(q{mid_bit})"] = np.where(time > stop + 2e-9, VDD / 2, table[f"v(q{mid_bit})"])
    table["i(vd)"] = np.where((time > START) & (time < stop), -100e-6, -1e-6)
    return table


def test_window_holds_921_or_922_edges():
    assert edges_in_window() in (921, 922)


def test_exact_count_is_no_error():
    result = fcnt_post.analyse(waveforms(), VDD)
    assert result["count_errors"] == 0
    assert result["count"] == result["sent"] == edges_in_window()


@pytest.mark.parametrize("offset", [-1, 1])
def test_one_count_off_is_allowed(offset):
    result = fcnt_post.analyse(waveforms(final=edges_in_window() + offset), VDD)
    assert result["count_errors"] == 0


@pytest.mark.parametrize("offset", [-2, 2])
def test_two_counts_off_is_an_error(offset):
    result = fcnt_post.analyse(waveforms(final=edges_in_window() + offset), VDD)
    assert result["count_errors"] == 1


def test_half_count_is_an_error():
    result = fcnt_post.analyse(waveforms(final=edges_in_window() // 2), VDD)
    assert result["count_errors"] == 1
    assert result["count"] == edges_in_window() // 2


def test_bits_that_move_after_the_stop_are_an_error():
    sent = edges_in_window()
    result = fcnt_post.analyse(waveforms(final=sent, later=sent + 1), VDD)
    assert result["count_errors"] == 1


def test_uncleared_counter_is_an_error():
    result = fcnt_post.analyse(waveforms(before=5), VDD)
    assert result["count_errors"] == 1


def test_bit_at_mid_rail_is_an_error():
    result = fcnt_post.analyse(waveforms(mid_bit=9), VDD)
    assert result["count_errors"] >= 2


def test_power_running_and_idle():
    result = fcnt_post.analyse(waveforms(), VDD)
    assert result["power_on_w"] == pytest.approx(120e-6, rel=1e-3)
    assert result["power_off_w"] == pytest.approx(1.2e-6, rel=1e-3)


def test_en_that_never_falls_fails():
    with pytest.raises(MeasureError):
        fcnt_post.analyse(waveforms(stop=END + 1e-9), VDD)


def test_short_window_fails():
    with pytest.raises(MeasureError):
        fcnt_post.analyse(waveforms(final=300, stop=200e-9), VDD)


def test_missing_column_fails():
    table = waveforms()
    del table["v(q3)"]
    with pytest.raises(MeasureError):
        fcnt_post.analyse(table, VDD)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "fcnt_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_garbled_input_exits_non_zero():
    done = run_main(os.path.join(ROOT, "tests", "cases", "fcnt_garbled"))
    assert done.returncode != 0
    assert "fcnt_post" in done.stderr


def test_missing_input_exits_non_zero():
    done = run_main(os.path.join(ROOT, "tests", "cases", "fcnt_missing"))
    assert done.returncode != 0
