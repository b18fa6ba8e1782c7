import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
T = loop.T_REF


def square(edges, time, high=1.2, width=1e-9, rise=20e-12):
    """Pulses that rise through high/2 at the given times."""
    value = np.zeros_like(time)
    for edge in edges:
        start = edge - rise / 2
        value += high * np.clip((time - start) / rise, 0, 1) * (time < edge + width)
    return np.minimum(value, high)


def test_pair_errors_sign_and_size():
    refd = np.arange(1, 12) * T
    div = refd + 30e-12
    times, errors = loop.pair_errors(refd, div, 0.5 * T)
    assert len(errors) == 11
    assert errors == pytest.approx(np.full(11, 30e-12), abs=1e-15)
    # swapped: div before refd gives the other sign
    _, swapped = loop.pair_errors(div, refd, 0.5 * T)
    assert swapped == pytest.approx(np.full(11, -30e-12), abs=1e-15)


def test_pair_errors_from_waveforms():
    time = np.linspace(0, 5 * T, 200001)
    refd = square(np.arange(1, 5) * T, time)
    div = square(np.arange(1, 5) * T - 45e-12, time)
    edges_refd = loop.wv.crossings(time, refd, 0.6, "rise")
    edges_div = loop.wv.crossings(time, div, 0.6, "rise")
    _, errors = loop.pair_errors(edges_refd, edges_div, 0)
    assert errors == pytest.approx(np.full(4, -45e-12), abs=0.5e-12)


def test_pair_errors_start_skips_earlier_edges():
    refd = np.arange(0, 10) * T + 1e-9
    div = refd - 10e-12
    times, _ = loop.pair_errors(refd, div, 4 * T)
    assert times[0] == pytest.approx(4 * T + 1e-9)


def test_pair_errors_missing_div_edge_fails():
    refd = np.arange(1, 10) * T
    div = np.delete(refd + 5e-12, 4)
    with pytest.raises(MeasureError):
        loop.pair_errors(refd, div, 0)


def test_pair_errors_slip_fails():
    # a div edge half a period off cannot be paired
    refd = np.arange(1, 6) * T
    div = refd + np.array([0, 0, 0.55 * T, 0, 0])
    with pytest.raises(MeasureError):
        loop.pair_errors(refd, div, 0)


def test_pair_errors_empty_fails():
    with pytest.raises(MeasureError):
        loop.pair_errors([], [1e-9], 0)
    with pytest.raises(MeasureError):
        loop.pair_errors([1e-9], [], 0)


def decaying(amplitude, tau, count=800, ripple=0.0):
    times = np.arange(count) * T
    errors = amplitude * np.exp(-times / tau) * np.cos(times / tau) + ripple * np.cos(np.arange(count) * 2.1)
    return times, errors


def test_settle_time_known_answer():
    times = np.arange(800) * T
    errors = np.where(times < 1.5e-6, 100e-12, 5e-12)
    errors[::2] *= -1          # sign plays no part
    settle = loop.settle_time(times, errors, times[-1] + T)
    assert settle == pytest.approx(1.5e-6, abs=T)


def test_settle_time_decay():
    times, errors = decaying(300e-12, 0.4e-6)
    settle = loop.settle_time(times, errors, times[-1] + T)
    # |300 ps e^(-t/tau)| under 20 ps after tau ln(15) = 1.08 us, the cosine only shortens it
    assert 0.5e-6 < settle < 1.1e-6


def test_settle_time_needs_the_hold():
    times = np.arange(300) * T        # 2.4 us of data
    errors = np.where(times < 1.6e-6, 50e-12, 1e-12)
    assert loop.settle_time(times, errors, times[-1] + T) is None
    errors = np.where(times < 1.3e-6, 50e-12, 1e-12)
    assert loop.settle_time(times, errors, times[-1] + T) == pytest.approx(1.3e-6, abs=T)


def test_settle_time_ignores_the_step_after_end():
    times = np.arange(600) * T
    errors = np.where(times < 1e-6, 80e-12, 2e-12)
    errors[times > 3.5e-6] = 26e-12      # the deliberate step
    assert loop.settle_time(times, errors, 3.5e-6) == pytest.approx(1e-6, abs=T)
    assert loop.settle_time(times, errors, times[-1] + T) is None


def test_settle_time_late_spike_resets():
    times = np.arange(600) * T
    errors = np.full(600, 3e-12)
    errors[200] = -21e-12
    assert loop.settle_time(times, errors, times[-1] + T) == pytest.approx(times[201])


def test_settle_time_no_data_fails():
    with pytest.raises(MeasureError):
        loop.settle_time([], [], 1e-6)


def oscillator_and_div(mods, period=1 / 3.6e9, delay=150e-12):
    cycles = [0]
    for mod in mods:
        cycles.append(cycles[-1] + 2 * (14 + mod))
    osc = np.arange(cycles[-1] + 40) * period + 13e-12
    div = np.array(cycles) * period + 13e-12 + delay
    return osc, div


