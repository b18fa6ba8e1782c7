import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_fits  # noqa: E402
import loop_run  # noqa: E402
import measure as wv  # noqa: E402
from measure import MeasureError  # noqa: E402


CASES = os.path.join(os.path.dirname(__file__), "cases")


T = loop_run.T_REF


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
    times, errors = loop_run.pair_errors(refd, div, 0.5 * T)
    assert len(errors) == 11
    assert errors == pytest.approx(np.full(11, 30e-12), abs=1e-15)
    # swapped: div before refd gives the other sign
    _, swapped = loop_run.pair_errors(div, refd, 0.5 * T)
    assert swapped == pytest.approx(np.full(11, -30e-12), abs=1e-15)



def test_pair_errors_from_waveforms():
    time = np.linspace(0, 5 * T, 200001)
    refd = square(np.arange(1, 5) * T, time)
    div = square(np.arange(1, 5) * T - 45e-12, time)
    edges_refd = wv.crossings(time, refd, 0.6, "rise")
    edges_div = wv.crossings(time, div, 0.6, "rise")
    _, errors = loop_run.pair_errors(edges_refd, edges_div, 0)
    assert errors == pytest.approx(np.full(4, -45e-12), abs=0.5e-12)



def test_pair_errors_start_skips_earlier_edges():
    refd = np.arange(0, 10) * T + 1e-9
    div = refd - 10e-12
    times, _ = loop_run.pair_errors(refd, div, 4 * T)
    assert times[0] == pytest.approx(4 * T + 1e-9, rel=1e-6, abs=0)



def test_pair_errors_missing_div_edge_fails():
    refd = np.arange(1, 10) * T
    div = np.delete(refd + 5e-12, 4)
    with pytest.raises(MeasureError):
        loop_run.pair_errors(refd, div, 0)



def test_pair_errors_slip_fails():
    # a div edge half a period off cannot be paired
    refd = np.arange(1, 6) * T
    div = refd + np.array([0, 0, 0.55 * T, 0, 0])
    with pytest.raises(MeasureError):
        loop_run.pair_errors(refd, div, 0)



def test_pair_errors_empty_fails():
    with pytest.raises(MeasureError):
        loop_run.pair_errors([], [1e-9], 0)
    with pytest.raises(MeasureError):
        loop_run.pair_errors([1e-9], [], 0)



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
    assert loop_run.count_errors(osc, div, mods) == 0
    # the divider reading each mod one division late
    late = [0] + mods[:-1]
    assert loop_run.count_errors(osc, div, late) == 6
    # one oscillator cycle swallowed in the fourth division
    osc_short = np.delete(osc, 2 * 14 * 3 + 7)
    assert loop_run.count_errors(osc_short, div, mods) == 1



def test_count_errors_too_few_fails():
    with pytest.raises(MeasureError):
        loop_run.count_errors([1e-9, 2e-9], [1e-9], [0])
    osc, div = oscillator_and_div([0, 1, 0])
    with pytest.raises(MeasureError):
        loop_run.count_errors(osc, div, [0])



def test_levels_before_edges():
    time = np.linspace(0, 40e-9, 4001)
    mod = np.where((time > 8.3e-9) & (time < 16.3e-9), 1.2, 0.0)
    levels = loop_run.levels_before([8e-9, 16e-9, 24e-9], time, mod, 0.6)
    # the level read just before each edge: the edge at 16 ns still sees the 1 set after 8 ns
    assert list(levels) == [0, 1, 0]



def test_window_frequency():
    edges = np.arange(100) / 3.6e9
    assert loop_run.window_frequency(edges, 0, 1e-8) == pytest.approx(3.6e9)
    with pytest.raises(MeasureError):
        loop_run.window_frequency(edges, 5e-8, 5.0005e-8)



