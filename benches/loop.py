#!/usr/bin/env python3
"""Closed-loop bench: stand-in fits at the corner, the settling run, ten transistor cycles."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as wv  # noqa: E402
from measure import MeasureError  # noqa: E402

trapezoid = getattr(np, "trapezoid", None) or np.trapz

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
STANDIN = os.path.join(BENCHES, "standin")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

F_REF = 125e6
T_REF = 1 / F_REF
FRAC = 26214                 # 1.8 GHz output, N = 28.8
WINDOW = 20e-12              # settled: |phase error| within this
HOLD = 1e-6                  # for at least this long
SETTLE_OFFSET = 300e-12      # div lags refd by this at the first compared edges
LOCK_OFFSET = 50e-12         # phase step of the reference before the ten transistor cycles
LOCKED_CYCLES = 10           # transistor cycles in lock before that step: two of each residue phase
TURN_ON_CYCLES = 30          # cycles before those, while the pump and its bias settle after the PFD turns on
TURN_ON_LIMIT = 200          # LOOP_TURN_ON (make loop TURN_ON=N) runs more of them, outside CI
PHASES = 5                   # residue phases of FRAC = 26214 (0.4 of a period a division)
STEP = 100e-12               # reference step of the settling run after its hold, later
PRE_STEP_CYCLES = 100        # the model's locked cycles before the same step; the last ten are its baseline
STEP_COMPARED = 125          # cycles compared with the model after it, the first microsecond
STEP_CYCLES = STEP_COMPARED + 5
SLIP_JUMP = 250e-12          # a cycle-to-cycle change of the phase error above this is a divider slip
TOP_STEPS = 5                # Newton steps of the lock point on the top deck (v1's start level moves vctrl's mean too)
TOP_SPAN = 20e-9             # each such run, PFD off
TOP_MEASURED = 10e-9         # its last part, measured
WORKERS = 3                  # one-thread ngspice runs side by side
# Runs off the bench's critical path (fits, lock point, settling run, top-deck lock point, ten
# cycles) go at a lower priority, so that on a loaded machine the CPU goes first to the chain that
# sets the bench's length; a run's figures do not depend on its priority
SIDE_RUNS = ("dtc", "pump", "filter", "pump_pulse")
SIDE_NICE = 5
# make signoff starts signoff SIGNOFF_NICE steps down (the Makefile); the loop bench, whose two
# chains (fits, top-deck lock point, ten cycles; fits, settling run) set the sign-off's length,
# takes back the normal priority where the system lets it (as root), and its side runs go SIDE_NICE
# below that
BENCH_NICE = 0
PRE_ROLL = 10e-9             # PFD off while the tank and dividers start
KICK_WINDOW = (4e-9, 10e-9)  # all-transistor decks: vctrl's mean here, after the tank's start, before the PFD turns on
KICK_TOLERANCE = 2e-3        # the filter's start level and vctrl's mean after the tank's start agree within this
LATEST = 5.1e-6              # the settling run ends here, settled or not (a 4 us settle and its hold)
V_PRESET = 0.6               # band search and preset point
TUNING_PARTS = [[0.40, 0.50], [0.60, 0.70], [0.80]]   # levels of each parallel tuning run
SLOT = 6e-9                  # band sweep, per band; the last half is measured
FIRST_SLOT = 12e-9           # first band, from the warm state of a neighbour
HOLD_FIRST = 40e-9           # tuning fit, first level
HOLD_LEVEL = 30e-9           # later levels; the last 20 ns are measured
MEASURED = 20e-9
RAMP = 1.5e-9
# The oscillator's tail-gate filter, varactor gate feeds and replica bias settle over 100-300 ns.
# A warm-up run of the tank at constant vctrl reads their running averages; later transistor runs
# start from them (.ic), with the tank and the varactor gates kicked apart by KICK so that the
# coupling capacitors start at their running voltages.
WARM = 300e-9
WARM_AGAIN = 150e-9
WARM_BAND = 8
WARM_AVERAGE = 30e-9
KICK = 0.2
WARM_STEP = 100e-9           # each Newton step of the lock point
LOCK_STEPS = 3
LOCK_PPM = 30                # the ten cycles start with the tank this close to the target
LOCK_FAR_PPM = 1000          # the stand-in's curve is shifted onto a warm tank no farther off than this
SLOW_NODES = ("vbpf", "vrep", "vbl", "gvhp", "gvlp", "gvhn", "gvln")
STANDIN_LEAD = 2e-12         # the stand-in oscillator's landing lead past a crossing (1 ps) and its bridge's delay
MMD_START = 4                # start state of the stand-in divider: div low, ten ck2 edges to go
DTC_CODES = [64, 64, 0, 32, 48, 64, 80, 96, 127]
DTC_FIT = (32, 96)           # codes of the gain fit
DRIVER_RISE = 50e-12         # dac_bridge edge into the kit cells
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"no such vector|could not find|unknown subckt|cannot open|doAnalyses:|simulation interrupted",
                    re.I | re.M)
# The Icarus shim reports when ngspice backs up a time step after the Verilog side has advanced;
# the Verilog side then runs that far ahead for the events that follow (the shim's own notes call a
# reversal under one analog step legitimate). Such lines are parsed and judged, not ignored.
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$", re.M)
# a "stop when" condition ends the run on purpose; ngspice then reports the analysis as interrupted
STOPPED = re.compile(r"condition met: stop[^\n]*\n(\s*doAnalyses:[^\n]*\n)?\s*(tran simulation interrupted\n)?")
LARGEST_REVERSAL = 10e-12


# ---- measurement, shared with the tests ------------------------------------------------------

def target_vco(frac=FRAC):
    """Oscillator frequency the accumulator word asks for."""
    return F_REF * 2 * (14 + frac / 65536)


def oscillator_edges(time, outp, outn):
    """Rising zero crossings of the differential tank voltage."""
    return wv.crossings(time, np.asarray(outp) - np.asarray(outn), 0.0, "rise")


def window_frequency(edges, start, stop):
    """Mean frequency of the edges inside [start, stop]; needs three."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"only {len(inside)} edges in {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def pair_errors(refd_edges, div_edges, start, period=T_REF):
    """Phase error div - refd of each refd edge after start, with the div edge within half a period.

    Returns (times of the refd edges, errors). A refd edge with no div edge near it, or a div edge
    claimed twice, means the loop slipped or an edge is missing: that is an error, not a figure.
    """
    refd = np.asarray(refd_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    refd = refd[refd > start]
    if len(refd) == 0 or len(div) == 0:
        raise MeasureError("no refd or div edges after the loop closed")
    times, errors, used = [], [], set()
    for edge in refd:
        nearest = int(np.argmin(np.abs(div - edge)))
        error = div[nearest] - edge
        if abs(error) >= period / 2:
            if edge > div[-1]:
                break              # run ended before this div edge
            raise MeasureError(f"refd edge at {edge * 1e9:.3f} ns has no div edge within half a period")
        if nearest in used:
            raise MeasureError(f"div edge at {div[nearest] * 1e9:.3f} ns pairs with two refd edges")
        used.add(nearest)
        times.append(edge)
        errors.append(error)
    if not errors:
        raise MeasureError("no compared edge pairs")
    return np.array(times), np.array(errors)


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


def levels_before(edges, time, value, threshold, lead=0.3e-9):
    """Logic level of a signal shortly before each edge."""
    sampled = np.interp(np.asarray(edges) - lead, time, value)
    return (sampled > threshold).astype(int)


def count_errors(osc_edges, div_edges, mods):
    """Divisions whose oscillator cycle count is not 2 x (14 + mod) for the mod read at its first edge."""
    osc = np.asarray(osc_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if len(div) < 2 or len(mods) < len(div) - 1:
        raise MeasureError("too few div edges or mod samples to count")
    wrong = 0
    for index in range(len(div) - 1):
        cycles = int(np.count_nonzero((osc >= div[index]) & (osc < div[index + 1])))
        if cycles != 2 * (14 + int(mods[index])):
            wrong += 1
    return wrong


def error_ratio(errors, cycles=10):
    """|phase error| after the given number of cycles over |phase error| at the start."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < cycles + 1:
        raise MeasureError(f"{len(errors)} compared edges, {cycles + 1} needed")
    if errors[0] == 0:
        raise MeasureError("the start error is zero, so no ratio")
    return abs(errors[cycles]) / abs(errors[0])


def accumulator(frac, gain, edges, read_at_edge=True, offset=0):
    """The accumulator of rtl/accum.sv: (mod, code) after each of the given number of div edges."""
    residue, out = 0, []
    for _ in range(edges):
        total = residue + frac
        carry, following = total >> 16, total & 0xFFFF
        source = residue if read_at_edge else following
        product = gain * (32768 - source)
        code = 64 + ((product + (1 << 23)) >> 24) + offset
        out.append((carry, min(max(code, 0), 127)))
        residue = following
    return out


def mmd_states(length_low=14):
    """Rows of the XSPICE d_state file of the stand-in 14/15 divider, and its start state.

    States 0..13 count a division of 14 ck2 periods and 14..28 one of 15; div (output div_n
    low) is high in the first four states of each. On the ck2 edge that ends a division the
    machine reads mod and enters the first state of a 14 or a 15. The machine starts in state
    MMD_START of a 14, with div low, so the first div edge comes at the tenth ck2 edge.
    """
    def state(length, count):
        return count if length == length_low else length_low + count
    rows = []
    for length in (length_low, length_low + 1):
        for count in range(length):
            level = "0s" if count < 4 else "1s"
            for mod in (0, 1):
                following = (state(length, count + 1) if count + 1 < length
                             else state(length_low + mod, 0))
                rows.append(f"{state(length, count)} {level} {mod} -> {following}")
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


def fit_tuning(volts, freqs, v0=V_PRESET, degree=3):
    """Coefficients (f0, k1, k2, k3) of f = f0 + k1 x + k2 x^2 + k3 x^3, x = v - v0."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if len(volts) <= degree or np.any(np.diff(freqs) <= 0):
        raise MeasureError("tuning points too few or not rising with vctrl")
    coefficients = np.polyfit(volts - v0, freqs, degree)[::-1]
    return [*coefficients, *[0.0] * (3 - degree)]


def solve_tuning(coefficients, frequency, v0=V_PRESET, low=0.2, high=1.0):
    """Control voltage at which the fitted curve gives the frequency (bisection)."""
    def curve(volts):
        x = volts - v0
        return coefficients[0] + x * (coefficients[1] + x * (coefficients[2] + x * coefficients[3]))
    if not curve(low) <= frequency <= curve(high):
        raise MeasureError(f"{frequency / 1e9:.4f} GHz lies outside the fitted curve of {low}..{high} V")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if curve(middle) < frequency else (low, middle)
    return (low + high) / 2


def delay_after(edges, causes, modulo):
    """Median delay from the latest cause before each edge, folded into one period."""
    causes = np.asarray(causes, dtype=float)
    delays = []
    for edge in edges:
        before = causes[causes < edge]
        if len(before):
            delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no edge has a cause before it")
    return float(np.median(delays)) % modulo


# ---- running ngspice -----------------------------------------------------------------------

class Bench:
    """The run folder, its start-up file and compiled stand-ins, and the decks run in it."""

    def __init__(self):
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.kit = os.environ["PDK_ROOT"]
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set: run through signoff") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: no such file")
        self.cpu = {}
        self.reversals = {}

    def prepare(self):
        lines = [line.replace("$PDK_ROOT", self.kit).replace("$PDK", "ihp-sg13g2")
                 for line in open(os.path.join(self.kit, KIT_SPICEINIT)) if line.startswith("osdi")]
        for module in ("oscillator", "landing", "pumpwatch", "edgewatch"):
            osdi = os.path.join(self.folder, f"{module}.osdi")
            self.command(["openvaf", os.path.join(STANDIN, f"{module}.va"), "-o", osdi], "openvaf")
            lines.append(f"osdi '{osdi}'")
        lines += ["set num_threads=1", "set ng_nomodcheck"]
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def verilog(self, top, parameters, files, output=None):
        sources = [os.path.join(ROOT, "rtl", "accum.sv")] + [os.path.join(STANDIN, name) for name in files]
        flags = [f"-P{top}.{name}={value}" for name, value in parameters]
        self.command(["iverilog", "-g2012", "-s", top, *flags, "-o",
                      os.path.join(self.folder, f"{output or top}.vvp"), *sources], "iverilog")

    def command(self, words, name):
        done = subprocess.run(words, cwd=self.folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasureError(f"{name} failed: {(done.stdout + done.stderr).strip()[-400:]}")

    def includes(self, top=None):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {os.path.join(ROOT, 'spice', name)}" for name in ("coil.spice", "dtc.spice", "mmd.spice")]
        lines.append(f".include {top or os.path.join(ROOT, 'spice', 'rudnel.spice')}")
        lines.append(f".include {os.path.join(self.kit, STDCELLS)}")
        return "\n".join(lines)

    def metered_top(self):
        """A copy of the top in the run folder with a 0 V meter in each block's vdda pin; its path."""
        path = os.path.join(self.folder, "rudnel_metered.spice")
        if not os.path.isfile(path):
            text, blocks = meter_blocks(open(os.path.join(ROOT, "spice", "rudnel.spice")).read())
            with open(path, "w") as handle:
                handle.write(text)
            self.blocks = blocks
        return path

    def run(self, name, template, values, minutes=40, stops=False, metered=False):
        """Fill a deck template, run it in the folder, return the log; any failure raises.

        minutes bounds the run's CPU time, not the clock's: side by side on a loaded machine a run
        may take three times its CPU time, and signoff's time-out of the bench bounds the whole.
        """
        text = open(os.path.join(BENCHES, template)).read()
        values = {"INCLUDES": self.includes(self.metered_top() if metered else None), "NAME": name, **values}
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_0-9]+@", text)
        if left:
            raise MeasureError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=self.folder, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
        # runs go side by side, so each one's CPU comes from its own wait4, not from the children's total
        with open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            process = subprocess.Popen([*side_priority(name in SIDE_RUNS), "ngspice", "-b", deck], cwd=self.folder,
                                       stdout=log, stderr=subprocess.STDOUT, env=environment)
            usage = None
            while usage is None:
                pid, status, used = os.wait4(process.pid, os.WNOHANG)
                if pid == process.pid:
                    usage, code = used, os.waitstatus_to_exitcode(status)
                    process.returncode = code
                    break
                spent = wv.process_cpu_seconds(process.pid)
                if spent is not None and spent > minutes * 60:
                    process.kill()
                    os.wait4(process.pid, 0)
                    raise MeasureError(f"{name}: ngspice used over {minutes} minutes of CPU")
                time.sleep(0.5)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = open(os.path.join(self.folder, f"{name}.log"), errors="replace").read().replace("\r", "\n")
        self.reversals[name] = reversals(text)
        judged = REVERSAL.sub("", text)
        if stops:
            judged = STOPPED.sub("", judged, count=1)
        found = ERRORS.search(judged)
        if process.returncode != 0 or found:
            cause = found.group(0) if found else f"exit code {process.returncode}"
            raise MeasureError(f"{name}: ngspice failed ({cause}); see {name}.log")
        return text

    def table(self, name):
        return wv.read_table(os.path.join(self.folder, name))


BLOCKS = ("rx", "dtc", "pfd", "bbpd", "bias", "cp", "lf", "vco", "div2", "mmd", "obuf", "fcnt")
METERS = tuple(f"i(v.xtop.vmeter_{block})" for block in BLOCKS)
METERED = re.compile(r"^(x(\w+))(\s.*\s)vdda(\s+vssa\s+\w+\s*)$")


def meter_blocks(text):
    """The top's text with each block instance's vdda pin on a net of its own behind a 0 V source.

    Returns that text and the blocks metered, in order; the meters are v.xtop.vmeter_BLOCK in a
    deck whose top instance is xtop. A top without .subckt rudnel, or with no block on vdda, fails.
    """
    lines, blocks, inside = [], [], False
    for line in text.splitlines():
        if line.lower().startswith(".subckt rudnel "):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        match = METERED.match(line) if inside else None
        if match:
            instance, block = match.group(1), match.group(2)
            lines.append(f"{instance}{match.group(3)}vdda_{block}{match.group(4)}")
            lines.append(f"vmeter_{block} vdda vdda_{block} 0")
            blocks.append(block)
        else:
            lines.append(line)
    if not blocks:
        raise MeasureError("the top has no .subckt rudnel with blocks on vdda to meter")
    return "\n".join(lines) + "\n", blocks


def reversals(text):
    """(time, size) of each time reversal the Icarus shim reports; a reversal forward in time is garbled."""
    found = []
    for match in REVERSAL.finditer(text):
        ahead, analog = float(match.group(1)), float(match.group(2))
        if ahead < analog:
            raise MeasureError(f"time reversal line with the Verilog side behind: {match.group(0).strip()}")
        found.append((analog, ahead - analog))
    return found


def judge_reversals(found, start, stop, run):
    """A reversal over LARGEST_REVERSAL, or any inside the judged span [start, stop], voids the run.

    With start and stop None only the size is judged: where the Icarus side drives nothing but
    mod and the code, which are read nanoseconds later, a reversal of a few ps changes nothing.
    """
    for time, size in found:
        if size > LARGEST_REVERSAL:
            raise MeasureError(f"{run}: the Verilog side ran {size * 1e12:.1f} ps ahead at {time * 1e9:.2f} ns")
        if start is not None and start <= time <= stop:
            raise MeasureError(f"{run}: a {size * 1e12:.1f} ps time reversal at {time * 1e9:.2f} ns falls in the judged span")
    largest = max((size for _, size in found), default=0.0)
    where = f"none in the judged span {start * 1e9:.1f}..{stop * 1e9:.1f} ns" if start is not None else \
        f"none over {LARGEST_REVERSAL * 1e12:.0f} ps"
    say(f"{run}: {len(found)} time reversals of the Icarus side, the largest {largest * 1e12:.1f} ps, {where}")


def vctrl_drive(points, through_filter):
    """Source lines of the control voltage: stiff on vctrl, or on v1 through the loop filter.

    The varactors ripple vctrl at twice the oscillator frequency and shift the tank's frequency
    by some hundred ppm against a stiff source; the warm-up and chain runs drive v1 through the
    filter, presets off, so the tank runs as in the closed loop. The source is named vctrl
    either way, so i(vctrl) is its current.
    """
    if not through_filter:
        return f"* control voltage from a stiff source\nvctrl vctrl 0 pwl({pwl(points)})"
    return "\n".join(["* control voltage on v1, through the loop filter with its presets off",
                      f"vctrl v1 0 pwl({pwl(points)})", "xlf v1 vctrl pre0 pre1 vdda 0 lf",
                      "rpre0 pre0 0 1k", "rpre1 pre1 0 1k"])


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def stepped_bits(name, values, starts, edge=100e-12, high=1.2, bits=4, width="1k"):
    """PWL sources behind 1 kohm for each bit of a code that changes at the given times."""
    lines = []
    for bit in range(bits):
        points = [(0.0, high * (values[0] >> bit & 1))]
        for value, start in zip(values[1:], starts[1:]):
            points += [(start, points[-1][1]), (start + edge, high * (value >> bit & 1))]
        lines.append(f"v{name}{bit} {name}{bit}_source 0 pwl({pwl(points)})")
        lines.append(f"r{name}{bit} {name}{bit}_source {name}{bit} {width}")
    return "\n".join(lines)


def static_bits(name, value, bits=4):
    return "\n".join(f"r{name}{bit} {name}{bit} {'vddl' if value >> bit & 1 else '0'} 1k" for bit in range(bits))


# ---- the runs --------------------------------------------------------------------------------

def tank_ic(state, tank="", core="xvco.", slow=True):
    """.ic line that starts the oscillator from a warm state: slow nodes at their averages, tank kicked."""
    if state is None:
        return f".ic v({tank}outp)=0.7 v({tank}outn)=0.5"
    values = {f"{tank}outp": state["cm"] + KICK, f"{tank}outn": state["cm"] - KICK}
    for node in SLOW_NODES if slow else ():
        kick = KICK if node in ("gvhp", "gvlp") else -KICK if node in ("gvhn", "gvln") else 0.0
        values[f"{core}{node}"] = state[node] + kick
    return ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in values.items())


TANK_ONLY = set()            # deck templates whose operating point failed with the slow nodes held
# At ff the chain deck's operating point with the slow nodes held took 28 minutes to fail in the
# CI rehearsal of 2026-12-22, so at ff the whole-chain decks start from the tank alone at once.
TANK_ONLY_AT = {"ff": {"loop_chain.sp", "loop_lock.sp"}}
TANK_ONLY_OPTION = ".option rshunt=1e10"


def warm_run_of(bench, name, template, values, state, tank="", core="xvco.", minutes=40, metered=False):
    """Run a deck of the whole chain from the warm state.

    At ff the operating point of the chain decks failed with the oscillator's slow nodes held at
    their warm values. With only the tank kicked ngspice solves them itself, and the delays and
    amplitudes read from these decks barely depend on them. Once a template has needed that,
    its later runs start the same way, so that runs which must repeat one another still do.
    """
    if template not in TANK_ONLY | TANK_ONLY_AT.get(getattr(bench, "corner", None), set()):
        try:
            return bench.run(name, template, {**values, "TANK_IC": tank_ic(state, tank, core)}, minutes=minutes,
                             metered=metered)
        except MeasureError as error:
            say(f"{error}; {template} runs from here on with only the tank started from its warm state")
            TANK_ONLY.add(template)
    # a 10 Gohm shunt on every node (50 pA at 0.5 V) lets gmin stepping find the ff operating point
    start = tank_ic(None if state is None else {"cm": state["cm"]}, tank, core, slow=False)
    return bench.run(name, template, {**values, "TANK_IC": TANK_ONLY_OPTION + "\n" + start}, minutes=minutes,
                     metered=metered)


def warm_state(data, stop, span=WARM_AVERAGE):
    """Averages of the slow nodes and the tank's common mode, and the frequency, over the last span."""
    t = data["time"]
    inside = (t >= stop - span) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("warm-up run too short or too coarse to average")
    state = {node: float(np.mean(data[f"v(xvco.{node})"][inside])) for node in SLOW_NODES}
    state["cm"] = float(np.mean((data["v(outp)"][inside] + data["v(outn)"][inside]) / 2))
    edges = oscillator_edges(t, data["v(outp)"], data["v(outn)"])
    state["freq"] = window_frequency(edges, stop - span, stop)
    return state


def warm_run(bench, band, volts, span, start=None, name="warm"):
    """The tank at one band and constant vctrl, from a kick or a warm state, until its slow nodes settle."""
    bench.run(name, "loop_tank.sp", {"WHAT": f"warm-up of band {band} at {volts:.4f} V", "BANDS": static_bits("band", band),
                                     "VCTRL_DRIVE": vctrl_drive([(0.0, volts), (1.0, volts)], True), "TSTOP": f"{span:.6g}",
                                     "TANK_IC": tank_ic(start)})
    state = warm_state(bench.table(f"{name}.txt"), span)
    early = warm_state(bench.table(f"{name}.txt"), span - WARM_AVERAGE)
    say(f"{name}: band {band} at {volts:.4f} V, {state['freq'] / 1e9:.5f} GHz over the last "
          f"{WARM_AVERAGE * 1e9:.0f} ns ({(state['freq'] / early['freq'] - 1) * 1e6:+.0f} ppm on the span before); "
          + ", ".join(f"{node} {state[node]:.4f}" for node in (*SLOW_NODES, "cm")) + " V")
    return state


def fit_band(bench, target, state):
    starts = [0.0] + [FIRST_SLOT + index * SLOT for index in range(15)]
    stop = starts[-1] + SLOT
    bands = "* band code stepped from 0 to 15, one band a slot\n" + stepped_bits("band", list(range(16)), starts)
    bench.run("band", "loop_tank.sp", {"WHAT": f"every band at {V_PRESET} V", "BANDS": bands,
                                       "VCTRL_DRIVE": vctrl_drive([(0.0, V_PRESET), (1.0, V_PRESET)], False),
                                       "TSTOP": f"{stop:.6g}",
                                       "TANK_IC": tank_ic(state)})
    data = bench.table("band.txt")
    edges = oscillator_edges(data["time"], data["v(outp)"], data["v(outn)"])
    ends = starts[1:] + [stop]
    freqs = [window_frequency(edges, end - SLOT / 2, end - 0.05e-9) for end in ends]
    for band, freq in enumerate(freqs):
        say(f"band {band:2d}: {freq / 1e9:.4f} GHz at {V_PRESET} V")
    bench.band_freqs = freqs
    band = int(np.argmin([abs(freq - target) for freq in freqs]))
    say(f"band {band} is nearest the target {target / 1e9:.4f} GHz, as the band search picks")
    return band


def tuning_part(bench, name, band, state, levels):
    """One run of the tuning fit: the given levels in turn from the warm state; frequencies and ramp loads."""
    points, time, holds, ramps = [(0.0, levels[0])], 0.0, [], []
    for index, level in enumerate(levels):
        time += HOLD_FIRST if index == 0 else HOLD_LEVEL
        holds.append(time)
        points.append((time, level))
        if index + 1 < len(levels):
            ramps.append((time, time + RAMP))
            time += RAMP
            points.append((time, levels[index + 1]))
    bench.run(name, "loop_tank.sp", {"WHAT": f"band {band} over vctrl", "BANDS": static_bits("band", band),
                                     "VCTRL_DRIVE": vctrl_drive(points, False), "TSTOP": f"{time:.6g}",
                                     "TANK_IC": tank_ic(state)})
    data = bench.table(f"{name}.txt")
    t = data["time"]
    edges = oscillator_edges(t, data["v(outp)"], data["v(outn)"])
    freqs = [window_frequency(edges, end - MEASURED, end - 0.05e-9) for end in holds]
    # varactor charge over whole cycles of each ramp, less the hold's leakage
    current = -data["i(vctrl)"]
    capacitances = []
    for (begin, end), hold_end in zip(ramps, holds):
        inside = edges[(edges > begin - 0.3e-9) & (edges < end + 0.3e-9)]
        first, last = inside[0], inside[-1]
        leak_edges = edges[(edges > hold_end - 2.5e-9) & (edges < hold_end)]
        leak = charge(t, current, leak_edges[0], leak_edges[-1]) / (leak_edges[-1] - leak_edges[0])
        moved = charge(t, current, first, last) - leak * (last - first)
        step = np.interp(last, t, data["v(vctrl)"]) - np.interp(first, t, data["v(vctrl)"])
        capacitances.append(moved / step)
    return freqs, capacitances


def fit_tuning_run(bench, band, state, pool):
    """Tuning curve of the band from parallel runs of a few levels each, all from the warm state."""
    jobs = [pool.submit(in_worker, tuning_part, bench, f"tuning{index}", band, state, levels)
            for index, levels in enumerate(TUNING_PARTS)]
    freqs, capacitances = [], []
    for index, job in enumerate(jobs):
        part, error = collect(job, f"tuning run {index}")
        if error is not None:
            raise error
        freqs += part[0]
        capacitances += part[1]
    levels = [level for part in TUNING_PARTS for level in part]
    for level, freq in zip(levels, freqs):
        say(f"tuning: {freq / 1e9:.4f} GHz at {level:.2f} V")
    coefficients = fit_tuning(levels, freqs)
    if not capacitances:
        raise MeasureError("no ramp in the tuning runs to read the varactor load from")
    cvar = float(np.mean(capacitances))
    say(f"vctrl load of the oscillator: {cvar * 1e15:.0f} fF (ramps give "
        + ", ".join(f"{value * 1e15:.0f}" for value in capacitances) + ")")
    return coefficients, cvar


def tuning_curve(coefficients, volts, v0=V_PRESET):
    x = volts - v0
    return coefficients[0] + x * (coefficients[1] + x * (coefficients[2] + x * coefficients[3]))


def secant_step(points, target, coefficients, v0=V_PRESET):
    """Next control voltage from the warm runs so far, (volts, frequency) in order.

    After a change of vctrl the varactor feeds settle over some hundred ns and take back part of
    the step, so a warm tank moves less than the tuning fit's slope says (0.4 of it at tt). The
    slope between the last two runs is used, kept within 0.25 to 1.5 times the fitted slope; the
    first step has only the fit.
    """
    volts, measured = points[-1]
    x = volts - v0
    fitted = coefficients[1] + x * (2 * coefficients[2] + 3 * x * coefficients[3])
    if fitted <= 0:
        raise MeasureError(f"the fitted tuning curve does not rise at {volts:.4f} V")
    slope = fitted
    if len(points) >= 2 and abs(points[-1][0] - points[-2][0]) > 1e-4:
        secant = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        slope = min(max(secant, 0.25 * fitted), 1.5 * fitted)
    return volts - (measured - target) / slope


def filter_offset(history, tolerance=KICK_TOLERANCE):
    """v1's start offset from vctrl's start for the next lock-point run on the top deck.

    history holds (offset, kick) of the runs so far: v1's start less vctrl's, and vctrl's mean after
    the tank's start less vctrl's start. The kick moves with the offset (kick = a + b offset, b about
    0.45-0.55), so once two runs with offsets apart by more than half the tolerance give a and b,
    the next run takes the offset at which kick and offset agree, a / (1 - b), with b kept within
    0 to 0.9; before that it takes the last kick, as a run's own offset.
    """
    if not history:
        raise MeasureError("no lock-point run to take the filter's offset from")
    last, kick_last = history[-1]
    if len(history) < 2:
        return kick_last
    first, kick_first = history[-2]
    if abs(last - first) <= tolerance / 2:
        return kick_last
    slope = min(max((kick_last - kick_first) / (last - first), 0.0), 0.9)
    return (kick_last - slope * last) / (1 - slope)


def lock_point(bench, band, coefficients, target, state):
    """The stand-in's lock point: a warm-up run at the fitted voltage, and secant steps only if it lands far off.

    The tuning run's levels come 30 ns apart, before the varactor feeds settle; a warm tank at the
    fitted voltage runs a few hundred ppm off. The stand-in's curve is shifted onto the last warm
    point, so the stand-in runs are consistent whatever is left, and the returned voltage is where
    that shifted curve meets the target; the ten cycles find their own point on the top deck.
    """
    vlock = solve_tuning(coefficients, target)
    state = warm_run(bench, band, vlock, WARM_AGAIN, start=state, name="warm_lock")
    points = [(vlock, state["freq"])]
    for step in range(LOCK_STEPS):
        # the warm tank's frequency wanders 50-90 ppm from one span to the next, so closer steps
        # buy nothing; the shift below makes the stand-in consistent with any point this near
        if abs(state["freq"] / target - 1) <= LOCK_FAR_PPM * 1e-6:
            break
        vlock = secant_step(points, target, coefficients)
        state = warm_run(bench, band, vlock, WARM_STEP, start=state, name=f"warm_lock{step + 1}")
        points.append((vlock, state["freq"]))
    error = state["freq"] / target - 1
    if abs(error) > LOCK_FAR_PPM * 1e-6:
        raise MeasureError(f"the warm tank stays {error * 1e6:+.0f} ppm from the target after {LOCK_STEPS} steps")
    shifted = [coefficients[0] + state["freq"] - tuning_curve(coefficients, vlock), *coefficients[1:]]
    # the stand-in's lock point on its shifted curve; the ten cycles find their own on the top deck
    vstand = solve_tuning(shifted, target)
    say(f"lock point: warm tank {error * 1e6:+.0f} ppm from the target at {vlock:.4f} V; the stand-in's curve is "
        f"shifted {(shifted[0] - coefficients[0]) / 1e6:+.3f} MHz onto it and meets the target at {vstand:.4f} V")
    return vstand, state, shifted


def charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(trapezoid(np.interp(grid, time, current), grid))


def fit_dtc(bench):
    ref_delay = 1e-9
    starts = [0.0] + [ref_delay + (index - 1) * T_REF + 3e-9 for index in range(1, len(DTC_CODES))]
    codes = "\n".join([stepped_bits("codein", [127 - code for code in DTC_CODES], starts, bits=7, high=1.2)]
                      + [f"xcode{bit} code{bit} codein{bit} vddl 0 sg13g2_inv_1" for bit in range(7)])
    stop = ref_delay + len(DTC_CODES) * T_REF + 1e-9
    bench.run("dtc", "loop_dtc.sp", {"REF_DELAY": f"{ref_delay:.6g}", "CODES": codes, "TSTOP": f"{stop:.6g}"})
    data = bench.table("dtc.txt")
    t = data["time"]
    pad = wv.crossings(t, data["v(ref_in)"], 0.6, "rise")
    refd = wv.crossings(t, data["v(refd)"], bench.vdd / 2, "rise")
    if len(pad) < len(DTC_CODES) or len(refd) < len(DTC_CODES):
        raise MeasureError(f"dtc run: {len(pad)} pad and {len(refd)} refd edges for {len(DTC_CODES)} codes")
    delays = []
    for index, code in enumerate(DTC_CODES):
        out = refd[(refd > pad[index]) & (refd < pad[index] + T_REF / 2)]
        if len(out) != 1:
            raise MeasureError(f"dtc run: no single refd edge after reference edge {index}")
        delays.append(out[0] - pad[index])
    chosen = [(code, delay) for code, delay in zip(DTC_CODES[2:], delays[2:]) if DTC_FIT[0] <= code <= DTC_FIT[1]]
    slope, intercept = np.polyfit([code for code, _ in chosen], [delay for _, delay in chosen], 1)
    source = float(np.median(pad[:len(DTC_CODES)] - (ref_delay + np.arange(len(DTC_CODES)) * T_REF)))
    drive = driver_delay(t, data["v(clock_a)"], data["v(divdrv)"], bench.vdd)
    for code, delay in zip(DTC_CODES[2:], delays[2:]):
        say(f"dtc: code {code:3d} delays the reference {delay * 1e12:.1f} ps (pad to refd)")
    say(f"dtc: {slope * 1e12:.3f} ps a code over {DTC_FIT[0]}..{DTC_FIT[1]}, range "
          f"{(delays[-1] - delays[2]) * 1e12:.0f} ps; source to pad {source * 1e12:.0f} ps; div driver {drive * 1e12:.1f} ps")
    if slope <= 0:
        raise MeasureError("the DTC delay does not rise with the code")
    return {"slope": float(slope), "intercept": float(intercept), "source": source, "driver": drive}


def driver_delay(time, bridge, net, vdd):
    """Event to div net delay of the bridge and the inverting output buffer: half the bridge's edge plus the buffer."""
    falls = wv.crossings(time, bridge, vdd / 2, "fall")
    rises = wv.crossings(time, net, vdd / 2, "rise")
    delays = [rises[rises > fall][0] - fall for fall in falls if np.any(rises > fall)]
    if not delays:
        raise MeasureError("no driver edge")
    return float(np.median(delays)) + DRIVER_RISE / 2


def path_delay(dtc, code):
    """Source edge to refd rising, through the pad, receiver and DTC, at a code."""
    return dtc["source"] + dtc["intercept"] + dtc["slope"] * code


def predict_run(bench, band, vlock, state):
    """The transistor chain at the lock point: delays and amplitude for the stand-ins."""
    stop = PRE_ROLL + T_REF + 1.5e-9
    values = {"BAND": band, "BANDPINS": static_bits("band", band),
              "VCTRL_DRIVE": vctrl_drive([(0.0, vlock), (1.0, vlock)], True), "TSTOP": f"{stop:.6g}"}
    warm_run_of(bench, "predict", "loop_chain.sp", values, state)
    data = bench.table("predict.txt")
    t = data["time"]
    osc = oscillator_edges(t, data["v(outp)"], data["v(outn)"])
    ck2 = wv.crossings(t, data["v(ck2)"], bench.vdd / 2, "rise")
    div = wv.crossings(t, data["v(div)"], bench.vdd / 2, "rise")
    late = t > 5e-9
    osc_ck2 = delay_after(ck2[ck2 > 5e-9], osc, 1 / np.median(np.diff(osc[-20:])))
    ck2_div = delay_after(div[div > 5e-9], ck2, np.median(np.diff(ck2[-10:])))
    mods = levels_before(div, t, data["v(mod)"], bench.vdd / 2)
    wrong = count_errors(osc, div, mods)
    outp = data["v(outp)"][late]
    amplitude = float((outp.max() - outp.min()) / 2)
    vcm = float(np.mean((data["v(outp)"][late] + data["v(outn)"][late]) / 2))
    say(f"chain at {vlock:.4f} V: oscillator to ck2 {osc_ck2 * 1e12:.1f} ps, ck2 to div {ck2_div * 1e12:.1f} ps, "
        f"amplitude {amplitude:.3f} V a side about {vcm:.3f} V, {len(div)} div edges, {wrong} miscounted")
    return {"osc_ck2": osc_ck2, "ck2_div": ck2_div, "amplitude": amplitude, "vcm": vcm,
            "period_ck2": float(np.median(np.diff(ck2[-10:])))}


# ---- stand-in runs: settling and phase step -------------------------------------------------

def standin_values(bench, band, coefficients, cvar, chain, dtc):
    """Template values of the stand-in deck that every stand-in run shares."""
    ck2_delay = chain["osc_ck2"] - STANDIN_LEAD
    div_delay = chain["ck2_div"] - 1e-12 - dtc["driver"]
    while div_delay <= 1e-12:
        div_delay += chain["period_ck2"]
    start = write_mmd_states(os.path.join(bench.folder, "mmd.state"))
    return {"BAND": band, "F0": f"{coefficients[0]:.8g}", "K1": f"{coefficients[1]:.8g}",
            "K2": f"{coefficients[2]:.8g}", "K3": f"{coefficients[3]:.8g}",
            "AMPLITUDE": f"{chain['amplitude']:.4g}", "VCM": f"{chain['vcm']:.4g}", "CVAR": f"{cvar:.4g}",
            "CK2_DELAY": f"{ck2_delay:.6g}", "DIV_DELAY": f"{div_delay:.6g}", "MMD_START": start}


def place_reference(div_edges, frac, gain, dtc, offset):
    """Reference delay and PFD enable time that put the first compared div edge offset after refd.

    Returns the delay of the first reference pulse, the enable time (a falling reference edge and
    0.3 ns), the first compared div edge and the index of the reference pulse that it meets.
    """
    div = np.asarray(div_edges, dtype=float)
    after = np.nonzero(div > PRE_ROLL)[0]
    if len(after) == 0:
        raise MeasureError(f"no div edge after the {PRE_ROLL * 1e9:.0f} ns pre-roll")
    chosen = int(after[0])
    code = accumulator(frac, gain, chosen)[chosen - 1][1]
    wanted = div[chosen] - offset - path_delay(dtc, code)
    edge = math.floor((wanted - 0.5e-9) / T_REF)
    ref_delay = wanted - edge * T_REF
    enable = ref_delay + (edge - 1) * T_REF + T_REF / 2 + 0.3e-9
    return ref_delay, enable, float(div[chosen]), edge


def reference_pwl(ref_delay, stop, step_at=None, step=LOCK_OFFSET, high=1.2, edge=200e-12, width=3.8e-9):
    """The 125 MHz reference as PWL pulses; from pulse step_at on, every pulse comes step earlier."""
    points, index = [(0.0, 0.0)], 0
    while True:
        start = ref_delay + index * T_REF - (step if step_at is not None and index >= step_at else 0.0)
        if start > stop:
            break
        points += [(start, 0.0), (start + edge, high), (start + edge + width, high), (start + 2 * edge + width, 0.0)]
        index += 1
    return pwl(points)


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
WATCH_LINE = re.compile(r"^settle_logic: divider watch: (\d+) oscillator edges in the ck2 period ending at ([-+0-9.eE]+) ps$",
                        re.M)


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


def divider_slips(text):
    """(time, oscillator edges) of each ck2 period of the stand-in divide-by-2 that was not two edges."""
    return [(float(time) * 1e-12, int(count)) for count, time in WATCH_LINE.findall(text)]


def standin_prediction(frac, gain, f0, chain):
    """The first div edge after the pre-roll as the stand-in's state machine is meant to give it."""
    chain_delay = chain["osc_ck2"] + chain["ck2_div"]
    times = [cycle / f0 + chain_delay + STANDIN_LEAD for cycle in standin_div_cycles(frac, gain, 12)]
    return next(time for time in times if time > PRE_ROLL)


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
    predicted = standin_prediction(frac, gain, coefficients[0], chain)
    say(f"settling run: first compared div edge at {first * 1e9:.3f} ns from the start run; the state machine's "
        f"count predicts {predicted * 1e9:.3f} ns ({(predicted - first) * 1e12:+.0f} ps)")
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
    # a slip of the stand-in divide-by-2 moves div by an oscillator period (0.28 ns at 3.6 GHz),
    # which the analog edges show; the watch in the cosimulation is printed beside them
    for when, count in divider_slips(text):
        say(f"settling run: the cosimulated divider watch counted {count} oscillator edges in the ck2 period "
            f"ending at {when * 1e9:.3f} ns")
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


def judge_step(times, errors, stepped_at, settle, found):
    """(index of the first stepped cycle, deviation from each phase's locked error) of a settling run.

    Raises on a step the errors do not show where the logic says (step_index), on a time reversal
    of the Icarus side from half a period before the step on, or on a cycle-to-cycle jump of the
    error from the settle on (a slip of the stand-in dividers).
    """
    if settle is None:
        raise MeasureError("the reference stepped, but the error had not settled before it")
    at = step_index(times, errors, stepped_at)
    judge_reversals([entry for entry in found if entry[0] >= stepped_at - T_REF / 2], None, None,
                    "settling run from its step on")
    first_settled = int(np.searchsorted(times, settle))
    jumps = error_jumps(errors[first_settled:], SLIP_JUMP)
    if jumps:
        raise MeasureError("settling run: the phase error jumps by " + ", ".join(
            f"{jump * 1e12:+.0f} ps at {times[first_settled + index] * 1e9:.3f} ns" for index, jump in jumps)
            + f", more than {SLIP_JUMP * 1e12:.0f} ps from one cycle to the next: a divider slip")
    return at, step_deviation(errors, at)


# ---- comparisons by residue phase ------------------------------------------------------------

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


# ---- the transistor cycles -------------------------------------------------------------------

def lock_deck(bench, name, what, band, vlock, state, ref_delay, enable, stop, minutes, step_at=None, offset=0.0):
    """The all-transistor deck; vctrl starts at vlock, the filter's v1 and big capacitor at vlock + offset."""
    warm_run_of(bench, name, "loop_lock.sp", {"WHAT": what, "NAME": name,
                                              "REF_PWL": reference_pwl(ref_delay, stop, step_at),
                                              "BANDPINS": static_bits("band", band),
                                              "T_ENABLE": f"{enable:.6g}", "T_ENABLE_END": f"{enable + 0.1e-9:.6g}",
                                              "VLOCK": f"{vlock:.5f}", "VFILTER": f"{vlock + offset:.5f}",
                                              "TSTOP": f"{stop:.6g}", "METERS": " ".join(METERS)},
                state, "xtop.", "xtop.xvco.", minutes=minutes, metered=True)
    return bench.table(f"{name}.txt")


def window_mean(t, values, start, stop):
    """Time average of a sampled signal over [start, stop]."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"no samples cover {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    level = np.interp(grid, t, values)
    return float(trapezoid(level, grid) / (stop - start))


def top_lock_point(bench, band, vlock, state, coefficients, target):
    """Lock point on the deck of the ten cycles itself, with the PFD held off: Newton steps on vctrl.

    The tank's start couples charge into vctrl through the varactors, so vctrl's mean soon sits a
    few mV off its start level; the filter's v1 and big capacitor then start at that mean (from
    the run before), or R1 would carry the difference into the big capacitor during the locked
    cycles and move the lock point under them. Returns the control voltage, that offset and the
    div edges of the accepted run, which the run of the ten cycles repeats up to the PFD's enable.
    """
    points, offset, offsets, history = [], 0.0, True, []
    for step in range(TOP_STEPS + 1):
        name = f"top{step}"
        try:
            data = lock_deck(bench, name, f"lock-point fit at {vlock:.5f} V, PFD off", band, vlock, state,
                             1e-9, TOP_SPAN + 1e-9, TOP_SPAN, minutes=20, offset=offset)
        except MeasureError as error:
            if offset == 0.0:
                raise
            # the operating point with v1 apart from vctrl failed: v1 starts at vctrl from here on
            say(f"{error}; the lock-point runs start v1 at vctrl's start level from here on")
            offset, offsets = 0.0, False
            data = lock_deck(bench, name, f"lock-point fit at {vlock:.5f} V, PFD off", band, vlock, state,
                             1e-9, TOP_SPAN + 1e-9, TOP_SPAN, minutes=20, offset=offset)
        t = data["time"]
        osc = oscillator_edges(t, data["v(xtop.outp)"], data["v(xtop.outn)"])
        freq = window_frequency(osc, TOP_SPAN - TOP_MEASURED, TOP_SPAN)
        error = freq / target - 1
        kicked = window_mean(t, data["v(xtop.vctrl)"], *KICK_WINDOW) - vlock
        say(f"top deck at {vlock:.5f} V, filter at {vlock + offset:.5f} V: {freq / 1e9:.6f} GHz over its last "
            f"{TOP_MEASURED * 1e9:.0f} ns, {error * 1e6:+.0f} ppm from the target; vctrl's mean "
            f"{kicked * 1e3:+.2f} mV from its start after the tank's start ({bench.cpu[name]:.0f} s of CPU)")
        if abs(error) <= LOCK_PPM * 1e-6 and (abs(kicked - offset) <= KICK_TOLERANCE or not offsets):
            if not offsets:
                say(f"lock point: v1 starts {(kicked - offset) * 1e3:+.2f} mV from vctrl's mean, so the locked "
                    f"cycles may drift while R1 evens them out")
            return vlock, offset, wv.crossings(t, data["v(div)"], bench.vdd / 2, "rise")
        points.append((vlock + kicked, freq))
        history.append((offset, kicked))
        apart = kicked - offset
        # the next run: vctrl's mean where the frequency is wanted, the filter already there, and
        # vctrl started that far below it by the kick expected at that offset
        following = filter_offset(history) if offsets else 0.0
        expected = following if offsets else kicked
        vlock = secant_step(points, target, coefficients) - expected
        offset = following
    raise MeasureError(f"the top deck stays {error * 1e6:+.0f} ppm from the target, vctrl's mean "
                       f"{apart * 1e3:+.2f} mV from v1's start, after {TOP_STEPS} steps")


def cost_run(bench, band, vlock, state, gain, div, dtc, span, offset=0.0):
    """The all-transistor deck of the ten cycles run for a longer span: CPU seconds a simulated ns."""
    ref_delay, enable, _, _ = place_reference(div, FRAC, gain, dtc, 0.0)
    lock_deck(bench, "cost", "cost run", band, vlock, state, ref_delay, enable, span, minutes=110, offset=offset)
    seconds = bench.cpu["cost"]
    say(f"all-transistor loop: {span * 1e9:.0f} ns simulated in {seconds:.0f} s of CPU, "
        f"{seconds / (span * 1e9):.2f} s a ns; a 4 us settle would take {seconds / span * 4e-6 / 60:.0f} minutes")
    return seconds / (span * 1e9)


def turn_on_cycles():
    """Cycles run after the PFD's turn-on before the judged ones: TURN_ON_CYCLES, or LOOP_TURN_ON."""
    text = os.environ.get("LOOP_TURN_ON", str(TURN_ON_CYCLES))
    try:
        cycles = int(text)
    except ValueError:
        raise MeasureError(f"LOOP_TURN_ON is '{text}', not a whole number of cycles") from None
    if not 0 <= cycles <= TURN_ON_LIMIT:
        raise MeasureError(f"LOOP_TURN_ON {cycles} lies outside 0..{TURN_ON_LIMIT}")
    return cycles


