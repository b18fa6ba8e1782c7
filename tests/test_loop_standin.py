import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_run  # noqa: E402
import loop_standin  # noqa: E402
from measure import MeasureError  # noqa: E402


T = loop_run.T_REF


def decaying(amplitude, tau, count=800, ripple=0.0):
    times = np.arange(count) * T
    errors = amplitude * np.exp(-times / tau) * np.cos(times / tau) + ripple * np.cos(np.arange(count) * 2.1)
    return times, errors



def test_settle_time_known_answer():
    times = np.arange(800) * T
    errors = np.where(times < 1.5e-6, 100e-12, 5e-12)
    errors[::2] *= -1          # sign plays no part
    settle = loop_standin.settle_time(times, errors, times[-1] + T)
    assert settle == pytest.approx(1.5e-6, abs=T)



def test_settle_time_decay():
    times, errors = decaying(300e-12, 0.4e-6)
    settle = loop_standin.settle_time(times, errors, times[-1] + T)
    # |300 ps e^(-t/tau)| under 20 ps after tau ln(15) = 1.08 us, the cosine only shortens it
    assert 0.5e-6 < settle < 1.1e-6



def test_settle_time_needs_the_hold():
    times = np.arange(300) * T        # 2.4 us of data
    errors = np.where(times < 1.6e-6, 50e-12, 1e-12)
    assert loop_standin.settle_time(times, errors, times[-1] + T) is None
    errors = np.where(times < 1.3e-6, 50e-12, 1e-12)
    assert loop_standin.settle_time(times, errors, times[-1] + T) == pytest.approx(1.3e-6, abs=T)



def test_settle_time_ignores_the_step_after_end():
    times = np.arange(600) * T
    errors = np.where(times < 1e-6, 80e-12, 2e-12)
    errors[times > 3.5e-6] = 26e-12      # the deliberate step
    assert loop_standin.settle_time(times, errors, 3.5e-6) == pytest.approx(1e-6, abs=T)
    assert loop_standin.settle_time(times, errors, times[-1] + T) is None



def test_settle_time_late_spike_resets():
    times = np.arange(600) * T
    errors = np.full(600, 3e-12)
    errors[200] = -21e-12
    assert loop_standin.settle_time(times, errors, times[-1] + T) == pytest.approx(times[201])



def test_settle_time_no_data_fails():
    with pytest.raises(MeasureError):
        loop_standin.settle_time([], [], 1e-6)



def test_standin_div_cycles_follow_the_carry():
    cycles = loop_standin.standin_div_cycles(32768, 0, 6)
    # first edge at the tenth ck2 edge; then 14 + mod read at each edge, mod one edge behind
    assert list(np.diff(cycles)) == [28, 28, 30, 28, 30]
    assert cycles[0] == 19



def state_table(rows):
    """The d_state rows as {(state, mod): next state} and {state: (div_n level, last level)}."""
    table, levels = {}, {}
    for row in rows:
        left, following = row.split("->")
        state, level, last, mod = left.split()
        table[(int(state), int(mod))] = int(following)
        levels[int(state)] = (level, last)
    return table, levels



def run_states(rows, start, mods):
    """Walk the d_state rows: ck2 edges between div rises, for each mod read at the div-raising edge,
    and whether last was high at each edge that raised div and at no other."""
    table, levels = state_table(rows)
    state, lengths, count, mods, landed = start, [], 0, list(mods), True
    while mods:
        raised = levels[state][0] == "1s"
        last = levels[state][1] == "1s"
        state = table[(state, mods[0])]
        count += 1
        ends = raised and levels[state][0] == "0s"
        landed = landed and last == ends
        if ends:
            lengths.append(count)
            count = 0
            mods.pop(0)
    assert landed, "last is not high at exactly the ck2 edges that raise div"
    return lengths



