"""Loop bench stand-in runs: the settling run from the preset, its phase step, and the model on the same step."""

import json
import os
import re
import sys
import time

import numpy as np

import measure as wv
from measure import MeasureError
from loop_run import (FRAC, PHASES, PRE_ROLL, ROOT, T_REF, V_PRESET, accumulator, collect, judge_reversals,
                      pair_errors, place_reference, reference_pwl, say, target_vco)
from loop_fits import pulse_params, tuning_curve

WINDOW = 20e-12              # settled: |phase error| within this
HOLD = 1e-6                  # for at least this long
SETTLE_OFFSET = 300e-12      # div lags refd by this at the first compared edges
STEP = 100e-12               # reference step of the settling run after its hold, later
PRE_STEP_CYCLES = 100        # the model's locked cycles before the same step; the last ten are its baseline
STEP_COMPARED = 125          # cycles compared with the model after it, the first microsecond
STEP_CYCLES = STEP_COMPARED + 5
SLIP_JUMP = 250e-12          # a cycle-to-cycle change of the phase error above this is a divider slip
                             # (a lost ck2 edge of the stand-in moves div by 0.55 ns)
LATEST = 5.1e-6              # the settling run ends here, settled or not (a 4 us settle and its hold)
STANDIN_LEAD = 2e-12         # the stand-in's landing lead past a ck2 crossing (1 ps) and its bridge's delay
MMD_CLOCK = 1e-12            # the stand-in divider's clock to output delay
MMD_START = 4                # start state of the stand-in divider: div low, ten ck2 edges to go
START_MISS = 50e-12          # the start run's first div edge lies this close to the state machine's count


