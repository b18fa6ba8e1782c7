import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import dtc_post  # noqa: E402
from garble import garble_line  # noqa: E402
from measure import MeasureError  # noqa: E402

# the deck's sweep: every sixteenth code and both sides of the carries
CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 48, 63, 64, 80, 95, 96,
         111, 112, 119, 120, 123, 124, 125, 126, 127]


def bow(code):
    """500 ps, 6 ps a code and a 12 ps bow that peaks at mid code."""
    return 500e-12 + 6e-12 * code + 12e-12 * 4 * code * (127 - code) / 127 ** 2


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def make_run(folder, extra=None, delay=bow, rx=90e-12, warm_delay=None, supply=(20e-12, 0.0, -20e-12),
             codes=None, log=True):
    """A run folder as the deck leaves it: six warm cycles at 64, then each code twice.

    extra maps (code, visit) to a delay added on that visit.
    """
    extra = extra or {}
    codes = CODES if codes is None else codes
    sequence = [64] * dtc_post.WARM + list(codes) + list(reversed(codes))
    seen = {}
    rows = []
    for cycle, code in enumerate(sequence):
        visit = seen.get(code, 0) if cycle >= dtc_post.WARM else -1
        if cycle >= dtc_post.WARM:
            seen[code] = visit + 1
        value = delay(code) + extra.get((code, visit), 0.0)
        if cycle < dtc_post.WARM and warm_delay is not None:
            value = warm_delay
        receiver = rx + (22e-12 if cycle == len(sequence) - 3 else 0.0)
        dtc_power = 0.1e-3 + 0.065e-3 * code / 127
        power = [dtc_power, 0.04e-3] if cycle < len(sequence) - 1 else [0.0, 0.0]
        rows.append([cycle, code, value, receiver, value + rx] + power)
    write(os.path.join(folder, "dtc_sequence.txt"), dtc_post.SEQUENCE, rows)
    write(os.path.join(folder, "dtc_supply.txt"), ["step", "delay"],
          [[-0.02, 1.0e-9 + supply[0]], [0.0, 1.0e-9 + supply[1]], [0.02, 1.0e-9 + supply[2]]])
    write(os.path.join(folder, "dtc_park.txt"), ["state", "ref_level", "rx_current"], [[0, 1e-4, 8e-10]])
    if log:
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("Total elapsed time (seconds) = 95.25 \n")
    return str(folder)


def script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "dtc_post.py")],
                          capture_output=True, text=True, env=env)