def test_mmd_states_follow_mod():
    rows, start = loop_standin.mmd_states()
    assert len(rows) == 2 * (14 + 15) and start == loop_standin.MMD_START
    # ten ck2 edges to the first div edge; then each division is 14 + the mod read at the edge
    # that raised div
    assert run_states(rows, start, [0, 1, 1, 0, 1, 0, 0]) == [10, 14, 15, 15, 14, 15, 14]
    assert run_states(rows, start, [1, 0, 0, 1, 1, 1]) == [10, 15, 14, 14, 15, 15]



def test_mmd_states_div_high_four_periods():
    rows, _ = loop_standin.mmd_states()
    _, levels = state_table(rows)
    assert sorted(state for state, (level, _) in levels.items() if level == "0s") == [0, 1, 2, 3, 14, 15, 16, 17]



def test_mmd_states_last_in_the_last_state():
    rows, start = loop_standin.mmd_states()
    _, levels = state_table(rows)
    assert sorted(state for state, (_, last) in levels.items() if last == "1s") == [13, 28]
    assert levels[start] == ("1s", "0s")



def test_mmd_state_rows_fit_the_reader():
    # d_state reads lines of at most 80 characters, each state's rows together
    rows, _ = loop_standin.mmd_states()
    assert all(len(row) <= 80 for row in rows)
    states = [int(row.split()[0]) for row in rows]
    assert states == sorted(states) and len(set(states)) == 29



CHAIN = {"osc_ck2": 95e-12, "ck2_div": 310e-12, "period_ck2": 555e-12}
DTC = {"driver": 60e-12}


def test_standin_delay_known_answer():
    delay, total = loop_standin.standin_delay(CHAIN, DTC)
    # 95 + 310 ps, less the 2 ps lead and bridge, the divider's 1 ps and the 60 ps driver
    assert delay == pytest.approx(342e-12, abs=1e-16)
    assert total == pytest.approx(405e-12, abs=1e-16)
    # a driver longer than the chain: the buffer takes a ck2 period more, and so does div
    delay, total = loop_standin.standin_delay({**CHAIN, "osc_ck2": 10e-12, "ck2_div": 40e-12}, {"driver": 60e-12})
    assert delay == pytest.approx(542e-12, abs=1e-16)
    assert total == pytest.approx(605e-12, abs=1e-16)



def test_standin_prediction_known_answer():
    f0 = 3.6e9
    predicted = loop_standin.standin_prediction(32768, 0, f0, CHAIN, DTC)
    # div edges at oscillator edges 19, 47, 75, ... plus 405 ps; 47 / 3.6 GHz + 405 ps is the first past 10 ns
    assert predicted == pytest.approx(47 / f0 + 405e-12, abs=1e-15)
    # a later chain moves it by as much
    later = loop_standin.standin_prediction(32768, 0, f0, {**CHAIN, "ck2_div": 320e-12}, DTC)
    assert later - predicted == pytest.approx(10e-12, abs=1e-16)



def test_check_start():
    predicted = 13.427e-9
    loop_standin.check_start(13.429e-9, predicted)
    loop_standin.check_start(13.400e-9, predicted)
    # one ck2 period late or early: the divider counted an edge more or less at its start
    for first in (predicted + 555e-12, predicted - 555e-12, predicted + 60e-12):
        with pytest.raises(MeasureError, match="start state"):
            loop_standin.check_start(first, predicted)


LOG = """settle_logic: code 73 at 17344.7 ps
Error: time reversal (1.0e-9->0.9e-9) in Icarus Shim VPI!
settle_logic: code 36 at 25332.3 ps
settle_logic: code 92 at 33328.7 ps
"""


def test_logged_codes():
    codes = loop_standin.logged_codes(LOG)
    assert codes == [(pytest.approx(17.3447e-9, rel=1e-6, abs=0), 73), (pytest.approx(25.3323e-9, rel=1e-6, abs=0), 36), (pytest.approx(33.3287e-9, rel=1e-6, abs=0), 92)]
    assert loop_standin.code_before(codes, 26e-9) == 36
    assert loop_standin.code_before(codes, 40e-9) == 92
    assert loop_standin.code_before(codes, 10e-9) is None
    with pytest.raises(MeasureError):
        loop_standin.logged_codes("settle_logic: code 130 at 5.0 ps\n")



