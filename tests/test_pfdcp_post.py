import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import pfdcp_post  # noqa: E402
from measure import MeasureError  # noqa: E402

GOOD = os.path.join(os.path.dirname(__file__), "cases", "pfdcp_good")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "pfdcp_post.py")],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(GOOD, folder)
    return folder


def edit(path, column, change):
    """Rewrite one column of a wrdata table through change(time, values)."""
    lines = open(path).read().splitlines()
    names = lines[0].split()
    rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    rows[:, names.index(column)] = change(rows[:, 0], rows[:, names.index(column)])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{x:.8g}" for x in row) + "\n")


def test_known_case():
    result = run(GOOD)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    # 3 mV in the offset run beats 2 mV on a ramp; 150 MHz/V oscillator is 75 MHz/V at the output
    assert got["ripple_uv"] == pytest.approx(3000, rel=0.01)
    assert got["kvco_out_mhz_v"] == pytest.approx(75, rel=0.01)
    assert got["ref_spur_dbc"] == pytest.approx(20 * math.log10(75e6 * 3e-3 / 250e6), abs=0.1)
    assert got["preset_drift_mv"] == pytest.approx(3.0, rel=0.01)
    # C1 rises 2 mV over the last 6 cycles: 10 fC of up charge a cycle, cancelled with div 50 ps early
    assert got["static_offset_ps"] == pytest.approx(-50.0, rel=0.01)
    assert got["elapsed_s"] == pytest.approx(42.5)
    assert "cpu_s" not in got


def test_worst_run_picked_in_either_order(copy):
    zero, offset = copy / "pfdcp_locked_zero.txt", copy / "pfdcp_locked_offset.txt"
    os.rename(zero, copy / "swap")
    os.rename(offset, zero)
    os.rename(copy / "swap", offset)
    got = figures(run(copy).stdout)
    assert got["ripple_uv"] == pytest.approx(3000, rel=0.01)


def test_preset_drift_sign_does_not_matter(copy):
    edit(copy / "pfdcp_preset.txt", "v(vctrl)", lambda t, v: 1.2 - v)
    got = figures(run(copy).stdout)
    assert got["preset_drift_mv"] == pytest.approx(3.0, rel=0.01)


def test_tone_amplitude_and_ramp():
    time = np.linspace(0, 128e-9, 20001)
    value = 0.6 + 1e-3 * np.sin(2 * math.pi * 125e6 * time + 1.0) + 2e5 * time
    assert pfdcp_post.tone(time, value, 125e6, 8) == pytest.approx(1e-3, rel=1e-3)
    # a tone at twice the reference is not counted
    assert pfdcp_post.tone(time, 1e-3 * np.sin(2 * math.pi * 250e6 * time), 125e6, 8) < 1e-5


def test_spur_formula():
    # beta = 75 MHz/V * 10 mV / 125 MHz = 6e-3, sideband beta / 2
    assert pfdcp_post.spur_dbc(75e6, 10e-3) == pytest.approx(20 * math.log10(3e-3))


@pytest.mark.parametrize("damage", ["no_dn_pulse", "gain_falls", "pump_on_in_preset", "short_preset",
                                    "garbled", "missing", "no_rusage"])
def test_bad_inputs_fail(copy, damage):
    if damage == "no_dn_pulse":
        edit(copy / "pfdcp_locked_zero.txt", "v(dn)", lambda t, v: 0 * v)
    elif damage == "gain_falls":
        os.rename(copy / "pfdcp_gain_0.55.txt", copy / "swap")
        os.rename(copy / "pfdcp_gain_0.65.txt", copy / "pfdcp_gain_0.55.txt")
        os.rename(copy / "swap", copy / "pfdcp_gain_0.65.txt")
    elif damage == "pump_on_in_preset":
        edit(copy / "pfdcp_preset.txt", "v(up)", lambda t, v: np.where(np.mod(t, 8e-9) < 2e-9, 1.2, 0.0))
    elif damage == "short_preset":
        lines = open(copy / "pfdcp_preset.txt").read().splitlines()
        open(copy / "pfdcp_preset.txt", "w").write("\n".join(lines[:500]) + "\n")
    elif damage == "garbled":
        lines = open(copy / "pfdcp_locked_offset.txt").read().splitlines()
        lines[40] = lines[40].split()[0]
        open(copy / "pfdcp_locked_offset.txt", "w").write("\n".join(lines) + "\n")
    elif damage == "missing":
        os.remove(copy / "pfdcp_gain_0.65.txt")
    elif damage == "no_rusage":
        open(copy / "run.log", "w").write("nothing\n")
    result = run(copy)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_pulse_check_names_the_cycle():
    time = np.linspace(0, 64e-9, 6401)
    up = np.where(np.mod(time, 8e-9) < 0.2e-9, 1.2, 0.0)
    down = up.copy()
    down[time > 55.5e-9] = 0.0
    with pytest.raises(MeasureError):
        pfdcp_post.pulsing(time, up, down, 125e6, 8, 0.6)
