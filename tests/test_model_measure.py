
import os
import sys

import numpy as np
import pytest

from model_scripts import load


ms = load("model_measure", "measure.py")

PERIOD = 281e-12


def crossings_with_step(kick, step, drift=0.0, start=0.0, stop=6e-9):
    count = np.arange(int((stop - start) / PERIOD))
    times = start + count * PERIOD + drift * count ** 2
    return times + np.where(times > kick, step, 0.0)


@pytest.mark.parametrize("step", [0.3e-12, -0.2e-12])
def test_kick_step_is_read_with_its_sign(step):
    kick = 9 * PERIOD + 0.3 * PERIOD
    found, phase, period = ms.kick_response(crossings_with_step(kick, step), kick, 5.8e-9)
    assert found == pytest.approx(step, abs=2e-15)
    assert period == pytest.approx(PERIOD, rel=1e-6, abs=0)
    assert phase == pytest.approx(0.3 + ms.KICK_WIDTH / 2 / PERIOD, abs=1e-3)


def test_kick_step_is_not_a_drifting_period():
    kick = 2.5e-9
    found, _, _ = ms.kick_response(crossings_with_step(kick, 0.1e-12, drift=2e-16), kick, 5.8e-9)
    assert found == pytest.approx(0.1e-12, abs=5e-15)


def test_kick_without_crossings_fails():
    with pytest.raises(ms.MeasureError):
        ms.kick_response(crossings_with_step(2.5e-9, 0.0, stop=2.7e-9), 2.5e-9, 5.8e-9)


def test_fourier_fit_returns_known_coefficients():
    phases = (np.arange(20) * 0.618) % 1
    truth = [0.5, 2.0, -1.0, 0.3, 0.0, 0.0, 0.1]
    coefficients = ms.fourier_fit(phases, ms.fourier_value(truth, phases))
    assert np.allclose(coefficients, truth, atol=1e-9)
    assert ms.fourier_rms(truth) == pytest.approx(np.sqrt(0.25 + (4 + 1 + 0.09 + 0.01) / 2))


@pytest.mark.parametrize("order", [1, -1])
def test_bbpd_threshold_both_orders(order):
    decisions = [(-3e-12, 0), (-1e-12, 0), (1e-12, 1), (3e-12, 1)][::order]
    threshold, bracket, late = ms.bbpd_threshold(decisions)
    assert threshold == pytest.approx(0.0, abs=1e-16)
    assert bracket == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert late == 1


def test_bbpd_flipping_twice_fails():
    with pytest.raises(ms.MeasureError):
        ms.bbpd_threshold([(-2e-12, 0), (0.0, 1), (2e-12, 0)])


def point(freq, vdd, vctrl=0.6, therm=0.7):
    return {"freq": freq, "vdd": vdd, "vctrl": vctrl, "therm": therm}


def test_pushing_slope_and_sign():
    low, middle, high = point(3.6e9 - 0.09e6, 1.17), point(3.6e9, 1.2), point(3.6e9 + 0.09e6, 1.23)
    assert ms.pushing(low, middle, high) == pytest.approx(3e6, rel=1e-6)
    assert ms.pushing(point(3.6e9 + 0.09e6, 1.17), middle, point(3.6e9 - 0.09e6, 1.23)) == pytest.approx(-3e6, rel=1e-6)


def test_pushing_from_another_bias_state_fails():
    with pytest.raises(ms.MeasureError):
        ms.pushing(point(3.6e9 + 64e6, 1.17), point(3.6e9, 1.2), point(3.6e9 + 0.1e6, 1.23))


def test_drift_needs_the_temperature_to_change():
    assert ms.drift(point(3.56e9, 1.2, therm=0.84), point(3.55e9, 1.2, therm=0.58)) == pytest.approx(-10e6 / 165)
    with pytest.raises(ms.MeasureError):
        ms.drift(point(3.56e9, 1.2, therm=0.7), point(3.55e9, 1.2, therm=0.7))


def test_tuning_curves_need_every_band_rising():
    points = [(band, volts, 3.3e9 + 30e6 * band + 150e6 * volts) for band in range(16) for volts in (0.3, 0.6, 0.9)]
    curves = ms.tuning_curves(points)
    assert [entry["band"] for entry in curves] == list(range(16))
    assert curves[3]["vctrl"] == [0.3, 0.6, 0.9]
    with pytest.raises(ms.MeasureError):
        ms.tuning_curves([p for p in points if p[0] != 9])
    falling = [(band, volts, freq if band != 4 else 4e9 - freq) for band, volts, freq in points]
    with pytest.raises(ms.MeasureError):
        ms.tuning_curves(falling)