def pattern(cycles, phases=5):
    """A residue pattern of five phases, one of them 30 ps off."""
    return np.array([30e-12 if index % phases == 2 else -2e-12 * (index % phases) for index in range(cycles)])



def test_step_deviation_removes_each_phase():
    before = pattern(40)
    response = 100e-12 * np.exp(-np.arange(60) / 12.0)
    errors = np.concatenate([before, pattern(100)[40:100] + response])
    deviation = loop_standin.step_deviation(errors, 40)
    assert deviation == pytest.approx(response, abs=1e-16)
    # the phase that sits 30 ps off does not show in the deviation
    assert np.max(np.abs(deviation[20:] - response[20:])) < 1e-15
    with pytest.raises(MeasureError):
        loop_standin.step_deviation(errors, 6)



def test_phase_baseline_averages_the_last_two_groups():
    errors = np.arange(20, dtype=float)
    assert loop_standin.phase_baseline(errors, 20) == pytest.approx([12.5, 13.5, 14.5, 15.5, 16.5])
    assert loop_standin.phase_baseline(errors, 15) == pytest.approx([7.5, 8.5, 9.5, 10.5, 11.5])



def test_group_means_and_model_deviation():
    assert loop_standin.group_means([1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11]) == pytest.approx([3, 8])
    with pytest.raises(MeasureError):
        loop_standin.group_means([1, 2])
    transistor = np.full(125, 10e-12)
    model = np.full(125, 10e-12)
    model[50:55] = 25e-12                  # one five-cycle mean 15 ps apart
    assert loop_standin.model_deviation(transistor, model, 100e-12) == pytest.approx(15.0)
    # both orders
    assert loop_standin.model_deviation(model, transistor, 100e-12) == pytest.approx(15.0)
    assert loop_standin.model_deviation(transistor, model, -100e-12) == pytest.approx(15.0)
    # a response of the other sign is far off, not equal
    assert loop_standin.model_deviation(transistor, -transistor, 100e-12) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        loop_standin.model_deviation(transistor[:100], model, 100e-12)
    with pytest.raises(MeasureError):
        loop_standin.model_deviation(transistor, model, 0.0)



def test_find_step():
    errors = np.concatenate([np.full(12, 2e-12), np.full(5, -98e-12)])
    assert loop_standin.find_step(errors, 100e-12) == 12
    assert loop_standin.find_step(-errors, 100e-12) == 12
    with pytest.raises(MeasureError):
        loop_standin.find_step(np.full(20, 1e-12), 100e-12)



def test_write_params_keys(tmp_path, monkeypatch):
    class Fitted:
        folder = str(tmp_path)
        corner = "tt"
        vdd = 1.2
        band_freqs = [3.3e9 + 30e6 * band for band in range(16)]
    dtc = {"slope": 6e-12, "intercept": 300e-12, "source": 60e-12, "driver": 50e-12}
    chain = {"osc_ck2": 120e-12, "ck2_div": 320e-12}
    pump = {"vout": [0.3, 0.9], "iup_a": [2e-4, 2e-4], "idn_a": [2e-4, 2e-4], "unit_a": 2.5e-5, "leak_a": 1e-11}
    lf = {"r1": 13e3, "c1": 30e-12, "c2": 1e-12, "r3": 8.3e3, "c3": 0.5e-12}
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError):
        loop_standin.write_params(Fitted(), 10, [3.6e9, 150e6, 0.0, 0.0], dtc, chain, 0.55, pump, lf, 330e-15)
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    path = loop_standin.write_params(Fitted(), 10, [3.6e9, 150e6, 0.0, 0.0], dtc, chain, 0.55, pump, lf, 330e-15)
    params = json.load(open(path))
    assert params["temp_c"] == 125.0
    assert len(params["vco"]["bands"]) == 16
    chosen = params["vco"]["bands"][10]
    assert chosen["vctrl"] == [0.4, 0.5, 0.6, 0.7, 0.8]
    assert chosen["f_osc_hz"][0] == pytest.approx(3.6e9 - 30e6)
    # the other bands carry the chosen band's curve through their own 0.6 V point
    assert params["vco"]["bands"][3]["f_osc_hz"][2] == pytest.approx(3.39e9)
    assert params["vco"]["bands"][3]["f_osc_hz"][4] - params["vco"]["bands"][3]["f_osc_hz"][0] == pytest.approx(60e6)
    delays = params["dtc"]["delay_s"]
    assert len(delays) == 128 and delays[0] == pytest.approx(300e-12, rel=1e-6, abs=0) and delays[127] == pytest.approx(1062e-12, rel=1e-6, abs=0)
    assert params["div"]["delay_s"] == pytest.approx(320e-12, rel=1e-6, abs=0) and params["div2"]["delay_s"] == pytest.approx(120e-12, rel=1e-6, abs=0)
    assert params["cp"]["unit_a"] == pytest.approx(2.5e-5) and params["lf"]["r1"] == pytest.approx(13e3)