def test_delay_after_folds_into_a_period():
    causes = np.arange(50) * 100e-12
    edges = causes[10:40:2] + 37e-12
    assert loop_run.delay_after(edges, causes, 100e-12) == pytest.approx(37e-12, rel=1e-6, abs=0)
    assert loop_run.delay_after(edges + 100e-12, causes, 100e-12) == pytest.approx(37e-12, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        loop_run.delay_after([0.0], causes, 100e-12)



def test_accumulator_model_half_alternates():
    states = loop_run.accumulator(32768, 92 * 256, 6)
    assert [mod for mod, _ in states] == [0, 1, 0, 1, 0, 1]
    # the code comes from the residue before the update: 0, then 1/2, ...
    assert [code for _, code in states] == [110, 64, 110, 64, 110, 64]
    states = loop_run.accumulator(32768, 92 * 256, 4, read_at_edge=False)
    assert [code for _, code in states] == [64, 110, 64, 110]



def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "settle.txt"
    bad.write_text(open(os.path.join(CASES, "loop_garbled.txt")).read())
    with pytest.raises(MeasureError):
        wv.read_table(str(bad))
    with pytest.raises(MeasureError):
        wv.read_table(str(tmp_path / "missing.txt"))



def test_bench_needs_signoff_variables(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        loop_run.Bench()


REVERSALS_LOG = """settle_logic: 207.1 ns, phase error -479.7 ps
Error: time reversal (1.02198819e-07->1.021949438e-07) in Icarus Shim VPI!

Instance: alogic   Message: XSPICE time is behind vtime:
Error: time reversal (4.62201256e-07->4.621952326e-07) in Icarus Shim VPI!
"""


def test_reversals_known_answer():
    found = loop_run.reversals(REVERSALS_LOG)
    assert [time for time, _ in found] == pytest.approx([1.021949438e-07, 4.621952326e-07], rel=1e-6, abs=0)
    assert [size for _, size in found] == pytest.approx([3.8752e-12, 6.0234e-12], rel=1e-3, abs=0)



def test_reversal_with_verilog_behind_is_garbled():
    with pytest.raises(MeasureError):
        loop_run.reversals("Error: time reversal (1.0e-07->1.1e-07) in Icarus Shim VPI!\n")



def test_judge_reversals_span_and_size():
    found = [(100e-9, 4e-12), (460e-9, 6e-12)]
    loop_run.judge_reversals(found, 500e-9, 3e-6, "run")          # both before the span
    with pytest.raises(MeasureError):
        loop_run.judge_reversals(found, 400e-9, 3e-6, "run")      # the second inside it
    with pytest.raises(MeasureError):
        loop_run.judge_reversals(list(reversed(found)), 400e-9, 3e-6, "run")
    with pytest.raises(MeasureError):
        loop_run.judge_reversals([(50e-9, 12e-12)], 500e-9, 3e-6, "run")   # too large anywhere
    loop_run.judge_reversals(found, None, None, "run")                     # size alone
    with pytest.raises(MeasureError):
        loop_run.judge_reversals([(50e-9, 12e-12)], None, None, "run")



def test_only_a_stop_condition_excuses_an_interrupted_run():
    stopped = ("7 : condition met: stop  when v(done_a) > 0.5\n"
               "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
    assert not loop_run.ERRORS.search(loop_run.STOPPED.sub("", stopped, count=1))
    assert loop_run.ERRORS.search("doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
    assert loop_run.ERRORS.search("Error: time reversal (1.0e-07->0.9e-07) in Icarus Shim VPI!\n")



def test_warm_state_averages_and_frequency():
    time = np.linspace(0, 60e-9, 60001)
    phase = 2 * np.pi * 3.6e9 * time
    table = {"time": time, "v(outp)": 0.43 + 0.4 * np.sin(phase), "v(outn)": 0.43 - 0.4 * np.sin(phase)}
    for index, node in enumerate(loop_run.SLOW_NODES):
        table[f"v(xvco.{node})"] = np.full_like(time, 0.5 + 0.1 * index) + 0.01 * np.sin(phase)
    state = loop_fits.warm_state(table, 60e-9)
    assert state["freq"] == pytest.approx(3.6e9, rel=1e-5)
    assert state["cm"] == pytest.approx(0.43, abs=2e-3)
    assert state["vrep"] == pytest.approx(0.6, abs=2e-3)
    line = loop_run.tank_ic(state, "xtop.", "xtop.xvco.")
    values = dict(item.split("=") for item in line.split()[1:])
    values = {key: float(value) for key, value in values.items()}
    assert values["v(xtop.outp)"] - values["v(xtop.outn)"] == pytest.approx(2 * loop_run.KICK, abs=1e-4)
    assert values["v(xtop.outp)"] == pytest.approx(state["cm"] + loop_run.KICK, abs=1e-4)
    # the p side's varactor gates are kicked with outp, the n side's with outn
    assert values["v(xtop.xvco.gvhp)"] == pytest.approx(state["gvhp"] + loop_run.KICK, abs=1e-4)
    assert values["v(xtop.xvco.gvln)"] == pytest.approx(state["gvln"] - loop_run.KICK, abs=1e-4)
    assert values["v(xtop.xvco.vbpf)"] == pytest.approx(state["vbpf"], abs=1e-4)
    with pytest.raises(MeasureError):
        loop_fits.warm_state({key: value[:5] for key, value in table.items()}, 60e-9)



def test_reference_pwl_steps_early_from_the_given_pulse():
    text = loop_run.reference_pwl(1e-9, 40e-9, step_at=3, step=50e-12)
    values = [float(word) for word in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    edges = wv.crossings(times, levels, 0.6, "rise")
    assert len(edges) == 5
    assert np.diff(edges) == pytest.approx([8e-9, 8e-9, 8e-9 - 50e-12, 8e-9], abs=1e-15)
    assert edges[0] == pytest.approx(1e-9 + 100e-12, abs=1e-15)
    assert np.all(np.diff(times) >= 0)
    plain = np.array([float(word) for word in loop_run.reference_pwl(1e-9, 40e-9).split()])
    plain_edges = wv.crossings(plain[0::2], plain[1::2], 0.6, "rise")
    assert np.diff(plain_edges) == pytest.approx([8e-9] * 4, abs=1e-15)



def test_place_reference_aims_the_first_compared_edge():
    dtc = {"slope": 6e-12, "intercept": 300e-12, "source": 60e-12, "driver": 50e-12}
    div = np.array([6.65e-9, 14.40e-9, 22.15e-9])
    ref_delay, enable, first, edge = loop_run.place_reference(div, loop_run.FRAC, 23552, dtc, 300e-12)
    assert first == pytest.approx(14.40e-9, rel=1e-6, abs=0)
    code = loop_run.accumulator(loop_run.FRAC, 23552, 1)[0][1]
    # the reference pulse that meets the chosen div edge leaves the source offset + path earlier
    pulse = ref_delay + edge * T
    assert first - pulse - loop_run.path_delay(dtc, code) == pytest.approx(300e-12, abs=1e-15)
    assert 0 < ref_delay <= T
    # the PFD turns on 0.3 ns after the falling edge of the pulse before
    assert enable == pytest.approx(pulse - T / 2 + 0.3e-9, abs=1e-15)
    # the other sign of offset moves the reference, not the div edge
    later = loop_run.place_reference(div, loop_run.FRAC, 23552, dtc, -300e-12)
    assert later[0] + later[3] * T - pulse == pytest.approx(600e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        loop_run.place_reference(np.array([1e-9, 5e-9]), loop_run.FRAC, 23552, dtc, 0.0)



class FakeBench:
    """Records the .ic lines it is given; fails while the slow nodes are held, if asked to, and from
    the tank alone with the shunts named in fail_shunts, writing log_text as the run's log."""

    def __init__(self, fail_held, fail_shunts=(), folder=None, log_text=""):
        self.fail_held = fail_held
        self.fail_shunts = fail_shunts
        self.folder = None if folder is None else str(folder)
        self.log_text = log_text
        self.ics = []

    def run(self, name, template, values, minutes=40, metered=False):
        start = values["TANK_IC"]
        self.ics.append(start)
        if (self.fail_held and "vbpf" in start) or any(shunt in start.split("\n")[0] for shunt in self.fail_shunts):
            if self.folder is not None:
                with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
                    handle.write(self.log_text)
            raise MeasureError(f"{name}: ngspice failed (Error); see {name}.log")
        return ""


WARM = {"cm": 0.42, "vbpf": 0.75, "vrep": 0.97, "vbl": 0.80, "gvhp": 0.97, "gvlp": 0.80, "gvhn": 0.97, "gvln": 0.80}


def test_warm_run_keeps_slow_nodes_when_it_can():
    loop_run.TANK_ONLY.clear()
    bench = FakeBench(fail_held=False)
    loop_run.warm_run_of(bench, "predict", "chain_a.sp", {}, WARM)
    assert len(bench.ics) == 1 and "v(xvco.vbpf)=0.75000" in bench.ics[0]



def test_warm_run_falls_back_to_the_tank_and_stays_there():
    loop_run.TANK_ONLY.clear()
    bench = FakeBench(fail_held=True)
    loop_run.warm_run_of(bench, "top0", "chain_b.sp", {}, WARM, "xtop.", "xtop.xvco.")
    loop_run.warm_run_of(bench, "top1", "chain_b.sp", {}, WARM, "xtop.", "xtop.xvco.")
    assert len(bench.ics) == 3
    assert "xtop.xvco.vbpf" in bench.ics[0]
    assert bench.ics[1] == bench.ics[2] == (loop_run.TANK_ONLY_OPTION + "\n"
                                            f".ic v(xtop.outp)={0.42 + loop_run.KICK:.5f} v(xtop.outn)={0.42 - loop_run.KICK:.5f}")



def test_warm_run_failing_both_ways_raises():
    loop_run.TANK_ONLY.clear()

    class Broken(FakeBench):
        def run(self, name, template, values, minutes=40, metered=False):
            raise MeasureError("ngspice failed")

    with pytest.raises(MeasureError):
        loop_run.warm_run_of(Broken(True), "predict", "chain_c.sp", {}, WARM)



OP_FAILED_LOG = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Warning: True gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n")
TANK = f".ic v(outp)={0.42 + loop_run.KICK:.5f} v(outn)={0.42 - loop_run.KICK:.5f}"


def test_warm_run_takes_the_strong_shunt_after_a_failed_operating_point_and_keeps_it(tmp_path):
    loop_run.TANK_ONLY.clear()
    loop_run.STRONG_SHUNT.clear()
    bench = FakeBench(True, (loop_run.TANK_ONLY_OPTION,), tmp_path, OP_FAILED_LOG)
    bench.corner = "ff"
    loop_run.warm_run_of(bench, "predict", "loop_chain.sp", {}, WARM)
    loop_run.warm_run_of(bench, "again", "loop_chain.sp", {}, WARM)
    assert bench.ics == [loop_run.TANK_ONLY_OPTION + "\n" + TANK, loop_run.STRONG_SHUNT_OPTION + "\n" + TANK,
                         loop_run.STRONG_SHUNT_OPTION + "\n" + TANK]
    loop_run.STRONG_SHUNT.clear()



@pytest.mark.parametrize("log_text", ["Error: no such vector v(outp)\n", "Warning: Dynamic gmin stepping failed\n", None])
def test_warm_run_does_not_rerun_a_failure_other_than_the_operating_point(tmp_path, log_text):
    loop_run.TANK_ONLY.clear()
    loop_run.STRONG_SHUNT.clear()
    # a failed run whose log names no failed operating point, or that left no log
    bench = FakeBench(True, (loop_run.TANK_ONLY_OPTION,), None if log_text is None else tmp_path, log_text or "")
    bench.corner = "ff"
    with pytest.raises(MeasureError):
        loop_run.warm_run_of(bench, "predict", "loop_chain.sp", {}, WARM)
    assert bench.ics == [loop_run.TANK_ONLY_OPTION + "\n" + TANK] and not loop_run.STRONG_SHUNT



def test_warm_run_failing_with_the_strong_shunt_too_raises(tmp_path):
    loop_run.TANK_ONLY.clear()
    loop_run.STRONG_SHUNT.clear()
    bench = FakeBench(True, (loop_run.TANK_ONLY_OPTION, loop_run.STRONG_SHUNT_OPTION), tmp_path, OP_FAILED_LOG)
    with pytest.raises(MeasureError):
        loop_run.warm_run_of(bench, "predict", "chain_d.sp", {}, WARM)
    assert len(bench.ics) == 3 and bench.ics[-1].startswith(loop_run.STRONG_SHUNT_OPTION)
    loop_run.STRONG_SHUNT.clear()



def test_warm_run_at_ff_starts_from_the_tank():
    loop_run.TANK_ONLY.clear()
    bench = FakeBench(fail_held=False)
    bench.corner = "ff"
    loop_run.warm_run_of(bench, "predict", "loop_chain.sp", {}, WARM)
    assert bench.ics == [loop_run.TANK_ONLY_OPTION + "\n" f".ic v(outp)={0.42 + loop_run.KICK:.5f} v(outn)={0.42 - loop_run.KICK:.5f}"]



def test_window_mean_of_a_ramp_with_ripple():
    # 0.5 V plus a 10 mV/ns ramp and a 35 mV ripple at 3.6 GHz: the ripple averages out over
    # whole periods, the ramp gives its midpoint
    t = np.linspace(0, 20e-9, 200001)
    v = 0.5 + 1e7 * t + 0.035 * np.sin(2 * np.pi * 3.6e9 * t)
    period = 1 / 3.6e9
    mean = loop_run.window_mean(t, v, 4e-9, 4e-9 + 18 * period)
    assert mean == pytest.approx(0.5 + 1e7 * (4e-9 + 9 * period), abs=2e-5)
    # a step up after 5 ns: the mean over 4..10 ns is weighted by time, not by samples
    step = np.where(t < 5e-9, 0.5, 0.6)
    assert loop_run.window_mean(t, step, 4e-9, 10e-9) == pytest.approx(0.5 + 0.1 * 5 / 6, abs=1e-4)
    with pytest.raises(MeasureError):
        loop_run.window_mean(t, v, 4e-9, 30e-9)
    with pytest.raises(MeasureError):
        loop_run.window_mean(t, v, 10e-9, 4e-9)



def test_meter_blocks_puts_each_block_behind_its_own_meter():
    top = (".subckt rudnel a b vdda vssa\nxrx a b en vdda vssa rx\nxcoil a b vssa coil\n"
           "cw a vssa 5f\nxvco b vdda vssa vco\n.ends\nxother a vdda vssa rx\n")
    text, blocks = loop_run.meter_blocks(top)
    assert blocks == ["rx", "vco"]
    lines = text.splitlines()
    assert "xrx a b en vdda_rx vssa rx" in lines
    assert "vmeter_rx vdda vdda_rx 0" in lines
    assert "xvco b vdda_vco vssa vco" in lines
    assert "xcoil a b vssa coil" in lines
    # outside the top nothing moves
    assert "xother a vdda vssa rx" in lines



def test_meter_blocks_without_the_top_fails():
    with pytest.raises(MeasureError):
        loop_run.meter_blocks("xrx a b en vdda vssa rx\n")
    with pytest.raises(MeasureError):
        loop_run.meter_blocks(".subckt rudnel a vssa\nxcoil a vssa coil\n.ends\n")


def test_pwl_keeps_femtoseconds_late_in_a_run():
    words = loop_run.pwl([(0.0, 0.0), (4.123456789012e-6, 1.2)]).split()
    assert float(words[2]) == pytest.approx(4.123456789012e-6, abs=1e-16)
    assert float(words[3]) == 1.2


CHAIN_RUNS = {"warm": 300.0, "band": 100.0, "tuning0": 90.0, "tuning1": 95.0, "tuning2": 50.0, "dtc": 30.0,
              "warm_lock": 180.0, "predict": 150.0, "settle_start": 20.0, "settle": 2600.0, "hold_start": 20.0,
              "hold": 350.0, "top0a": 180.0, "top0b": 190.0, "top1a": 170.0, "top1b": 160.0, "lock": 1300.0,
              "pump": 18.0, "filter": 1.0, "pump_pulse": 450.0}


def test_chain_cpu_known_strands():
    settling, top = loop_run.chain_cpu(CHAIN_RUNS)
    fits = 300 + 100 + 95 + 180
    assert settling == pytest.approx(fits + 150 + 20 + 2600)
    # pairs 190 + 170 = 360 against predict, hold_start and hold 520 beside them
    assert top == pytest.approx(fits + 520 + 1300)


def test_chain_cpu_takes_the_slower_of_each_pair_in_both_orders():
    runs = {**CHAIN_RUNS, "top0a": 400.0, "top0b": 180.0, "top1a": 160.0, "top1b": 300.0}
    swapped = {**CHAIN_RUNS, "top0a": 180.0, "top0b": 400.0, "top1a": 300.0, "top1b": 160.0}
    fits = 300 + 100 + 95 + 180
    assert loop_run.chain_cpu(runs)[1] == pytest.approx(fits + 700 + 1300)
    assert loop_run.chain_cpu(swapped)[1] == pytest.approx(fits + 700 + 1300)
    # a third warm_lock step adds to the fits of both strands
    more = loop_run.chain_cpu({**CHAIN_RUNS, "warm_lock1": 60.0})
    assert more[0] == pytest.approx(loop_run.chain_cpu(CHAIN_RUNS)[0] + 60)


@pytest.mark.parametrize("missing", ["warm", "settle", "hold", "lock", "predict"])
def test_chain_cpu_without_a_run_fails(missing):
    runs = {name: seconds for name, seconds in CHAIN_RUNS.items() if name != missing}
    with pytest.raises(loop_run.MeasureError):
        loop_run.chain_cpu(runs)


def test_chain_cpu_without_tuning_or_top_runs_fails():
    with pytest.raises(loop_run.MeasureError):
        loop_run.chain_cpu({name: s for name, s in CHAIN_RUNS.items() if not name.startswith("tuning")})
    with pytest.raises(loop_run.MeasureError):
        loop_run.chain_cpu({name: s for name, s in CHAIN_RUNS.items() if not name.startswith("top")})


def test_fit_cpu_leaves_out_the_model_side_fits():
    fits = {"warm": 300.0, "dtc": 30.0, "pump": 18.0, "filter": 1.0, "pump_pulse": 450.0}
    assert loop_run.fit_cpu(fits) == pytest.approx(330.0)


def test_process_tree_cpu_counts_a_waited_child():
    import subprocess
    before = loop_run.process_tree_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert loop_run.process_tree_cpu() > before