def lock_run(bench, band, vlock, state, ready, coefficients, target):
    """The top-deck lock point, then the ten cycles; ready gives (gain, dtc) once the DTC fit is in
    and the lock logic is built, so the lock point's runs start straight after the stand-in's."""
    turn_on = turn_on_cycles()
    vlock, offset, div = top_lock_point(bench, band, vlock, state, coefficients, target)
    gain, dtc = ready.result()
    ref_delay, enable, first, edge = place_reference(div, FRAC, gain, dtc, 0.0)
    if enable < KICK_WINDOW[1]:
        say(f"ten cycles: the PFD turns on at {enable * 1e9:.2f} ns, inside the window that reads vctrl's mean "
            f"in the lock-point runs (up to {KICK_WINDOW[1] * 1e9:.0f} ns), which ran with the PFD off")
    # the PFD's turn-on moves vctrl by 20-36 mV over its first cycles (the pump and its bias go
    # from idle to their running levels), and the loop takes 30 cycles and more to recover: those
    # cycles are run and listed, and the locked cycles that are judged come after them
    before = turn_on + LOCKED_CYCLES
    stop = first + (before + 10) * T_REF + 1.5e-9
    data = lock_deck(bench, "lock", "turn-on and locked cycles, a 50 ps reference step, ten cycles", band, vlock,
                     state, ref_delay, enable, stop, minutes=90, step_at=edge + before, offset=offset)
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
    drift = same_phase_drift(errors[turn_on:before])
    ratio = same_phase_ratio(errors[turn_on:], LOCKED_CYCLES, drift)
    compared = np.array([divs[np.argmin(np.abs(divs - when))] for when in times[:before + 11]])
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
    say(f"ten cycles: same-phase drift {drift * 1e12:+.3f} ps a cycle over {LOCKED_CYCLES} locked cycles after "
        f"{turn_on} from the PFD's turn-on; the "
        f"reference steps {LOCK_OFFSET * 1e12:.0f} ps early, {ratio:.3f} of the step's deviation from the locked "
        f"phase is left ten cycles later; late settles {np.min(margins) * 1e9:.3f} ns before the falling reference "
        f"edge at worst ({len(margins)} changes); {t[-1] * 1e9:.1f} ns simulated in {bench.cpu['lock']:.0f} s of CPU")
    return {"wrong": wrong, "ratio": ratio, "drift": drift, "power": power * 1e3, "blocks": blocks,
            "late": float(np.min(margins))}


