#!/usr/bin/env python3
"""Model bench: block fits at the corner, s-domain loop and noise, then the Verilator runs."""

import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop as lp  # noqa: E402
import noise as nz  # noqa: E402
import runner  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FRAC_LOW, FRAC_MID, FRAC_HIGH = 2621, 26214, 49807
SEEDS = (1, 2)
COLD_STOP = 32e-6            # the 20 us row, its 64-cycle window and the hold after it
SPUR_STOP = 48e-6
PARALLEL = 2
MEASURE_MINUTES = 150        # the clock's guard on all block runs; each run's own bound is on its CPU time


def emit(name, value, digits=5):
    """One figure as signoff reads it; no finite value, no figure."""
    if value is None or not math.isfinite(value):
        print(f"{name}: no finite value, not printed")
        return
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def band_edge_fracs(params, v_search=0.6):
    """Fraction words whose target sits halfway between two adjacent bands at the search voltage.

    There the band search's choice is closest to a tie, and the loop locks farthest from 0.6 V.
    """
    curves = sorted(params["vco"]["bands"], key=lambda entry: entry["band"])
    centres = []
    for entry in curves:
        volts, freqs = entry["vctrl"], entry["f_osc_hz"]
        centres.append(float(_interpolate(volts, freqs, v_search)))
    words = []
    for low, high in zip(centres, centres[1:]):
        f_out = (low + high) / 4
        word = round((f_out / runner.F_REF - 14) * 65536)
        if FRAC_LOW < word < FRAC_HIGH:
            words.append(word)
    return words


def _interpolate(xs, ys, x):
    for k in range(len(xs) - 1):
        if x <= xs[k + 1] or k == len(xs) - 2:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    raise ValueError("curve with fewer than two points")


def targets(params):
    """Cold-start fraction words: both ends, the middle and every band edge inside the range."""
    return sorted({FRAC_LOW, FRAC_MID, FRAC_HIGH, *band_edge_fracs(params)})


def worst_coldstart(results):
    """The longest cold start; a run that never settles makes the figure None."""
    if not results:
        return None, None
    for result in results:
        if result["coldstart_us"] is None:
            return None, result
    slowest = max(results, key=lambda result: result["coldstart_us"])
    return slowest["coldstart_us"], slowest


def worst_gain_error(results, params):
    """The run whose settled DTC gain lies farthest from the ideal at its fraction word, and that
    distance in codes (signed); a run without a settled gain makes the figure None."""
    worst, which = None, None
    for result in results:
        if result["gain_codes"] is None:
            return None, result
        error = result["gain_codes"] - runner.ideal_gain(params, result["frac"])
        if worst is None or abs(error) > abs(worst):
            worst, which = error, result
    return worst, which


def lms_report(runs, params, assertion_lines):
    """Each run's settled gain against the ideal, and the figure lms_gain_error_codes."""
    sense = params["bbpd"].get("late_when_div_late")
    print("BBPD sense measured at this corner: late = 1 when div comes "
          + {1: "after refd", 0: "before refd"}.get(sense, f"(unreadable: {sense!r})"))
    for result in runs:
        gain = result["gain_codes"]
        print(f"LMS {result['case']} F={result['frac']} seed {result['seed']}: gain "
              + (f"{gain:.2f} codes" if gain is not None else "not settled (unlocked)")
              + f" over the last {runner.GAIN_WINDOW * 1e6:.0f} us, ideal {runner.ideal_gain(params, result['frac']):.2f}")
    error, which = worst_gain_error(runs, params)
    if error is None:
        print(f"{which['case']} F={which['frac']} seed {which['seed']} was not locked through its last "
              f"{runner.GAIN_WINDOW * 1e6:.0f} us: lms_gain_error_codes not printed")
    elif assertion_lines:
        print(f"{len(assertion_lines)} assertion failures: lms_gain_error_codes not printed")
    else:
        print(f"largest LMS gain error {error:+.2f} codes ({which['case']} F={which['frac']} seed {which['seed']})")
        emit("lms_gain_error_codes", abs(error), 4)


def measure_blocks(folder):
    """model/measure.py at the corner; returns the params path or raises."""
    path = os.path.join(folder, "params.json")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "measure.py"), "--out", path],
                          capture_output=True, text=True, timeout=MEASURE_MINUTES * 60)
    sys.stdout.write(done.stdout)
    if done.returncode != 0 or not os.path.isfile(path):
        raise runner.ModelError(f"block measurements failed: {done.stderr.strip()[-600:]}")
    return path