def test_count_errors_right_and_wrong():
    mods = [0, 1, 0, 0, 1, 1, 0, 1, 0, 0]
    osc, div = oscillator_and_div(mods)
    assert loop.count_errors(osc, div, mods) == 0
    # the divider reading each mod one division late
    late = [0] + mods[:-1]
    assert loop.count_errors(osc, div, late) == 6
    # one oscillator cycle swallowed in the fourth division
    osc_short = np.delete(osc, 2 * 14 * 3 + 7)
    assert loop.count_errors(osc_short, div, mods) == 1


def test_count_errors_too_few_fails():
    with pytest.raises(MeasureError):
        loop.count_errors([1e-9, 2e-9], [1e-9], [0])
    osc, div = oscillator_and_div([0, 1, 0])
    with pytest.raises(MeasureError):
        loop.count_errors(osc, div, [0])


def test_levels_before_edges():
    time = np.linspace(0, 40e-9, 4001)
    mod = np.where((time > 8.3e-9) & (time < 16.3e-9), 1.2, 0.0)
    levels = loop.levels_before([8e-9, 16e-9, 24e-9], time, mod, 0.6)
    # the level read just before each edge: the edge at 16 ns still sees the 1 set after 8 ns
    assert list(levels) == [0, 1, 0]


def test_error_ratio_known_and_sign():
    errors = np.array([50e-12] + [0] * 9 + [-10e-12])
    assert loop.error_ratio(errors) == pytest.approx(0.2)
    grown = np.array([50e-12] + [0] * 9 + [-60e-12])
    assert loop.error_ratio(grown) == pytest.approx(1.2)
    assert loop.error_ratio(np.array([-50e-12] + [0] * 9 + [10e-12])) == pytest.approx(0.2)


def test_error_ratio_too_short_or_zero_fails():
    with pytest.raises(MeasureError):
        loop.error_ratio(np.full(10, 1e-12))
    with pytest.raises(MeasureError):
        loop.error_ratio(np.zeros(11))


def test_window_frequency():
    edges = np.arange(100) / 3.6e9
    assert loop.window_frequency(edges, 0, 1e-8) == pytest.approx(3.6e9)
    with pytest.raises(MeasureError):
        loop.window_frequency(edges, 5e-8, 5.0005e-8)


def test_fit_and_solve_tuning():
    volts = np.array([0.40, 0.50, 0.60, 0.70, 0.80])
    freqs = 3.58e9 + 150e6 * (volts - 0.6) - 20e6 * (volts - 0.6) ** 2
    coefficients = loop.fit_tuning(volts, freqs)
    assert coefficients[0] == pytest.approx(3.58e9, rel=1e-9)
    assert coefficients[1] == pytest.approx(150e6, rel=1e-6)
    assert coefficients[2] == pytest.approx(-20e6, rel=1e-5)
    assert loop.solve_tuning(coefficients, 3.6e9) == pytest.approx(0.7358, abs=2e-4)
    with pytest.raises(MeasureError):
        loop.solve_tuning(coefficients, 4.2e9)
    with pytest.raises(MeasureError):
        loop.fit_tuning(volts, freqs[::-1])


def test_delay_after_folds_into_a_period():
    causes = np.arange(50) * 100e-12
    edges = causes[10:40:2] + 37e-12
    assert loop.delay_after(edges, causes, 100e-12) == pytest.approx(37e-12)
    assert loop.delay_after(edges + 100e-12, causes, 100e-12) == pytest.approx(37e-12)
    with pytest.raises(MeasureError):
        loop.delay_after([0.0], causes, 100e-12)


def test_accumulator_model_half_alternates():
    states = loop.accumulator(32768, 92 * 256, 6)
    assert [mod for mod, _ in states] == [0, 1, 0, 1, 0, 1]
    # the code comes from the residue before the update: 0, then 1/2, ...
    assert [code for _, code in states] == [110, 64, 110, 64, 110, 64]
    states = loop.accumulator(32768, 92 * 256, 4, read_at_edge=False)
    assert [code for _, code in states] == [64, 110, 64, 110]


def test_standin_div_cycles_follow_the_carry():
    cycles = loop.standin_div_cycles(32768, 0, 6)
    # first edge at the tenth ck2 edge; then 14 + mod read at each edge, mod one edge behind
    assert list(np.diff(cycles)) == [28, 28, 30, 28, 30]
    assert cycles[0] == 19


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "settle.txt"
    bad.write_text(open(os.path.join(CASES, "loop_garbled.txt")).read())
    with pytest.raises(MeasureError):
        loop.wv.read_table(str(bad))
    with pytest.raises(MeasureError):
        loop.wv.read_table(str(tmp_path / "missing.txt"))