def settle_time(times, errors, end, window=WINDOW, hold=HOLD):
    """First time after which |error| stays within window up to end, if that lasts at least hold.

    Returns None when the error never stays inside for that long.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    keep = times < end
    times, errors = times[keep], errors[keep]
    if len(times) == 0:
        raise MeasureError("no phase errors before the end of the judged span")
    outside = np.nonzero(np.abs(errors) > window)[0]
    if len(outside) == 0:
        start = times[0]
    elif outside[-1] + 1 < len(times):
        start = times[outside[-1] + 1]
    else:
        return None
    return start if end - start >= hold else None



def mmd_states(length_low=14):
    """Rows of the XSPICE d_state file of the stand-in 14/15 divider, and its start state.

    States 0..13 count a division of 14 ck2 periods and 14..28 one of 15; div (first output,
    div_n, low) is high in the first four states of each, and the second output (last) is high
    in the last state of each, while the ck2 edge that ends the division is due. On that edge
    the machine reads mod and enters the first state of a 14 or a 15. The machine starts in
    state MMD_START of a 14, with div low, so the first div edge comes at the tenth ck2 edge.
    """
    def state(length, count):
        return count if length == length_low else length_low + count
    rows = []
    for length in (length_low, length_low + 1):
        for count in range(length):
            level = "0s" if count < 4 else "1s"
            last = "1s" if count == length - 1 else "0s"
            for mod in (0, 1):
                following = (state(length, count + 1) if count + 1 < length
                             else state(length_low + mod, 0))
                rows.append(f"{state(length, count)} {level} {last} {mod} -> {following}")
    return rows, MMD_START



def write_mmd_states(path):
    rows, start = mmd_states()
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return start



def standin_div_cycles(frac, gain, edges):
    """Oscillator edge index of each stand-in div edge, 2 x (14 + mod) apart.

    The divider starts MMD_START states into a 14, so the first div edge comes at ck2 edge
    14 - MMD_START, and ck2 edge n comes at oscillator edge 2n - 1.
    """
    states, cycles, mod = accumulator(frac, gain, edges), [2 * (14 - MMD_START) - 1], 0
    for index in range(1, edges):
        cycles.append(cycles[-1] + 2 * (14 + mod))
        mod = states[index - 1][0]
    return cycles



def standin_delay(chain, dtc):
    """Delay of the buffer behind the stand-in divider, and the time from a ck2 crossing of the
    stand-in to the div edge it raises.

    The stand-in's ck2 rises where the oscillator's rising crossing does, so div follows it by
    the transistor chain's oscillator to ck2 and ck2 to div delays. The landing lead and the
    bridge (STANDIN_LEAD), the divider's clock delay and the output driver take their share;
    a buffer delay that would not be positive is a ck2 period longer.
    """
    delay = chain["osc_ck2"] + chain["ck2_div"] - STANDIN_LEAD - MMD_CLOCK - dtc["driver"]
    while delay <= 1e-12:
        delay += chain["period_ck2"]
    return delay, STANDIN_LEAD + MMD_CLOCK + delay + dtc["driver"]



def standin_values(bench, band, coefficients, cvar, chain, dtc):
    """Template values of the stand-in deck that every stand-in run shares."""
    delay, _ = standin_delay(chain, dtc)
    start = write_mmd_states(os.path.join(bench.folder, "mmd.state"))
    return {"BAND": band, "F0": f"{coefficients[0]:.8g}", "K1": f"{coefficients[1]:.8g}",
            "K2": f"{coefficients[2]:.8g}", "K3": f"{coefficients[3]:.8g}",
            "AMPLITUDE": f"{chain['amplitude']:.4g}", "VCM": f"{chain['vcm']:.4g}", "CVAR": f"{cvar:.4g}",
            "MMD_DELAY": f"{delay:.6g}", "MMD_START": start}



def standin_deck(bench, name, what, common, reference, preset, ic, enable, stop, logic, minutes, stepped=None):
    """A stand-in run; stepped is the reference the logic may move the source to (none: held low)."""
    values = {**common, "WHAT": what, "NAME": name, "REF_PWL": reference, "STEPPED_PWL": stepped or "0 0 1 0",
              "PRESET": preset, "IC": ic,
              "T_ENABLE": f"{enable:.6g}", "T_ENABLE_END": f"{enable + 0.1e-9:.6g}", "TSTOP": f"{stop:.6g}",
              "LOGIC": logic}
    return bench.run(name, "loop_settle.sp", values, minutes=minutes, stops=True)



def standin_div_edges(bench, name, common, frac, gain, preset, ic):
    """div edges of a stand-in deck before its PFD turns on, from a short run of that deck.

    Until the PFD turns on, the stand-in oscillator runs at its preset or initial control voltage
    and the dividers count from their start states, whatever the reference does; the run that
    follows starts the same way.
    """
    stop = PRE_ROLL + T_REF + 2e-9
    logic = f"{name}_logic"
    bench.verilog("settle_logic", [("FRAC", frac), ("GAIN", gain), ("LATEST", "1e9"), ("START", "1e9")],
                  ["settle_logic.sv"], output=logic)
    standin_deck(bench, name, "start of the stand-in dividers", common, reference_pwl(1e-9, stop), preset, ic,
                 stop + 1e-9, stop, logic, minutes=10)
    data = bench.table(f"{name}.txt")
    return wv.crossings(data["time"], data["v(div)"], bench.vdd / 2, "rise")


CODE_LINE = re.compile(r"^settle_logic: code (\d+) at ([-+0-9.eE]+) ps$", re.M)


def logged_codes(text):
    """(time, code) of each code the stand-in logic moved to the DTC, from its log lines."""
    found = [(float(time) * 1e-12, int(code)) for code, time in CODE_LINE.findall(text)]
    if any(not 0 <= code <= 127 for _, code in found):
        raise MeasureError("a logged DTC code lies outside 0..127")
    return found



def code_before(codes, edge):
    """The last code moved before an edge, or None."""
    before = [code for time, code in codes if time < edge]
    return before[-1] if before else None



def error_jumps(errors, limit):
    """(index, change) of each cycle whose phase error moved by more than limit from the cycle before."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2:
        raise MeasureError(f"{len(errors)} compared cycles, at least 2 needed to look for jumps")
    changes = np.diff(errors)
    return [(int(index) + 1, float(changes[index])) for index in np.nonzero(np.abs(changes) > limit)[0]]



