import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vco_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FULL = (0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85)
ENDS = (0.35, 0.6, 0.85)


def linear(band, vctrl, step=30e6, kvco=150e6):
    return 3.4e9 + step * band + kvco * (vctrl - 0.6)


def write_point(folder, name, freq, vctrl, band, vdd=1.2, current=1.9e-3, therm=None):
    time = 2e-9 + np.arange(500) * 5e-12
    bits = [vdd * ((band >> bit) & 1) for bit in range(4)]
    columns = [time, 0.7 * np.sin(2 * math.pi * freq * time + 0.3), np.full_like(time, vctrl)]
    columns += [np.full_like(time, level) for level in bits]
    columns += [np.full_like(time, vdd), np.full_like(time, current)]
    names = "time vout v(v1) v(band0) v(band1) v(band2) v(band3) v(vdda) isup"
    if therm is not None:
        columns.append(np.full_like(time, therm))
        names += " v(therm)"
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(names + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")


# thermometer Vbe at -40 and 125 C, as the bench's pnpMPA at 1 uA reads them
THERM = (0.858, 0.575)


# start run: enable at 1 ns, the frequency settles exponentially from START_OFFSET off, the supply
# steps 30 mV down at 150 ns and 30 mV up from there at 250 ns (10 ns ramps), run ends at 350 ns
START_TAU = 10e-9
START_OFFSET = -0.2
ENABLE = 1e-9


def write_start(folder, final=3.5e9, push=(3.5e9, 3.4964e9), offset=START_OFFSET, tau=START_TAU,
                steps=(-0.03, 0.03), enable=ENABLE, columns_left_out=()):
    time = np.arange(0, 350e-9, 5e-12)
    vdd = np.interp(time, [0, 150e-9, 160e-9, 250e-9, 260e-9, 350e-9],
                    [1.2, 1.2, 1.2 + steps[0], 1.2 + steps[0], 1.2 + steps[1], 1.2 + steps[1]])
    settle = 1 + offset * np.exp(-np.clip(time - enable, 0, None) / tau)
    level = np.interp(time, [0, 150e-9, 160e-9, 250e-9, 260e-9, 350e-9],
                      [final, final, push[0], push[0], push[1], push[1]])
    freq = level * settle
    phase = 2 * math.pi * np.cumsum(freq) * 5e-12
    en = np.where(time > enable, 1.2, 0.0)
    data = {"time": time, "vout": 0.7 * np.sin(phase + 0.3), "v(v1)": np.full_like(time, 0.6)}
    for bit in range(4):
        data[f"v(band{bit})"] = np.full_like(time, 1.2 * ((7 >> bit) & 1))
    data.update({"v(vdda)": vdd, "isup": np.full_like(time, 1.9e-3), "v(en)": en})
    names = [name for name in data if name not in columns_left_out]
    with open(os.path.join(folder, "start.dat"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]), fmt="%.10e")


def write_run(folder, model=linear, push=(3.5e9, 3.4964e9), drift=(3.52e9, 3.49e9), therm=THERM, drift_band=7,
              step=(3.5015e9, 3.4985e9)):
    for band in range(16):
        for vctrl in FULL if band in (0, 7, 15) else ENDS:
            write_point(folder, f"tune_b{band}_v{vctrl}.dat", model(band, vctrl), vctrl, band)
    write_point(folder, "push_-0.03.dat", push[0], 0.6, 7, vdd=1.17)
    write_point(folder, "push_0.03.dat", push[1], 0.6, 7, vdd=1.23)
    write_start(folder, push=step)
    write_point(folder, "drift_-40.dat", drift[0], 0.6, drift_band, therm=therm[0])
    write_point(folder, "drift_125.dat", drift[1], 0.6, drift_band, therm=therm[1])
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Total elapsed time (seconds) = 171.5 \n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "vco_post.py")],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    values = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return result.returncode, values


def post(folder, change=None, **run):
    """Exit code and figures of vco_post on a run written by write_run(folder, **run), then change(folder)."""
    write_run(folder, **run)
    if change is not None:
        change(folder)
    return run_post(folder)


