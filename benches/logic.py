"""Logic bench: the reset test in Icarus, then the self-checking cases of model/logic_tb.sv in
Verilator around the real-number model, on the model's design values."""

import argparse
import copy
import glob
import importlib.util
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import reset  # noqa: E402
from measure import MeasureError, emit, run_dir  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
F_REF = 125e6
FRAC_MID = 26214
WORKERS = 2

# case name: params variant
CASES = {
    "cold_low": "design",
    "cold_mid": "design",
    "cold_high": "design",
    "search_sweep": "design",
    "band_off": "design",
    "lms_high": "design",
    "lms_low": "design",
    "lms_offset_plus": "offset_plus",
    "lms_offset_minus": "offset_minus",
    "lms_mismatch_plus": "mismatch_plus",
    "lms_mismatch_minus": "mismatch_minus",
    "dtc_range": "dtc_short",
    "frac_hop": "design",
    "frac_step": "design",
    "frac_in_search": "design",
    "temp_hold": "design",
    "temp_lose": "design",
    "apb": "design",
    "slip": "design",
}

OFFSET_S = 3e-12         # BBPD offset of the offset cases
MISMATCH = 0.03          # pump up/down mismatch of the mismatch cases
SHORT_DTC_S = 450e-12    # a DTC range below every output period
TEMP_SPAN_K = 98.0       # 27 to 125 C
HOLD_SHIFT_V = 0.15      # largest vctrl move allowed in the held ramp
LOSE_SHIFT_V = 0.7       # vctrl move that no band can follow


def variants(params):
    """The params of each variant: design values with one condition changed."""
    out = {"design": params}
    for name, offset in (("offset_plus", OFFSET_S), ("offset_minus", -OFFSET_S)):
        changed = copy.deepcopy(params)
        changed["bbpd"]["offset_s"] = offset
        out[name] = changed
    for name, mismatch in (("mismatch_plus", MISMATCH), ("mismatch_minus", -MISMATCH)):
        changed = copy.deepcopy(params)
        changed["cp"]["iup_a"] = [i * (1 + mismatch / 2) for i in params["cp"]["iup_a"]]
        changed["cp"]["idn_a"] = [i * (1 - mismatch / 2) for i in params["cp"]["idn_a"]]
        out[name] = changed
    changed = copy.deepcopy(params)
    delay = np.asarray(params["dtc"]["delay_s"], dtype=float)
    if len(delay) != 128:
        raise MeasureError(f"dtc.delay_s has {len(delay)} values, not 128")
    changed["dtc"]["delay_s"] = list(delay[0] + (delay - delay[0]) * SHORT_DTC_S / (delay[-1] - delay[0]))
    out["dtc_short"] = changed
    return out


def ideal_gain(params, frac=FRAC_MID):
    """Codes per output period from the DTC's slope over the codes the gain spans about 64."""
    try:
        return model_runner().ideal_gain(params, frac)
    except model_runner().ModelError as error:
        raise MeasureError(str(error)) from None


def model_runner():
    """model/runner.py by path: model/ holds a measure.py of its own."""
    if "model_runner" not in sys.modules:
        spec = importlib.util.spec_from_file_location("model_runner", os.path.join(ROOT, "model", "runner.py"))
        module = importlib.util.module_from_spec(spec)
        sys.modules["model_runner"] = module
        spec.loader.exec_module(module)
    return sys.modules["model_runner"]


def temperature_steps(params):
    """Temperature rises whose drift the loop holds, and one that runs past the pump's range."""
    drift = float(params["vco"]["drift_hz_per_k"])
    curve = next(b for b in params["vco"]["bands"] if b["band"] == 8)
    kvco = float(np.interp(0.6, curve["vctrl"][1:], np.diff(curve["f_osc_hz"]) / np.diff(curve["vctrl"])))
    if drift == 0 or not kvco > 0:
        raise MeasureError(f"drift {drift} Hz/K and Kvco {kvco} Hz/V give no temperature case")
    small = min(TEMP_SPAN_K, HOLD_SHIFT_V * kvco / abs(drift))
    big = LOSE_SHIFT_V * kvco / abs(drift)
    print(f"temperature cases: +{small:.1f} K moves the oscillator {drift * small / 1e6:+.1f} MHz, "
          f"+{big:.1f} K moves it {drift * big / 1e6:+.1f} MHz (Kvco {kvco / 1e6:.1f} MHz/V)")
    return small, big


