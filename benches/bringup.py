"""Bring-up bench: sw/bringup.c, compiled with gcc, runs against the model in Verilator on the
design values and on a DTC too short to cover an output period."""

import argparse
import importlib.util
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(__file__))
import logic  # noqa: E402
from measure import MeasureError, emit, run_dir  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SW = os.path.join(ROOT, "sw")
FRAC = logic.FRAC_MID
GAIN_TOLERANCE = 0.10
WORKERS = 2
CFLAGS = ["-std=c11", "-O2", "-Wall", "-Wextra", "-Werror"]

# sw/bringup.h
EXIT_CODES = {
    "LOCKED": 0,
    "BUS_ERROR": 2,
    "NOT_REFUSED": 3,
    "READBACK": 4,
    "LOCK_FAIL": 5,
    "LOSS_OF_LOCK": 6,
    "DTC_RANGE": 7,
    "TIMEOUT_START": 8,
    "TIMEOUT_SEARCH": 9,
    "TIMEOUT_LOCK": 10,
    "UNEXPECTED_STATE": 11,
    "MODEL_ASSERTIONS": 12,
    "HARNESS_ERROR": 13,
}

# case: params variant and the outcome it must end in
CASES = {
    "design": ("design", "LOCKED"),
    "dtc_short": ("dtc_short", "DTC_RANGE"),
}

RESULT_FIELDS = {"band": int, "c_band": int, "step": int, "gain_codes": float, "gain_last": lambda word: int(word, 16)}
RESULT = re.compile(r"^result: (\S+)((?: \w+=\S+)*)$", re.MULTILINE)
ASSERTIONS = re.compile(r"^harness: model assertions (\S+)$", re.MULTILINE)
EXIT = re.compile(r"^harness: exit (\S+) \((\S+)\)", re.MULTILINE)