def figures(folder, change=None, **run):
    code, values = post(folder, change, **run)
    assert code == 0
    return values


def without(prefix):
    """Removes the run's files whose names start with prefix (at least one)."""
    def change(folder):
        names = [name for name in os.listdir(folder) if name.startswith(prefix)]
        assert names, f"no file {prefix}* to remove"
        for name in names:
            os.remove(os.path.join(folder, name))
    return change


def garbled(name):
    """Puts the garbled copy of a file from the cases in place of the run's."""
    return lambda folder: shutil.copy(os.path.join(CASES, "vco_garbled", name), folder)


def start(**changes):
    """Writes the start run again with write_start's defaults but for changes."""
    return lambda folder: write_start(folder, **changes)


def curves_of(model):
    return {band: (np.array(FULL), np.array([model(band, v) for v in FULL])) for band in range(16)}


def test_known_figures(tmp_path):
    values = figures(tmp_path)
    # oscillator 3.4 GHz - 37.5 MHz at band 0, +450 + 37.5 MHz at band 15; output is half
    assert values["fout_min_ghz"] == pytest.approx((3.4e9 - 37.5e6) / 2e9, abs=2e-5)
    assert values["fout_max_ghz"] == pytest.approx((3.4e9 + 450e6 + 37.5e6) / 2e9, abs=2e-5)
    # each band spans 75 MHz, centres 30 MHz apart: overlap 45 MHz, 150 % of a step
    assert values["overlap_min_pct"] == pytest.approx(150, abs=0.5)
    assert values["kvco_min_mhz_per_v"] == pytest.approx(150, abs=1)
    assert values["kvco_max_mhz_per_v"] == pytest.approx(150, abs=1)
    assert values["kvco_flat_pct"] == pytest.approx(0, abs=0.5)
    # 3.6 MHz lost over 60 mV; in the start run's steps 3 MHz
    assert values["pushing_mhz_per_v"] == pytest.approx(60, abs=1)
    assert values["pushing_step_mhz_per_v"] == pytest.approx(50, abs=1)
    # 30 MHz lower hot than cold
    assert values["drift_mhz"] == pytest.approx(-30, abs=0.5)
    # settles from 20 % low with 10 ns: within 1 % after ln(20) tau, 0.1 % after ln(200) tau,
    # read at the end of the cycle that is last outside (at most one 0.29 ns period late)
    assert values["start_ns"] == pytest.approx(10 * math.log(20), abs=0.35)
    assert values["start_fine_ns"] == pytest.approx(10 * math.log(200), abs=0.35)
    assert values["i_ma"] == pytest.approx(1.9)
    assert values["elapsed_s"] == pytest.approx(171.5)
    assert "cpu_s" not in values
    table = np.loadtxt(os.path.join(tmp_path, "vco_tuning.txt"), skiprows=1)
    assert table.shape == (16 * 3 + 3 * 4, 3)