def check_start(first, predicted):
    """The start run's first compared div edge against the state machine's count; an edge a ck2 period
    or more away is a divider that did not start in its start state."""
    if abs(first - predicted) > START_MISS:
        raise MeasureError(f"the stand-in's first div edge after the pre-roll came at {first * 1e9:.3f} ns, "
                           f"{(first - predicted) * 1e12:+.0f} ps from the {predicted * 1e9:.3f} ns that its start "
                           f"state gives")



def standin_prediction(frac, gain, f0, chain, dtc):
    """The first div edge after the pre-roll as the stand-in's state machine is meant to give it.

    Before the PFD turns on the stand-in runs at f0 (the preset's 0.6 V), so oscillator edge n
    comes at n / f0 and div follows its ck2 edge by the stand-in's delays (standin_delay).
    """
    _, chain_delay = standin_delay(chain, dtc)
    times = [cycle / f0 + chain_delay for cycle in standin_div_cycles(frac, gain, 12)]
    return next(time for time in times if time > PRE_ROLL)


# the totals of ngspice's rusage; the attempted time points are the accepted and rejected ones and
# those taken back for an XSPICE breakpoint, which rusage does not count as rejected
TIME_POINTS = (("attempted", "Transient timepoints"), ("accepted", "Accepted timepoints"),
               ("rejected", "Rejected timepoints"))


def time_points(text):
    """(accepted, rejected) time points of a run's transient, from the rusage totals in its log."""
    counts = {}
    for key, label in TIME_POINTS:
        lines = re.findall(rf"^{label}\b.*$", text, re.M)
        if len(lines) != 1:
            raise MeasureError(f"the run's log has {len(lines)} '{label}' lines, one expected")
        value = re.fullmatch(rf"{label} = (\d+)\s*", lines[0])
        if value is None:
            raise MeasureError(f"garbled rusage line: {lines[0]!r}")
        counts[key] = int(value.group(1))
    if counts["attempted"] < counts["accepted"] + counts["rejected"]:
        raise MeasureError(f"rusage: {counts['attempted']} time points tried, but {counts['accepted']} accepted "
                           f"and {counts['rejected']} rejected")
    return counts["accepted"], counts["rejected"]


STEP_LINE = re.compile(r"^settle_logic: reference step at ([-+0-9.eE]+) ps$", re.M)


def step_time(text):
    """Time (s) at which the logic moved the reference source to its stepped pulses, or None."""
    found = STEP_LINE.findall(text)
    if len(found) > 1:
        raise MeasureError(f"the logic stepped the reference {len(found)} times")
    return float(found[0]) * 1e-12 if found else None

STEP_AT_EDGE = 20e-12        # the logic moves the reference at a refd edge: its time lies this close to it


def step_index(times, errors, stepped_at, step=STEP):
    """Index of the first compared cycle after the reference moved, checked against the errors.

    The logic moves the source at a rising refd edge (times are those edges), so the cycle after
    that edge is the first on the stepped pulses. The reference moves STEP later, so div - refd
    falls by STEP at that cycle; the errors must show the step there, and STEP_CYCLES compared
    cycles must follow it.
    """
    times = np.asarray(times, dtype=float)
    if len(times) == 0:
        raise MeasureError("no compared cycles around the phase step")
    nearest = int(np.argmin(np.abs(times - stepped_at)))
    if abs(times[nearest] - stepped_at) > STEP_AT_EDGE:
        raise MeasureError(f"the reference moved at {stepped_at * 1e9:.3f} ns, "
                           f"{abs(times[nearest] - stepped_at) * 1e12:.0f} ps from the nearest refd edge")
    index = nearest + 1
    lead = PHASES * 2
    if index < lead:
        raise MeasureError(f"the reference stepped after {index} compared cycles, {lead} needed before it")
    if len(errors) < index + STEP_CYCLES:
        raise MeasureError(f"phase step: {len(errors) - index} compared cycles after it, {STEP_CYCLES} needed")
    found = find_step(errors[index - lead:index + STEP_CYCLES], step) + index - lead
    if found != index:
        raise MeasureError(f"the reference stepped before cycle {index}, but the errors jump at cycle {found}")
    if errors[index] - errors[index - PHASES] > 0:
        raise MeasureError(f"the error rose at the step (cycle {index}); a step of the reference later must lower it")
    return index



