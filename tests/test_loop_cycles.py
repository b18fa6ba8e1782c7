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
    assert loop_cycles.turn_on_cycles() == loop_cycles.TURN_ON_CYCLES == 5
    monkeypatch.setenv("LOOP_TURN_ON", "70")
    assert loop_cycles.turn_on_cycles() == 70
    monkeypatch.setenv("LOOP_TURN_ON", "0")
    assert loop_cycles.turn_on_cycles() == 0
    # not a whole number of residue periods: the judged cycles would start at another phase than the state's
    for text in ("seventy", "-5", "3", "71", str(loop_cycles.TURN_ON_LIMIT + 5)):
        monkeypatch.setenv("LOOP_TURN_ON", text)
        with pytest.raises(MeasureError):
            loop_cycles.turn_on_cycles()



def test_locked_figures_mean_and_drift_from_the_third_cycle():
    # five turn-on cycles far off, then ten locked cycles: the pattern, 4 ps of offset, a drift of
    # 0.3 ps a cycle, and the first two locked cycles kicked by 20 ps more
    locked = pattern(10) + 4e-12 + 0.3e-12 * np.arange(10)
    locked[:2] += 20e-12
    errors = np.concatenate([np.full(5, 70e-12), locked, np.full(11, -50e-12)])
    mean, drift = loop_cycles.locked_figures(errors, 5)
    assert mean == pytest.approx(np.mean(pattern(10)) + 4e-12 + 0.3e-12 * 4.5 + 4e-12, abs=1e-18)
    assert drift == pytest.approx(0.3e-12, abs=1e-18)
    # the sign of a falling drift and of a negative offset survive
    mean, drift = loop_cycles.locked_figures(np.concatenate([pattern(10) - 9e-12 - 0.5e-12 * np.arange(10)]), 0)
    assert mean == pytest.approx(np.mean(pattern(10)) - 9e-12 - 0.5e-12 * 4.5, abs=1e-18)
    assert drift == pytest.approx(-0.5e-12, abs=1e-18)



def test_locked_figures_too_few_cycles_fails():
    with pytest.raises(MeasureError):
        loop_cycles.locked_figures(pattern(14), 5)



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



def test_filter_offset_takes_the_latest_run_apart_in_offset():
    # a pair at one offset after a pair at two: the line comes from the last run and the latest
    # earlier run whose offset lies apart from it
    history = [(0.0, -3e-3), (-4.5e-3, -5.5e-3), (-6e-3, -6.2e-3), (-6e-3, -5.8e-3)]
    # a and b from (-4.5, -5.5) and (-6, -5.8) mV: b = 0.2, a = -5.8 + 0.2 * 6 = -4.6, fixed point -5.75
    assert loop_cycles.filter_offset(history) == pytest.approx(-5.75e-3, abs=1e-9)



def test_filter_offset_without_runs_fails():
    with pytest.raises(MeasureError):
        loop_cycles.filter_offset([])



# ---- the top deck's lock point: paired steps on a fake tank --------------------------------------

TARGET = 3.6e9
CURVE = [3.6185e9, 139e6, 0.0, 0.0]      # the tuning fit about 0.6 V


def fake_tank(calls, fast=500e-6, slope=170e6, fail_offset=False):
    """A top deck whose kick is -3.25 mV + 0.5 offset and whose frequency is linear in vctrl's mean."""
    def run(bench, name, band, vstart, offset, state, target):
        calls.append((name, vstart, offset))
        if fail_offset and offset != 0.0:
            raise MeasureError(f"{name}: operating point")
        kick = -3.25e-3 + 0.5 * offset
        freq = target * (1 + fast) + slope * (vstart + kick - 0.4792)
        return {"vstart": vstart, "offset": offset, "freq": freq, "error": freq / target - 1, "kick": kick,
                "div": np.array([len(calls)])}
    return run



def test_top_lock_point_two_paired_steps(monkeypatch):
    calls = []
    monkeypatch.setattr(loop_cycles, "top_run", fake_tank(calls))
    vstart, offset, div = loop_cycles.top_lock_point(None, 9, 0.4824, None, CURVE, TARGET)
    names = [name for name, _, _ in calls]
    assert names == ["top0a", "top0b", "top1a", "top1b"]
    # the first pair: the stand-in's point with v1 at vctrl, and FIRST_SPAN lower with v1 FIRST_OFFSET off
    assert calls[0][1:] == (0.4824, 0.0)
    assert calls[1][1:] == pytest.approx((0.4824 + loop_cycles.FIRST_SPAN, loop_cycles.FIRST_OFFSET))
    # the second pair at the kick's fixed point, -3.25 / (1 - 0.5) = -6.5 mV, BRACKET_PPM either side
    assert offset == pytest.approx(-6.5e-3, abs=1e-9)
    wanted = 0.4792 - 500e-6 * TARGET / 170e6
    spread = loop_cycles.BRACKET_PPM * 1e-6 * TARGET / 170e6
    assert sorted(start for _, start, _ in calls[2:]) == pytest.approx(
        [wanted + 6.5e-3 - spread, wanted + 6.5e-3 + spread], abs=1e-7)
    assert vstart in [start for _, start, _ in calls[2:]]
    assert div[0] in (3, 4)



def test_top_lock_point_slow_tank_steps_up(monkeypatch):
    # the same from the other side: a tank 700 ppm slow needs vctrl higher
    calls = []
    monkeypatch.setattr(loop_cycles, "top_run", fake_tank(calls, fast=-700e-6))
    vstart, offset, _ = loop_cycles.top_lock_point(None, 9, 0.4824, None, CURVE, TARGET)
    assert len(calls) == 4
    # within LOCK_PPM of the target: vctrl's mean within 30 ppm / 170 MHz/V of the answer
    assert vstart + offset == pytest.approx(0.4792 + 700e-6 * TARGET / 170e6, abs=30e-6 * TARGET / 170e6)



def test_top_lock_point_out_of_reach_fails(monkeypatch):
    calls = []
    # a tank that hardly tunes: every step lands far off
    monkeypatch.setattr(loop_cycles, "top_run", fake_tank(calls, fast=3000e-6, slope=1e6))
    with pytest.raises(MeasureError, match="paired steps"):
        loop_cycles.top_lock_point(None, 9, 0.4824, None, CURVE, TARGET)
    assert len(calls) == 2 * loop_cycles.TOP_STEPS



def test_top_lock_point_operating_point_failure_drops_the_offset(monkeypatch):
    calls = []
    monkeypatch.setattr(loop_cycles, "top_run", fake_tank(calls, fail_offset=True))
    vstart, offset, _ = loop_cycles.top_lock_point(None, 9, 0.4824, None, CURVE, TARGET)
    assert offset == 0.0
    assert all(entry[2] == 0.0 for entry in calls[2:])
