"""Loop bench on transistors alone: the top deck's lock point, the ten cycles, and the supplies' and logic's power."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure as wv
from measure import MeasureError
from loop_run import (BLOCKS, FRAC, LOCK_OFFSET, METERS, PHASES, ROOT, T_REF, collect, count_errors, in_worker,
                      judge_reversals, levels_before, oscillator_edges, pair_errors, place_reference, reference_pwl,
                      say, side_priority, static_bits, trapezoid, warm_run_of, window_frequency, window_mean)
from loop_fits import secant_step
from loop_hold import matching_state, residue, state_ic


LOCKED_CYCLES = 10           # transistor cycles in lock before that step: two of each residue phase
TURN_ON_CYCLES = 5           # cycles before those, from the handed state: one residue period
DRIFT_FROM = 2               # the drift is taken from the third locked cycle on
TURN_ON_LIMIT = 200          # LOOP_TURN_ON (make loop TURN_ON=N) runs more of them, outside CI
TOP_STEPS = 3                # paired steps of the lock point on the top deck (v1's start level moves vctrl's mean too)
FIRST_OFFSET = -5e-3         # v1's offset in the first pair's second run: the kick's fixed point lay near -6.5 mV at tt
FIRST_SPAN = -10e-3          # and its vctrl start from the first's: a secant over 2.5 mV missed by 160 ppm at tt
BRACKET_PPM = 20             # later pairs: the secant's guess, this far either side
TOP_SPAN = 20e-9             # each such run, PFD off
TOP_MEASURED = 10e-9         # its last part, measured
KICK_WINDOW = (4e-9, 10e-9)  # all-transistor decks: vctrl's mean here, after the tank's start, before the PFD turns on
KICK_TOLERANCE = 2e-3        # the filter's start level and vctrl's mean after the tank's start agree within this
LOCK_PPM = 30                # the ten cycles start with the tank this close to the target


def error_ratio(errors, cycles=10):
    """|phase error| after the given number of cycles over |phase error| at the start."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < cycles + 1:
        raise MeasureError(f"{len(errors)} compared edges, {cycles + 1} needed")
    if errors[0] == 0:
        raise MeasureError("the start error is zero, so no ratio")
    return abs(errors[cycles]) / abs(errors[0])



def filter_offset(history, tolerance=KICK_TOLERANCE):
    """v1's start offset from vctrl's start for the next lock-point run on the top deck.

    history holds (offset, kick) of the runs so far: v1's start less vctrl's, and vctrl's mean after
    the tank's start less vctrl's start. The kick moves with the offset (kick = a + b offset, b about
    0.45-0.55), so once the last run and an earlier one with an offset apart by more than half the
    tolerance give a and b, the next run takes the offset at which kick and offset agree,
    a / (1 - b), with b kept within 0 to 0.9; before that it takes the last kick, as a run's own
    offset.
    """
    if not history:
        raise MeasureError("no lock-point run to take the filter's offset from")
    last, kick_last = history[-1]
    apart = [entry for entry in history[:-1] if abs(entry[0] - last) > tolerance / 2]
    if not apart:
        return kick_last
    first, kick_first = apart[-1]
    slope = min(max((kick_last - kick_first) / (last - first), 0.0), 0.9)
    return (kick_last - slope * last) / (1 - slope)