def test_bow_known_answer(tmp_path):
    figures = dtc_post.figures(make_run(tmp_path, extra={(48, 1): 1.0e-12}))
    assert figures["range_ps"] == pytest.approx(762.0, abs=1e-6)
    assert figures["lsb_ps"] == pytest.approx(6.0, abs=1e-6)
    # 12 ps bow at mid code against the end-point line; code 64 is swept
    assert figures["inl_ps"] == pytest.approx(12.0, abs=0.01)
    # the bow slows the last codes to 6 - 48/127 ps a code
    assert figures["min_step_ps"] == pytest.approx(5.63, abs=0.01)
    assert figures["dnl_lsb"] < 0.1
    # code 48 reads 1 ps late on its second visit
    assert figures["history_ps"] == pytest.approx(1.0, abs=1e-6)
    assert figures["history_code"] == 48
    # receiver and DTC at code 0
    assert figures["delay_ps"] == pytest.approx(590.0, abs=1e-6)
    # delay falls 40 ps over +-20 mV: -1 ps for each mV
    assert figures["dly_per_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["rx_delay_ps"] == pytest.approx(112.0, abs=1e-6)
    # rx alone at code 0; the larger sum at code 127
    assert figures["rx_mw"] == pytest.approx(0.040, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(0.205, abs=1e-6)
    assert figures["park_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["rx_off_ua"] == pytest.approx(0.0008, abs=1e-9)


def test_history_worst_in_both_orders(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    # 2 ps on code 3 and 1 ps on code 112, then the other way round, early and late, up and down
    one = dtc_post.figures(make_run(first, extra={(3, 0): 2.0e-12, (112, 1): 1.0e-12}))
    two = dtc_post.figures(make_run(second, extra={(3, 1): -1.0e-12, (112, 0): -2.0e-12}))
    assert one["history_ps"] == pytest.approx(2.0, abs=1e-6)
    assert one["history_code"] == 3
    assert two["history_ps"] == pytest.approx(2.0, abs=1e-6)
    assert two["history_code"] == 112


def test_warm_cycles_are_not_judged(tmp_path):
    figures = dtc_post.figures(make_run(tmp_path, warm_delay=900e-12))
    assert figures["history_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["inl_ps"] == pytest.approx(12.0, abs=0.01)


def test_supply_sign_kept(tmp_path):
    figures = dtc_post.figures(make_run(tmp_path, supply=(-10e-12, 0.0, 10e-12)))
    assert figures["dly_per_mv"] == pytest.approx(0.5, abs=1e-6)


def test_step_back_shows(tmp_path):
    def back(code):
        return 500e-12 + 6e-12 * code - (9e-12 if code == 64 else 0.0)
    figures = dtc_post.figures(make_run(tmp_path, delay=back))
    assert figures["min_step_ps"] == pytest.approx(-3.0, abs=1e-6)
    # -3 ps against a 6 ps LSB
    assert figures["dnl_lsb"] == pytest.approx(1.5, abs=1e-6)


# -1 s where the deck found no edge; a negative delay where an extra refd edge came first
@pytest.mark.parametrize("extra", [{(48, 1): -1.0 - bow(48)}, {(48, 0): -2e-9 - bow(48)}])
def test_missing_or_early_edge_fails(tmp_path, extra):
    folder = make_run(tmp_path, extra=extra)
    with pytest.raises(MeasureError):
        dtc_post.figures(folder)


def test_top_code_missing_fails(tmp_path):
    folder = make_run(tmp_path, codes=CODES[:-1])
    with pytest.raises(MeasureError):
        dtc_post.figures(folder)


def test_short_sequence_fails(tmp_path):
    folder = make_run(tmp_path, codes=[0, 16, 64, 127])
    with pytest.raises(MeasureError):
        dtc_post.figures(folder)


def test_garbled_line_fails(tmp_path):
    folder = make_run(tmp_path)
    garble_line(os.path.join(folder, "dtc_sequence.txt"), 10, "e-", "x-")
    with pytest.raises(MeasureError):
        dtc_post.figures(folder)


def test_wrong_columns_fail(tmp_path):
    folder = make_run(tmp_path)
    path = os.path.join(folder, "dtc_sequence.txt")
    data = np.loadtxt(path, skiprows=1)
    write(path, dtc_post.SEQUENCE[:-1], data[:, :-1])
    with pytest.raises(MeasureError):
        dtc_post.figures(folder)


@pytest.mark.parametrize("name", ["dtc_sequence.txt", "dtc_supply.txt", "dtc_park.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = make_run(tmp_path)
    os.remove(os.path.join(folder, name))
    with pytest.raises(MeasureError):
        dtc_post.figures(folder)


def test_supply_steps_checked(tmp_path):
    folder = make_run(tmp_path)
    write(os.path.join(folder, "dtc_supply.txt"), ["step", "delay"],
          [[-0.01, 1e-9], [0.0, 1e-9], [0.01, 1e-9]])
    with pytest.raises(MeasureError):
        dtc_post.figures(folder)


def test_script_prints_each_figure_once(tmp_path):
    result = script(make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    values = dict(line.split(" = ") for line in lines)
    assert float(values["range_ps"]) == pytest.approx(762.0, rel=1e-5)
    assert float(values["history_ps"]) == pytest.approx(0.0, abs=1e-6)
    # this ngspice prints its elapsed time only, which is named as such
    assert float(values["elapsed_s"]) == pytest.approx(95.25)
    assert "cpu_s" not in values


def test_script_without_log_fails(tmp_path):
    result = script(make_run(tmp_path, log=False))
    assert result.returncode != 0
    assert "run.log" in result.stderr