# ---- the model's side of the phase step ------------------------------------------------------

def model_runner():
    """The real-number model's runner, or None when the model is not in this tree."""
    path = os.path.join(ROOT, "model", "runner.py")
    if not os.path.isfile(path):
        return None
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import runner  # noqa: E402
    return runner


def filter_elements(netlist):
    """Resistors and capacitors of the lf cell in a netlist: (kind, name, first node, second node, line)."""
    match = re.search(r"^\.subckt\s+lf\s+v1\s+vctrl\b[^\n]*\n(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasureError("no lf cell in the netlist")
    elements = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        lowered = [word.lower() for word in words]
        if words[0][0] in "Xx" and "rppd" in lowered[1:5]:
            elements.append(("r", words[0], lowered[1], lowered[2], line))
        elif words[0][0] in "Xx" and "cap_cmim" in lowered[1:4]:
            elements.append(("c", words[0], lowered[1], lowered[2], line))
        elif words[0][0] in "Cc":
            elements.append(("c", words[0], lowered[1], lowered[2], line))
    return elements


def probe_lines(elements):
    """Each element copied between a probe node and ground, with the deck's measurement lines."""
    parts, resistors, capacitors = [], [], []
    for kind, name, first, second, line in elements:
        words = line.split()
        probe = f"p_{name.lower()}"
        count = 3 if kind == "r" else 2
        nodes = [probe, "0"] + ["0"] * (count - 2)
        parts.append(" ".join([f"{words[0]}_probe", *nodes, *words[1 + count:]]))
        if kind == "r":
            parts.append(f"v{probe} {probe} 0 1")
            resistors.append(f"let value = -1/i(v{probe})\necho \"resistor {name.lower()} $&value\"")
        else:
            parts.append(f"v{probe} {probe} 0 dc 0 ac 1")
            capacitors.append(f"let value = -imag(i(v{probe}))/(2*pi*1e6)\necho \"capacitor {name.lower()} $&value\"")
    return "\n".join(parts), "\n".join(resistors), "\n".join(capacitors)


FILTER_LINE = re.compile(r"^(resistor|capacitor) (\S+) ([-+0-9.eE]+)\s*$", re.M)


def filter_values(elements, text):
    """r1, c1, c2, r3, c3 of the filter from the probe run's lines, grouped by the nodes the cell joins them to."""
    read = {name: float(value) for _, name, value in FILTER_LINE.findall(text)}
    total = {"r1": 0.0, "c1": 0.0, "c2": 0.0, "r3": 0.0, "c3": 0.0}
    resistors = [(name.lower(), {first, second}) for kind, name, first, second, _ in elements if kind == "r"]
    series = [name for name, nodes in resistors if "v1" in nodes and "vctrl" in nodes]
    to_c1 = [(name, nodes) for name, nodes in resistors if "v1" in nodes and "vctrl" not in nodes]
    if len(series) != 1 or len(to_c1) != 1:
        raise MeasureError("the filter cell has no single R1 and R3")
    c1_node = (to_c1[0][1] - {"v1"}).pop()
    for kind, name, first, second, _ in elements:
        key = name.lower()
        if key not in read:
            raise MeasureError(f"the probe run gave no value for {name}")
        if kind == "r":
            if key == series[0]:
                total["r3"] += read[key]
            elif key == to_c1[0][0]:
                total["r1"] += read[key]
            continue
        node = first if second in ("vssa", "0") else second
        slot = {"v1": "c2", "vctrl": "c3", c1_node: "c1"}.get(node)
        if slot:
            total[slot] += read[key]
    if any(value <= 0 for value in total.values()):
        raise MeasureError(f"filter values not all positive: {total}")
    return total


def fit_filter(bench):
    elements = filter_elements(open(bench.netlist).read())
    parts, resistors, capacitors = probe_lines(elements)
    text = bench.run("filter", "loop_filter.sp", {"ELEMENTS": parts, "RESISTORS": resistors, "CAPACITORS": capacitors})
    values = filter_values(elements, text)
    say("filter at the corner: " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()))
    return values