def same_phase_drift(errors, phases=PHASES):
    """Mean change a cycle between cycles of the same residue phase, phases apart."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < phases + 1:
        raise MeasureError(f"{len(errors)} locked cycles, at least {phases + 1} needed")
    return float(np.mean(errors[phases:] - errors[:-phases]) / phases)



def same_phase_ratio(errors, locked, drift, cycles=10, phases=PHASES):
    """Correction after a step at cycle locked, judged against the same residue phase before it.

    Each judged cycle's reference is the last locked cycle of its phase, carried forward by the
    drift. Returns |deviation ten cycles after the step| over |deviation at the step|.
    """
    errors = np.asarray(errors, dtype=float)
    if locked < phases or len(errors) < locked + cycles + 1:
        raise MeasureError(f"{len(errors)} cycles with {locked} locked, {locked + cycles + 1} and {phases} needed")

    def deviation(index):
        reference = locked - phases + (index - locked) % phases
        return errors[index] - (errors[reference] + drift * (index - reference))
    start = deviation(locked)
    if start == 0:
        raise MeasureError("the step moved no error, so no ratio")
    return abs(deviation(locked + cycles)) / abs(start)



def late_margins(refd_edges, ref_falls, late_changes):
    """Time from the last change of late to the falling reference edge that captures it.

    For each refd edge, the capture is the first falling ref edge after it; the margin is taken
    in cycles where late changes between the two. Returns the margins (s).
    """
    refd = np.asarray(refd_edges, dtype=float)
    falls = np.asarray(ref_falls, dtype=float)
    changes = np.asarray(late_changes, dtype=float)
    margins = []
    for edge in refd:
        later = falls[falls > edge]
        if len(later) == 0:
            break
        inside = changes[(changes > edge) & (changes < later[0])]
        if len(inside):
            margins.append(later[0] - inside[-1])
    if not margins:
        raise MeasureError("late never changed between a refd edge and the falling reference edge")
    return np.array(margins)



def lock_deck(bench, name, what, band, vlock, state, ref_delay, enable, stop, minutes, step_at=None, offset=0.0,
              handed=None):
    """The all-transistor deck; vctrl starts at vlock, the filter's v1 and big capacitor at vlock + offset,
    and the handed nodes (a hand-over state of the stand-in, by its own node names) where given."""
    start = ".ic " + state_ic(handed, "xtop.") if handed else "* none"
    warm_run_of(bench, name, "loop_lock.sp", {"WHAT": what, "NAME": name, "STATE_IC": start,
                                              "REF_PWL": reference_pwl(ref_delay, stop, step_at),
                                              "BANDPINS": static_bits("band", band),
                                              "T_ENABLE": f"{enable:.6g}", "T_ENABLE_END": f"{enable + 0.1e-9:.6g}",
                                              "VLOCK": f"{vlock:.5f}", "VFILTER": f"{vlock + offset:.5f}",
                                              "TSTOP": f"{stop:.6g}", "METERS": " ".join(METERS)},
                state, "xtop.", "xtop.xvco.", minutes=minutes, metered=True)
    return bench.table(f"{name}.txt")



def top_run(bench, name, band, vstart, offset, state, target):
    """One lock-point run on the top deck, PFD off: its frequency error, vctrl's kick and div edges."""
    data = lock_deck(bench, name, f"lock-point fit at {vstart:.5f} V, PFD off", band, vstart, state,
                     1e-9, TOP_SPAN + 1e-9, TOP_SPAN, minutes=20, offset=offset)
    t = data["time"]
    osc = oscillator_edges(t, data["v(xtop.outp)"], data["v(xtop.outn)"])
    freq = window_frequency(osc, TOP_SPAN - TOP_MEASURED, TOP_SPAN)
    kicked = window_mean(t, data["v(xtop.vctrl)"], *KICK_WINDOW) - vstart
    say(f"{name}: top deck at {vstart:.5f} V, filter at {vstart + offset:.5f} V: {freq / 1e9:.6f} GHz over its last "
        f"{TOP_MEASURED * 1e9:.0f} ns, {(freq / target - 1) * 1e6:+.0f} ppm from the target; vctrl's mean "
        f"{kicked * 1e3:+.2f} mV from its start after the tank's start ({bench.cpu[name]:.0f} s of CPU)")
    return {"vstart": vstart, "offset": offset, "freq": freq, "error": freq / target - 1, "kick": kicked,
            "div": wv.crossings(t, data["v(div)"], bench.vdd / 2, "rise")}



def top_pair(bench, step, band, runs, state, target):
    """Two lock-point runs side by side: (vctrl's start, v1's offset) each; their results in order."""
    with ThreadPoolExecutor(max_workers=2) as pair:
        jobs = [pair.submit(in_worker, top_run, bench, f"top{step}{'ab'[index]}", band, vstart, offset, state, target)
                for index, (vstart, offset) in enumerate(runs)]
        results = [collect(job, f"lock-point run {step}{'ab'[index]}") for index, job in enumerate(jobs)]
    failures = [error for _, error in results if error is not None]
    if failures:
        raise failures[0]
    return [result for result, _ in results]



