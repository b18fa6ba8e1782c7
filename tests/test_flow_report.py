"""flow/report.py and flow/power.py: router, timing, time and power excerpts with known answers."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import power  # noqa: E402
import report  # noqa: E402
from measure import MeasureError  # noqa: E402


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def corners(slow_setup="-0.0880", slow_hold="0.2109", fast_setup="1.4781", fast_hold="0.0577"):
    """Both corners' figures, with the slack lines of the excerpts replaced."""
    slow = text("timing_slow.log").replace("worst slack max -0.0880", f"worst slack max {slow_setup}")
    slow = slow.replace("worst slack min 0.2109", f"worst slack min {slow_hold}")
    fast = text("timing_fast.log").replace("worst slack max 1.4781", f"worst slack max {fast_setup}")
    fast = fast.replace("worst slack min 0.0577", f"worst slack min {fast_hold}")
    return {"slow": report.corner_figures(slow, "slow"), "fast": report.corner_figures(fast, "fast")}


# ---- detailed routing

def test_route_clean():
    assert report.route_violations(text("route_clean.log"), text("route_drc_empty.rpt")) == 0


def test_route_left_matches_its_report():
    assert report.route_violations(text("route_left.log"), text("route_drc_three.rpt")) == 3


@pytest.mark.parametrize("log, drc", [("route_left.log", "route_drc_empty.rpt"),
                                      ("route_clean.log", "route_drc_three.rpt")])
def test_route_log_and_report_disagree(log, drc):
    with pytest.raises(MeasureError, match="DRC report lists"):
        report.route_violations(text(log), text(drc))


