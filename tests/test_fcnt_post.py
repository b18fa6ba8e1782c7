"""fcnt_post: counter read-out against the ck2 edges sent, and its hold, on synthetic waveforms with known answers."""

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
START, STOP, END = 4.1e-9, 516.1e-9, 1536e-9


def edges_in_window():
    # ck2 rises at (k + 0.25) / FCK: the sine below crosses zero upward there
    rises = (np.arange(0, END * FCK) + 0.25) / FCK
    return int(np.sum((rises > START) & (rises < STOP)))


def waveforms(final=None, later=None, before=0, mid_bit=None, stop=STOP, end=END, step=10e-12,
              flips=(), n1=None):
    """ck2 at 1.8 GHz, en high from START to stop, q showing `before`, then `final` from stop + 2 ns.

    `later` replaces the word from stop + 35 ns; each (bit, t0, t1) in `flips` inverts that bit
    from stop + t0 to stop + t1; `n1` maps a stage to the peak of its n1 node after the stop.
    """
    time = np.arange(0, end, step)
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
        for flip, t0, t1 in flips:
            if flip == bit:
                level = np.where((time > stop + t0) & (time < stop + t1), 1 - level, level)
        table[f"v(q{bit})"] = level * VDD
    if mid_bit is not None:
        table[f"v(q{mid_bit})"] = np.where(time > stop + 2e-9, VDD / 2, table[f"v(q{mid_bit})"])
    if n1 is not None:
        for bit in range(10):
            peak = n1.get(bit, 0.0)
            rise = np.clip((time - stop) / 1e-6, 0.0, 1.0)
            table[f"v(xfcnt.n1b{bit})"] = peak * rise
    table["i(vd)"] = np.where((time > START) & (time < stop), -100e-6, -1e-6)
    return table


def test_window_holds_921_or_922_edges():
    assert edges_in_window() in (921, 922)


def test_exact_count_is_no_error():
    result = fcnt_post.analyse(waveforms(), VDD)
    assert result["count_errors"] == 0
    assert result["hold_errors"] == 0
    assert result["count"] == result["sent"] == result["final"] == edges_in_window()
    assert result["hold_s"] == pytest.approx(END - 10e-12 - STOP - fcnt_post.READ_AFTER, abs=0.2e-9)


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
    assert result["hold_errors"] == 2   # 921 to 922 moves bits 0 and 1: 1001 to 1010
    result = fcnt_post.analyse(waveforms(final=sent, later=sent + 2), VDD)
    assert result["hold_errors"] == 1   # 921 to 923 moves bit 1 alone


# 921 is 11 1001 1001: bit 7 high, bit 6 low, bit 3 high, bit 2 low


def test_bit_lost_late_in_the_hold_is_a_hold_error_alone():
    result = fcnt_post.analyse(waveforms(flips=[(7, 500e-9, 2e-6)]), VDD)
    assert result["count_errors"] == 0
    assert result["hold_errors"] == 1
    assert result["final"] == edges_in_window() - 128


def test_bit_set_late_in_the_hold_is_a_hold_error():
    result = fcnt_post.analyse(waveforms(flips=[(6, 500e-9, 2e-6)]), VDD)
    assert result["count_errors"] == 0
    assert result["hold_errors"] == 1
    assert result["final"] == edges_in_window() + 64


def test_two_bits_lost_are_two_hold_errors():
    result = fcnt_post.analyse(waveforms(flips=[(3, 300e-9, 2e-6), (7, 700e-9, 2e-6)]), VDD)
    assert result["hold_errors"] == 2


def test_glitch_that_recovers_is_a_hold_error():
    result = fcnt_post.analyse(waveforms(flips=[(9, 400e-9, 401e-9)]), VDD)
    assert result["hold_errors"] == 1
    assert result["final"] == result["count"]


def test_short_hold_fails():
    with pytest.raises(MeasureError):
        fcnt_post.analyse(waveforms(end=STOP + 0.5e-6), VDD)


def test_n1_peak_of_the_stages_held_by_their_keeper():
    # bits 3 and 7 are high with their clocks (x2, x6) high: only their n1 count
    result = fcnt_post.analyse(waveforms(n1={3: 0.1, 7: 0.3, 5: 0.9}), VDD)
    assert result["hold_n1_peak_v"] == pytest.approx(0.3, abs=1e-3)
    result = fcnt_post.analyse(waveforms(n1={3: 0.3, 7: 0.1, 9: 0.9}), VDD)
    assert result["hold_n1_peak_v"] == pytest.approx(0.3, abs=1e-3)


def test_n1_column_missing_for_a_held_stage_fails():
    table = waveforms(n1={3: 0.1})
    del table["v(xfcnt.n1b7)"]
    with pytest.raises(MeasureError):
        fcnt_post.analyse(table, VDD)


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


def test_en_that_falls_before_the_end_of_the_run_only_once():
    table = waveforms()
    table["v(en)"] = np.where((table["time"] > 1.2e-6) & (table["time"] < 1.3e-6), VDD, table["v(en)"])
    with pytest.raises(MeasureError):
        fcnt_post.analyse(table, VDD)


def test_missing_column_fails():
    table = waveforms()
    del table["v(q3)"]
    with pytest.raises(MeasureError):
        fcnt_post.analyse(table, VDD)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "fcnt_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_main_prints_the_figures(tmp_path):
    table = waveforms(flips=[(7, 500e-9, 2e-6)], n1={3: 0.05, 7: 0.4}, step=25e-12)
    names = list(table)
    with open(tmp_path / "fcnt.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.6g")
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 321.5\n")
    done = run_main(str(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["count_errors"]) == 0
    assert float(figures["hold_errors"]) == 1
    assert float(figures["count"]) == edges_in_window()
    assert float(figures["count_after_hold"]) == edges_in_window() - 128
    assert float(figures["hold_n1_peak_mv"]) == pytest.approx(400, rel=1e-2)
    assert float(figures["elapsed_s"]) == 321.5
    assert "cpu_s" not in figures


def test_garbled_input_exits_non_zero():
    done = run_main(os.path.join(ROOT, "tests", "cases", "fcnt_garbled"))
    assert done.returncode != 0
    assert "fcnt_post" in done.stderr


def test_missing_input_exits_non_zero():
    done = run_main(os.path.join(ROOT, "tests", "cases", "fcnt_missing"))
    assert done.returncode != 0