def top_lock_point(bench, band, vlock, state, coefficients, target):
    """Lock point on the deck of the ten cycles itself, with the PFD held off: paired secant steps on vctrl.

    The tank's start couples charge into vctrl through the varactors, so vctrl's mean soon sits a
    few mV off its start level; the filter's v1 and big capacitor then start at that mean, or R1
    would carry the difference into the big capacitor during the locked cycles and move the lock
    point under them. Each step runs two decks side by side. The first pair starts at the
    stand-in's lock point with v1 at vctrl, and FIRST_SPAN from it with v1 at FIRST_OFFSET, which
    gives the kick's line and the tank's slope in one step; later pairs take v1 at the kick's fixed point and bracket the secant's guess by
    BRACKET_PPM. A run within LOCK_PPM whose kick matches its offset is accepted (the nearer of
    two). Returns the control voltage, that offset and the accepted run's div edges, which the run
    of the ten cycles repeats up to the PFD's enable.
    """
    points, history, offsets = [], [], True
    runs = [(vlock, 0.0), (vlock + FIRST_SPAN, FIRST_OFFSET)]
    for step in range(TOP_STEPS):
        try:
            results = top_pair(bench, step, band, runs, state, target)
        except MeasureError as error:
            if not offsets or all(offset == 0.0 for _, offset in runs):
                raise
            # the operating point with v1 apart from vctrl failed: v1 starts at vctrl from here on
            say(f"{error}; the lock-point runs start v1 at vctrl's start level from here on")
            offsets = False
            runs = [(vstart + offset, 0.0) for vstart, offset in runs]
            results = top_pair(bench, step, band, runs, state, target)
        accepted = [result for result in results if abs(result["error"]) <= LOCK_PPM * 1e-6 and
                    (abs(result["kick"] - result["offset"]) <= KICK_TOLERANCE or not offsets)]
        if accepted:
            best = min(accepted, key=lambda result: abs(result["error"]))
            if not offsets:
                say(f"lock point: v1 starts {(best['kick'] - best['offset']) * 1e3:+.2f} mV from vctrl's mean, so "
                    f"the locked cycles may drift while R1 evens them out")
            say(f"lock point on the top deck after {step + 1} paired steps: vctrl from {best['vstart']:.5f} V, "
                f"v1 {best['offset'] * 1e3:+.2f} mV from it, {best['error'] * 1e6:+.0f} ppm")
            return best["vstart"], best["offset"], best["div"]
        # the nearer run last: the secant steps from it, with the pair's own slope
        for result in sorted(results, key=lambda result: -abs(result["error"])):
            points.append((result["vstart"] + result["kick"], result["freq"]))
            history.append((result["offset"], result["kick"]))
        following = filter_offset(history) if offsets else 0.0
        expected = following if offsets else history[-1][1]
        centre = secant_step(points, target, coefficients)
        spread = secant_step(points, target * (1 + BRACKET_PPM * 1e-6), coefficients) - centre
        runs = [(centre - expected - spread, following), (centre - expected + spread, following)]
    nearest = min(results, key=lambda result: abs(result["error"]))
    raise MeasureError(f"the top deck stays {nearest['error'] * 1e6:+.0f} ppm from the target, vctrl's mean "
                       f"{(nearest['kick'] - nearest['offset']) * 1e3:+.2f} mV from v1's start, after {TOP_STEPS} "
                       f"paired steps")



def cost_run(bench, band, vlock, state, gain, div, dtc, span, offset=0.0):
    """The all-transistor deck of the ten cycles run for a longer span: CPU seconds a simulated ns."""
    ref_delay, enable, _, _ = place_reference(div, FRAC, gain, dtc, 0.0)
    lock_deck(bench, "cost", "cost run", band, vlock, state, ref_delay, enable, span, minutes=110, offset=offset)
    seconds = bench.cpu["cost"]
    say(f"all-transistor loop: {span * 1e9:.0f} ns simulated in {seconds:.0f} s of CPU, "
        f"{seconds / (span * 1e9):.2f} s a ns; a 4 us settle would take {seconds / span * 4e-6 / 60:.0f} minutes")
    return seconds / (span * 1e9)



