import os
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_cycles  # noqa: E402
import loop_run  # noqa: E402
from measure import MeasureError  # noqa: E402


T = loop_run.T_REF


def test_error_ratio_known_and_sign():
    errors = np.array([50e-12] + [0] * 9 + [-10e-12])
    assert loop_cycles.error_ratio(errors) == pytest.approx(0.2)
    grown = np.array([50e-12] + [0] * 9 + [-60e-12])
    assert loop_cycles.error_ratio(grown) == pytest.approx(1.2)
    assert loop_cycles.error_ratio(np.array([-50e-12] + [0] * 9 + [10e-12])) == pytest.approx(0.2)



def test_error_ratio_too_short_or_zero_fails():
    with pytest.raises(MeasureError):
        loop_cycles.error_ratio(np.full(10, 1e-12))
    with pytest.raises(MeasureError):
        loop_cycles.error_ratio(np.zeros(11))



def pattern(cycles, phases=5):
    """A residue pattern of five phases, one of them 30 ps off."""
    return np.array([30e-12 if index % phases == 2 else -2e-12 * (index % phases) for index in range(cycles)])



def test_same_phase_drift_ignores_the_pattern():
    errors = pattern(10) + 0.4e-12 * np.arange(10)
    assert loop_cycles.same_phase_drift(errors) == pytest.approx(0.4e-12, abs=1e-18)
    assert loop_cycles.same_phase_drift(pattern(10) - 0.7e-12 * np.arange(10)) == pytest.approx(-0.7e-12, abs=1e-18)
    # a straight line through the same cycles reads the pattern as drift
    assert abs(np.polyfit(np.arange(8), pattern(8), 1)[0]) > 1e-12
    with pytest.raises(MeasureError):
        loop_cycles.same_phase_drift(pattern(5))



def test_same_phase_ratio():
    locked = pattern(10) + 0.2e-12 * np.arange(10)
    after = pattern(21)[10:] + 0.2e-12 * np.arange(10, 21) + 50e-12 * 0.6 ** np.arange(11)
    errors = np.concatenate([locked, after])
    assert loop_cycles.same_phase_ratio(errors, 10, 0.2e-12) == pytest.approx(0.6 ** 10, rel=1e-6)
    # a correction of the wrong sign reads above 1
    grown = np.concatenate([locked, pattern(21)[10:] + 0.2e-12 * np.arange(10, 21) + 50e-12 * 1.1 ** np.arange(11)])
    assert loop_cycles.same_phase_ratio(grown, 10, 0.2e-12) == pytest.approx(1.1 ** 10, rel=1e-6)
    with pytest.raises(MeasureError):
        loop_cycles.same_phase_ratio(errors[:15], 10, 0.0)
    with pytest.raises(MeasureError):
        loop_cycles.same_phase_ratio(np.concatenate([locked, pattern(21)[10:] + 0.2e-12 * np.arange(10, 21)]), 10, 0.2e-12)



def test_late_margins():
    refd = np.arange(1, 6) * T
    falls = refd - 0.4e-9 + T / 2           # falling reference edge 3.6 ns after refd
    changes = np.array([refd[0] + 0.3e-9, refd[2] + 0.9e-9, refd[2] + 0.2e-9, refd[4] + 5e-9])
    margins = loop_cycles.late_margins(refd, falls, np.sort(changes))
    # the later of the two changes after refd[2] counts; the change after the fall of refd[4] does not
    assert margins == pytest.approx([3.3e-9, 2.7e-9], abs=1e-15)
    # a change after the capture is not a margin
    with pytest.raises(MeasureError):
        loop_cycles.late_margins(refd, falls, refd + 3.7e-9)
    with pytest.raises(MeasureError):
        loop_cycles.late_margins(refd, falls, np.array([]))



def test_logic_power_is_read_from_its_last_line():
    text = "activity: logic bench case lms_high\nlogic_mw = 1.25\nlogic_internal_mw = 0.7\nlogic_mw = 1.5\n"
    assert loop_cycles.logic_mw(text) == pytest.approx(1.5)



