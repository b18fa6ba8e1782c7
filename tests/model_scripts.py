"""model/ scripts loaded by path for the tests: benches/ holds scripts of the same names."""

import importlib.util
import os
import subprocess
import sys

MODEL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model")


def load(name, file):
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, os.path.join(MODEL, file))
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


def block_binary(folder, block, top):
    """One block model with params.sv and its test top from tests/cases, built by Verilator into
    folder; returns the binary's path. A failed build raises."""
    root = os.path.dirname(MODEL)
    sources = [os.path.join(MODEL, "params.sv"), os.path.join(MODEL, f"{block}.sv"),
               os.path.join(root, "tests", "cases", f"{top}.sv")]
    subprocess.run(["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
                    "-Wno-style", "--top-module", top, "-Mdir", os.path.join(str(folder), "obj"), *sources],
                   check=True, capture_output=True)
    return os.path.join(str(folder), "obj", f"V{top}")