def sweep(params):
    """Targets of the search sweep, the 3.66 GHz oscillator case first, each with the mask of the
    bands whose count at the preset lies within two counts (the counter's +-1 on each of a pair)
    of the nearest band's distance from the target."""
    preset = float(params["lf"]["preset_v"][1])
    counts = {}
    for curve in params["vco"]["bands"]:
        f_osc = float(np.interp(preset, curve["vctrl"], curve["f_osc_hz"]))
        counts[int(curve["band"])] = 64 * f_osc / 2 / F_REF
    if sorted(counts) != list(range(16)):
        raise MeasureError(f"vco.bands has bands {sorted(counts)}, not 0..15")
    words = [round((1.83e9 / F_REF - 14) * 65536)]
    words += [2621 + i * (49807 - 2621) // 63 + ((i * 7919) % 700 - 350 if 0 < i < 63 else 0) for i in range(64)]
    rows = []
    for word in words:
        target = 64 * (14 + word / 65536)
        distance = {band: abs(count - target) for band, count in counts.items()}
        best = min(distance.values())
        rows.append((word, sum(1 << band for band, d in distance.items() if d <= best + 2)))
    return rows


def wrong_band(params, frac=FRAC_MID):
    """The highest band whose whole tuning curve lies at least 1 % below the target, and how many
    steps it lies below the band nearest at the preset."""
    target = 2 * F_REF * (14 + frac / 65536)
    preset = float(params["lf"]["preset_v"][1])
    curves = {int(c["band"]): c for c in params["vco"]["bands"]}
    nearest = min(curves, key=lambda b: abs(np.interp(preset, curves[b]["vctrl"], curves[b]["f_osc_hz"]) - target))
    below = [b for b in curves if b < nearest and max(curves[b]["f_osc_hz"]) < 0.99 * target]
    if not below:
        raise MeasureError(f"no band lies 1 % below {target / 1e9:.4f} GHz over its whole curve")
    return max(below), nearest - max(below)


def sources(model_dir):
    """The model's block files and the logic, for one Verilator build."""
    needed = [os.path.join(model_dir, name) for name in ("rudnel_analog.sv", "params.sv", "design_values.py")]
    missing = [path for path in needed if not os.path.isfile(path)]
    if missing:
        raise MeasureError("the real-number model is missing (" + ", ".join(missing) + "): the logic bench "
                           "runs only around it")
    blocks = sorted(path for path in glob.glob(os.path.join(model_dir, "*.sv"))
                    if not path.endswith("_tb.sv") and os.path.basename(path) not in ("params.sv", "rudnel_model.sv"))
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    return [os.path.join(model_dir, "params.sv"), *blocks, *rtl, os.path.join(ROOT, "model", "logic_tb.sv")]


def build(folder, files, options=()):
    objects = os.path.join(folder, "obj_dir")
    subprocess.run(["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "-Wno-ZERODLY", *options, "--top-module", "logic_tb", "-Mdir", objects, "-o", "logic_tb", *files],
                   check=True, stdout=subprocess.DEVNULL)
    return os.path.join(objects, "logic_tb")


def failures(log_text):
    """The count the bench prints at its end; a run that never got there is an error."""
    found = re.findall(r"^failures (\d+)$", log_text, re.MULTILINE)
    if len(found) != 1 or "$finish" not in log_text:
        raise MeasureError("the case did not finish with one 'failures N' line")
    return int(found[0])


def run_case(binary, folder, name, params_path, plusargs):
    done = subprocess.run([binary, f"+case={name}", f"+params={params_path}", *plusargs],
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise MeasureError(f"case {name} exited with {done.returncode}; see {name}.log")
    return failures(log), [line for line in log.splitlines() if line.startswith("FAIL")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-dir", default=os.path.join(ROOT, "model"),
                        help="model folder; any other than the project's own gives a development run, never figures")
    parser.add_argument("--cases", nargs="*", default=list(CASES))
    options = parser.parse_args()
    own_model = os.path.realpath(options.model_dir) == os.path.realpath(os.path.join(ROOT, "model"))
    folder = run_dir()

    try:
        unknowns = reset.run(folder)
        files = sources(options.model_dir)
        base = os.path.join(folder, "design.json")
        subprocess.run([sys.executable, os.path.join(options.model_dir, "design_values.py"), base], check=True)
        with open(base) as handle:
            params = json.load(handle)
        paths = {}
        for name, changed in variants(params).items():
            paths[name] = os.path.join(folder, f"params_{name}.json")
            with open(paths[name], "w") as handle:
                json.dump(changed, handle, indent=1)
        gain = ideal_gain(params)
        small, big = temperature_steps(params)
        print(f"ideal DTC gain {gain:.2f} codes at F={FRAC_MID}")
        sweep_path = os.path.join(folder, "sweep.txt")
        with open(sweep_path, "w") as handle:
            handle.writelines(f"{word} {mask}\n" for word, mask in sweep(params))
        wrong, steps = wrong_band(params)
        print(f"band-off case: band {wrong}, {steps} steps below the nearest band at F={FRAC_MID}")
        plusargs = [f"+wrong_band={wrong}", f"+g_ideal={gain:.4f}", f"+temp_small_k={small:.4f}", f"+temp_big_k={big:.4f}",
                    f"+sweep={sweep_path}"]
        binary = build(folder, files)

        unknown = [name for name in options.cases if name not in CASES]
        if unknown:
            raise MeasureError(f"unknown cases {unknown}")
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {name: pool.submit(run_case, binary, folder, name, paths[CASES[name]], plusargs)
                    for name in options.cases}
            results = {name: job.result() for name, job in jobs.items()}
    except (MeasureError, subprocess.CalledProcessError, OSError, KeyError, StopIteration) as error:
        print(f"logic bench: {error!r}", file=sys.stderr)
        return 1

    total = 0
    for name, (count, lines) in results.items():
        total += count
        print(f"case {name}: {count} failed checks")
        for line in lines:
            print(f"  {line}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not own_model:
        print(f"development run against {options.model_dir}: {total} failed checks, "
              f"{unknowns} unknown outputs after reset; no figures")
        return 2
    emit("reset_unknowns", unknowns)
    emit("failures", total)
    emit("cpu_s", usage.ru_utime + usage.ru_stime, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