def main():
    # the model bench runs at signoff's priority; the loop bench, which sets the sign-off's length,
    # runs above it (benches/loop.py, BENCH_NICE)
    start = time.process_time()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model bench: SIGNOFF_DIR is not set: run through signoff", file=sys.stderr)
        return 1
    # the model's build needs no block figure: it compiles beside the block measurements
    builder = ThreadPoolExecutor(1)
    build_job = builder.submit(runner.build, os.path.join(folder, "verilator"))
    try:
        params_path = measure_blocks(folder)
        params = lp.load(params_path)
    except (runner.ModelError, lp.LoopError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model bench: {error}; no figure printed", file=sys.stderr)
        return 1
    failed = []

    # s-domain loop at the three frequencies of the rows
    try:
        summary = lp.analyse(params)
        lp.report(summary)
        emit("bw_mhz", summary["bw_hz"] / 1e6)
        emit("pm_deg", summary["pm_deg"])
    except (lp.LoopError, KeyError, ValueError) as error:
        print(f"loop: {error!r}; bw_mhz and pm_deg not printed")
        failed.append("loop")

    # noise budget, an estimate
    try:
        result = nz.analyse(params)
        nz.report(result)
        emit("jitter_ps", result["jitter_s"] * 1e12)
        emit("supply_jitter_ps", result["supply_jitter_s"] * 1e12)
    except (lp.LoopError, KeyError, ValueError) as error:
        print(f"noise: {error!r}; jitter_ps and supply_jitter_ps not printed")
        failed.append("noise")

    # Verilator runs
    try:
        binary = build_job.result()
        words = targets(params)
        jobs = [(word, seed) for word in words for seed in SEEDS]
        with ThreadPoolExecutor(PARALLEL) as pool:
            spur_job = pool.submit(runner.run, params_path, "spur", os.path.join(folder, "verilator"),
                                   frac=runner.SPUR_FRAC, stop_s=SPUR_STOP, binary=binary)
            cold_jobs = [pool.submit(runner.run, params_path, "coldstart", os.path.join(folder, "verilator"),
                                     seed=seed, frac=word, stop_s=COLD_STOP, binary=binary) for word, seed in jobs]
            colds = [job.result() for job in cold_jobs]
            spur = spur_job.result()
    except (runner.ModelError, OSError) as error:
        print(f"model runs: {error}; coldstart_us and frac_spur_dbc not printed")
        failed.append("runs")
        colds, spur = [], None

    assertion_lines = [line for result in colds + ([spur] if spur else []) for line in result["failures"]]
    for result in colds:
        print(f"cold start F={result['frac']} ({runner.target_out(result['frac']) / 1e9:.5f} GHz) seed {result['seed']}: "
              + (f"{result['coldstart_us']:.2f} us" if result["coldstart_us"] is not None else "never within 10 ppm")
              + f", locked at {result['locked_us']} us, band {result['band']}, vctrl {result['vctrl_v']:.3f} V, "
              f"last window {result['last_ppm']:+.2f} ppm, {len(result['failures'])} assertion failures")
    for line in assertion_lines[:20]:
        print(line)
    if colds:
        worst, which = worst_coldstart(colds)
        if assertion_lines:
            print(f"{len(assertion_lines)} assertion failures: coldstart_us not printed")
        elif worst is None:
            print(f"cold start F={which['frac']} seed {which['seed']} never stayed within 10 ppm: coldstart_us not printed")
        else:
            print(f"worst cold start F={which['frac']} seed {which['seed']}")
            emit("coldstart_us", worst)
        emit("assertion_failures", len(assertion_lines))

        # bandwidth and margin over the cold-start targets
        try:
            points = [lp.loop_at(params, runner.target_out(word)) for word in sorted({r["frac"] for r in colds})]
            emit("bw_sweep_min_mhz", min(p["bw_hz"] for p in points) / 1e6)
            emit("bw_sweep_max_mhz", max(p["bw_hz"] for p in points) / 1e6)
            emit("pm_sweep_min_deg", min(p["pm_deg"] for p in points))
        except (lp.LoopError, KeyError, ValueError) as error:
            print(f"loop over the cold-start targets: {error!r}")
    # LMS's gain against the ideal: the BBPD's measured sense drives the shipped lms.sv here
    runs = colds + ([spur] if spur else [])
    if runs:
        try:
            lms_report(runs, params, assertion_lines)
        except runner.ModelError as error:
            print(f"LMS gain: {error}; lms_gain_error_codes not printed")
    if spur is not None:
        print(f"fractional spur at F={runner.SPUR_FRAC}: {spur['spur_dbc']:.1f} dBc at "
              f"{spur['spur_offset_hz'] / 1e6:.3f} MHz, locked at {spur['locked_us']} us, {len(spur['failures'])} "
              "assertion failures")
        if spur["locked"] and not spur["failures"]:
            emit("frac_spur_dbc", spur["spur_dbc"], 4)
        else:
            print("the spur run did not end in lock: frac_spur_dbc not printed")

    children = os.times()
    emit("cpu_s", time.process_time() - start + children.children_user + children.children_system, 4)
    # a failed step leaves its own figures out (their rows fail) and says why above; the other
    # figures stand, so only the block measurements, which every figure needs, fail the bench
    return 0


if __name__ == "__main__":
    sys.exit(main())