@pytest.mark.parametrize("narrow", [2, 13])
def test_overlap_takes_the_narrowest_step_in_either_order(narrow):
    other = 15 - narrow

    def model(band, vctrl):
        extra = (65e6 if band >= narrow else 0) + (40e6 if band >= other else 0)
        return linear(band, vctrl) + extra

    # steps of 95 MHz (overlap -20 MHz) and 70 MHz (overlap 5 MHz)
    assert vco_post.overlap_min_pct(curves_of(model)) == pytest.approx(-20 / 95 * 100, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_extremes_in_either_order(order):
    def model(band, vctrl):
        return linear(band, vctrl, kvco=(150 + order * 4 * (band - 7.5)) * 1e6)

    slopes = vco_post.kvco_slopes(curves_of(model))
    assert slopes.min() == pytest.approx(120, abs=1e-6)
    assert slopes.max() == pytest.approx(180, abs=1e-6)


@pytest.mark.parametrize("bowed", [0, 15])
def test_kvco_flatness_takes_the_worst_band(bowed):
    def model(band, vctrl):
        bow = -200e6 * (vctrl - 0.6) ** 2 if band == bowed else 0
        return linear(band, vctrl) + bow

    # the bowed band's slope is 150 - 400 (v - 0.6) MHz/V: 210 on 0.4..0.5 V, 90 on 0.7..0.8 V
    assert vco_post.kvco_flat_pct(curves_of(model)) == pytest.approx(100 * 120 / 300, abs=0.01)


def test_kvco_window_leaves_out_the_ends():
    def model(band, vctrl):
        return linear(band, vctrl) + (5e9 * (vctrl - 0.8) ** 2 if vctrl > 0.8 else 0)

    slopes = vco_post.kvco_slopes(curves_of(model))
    assert slopes.max() == pytest.approx(150, abs=1e-6)


def test_bands_out_of_order_fail():
    def model(band, vctrl):
        return linear(15 - band, vctrl)

    with pytest.raises(MeasureError):
        vco_post.overlap_min_pct(curves_of(model))


def test_pushing_sign_and_size(tmp_path):
    values = figures(tmp_path, push=(3.5e9, 3.5048e9))
    assert values["pushing_mhz_per_v"] == pytest.approx(80, abs=1)


def test_drift_sign_and_size(tmp_path):
    values = figures(tmp_path, drift=(3.49e9, 3.5125e9))
    assert values["drift_mhz"] == pytest.approx(22.5, abs=0.5)


@pytest.mark.parametrize("offset", [-0.2, 0.1])
def test_start_from_either_side(tmp_path, offset):
    values = figures(tmp_path, start(offset=offset, tau=15e-9))
    assert values["start_ns"] == pytest.approx(15 * math.log(abs(offset) / 0.01), abs=0.35)
    assert values["start_fine_ns"] == pytest.approx(15 * math.log(abs(offset) / 0.001), abs=0.35)


def test_start_counts_from_the_enable(tmp_path):
    values = figures(tmp_path, start(enable=31e-9))
    assert values["start_ns"] == pytest.approx(10 * math.log(20), abs=0.35)


@pytest.mark.parametrize("step", [(3.5e9, 3.5024e9), (3.5024e9, 3.5e9)])
def test_step_pushing_in_either_direction(tmp_path, step):
    values = figures(tmp_path, step=step)
    assert values["pushing_step_mhz_per_v"] == pytest.approx(40, abs=1)
    assert values["pushing_mhz_per_v"] == pytest.approx(60, abs=1)


# runs vco_post must refuse: write_run's keywords, then a change to the written run
REFUSED = [
    pytest.param({}, without("tune_b9_"), id="missing_band"),
    pytest.param({}, without("tune_b4_v0.85.dat"), id="missing_end_of_range"),
    pytest.param({}, garbled("tune_b0_v0.35.dat"), id="garbled_file"),
    pytest.param({}, without("run.log"), id="missing_log"),
    pytest.param({"therm": (0.737, 0.737)}, None, id="drift_without_a_temperature_change"),
    pytest.param({"therm": THERM[::-1]}, None, id="drift_runs_swapped"),
    pytest.param({"drift_band": 8}, None, id="drift_in_another_band"),
    pytest.param({}, without("drift_-40.dat"), id="missing_drift_run_-40"),
    pytest.param({}, without("drift_125.dat"), id="missing_drift_run_125"),
    pytest.param({}, garbled("drift_125.dat"), id="garbled_drift_run"),
    pytest.param({}, lambda folder: write_point(folder, "drift_125.dat", 3.49e9, 0.6, 7),
                 id="drift_run_without_thermometer"),
    pytest.param({}, without("push_0.03.dat"), id="missing_pushing_run"),
    pytest.param({}, start(steps=(0.03, -0.03)), id="pushing_steps_swapped"),
    pytest.param({}, start(steps=(0.0, 0.0)), id="pushing_without_supply_steps"),
    *[pytest.param({}, start(columns_left_out=(column,)), id=f"start_run_without_{column}")
      for column in ["v(en)", "v(vdda)", "vout"]],
    pytest.param({}, without("start.dat"), id="missing_start_run"),
    pytest.param({}, start(enable=400e-9), id="enable_that_never_rises"),
]


@pytest.mark.parametrize("run, change", REFUSED)
def test_refused_run_fails(tmp_path, run, change):
    code, values = post(tmp_path, change, **run)
    assert code != 0 and not values