def _runner():
    """model/runner.py by path: its sources are the model build's own."""
    spec = importlib.util.spec_from_file_location("model_runner", os.path.join(ROOT, "model", "runner.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sources():
    runner = _runner()
    try:
        files = [*runner.block_sources(), *runner.logic_sources(), os.path.join(ROOT, "model", "rudnel_model.sv")]
    except runner.ModelError as error:
        raise MeasureError(str(error)) from None
    missing = [path for path in files if not os.path.isfile(path)]
    if missing:
        raise MeasureError(f"missing sources: {', '.join(missing)}")
    return files


def build(folder):
    """gcc for the bring-up code, Verilator for the model and the harness around it."""
    objects = os.path.join(folder, "obj_bringup")
    code = os.path.join(folder, "bringup.o")
    log_path = os.path.join(folder, "build.log")
    steps = [["gcc", *CFLAGS, "-c", os.path.join(SW, "bringup.c"), "-o", code],
             ["verilator", "--cc", "--exe", "--build", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
              "-Wno-style", "--top-module", "rudnel_model", "-Mdir", objects, "-CFLAGS", f"-O2 -I{SW}", "-o", "bringup",
              *sources(), os.path.join(SW, "harness.cpp"), code]]
    with open(log_path, "w") as log:
        for words in steps:
            if subprocess.run(words, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                raise MeasureError(f"{words[0]} failed: see {log_path}")
    binary = os.path.join(objects, "bringup")
    if not os.path.isfile(binary):
        raise MeasureError(f"the build left no {binary}")
    return binary


def parse(text, returncode):
    """The outcome of one run from its output and exit code.

    Returns a dict with the outcome's name, the result line's fields and the model's assertion
    count. Output that is missing, doubled or disagrees with the exit code raises MeasureError.
    """
    results = RESULT.findall(text)
    if len(results) != 1:
        raise MeasureError(f"{len(results)} result lines, one expected")
    name, fields = results[0]
    if name not in EXIT_CODES:
        raise MeasureError(f"unknown result {name}")
    outcome = {"name": name}
    for pair in fields.split():
        key, value = pair.split("=", 1)
        if key not in RESULT_FIELDS or key in outcome:
            raise MeasureError(f"result field {pair} unknown or repeated")
        try:
            outcome[key] = RESULT_FIELDS[key](value)
        except ValueError:
            raise MeasureError(f"result field {pair} is no number") from None

    counts = ASSERTIONS.findall(text)
    if len(counts) != 1 or not counts[0].isdigit():
        raise MeasureError(f"model assertion count {counts} is not one number")
    outcome["assertions"] = int(counts[0])
    if outcome["assertions"] != len(re.findall(r"^assertion:", text, re.MULTILINE)):
        raise MeasureError(f"{outcome['assertions']} assertions counted, another number printed")

    exits = EXIT.findall(text)
    if len(exits) != 1 or exits[0][0] != str(returncode) or EXIT_CODES.get(exits[0][1]) != returncode:
        raise MeasureError(f"exit line {exits} does not match exit code {returncode}")
    expected = EXIT_CODES["MODEL_ASSERTIONS"] if outcome["assertions"] else EXIT_CODES[name]
    if returncode != expected:
        raise MeasureError(f"exit code {returncode} for result {name} with {outcome['assertions']} assertions")
    return outcome


def judge(case, outcome, ideal):
    """Failed checks of one case: its outcome against the expected one, and each model assertion."""
    wanted = CASES[case][1]
    failed = []
    if outcome["name"] != wanted:
        failed.append(f"ended in {outcome['name']}, not {wanted}")
    elif wanted == "LOCKED":
        gain = outcome.get("gain_codes")
        if gain is None or "band" not in outcome:
            failed.append("locked without a band or a DTC gain reported")
        elif abs(gain / ideal - 1) > GAIN_TOLERANCE:
            failed.append(f"DTC gain {gain:.3f} codes is {100 * (gain / ideal - 1):+.1f} % from the ideal {ideal:.3f}")
    failed += [f"model assertion {i + 1} of {outcome['assertions']}" for i in range(outcome["assertions"])]
    return failed


def run_case(binary, folder, case, params_path):
    """One run; the harness bounds it by simulated time."""
    done = subprocess.run([binary, f"+params={params_path}", f"+frac={FRAC}"], capture_output=True, text=True,
                          cwd=folder)
    text = done.stdout + done.stderr
    with open(os.path.join(folder, f"{case}.log"), "w") as handle:
        handle.write(text)
    return text, done.returncode


def write_params(folder):
    """Design values and the variants, as the logic bench writes them."""
    base = os.path.join(folder, "design.json")
    subprocess.run([sys.executable, os.path.join(ROOT, "model", "design_values.py"), base], check=True,
                   stdout=subprocess.DEVNULL)
    with open(base) as handle:
        params = json.load(handle)
    paths = {}
    for name, changed in logic.variants(params).items():
        if name in {variant for variant, _ in CASES.values()}:
            paths[name] = os.path.join(folder, f"params_{name}.json")
            with open(paths[name], "w") as handle:
                json.dump(changed, handle, indent=1)
    return paths, logic.ideal_gain(params, FRAC)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--echo", action="store_true", help="print what the bring-up code printed in each case")
    options = parser.parse_args()
    folder = run_dir()
    try:
        paths, ideal = write_params(folder)
        binary = build(folder)
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {case: pool.submit(run_case, binary, folder, case, paths[variant])
                    for case, (variant, _) in CASES.items()}
            runs = {case: job.result() for case, job in jobs.items()}

        total = 0
        outcomes = {}
        for case, (text, returncode) in runs.items():
            # Signoff reads an "error:" line in a command's output as a failed run, and the short
            # DTC case must end in one, so the runs' output is printed only when asked.
            if options.echo:
                print(f"---- case {case} (exit {returncode})")
                print(text.rstrip())
            outcomes[case] = parse(text, returncode)
        print(f"ideal DTC gain {ideal:.3f} codes at F={FRAC}")
        for case, outcome in outcomes.items():
            failed = judge(case, outcome, ideal)
            total += len(failed)
            details = "".join(f", {key} {outcome[key]}" for key in ("band", "gain_codes") if key in outcome)
            print(f"case {case}: {outcome['name']}{details}, {len(failed)} failed checks (log {case}.log)")
            for line in failed:
                print(f"  FAIL {line}")
    except (MeasureError, subprocess.CalledProcessError, OSError, KeyError) as error:
        print(f"bringup bench: {error!r}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("failures", total)
    gain = outcomes["design"].get("gain_codes")
    if gain is not None:
        emit("gain_codes", gain, 5)
    emit("gain_ideal_codes", ideal, 5)
    emit("cpu_bringup_s", usage.ru_utime + usage.ru_stime, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
