import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import cp_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(BENCHES, "cp_post.py")


def run(case):
    env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    return subprocess.run([sys.executable, SCRIPT],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def passed(case):
    """The figures of a case that must read cleanly."""
    result = run(case)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_worst_at_high_end_down_larger():
    got = passed("cp_tilt_high")
    # 205 against 199 uA at 0.85 V
    assert got["mismatch_pct"] == pytest.approx(600 / 202, rel=1e-3)
    assert got["mismatch_mid_pct"] == pytest.approx(1.0, rel=1e-3)
    assert got["icp_ua"] == pytest.approx(200.0, rel=1e-4)
    assert got["iref_ua"] == pytest.approx(25.0, rel=1e-4)
    assert got["gain"] == pytest.approx(8.0, rel=1e-4)
    assert got["elapsed_s"] == pytest.approx(3.25)
    assert "cpu_s" not in got


def test_worst_at_low_end_up_smaller():
    got = passed("cp_tilt_low")
    # 199 against 200.5 uA at 0.35 V, while up is the larger one at 0.6 V
    assert got["mismatch_pct"] == pytest.approx(150 / 199.75, rel=1e-3)
    assert got["mismatch_mid_pct"] == pytest.approx(50 / 200.75, rel=1e-3)
    assert got["icp_ua"] == pytest.approx(200.75, rel=1e-4)
    assert got["gain"] == pytest.approx(200.75 / 25, rel=1e-4)


def test_gain_of_a_pump_at_two_thirds_of_its_reference_ratio():
    # the tilt_high currents over a 37.5 uA reference: 200 / 37.5
    got = passed("cp_gain_low")
    assert got["gain"] == pytest.approx(200 / 37.5, rel=1e-4)
    assert got["iref_ua"] == pytest.approx(37.5, rel=1e-4)


def test_mismatch_picks_worst_in_both_orders():
    volts = np.array([0.35, 0.6, 0.85])
    up = np.array([1.0, 1.0, 1.0])
    assert cp_post.mismatch(volts, up, np.array([1.1, 1.0, 1.02]))[1] == 0.35
    assert cp_post.mismatch(volts, up, np.array([1.02, 1.0, 1.1]))[1] == 0.85


def test_points_outside_the_range_are_ignored():
    volts = np.array([0.3, 0.35, 0.6, 0.85, 0.9])
    up = np.ones(5)
    down = np.array([2.0, 1.01, 1.0, 1.01, 2.0])
    worst, _ = cp_post.mismatch(volts, up, down)
    assert worst == pytest.approx(100 * 0.01 / 1.005)


@pytest.mark.parametrize("case", ["cp_sign", "cp_short", "cp_garbled", "cp_nolog", "cp_noref", "cp_ref_sign", "no_such_case"])
def test_bad_inputs_fail(case):
    result = run(case)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_cpu_line_gives_cpu_seconds(tmp_path):
    for name in ("cp_up.txt", "cp_dn.txt"):
        shutil.copy(os.path.join(CASES, "cp_tilt_high", name), tmp_path / name)
    (tmp_path / "run.log").write_text("Total CPU time (seconds) = 2.5 \nTotal elapsed time (seconds) = 7.5 \n")
    result = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["cpu_s"] == pytest.approx(2.5)
    assert "elapsed_s" not in got