def turn_on_cycles():
    """Cycles run after the PFD's turn-on before the judged ones: TURN_ON_CYCLES, or LOOP_TURN_ON.

    A whole number of residue periods, so that the judged cycles start at the residue phase of
    the state handed over for the first cycle.
    """
    text = os.environ.get("LOOP_TURN_ON", str(TURN_ON_CYCLES))
    try:
        cycles = int(text)
    except ValueError:
        raise MeasureError(f"LOOP_TURN_ON is '{text}', not a whole number of cycles") from None
    if not 0 <= cycles <= TURN_ON_LIMIT or cycles % PHASES:
        raise MeasureError(f"LOOP_TURN_ON {cycles} is not a multiple of {PHASES} within 0..{TURN_ON_LIMIT}")
    return cycles



def locked_figures(errors, turn_on, locked=LOCKED_CYCLES, skip=DRIFT_FROM):
    """Mean error of the locked cycles, and their same-phase drift from cycle skip of them on."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < turn_on + locked:
        raise MeasureError(f"{len(errors)} cycles, {turn_on} turn-on and {locked} locked needed")
    span = errors[turn_on:turn_on + locked]
    return float(np.mean(span)), same_phase_drift(span[skip:])



def lock_run(bench, band, vlock, state, ready, coefficients, target, handover):
    """The top-deck lock point, then the ten cycles; ready gives (gain, dtc) once the DTC fit is in
    and the lock logic is built, which the lock point's runs need as well;
    handover gives the stand-in hold run's states (loop_hold.hold_run), run beside the lock point."""
    turn_on = turn_on_cycles()
    # the lock-point runs need the lock logic too
    gain, dtc = ready.result()
    vlock, offset, div = top_lock_point(bench, band, vlock, state, coefficients, target)
    ref_delay, enable, first, edge = place_reference(div, FRAC, gain, dtc, 0.0)
    if enable < KICK_WINDOW[1]:
        say(f"ten cycles: the PFD turns on at {enable * 1e9:.2f} ns, inside the window that reads vctrl's mean "
            f"in the lock-point runs (up to {KICK_WINDOW[1] * 1e9:.0f} ns), which ran with the PFD off")
    # the pump, its bias and the DTC start as the stand-in held in lock left them before a cycle of
    # the residue phase of the first compared one; with the pump idle the PFD's turn-on moved
    # vctrl by 20-36 mV, and the loop took 30 cycles and more to recover
    first_index = int(np.argmin(np.abs(np.asarray(div) - first)))
    taken, handed, lsb = matching_state(handover.result()["states"], first_index, FRAC)
    judged = first_index + turn_on
    say(f"ten cycles: the state taken before div edge {taken} of the hold run (residue {residue(taken, FRAC)}) "
        f"starts the pump, bias and DTC before div edge {first_index} (residue {residue(first_index, FRAC)}, "
        f"{lsb:+d} LSB); {turn_on} turn-on cycles, so the judged cycles start at div edge {judged} (residue "
        f"{residue(judged, FRAC)}, {(residue(judged, FRAC) - residue(taken, FRAC) + 0x8000) % 0x10000 - 0x8000:+d} LSB "
        f"from the state's)")
    before = turn_on + LOCKED_CYCLES
    stop = first + (before + 10) * T_REF + 1.5e-9
    data = lock_deck(bench, "lock", "turn-on and locked cycles, a 50 ps reference step, ten cycles", band, vlock,
                     state, ref_delay, enable, stop, minutes=90, step_at=edge + before, offset=offset, handed=handed)
    t = data["time"]
    osc = oscillator_edges(t, data["v(xtop.outp)"], data["v(xtop.outn)"])
    refd = wv.crossings(t, data["v(xtop.refd)"], bench.vdd / 2, "rise")
    divs = wv.crossings(t, data["v(div)"], bench.vdd / 2, "rise")
    times, errors = pair_errors(refd, divs, enable)
    if len(errors) < before + 11:
        raise MeasureError(f"ten cycles: {len(errors)} compared edges, {before + 11} needed")
    for index, (when, error) in enumerate(zip(times[:before + 11], errors)):
        mark = "after the PFD's turn-on" if index < turn_on else "locked" if index < before else \
            f"cycle {index - before:2d} after the step"
        say(f"transistor compare {index:2d} at {when * 1e9:7.2f} ns ({mark}): "
            f"vctrl {np.interp(when, t, data['v(xtop.vctrl)']):.4f} V, phase error {error * 1e12:+7.2f} ps")
    mean, drift = locked_figures(errors, turn_on)
    ratio = same_phase_ratio(errors[turn_on:], LOCKED_CYCLES, drift)
    compared = np.array([divs[np.argmin(np.abs(divs - when))] for when in times[:before + 11]])
    if int(np.argmin(np.abs(divs - compared[0]))) != first_index:
        raise MeasureError(f"ten cycles: the first compared div edge is not edge {first_index} of the lock-point run, "
                           f"so the handed state's residue phase is not the cycle's")
    # here the Icarus side drives only mod and the code pins
    judge_reversals(bench.reversals["lock"], None, None, "ten cycles")
    mods = levels_before(compared, t, data["v(mod)"], bench.vdd / 2)
    wrong = count_errors(osc, compared, mods)
    # late, captured on the falling edge of the logic's reference pin
    falls = wv.crossings(t, data["v(ref)"], bench.vdd / 2, "fall")
    changes = np.sort(np.concatenate([wv.crossings(t, data["v(late)"], bench.vdd / 2, edge) for edge in ("rise", "fall")]))
    margins = late_margins(refd[refd > enable], falls, changes)
    # supply power over the locked cycles before the step
    span = (t >= compared[turn_on]) & (t <= compared[before])
    grid = t[span]
    def supply(vector):
        return -float(trapezoid(data[vector][span], grid) / (grid[-1] - grid[0])) * bench.vdd

    power = supply("i(vsupply)")
    # the meters' currents flow from vdda into the blocks, the supply's out of its + node
    blocks = {block: -supply(meter) * 1e3 for block, meter in zip(BLOCKS, METERS)}
    if abs(sum(blocks.values()) - power * 1e3) > 0.01 * power * 1e3:
        raise MeasureError(f"ten cycles: the blocks' meters add up to {sum(blocks.values()):.3f} mW, "
                           f"the supply gives {power * 1e3:.3f} mW")
    say("ten cycles: supply power by block over the locked cycles: " +
        ", ".join(f"{block} {value:.3f}" for block, value in blocks.items()) + " mW")
    say(f"ten cycles: {turn_on} turn-on cycles; the {LOCKED_CYCLES} locked cycles read {mean * 1e12:+.2f} ps on "
        f"average, same-phase drift {drift * 1e12:+.3f} ps a cycle from the {DRIFT_FROM + 1}rd locked cycle on; the "
        f"reference steps {LOCK_OFFSET * 1e12:.0f} ps early, {ratio:.3f} of the step's deviation from the locked "
        f"phase is left ten cycles later; late settles {np.min(margins) * 1e9:.3f} ns before the falling reference "
        f"edge at worst ({len(margins)} changes); {t[-1] * 1e9:.1f} ns simulated in {bench.cpu['lock']:.0f} s of CPU")
    return {"wrong": wrong, "ratio": ratio, "drift": drift, "power": power * 1e3, "blocks": blocks,
            "late": float(np.min(margins)), "mean": mean, "turn_on": turn_on}

