#!/usr/bin/env python3
"""Verilator builds and runs of the real-number model: cold start, fractional spur, phase step."""

import glob
import json
import math
import os
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
RTL = os.path.join(ROOT, "rtl")

F_REF = 125e6
T_REF = 1 / F_REF
WINDOW = 64                  # reference cycles of the cold-start average
PPM = 10.0
HOLD_AFTER = 4e-6            # a cold start must stay within PPM this long before the run ends
GAIN_WINDOW = 4e-6           # LMS's gain is averaged over the run's last 4 us, 500 updates
RESET_RELEASE = 100e-9       # model_tb releases reset here
SPUR_FRAC = 32768 + 1024     # ratio 14.5 + 1/64
SPUR_PERIODS = 16            # accumulator periods (64 reference cycles each) in the spur window
STEP_ALIGN = 6               # step_tb: reference cycles before its one alignment move
# guards against a hung build or run, on the clock: the CI machine runs some 20 one-thread
# processes on 8 cores, where a run takes three times its CPU time; signoff's bench time-out
# bounds the whole
BUILD_MINUTES = 60
RUN_MINUTES = 40


class ModelError(Exception):
    """A build or run of the model failed, or its output is missing or garbled."""


def block_sources():
    """The block models, params reader first, without the benches' tops."""
    blocks = sorted(path for path in glob.glob(os.path.join(MODEL, "*.sv"))
                    if not path.endswith("_tb.sv") and os.path.basename(path) not in ("params.sv", "rudnel_model.sv"))
    return [os.path.join(MODEL, "params.sv"), *blocks]


def logic_sources():
    """The control logic, top rtl/ctrl.sv."""
    if not os.path.isfile(os.path.join(RTL, "ctrl.sv")):
        raise ModelError("rtl/ctrl.sv is missing: the model runs need the control logic")
    return sorted(glob.glob(os.path.join(RTL, "*.sv")))