def fit_pump(bench):
    text = bench.run("pump", "loop_pump.sp", {})
    leak = re.search(r"pump off: ([-+0-9.eE]+) A", text)
    up, down = bench.table("pump_up.txt"), bench.table("pump_dn.txt")
    if leak is None:
        raise MeasureError("pump run: no leakage line")
    vout = up["v-sweep"] if "v-sweep" in up else up[sorted(key for key in up if key != "iup")[0]]
    iup, idn = up["iup"], down["idn"]
    reset = float(np.interp(0.6, vout, iup))
    say(f"pump at the corner: up {reset * 1e6:.1f} uA, down {np.interp(0.6, vout, idn) * 1e6:.1f} uA at 0.6 V, "
        f"off {float(leak.group(1)) * 1e9:.2f} nA")
    return {"vout": [float(value) for value in vout], "iup_a": [float(value) for value in iup],
            "idn_a": [float(value) for value in idn], "unit_a": reset / 8, "leak_a": float(leak.group(1))}


LOGIC_LINE = re.compile(r"^logic_mw\s*=\s*([-+0-9.eE]+)\s*$", re.M)
LOGIC_CORNER = "tt"          # the power row's corner: the flow and the logic's power run here only
FLOW_MINUTES = 120           # on the clock: the flow took 19 minutes beside the CI's other runs, at
                             # full priority; it runs at SIDE_NICE