def settle_run(bench, frac, common, coefficients, chain, dtc, gain, stepped=True):
    """The stand-in loop from the preset: the settle, then (stepped) the reference STEP later.

    Once the error has held within WINDOW for HOLD, the logic moves the reference source to pulses
    STEP later and the run goes on for STEP_CYCLES compared cycles: the settle is judged up to the
    step, and the response after it is the one compared with the model. Returns the settle time
    (None for a miss) and the step's deviation from each phase's locked error (None unstepped).
    """
    preset = "* preset to 0.6 V before the PFD turns on\nvpre1 pre1_src 0 pwl(0 1.2 @RELEASE@ 1.2 @RELEASE_END@ 0)\n" \
             "rpre1 pre1_src pre1 1k"
    dry = standin_div_edges(bench, "settle_start", common, frac, gain,
                            preset.replace("@RELEASE@", "1").replace("@RELEASE_END@", "1.1"), "")
    ref_delay, enable, first, _ = place_reference(dry, frac, gain, dtc, SETTLE_OFFSET)
    predicted = standin_prediction(frac, gain, coefficients[0], chain, dtc)
    say(f"settling run: first compared div edge at {first * 1e9:.3f} ns from the start run; the state machine's "
        f"count predicts {predicted * 1e9:.3f} ns ({(predicted - first) * 1e12:+.0f} ps)")
    check_start(first, predicted)
    release = enable - 1.5e-9
    preset = preset.replace("@RELEASE_END@", f"{release + 0.1e-9:.6g}").replace("@RELEASE@", f"{release:.6g}")
    after = STEP_CYCLES + 4 if stepped else 0
    stop = LATEST + 0.2e-6 + after * T_REF
    bench.verilog("settle_logic", [("FRAC", frac), ("GAIN", gain), ("HOLD", f"{(HOLD + 50e-9) * 1e12:.1f}"),
                                   ("LATEST", f"{LATEST * 1e12:.1f}"), ("START", f"{enable * 1e12:.1f}"),
                                   ("STEP_AFTER", after)],
                  ["settle_logic.sv"], output="settle_logic")
    what = f"settling run from the preset, then a {STEP * 1e12:.0f} ps reference step" if stepped else \
        "settling run from the preset"
    text = standin_deck(bench, "settle", what, common, reference_pwl(ref_delay, stop), preset, "", enable, stop,
                        "settle_logic", minutes=110, stepped=reference_pwl(ref_delay + STEP, stop) if stepped else None)
    data = bench.table("settle.txt")
    t = data["time"]
    refd = wv.crossings(t, data["v(refd)"], bench.vdd / 2, "rise")
    div = wv.crossings(t, data["v(div)"], bench.vdd / 2, "rise")
    times, errors = pair_errors(refd, div, enable)
    codes = logged_codes(text)
    stepped_at = step_time(text)
    if stepped_at is not None and not stepped:
        raise MeasureError("the settling run stepped its reference unasked")
    settle = settle_time(times, errors, t[-1] if stepped_at is None else stepped_at)
    # before the step the run is a settling run alone, so a failure of the step's checks leaves the
    # settle standing; the Icarus side drives mod, the code, the stop flag and the step, all read
    # nanoseconds later (the dividers are XSPICE's), so only a reversal's size is judged
    found = bench.reversals["settle"]
    early = [entry for entry in found if stepped_at is None or entry[0] < stepped_at - T_REF / 2]
    judge_reversals(early, None, None, "settling run" if stepped_at is None else "settling run before its step")
    at, deviation, failure = len(times), None, None
    if stepped_at is not None:
        try:
            at, deviation = judge_step(times, errors, stepped_at, settle, found)
        except MeasureError as error:
            failure = error
    x = np.interp(times, t, data["v(vctrl)"]) - V_PRESET
    fvco = coefficients[0] + x * (coefficients[1] + x * (coefficients[2] + x * coefficients[3]))
    for index, (when, error, freq) in enumerate(zip(times, errors, fvco)):
        code = code_before(codes, when)
        mark = f", {deviation[index - at] * 1e12:+8.2f} ps from its phase before the step" \
            if deviation is not None and index >= at else ""
        say(f"cycle {index:4d} at {when * 1e9:8.2f} ns: vctrl {np.interp(when, t, data['v(vctrl)']):.4f} V, "
            f"stand-in {freq / 1e9:.5f} GHz ({(freq / target_vco(frac) - 1) * 1e6:+8.1f} ppm), code "
            f"{code if code is not None else '-':>3}, phase error {error * 1e12:+8.2f} ps{mark}")
    say(f"settling run: the first compared edge reads {errors[0] * 1e12:+.1f} ps (aimed at {SETTLE_OFFSET * 1e12:.0f} ps)")
    accepted, rejected = time_points(text)
    cycles = t[-1] / T_REF
    say(f"settling run: {accepted} accepted and {rejected} rejected time points, {accepted / cycles:.0f} and "
        f"{rejected / cycles:.0f} a reference cycle")
    say(f"settling run: {t[-1] * 1e6:.3f} us simulated in {bench.cpu['settle']:.0f} s of CPU, "
        f"{bench.cpu['settle'] / (t[-1] * 1e6):.0f} s a microsecond; "
        + (f"settled at {settle * 1e9:.0f} ns" if settle is not None else
           f"the phase error never stayed within {WINDOW * 1e12:.0f} ps for {HOLD * 1e6:.0f} us (a miss)")
        + (f"; the reference stepped at {stepped_at * 1e9:.2f} ns" if stepped_at is not None else ""))
    if stepped and settle is not None and stepped_at is None:
        failure = MeasureError("the settling run settled but the logic never stepped the reference")
    if failure is not None:
        say(f"phase step failed: {failure}")
    return settle, deviation



