import os
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bringup  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SW = os.path.join(ROOT, "sw")

LOCKED_RUN = """bringup: target F = 26214, 1.8000 GHz
bringup: locked 13.32 us after EN on band 8 (c_band 924, step 9 counts)
result: LOCKED band=8 c_band=924 step=9 gain_codes=89.338 gain_last=0x5980
harness: model assertions 0
harness: exit 0 (LOCKED) at 86.540 us simulated
"""

RANGE_RUN = """error: DTC_RANGE: the DTC does not cover one output period
result: DTC_RANGE band=8 c_band=924 step=9 gain_codes=127.996 gain_last=0x7fff
harness: model assertions 0
harness: exit 7 (DTC_RANGE) at 22.700 us simulated
"""

ASSERTION_RUN = """assertion: vctrl 0.9100 V outside 0.35-0.85 V while locked at 20.000 ns
assertion: vctrl 0.9200 V outside 0.35-0.85 V while locked at 28.000 ns
result: LOCKED band=8 c_band=924 step=9 gain_codes=89.338 gain_last=0x5980
harness: model assertions 2
harness: exit 12 (MODEL_ASSERTIONS) at 86.540 us simulated
"""


def test_exit_codes_follow_the_header():
    text = open(os.path.join(SW, "bringup.h")).read()
    codes = {name: int(value) for name, value in re.findall(r"^\s*BRINGUP_(\w+)\s*=\s*(\d+)", text, re.MULTILINE)}
    assert codes == bringup.EXIT_CODES
    assert len(set(codes.values())) == len(codes)


def test_locked_run_is_read():
    outcome = bringup.parse(LOCKED_RUN, 0)
    assert outcome == {"name": "LOCKED", "band": 8, "c_band": 924, "step": 9, "gain_codes": pytest.approx(89.338),
                       "gain_last": 0x5980, "assertions": 0}


def test_range_run_is_read():
    outcome = bringup.parse(RANGE_RUN, 7)
    assert outcome["name"] == "DTC_RANGE"
    assert outcome["gain_last"] == 0x7FFF


def test_assertions_are_counted():
    outcome = bringup.parse(ASSERTION_RUN, 12)
    assert outcome["assertions"] == 2
    assert len(bringup.judge("design", outcome, 89.6)) == 2


@pytest.mark.parametrize("text", [
    "",
    LOCKED_RUN.replace("result: LOCKED", "result LOCKED"),
    LOCKED_RUN + "result: LOCKED band=8\n",
    LOCKED_RUN.replace("result: LOCKED", "result: LOKCED"),
    LOCKED_RUN.replace("gain_codes=89.338", "gain_codes=89,338"),
    LOCKED_RUN.replace("band=8 ", "band=8 band=9 "),
    LOCKED_RUN.replace("step=9", "speed=9"),
    LOCKED_RUN.replace("harness: model assertions 0\n", ""),
    LOCKED_RUN.replace("model assertions 0", "model assertions none"),
    LOCKED_RUN.replace("model assertions 0", "model assertions 1"),
    LOCKED_RUN.replace("harness: exit 0 (LOCKED) at 86.540 us simulated\n", ""),
    LOCKED_RUN.split("result:")[0],
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(MeasureError):
        bringup.parse(text, 0)


@pytest.mark.parametrize("text, code", [
    (LOCKED_RUN, 7),
    (LOCKED_RUN, 1),
    (LOCKED_RUN, -6),
    (RANGE_RUN, 0),
    (LOCKED_RUN.replace("exit 0 (LOCKED)", "exit 7 (DTC_RANGE)"), 7),
    (ASSERTION_RUN, 0),
    (ASSERTION_RUN.replace("exit 12 (MODEL_ASSERTIONS)", "exit 0 (LOCKED)"), 0),
])
def test_wrong_exit_code_fails(text, code):
    with pytest.raises(MeasureError):
        bringup.parse(text, code)


@pytest.mark.parametrize("gain, failed", [(89.6, 0), (81.0, 0), (98.0, 0), (80.0, 1), (99.0, 1), (44.8, 1), (179.2, 1)])
def test_gain_within_ten_percent(gain, failed):
    outcome = {"name": "LOCKED", "band": 8, "gain_codes": gain, "assertions": 0}
    assert len(bringup.judge("design", outcome, 89.6)) == failed


@pytest.mark.parametrize("case, name, failed", [
    ("design", "LOCKED", 0), ("design", "DTC_RANGE", 1), ("design", "LOCK_FAIL", 1),
    ("dtc_short", "DTC_RANGE", 0), ("dtc_short", "LOCKED", 1), ("dtc_short", "TIMEOUT_LOCK", 1),
])
def test_outcome_against_the_case(case, name, failed):
    outcome = {"name": name, "band": 8, "gain_codes": 89.6, "assertions": 0}
    assert len(bringup.judge(case, outcome, 89.6)) == failed


def test_lock_without_gain_fails():
    assert len(bringup.judge("design", {"name": "LOCKED", "band": 8, "assertions": 0}, 89.6)) == 1


# the C code on a scripted register block (tests/bringup_bus.c)
@pytest.fixture(scope="module")
def scripted(tmp_path_factory):
    assert shutil.which("gcc"), "gcc is not on PATH"
    binary = str(tmp_path_factory.mktemp("bus") / "bringup_bus")
    subprocess.run(["gcc", *bringup.CFLAGS, f"-I{SW}", os.path.join(SW, "bringup.c"),
                    os.path.join(ROOT, "tests", "bringup_bus.c"), "-o", binary], check=True)
    return binary


@pytest.mark.parametrize("scenario, name", [
    ("lock", "LOCKED"), ("lock_fail", "LOCK_FAIL"), ("lol", "LOSS_OF_LOCK"), ("dtc_range", "DTC_RANGE"),
    ("stuck_bias", "TIMEOUT_START"), ("stuck_search", "TIMEOUT_SEARCH"), ("stuck_wait", "TIMEOUT_LOCK"),
    ("undefined_state", "UNEXPECTED_STATE"), ("off_in_lock_wait", "UNEXPECTED_STATE"),
    ("dropped_lock", "UNEXPECTED_STATE"), ("takes_illegal", "NOT_REFUSED"), ("refusal_changes", "NOT_REFUSED"),
    ("refuses_ctrl", "BUS_ERROR"), ("readback", "READBACK"),
])
def test_bringup_code_on_a_scripted_bus(scripted, scenario, name):
    done = subprocess.run([scripted, scenario], capture_output=True, text=True)
    outcome = bringup.parse(done.stdout, done.returncode)
    assert outcome["name"] == name
    assert done.returncode == bringup.EXIT_CODES[name]
    if name != "LOCKED":
        assert re.search(r"^error: ", done.stdout, re.MULTILINE)


def test_scripted_lock_reports_band_and_gain(scripted):
    done = subprocess.run([scripted, "lock"], capture_output=True, text=True)
    outcome = bringup.parse(done.stdout, done.returncode)
    assert (outcome["band"], outcome["c_band"], outcome["step"]) == (8, 919, 9)
    assert outcome["gain_codes"] == pytest.approx(0x5980 / 256)