def take_priority():
    """Move this bench up to BENCH_NICE if it runs below it and the system allows; says what it did."""
    now = os.getpriority(os.PRIO_PROCESS, 0)
    if now <= BENCH_NICE:
        return f"the bench runs at nice {now}"
    try:
        os.setpriority(os.PRIO_PROCESS, 0, BENCH_NICE)
    except PermissionError:
        return f"the bench stays at nice {now}: this user may not raise a priority"
    return f"the bench moved from nice {now} to {BENCH_NICE}"


def side_priority(side=True):
    """The command words that start a side run SIDE_NICE steps below the bench's priority (nice execs
    the program in its own process, so the process id and its CPU reading stay the program's)."""
    return ["nice", "-n", str(SIDE_NICE)] if side else []


def logic_power(bench):
    """The logic's power (mW): the stock flow on the logic (flow/shared.sh, which runs it once for
    this bench and the flow bench, linked into this run's folder), then flow/power.py on its routed
    netlist with the logic bench's activity. Its lines are said; any failure raises."""
    work, run = os.path.join(bench.folder, "flow"), os.path.join(bench.folder, "logic_power")
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    for words, name in (([os.path.join(ROOT, "flow", "shared.sh"), work], "flow"),
                        ([sys.executable, os.path.join(ROOT, "flow", "power.py"), work, run], "logic power")):
        try:
            done = subprocess.run([*side_priority(), *words], cwd=ROOT, capture_output=True, text=True,
                                  env=environment, timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name} ran over {FLOW_MINUTES} minutes") from None
        for line in done.stdout.splitlines():
            say(f"{name}: {line}")
        if done.returncode != 0:
            raise MeasureError(f"{name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return logic_mw(done.stdout)


def logic_mw(text):
    """The last logic_mw line of flow/power.py's output; none, or a negative power, fails."""
    found = LOGIC_LINE.findall(text)
    if not found:
        raise MeasureError("logic power: no 'logic_mw = number' line")
    value = float(found[-1])
    if not value > 0:
        raise MeasureError(f"logic power: {value} mW")
    return value


def model_measure():
    """model/measure.py by path (this folder holds a measure.py of its own), for the pump's pulse fit."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_measure", os.path.join(ROOT, "model", "measure.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fit_pulse(bench):
    """The pump driven by the PFD at the model's pulse offsets: its output current, for pulse_parse."""
    fits = model_measure()
    name, template, values = fits.pulse_job(bench.vdd, "pump_pulse")
    bench.run(name, template, values)
    return bench.table(f"{name}.txt")


def pulse_params(pump, table):
    """The pump fit with the model's pulse ratios added."""
    fits = model_measure()
    try:
        pulse = fits.pulse_parse(table, pump["vout"], pump["iup_a"], pump["idn_a"])
    except fits.MeasureError as error:
        raise MeasureError(f"pump pulse fit: {error}") from None
    return {**pump, **pulse}


def write_params(bench, band, coefficients, dtc, chain, vlock, pump, lf, cvar):
    """params.json for the model's phase step, from this run's fits; returns its path.

    Fitted here: the chosen band's tuning curve (the stand-in's), the pump, the filter, the DTC's
    delays (its fitted line, pad to refd) and the divider delays. The other bands carry that curve
    moved onto their own 0.6 V point; the step run stays in the chosen band. Pushing, drift and
    the supply terms are zero because the step runs at a fixed supply and temperature, where the
    model multiplies them by zero. The PFD's reset and pulse, the BBPD (LMS is off) and the
    preset levels (no preset in the step) take the design values.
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
              "pfd": {"reset_delay_s": 150e-12, "min_pulse_s": 60e-12},
              "bbpd": {"offset_s": 0.0, "window_s": 1e-12},
              "div": {"delay_s": chain["ck2_div"]}, "div2": {"delay_s": chain["osc_ck2"]},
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
        params = write_params(bench, band, coefficients, dtc, chain, vlock, pump, lf, cvar)
        theirs = model_step(runner, params, band, vlock, gain)
    except MeasureError as failure:
        say(f"model comparison failed: {failure}; model_dev_pct is not printed")
        return None
    for index, (mine, model) in enumerate(zip(group_means(deviation[:STEP_COMPARED]),
                                              group_means(theirs[:STEP_COMPARED]))):
        say(f"five-cycle mean {index:2d}: transistors {mine * 1e12:+8.2f} ps, model {model * 1e12:+8.2f} ps")
    return model_deviation(deviation, theirs, STEP)


def settle_and_model(bench, frac, common, coefficients, chain, dtc, gain, vlock, runner, fits, band):
    """The settling run with its phase step, then the model on the same step when the model is in the tree.

    Returns the settle time and the model's deviation (None with the reason said)."""
    settle, deviation = settle_run(bench, frac, common, coefficients, chain, dtc, gain)
    if deviation is None:
        say("model comparison: the settling run gave no phase step to compare (said above), so model_dev_pct is "
            "not printed")
        return settle, None
    if runner is None:
        say("model comparison: the real-number model (model/runner.py) is not in this tree, "
            "so model_dev_pct is not printed")
        return settle, None
    return settle, compare_with_model(runner, deviation, fits, band, vlock, gain)


# ---- workers ---------------------------------------------------------------------------------

_local = threading.local()


def say(text):
    """A line of the bench's log; a worker's lines wait until the main thread prints them in order."""
    lines = getattr(_local, "lines", None)
    if lines is None:
        print(text, flush=True)
    else:
        lines.append(text)


def in_worker(function, *args):
    _local.lines = []
    try:
        return function(*args), None, _local.lines
    except MeasureError as error:
        return None, error, _local.lines


def collect(job, what):
    """The result of a worker after printing its lines; its failure is printed and returned as None."""
    result, error, lines = job.result()
    for line in lines:
        say(line)
    if error is not None:
        say(f"{what} failed: {error}")
    sys.stdout.flush()
    return result, error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cost", type=float, metavar="NS",
                        help="after the fits, run the all-transistor deck for NS ns and print its CPU cost only")
    options = parser.parse_args()
    try:
        # LOOP_FRAC (make loop FRAC=..) runs the settling run alone at another fraction, outside CI
        frac = int(os.environ.get("LOOP_FRAC", FRAC))
        explore = "LOOP_FRAC" in os.environ
        if not 0 < frac < 65536:
            raise MeasureError(f"fraction {frac} lies outside 1..65535")
        bench = Bench()
        target = target_vco(frac)
        print(f"loop bench at {bench.corner}, vdd {bench.vdd} V, fraction {frac}, target {target / 2e9:.6f} GHz out; "
              f"{take_priority()}, side runs {SIDE_NICE} below")
        bench.prepare()
        # the power row adds the logic's power at its corner: the flow runs beside everything else
        if bench.corner == LOGIC_CORNER and not explore and not options.cost:
            logic_side = ThreadPoolExecutor(max_workers=1)
            logic_job = logic_side.submit(in_worker, logic_power, bench)
        else:
            logic_job = None
        pool = ThreadPoolExecutor(max_workers=WORKERS)
        dtc_job = pool.submit(in_worker, fit_dtc, bench)
        # the model's side of the phase step needs the pump and filter at this corner as well
        runner = None if explore or options.cost else model_runner()
        if runner is not None:
            pump_job = pool.submit(in_worker, fit_pump, bench)
            filter_job = pool.submit(in_worker, fit_filter, bench)
            # the pulse fit is long and only the model's side of the step needs it: it runs beside the fits
            side = ThreadPoolExecutor(max_workers=1)
            pulse_job = side.submit(in_worker, fit_pulse, bench)
        state = warm_run(bench, WARM_BAND, V_PRESET, WARM, name="warm")
        band = fit_band(bench, target, state)
        coefficients, cvar = fit_tuning_run(bench, band, state, pool)
        vlock, state, coefficients = lock_point(bench, band, coefficients, target, state)
        # the ten cycles' chain (top-deck lock point, then the cycles) starts here; it waits for the
        # DTC's gain only at the cycles themselves
        ready = Future()
        if not explore and not options.cost:
            chain_side = ThreadPoolExecutor(max_workers=1)
            lock_job = chain_side.submit(in_worker, lock_run, bench, band, vlock, state, ready, coefficients, target)
        try:
            dtc, error = collect(dtc_job, "DTC fit")
            if error is not None:
                raise error
            gain_codes = (1 / (target / 2)) / dtc["slope"]
            gain = int(round(gain_codes * 256))
            if not 0 < gain < 1 << 15:
                raise MeasureError(f"DTC gain {gain_codes:.2f} codes a period does not fit 7.8 bits")
            print(f"locked vctrl {vlock:.4f} V from the fit; DTC gain {gain_codes:.3f} codes a period (word {gain})")
            bench.verilog("lock_logic", [("FRAC", FRAC), ("GAIN", gain)], ["lock_logic.sv"])
            ready.set_result((gain, dtc))
        except BaseException:
            # the chain's worker must not wait for ever
            ready.set_exception(MeasureError("no DTC gain or lock logic for the ten cycles"))
            raise
        chain = predict_run(bench, band, vlock, state)
        common = standin_values(bench, band, coefficients, cvar, chain, dtc)
        wv.emit("cpu_fit_s", sum(bench.cpu.values()), 4)
        if options.cost:
            vtop, offset, div = top_lock_point(bench, band, vlock, state, coefficients, target)
            wv.emit("cpu_per_ns_s", cost_run(bench, band, vtop, state, gain, div, dtc, options.cost * 1e-9, offset), 4)
            wv.emit("cpu_cost_s", bench.cpu["cost"], 4)
            return

        # the settling run with its phase step beside the ten cycles
        if explore:
            settle_job = pool.submit(in_worker, settle_run, bench, frac, common, coefficients, chain, dtc, gain, False)
        else:
            fits = (bench, coefficients, dtc, chain, cvar, *((pump_job, filter_job, pulse_job) if runner else (None,) * 3))
            settle_job = pool.submit(in_worker, settle_and_model, bench, frac, common, coefficients, chain, dtc, gain,
                                     vlock, runner, fits, band)
        failed = []
        result, error = collect(settle_job, "settling run")
        settle, deviation_pct = result if result is not None else (None, None)
        if error is None and settle is None:
            failed.append("the settling run never stayed within 20 ps for 1 us")
        elif error is not None:
            failed.append("the settling run failed")
        if explore:
            print(f"fraction {frac} run outside CI: settle_ns is not printed as a figure")
        elif settle is not None:
            wv.emit("settle_ns", settle * 1e9, 5)
        if "settle" in bench.cpu:
            wv.emit("cpu_settle_s", bench.cpu["settle"], 4)
        if explore:
            pool.shutdown()
            return

        if deviation_pct is not None:
            wv.emit("model_dev_pct", deviation_pct, 4)

        cycles, error = collect(lock_job, "ten cycles")
        pool.shutdown()
        if error is not None:
            raise error
        wv.emit("tr_count_errors", cycles["wrong"])
        wv.emit("tr_error_ratio", cycles["ratio"], 4)
        wv.emit("tr_drift_ps", abs(cycles["drift"]) * 1e12, 4)
        wv.emit("late_margin_ns", cycles["late"] * 1e9, 4)
        # the transistor deck's supplies, block by block
        for block, value in cycles["blocks"].items():
            wv.emit(f"power_{block}_mw", value, 4)
        wv.emit("supply_mw", cycles["power"], 4)
        if logic_job is not None:
            logic, error = collect(logic_job, "logic power")
            if error is None:
                wv.emit("logic_mw", logic, 4)
                wv.emit("power_mw", cycles["power"] + logic, 4)
            else:
                failed.append("the logic's power failed, so power_mw is not printed")
        wv.emit("cpu_tr_s", sum(bench.cpu[name] for name in bench.cpu if name.startswith("top") or name == "lock"), 4)
        if failed:
            print("loop bench: " + "; ".join(failed))
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