def test_error_jumps_finds_a_divider_slip_not_the_step():
    # five residue phases a few ps apart, the 100 ps step at cycle 12, then a slip of one
    # oscillator period (278 ps at 3.6 GHz, div late) at cycle 30 and its return at cycle 41
    errors = np.tile([0.0, -2e-12, 3e-12, 1e-12, -1e-12], 10)
    errors[12:] -= 100e-12
    errors[30:] += 278e-12
    errors[41:] -= 278e-12
    jumps = loop_standin.error_jumps(errors, loop_standin.SLIP_JUMP)
    assert [index for index, _ in jumps] == [30, 41]
    assert jumps[0][1] == pytest.approx(278e-12 + 1e-12, abs=1e-15)
    assert jumps[1][1] < 0
    assert loop_standin.error_jumps(errors[:29], loop_standin.SLIP_JUMP) == []
    with pytest.raises(MeasureError):
        loop_standin.error_jumps([1e-12], loop_standin.SLIP_JUMP)



# ---- the settling run's own phase step ------------------------------------------------------------

def test_step_time_reads_the_logic_line():
    text = "settle_logic: code 12 at 5000.0 ps\nsettle_logic: reference step at 2012345.5 ps\n"
    assert loop_standin.step_time(text) == pytest.approx(2012.3455e-9, abs=1e-15)
    assert loop_standin.step_time("settle_logic: code 12 at 5000.0 ps\n") is None



def test_step_time_twice_fails():
    text = "settle_logic: reference step at 2000.0 ps\nsettle_logic: reference step at 3000.0 ps\n"
    with pytest.raises(MeasureError):
        loop_standin.step_time(text)



def stepped_errors(count, at, step=loop_standin.STEP):
    """Locked errors of five residue phases, the reference STEP later from cycle at, then decaying."""
    phases = np.array([3e-12, -4e-12, 6e-12, -2e-12, 1e-12])
    errors = phases[np.arange(count) % loop_run.PHASES].copy()
    after = np.arange(count - at)
    errors[at:] -= step * np.exp(-after / 20)
    times = (np.arange(count) + 1) * T
    return times, errors



def test_step_index_known_answer():
    times, errors = stepped_errors(200, 60)
    # the source moved at the refd edge of cycle 59, the logic's event a picosecond either side of it
    assert loop_standin.step_index(times, errors, times[59] + 1e-12) == 60
    assert loop_standin.step_index(times, errors, times[59] - 1e-12) == 60



def test_step_index_away_from_an_edge_fails():
    times, errors = stepped_errors(200, 60)
    with pytest.raises(MeasureError, match="nearest refd edge"):
        loop_standin.step_index(times, errors, times[59] + 2e-9)



def test_step_index_wrong_sign_fails():
    times, errors = stepped_errors(200, 60, step=-loop_standin.STEP)
    with pytest.raises(MeasureError, match="rose"):
        loop_standin.step_index(times, errors, times[59] + 1e-12)