def test_route_unfinished_fails():
    log = text("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(MeasureError, match="did not complete"):
        report.route_violations(log, "")


def test_route_garbled_count_fails():
    log = text("route_clean.log").replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(MeasureError, match="unparsed line"):
        report.route_violations(log, "")


def test_route_no_count_fails():
    with pytest.raises(MeasureError, match="no 'Number of violations'"):
        report.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# ---- timing at the corners

def test_corner_known_answer():
    figures = corners()["slow"]
    assert figures["setup"] == -0.088
    assert figures["hold"] == 0.2109
    assert figures["cells"] == 5917 and figures["fill"] == 31668 and figures["antenna"] == 1
    assert figures["area"] == 84210.5


def test_worst_slow_setup_fast_hold():
    assert report.worst(corners()) == (-0.088, 0.0577)


def test_worst_fast_setup_slow_hold():
    assert report.worst(corners("0.5000", "0.0100", "0.2000", "0.3000")) == (0.2, 0.01)


def test_worst_needs_both_corners():
    with pytest.raises(MeasureError, match="fast corner"):
        report.worst({"slow": corners()["slow"]})


def test_corners_on_different_netlists_fail():
    figures = corners()
    figures["fast"]["cells"] = 5918
    with pytest.raises(MeasureError, match="different netlists"):
        report.worst(figures)


@pytest.mark.parametrize("old, new, message", [
    ("worst slack max -0.0880", "worst slack max -0.08x0", "unparsed line"),
    ("worst slack max -0.0880\n", "", "0 'worst slack max' lines"),
    ("worst slack min 0.2109", "worst slack min 0.2109\nworst slack min 0.3", "2 'worst slack min' lines"),
    ("cells 5917", "cells many", "unparsed line"),
    (" clkload10/Y", " _05898_/Y", "drivers without parasitics"),
    ("Found 3 unannotated drivers.", "Found 4 unannotated drivers.", "cut short or garbled"),
    ("Found 0 partially", "Found 2 partially", "only partly annotated"),
    ("Found 0 partially unannotated drivers.\n", "", "no parasitic annotation report"),
    ("max slew", "[ERROR STA-0001] cannot read the SPEF", "cannot read"),
])
def test_garbled_timing_fails(old, new, message):
    slow = text("timing_slow.log")
    assert old in slow
    with pytest.raises(MeasureError, match=message):
        report.corner_figures(slow.replace(old, new, 1), "slow")


# ---- the flow's time

def test_flow_time_known_answer():
    wall, cpu = report.flow_time(text("flow_time.txt"))
    assert wall == 2086.52
    assert cpu == pytest.approx(2088.13)


@pytest.mark.parametrize("old, new", [("user_s 2076.69\n", ""), ("system_s 11.44", "system_s 11,44"),
                                      ("wall_s", "elapsed")])
def test_flow_time_garbled_fails(old, new):
    with pytest.raises(MeasureError, match="flow time"):
        report.flow_time(text("flow_time.txt").replace(old, new))


def test_report_without_a_flow_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "report.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no results folder" in done.stderr


def test_report_without_route_log_fails(tmp_path):
    for name in ("results", "logs", "reports"):
        os.makedirs(tmp_path / name / "ihp-sg13g2" / "ctrl" / "base")
    shutil.copy(os.path.join(CASES, "flow_time.txt"), tmp_path)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "report.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "5_2_route.log: no such file" in done.stderr


# ---- logic power

def test_power_known_answer():
    figures = power.power_figures(text("power_report.log"))
    assert figures["total"] == 1.127737e-2
    assert figures["internal"] == 7.660341e-3
    assert figures["switching"] == 3.615591e-3
    assert figures["leakage"] == 1.438659e-6


def test_power_counts():
    assert power.annotation(text("power_report.log")) == {"annotated_pins": 582, "missing_names": 2351,
                                                          "limited_pins": 1893, "unannotated": 22266}


@pytest.mark.parametrize("old, new, message", [
    ("Total                7.660341e-03", "Total                7.66O341e-03", "unparsed line"),
    ("Total                7.660341e-03 3.615591e-03 1.438659e-06 1.127737e-02 100.0%\n", "", "0 Total lines"),
    ("1.127737e-02 100.0%", "2.255474e-02 100.0%", "do not make"),
])
def test_garbled_power_fails(old, new, message):
    log = text("power_report.log")
    assert old in log
    with pytest.raises(MeasureError, match=message):
        power.power_figures(log.replace(old, new))


def test_power_counts_missing_fails():
    with pytest.raises(MeasureError, match="needs"):
        power.annotation(text("power_report.log").replace("limited_pins 1893\n", ""))


def test_dump_cut_to_the_logic(tmp_path):
    cut = tmp_path / "logic.vcd"
    assert power.logic_scope(os.path.join(CASES, "bench_dump.txt"), str(cut)) == 6
    body = cut.read_text()
    assert "$var wire 1 & detector.lock $end" in body
    assert "vctrl" not in body and 'r0.6 "' not in body


def test_dump_activities_known_answer(tmp_path):
    cut = tmp_path / "logic.vcd"
    power.logic_scope(os.path.join(CASES, "bench_dump.txt"), str(cut))
    result, periods, span = power.activities(str(cut))
    assert span == 50.0
    assert periods == {"ref_clk": 8.0, "div_clk": 8.0, "pclk": 20.0}
    assert result["ref_clk"] == pytest.approx((0.2, 0.4))
    assert result["count[0]"] == pytest.approx((0.08, 0.32))
    assert result["count[1]"] == pytest.approx((0.04, 0.32))
    assert result["detector.lock"] == pytest.approx((0.02, 0.68))


def test_dump_without_a_clock_fails(tmp_path):
    dump = tmp_path / "bench.vcd"
    dump.write_text(text("bench_dump.txt").replace("$var wire 1 $ pclk $end", "$var wire 1 $ apb_clock $end"))
    cut = tmp_path / "logic.vcd"
    power.logic_scope(str(dump), str(cut))
    with pytest.raises(MeasureError, match="pclk"):
        power.activities(str(cut))


@pytest.mark.parametrize("old, new", [("b10 %", "b1q %"), ("#16000", "#16O00"), ("$enddefinitions $end\n", "")])
def test_garbled_dump_fails(tmp_path, old, new):
    dump = tmp_path / "bench.vcd"
    dump.write_text(text("bench_dump.txt").replace(old, new))
    cut = tmp_path / "logic.vcd"
    with pytest.raises(MeasureError):
        power.logic_scope(str(dump), str(cut))
        power.activities(str(cut))