def test_delay_after_folds_into_the_period():
    causes = np.arange(20) * 100e-12
    edges = causes[5:] + 30e-12 + 200e-12
    assert ms.delay_after(edges, causes, 100e-12) == pytest.approx(30e-12, rel=1e-6, abs=0)
    with pytest.raises(ms.MeasureError):
        ms.delay_after([0.5e-12], [1e-12], 100e-12)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ms.MeasureError):
        ms.tune_point(str(tmp_path / "tune_b0_v0.3.dat"), 1.2)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tune_b0_v0.3.dat"
    path.write_text("time vout v(v1)\n1e-9 0.1\n")
    with pytest.raises(ms.MeasureError):
        ms.tune_point(str(path), 1.2)


def test_runner_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ms.MeasureError):
        ms.Runner()


def test_header_temperature():
    assert ms.header_temperature("* ss\n.temp 125\n.param vdd=1.14\n") == 125.0
    with pytest.raises(ms.MeasureError):
        ms.header_temperature("* no temperature\n")


def test_noise_spectrum_reads_density_squared(tmp_path):
    path = tmp_path / "cp_noise.txt"
    rows = "\n".join(f"{freq:g} 2e-12" for freq in np.logspace(3, 9, 13))
    path.write_text("frequency cp_noise\n" + rows + "\n")
    spectrum = ms.noise_spectrum(str(path), "cp_noise")
    assert spectrum["psd"][0] == pytest.approx(4e-24, rel=1e-6, abs=0)
    path.write_text("frequency cp_noise\n" + rows.replace("2e-12", "-2e-12") + "\n")
    with pytest.raises(ms.MeasureError):
        ms.noise_spectrum(str(path), "cp_noise")
    with pytest.raises(ms.MeasureError):
        ms.noise_spectrum(str(path), "lf_noise")


def test_pump_noise_is_the_sense_voltage_over_its_resistance(tmp_path):
    # 1.7 pV/rtHz on the 0.1 ohm sense is 17 pA/rtHz of pump current
    path = tmp_path / "cp_noise.txt"
    rows = "\n".join(f"{freq:g} 1.7e-12" for freq in np.logspace(3, 9, 13))
    path.write_text("frequency cp_noise\n" + rows + "\n")
    current = ms.pump_noise(str(path))
    assert np.sqrt(current["psd"][0]) == pytest.approx(1.7e-11, rel=1e-9, abs=0)
    assert np.sqrt(ms.pump_noise(str(path), sense=0.2)["psd"][0]) == pytest.approx(0.85e-11, rel=1e-9, abs=0)
    assert current["freq_hz"][0] == pytest.approx(1e3)
    path.write_text("frequency cp_noise\n" + rows.replace("1.7e-12", "nan") + "\n")
    with pytest.raises(ms.MeasureError):
        ms.pump_noise(str(path))
    with pytest.raises(ms.MeasureError):
        ms.pump_noise(str(tmp_path / "absent.txt"))


def test_edge_delays_known_edges():
    time = np.arange(0, 30e-9, 5e-12)
    rises = [5.6e-9, 13.6e-9, 21.6e-9]

    def square(delay):
        phase = (time - delay - 5.6e-9 + 4e-9) % 8e-9
        return np.where(phase >= 4e-9, 1.2, 0.0)

    table = {"time": time, "v(ref_in)": square(0.0), "v(ref)": square(90e-12), "v(refd)": square(800e-12)}
    rows = ms.edge_delays(table, rises, 1.2, 1.2)
    assert np.allclose(rows[:, 0], 90e-12, atol=6e-12)
    assert np.allclose(rows[:, 1], 710e-12, atol=6e-12)
    assert np.allclose(rows[:, 2], 800e-12, atol=6e-12)


# ---- pump pulses -----------------------------------------------------------------------------