@pytest.mark.parametrize("text", ["", "logic_internal_mw = 0.7\n", "logic_mw = -0.3\n", "logic_mw = 0\n",
                                  "logic_mw = many\n"])
def test_missing_or_garbled_logic_power_fails(text):
    with pytest.raises(MeasureError):
        loop_cycles.logic_mw(text)



def fake_power_script(tmp_path, monkeypatch, body):
    """A flow/synthesis_power.py in place of the project's, with the bench's folder beside it."""
    root = tmp_path / "root"
    (root / "flow").mkdir(parents=True)
    (root / "flow" / "synthesis_power.py").write_text("import os, sys\n" + body)
    monkeypatch.setattr(loop_cycles, "ROOT", str(root))
    monkeypatch.setattr(loop_cycles, "side_priority", lambda: [])
    return types.SimpleNamespace(folder=str(tmp_path / "bench"))


def test_logic_power_runs_the_synthesis_script(tmp_path, monkeypatch):
    bench = fake_power_script(tmp_path, monkeypatch,
                              "assert sys.argv[1].endswith(os.path.join('bench', 'logic_power'))\n"
                              "assert 'SIGNOFF_DIR' not in os.environ\n"
                              "print('synthesis: 18 s of CPU')\nprint('logic_mw = 6.653')\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_cycles.logic_power(bench) == pytest.approx(6.653)


@pytest.mark.parametrize("body", ["print('logic_mw = 6.653')\nsys.exit(1)\n", "print('logic_mw = six')\n",
                                  "sys.exit(0)\n"])
def test_failed_or_garbled_logic_power_run_fails(tmp_path, monkeypatch, body):
    bench = fake_power_script(tmp_path, monkeypatch, body)
    with pytest.raises(MeasureError):
        loop_cycles.logic_power(bench)



def test_turn_on_cycles_default_and_override(monkeypatch):
    monkeypatch.delenv("LOOP_TURN_ON", raising=False)
    assert loop_cycles.turn_on_cycles() == loop_cycles.TURN_ON_CYCLES == 30
    monkeypatch.setenv("LOOP_TURN_ON", "70")
    assert loop_cycles.turn_on_cycles() == 70
    for text in ("seventy", "-1", str(loop_cycles.TURN_ON_LIMIT + 1)):
        monkeypatch.setenv("LOOP_TURN_ON", text)
        with pytest.raises(MeasureError):
            loop_cycles.turn_on_cycles()



# ---- the top deck's lock point: v1's start offset -------------------------------------------------

def test_filter_offset_first_run_takes_its_kick():
    assert loop_cycles.filter_offset([(0.0, -3.25e-3)]) == pytest.approx(-3.25e-3)



def test_filter_offset_fixed_point_known_answer():
    # kick = a + b offset with a = -3 mV, b = 0.5: the offset where both agree is -6 mV
    history = [(0.0, -3e-3), (-3e-3, -4.5e-3)]
    assert loop_cycles.filter_offset(history) == pytest.approx(-6e-3, abs=1e-9)
    # the same line read from the other side
    history = [(-8e-3, -7e-3), (-2e-3, -4e-3)]
    assert loop_cycles.filter_offset(history) == pytest.approx(-6e-3, abs=1e-9)



def test_filter_offset_positive_kick():
    history = [(0.0, 2e-3), (2e-3, 3e-3)]
    assert loop_cycles.filter_offset(history) == pytest.approx(4e-3, abs=1e-9)



def test_filter_offset_close_offsets_take_the_last_kick():
    assert loop_cycles.filter_offset([(-3e-3, -4e-3), (-3.5e-3, -4.2e-3)]) == pytest.approx(-4.2e-3)



def test_filter_offset_slope_kept_below_one():
    # a kick that follows the offset one for one has no fixed point: b is held at 0.9
    history = [(0.0, -1e-3), (-2e-3, -3e-3)]
    assert loop_cycles.filter_offset(history) == pytest.approx((-3e-3 + 0.9 * 2e-3) / 0.1, abs=1e-9)



def test_filter_offset_without_runs_fails():
    with pytest.raises(MeasureError):
        loop_cycles.filter_offset([])