def judge_step(times, errors, stepped_at, settle, found, run="phase-step run"):
    """(index of the first stepped cycle, deviation from each phase's locked error) of a stepped run.

    settle is the time from which the error stayed in lock before the step (None: it never did).
    Raises on a step the errors do not show where the logic says (step_index), on a time reversal
    of the Icarus side from half a period before the step on, or on a cycle-to-cycle jump of the
    error from settle on (a slip of the stand-in dividers).
    """
    if settle is None:
        raise MeasureError("the reference stepped, but the error had not settled before it")
    at = step_index(times, errors, stepped_at)
    judge_reversals([entry for entry in found if entry[0] >= stepped_at - T_REF / 2], None, None,
                    f"{run} from its step on")
    first_settled = int(np.searchsorted(times, settle))
    jumps = error_jumps(errors[first_settled:], SLIP_JUMP)
    if jumps:
        raise MeasureError(f"{run}: the phase error jumps by " + ", ".join(
            f"{jump * 1e12:+.0f} ps at {times[first_settled + index] * 1e9:.3f} ns" for index, jump in jumps)
            + f", more than {SLIP_JUMP * 1e12:.0f} ps from one cycle to the next: a divider slip")
    return at, step_deviation(errors, at)



def phase_baseline(errors, end, phases=PHASES, groups=2):
    """Mean error of each residue phase over the last groups x phases cycles before index end.

    Entry j belongs to the cycles whose index is congruent to end + j modulo phases.
    """
    errors = np.asarray(errors, dtype=float)
    if end < groups * phases or end > len(errors):
        raise MeasureError(f"{end} cycles before the step, {groups * phases} needed")
    span = errors[end - groups * phases:end]
    return span.reshape(groups, phases).mean(axis=0)