def pulse_waveform(charge_of, tail=0.0):
    """A current of 1 ns blocks after each refd edge whose charge is charge_of(offset), plus a
    block of tail charge 1.5 ns later (as the pump's slow tail), on a 1 ps grid (a block's edge
    falls within one step of the grid, so a single read cycle is within 0.1 %)."""
    refd, _ = ms.pulse_edges()
    time = np.arange(0.0, refd[-1] + ms.T_REF + 1e-12, 1e-12)
    current = np.zeros_like(time)
    for index, rise in enumerate(refd):
        # the warm-up cycles carry twice the zero offset's charge, which must not be read
        warm = index < ms.PULSE_WARM
        offset = 0.0 if warm else ms.PULSE_OFFSETS[(index - ms.PULSE_WARM) // ms.PULSE_GROUP]
        if warm:
            current[(time >= rise) & (time < rise + 1e-9)] += charge_of(0.0) / 1e-9
        current[(time >= rise) & (time < rise + 1e-9)] += (charge_of(offset) - tail) / 1e-9
        current[(time >= rise + 1.5e-9) & (time < rise + 2.5e-9)] += tail / 1e-9
    return time, current


def lone_charge(offset, up=(0.9, 0.7, 0.6), down=(0.8, 0.6, 0.5), iup=200e-6, idn=190e-6):
    """Charge of a lone switch over a given offset, piecewise over the spans 25, 100 and 300 ps."""
    ratios, current = (up, iup) if offset >= 0 else (down, -idn)
    edges, below, total = (25e-12, 100e-12, 300e-12), 0.0, 0.0
    for edge, ratio in zip(edges, ratios):
        total += ratio * current * max(0.0, min(abs(offset), edge) - below)
        below = edge
    return total + 1.8e-15


def test_pulse_edges_lead_with_warm_cycles_in_step():
    refd, div = ms.pulse_edges()
    assert len(refd) == ms.PULSE_WARM + len(ms.PULSE_OFFSETS) * ms.PULSE_GROUP
    assert all(later - rise == pytest.approx(ms.T_REF, rel=1e-6, abs=0) for rise, later in zip(refd, refd[1:]))
    lags = [late - rise for rise, late in zip(refd, div)]
    assert lags[:ms.PULSE_WARM] == [0.0] * ms.PULSE_WARM
    # div lags refd by a positive offset: refd leads, so the up switch is on alone
    group = ms.PULSE_OFFSETS.index(100e-12)
    assert lags[ms.PULSE_WARM + group * ms.PULSE_GROUP] == pytest.approx(100e-12, rel=1e-6, abs=0)


def test_pulse_charges_and_ratios_have_known_answers():
    time, current = pulse_waveform(lone_charge, tail=3e-15)
    charges = ms.pulse_charges(time, current)
    for offset in ms.PULSE_OFFSETS:
        assert charges[offset] == pytest.approx(lone_charge(offset), rel=5e-3, abs=2e-17)
    spans, ups, downs = ms.pulse_ratios(charges, 200e-6, 190e-6)
    assert spans == pytest.approx([25e-12, 100e-12, 300e-12], rel=1e-6, abs=0)
    assert ups == pytest.approx([0.9, 0.7, 0.6], abs=0.02)
    assert downs == pytest.approx([0.8, 0.6, 0.5], abs=0.02)


def test_pulse_ratios_keep_up_and_down_apart():
    # a pump whose down switch is the weaker one reads so, and the other way round
    one = ms.pulse_ratios({0.0: 0.0, 50e-12: 10e-15, -50e-12: -5e-15}, 200e-6, 200e-6)
    other = ms.pulse_ratios({0.0: 0.0, 50e-12: 5e-15, -50e-12: -10e-15}, 200e-6, 200e-6)
    assert one[1] == pytest.approx([1.0]) and one[2] == pytest.approx([0.5])
    assert other[1] == pytest.approx([0.5]) and other[2] == pytest.approx([1.0])


@pytest.mark.parametrize("charges", [
    {25e-12: 1e-15, -25e-12: -1e-15},                              # no zero offset
    {0.0: 0.0, 25e-12: 5e-15, -100e-12: -5e-15},                   # not symmetric
    {0.0: 0.0, 25e-12: -5e-15, -25e-12: -10e-15},                  # up gives charge of the wrong sign
    {0.0: 0.0, 25e-12: 50e-15, -25e-12: -5e-15},                   # ten times the DC current
])
def test_garbled_pulse_charges_fail(charges):
    with pytest.raises(ms.MeasureError):
        ms.pulse_ratios(charges, 200e-6, 200e-6)


def test_short_or_broken_pulse_run_fails():
    time, current = pulse_waveform(lone_charge)
    with pytest.raises(ms.MeasureError):
        ms.pulse_charges(time[: len(time) // 2], current[: len(time) // 2])
    current[100] = np.nan
    with pytest.raises(ms.MeasureError):
        ms.pulse_charges(time, current)
    with pytest.raises(ms.MeasureError):
        ms.pulse_parse({"time": time, "i": current}, [0.3, 0.9], [2e-4, 2e-4], [2e-4, 2e-4])


# A stand-in for ngspice: burns some CPU, sleeps, then prints the CPU it used and an elapsed time
# far above it, as an ngspice that reads the clock would on a loaded machine
FAKE_NGSPICE = """#!{python}
import os, sys, time
mode = {mode!r}
total = 0
while sum(os.times()[:2]) < 0.3:
    total += 1
time.sleep(0.4)
if mode == "good":
    print("Total elapsed time (seconds) = 500.0 ")
    print("Total CPU time (seconds) = %.3f " % sum(os.times()[:2]))
elif mode == "silent":
    print("done")
"""


def fake_runner(monkeypatch, tmp_path, mode):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "netlist.spice").write_text("* cells\n")
    (tmp_path / "deck.sp").write_text("* deck\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice")), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.2"), ("PDK_ROOT", str(tmp_path))):
        monkeypatch.setenv(name, value)
    return ms.Runner()


def test_runner_reads_each_run_cpu_not_its_elapsed_time(monkeypatch, tmp_path):
    runner = fake_runner(monkeypatch, tmp_path, "good")
    runner.run([("one", str(tmp_path / "deck.sp"), {}), ("two", str(tmp_path / "deck.sp"), {})])
    for name in ("one", "two"):
        printed = float(open(runner.path(f"{name}.log")).read().split("CPU time (seconds) =")[1])
        # the process's CPU (>= 0.3 s, the wait4 figure a little above what it printed), not the 500 s
        # of its elapsed line nor the 0.7 s of the clock
        assert printed <= runner.cpu[name] < printed + 0.15
        assert runner.elapsed[name] == 500.0


def test_runner_fails_a_run_without_its_time_line(monkeypatch, tmp_path):
    runner = fake_runner(monkeypatch, tmp_path, "silent")
    with pytest.raises(ms.MeasureError, match="no 'Total CPU time' or 'Total elapsed time' line"):
        runner.run([("one", str(tmp_path / "deck.sp"), {})])
    assert "one" not in runner.cpu


# ---- oscillator noise: the deck's weighting sources and control lines around known resistor noise ----

BOLTZMANN = 1.380649e-23
ROOM_K = 300.15                # ngspice's default 27 C
TOY_PERIOD = 1e-9
TOY_SOURCES = {
    # one noisy 1 k whose current splits over 1.1 and 3.1 ohm into outp and outn: correlated
    "correlated": "rsource mid 0 1k\nrsplit_p mid outp 3 noisy=0\nrsplit_n mid outn 1 noisy=0\n",
    # a noisy 1 k on each node: independent
    "independent": "rown_p outp 0 1k\nrown_n outn 0 1k\n",
}


def toy_deck(source):
    """The noise deck's held nodes, weighting sources and control section around a resistor circuit."""
    text = open(os.path.join(ms.BENCHES, "model_vco_noise.sp")).read()
    kept = [line for line in text.splitlines() if line.split()[:1] and line.split()[0].lower() in ("vhp", "vhn", "rhp", "rhn")
            or line.lower().startswith("eweight_")]
    if len(kept) != 6:
        raise AssertionError(f"model_vco_noise.sp: {len(kept)} held-node and weighting lines, 6 expected")
    return "toy noise deck\n" + source + "\n".join(kept) + "\n" + text[text.index(".control"):]


class ToyRunner:
    def __init__(self, folder):
        self.folder = str(folder)

    def path(self, name):
        return os.path.join(self.folder, name)


def run_toy(tmp_path, source, coefficients):
    """vco_noise_jobs' control lines on a toy circuit through ngspice, then vco_noise_parse."""
    import shutil
    import subprocess
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    isf = {"h_fourier_rad_per_c": coefficients, "period_s": TOY_PERIOD}
    states = [{"phase": 0.0, "outp": 0.4, "outn": 0.4}]
    runner = ToyRunner(tmp_path)
    (name, template, values), = ms.vco_noise_jobs(runner, states, isf)
    text = toy_deck(TOY_SOURCES[source]).replace("@PHASE_RUNS@", values["PHASE_RUNS"])
    (tmp_path / "toy.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout + done.stderr
    return ms.vco_noise_parse(runner, states, isf)["noise"]["vco_tank"]["points"][0]


def thermal(ohms):
    return 4 * BOLTZMANN * ROOM_K / ohms


SPLIT_P, SPLIT_N = 1.1 / 4.2, 3.1 / 4.2     # current division of the correlated source


def test_correlated_currents_add_in_amplitude(tmp_path):
    point = run_toy(tmp_path, "correlated", [1e11, 0.0, 0.0])
    assert point["weight_rad_per_c"] == {"outp": pytest.approx(1e11), "outn": pytest.approx(1e11)}
    assert point["outp"]["psd"][0] == pytest.approx(SPLIT_P ** 2 * thermal(1e3), rel=0.01, abs=0)
    assert point["outn"]["psd"][0] == pytest.approx(SPLIT_N ** 2 * thermal(1e3), rel=0.01, abs=0)
    # (a + b)^2 of the whole source; equal halves would give four times one half's power
    for level in (point["weighted"]["white_psd"], point["weighted"]["psd"][0], point["weighted"]["psd"][-1]):
        assert level == pytest.approx(1e22 * thermal(1e3), rel=0.01)


def test_sign_swapped_weight_subtracts_correlated_currents(tmp_path):
    point = run_toy(tmp_path, "correlated", [0.0, 1e11, 0.0])
    assert point["weight_rad_per_c"] == {"outp": pytest.approx(1e11), "outn": pytest.approx(-1e11)}
    assert point["weighted"]["white_psd"] == pytest.approx(1e22 * (SPLIT_N - SPLIT_P) ** 2 * thermal(1e3), rel=0.01)


def test_independent_currents_add_in_power(tmp_path):
    for coefficients in ([1e11, 0.0, 0.0], [0.0, 1e11, 0.0]):
        point = run_toy(tmp_path, "independent", coefficients)
        assert point["outp"]["psd"][0] == pytest.approx(thermal(1e3), rel=0.01, abs=0)
        assert point["weighted"]["white_psd"] == pytest.approx(2 * 1e22 * thermal(1e3), rel=0.01)


def test_unequal_weights_in_both_orders(tmp_path):
    # h = 3 + cos: outp 4, outn 2 (x 1e11) at phase 0; swapped by -cos
    for sign, weights in ((1, (4, 2)), (-1, (2, 4))):
        point = run_toy(tmp_path, "correlated", [3e11, sign * 1e11, 0.0])
        assert point["weight_rad_per_c"]["outp"] == pytest.approx(weights[0] * 1e11)
        expected = (weights[0] * SPLIT_P + weights[1] * SPLIT_N) ** 2 * 1e22 * thermal(1e3)
        assert point["weighted"]["white_psd"] == pytest.approx(expected, rel=0.01)


def write_noise_files(folder, index=0, skip=None, garble=None):
    rows = "\n".join(f"{freq:.6g} 1e-12" for freq in np.logspace(4, 8, 41))
    for label in ("outp_low", "outn_low", "weighted_low", "weighted_carrier"):
        if label == skip:
            continue
        body = "1e9 1e-12\n1.001e9 1e-12" if label == "weighted_carrier" else rows
        if label == garble:
            body = body.replace("1e-12", "1e-12 x", 1)
        (folder / f"vco_noise_{index}_{label}.txt").write_text("frequency inoise\n" + body + "\n")


ISF_FLAT = {"h_fourier_rad_per_c": [1e11, 0.0, 0.0], "period_s": TOY_PERIOD}
STATE = [{"phase": 0.0, "outp": 0.4, "outn": 0.4}]


def test_noise_files_read_with_their_scales(tmp_path):
    write_noise_files(tmp_path)
    point = ms.vco_noise_parse(ToyRunner(tmp_path), STATE, ISF_FLAT)["noise"]["vco_tank"]["points"][0]
    assert point["outp"]["psd"][0] == pytest.approx(1e-22, rel=1e-6, abs=0)
    assert point["weighted"]["white_psd"] == pytest.approx(1e-24 * (1e11 / 0.1) ** 2)
    assert point["outp_v"] == 0.4 and point["phase"] == 0.0


@pytest.mark.parametrize("label", ["outp_low", "outn_low", "weighted_low", "weighted_carrier"])
def test_missing_or_garbled_noise_file_fails(tmp_path, label):
    write_noise_files(tmp_path, skip=label)
    with pytest.raises(ms.MeasureError):
        ms.vco_noise_parse(ToyRunner(tmp_path), STATE, ISF_FLAT)
    write_noise_files(tmp_path, garble=label)
    with pytest.raises(ms.MeasureError):
        ms.vco_noise_parse(ToyRunner(tmp_path), STATE, ISF_FLAT)


@pytest.mark.parametrize("order", [1, -1])
def test_bbpd_threshold_reads_the_opposite_sense(order):
    # late high for div early: the sense reads 0, at the same threshold
    decisions = [(-3e-12, 1), (-1e-12, 1), (1e-12, 0), (3e-12, 0)][::order]
    threshold, bracket, late = ms.bbpd_threshold(decisions)
    assert threshold == pytest.approx(0.0, abs=1e-16)
    assert late == 0
