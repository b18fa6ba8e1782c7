#!/usr/bin/env python3
"""Closed-loop bench: stand-in fits at the corner, the settling run, ten transistor cycles."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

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
STEP_CODES = 4               # phase step of the settling run's last microsecond
WINDOW = 20e-12              # settled: |phase error| within this
HOLD = 1e-6                  # for at least this long
SETTLE_OFFSET = 300e-12      # div lags refd by this at the first compared edges
LOCK_OFFSET = 50e-12         # phase step of the reference before the ten transistor cycles
LOCKED_CYCLES = 8            # transistor cycles in lock before that step, for the pump's nodes to settle
PRE_ROLL = 10e-9             # PFD off while the tank and dividers start
LATEST = 5.1e-6              # no step by then ends the settling run (a 4 us settle and its hold)
RESPONSE = 0.8e-6            # kept after the step
V_PRESET = 0.6               # band search and preset point
LEVELS = [0.40, 0.50, 0.60, 0.70, 0.80]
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
SLOW_NODES = ("vbpf", "vrep", "vbl", "gvhp", "gvlp", "gvhn", "gvln")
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
        for module in ("oscillator", "landing", "pumpwatch"):
            osdi = os.path.join(self.folder, f"{module}.osdi")
            self.command(["openvaf", os.path.join(STANDIN, f"{module}.va"), "-o", osdi], "openvaf")
            lines.append(f"osdi '{osdi}'")
        lines += ["set num_threads=1", "set ng_nomodcheck"]
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def verilog(self, top, parameters, files):
        sources = [os.path.join(ROOT, "rtl", "accum.sv")] + [os.path.join(STANDIN, name) for name in files]
        flags = [f"-P{top}.{name}={value}" for name, value in parameters]
        self.command(["iverilog", "-g2012", "-s", top, *flags, "-o",
                      os.path.join(self.folder, f"{top}.vvp"), *sources], "iverilog")

    def command(self, words, name):
        done = subprocess.run(words, cwd=self.folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasureError(f"{name} failed: {(done.stdout + done.stderr).strip()[-400:]}")

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {os.path.join(ROOT, 'spice', name)}" for name in
                  ("coil.spice", "dtc.spice", "mmd.spice", "rudnel.spice")]
        lines.append(f".include {os.path.join(self.kit, STDCELLS)}")
        return "\n".join(lines)

    def run(self, name, template, values, minutes=40, stops=False):
        """Fill a deck template, run it in the folder, return the log; any failure raises."""
        text = open(os.path.join(BENCHES, template)).read()
        values = {"INCLUDES": self.includes(), **values}
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_0-9]+@", text)
        if left:
            raise MeasureError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        environment = dict(os.environ, SPICE_USERINIT_DIR=self.folder, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
        with open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            try:
                done = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT,
                                      env=environment, timeout=minutes * 60)
            except subprocess.TimeoutExpired:
                raise MeasureError(f"{name}: ngspice ran over {minutes} minutes") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        text = open(os.path.join(self.folder, f"{name}.log"), errors="replace").read().replace("\r", "\n")
        self.reversals[name] = reversals(text)
        judged = REVERSAL.sub("", text)
        if stops:
            judged = STOPPED.sub("", judged, count=1)
        found = ERRORS.search(judged)
        if done.returncode != 0 or found:
            cause = found.group(0) if found else f"exit code {done.returncode}"
            raise MeasureError(f"{name}: ngspice failed ({cause}); see {name}.log")
        return text

    def table(self, name):
        return wv.read_table(os.path.join(self.folder, name))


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
    print(f"{run}: {len(found)} time reversals of the Icarus side, the largest {largest * 1e12:.1f} ps, {where}")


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

def tank_ic(state, tank="", core="xvco."):
    """.ic line that starts the oscillator from a warm state: slow nodes at their averages, tank kicked."""
    if state is None:
        return f".ic v({tank}outp)=0.7 v({tank}outn)=0.5"
    values = {f"{tank}outp": state["cm"] + KICK, f"{tank}outn": state["cm"] - KICK}
    for node in SLOW_NODES:
        kick = KICK if node in ("gvhp", "gvlp") else -KICK if node in ("gvhn", "gvln") else 0.0
        values[f"{core}{node}"] = state[node] + kick
    return ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in values.items())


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
    state = warm_state(bench.table("tank.txt"), span)
    early = warm_state(bench.table("tank.txt"), span - WARM_AVERAGE)
    print(f"{name}: band {band} at {volts:.4f} V, {state['freq'] / 1e9:.5f} GHz over the last "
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
    data = bench.table("tank.txt")
    edges = oscillator_edges(data["time"], data["v(outp)"], data["v(outn)"])
    ends = starts[1:] + [stop]
    freqs = [window_frequency(edges, end - SLOT / 2, end - 0.05e-9) for end in ends]
    for band, freq in enumerate(freqs):
        print(f"band {band:2d}: {freq / 1e9:.4f} GHz at {V_PRESET} V")
    band = int(np.argmin([abs(freq - target) for freq in freqs]))
    print(f"band {band} is nearest the target {target / 1e9:.4f} GHz, as the band search picks")
    return band


def fit_tuning_run(bench, band, state):
    points, time, holds, ramps = [(0.0, LEVELS[0])], 0.0, [], []
    for index, level in enumerate(LEVELS):
        time += HOLD_FIRST if index == 0 else HOLD_LEVEL
        holds.append(time)
        points.append((time, level))
        if index + 1 < len(LEVELS):
            ramps.append((time, time + RAMP))
            time += RAMP
            points.append((time, LEVELS[index + 1]))
    bench.run("tuning", "loop_tank.sp", {"WHAT": f"band {band} over vctrl", "BANDS": static_bits("band", band),
                                         "VCTRL_DRIVE": vctrl_drive(points, False), "TSTOP": f"{time:.6g}",
                                         "TANK_IC": tank_ic(state)})
    data = bench.table("tank.txt")
    t = data["time"]
    edges = oscillator_edges(t, data["v(outp)"], data["v(outn)"])
    freqs = [window_frequency(edges, end - MEASURED, end - 0.05e-9) for end in holds]
    for level, freq in zip(LEVELS, freqs):
        print(f"tuning: {freq / 1e9:.4f} GHz at {level:.2f} V")
    coefficients = fit_tuning(LEVELS, freqs)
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
    cvar = float(np.mean(capacitances))
    print(f"vctrl load of the oscillator: {cvar * 1e15:.0f} fF (ramps give "
          + ", ".join(f"{value * 1e15:.0f}" for value in capacitances) + ")")
    return coefficients, cvar


def tuning_curve(coefficients, volts, v0=V_PRESET):
    x = volts - v0
    return coefficients[0] + x * (coefficients[1] + x * (coefficients[2] + x * coefficients[3]))


def newton_step(coefficients, volts, measured, target, v0=V_PRESET):
    """Control voltage that moves the measured frequency onto the target along the fitted slope."""
    x = volts - v0
    slope = coefficients[1] + x * (2 * coefficients[2] + 3 * x * coefficients[3])
    if slope <= 0:
        raise MeasureError(f"the fitted tuning curve does not rise at {volts:.4f} V")
    return volts - (measured - target) / slope


def lock_point(bench, band, coefficients, target, state):
    """The control voltage where the warm tank runs at the target, found by Newton steps on warm-up runs.

    The tuning run's levels come 30 ns apart, before the varactor feeds settle; a warm tank at the
    fitted voltage runs a few hundred ppm off. The stand-in's curve is shifted onto the last point.
    """
    vlock = solve_tuning(coefficients, target)
    state = warm_run(bench, band, vlock, WARM_AGAIN, start=state, name="warm_lock")
    for step in range(LOCK_STEPS):
        error = state["freq"] / target - 1
        if abs(error) <= LOCK_PPM * 1e-6:
            break
        vlock = newton_step(coefficients, vlock, state["freq"], target)
        state = warm_run(bench, band, vlock, WARM_STEP, start=state, name=f"warm_lock{step + 1}")
    error = state["freq"] / target - 1
    if abs(error) > LOCK_PPM * 1e-6:
        raise MeasureError(f"the warm tank stays {error * 1e6:+.0f} ppm from the target after {LOCK_STEPS} steps")
    shifted = [coefficients[0] + state["freq"] - tuning_curve(coefficients, vlock), *coefficients[1:]]
    print(f"lock point: {vlock:.4f} V, warm tank {error * 1e6:+.0f} ppm from the target; the stand-in's curve is "
          f"shifted {(shifted[0] - coefficients[0]) / 1e6:+.3f} MHz onto it")
    return vlock, state, shifted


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
        print(f"dtc: code {code:3d} delays the reference {delay * 1e12:.1f} ps (pad to refd)")
    print(f"dtc: {slope * 1e12:.3f} ps a code over {DTC_FIT[0]}..{DTC_FIT[1]}, range "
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


def predict_run(bench, band, vlock, gain, state):
    """The transistor chain from the same start as the ten cycles: div edges, delays, amplitude."""
    stop = PRE_ROLL + T_REF + 1.5e-9
    bench.run("predict", "loop_chain.sp", {"BAND": band, "BANDPINS": static_bits("band", band),
                                           "VCTRL_DRIVE": vctrl_drive([(0.0, vlock), (1.0, vlock)], True),
                                           "TSTOP": f"{stop:.6g}",
                                           "TANK_IC": tank_ic(state)})
    data = bench.table("chain.txt")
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
    print(f"chain at {vlock:.4f} V: oscillator to ck2 {osc_ck2 * 1e12:.1f} ps, ck2 to div {ck2_div * 1e12:.1f} ps, "
          f"amplitude {amplitude:.3f} V a side about {vcm:.3f} V, {len(div)} div edges, {wrong} miscounted")
    return {"div": div, "osc_ck2": osc_ck2, "ck2_div": ck2_div, "amplitude": amplitude, "vcm": vcm,
            "period_ck2": float(np.median(np.diff(ck2[-10:])))}


def settle_run(bench, band, coefficients, cvar, chain, dtc, gain):
    f0 = coefficients[0]
    chain_delay = chain["osc_ck2"] + chain["ck2_div"]
    ck2_delay = chain["osc_ck2"] - 1.1e-12           # landing lead and bridge
    div_delay = chain["ck2_div"] - 1e-12 - dtc["driver"]
    while div_delay <= 1e-12:
        div_delay += chain["period_ck2"]
    cycles = standin_div_cycles(FRAC, gain, 12)
    div_times = [cycle / f0 + chain_delay + 1.1e-12 for cycle in cycles]
    chosen = next(index for index, time in enumerate(div_times) if time > PRE_ROLL)
    states = accumulator(FRAC, gain, chosen)
    code = states[chosen - 1][1]
    wanted = div_times[chosen] - SETTLE_OFFSET - path_delay(dtc, code)
    edge = math.floor((wanted - 0.5e-9) / T_REF)
    ref_delay = wanted - edge * T_REF
    enable = ref_delay + (edge - 1) * T_REF + T_REF / 2 + 0.3e-9
    release = enable - 1.5e-9
    stop = LATEST + RESPONSE + 0.2e-6
    start = write_mmd_states(os.path.join(bench.folder, "mmd.state"))
    bench.verilog("settle_logic", [("FRAC", FRAC), ("GAIN", gain), ("STEP_CODES", STEP_CODES),
                                   ("HOLD", f"{(HOLD + 50e-9) * 1e12:.1f}"), ("RESPONSE", f"{RESPONSE * 1e12:.1f}"),
                                   ("LATEST", f"{LATEST * 1e12:.1f}"), ("START", f"{enable * 1e12:.1f}")],
                  ["settle_logic.sv"])
    values = {"REF_DELAY": f"{ref_delay:.6g}", "T_RELEASE": f"{release:.6g}", "T_RELEASE_END": f"{release + 0.1e-9:.6g}",
              "T_ENABLE": f"{enable:.6g}", "T_ENABLE_END": f"{enable + 0.1e-9:.6g}", "BAND": band,
              "F0": f"{f0:.8g}", "K1": f"{coefficients[1]:.8g}", "K2": f"{coefficients[2]:.8g}",
              "K3": f"{coefficients[3]:.8g}", "AMPLITUDE": f"{chain['amplitude']:.4g}", "VCM": f"{chain['vcm']:.4g}",
              "CVAR": f"{cvar:.4g}", "TSTOP": f"{stop:.6g}", "CK2_DELAY": f"{ck2_delay:.6g}",
              "DIV_DELAY": f"{div_delay:.6g}", "MMD_START": start}
    bench.run("settle", "loop_settle.sp", values, minutes=110, stops=True)
    data = bench.table("settle.txt")
    t = data["time"]
    refd = wv.crossings(t, data["v(refd)"], bench.vdd / 2, "rise")
    div = wv.crossings(t, data["v(div)"], bench.vdd / 2, "rise")
    times, errors = pair_errors(refd, div, enable)
    steps = wv.crossings(t, data["v(stepped_a)"], 0.5, "rise")
    end = steps[0] if len(steps) else t[-1]
    x = np.interp(times, t, data["v(vctrl)"]) - V_PRESET
    fvco = coefficients[0] + x * (coefficients[1] + x * (coefficients[2] + x * coefficients[3]))
    for index, (time, error, freq) in enumerate(zip(times, errors, fvco)):
        mark = " (after the step)" if time >= end and len(steps) else ""
        print(f"cycle {index:4d} at {time * 1e9:8.2f} ns: vctrl {np.interp(time, t, data['v(vctrl)']):.4f} V, "
              f"stand-in {freq / 1e9:.5f} GHz ({(freq / target_vco() - 1) * 1e6:+8.1f} ppm), "
              f"phase error {error * 1e12:+8.2f} ps{mark}")
    settle = settle_time(times, errors, end)
    judge_reversals(bench.reversals["settle"], settle if settle is not None else t[-1], t[-1], "settling run")
    simulated = t[-1]
    print(f"settling run: {simulated * 1e6:.3f} us simulated in {bench.cpu['settle']:.0f} s of CPU, "
          f"{bench.cpu['settle'] / (simulated * 1e6):.0f} s a microsecond; step at "
          + (f"{end * 1e9:.1f} ns" if len(steps) else "none (no settling by the latest time)"))
    response = errors[times >= end] if len(steps) else np.array([])
    if len(response):
        print(f"step response: {STEP_CODES} codes = {STEP_CODES * dtc['slope'] * 1e12:.1f} ps, peak error "
              f"{np.max(np.abs(response)) * 1e12:.1f} ps, last {response[-1] * 1e12:+.2f} ps")
    return settle


def lock_setup(chain, gain, dtc):
    """Reference delay and PFD enable time that put the first compared div edge in phase with refd.

    Returns the delay of the first reference pulse, the enable time, the first compared div edge
    and the index of the reference pulse that it meets.
    """
    div = chain["div"]
    chosen = int(np.nonzero(div > PRE_ROLL)[0][0])
    states = accumulator(FRAC, gain, chosen)
    code = states[chosen - 1][1]
    wanted = div[chosen] - path_delay(dtc, code)
    edge = math.floor((wanted - 0.5e-9) / T_REF)
    ref_delay = wanted - edge * T_REF
    enable = ref_delay + (edge - 1) * T_REF + T_REF / 2 + 0.3e-9
    return ref_delay, enable, div[chosen], edge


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


def lock_deck(bench, name, band, vlock, state, ref_delay, enable, stop, minutes, step_at=None):
    bench.run(name, "loop_lock.sp", {"REF_PWL": reference_pwl(ref_delay, stop, step_at),
                                     "BANDPINS": static_bits("band", band),
                                     "T_ENABLE": f"{enable:.6g}", "T_ENABLE_END": f"{enable + 0.1e-9:.6g}",
                                     "VLOCK": f"{vlock:.5f}", "TSTOP": f"{stop:.6g}",
                                     "TANK_IC": tank_ic(state, "xtop.", "xtop.xvco.")}, minutes=minutes)


def cost_run(bench, band, vlock, state, gain, chain, dtc, span):
    """The all-transistor deck of the ten cycles run for a longer span: CPU seconds a simulated ns."""
    ref_delay, enable, _, _ = lock_setup(chain, gain, dtc)
    lock_deck(bench, "cost", band, vlock, state, ref_delay, enable, span, minutes=110)
    seconds = bench.cpu["cost"]
    print(f"all-transistor loop: {span * 1e9:.0f} ns simulated in {seconds:.0f} s of CPU, "
          f"{seconds / (span * 1e9):.2f} s a ns; a 4 us settle would take {seconds / span * 4e-6 / 60:.0f} minutes")
    return seconds / (span * 1e9)


def lock_run(bench, band, vlock, state, gain, chain, dtc):
    ref_delay, enable, first, edge = lock_setup(chain, gain, dtc)
    stop = first + (LOCKED_CYCLES + 10) * T_REF + 1.5e-9
    lock_deck(bench, "lock", band, vlock, state, ref_delay, enable, stop, minutes=55, step_at=edge + LOCKED_CYCLES)
    data = bench.table("lock.txt")
    t = data["time"]
    osc = oscillator_edges(t, data["v(xtop.outp)"], data["v(xtop.outn)"])
    refd = wv.crossings(t, data["v(xtop.refd)"], bench.vdd / 2, "rise")
    divs = wv.crossings(t, data["v(div)"], bench.vdd / 2, "rise")
    times, errors = pair_errors(refd, divs, enable)
    if len(errors) < LOCKED_CYCLES + 11:
        raise MeasureError(f"ten cycles: {len(errors)} compared edges, {LOCKED_CYCLES + 11} needed")
    for index, (time, error) in enumerate(zip(times[:LOCKED_CYCLES + 11], errors)):
        mark = "locked" if index < LOCKED_CYCLES else f"cycle {index - LOCKED_CYCLES:2d} after the step"
        print(f"transistor compare {index:2d} at {time * 1e9:7.2f} ns ({mark}): "
              f"vctrl {np.interp(time, t, data['v(xtop.vctrl)']):.4f} V, phase error {error * 1e12:+7.2f} ps")
    judged = errors[LOCKED_CYCLES:LOCKED_CYCLES + 11]
    ratio = error_ratio(judged)
    compared = np.array([divs[np.argmin(np.abs(divs - time))] for time in times[:LOCKED_CYCLES + 11]])
    # here the Icarus side drives only mod and the code pins
    judge_reversals(bench.reversals["lock"], None, None, "ten cycles")
    mods = levels_before(compared, t, data["v(mod)"], bench.vdd / 2)
    wrong = count_errors(osc, compared, mods)
    # supply power over the locked cycles before the step
    span = (t >= compared[2]) & (t <= compared[LOCKED_CYCLES])
    grid = t[span]
    power = -float(trapezoid(data["i(vsupply)"][span], grid) / (grid[-1] - grid[0])) * bench.vdd
    print(f"ten cycles: {LOCKED_CYCLES} locked cycles end at {errors[LOCKED_CYCLES - 1] * 1e12:+.2f} ps; the reference "
          f"steps {LOCK_OFFSET * 1e12:.0f} ps early, and the error is {judged[0] * 1e12:+.2f} ps at the "
          f"first judged edge and {judged[10] * 1e12:+.2f} ps ten cycles later; "
          f"{t[-1] * 1e9:.1f} ns simulated in {bench.cpu['lock']:.0f} s of CPU")
    return wrong, ratio, power * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip-settle", action="store_true", help="fits and the ten transistor cycles only")
    parser.add_argument("--cost", type=float, metavar="NS",
                        help="after the fits, run the all-transistor deck for NS ns and print its CPU cost only")
    options = parser.parse_args()
    try:
        bench = Bench()
        print(f"loop bench at {bench.corner}, vdd {bench.vdd} V, target {target_vco() / 2e9:.6f} GHz out")
        bench.prepare()
        target = target_vco()
        state = warm_run(bench, WARM_BAND, V_PRESET, WARM, name="warm")
        band = fit_band(bench, target, state)
        coefficients, cvar = fit_tuning_run(bench, band, state)
        vlock, state, coefficients = lock_point(bench, band, coefficients, target, state)
        dtc = fit_dtc(bench)
        gain_codes = (1 / (target / 2)) / dtc["slope"]
        gain = int(round(gain_codes * 256))
        if not 0 < gain < 1 << 15:
            raise MeasureError(f"DTC gain {gain_codes:.2f} codes a period does not fit 7.8 bits")
        print(f"locked vctrl {vlock:.4f} V from the fit; DTC gain {gain_codes:.3f} codes a period (word {gain})")
        bench.verilog("lock_logic", [("FRAC", FRAC), ("GAIN", gain)], ["lock_logic.sv"])
        chain = predict_run(bench, band, vlock, gain, state)
        wv.emit("cpu_fit_s", sum(bench.cpu[name] for name in bench.cpu), 4)
        if options.cost:
            wv.emit("cpu_per_ns_s", cost_run(bench, band, vlock, state, gain, chain, dtc, options.cost * 1e-9), 4)
            wv.emit("cpu_cost_s", bench.cpu["cost"], 4)
            return
        if not options.skip_settle:
            # a settling run that fails prints no settle_ns, so its row fails; the transistor
            # cycles are a run of their own and still give their figures
            try:
                settle = settle_run(bench, band, coefficients, cvar, chain, dtc, gain)
            except MeasureError as error:
                print(f"settling run failed: {error}; settle_ns is not printed")
                settle = None
            else:
                if settle is None:
                    print("settling run: the phase error never stayed within 20 ps for 1 us")
            if settle is not None:
                wv.emit("settle_ns", settle * 1e9, 5)
            if "settle" in bench.cpu:
                wv.emit("cpu_settle_s", bench.cpu["settle"], 4)
        wrong, ratio, power = lock_run(bench, band, vlock, state, gain, chain, dtc)
        wv.emit("tr_count_errors", wrong)
        wv.emit("tr_error_ratio", ratio, 4)
        # the transistor deck's supplies; the power row's figure adds the logic's power, not known yet
        wv.emit("supply_mw", power, 4)
        wv.emit("cpu_tr_s", bench.cpu["lock"], 4)
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