def test_bench_needs_signoff_variables(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        loop.Bench()


REVERSALS_LOG = """settle_logic: 207.1 ns, phase error -479.7 ps
Error: time reversal (1.02198819e-07->1.021949438e-07) in Icarus Shim VPI!

Instance: alogic   Message: XSPICE time is behind vtime:
Error: time reversal (4.62201256e-07->4.621952326e-07) in Icarus Shim VPI!
"""


def test_reversals_known_answer():
    found = loop.reversals(REVERSALS_LOG)
    assert [time for time, _ in found] == pytest.approx([1.021949438e-07, 4.621952326e-07])
    assert [size for _, size in found] == pytest.approx([3.8752e-12, 6.0234e-12], rel=1e-3)


def test_reversal_with_verilog_behind_is_garbled():
    with pytest.raises(MeasureError):
        loop.reversals("Error: time reversal (1.0e-07->1.1e-07) in Icarus Shim VPI!\n")


def test_judge_reversals_span_and_size():
    found = [(100e-9, 4e-12), (460e-9, 6e-12)]
    loop.judge_reversals(found, 500e-9, 3e-6, "run")          # both before the span
    with pytest.raises(MeasureError):
        loop.judge_reversals(found, 400e-9, 3e-6, "run")      # the second inside it
    with pytest.raises(MeasureError):
        loop.judge_reversals(list(reversed(found)), 400e-9, 3e-6, "run")
    with pytest.raises(MeasureError):
        loop.judge_reversals([(50e-9, 12e-12)], 500e-9, 3e-6, "run")   # too large anywhere
    loop.judge_reversals(found, None, None, "run")                     # size alone
    with pytest.raises(MeasureError):
        loop.judge_reversals([(50e-9, 12e-12)], None, None, "run")


def test_only_a_stop_condition_excuses_an_interrupted_run():
    stopped = ("7 : condition met: stop  when v(done_a) > 0.5\n"
               "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
    assert not loop.ERRORS.search(loop.STOPPED.sub("", stopped, count=1))
    assert loop.ERRORS.search("doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
    assert loop.ERRORS.search("Error: time reversal (1.0e-07->0.9e-07) in Icarus Shim VPI!\n")


def test_secant_step_moves_onto_the_target():
    coefficients = [3.6e9, 150e6, 0.0, 0.0]
    # first step on the fit: 1.5 MHz fast at 0.5 V on a 150 MHz/V line is 10 mV lower
    assert loop.secant_step([(0.5, 3.5865e9)], 3.585e9, coefficients) == pytest.approx(0.49, abs=1e-9)
    assert loop.secant_step([(0.5, 3.5835e9)], 3.585e9, coefficients) == pytest.approx(0.51, abs=1e-9)
    # the warm tank moved 0.6 MHz for those 10 mV (60 MHz/V): the next step uses that slope
    points = [(0.5, 3.5865e9), (0.49, 3.5859e9)]
    assert loop.secant_step(points, 3.585e9, coefficients) == pytest.approx(0.475, abs=1e-9)
    # the same two runs in the other order give the same slope
    assert loop.secant_step(points[::-1], 3.585e9, coefficients) == pytest.approx(0.5 - 1.5e6 / 60e6, abs=1e-9)
    # a secant that reads backwards is held at a quarter of the fitted slope
    backwards = [(0.5, 3.5865e9), (0.49, 3.5870e9)]
    assert loop.secant_step(backwards, 3.585e9, coefficients) == pytest.approx(0.49 - 2e6 / 37.5e6, abs=1e-9)
    with pytest.raises(MeasureError):
        loop.secant_step([(0.5, 3.5865e9)], 3.585e9, [3.6e9, -150e6, 0.0, 0.0])


def test_warm_state_averages_and_frequency():
    time = np.linspace(0, 60e-9, 60001)
    phase = 2 * np.pi * 3.6e9 * time
    table = {"time": time, "v(outp)": 0.43 + 0.4 * np.sin(phase), "v(outn)": 0.43 - 0.4 * np.sin(phase)}
    for index, node in enumerate(loop.SLOW_NODES):
        table[f"v(xvco.{node})"] = np.full_like(time, 0.5 + 0.1 * index) + 0.01 * np.sin(phase)
    state = loop.warm_state(table, 60e-9)
    assert state["freq"] == pytest.approx(3.6e9, rel=1e-5)
    assert state["cm"] == pytest.approx(0.43, abs=2e-3)
    assert state["vrep"] == pytest.approx(0.6, abs=2e-3)
    line = loop.tank_ic(state, "xtop.", "xtop.xvco.")
    values = dict(item.split("=") for item in line.split()[1:])
    values = {key: float(value) for key, value in values.items()}
    assert values["v(xtop.outp)"] - values["v(xtop.outn)"] == pytest.approx(2 * loop.KICK, abs=1e-4)
    assert values["v(xtop.outp)"] == pytest.approx(state["cm"] + loop.KICK, abs=1e-4)
    # the p side's varactor gates are kicked with outp, the n side's with outn
    assert values["v(xtop.xvco.gvhp)"] == pytest.approx(state["gvhp"] + loop.KICK, abs=1e-4)
    assert values["v(xtop.xvco.gvln)"] == pytest.approx(state["gvln"] - loop.KICK, abs=1e-4)
    assert values["v(xtop.xvco.vbpf)"] == pytest.approx(state["vbpf"], abs=1e-4)
    with pytest.raises(MeasureError):
        loop.warm_state({key: value[:5] for key, value in table.items()}, 60e-9)


def test_reference_pwl_steps_early_from_the_given_pulse():
    text = loop.reference_pwl(1e-9, 40e-9, step_at=3, step=50e-12)
    values = [float(word) for word in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    edges = loop.wv.crossings(times, levels, 0.6, "rise")
    assert len(edges) == 5
    assert np.diff(edges) == pytest.approx([8e-9, 8e-9, 8e-9 - 50e-12, 8e-9], abs=1e-15)
    assert edges[0] == pytest.approx(1e-9 + 100e-12, abs=1e-15)
    assert np.all(np.diff(times) >= 0)
    plain = np.array([float(word) for word in loop.reference_pwl(1e-9, 40e-9).split()])
    plain_edges = loop.wv.crossings(plain[0::2], plain[1::2], 0.6, "rise")
    assert np.diff(plain_edges) == pytest.approx([8e-9] * 4, abs=1e-15)


def run_states(rows, start, mods):
    """Walk the d_state rows: ck2 edges between div rises, for each mod read at the div-raising edge."""
    table = {}
    for row in rows:
        left, following = row.split("->")
        state, level, mod = left.split()
        table[(int(state), int(mod))] = (int(following), level)
    state, lengths, count, mods = start, [], 0, list(mods)
    levels = {int(row.split()[0]): row.split()[1] for row in rows}
    while mods:
        raised = levels[state] == "1s"
        mod = mods[0]
        state, _ = table[(state, mod)]
        count += 1
        if raised and levels[state] == "0s":
            lengths.append(count)
            count = 0
            mods.pop(0)
    return lengths


def test_mmd_states_follow_mod():
    rows, start = loop.mmd_states()
    assert len(rows) == 2 * (14 + 15) and start == loop.MMD_START
    # ten ck2 edges to the first div edge; then each division is 14 + the mod read at the edge
    # that raised div
    assert run_states(rows, start, [0, 1, 1, 0, 1, 0, 0]) == [10, 14, 15, 15, 14, 15, 14]
    assert run_states(rows, start, [1, 0, 0, 1, 1, 1]) == [10, 15, 14, 14, 15, 15]


def test_mmd_states_div_high_four_periods():
    rows, _ = loop.mmd_states()
    high = sorted(int(row.split()[0]) for row in rows if row.split()[1] == "0s" and row.split()[2] == "0")
    assert high == [0, 1, 2, 3, 14, 15, 16, 17]


def test_place_reference_aims_the_first_compared_edge():
    dtc = {"slope": 6e-12, "intercept": 300e-12, "source": 60e-12, "driver": 50e-12}
    div = np.array([6.65e-9, 14.40e-9, 22.15e-9])
    ref_delay, enable, first, edge = loop.place_reference(div, loop.FRAC, 23552, dtc, 300e-12)
    assert first == pytest.approx(14.40e-9)
    code = loop.accumulator(loop.FRAC, 23552, 1)[0][1]
    # the reference pulse that meets the chosen div edge leaves the source offset + path earlier
    pulse = ref_delay + edge * T
    assert first - pulse - loop.path_delay(dtc, code) == pytest.approx(300e-12, abs=1e-15)
    assert 0 < ref_delay <= T
    # the PFD turns on 0.3 ns after the falling edge of the pulse before
    assert enable == pytest.approx(pulse - T / 2 + 0.3e-9, abs=1e-15)
    # the other sign of offset moves the reference, not the div edge
    later = loop.place_reference(div, loop.FRAC, 23552, dtc, -300e-12)
    assert later[0] + later[3] * T - pulse == pytest.approx(600e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        loop.place_reference(np.array([1e-9, 5e-9]), loop.FRAC, 23552, dtc, 0.0)


LOG = """settle_logic: code 73 at 17344.7 ps
Error: time reversal (1.0e-9->0.9e-9) in Icarus Shim VPI!
settle_logic: code 36 at 25332.3 ps
settle_logic: divider watch: 3 oscillator edges in the ck2 period ending at 2750000.5 ps
settle_logic: code 92 at 33328.7 ps
"""


def test_logged_codes_and_divider_watch():
    codes = loop.logged_codes(LOG)
    assert codes == [(pytest.approx(17.3447e-9), 73), (pytest.approx(25.3323e-9), 36), (pytest.approx(33.3287e-9), 92)]
    assert loop.code_before(codes, 26e-9) == 36
    assert loop.code_before(codes, 40e-9) == 92
    assert loop.code_before(codes, 10e-9) is None
    slips = loop.divider_slips(LOG)
    assert slips == [(pytest.approx(2.7500005e-6), 3)]
    assert loop.divider_slips("settle_logic: code 1 at 5.0 ps\n") == []
    with pytest.raises(MeasureError):
        loop.logged_codes("settle_logic: code 130 at 5.0 ps\n")


def pattern(cycles, phases=5):
    """A residue pattern of five phases, one of them 30 ps off."""
    return np.array([30e-12 if index % phases == 2 else -2e-12 * (index % phases) for index in range(cycles)])


def test_step_deviation_removes_each_phase():
    before = pattern(40)
    response = 100e-12 * np.exp(-np.arange(60) / 12.0)
    errors = np.concatenate([before, pattern(100)[40:100] + response])
    deviation = loop.step_deviation(errors, 40)
    assert deviation == pytest.approx(response, abs=1e-16)
    # the phase that sits 30 ps off does not show in the deviation
    assert np.max(np.abs(deviation[20:] - response[20:])) < 1e-15
    with pytest.raises(MeasureError):
        loop.step_deviation(errors, 6)


def test_phase_baseline_averages_the_last_two_groups():
    errors = np.arange(20, dtype=float)
    assert loop.phase_baseline(errors, 20) == pytest.approx([12.5, 13.5, 14.5, 15.5, 16.5])
    assert loop.phase_baseline(errors, 15) == pytest.approx([7.5, 8.5, 9.5, 10.5, 11.5])


def test_group_means_and_model_deviation():
    assert loop.group_means([1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11]) == pytest.approx([3, 8])
    with pytest.raises(MeasureError):
        loop.group_means([1, 2])
    transistor = np.full(125, 10e-12)
    model = np.full(125, 10e-12)
    model[50:55] = 25e-12                  # one five-cycle mean 15 ps apart
    assert loop.model_deviation(transistor, model, 100e-12) == pytest.approx(15.0)
    # both orders
    assert loop.model_deviation(model, transistor, 100e-12) == pytest.approx(15.0)
    assert loop.model_deviation(transistor, model, -100e-12) == pytest.approx(15.0)
    # a response of the other sign is far off, not equal
    assert loop.model_deviation(transistor, -transistor, 100e-12) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        loop.model_deviation(transistor[:100], model, 100e-12)
    with pytest.raises(MeasureError):
        loop.model_deviation(transistor, model, 0.0)


def test_find_step():
    errors = np.concatenate([np.full(12, 2e-12), np.full(5, -98e-12)])
    assert loop.find_step(errors, 100e-12) == 12
    assert loop.find_step(-errors, 100e-12) == 12
    with pytest.raises(MeasureError):
        loop.find_step(np.full(20, 1e-12), 100e-12)


def test_same_phase_drift_ignores_the_pattern():
    errors = pattern(10) + 0.4e-12 * np.arange(10)
    assert loop.same_phase_drift(errors) == pytest.approx(0.4e-12, abs=1e-18)
    assert loop.same_phase_drift(pattern(10) - 0.7e-12 * np.arange(10)) == pytest.approx(-0.7e-12, abs=1e-18)
    # a straight line through the same cycles reads the pattern as drift
    assert abs(np.polyfit(np.arange(8), pattern(8), 1)[0]) > 1e-12
    with pytest.raises(MeasureError):
        loop.same_phase_drift(pattern(5))


def test_same_phase_ratio():
    locked = pattern(10) + 0.2e-12 * np.arange(10)
    after = pattern(21)[10:] + 0.2e-12 * np.arange(10, 21) + 50e-12 * 0.6 ** np.arange(11)
    errors = np.concatenate([locked, after])
    assert loop.same_phase_ratio(errors, 10, 0.2e-12) == pytest.approx(0.6 ** 10, rel=1e-6)
    # a correction of the wrong sign reads above 1
    grown = np.concatenate([locked, pattern(21)[10:] + 0.2e-12 * np.arange(10, 21) + 50e-12 * 1.1 ** np.arange(11)])
    assert loop.same_phase_ratio(grown, 10, 0.2e-12) == pytest.approx(1.1 ** 10, rel=1e-6)
    with pytest.raises(MeasureError):
        loop.same_phase_ratio(errors[:15], 10, 0.0)
    with pytest.raises(MeasureError):
        loop.same_phase_ratio(np.concatenate([locked, pattern(21)[10:] + 0.2e-12 * np.arange(10, 21)]), 10, 0.2e-12)


def test_late_margins():
    refd = np.arange(1, 6) * T
    falls = refd - 0.4e-9 + T / 2           # falling reference edge 3.6 ns after refd
    changes = np.array([refd[0] + 0.3e-9, refd[2] + 0.9e-9, refd[2] + 0.2e-9, refd[4] + 5e-9])
    margins = loop.late_margins(refd, falls, np.sort(changes))
    # the later of the two changes after refd[2] counts; the change after the fall of refd[4] does not
    assert margins == pytest.approx([3.3e-9, 2.7e-9], abs=1e-15)
    # a change after the capture is not a margin
    with pytest.raises(MeasureError):
        loop.late_margins(refd, falls, refd + 3.7e-9)
    with pytest.raises(MeasureError):
        loop.late_margins(refd, falls, np.array([]))


FILTER = """.subckt lf v1 vctrl pre0 pre1 vdda vssa
XR1 v1 vc vssa rppd w=1u l=50.03u m=1 b=0
XC1a vc vssa cap_cmim w=70.66u l=70.66u m=1
XC1b vc vssa cap_cmim w=70.66u l=70.66u m=1
XC2 v1 vssa cap_cmim w=25.64u l=25.64u m=1
XR3 v1 vctrl vssa rppd w=1u l=31.84u m=1 b=0
XC3 vctrl vssa cap_cmim w=18.02u l=18.02u m=1
CW1 v1 vssa 10f m=1
XMI0p p0b pre0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_filter_values_by_node():
    elements = loop.filter_elements(FILTER)
    assert [name for _, name, *_ in elements] == ["XR1", "XC1a", "XC1b", "XC2", "XR3", "XC3", "CW1"]
    parts, resistors, capacitors = loop.probe_lines(elements)
    assert "XR1_probe p_xr1 0 0 rppd w=1u l=50.03u m=1 b=0" in parts
    assert "XC2_probe p_xc2 0 cap_cmim w=25.64u l=25.64u m=1" in parts
    assert resistors.count("echo") == 2 and capacitors.count("echo") == 5
    text = ("resistor xr1 12900\nresistor xr3 8250\ncapacitor xc1a 1.5e-11\ncapacitor xc1b 1.5e-11\n"
            "capacitor xc2 0.99e-12\ncapacitor xc3 0.49e-12\ncapacitor cw1 1e-14\n")
    values = loop.filter_values(elements, text)
    assert values == pytest.approx({"r1": 12900, "c1": 3e-11, "c2": 1e-12, "r3": 8250, "c3": 0.49e-12})
    # R1 and R3 swapped in the cell are still told apart by their nodes
    swapped = FILTER.replace("XR1 v1 vc", "XR1 v1 vctrl").replace("XR3 v1 vctrl", "XR3 v1 vc")
    swapped_values = loop.filter_values(loop.filter_elements(swapped), text)
    assert swapped_values["r1"] == pytest.approx(8250) and swapped_values["r3"] == pytest.approx(12900)
    with pytest.raises(MeasureError):
        loop.filter_values(elements, text.replace("capacitor xc3 0.49e-12\n", ""))
    with pytest.raises(MeasureError):
        loop.filter_elements(FILTER.replace(".subckt lf", ".subckt other"))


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
        loop.write_params(Fitted(), 10, [3.6e9, 150e6, 0.0, 0.0], dtc, chain, 0.55, pump, lf, 330e-15)
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    path = loop.write_params(Fitted(), 10, [3.6e9, 150e6, 0.0, 0.0], dtc, chain, 0.55, pump, lf, 330e-15)
    params = loop.json.load(open(path))
    assert params["temp_c"] == 125.0
    assert len(params["vco"]["bands"]) == 16
    chosen = params["vco"]["bands"][10]
    assert chosen["vctrl"] == [0.4, 0.5, 0.6, 0.7, 0.8]
    assert chosen["f_osc_hz"][0] == pytest.approx(3.6e9 - 30e6)
    # the other bands carry the chosen band's curve through their own 0.6 V point
    assert params["vco"]["bands"][3]["f_osc_hz"][2] == pytest.approx(3.39e9)
    assert params["vco"]["bands"][3]["f_osc_hz"][4] - params["vco"]["bands"][3]["f_osc_hz"][0] == pytest.approx(60e6)
    delays = params["dtc"]["delay_s"]
    assert len(delays) == 128 and delays[0] == pytest.approx(300e-12) and delays[127] == pytest.approx(1062e-12)
    assert params["div"]["delay_s"] == pytest.approx(320e-12) and params["div2"]["delay_s"] == pytest.approx(120e-12)
    assert params["cp"]["unit_a"] == pytest.approx(2.5e-5) and params["lf"]["r1"] == pytest.approx(13e3)


class FakeBench:
    """Records the .ic lines it is given; fails while the slow nodes are held, if asked to."""

    def __init__(self, fail_held):
        self.fail_held = fail_held
        self.ics = []

    def run(self, name, template, values, minutes=40, metered=False):
        self.ics.append(values["TANK_IC"])
        if self.fail_held and "vbpf" in values["TANK_IC"]:
            raise loop.MeasureError(f"{name}: ngspice failed (Error); see {name}.log")
        return ""


WARM = {"cm": 0.42, "vbpf": 0.75, "vrep": 0.97, "vbl": 0.80, "gvhp": 0.97, "gvlp": 0.80, "gvhn": 0.97, "gvln": 0.80}


def test_warm_run_keeps_slow_nodes_when_it_can():
    loop.TANK_ONLY.clear()
    bench = FakeBench(fail_held=False)
    loop.warm_run_of(bench, "predict", "chain_a.sp", {}, WARM)
    assert len(bench.ics) == 1 and "v(xvco.vbpf)=0.75000" in bench.ics[0]


def test_warm_run_falls_back_to_the_tank_and_stays_there():
    loop.TANK_ONLY.clear()
    bench = FakeBench(fail_held=True)
    loop.warm_run_of(bench, "top0", "chain_b.sp", {}, WARM, "xtop.", "xtop.xvco.")
    loop.warm_run_of(bench, "top1", "chain_b.sp", {}, WARM, "xtop.", "xtop.xvco.")
    assert len(bench.ics) == 3
    assert "xtop.xvco.vbpf" in bench.ics[0]
    assert bench.ics[1] == bench.ics[2] == (loop.TANK_ONLY_OPTION + "\n"
                                            f".ic v(xtop.outp)={0.42 + loop.KICK:.5f} v(xtop.outn)={0.42 - loop.KICK:.5f}")


def test_warm_run_failing_both_ways_raises():
    loop.TANK_ONLY.clear()

    class Broken(FakeBench):
        def run(self, name, template, values, minutes=40, metered=False):
            raise loop.MeasureError("ngspice failed")

    with pytest.raises(loop.MeasureError):
        loop.warm_run_of(Broken(True), "predict", "chain_c.sp", {}, WARM)


def test_warm_run_at_ff_starts_from_the_tank():
    loop.TANK_ONLY.clear()
    bench = FakeBench(fail_held=False)
    bench.corner = "ff"
    loop.warm_run_of(bench, "predict", "loop_chain.sp", {}, WARM)
    assert bench.ics == [loop.TANK_ONLY_OPTION + "\n" f".ic v(outp)={0.42 + loop.KICK:.5f} v(outn)={0.42 - loop.KICK:.5f}"]


def test_error_jumps_finds_a_divider_slip_not_the_step():
    # five residue phases a few ps apart, the 100 ps step at cycle 12, then a slip of one
    # oscillator period (278 ps at 3.6 GHz, div late) at cycle 30 and its return at cycle 41
    errors = np.tile([0.0, -2e-12, 3e-12, 1e-12, -1e-12], 10)
    errors[12:] -= 100e-12
    errors[30:] += 278e-12
    errors[41:] -= 278e-12
    jumps = loop.error_jumps(errors, loop.SLIP_JUMP)
    assert [index for index, _ in jumps] == [30, 41]
    assert jumps[0][1] == pytest.approx(278e-12 + 1e-12, abs=1e-15)
    assert jumps[1][1] < 0
    assert loop.error_jumps(errors[:29], loop.SLIP_JUMP) == []
    with pytest.raises(MeasureError):
        loop.error_jumps([1e-12], loop.SLIP_JUMP)


def test_window_mean_of_a_ramp_with_ripple():
    # 0.5 V plus a 10 mV/ns ramp and a 35 mV ripple at 3.6 GHz: the ripple averages out over
    # whole periods, the ramp gives its midpoint
    t = np.linspace(0, 20e-9, 200001)
    v = 0.5 + 1e7 * t + 0.035 * np.sin(2 * np.pi * 3.6e9 * t)
    period = 1 / 3.6e9
    mean = loop.window_mean(t, v, 4e-9, 4e-9 + 18 * period)
    assert mean == pytest.approx(0.5 + 1e7 * (4e-9 + 9 * period), abs=2e-5)
    # a step up after 5 ns: the mean over 4..10 ns is weighted by time, not by samples
    step = np.where(t < 5e-9, 0.5, 0.6)
    assert loop.window_mean(t, step, 4e-9, 10e-9) == pytest.approx(0.5 + 0.1 * 5 / 6, abs=1e-4)
    with pytest.raises(MeasureError):
        loop.window_mean(t, v, 4e-9, 30e-9)
    with pytest.raises(MeasureError):
        loop.window_mean(t, v, 10e-9, 4e-9)


def test_meter_blocks_puts_each_block_behind_its_own_meter():
    top = (".subckt rudnel a b vdda vssa\nxrx a b en vdda vssa rx\nxcoil a b vssa coil\n"
           "cw a vssa 5f\nxvco b vdda vssa vco\n.ends\nxother a vdda vssa rx\n")
    text, blocks = loop.meter_blocks(top)
    assert blocks == ["rx", "vco"]
    lines = text.splitlines()
    assert "xrx a b en vdda_rx vssa rx" in lines
    assert "vmeter_rx vdda vdda_rx 0" in lines
    assert "xvco b vdda_vco vssa vco" in lines
    assert "xcoil a b vssa coil" in lines
    # outside the top nothing moves
    assert "xother a vdda vssa rx" in lines


def test_meter_blocks_without_the_top_fails():
    with pytest.raises(loop.MeasureError):
        loop.meter_blocks("xrx a b en vdda vssa rx\n")
    with pytest.raises(loop.MeasureError):
        loop.meter_blocks(".subckt rudnel a vssa\nxcoil a vssa coil\n.ends\n")


def test_logic_power_is_read_from_its_last_line():
    text = "activity: logic bench case lms_high\nlogic_mw = 1.25\nlogic_internal_mw = 0.7\nlogic_mw = 1.5\n"
    assert loop.logic_mw(text) == pytest.approx(1.5)


@pytest.mark.parametrize("text", ["", "logic_internal_mw = 0.7\n", "logic_mw = -0.3\n", "logic_mw = 0\n",
                                  "logic_mw = many\n"])
def test_missing_or_garbled_logic_power_fails(text):
    with pytest.raises(loop.MeasureError):
        loop.logic_mw(text)


def test_turn_on_cycles_default_and_override(monkeypatch):
    monkeypatch.delenv("LOOP_TURN_ON", raising=False)
    assert loop.turn_on_cycles() == loop.TURN_ON_CYCLES == 30
    monkeypatch.setenv("LOOP_TURN_ON", "70")
    assert loop.turn_on_cycles() == 70
    for text in ("seventy", "-1", str(loop.TURN_ON_LIMIT + 1)):
        monkeypatch.setenv("LOOP_TURN_ON", text)
        with pytest.raises(loop.MeasureError):
            loop.turn_on_cycles()


# ---- the settling run's own phase step ------------------------------------------------------------

def test_step_time_reads_the_logic_line():
    text = "settle_logic: code 12 at 5000.0 ps\nsettle_logic: reference step at 2012345.5 ps\n"
    assert loop.step_time(text) == pytest.approx(2012.3455e-9, abs=1e-15)
    assert loop.step_time("settle_logic: code 12 at 5000.0 ps\n") is None


def test_step_time_twice_fails():
    text = "settle_logic: reference step at 2000.0 ps\nsettle_logic: reference step at 3000.0 ps\n"
    with pytest.raises(MeasureError):
        loop.step_time(text)


def stepped_errors(count, at, step=loop.STEP):
    """Locked errors of five residue phases, the reference STEP later from cycle at, then decaying."""
    phases = np.array([3e-12, -4e-12, 6e-12, -2e-12, 1e-12])
    errors = phases[np.arange(count) % loop.PHASES].copy()
    after = np.arange(count - at)
    errors[at:] -= step * np.exp(-after / 20)
    times = (np.arange(count) + 1) * T
    return times, errors


def test_step_index_known_answer():
    times, errors = stepped_errors(200, 60)
    # the source moved at the refd edge of cycle 59, the logic's event a picosecond either side of it
    assert loop.step_index(times, errors, times[59] + 1e-12) == 60
    assert loop.step_index(times, errors, times[59] - 1e-12) == 60


def test_step_index_away_from_an_edge_fails():
    times, errors = stepped_errors(200, 60)
    with pytest.raises(MeasureError, match="nearest refd edge"):
        loop.step_index(times, errors, times[59] + 2e-9)


def test_step_index_wrong_sign_fails():
    times, errors = stepped_errors(200, 60, step=-loop.STEP)
    with pytest.raises(MeasureError, match="rose"):
        loop.step_index(times, errors, times[59] + 1e-12)


def test_step_index_jump_elsewhere_fails():
    times, errors = stepped_errors(200, 60)
    # the logic says the source moved a cycle later than the errors show
    with pytest.raises(MeasureError, match="jump at cycle"):
        loop.step_index(times, errors, times[60] + 1e-12)


def test_step_index_too_few_cycles_fails():
    times, errors = stepped_errors(100, 60)
    with pytest.raises(MeasureError, match="needed"):
        loop.step_index(times, errors, times[59] + 1e-12)
    times, errors = stepped_errors(200, 5)
    with pytest.raises(MeasureError, match="needed before"):
        loop.step_index(times, errors, times[4] + 1e-12)


# ---- the top deck's lock point: v1's start offset -------------------------------------------------

def test_filter_offset_first_run_takes_its_kick():
    assert loop.filter_offset([(0.0, -3.25e-3)]) == pytest.approx(-3.25e-3)


def test_filter_offset_fixed_point_known_answer():
    # kick = a + b offset with a = -3 mV, b = 0.5: the offset where both agree is -6 mV
    history = [(0.0, -3e-3), (-3e-3, -4.5e-3)]
    assert loop.filter_offset(history) == pytest.approx(-6e-3, abs=1e-9)
    # the same line read from the other side
    history = [(-8e-3, -7e-3), (-2e-3, -4e-3)]
    assert loop.filter_offset(history) == pytest.approx(-6e-3, abs=1e-9)


def test_filter_offset_positive_kick():
    history = [(0.0, 2e-3), (2e-3, 3e-3)]
    assert loop.filter_offset(history) == pytest.approx(4e-3, abs=1e-9)


def test_filter_offset_close_offsets_take_the_last_kick():
    assert loop.filter_offset([(-3e-3, -4e-3), (-3.5e-3, -4.2e-3)]) == pytest.approx(-4.2e-3)


def test_filter_offset_slope_kept_below_one():
    # a kick that follows the offset one for one has no fixed point: b is held at 0.9
    history = [(0.0, -1e-3), (-2e-3, -3e-3)]
    assert loop.filter_offset(history) == pytest.approx((-3e-3 + 0.9 * 2e-3) / 0.1, abs=1e-9)


def test_filter_offset_without_runs_fails():
    with pytest.raises(MeasureError):
        loop.filter_offset([])


def test_judge_step_known_answer():
    times, errors = stepped_errors(200, 60)
    at, deviation = loop.judge_step(times, errors, times[59] + 1e-12, times[5], [(times[10], 0.5e-12)])
    assert at == 60
    assert deviation[0] == pytest.approx(-loop.STEP, abs=1e-15)


def test_judge_step_reversal_after_the_step_fails():
    times, errors = stepped_errors(200, 60)
    with pytest.raises(MeasureError, match="ahead"):
        loop.judge_step(times, errors, times[59] + 1e-12, times[5], [(times[59] - 1e-12, 40e-12)])


def test_judge_step_reversal_before_the_step_is_not_its_own():
    # a reversal well before the step belongs to the settle, which settle_run judges itself
    times, errors = stepped_errors(200, 60)
    assert loop.judge_step(times, errors, times[59] + 1e-12, times[5], [(times[30], 40e-12)])[0] == 60


def test_judge_step_slip_fails():
    times, errors = stepped_errors(200, 60)
    errors[100:] += 278e-12
    with pytest.raises(MeasureError, match="slip"):
        loop.judge_step(times, errors, times[59] + 1e-12, times[5], [])


def test_judge_step_unsettled_fails():
    times, errors = stepped_errors(200, 60)
    with pytest.raises(MeasureError, match="settled"):
        loop.judge_step(times, errors, times[59] + 1e-12, None, [])