LOGIC_LINE = re.compile(r"^logic_mw\s*=\s*([-+0-9.eE]+)\s*$", re.M)
LOGIC_CORNER = "tt"          # the power row's corner: the logic's power runs here only
LOGIC_MINUTES = 60           # on the clock; about 3 minutes of CPU, but a side run may get a tenth of a core


def logic_power(bench):
    """The logic's power (mW): flow/synthesis_power.py, the flow's synthesis of the logic in this
    run's folder and its power with the logic bench's activity. Its lines are said; any failure raises."""
    run = os.path.join(bench.folder, "logic_power")
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    words = [sys.executable, os.path.join(ROOT, "flow", "synthesis_power.py"), run]
    try:
        done = subprocess.run([*side_priority(), *words], cwd=ROOT, capture_output=True, text=True,
                              env=environment, timeout=LOGIC_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"logic power ran over {LOGIC_MINUTES} minutes") from None
    for line in done.stdout.splitlines():
        say(f"logic power: {line}")
    if done.returncode != 0:
        raise MeasureError(f"logic power failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return logic_mw(done.stdout)



def logic_mw(text):
    """The last logic_mw line of flow/synthesis_power.py's output; none, or a negative power, fails."""
    found = LOGIC_LINE.findall(text)
    if not found:
        raise MeasureError("logic power: no 'logic_mw = number' line")
    value = float(found[-1])
    if not value > 0:
        raise MeasureError(f"logic power: {value} mW")
    return value
