import os
import subprocess
import sys

import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, BENCHES)
import dtc_post  # noqa: E402
from measure import MeasureError  # noqa: E402


def run(case):
    return dtc_post.figures(os.path.join(CASES, case))


def script(case):
    env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "dtc_post.py")],
                          capture_output=True, text=True, env=env)


def test_bow_known_answer():
    figures = run("dtc_bow")
    assert figures["range_ps"] == pytest.approx(762.0, abs=1e-6)
    assert figures["lsb_ps"] == pytest.approx(6.0, abs=1e-6)
    assert figures["delay_ps"] == pytest.approx(500.0, abs=1e-6)
    # 12 ps bow at mid code against the end-point line; code 64 is swept
    assert figures["inl_ps"] == pytest.approx(12.0, abs=0.01)
    # delay falls 40 ps over +-20 mV: -1 ps for each mV
    assert figures["dly_per_mv"] == pytest.approx(-1.0, abs=1e-6)
    # the bow slows the last codes to 6 - 48/127 ps a code
    assert figures["min_step_ps"] == pytest.approx(5.63, abs=0.01)
    assert figures["dnl_lsb"] < 0.1
    assert figures["edge_repeat_ps"] == pytest.approx(2.0, abs=1e-3)
    # rx alone at code 0; the largest sum at code 127
    assert figures["rx_mw"] == pytest.approx(0.040, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(0.205, abs=1e-6)
    assert figures["rx_delay_ps"] == pytest.approx(112.0, abs=1e-6)
    assert figures["park_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["rx_off_ua"] == pytest.approx(0.0008, abs=1e-9)


def test_worst_inl_in_both_orders():
    dip = run("dtc_dip")
    bump = run("dtc_bump")
    assert dip["inl_ps"] == pytest.approx(9.0, abs=1e-6)
    assert bump["inl_ps"] == pytest.approx(9.0, abs=1e-6)
    # delay rises with supply here, and keeps its sign
    assert dip["dly_per_mv"] == pytest.approx(0.5, abs=1e-6)
    # here the slower receiver and the larger power are at code 0
    assert dip["rx_delay_ps"] == pytest.approx(115.0, abs=1e-6)
    assert dip["power_mw"] == pytest.approx(0.24, abs=1e-6)
    assert dip["edge_repeat_ps"] == pytest.approx(2.0, abs=1e-6)


def test_step_back_shows():
    figures = run("dtc_nonmonotonic")
    assert figures["min_step_ps"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["dnl_lsb"] > 1.5


@pytest.mark.parametrize("case", ["dtc_failed", "dtc_notop", "dtc_garbled", "dtc_nosupply",
                                  "dtc_nopower", "dtc_missing"])
def test_bad_input_fails(case):
    with pytest.raises(MeasureError):
        run(case)


def test_script_prints_each_figure_once():
    result = script("dtc_bow")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    values = dict(line.split(" = ") for line in lines)
    assert float(values["range_ps"]) == pytest.approx(762.0, rel=1e-5)
    assert float(values["cpu_s"]) == pytest.approx(95.25)


@pytest.mark.parametrize("case", ["dtc_nolog", "dtc_failed"])
def test_script_fails_and_prints_nothing(case):
    result = script(case)
    assert result.returncode != 0
    assert result.stdout == ""