def step_deviation(errors, step_index, phases=PHASES):
    """Errors from the step on, less the pre-step error of the same residue phase."""
    errors = np.asarray(errors, dtype=float)
    baseline = phase_baseline(errors, step_index, phases)
    after = errors[step_index:]
    return after - baseline[np.arange(len(after)) % phases]



def group_means(values, size=PHASES):
    """Means of consecutive groups of size values; a short last group is dropped."""
    values = np.asarray(values, dtype=float)
    count = len(values) // size
    if count == 0:
        raise MeasureError(f"{len(values)} values, fewer than one group of {size}")
    return values[:count * size].reshape(count, size).mean(axis=1)



def model_deviation(transistor, model, step, cycles=STEP_COMPARED):
    """Largest difference of the five-cycle means over the compared cycles, in % of the step."""
    if len(transistor) < cycles or len(model) < cycles:
        raise MeasureError(f"responses of {len(transistor)} and {len(model)} cycles, {cycles} needed")
    if step == 0:
        raise MeasureError("a zero step has no share")
    ours, theirs = group_means(transistor[:cycles]), group_means(model[:cycles])
    return float(np.max(np.abs(ours - theirs)) / abs(step) * 100)



def find_step(errors, step):
    """Index of the first cycle whose error jumps by more than half the step from the cycle before."""
    errors = np.asarray(errors, dtype=float)
    jumps = np.nonzero(np.abs(np.diff(errors)) > abs(step) / 2)[0]
    if len(jumps) == 0:
        raise MeasureError("no step in the per-cycle errors")
    return int(jumps[0]) + 1



def model_runner():
    """The real-number model's runner, or None when the model is not in this tree."""
    path = os.path.join(ROOT, "model", "runner.py")
    if not os.path.isfile(path):
        return None
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import runner  # noqa: E402
    return runner



def build_step_bench(runner, bench):
    """The model's step bench built in Verilator in the run folder, where model_step's run finds it."""
    try:
        return runner.build(os.path.join(bench.folder, "model_step"), "step_tb")
    except runner.ModelError as error:
        raise MeasureError(f"model step bench: {error}") from None


def write_params(bench, band, coefficients, dtc, chain, vlock, pump, lf, cvar):
    """params.json for the model's phase step, from this run's fits; returns its path.

    Fitted here: the chosen band's tuning curve (the stand-in's), the pump, the filter, the DTC's
    delays (its fitted line, pad to refd) and the divider delays. The other bands carry that curve
    moved onto their own 0.6 V point; the step run stays in the chosen band. Pushing, drift and
    the supply terms are zero because the step runs at a fixed supply and temperature, where the
    model multiplies them by zero. The PFD's reset, pulse and holding flops, div's high time, the
    BBPD (LMS is off) and the preset levels (no preset in the step) take the design values.
    """
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasureError("SIGNOFF_TEMP is not set: run through signoff")
    volts = [0.4, 0.5, 0.6, 0.7, 0.8]
    curve = [tuning_curve(coefficients, level) for level in volts]
    centre = tuning_curve(coefficients, V_PRESET)
    bands = [{"band": index, "vctrl": volts,
              "f_osc_hz": curve if index == band else [value - centre + freq for value in curve]}
             for index, freq in enumerate(bench.band_freqs)]
    params = {"corner": bench.corner, "vdd": bench.vdd, "temp_c": float(os.environ["SIGNOFF_TEMP"]),
              "vco": {"bands": bands, "pushing_hz_per_v": 0.0, "drift_hz_per_k": 0.0, "cvar_f": cvar},
              "cp": pump, "lf": {**lf, "preset_v": [0.45, 0.6, 0.75]},
              "dtc": {"delay_s": [dtc["intercept"] + dtc["slope"] * code for code in range(128)],
                      "supply_s_per_v": 0.0},
              "rx": {"supply_s_per_v": 0.0},
              "pfd": {"reset_delay_s": 150e-12, "min_pulse_s": 60e-12, "up_holds": 1, "dn_holds": 1},
              "bbpd": {"offset_s": 0.0, "window_s": 1e-12, "late_when_div_late": 1},
              "div": {"delay_s": chain["ck2_div"], "high_s": 600e-12}, "div2": {"delay_s": chain["osc_ck2"]},
              "loop": {"vlock": vlock, "band": band}}
    path = os.path.join(bench.folder, "params.json")
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
    return path