def build(folder, top="model_tb"):
    """Build one testbench top into folder (once per folder); returns the binary's path."""
    binary = os.path.join(folder, f"obj_{top}", f"V{top}")
    if os.path.isfile(binary):
        return binary
    if top == "model_tb":
        logic = logic_sources()
        sources = [*block_sources(), *logic, os.path.join(MODEL, "rudnel_model.sv"), os.path.join(MODEL, "model_tb.sv")]
    elif top == "step_tb":
        sources = [*block_sources(), os.path.join(RTL, "accum.sv"), os.path.join(MODEL, "step_tb.sv")]
    else:
        raise ModelError(f"unknown testbench top {top}")
    missing = [path for path in sources if not os.path.isfile(path)]
    if missing:
        raise ModelError(f"missing sources: {', '.join(missing)}")
    os.makedirs(folder, exist_ok=True)
    words = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
             "--top-module", top, "-Mdir", os.path.join(folder, f"obj_{top}"), *sources]
    log = os.path.join(folder, f"build_{top}.log")
    with open(log, "w") as handle:
        try:
            done = subprocess.run(words, stdout=handle, stderr=subprocess.STDOUT, timeout=BUILD_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise ModelError(f"verilator build of {top} ran over {BUILD_MINUTES} minutes") from None
    if done.returncode != 0 or not os.path.isfile(binary):
        tail = open(log, errors="replace").read()[-600:]
        raise ModelError(f"verilator build of {top} failed (see {log}): {tail}")
    return binary


def execute(binary, plusargs, folder, name):
    """Run a built model; the log is kept in folder. Any error line or exit code fails the run."""
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        try:
            done = subprocess.run([binary, *plusargs], stdout=handle, stderr=subprocess.STDOUT, cwd=folder,
                                  timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name}: the model ran over {RUN_MINUTES} minutes") from None
    text = open(log, errors="replace").read()
    bad = [line for line in text.splitlines() if line.startswith(("%Error", "%Fatal", "%Warning")) or "params:" in line]
    if done.returncode != 0 or bad:
        raise ModelError(f"{name}: model run failed (exit {done.returncode}): {' | '.join(bad[:3]) or text[-300:]}")
    return text


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---- records -----------------------------------------------------------------------------------

def read_records(path, columns):
    """Whitespace table with a header line naming the given columns; returns a dict of arrays."""
    try:
        table = _waveforms().read_table(path)
    except Exception as error:
        raise ModelError(str(error)) from None
    if list(table)[:len(columns)] != list(columns):
        raise ModelError(f"{path}: header {list(table)} is not {list(columns)}")
    return table


def _waveforms():
    """benches/measure.py by path: model/ holds a script of the same name."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("bench_waveforms", os.path.join(ROOT, "benches", "measure.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def target_out(frac):
    """Output frequency (after the divide-by-2) that a fraction word asks for."""
    return F_REF * (14 + frac / 65536)


def ideal_gain(params, frac):
    """DTC codes per output period at a fraction word: the period over the DTC's slope, fitted
    over the codes that the gain spans about the centre code 64."""
    delay = np.asarray(params["dtc"]["delay_s"], dtype=float)
    period = 1 / target_out(frac)
    if len(delay) != 128 or not delay[-1] > delay[0]:
        raise ModelError("dtc.delay_s is not 128 delays that rise with the code")
    gain = period / ((delay[-1] - delay[0]) / 127)
    for _ in range(3):
        low, high = max(0, int(64 - gain / 2)), min(127, int(64 + gain / 2))
        codes = np.arange(low, high + 1)
        slope = np.polyfit(codes, delay[low:high + 1], 1)[0]
        if not slope > 0:
            raise ModelError("dtc.delay_s does not rise with the code")
        gain = period / slope
    return gain


def settled_gain(times, gains, locked, window=GAIN_WINDOW):
    """Mean DTC gain (codes) over the run's last window; None unless the loop stayed locked
    through it. times, gains and locked are the records' columns."""
    times = np.asarray(times, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(times) == 0 or len(gains) != len(times) or len(locked) != len(times):
        raise ModelError("the gain records are empty or of unequal lengths")
    if times[-1] - times[0] < window:
        raise ModelError(f"{(times[-1] - times[0]) * 1e6:.2f} us of records, {window * 1e6:.1f} us needed for the gain")
    inside = times > times[-1] - window
    if not np.all(np.asarray(locked, dtype=float)[inside] > 0):
        return None
    return float(np.mean(gains[inside]))


def window_errors_ppm(times, cycles, target, window=WINDOW):
    """Mean output frequency over each span of window reference cycles, as ppm from target.

    Returns (end time of each span, error in ppm).
    """
    times = np.asarray(times, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if len(times) <= window:
        raise ModelError(f"{len(times)} reference cycles, more than {window} needed")
    span = times[window:] - times[:-window]
    freq = (cycles[window:] - cycles[:-window]) / span
    return times[window:], (freq / target - 1) * 1e6


def settle_time(ends, errors, limit=PPM, hold=HOLD_AFTER):
    """End of the first span from which every later span lies within limit; None if that never
    happens or holds for less than hold before the run ends."""
    ends = np.asarray(ends, dtype=float)
    outside = np.nonzero(np.abs(np.asarray(errors, dtype=float)) > limit)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first >= len(ends) or ends[-1] - ends[first] < hold:
        return None
    return float(ends[first])


def spur_dbc(edges, out_freq, per_period, periods):
    """Largest fractional spur in dBc from ck2 rising-edge times.

    The time-interval error of the edges is taken over exactly `periods` accumulator patterns of
    `per_period` edges each, so every spur falls on a bin. Bins at multiples of the reference (the
    reference spur and its harmonics) are left out. A tone of a ps peak in the error is a phase
    tone of 2 pi f a rad peak, whose sidebands lie 20 log10(2 pi f a / 2) below the carrier.
    Returns (dBc, offset frequency in Hz).
    """
    edges = np.asarray(edges, dtype=float)
    count = per_period * periods
    if len(edges) < count:
        raise ModelError(f"{len(edges)} ck2 edges, {count} needed for the spur")
    edges = edges[-count:]
    index = np.arange(count)
    slope, intercept = np.polyfit(index, edges, 1)
    error = edges - (intercept + slope * index)
    spectrum = np.abs(np.fft.rfft(error)) * 2 / count
    bins = np.arange(len(spectrum))
    # spur m of the pattern sits at bin m * periods; the reference at multiples of periods * per_period / reference cycles
    candidates = [b for b in bins[1:] if b % periods == 0]
    reference_bins = set()
    cycles_per_period = 64
    for b in candidates:
        m = b // periods
        if m % cycles_per_period == 0:
            reference_bins.add(b)
    candidates = [b for b in candidates if b not in reference_bins]
    if not candidates:
        raise ModelError("no fractional spur bins")
    worst = max(candidates, key=lambda b: spectrum[b])
    theta = 2 * math.pi * out_freq * spectrum[worst]
    if theta <= 0:
        return -math.inf, worst / count * out_freq
    return 20 * math.log10(theta / 2), worst / count * out_freq


# ---- runs --------------------------------------------------------------------------------------

def run(params_path, case, outdir, seed=1, frac=26214, stop_s=30e-6, binary=None):
    """One model run. Cases: "coldstart" (figure coldstart_us) and "spur" (figure spur_dbc)."""
    if case not in ("coldstart", "spur"):
        raise ModelError(f"unknown case {case}")
    os.makedirs(outdir, exist_ok=True)
    binary = binary or build(outdir)
    name = f"{case}_{frac}_{seed}"
    records = os.path.join(outdir, f"{name}.txt")
    plusargs = [f"+params={params_path}", f"+frac={frac}", f"+stop_s={stop_s:.6g}", f"+records={records}",
                f"+seed={seed}", f"+ref_start_s={1e-9 + (seed * 0.618034 % 1) * T_REF:.6g}"]
    edges_path = None
    if case == "spur":
        per_period = round(64 * (14 + frac / 65536))
        if abs(per_period - 64 * (14 + frac / 65536)) > 1e-9:
            raise ModelError(f"fraction {frac} does not repeat in 64 reference cycles")
        edges_path = os.path.join(outdir, f"{name}_edges.txt")
        from_s = stop_s - (SPUR_PERIODS * 64 + 40) * T_REF
        plusargs += [f"+edges={edges_path}", f"+edges_from_s={from_s:.6g}"]
    text = execute(binary, plusargs, outdir, name)
    failures = [line for line in text.splitlines() if line.startswith("assertion:")]
    data = read_records(records, ["time_s", "out_cycles", "vctrl_v", "band", "code", "locked", "error_s", "pairs",
                                  "gain_codes"])
    result = {"case": case, "frac": frac, "seed": seed, "failures": failures,
              "band": int(data["band"][-1]), "vctrl_v": float(data["vctrl_v"][-1]),
              "locked": bool(data["locked"][-1]),
              "gain_codes": settled_gain(data["time_s"], data["gain_codes"], data["locked"])}
    locked_at = np.nonzero(data["locked"] > 0)[0]
    result["locked_us"] = float(data["time_s"][locked_at[0]] * 1e6) if len(locked_at) else None
    ends, errors = window_errors_ppm(data["time_s"], data["out_cycles"], target_out(frac))
    settled = settle_time(ends, errors)
    result["coldstart_us"] = None if settled is None else (settled - RESET_RELEASE) * 1e6
    result["last_ppm"] = float(errors[-1])
    if case == "spur":
        edges = read_records_single(edges_path)
        result["spur_dbc"], result["spur_offset_hz"] = spur_dbc(edges, target_out(frac), per_period, SPUR_PERIODS)
    return result


def read_records_single(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    try:
        values = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: garbled or empty")
    return values


def phase_step(params_path, step_s=100e-12, frac=26214, cycles=400, band=7, vlock=0.6, gain=23552, icp=4,
               step_cycle=200, outdir=None, seed=1):
    """Per-reference-cycle phase errors div - refd (s) of a run started in lock with LMS off.

    The accumulator alone drives the models at the given band, pump code and DTC gain word, with
    the filter started at vlock. Cycle 0 is the first PFD comparison; from cycle step_cycle on the
    reference comes step_s earlier.
    """
    outdir = outdir or os.path.join(os.environ.get("SIGNOFF_DIR", os.getcwd()), "model_step")
    os.makedirs(outdir, exist_ok=True)
    binary = build(outdir, "step_tb")
    records = os.path.join(outdir, f"step_{frac}_{band}.txt")
    plusargs = [f"+params={params_path}", f"+frac={frac}", f"+gain={gain}", f"+band={band}", f"+icp={icp}",
                f"+lf_start_v={vlock:.6f}", f"+cycles={cycles}", f"+records={records}", f"+seed={seed}",
                f"+ref_step_s={step_s:.6g}", f"+ref_step_cycle={step_cycle + STEP_ALIGN + 1}"]
    execute(binary, plusargs, outdir, f"step_{frac}_{band}")
    data = read_records(records, ["cycle", "time_s", "error_s", "vctrl_v", "code"])
    if len(data["cycle"]) != cycles:
        raise ModelError(f"phase step: {len(data['cycle'])} cycles recorded, {cycles} asked")
    return [float(value) for value in data["error_s"]]


def main():
    import argparse
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("case", choices=["coldstart", "spur", "step"])
    parser.add_argument("--frac", type=int, default=26214)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--stop-us", type=float, default=30)
    parser.add_argument("--out", default="build/model_run")
    options = parser.parse_args()
    try:
        if options.case == "step":
            errors = phase_step(os.path.abspath(options.params), frac=options.frac, outdir=options.out)
            print(" ".join(f"{error * 1e12:.2f}" for error in errors))
        else:
            print(json.dumps(run(os.path.abspath(options.params), options.case, options.out, seed=options.seed,
                                 frac=options.frac, stop_s=options.stop_us * 1e-6), indent=1))
    except ModelError as error:
        print(f"model run failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