def test_step_index_jump_elsewhere_fails():
    times, errors = stepped_errors(200, 60)
    # the logic says the source moved a cycle later than the errors show
    with pytest.raises(MeasureError, match="jump at cycle"):
        loop_standin.step_index(times, errors, times[60] + 1e-12)



def test_step_index_too_few_cycles_fails():
    times, errors = stepped_errors(100, 60)
    with pytest.raises(MeasureError, match="needed"):
        loop_standin.step_index(times, errors, times[59] + 1e-12)
    times, errors = stepped_errors(200, 5)
    with pytest.raises(MeasureError, match="needed before"):
        loop_standin.step_index(times, errors, times[4] + 1e-12)



def test_judge_step_known_answer():
    times, errors = stepped_errors(200, 60)
    at, deviation = loop_standin.judge_step(times, errors, times[59] + 1e-12, times[5], [(times[10], 0.5e-12)])
    assert at == 60
    assert deviation[0] == pytest.approx(-loop_standin.STEP, abs=1e-15)



def test_judge_step_reversal_after_the_step_fails():
    times, errors = stepped_errors(200, 60)
    with pytest.raises(MeasureError, match="ahead"):
        loop_standin.judge_step(times, errors, times[59] + 1e-12, times[5], [(times[59] - 1e-12, 40e-12)])



def test_judge_step_reversal_before_the_step_is_not_its_own():
    # a reversal well before the step belongs to the settle, which settle_run judges itself
    times, errors = stepped_errors(200, 60)
    assert loop_standin.judge_step(times, errors, times[59] + 1e-12, times[5], [(times[30], 40e-12)])[0] == 60



def test_judge_step_slip_fails():
    times, errors = stepped_errors(200, 60)
    errors[100:] += 278e-12
    with pytest.raises(MeasureError, match="slip"):
        loop_standin.judge_step(times, errors, times[59] + 1e-12, times[5], [])



def test_judge_step_unsettled_fails():
    times, errors = stepped_errors(200, 60)
    with pytest.raises(MeasureError, match="settled"):
        loop_standin.judge_step(times, errors, times[59] + 1e-12, None, [])



# ---- time points of a run -------------------------------------------------------------------------

RUSAGE = """No. of Data Rows : 81234
Transient timepoints = 91840

Accepted timepoints = 81234

Rejected timepoints = 10606

Transient iterations = 301112
"""


def test_time_points_known_answer():
    assert loop_standin.time_points(RUSAGE) == (81234, 10606)
    # accepted and rejected are not swapped
    swapped = RUSAGE.replace("Accepted timepoints = 81234", "Accepted timepoints = 10606").replace(
        "Rejected timepoints = 10606", "Rejected timepoints = 81234")
    assert loop_standin.time_points(swapped) == (10606, 81234)



def test_time_points_missing_line_fails():
    with pytest.raises(MeasureError, match="Rejected"):
        loop_standin.time_points(RUSAGE.replace("Rejected timepoints = 10606\n", ""))
    with pytest.raises(MeasureError):
        loop_standin.time_points("")



def test_time_points_garbled_fails():
    with pytest.raises(MeasureError, match="garbled"):
        loop_standin.time_points(RUSAGE.replace("= 81234\n", "= 81x34\n"))
    with pytest.raises(MeasureError, match="garbled"):
        loop_standin.time_points(RUSAGE.replace("Rejected timepoints = 10606", "Rejected timepoints ="))
    # more accepted and rejected than tried (points taken back for a breakpoint may make it fewer)
    assert loop_standin.time_points(RUSAGE.replace("timepoints = 91840", "timepoints = 92025")) == (81234, 10606)
    with pytest.raises(MeasureError, match="tried"):
        loop_standin.time_points(RUSAGE.replace("Transient timepoints = 91840", "Transient timepoints = 91839"))
    # two runs' totals in one log
    with pytest.raises(MeasureError, match="2"):
        loop_standin.time_points(RUSAGE + RUSAGE)