def model_step(runner, params, band, vlock, gain):
    """The model's response to the same step: per-cycle errors from the step on, less each phase's pre-step error.

    The model steps its reference step_s earlier; the transistor run steps it STEP later, so the
    model gets -STEP.
    """
    try:
        errors = np.asarray(runner.phase_step(params, step_s=-STEP, frac=FRAC, cycles=PRE_STEP_CYCLES + STEP_CYCLES,
                                              band=band, vlock=vlock, gain=gain, step_cycle=PRE_STEP_CYCLES,
                                              outdir=os.path.join(os.path.dirname(params), "model_step")),
                            dtype=float)
    except runner.ModelError as error:
        raise MeasureError(f"model phase step: {error}") from None
    found = find_step(errors, STEP)
    if found != PRE_STEP_CYCLES:
        raise MeasureError(f"the model's step shows at cycle {found}, not {PRE_STEP_CYCLES}")
    for index, error in enumerate(errors):
        say(f"model cycle {index:4d}: phase error {error * 1e12:+8.2f} ps")
    return step_deviation(errors, PRE_STEP_CYCLES)



def compare_with_model(runner, deviation, fits, band, vlock, gain):
    """loop.model_dev_pct of the phase step, or None with the reason said, when the model cannot run."""
    bench, coefficients, dtc, chain, cvar, pump_job, filter_job, pulse_job = fits
    try:
        pump, error = collect(pump_job, "pump fit")
        lf, other = collect(filter_job, "filter fit")
        pulse, third = collect(pulse_job, "pump pulse fit")
        if error or other or third:
            raise MeasureError("the pump, pulse or filter fit failed")
        pump = pulse_params(pump, pulse)
        build = getattr(bench, "step_build", None)
        if build is not None:
            _, failure = collect(build, "model step bench build")
            if failure is not None:
                raise failure
        params = write_params(bench, band, coefficients, dtc, chain, vlock, pump, lf, cvar)
        theirs = model_step(runner, params, band, vlock, gain)
    except MeasureError as failure:
        say(f"model comparison failed: {failure}; model_dev_pct is not printed")
        return None
    for index, (mine, model) in enumerate(zip(group_means(deviation[:STEP_COMPARED]),
                                              group_means(theirs[:STEP_COMPARED]))):
        say(f"five-cycle mean {index:2d}: transistors {mine * 1e12:+8.2f} ps, model {model * 1e12:+8.2f} ps")
    return model_deviation(deviation, theirs, STEP)



def model_agreement(runner, deviation, fits, band, vlock, gain):
    """loop.model_dev_pct of the phase-step run's deviation, or None with the reason said."""
    if deviation is None:
        say("model comparison: the phase-step run gave no step to compare (said above), so model_dev_pct is "
            "not printed")
        return None
    if runner is None:
        say("model comparison: the real-number model (model/runner.py) is not in this tree, "
            "so model_dev_pct is not printed")
        return None
    return compare_with_model(runner, deviation, fits, band, vlock, gain)
