#!/usr/bin/env python3
"""Block measurements for the model at the run's corner: short decks in parallel -> params.json."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")


def _waveforms():
    """benches/measure.py, loaded by path: this file shares its module name."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("bench_waveforms", os.path.join(BENCHES, "measure.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wv = _waveforms()
MeasureError = wv.MeasureError

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
SUBFOLDER = "blocks"
PARALLEL = 3
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"no such vector|could not find|unknown subckt|cannot open|doAnalyses:|simulation interrupted|"
                    r"no convergence", re.I | re.M)

F_REF = 125e6
T_REF = 1 / F_REF
BANDS = 16
TUNE_POINTS = (0.3, 0.5, 0.7, 0.9)
TUNE_DECKS = ((0, 1, 2, 3, 4, 5, 6, 7), (8, 9, 10, 11, 12, 13, 14, 15))
PUSH_BAND, PUSH_VCTRL, PUSH_STEP = 7, 0.6, 0.03
PUSH_AGREE_HZ_PER_V = 10e6
DRIFT_TEMPS = (-40.0, 125.0)
THERMOMETER_DROP = (0.2, 0.4)
TOLERANCE = 0.01
CODES = 128
CODE_MID = 64
SUPPLY_STEP = 0.02
ICP_RESET_UNITS = 8


# ---- decks -----------------------------------------------------------------------------------

class Runner:
    """The run folder, the corner's header and cells, and the decks run there, PARALLEL at a time."""

    def __init__(self, folder=None):
        self.base, self.header, self.netlist, self.corner, self.vdd, self.kit = wv.signoff_run(
            folder, hint="run through signoff or by hand with it set")
        self.folder = os.path.join(self.base, SUBFOLDER)
        os.makedirs(self.folder, exist_ok=True)
        self.temp = header_temperature(open(self.header).read())
        self.cpu = {}
        self.elapsed = {}

    def prepare(self):
        lines = [line.replace("$PDK_ROOT", self.kit).replace("$PDK", "ihp-sg13g2").rstrip()
                 for line in open(os.path.join(self.kit, KIT_SPICEINIT)) if line.startswith("osdi")]
        lines += ["set num_threads=1", "set ng_nomodcheck"]
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {os.path.join(ROOT, 'spice', name)}" for name in ("coil.spice", "dtc.spice", "mmd.spice")]
        lines.append(f".include {os.path.join(self.kit, STDCELLS)}")
        return "\n".join(lines)

    def deck(self, name, template, values):
        return wv.write_deck(template, {"INCLUDES": self.includes(), **values}, os.path.join(self.folder, f"{name}.sp"))

    def run(self, jobs, minutes=20):
        """Run (name, template, values) decks, PARALLEL at a time; any failure raises after all end.

        minutes bounds each run's CPU time, not the clock's (a loaded machine slows a run, it does
        not break it); signoff's time-out of the bench bounds the whole. Each run's CPU comes from
        its own wait4, since the runs go side by side.
        """
        environment = dict(os.environ, SPICE_USERINIT_DIR=self.folder, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1",
                           OMP_NUM_THREADS="1")
        waiting = [(name, self.deck(name, template, values)) for name, template, values in jobs]
        running, failures = {}, []
        while waiting or running:
            while waiting and len(running) < PARALLEL:
                name, path = waiting.pop(0)
                log = open(os.path.join(self.folder, f"{name}.log"), "w")
                process = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder, stdout=log,
                                           stderr=subprocess.STDOUT, env=environment)
                running[name] = (process, log, time.monotonic())
            time.sleep(0.2)
            for name in list(running):
                process, log, start = running[name]
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid != process.pid:
                    spent = wv.process_cpu_seconds(process.pid)
                    if spent is not None and spent > minutes * 60:
                        process.kill()
                        os.wait4(process.pid, 0)
                        process.returncode = -9
                        failures.append(f"{name}: ngspice used over {minutes} minutes of CPU")
                        log.close()
                        del running[name]
                    continue
                process.returncode = os.waitstatus_to_exitcode(status)
                log.close()
                del running[name]
                problem = self.judge(name, process.returncode)
                if problem:
                    failures.append(problem)
                else:
                    self.cpu[name] = usage.ru_utime + usage.ru_stime
        if failures:
            raise MeasureError("; ".join(failures))

    def judge(self, name, code):
        text = open(os.path.join(self.folder, f"{name}.log"), errors="replace").read()
        found = ERRORS.search(text)
        if code != 0 or found:
            return f"{name}: ngspice failed ({found.group(0).strip() if found else f'exit code {code}'}); see {name}.log"
        # rusage's line is the sign that the deck reached its end
        try:
            found = wv.log_times(os.path.join(self.folder, f"{name}.log"))
        except MeasureError as error:
            return f"{name}: {error}"
        if not found:
            return f"{name}: no 'Total CPU time' or 'Total elapsed time' line in {name}.log (rusage missing?)"
        if "elapsed" in found:
            self.elapsed[name] = found["elapsed"]
        return None

    def path(self, name):
        return os.path.join(self.folder, name)

    def table(self, name):
        return wv.read_table(self.path(name))


def header_temperature(text):
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"the header holds {len(found)} .temp lines, one needed")
    return float(found[0])


def pwl(points):
    return " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)


def reference_points(cycles, vdd, first_rise=5.6e-9, edge=200e-12):
    """Reference source: starts at mid-swing, high, then one 50 % cycle per timed rising edge."""
    points = [(0.0, vdd / 2), (0.1e-9, vdd / 2), (0.1e-9 + edge, vdd)]
    for cycle in range(cycles):
        rise = first_rise + cycle * T_REF
        points += [(rise - T_REF / 2, vdd), (rise - T_REF / 2 + edge, 0.0), (rise, 0.0), (rise + edge, vdd)]
    return points, [first_rise + cycle * T_REF for cycle in range(cycles)]


def code_sources(codes, rises, vdd, bits=7, ramp=50e-12):
    """Inverted code bits behind 1 kohm into kit inverters; each code is set 0.2 ns after the fall before its edge."""
    lines = []
    for bit in range(bits):
        level = [vdd * (1 - (code >> bit & 1)) for code in codes]
        points = [(0.0, level[0])]
        for index in range(1, len(codes)):
            change = rises[index] - T_REF / 2 + 0.2e-9
            points += [(change, level[index - 1]), (change + ramp, level[index])]
        lines.append(f"vcode{bit} codein{bit} 0 pwl({pwl(points)})")
        lines.append(f"rcode{bit} codein{bit} codeb{bit} 1k")
        lines.append(f"xcode{bit} code{bit} codeb{bit} vddl 0 sg13g2_inv_1")
    return "\n".join(lines)


def edge_delays(table, rises, vdd, source_high):
    """Per timed rising edge: pad to ref (receiver), ref to refd (DTC) and pad to refd, with refd's slope."""
    t = table["time"]
    pad = wv.crossings(t, table["v(ref_in)"], source_high / 2, "rise")
    ref = wv.crossings(t, table["v(ref)"], vdd / 2, "rise")
    refd = wv.crossings(t, table["v(refd)"], vdd / 2, "rise")
    rows = []
    for rise in rises:
        found = []
        for edges in (pad, ref, refd):
            inside = edges[(edges > rise - 0.5e-9) & (edges < rise + T_REF / 2)]
            if len(inside) != 1:
                raise MeasureError(f"{len(inside)} edges after the reference edge at {rise * 1e9:.2f} ns, one expected")
            found.append(inside[0])
        rows.append((found[1] - found[0], found[2] - found[1], found[2] - found[0]))
    return np.array(rows)


def slope_at(table, node, level, near, edge="rise"):
    """|dV/dt| of a node at its crossing of level on the given edge nearest to the given time."""
    t = table["time"]
    value = table[node]
    edges = wv.crossings(t, value, level, edge)
    if not len(edges):
        raise MeasureError(f"{node} never rises through {level:.3f} V")
    edge = edges[np.argmin(np.abs(edges - near))]
    span = 2e-12
    return abs(float((np.interp(edge + span, t, value) - np.interp(edge - span, t, value)) / (2 * span)))


# ---- receiver and DTC ------------------------------------------------------------------------

DTC_WARM = 4


def dtc_jobs(runner):
    codes = [CODE_MID] * DTC_WARM + list(range(CODES))
    points, rises = reference_points(len(codes), runner.vdd)
    short = DTC_WARM + 1
    return [("dtc", "model_dtc.sp", {"REF_PWL": pwl(points), "CODES": code_sources(codes, rises, runner.vdd),
                                     "TSTOP": f"{rises[-1] + 2.6e-9:.6g}", "SHORT_CYCLES": short,
                                     "TSHORT": f"{rises[short - 1] + 2.6e-9:.6g}", "STEP": SUPPLY_STEP})]


def dtc_parse(runner):
    codes = [CODE_MID] * DTC_WARM + list(range(CODES))
    _, rises = reference_points(len(codes), runner.vdd)
    table = runner.table("dtc_table.txt")
    rows = edge_delays(table, rises, runner.vdd, runner.vdd)
    delays = rows[DTC_WARM:, 2]
    if np.any(np.diff(delays) <= 0):
        worst = int(np.argmin(np.diff(delays)))
        raise MeasureError(f"DTC delay falls from code {worst} to {worst + 1}")
    middle = rises[DTC_WARM + CODE_MID]
    slopes = {node: slope_at(table, f"v({node})", runner.vdd / 2, middle)
              for node in ("xdtc.half", "refd")}
    # the receiver's first stage inverts: its output falls on the timed edge
    slopes["ref"] = slope_at(table, "v(xrx.first)", runner.vdd / 2, middle, "fall")
    supply = {}
    for step in (-SUPPLY_STEP, SUPPLY_STEP):
        short = runner.table(f"dtc_supply_{step:g}.txt")
        supply[step] = edge_delays(short, rises[DTC_WARM:DTC_WARM + 1], float(np.mean(short["v(vdda)"])),
                                   runner.vdd)[0]
    rx_slope = (supply[SUPPLY_STEP][0] - supply[-SUPPLY_STEP][0]) / (2 * SUPPLY_STEP)
    dtc_slope = (supply[SUPPLY_STEP][1] - supply[-SUPPLY_STEP][1]) / (2 * SUPPLY_STEP)
    print(f"dtc: code 0 {delays[0] * 1e12:.1f} ps, code 127 {delays[-1] * 1e12:.1f} ps (pad to refd), range "
          f"{(delays[-1] - delays[0]) * 1e12:.1f} ps; receiver {np.median(rows[:, 0]) * 1e12:.1f} ps; supply "
          f"{rx_slope * 1e9:+.3f} (rx) and {dtc_slope * 1e9:+.3f} (dtc) ps/mV")
    return {"dtc": {"delay_s": delays.tolist(), "supply_s_per_v": dtc_slope},
            "rx": {"delay_s": float(np.median(rows[:, 0])), "supply_s_per_v": rx_slope},
            "noise": {"slopes_v_per_s": {"rx": slopes["ref"], "dtc_cell1": slopes["xdtc.half"],
                                         "dtc_cell2": slopes["refd"]}}}


# ---- oscillator ------------------------------------------------------------------------------

def band_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def tune_jobs(runner):
    return [(f"tune{index}", "model_vco_tune.sp",
             {"BANDS": " ".join(str(band) for band in bands), "FIRST": bands[0],
              "POINTS": " ".join(f"{volts:g}" for volts in TUNE_POINTS)})
            for index, bands in enumerate(TUNE_DECKS)]


def oscillator_frequency(table, start=None):
    """Mean frequency of the differential tank voltage from its rising zero crossings, first cycle dropped."""
    t = table["time"]
    return wv.frequency(t, table["vout"], 0.0, start=(t[0] + 0.3e-9) if start is None else start)


def tune_point(path, vdd):
    table = wv.read_table(path)
    for column in ("vout", "v(v1)", "v(band0)", "v(band1)", "v(band2)", "v(band3)"):
        if column not in table:
            raise MeasureError(f"{path}: no column {column}")
    bits = [float(np.mean(table[f"v(band{bit})"])) for bit in range(4)]
    for level in bits:
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"{path}: band bit at {level:.3f} V is no logic level")
    band = sum(1 << bit for bit, level in enumerate(bits) if level > vdd / 2)
    return band, float(np.mean(table["v(v1)"])), oscillator_frequency(table)


def tuning_curves(points):
    """Per band, rising vctrl: the list of {band, vctrl, f_osc_hz} that params.json holds."""
    curves = {}
    for band, volts, freq in points:
        curves.setdefault(band, []).append((volts, freq))
    missing = [band for band in range(BANDS) if band not in curves]
    if missing:
        raise MeasureError(f"no tuning point of bands {missing}")
    out = []
    for band in range(BANDS):
        curve = sorted(curves[band])
        volts = [v for v, _ in curve]
        freqs = [f for _, f in curve]
        if len(curve) < 3 or np.any(np.diff(volts) < TOLERANCE):
            raise MeasureError(f"band {band}: {len(curve)} points at {volts} V, three distinct needed")
        if np.any(np.diff(freqs) <= 0):
            raise MeasureError(f"band {band}: frequency does not rise with vctrl")
        out.append({"band": band, "vctrl": volts, "f_osc_hz": freqs})
    return out


def tune_parse(runner):
    import glob
    files = sorted(glob.glob(runner.path("tune_b*_v*.dat")))
    if not files:
        raise MeasureError(f"{runner.folder}: no tune_b*_v*.dat")
    bands = tuning_curves([tune_point(path, runner.vdd) for path in files])
    low = min(min(entry["f_osc_hz"]) for entry in bands)
    high = max(max(entry["f_osc_hz"]) for entry in bands)
    print(f"tuning: {len(files)} points, oscillator {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the bands")
    return {"vco": {"bands": bands}}


def push_jobs(runner):
    return [("push", "model_vco_push.sp", {"VCTRL": PUSH_VCTRL, "STEP": PUSH_STEP,
                                           "TEMPS": " ".join(f"{temp:g}" for temp in DRIFT_TEMPS)})]


def supply_point(path):
    table = wv.read_table(path)
    for column in ("vout", "v(vdda)", "v(v1)", "v(therm)"):
        if column not in table:
            raise MeasureError(f"{path}: no column {column}")
    return {"freq": oscillator_frequency(table), "vdd": float(np.mean(table["v(vdda)"])),
            "vctrl": float(np.mean(table["v(v1)"])), "therm": float(np.mean(table["v(therm)"]))}


def pushing(low, middle, high):
    """Oscillator frequency change per volt of supply, Hz/V, signed, from runs below, at and above the supply.

    Each run starts from its own operating point. The two halves must agree: a run whose bias has
    settled in another state reads tens of MHz off and is an error, not a figure.
    """
    if not low["vdd"] < middle["vdd"] < high["vdd"] or high["vdd"] - low["vdd"] < 0.02:
        raise MeasureError(f"pushing supplies {low['vdd']:.4f}, {middle['vdd']:.4f}, {high['vdd']:.4f} V")
    if max(abs(run["vctrl"] - middle["vctrl"]) for run in (low, high)) > 1e-3:
        raise MeasureError("pushing runs at different control voltages")
    below = (middle["freq"] - low["freq"]) / (middle["vdd"] - low["vdd"])
    above = (high["freq"] - middle["freq"]) / (high["vdd"] - middle["vdd"])
    if abs(below - above) > PUSH_AGREE_HZ_PER_V + 0.5 * max(abs(below), abs(above)):
        raise MeasureError(f"pushing reads {below / 1e6:+.1f} MHz/V below the supply and {above / 1e6:+.1f} above: "
                           "a run started from another bias state")
    return (high["freq"] - low["freq"]) / (high["vdd"] - low["vdd"])


def drift(cold, hot, span=DRIFT_TEMPS[1] - DRIFT_TEMPS[0]):
    """Oscillator frequency change per kelvin at fixed band and vctrl, signed (hot minus cold)."""
    drop = cold["therm"] - hot["therm"]
    if not THERMOMETER_DROP[0] <= drop <= THERMOMETER_DROP[1]:
        raise MeasureError(f"thermometer fell {drop:.3f} V from the cold to the hot run: the temperature did not change")
    return (hot["freq"] - cold["freq"]) / span


def delay_after(edges, causes, modulo):
    """Median delay of each edge from the latest cause before it, folded into one period."""
    causes = np.asarray(causes, dtype=float)
    delays = [edge - causes[causes < edge][-1] for edge in edges if np.any(causes < edge)]
    if not delays:
        raise MeasureError("no edge has a cause before it")
    return float(np.median(delays)) % modulo


def push_parse(runner):
    low, middle, high = (supply_point(runner.path(f"push_{step}.dat")) for step in (f"-{PUSH_STEP:g}", "0", f"{PUSH_STEP:g}"))
    cold, hot = (supply_point(runner.path(f"drift_{temp:g}.dat")) for temp in DRIFT_TEMPS)
    result = {"vco": {"pushing_hz_per_v": pushing(low, middle, high), "drift_hz_per_k": drift(cold, hot),
                      "push_band": PUSH_BAND, "push_vctrl_v": PUSH_VCTRL}}
    print(f"oscillator band {PUSH_BAND} at {PUSH_VCTRL} V: {middle['freq'] / 1e9:.5f} GHz, pushing "
          f"{result['vco']['pushing_hz_per_v'] / 1e6:+.2f} MHz/V, drift {result['vco']['drift_hz_per_k'] / 1e3:+.1f} kHz/K")
    return result


DIV_START = 4e-9
DIV_STOP = 22e-9


def div_jobs(runner, isf):
    """ck2 at half the kick run's oscillator frequency (band 7, 0.6 V)."""
    period = 2 * isf["period_s"]
    edges = list(np.arange(DIV_START, DIV_STOP - period, period))
    points = [(0.0, 0.0), (1e-9, runner.vdd)]
    for edge in edges:
        points += [(edge, runner.vdd), (edge + 40e-12, 0.0), (edge + period / 2, 0.0), (edge + period / 2 + 40e-12, runner.vdd)]
    return [("div", "model_div.sp", {"CLOCK_PWL": pwl(points), "TSTOP": f"{DIV_STOP:g}"})]


def div_parse(runner):
    table = runner.table("div_chain.dat")
    t = table["time"]
    ck2 = wv.crossings(t, table["v(ck2)"], runner.vdd / 2, "rise")
    div = wv.crossings(t, table["v(div)"], runner.vdd / 2, "rise")
    ck2, div = ck2[ck2 > DIV_START + 2e-9], div[div > DIV_START + 2e-9]
    if len(ck2) < 20 or len(div) < 2:
        raise MeasureError(f"divider run: {len(ck2)} ck2 and {len(div)} div edges")
    period = float(np.median(np.diff(ck2)))
    ratio = np.median(np.diff(div)) / period
    if abs(ratio - 14) > 0.25:
        raise MeasureError(f"divider run divides by {ratio:.2f}, not 14")
    delay = delay_after(div, ck2, period)
    high = high_time(div, wv.crossings(t, table["v(div)"], runner.vdd / 2, "fall"), period)
    print(f"divider path: mmd {delay * 1e12:.1f} ps from ck2 to div (within one ck2 period); div high "
          f"{high * 1e12:.1f} ps")
    return {"div": {"delay_s": delay, "high_s": high}}


def high_time(rises, falls, period):
    """Median time from each rise to the first fall after it; every rise but the last needs its fall
    before the next rise, and a high time must lie within one division (14 periods)."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    highs = []
    for index, rise in enumerate(rises):
        after = falls[falls > rise]
        if not len(after):
            if index == len(rises) - 1:
                break
            raise MeasureError(f"div rises at {rise * 1e9:.3f} ns and never falls")
        if index + 1 < len(rises) and after[0] > rises[index + 1]:
            raise MeasureError(f"div rises twice, at {rise * 1e9:.3f} and {rises[index + 1] * 1e9:.3f} ns, without a fall")
        highs.append(after[0] - rise)
    if not highs:
        raise MeasureError("no div pulse with both edges")
    high = float(np.median(highs))
    if not 0 < high < 13 * period:
        raise MeasureError(f"div high for {high * 1e12:.1f} ps against a ck2 period of {period * 1e12:.1f} ps")
    return high


# ---- impulse sensitivity ---------------------------------------------------------------------

KICKS = 20
KICK_Q = 10e-15
KICK_WIDTH = 10e-12
KICK_FIRST = 4e-9
KICK_SPACING = 3.3e-9
KICK_JITTER = 0.3e-9          # golden-ratio offsets spread the kicks over the cycle
BEFORE = 2.2e-9               # crossings fitted before a kick
RECOVER = 1.2e-9              # amplitude settles after a kick before crossings count again
RAMP_V = 0.02
RAMP_TIME = 1e-9
ISF_HARMONICS = 3
PHASES = 8                    # bias points along the cycle for the oscillator's .noise


def kick_times():
    return [KICK_FIRST + index * KICK_SPACING + KICK_JITTER * ((index * 0.6180339887) % 1.0) for index in range(KICKS)]


def kick_pwl(times, charge=KICK_Q, width=KICK_WIDTH):
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + width / 2, peak), (start + width, 0.0)]
    return pwl(points)


def isf_schedule():
    kicks = kick_times()
    ramp_start = kicks[-1] + KICK_SPACING
    return kicks, ramp_start, ramp_start + RAMP_TIME, ramp_start + RAMP_TIME + 2e-9


def isf_jobs(runner):
    kicks, ramp_start, ramp_end, stop = isf_schedule()
    return [("isf", "model_vco_isf.sp", {"VCTRL": PUSH_VCTRL, "VCTRL_HIGH": PUSH_VCTRL + RAMP_V, "RAMP_V": RAMP_V,
                                         "RAMP_START": f"{ramp_start:.6g}", "RAMP_END": f"{ramp_end:.6g}",
                                         "KICKS": KICKS, "KICK_Q": f"{KICK_Q:g}", "KICK_PWL": kick_pwl(kicks),
                                         "TSTOP": f"{stop:.6g}"})]


def kick_response(edges, kick, following):
    """Phase step (s, positive = crossings later) and kick phase (0..1 of a cycle) from the crossings around a kick.

    The crossings before the kick and those after the amplitude has recovered are fitted together as
    t = a + b n + c n^2 + step [n after the kick], so a slow drift of the period does not read as a step.
    """
    before = edges[(edges > kick - BEFORE) & (edges < kick - 0.02e-9)]
    after = edges[(edges > kick + RECOVER) & (edges < following - 0.02e-9)]
    if len(before) < 4 or len(after) < 4:
        raise MeasureError(f"kick at {kick * 1e9:.3f} ns: {len(before)} crossings before and {len(after)} after, 4 each needed")
    period = float(np.median(np.diff(before)))
    times = np.concatenate([before, after])
    counts = np.round((times - before[0]) / period)
    if len(set(counts)) != len(counts):
        raise MeasureError(f"kick at {kick * 1e9:.3f} ns: crossings do not count whole cycles")
    stepped = (times > kick).astype(float)
    design = np.column_stack([np.ones_like(counts), counts, counts ** 2, stepped])
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    phase = ((kick + KICK_WIDTH / 2 - before[-1]) / period) % 1.0
    return float(solution[3]), float(phase), period


def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    """Coefficients [c0, a1, b1, a2, b2, ..] of c0 + sum a_k cos(2 pi k x) + b_k sin(2 pi k x)."""
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    design = np.column_stack(columns)
    if len(phases) < design.shape[1] + 2:
        raise MeasureError(f"{len(phases)} kicks for {design.shape[1]} coefficients")
    solution, *_ = np.linalg.lstsq(design, np.asarray(values, dtype=float), rcond=None)
    return solution


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * order - 1] * np.cos(2 * np.pi * order * phases)
        value += coefficients[2 * order] * np.sin(2 * np.pi * order * phases)
    return value


def fourier_rms(coefficients):
    return float(math.sqrt(coefficients[0] ** 2 + 0.5 * float(np.sum(np.asarray(coefficients[1:]) ** 2))))


def charge_over(time, current, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def coil_inductance(path=os.path.join(ROOT, "spice", "coil.spice")):
    """The coil's series inductance from its pi model."""
    found = re.findall(r"^\s*L\w*\s+\S+\s+\S+\s+([0-9.]+)([a-z]*)\s*$", open(path).read(), re.M | re.I)
    scale = {"": 1.0, "n": 1e-9, "p": 1e-12, "u": 1e-6}
    if len(found) != 1 or found[0][1].lower() not in scale:
        raise MeasureError(f"{path}: {len(found)} inductors, one with a plain value expected")
    return float(found[0][0]) * scale[found[0][1].lower()]


def isf_parse(runner):
    table = runner.table("isf.dat")
    t = table["time"]
    edges = wv.crossings(t, table["vout"], 0.0, "rise")
    kicks, ramp_start, ramp_end, stop = isf_schedule()
    steps, phases, periods = [], [], []
    for index, kick in enumerate(kicks):
        following = kicks[index + 1] if index + 1 < len(kicks) else ramp_start
        step, phase, period = kick_response(edges, kick, following)
        steps.append(step)
        phases.append(phase)
        periods.append(period)
    period = float(np.median(periods))
    # a crossing later by dt is a phase of -2 pi dt / T
    sensitivity = -2 * np.pi * np.array(steps) / period / KICK_Q
    coefficients = fourier_fit(phases, sensitivity)
    residual = sensitivity - fourier_value(coefficients, phases)
    h_rms = fourier_rms(coefficients)
    if np.sqrt(np.mean(residual ** 2)) > 0.3 * h_rms:
        raise MeasureError(f"impulse sensitivity: the fit leaves {np.sqrt(np.mean(residual ** 2)):.3g} rad/C rms "
                           f"against {h_rms:.3g}: kicks too noisy or the response not periodic")
    # bias points: the tank's node voltages at PHASES points of the cycle before the first kick
    ref_edge = edges[edges < kicks[0] - 0.2e-9][-2]
    states = []
    for index in range(PHASES):
        moment = ref_edge + index / PHASES * period
        states.append({"phase": index / PHASES, "outp": float(np.interp(moment, t, table["v(outp)"])),
                       "outn": float(np.interp(moment, t, table["v(outn)"]))})
    # oscillator's load on vctrl: the ramp's charge over whole cycles, less the current before it
    around = edges[(edges > ramp_start - 0.3e-9) & (edges < ramp_end + 0.6e-9)]
    steady = edges[(edges > ramp_start - 1.6e-9) & (edges < ramp_start - 0.1e-9)]
    current = table["ivctrl"]
    leak = charge_over(t, current, steady[0], steady[-1]) / (steady[-1] - steady[0])
    moved = charge_over(t, current, around[0], around[-1]) - leak * (around[-1] - around[0])
    rise = np.interp(around[-1], t, table["v(vctrl)"]) - np.interp(around[0], t, table["v(vctrl)"])
    if rise < 0.5 * RAMP_V:
        raise MeasureError("vctrl ramp of the impulse run did not move vctrl")
    cvar = moved / rise
    ck2 = wv.crossings(t, table["v(ck2)"], runner.vdd / 2, "rise")
    div2_delay = delay_after(ck2[(ck2 > KICK_FIRST) & (ck2 < ramp_start)], edges, period)
    running = t > kicks[0] - 2e-9
    amplitude = float((table["v(outp)"][running].max() - table["v(outp)"][running].min()) / 2)
    common = float(np.mean((table["v(outp)"][running] + table["v(outn)"][running]) / 2))
    tank_c = 2 / ((2 * np.pi / period) ** 2 * coil_inductance())
    q_max = tank_c * amplitude
    print(f"impulse sensitivity: {KICKS} kicks of {KICK_Q * 1e15:.0f} fC, h rms {h_rms:.4g} rad/C, "
          f"h dc {coefficients[0]:.4g} rad/C (Gamma rms {h_rms * q_max:.3f}, dc {coefficients[0] * q_max:.3f} with "
          f"q_max {q_max * 1e12:.3f} pC); vctrl load {cvar * 1e15:.0f} fF; div2 {div2_delay * 1e12:.1f} ps from the tank "
          "to ck2 (within one oscillator period)")
    return {"vco": {"isf": {"gamma_rms": h_rms * q_max, "gamma_dc": float(coefficients[0]) * q_max,
                            "h_rms_rad_per_c": h_rms, "h_dc_rad_per_c": float(coefficients[0]),
                            "h_fourier_rad_per_c": [float(value) for value in coefficients],
                            "q_max_c": q_max, "period_s": period, "amplitude_v": amplitude, "common_v": common,
                            "kick_phase": phases, "kick_h_rad_per_c": sensitivity.tolist()},
                    "cvar_f": cvar, "tank_states": states},
            "div2": {"delay_s": div2_delay}}


# ---- pump and filter -------------------------------------------------------------------------

CP_SWEEP = (0.1, 1.1, 0.01)
NOISE_WHITE_FROM = 10e6        # spectra above this are read as white where a white level is needed


# The pulse deck: div lags refd by each offset in turn (negative: div leads), PULSE_GROUP cycles at
# each, and the charge of the last PULSE_READ cycles of a group is read. A lone switch's current
# is lower than its DC level and falls as the lone time grows (the source-switched devices' nodes
# fill and empty at every edge), so the model gets the charge per picosecond of lone time for
# each span between these offsets.
PULSE_OFFSETS = (0.0, 25e-12, -25e-12, 100e-12, -100e-12, 300e-12, -300e-12)
PULSE_WARM = 8                 # cycles at zero offset first, unread: the pump leaves idle over about six
PULSE_GROUP = 3                # a group's third cycle reads within 0.2 % of its fourth (tt, 2026-12-23)
PULSE_READ = 1
PULSE_FIRST = 2e-9
PULSE_VOUT = 0.6
PULSE_EDGE = 50e-12
PULSE_RATIO = (0.2, 2.0)       # a lone switch's charge rate against its DC current, outside this is garbled


def pulse_edges(offsets=PULSE_OFFSETS, group=PULSE_GROUP, first=PULSE_FIRST, warm=PULSE_WARM):
    """Rising edges of refd and of div: warm cycles in step, then each offset in turn, group cycles each."""
    refd = [first + cycle * T_REF for cycle in range(warm + len(offsets) * group)]
    div = [rise + (offsets[(index - warm) // group] if index >= warm else 0.0) for index, rise in enumerate(refd)]
    return refd, div


def clock_pwl(rises, vdd, edge=PULSE_EDGE):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + edge, 0.0)]
    return pwl(points)


def pulse_job(vdd, name="cp_pulse"):
    refd, div = pulse_edges()
    return (name, "model_cp_pulse.sp", {"NAME": name, "REFD_PWL": clock_pwl(refd, vdd), "DIV_PWL": clock_pwl(div, vdd),
                                        "VOUT": PULSE_VOUT, "TSTOP": f"{refd[-1] + T_REF:.6g}"})


def pulse_charges(time, current, offsets=PULSE_OFFSETS, group=PULSE_GROUP, read=PULSE_READ, first=PULSE_FIRST,
                  warm=PULSE_WARM):
    """Mean charge into the output per reference cycle at each offset, over the last cycles of its group.

    A cycle is read from 1 ns before its refd edge to 7 ns after, so that the tail after the
    switches open falls in the cycle that made it.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    refd, _ = pulse_edges(offsets, group, first, warm)
    refd = refd[warm:]
    if len(time) < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(current)):
        raise MeasureError("pulse run: the current is not a waveform")
    if time[-1] < refd[-1] + T_REF - 1e-9 - 1e-12:
        raise MeasureError(f"pulse run: ends at {time[-1] * 1e9:.2f} ns, before its last cycle")
    charges = {}
    for index, offset in enumerate(offsets):
        cycles = []
        for rise in refd[(index + 1) * group - read:(index + 1) * group]:
            start, stop = rise - 1e-9, rise + T_REF - 1e-9
            inside = (time > start) & (time < stop)
            grid = np.concatenate([[start], time[inside], [stop]])
            cycles.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
        charges[offset] = float(np.mean(cycles))
    return charges


def pulse_ratios(charges, iup, idn):
    """Charge per picosecond of lone time of each switch, over each span of offsets, against its DC current.

    Returns the spans' upper ends (s) and the up and down ratios; a ratio outside PULSE_RATIO fails.
    """
    if 0.0 not in charges or not (iup > 0 and idn > 0):
        raise MeasureError(f"pulse ratios need the zero offset and DC currents (up {iup:.3g}, down {idn:.3g} A)")
    spans = sorted(offset for offset in charges if offset > 0)
    if not spans or any(-offset not in charges for offset in spans):
        raise MeasureError(f"pulse offsets {sorted(charges)} are not symmetric about zero")
    ups, downs, below = [], [], 0.0
    for span in spans:
        ups.append((charges[span] - charges[below]) / (span - below) / iup)
        downs.append((charges[-below if below else 0.0] - charges[-span]) / (span - below) / idn)
        below = span
    low, high = PULSE_RATIO
    if not all(low < ratio < high for ratio in ups + downs):
        raise MeasureError("pulse ratios " + ", ".join(f"{ratio:.3f}" for ratio in ups + downs)
                           + f" lie outside {low}-{high} of the DC currents")
    return spans, ups, downs


def pulse_parse(table, vout, iup, idn):
    """params cp.pulse_* from a pulse run's table and the DC sweeps (vout, iup, idn) at PULSE_VOUT."""
    time = table["time"] if "time" in table else table[next(iter(table))]
    if "ipump" not in table:
        raise MeasureError("pulse run: no ipump column")
    charges = pulse_charges(time, table["ipump"])
    up, down = float(np.interp(PULSE_VOUT, vout, iup)), float(np.interp(PULSE_VOUT, vout, idn))
    spans, ups, downs = pulse_ratios(charges, up, down)
    print("pump pulses: charge a cycle " + ", ".join(f"{offset * 1e12:+.0f} ps {charge * 1e15:+.2f} fC"
                                                     for offset, charge in charges.items())
          + "; lone-switch charge rate against DC, up " + ", ".join(f"{ratio:.3f}" for ratio in ups)
          + ", down " + ", ".join(f"{ratio:.3f}" for ratio in downs)
          + " over spans to " + ", ".join(f"{span * 1e12:.0f}" for span in spans) + " ps")
    return {"pulse_s": spans, "pulse_up": ups, "pulse_dn": downs, "pulse_zero_c": charges[0.0]}


def cp_jobs(runner):
    low, high, step = CP_SWEEP
    return [("cp", "model_cp.sp", {"VLOW": low, "VHIGH": high, "VSTEP": step}), pulse_job(runner.vdd)]


def noise_spectrum(path, column):
    table = wv.read_table(path)
    if column not in table:
        raise MeasureError(f"{path}: no column {column}")
    freq = table["frequency"] if "frequency" in table else table[next(iter(table))]
    density = table[column]
    if len(freq) < 10 or np.any(np.diff(freq) <= 0) or np.any(density <= 0):
        raise MeasureError(f"{path}: not a noise spectrum")
    return {"freq_hz": freq.tolist(), "psd": (density ** 2).tolist()}


# the noise decks read a short-circuit current as the voltage on a noiseless 0.1 ohm between the
# held node and its source: model_cp (pump output), model_dtc_noise (RC node), model_vco_noise (tank)
SENSE_OHM = 0.1


def sense_current(path, column, sense=SENSE_OHM):
    """A noise current's density (A^2/Hz) from the voltage density on its sense resistor."""
    spectrum = noise_spectrum(path, column)
    return {"freq_hz": spectrum["freq_hz"], "psd": (np.asarray(spectrum["psd"]) / sense ** 2).tolist()}


def pump_noise(path, sense=SENSE_OHM):
    """The pump's output noise current density (A^2/Hz), both switches on."""
    return sense_current(path, "cp_noise", sense)


def cp_parse(runner):
    up = runner.table("cp_up.txt")
    down = runner.table("cp_dn.txt")
    points = runner.table("cp_points.txt")
    volts = up[next(iter(up))]
    if len(volts) != len(down[next(iter(down))]) or np.any(np.abs(volts - down[next(iter(down))]) > 1e-9):
        raise MeasureError("pump up and down sweeps differ in their voltages")
    iup, idn = up["iup"], down["idn"]
    unit = (points["i11_a"][0] - points["i4_a"][0]) / 7
    middle = int(np.argmin(np.abs(volts - 0.6)))
    if not (iup[middle] > 0 and idn[middle] > 0 and unit > 0):
        raise MeasureError(f"pump currents at 0.6 V: up {iup[middle]:.3g}, down {idn[middle]:.3g} A, unit {unit:.3g} A")
    ratio = iup[middle] / unit
    if abs(ratio - ICP_RESET_UNITS) > 1.0:
        # the model scales the reset code's tables to other codes; the logic keeps the reset code
        print(f"pump: the reset code gives {ratio:.2f} units, not {ICP_RESET_UNITS}: the model is exact at the "
              "reset code only")
    noise = pump_noise(runner.path("cp_noise.txt"))
    print(f"pump: up {iup[middle] * 1e6:.1f} uA, down {idn[middle] * 1e6:.1f} uA at 0.6 V; unit {unit * 1e6:.3f} uA; "
          f"leakage {points['leak_a'][0] * 1e9:+.2f} nA; noise with both on "
          f"{math.sqrt(np.interp(1e6, noise['freq_hz'], noise['psd'])) * 1e12:.2f} pA/rtHz at 1 MHz")
    pulse = pulse_parse(runner.table("cp_pulse.txt"), volts, iup, idn)
    return {"cp": {"vout": volts.tolist(), "iup_a": iup.tolist(), "idn_a": idn.tolist(), "unit_a": float(unit),
                   "leak_a": float(points["leak_a"][0]), **pulse},
            "noise": {"cp_on": {**noise, "unit": "A^2/Hz at the pump output, up and down on"}}}


def lf_jobs(runner):
    return [("lf", "model_lf.sp", {})]


def lf_parse(runner):
    points = runner.table("lf_points.txt")
    omega = 2 * np.pi * 1e6
    values = {"r1": 0.05 / points["ir1_a"][0], "r3": 0.1 / points["ir3_a"][0],
              "c2": abs(points["y1_s"][0]) / omega, "c1": abs(points["yc_s"][0]) / omega,
              "c3": abs(points["yv_s"][0]) / omega}
    # the probes' nodes also see the other branches' R: Im(Y) is the capacitance alone
    for name, value in values.items():
        if not (value > 0 and math.isfinite(value)):
            raise MeasureError(f"filter {name} reads {value}")
    presets = [float(points[f"pre{code}_v"][0]) for code in (1, 2, 3)]
    if not presets[0] < presets[1] < presets[2]:
        raise MeasureError(f"filter presets {presets} V do not rise with the code")
    noise = noise_spectrum(runner.path("lf_noise.txt"), "lf_noise")
    print(f"filter: R1 {values['r1'] / 1e3:.2f} k, C1 {values['c1'] * 1e12:.2f} p, C2 {values['c2'] * 1e12:.3f} p, "
          f"R3 {values['r3'] / 1e3:.2f} k, C3 {values['c3'] * 1e12:.3f} p; presets "
          + ", ".join(f"{volts:.3f}" for volts in presets) + " V")
    return {"lf": {**values, "preset_v": presets},
            "noise": {"lf_vctrl": {**noise, "unit": "V^2/Hz at vctrl, pump off, loop open"}}}


# ---- PFD and BBPD ----------------------------------------------------------------------------

PFD_CYCLE = 4e-9
PFD_FIRST = 1e-9
PFD_SKEWS = (0.0, 1e-9)                                   # min pulse, reset delay
BBPD_SKEWS = (-16e-12, -12e-12, -9e-12, -7e-12, -5e-12, -3e-12, -1e-12, 1e-12, 4e-12)   # at the sources; the buffers add 2-3 ps
BBPD_PRIME = 100e-12
# Hold cycles: the leading input is a pulse as short as the divider's (div.high_s 617 ps at tt,
# model bench 2026-12-25), the other input comes HOLD_LEAD after it. The leading side's output
# either holds until the other arrives and the reset clears both, or follows its input down.
HOLD_PULSE = 0.6e-9
HOLD_LEAD = 2e-9
HOLD_CYCLE = 8e-9              # the other input's output may stay high to its input's fall, 3.6 ns in
HOLD_FOLLOW = (-50e-12, 0.8e-9)   # a following output's fall after its input's at vdd/2 (256 ps, tt hand run 2026-12-25)
HOLD_RESET = 1.5e-9            # a holding output and the other one fall this soon after the other input
SOURCE_EDGE = 100e-12
SOURCE_WIDTH = 1.4e-9


def pfd_schedule():
    """Skew (div after refd) of each cycle, and which cycles are judged: a settling cycle, the PFD's
    two, each BBPD skew after a priming cycle of the opposite sign, then the two hold cycles (div
    leading, refd leading)."""
    skews, roles = [0.0], [None]
    for skew in PFD_SKEWS:
        skews.append(skew)
        roles.append(("pfd", skew))
    for skew in BBPD_SKEWS:
        skews += [-BBPD_PRIME if skew >= 0 else BBPD_PRIME, skew]
        roles += [None, ("bbpd", skew)]
    skews += [-HOLD_LEAD, HOLD_LEAD]
    roles += [("hold", "div"), ("hold", "refd")]
    return skews, roles


def pfd_sources():
    """Falling source edges and low times of refd and div, cycle by cycle, and the run's end.

    A hold cycle starts with its leading input's short pulse; every other cycle starts at refd.
    """
    skews, roles = pfd_schedule()
    refs, divs, ref_widths, div_widths = [], [], [], []
    start = PFD_FIRST
    for skew, role in zip(skews, roles):
        hold = role is not None and role[0] == "hold"
        ref = start - min(skew, 0.0) if hold else start
        refs.append(ref)
        divs.append(ref + skew)
        ref_widths.append(HOLD_PULSE - SOURCE_EDGE if hold and skew > 0 else SOURCE_WIDTH)
        div_widths.append(HOLD_PULSE - SOURCE_EDGE if hold and skew < 0 else SOURCE_WIDTH)
        start += HOLD_CYCLE if hold else PFD_CYCLE
    return refs, divs, ref_widths, div_widths, start


def falling_source(edges, vdd, edge=SOURCE_EDGE, width=SOURCE_WIDTH):
    """Idles high, falls at each edge and stays low for width (one for all or one per edge); the
    inverting buffer after it makes a pulse about width + edge wide at vdd/2."""
    widths = [width] * len(edges) if np.isscalar(width) else list(width)
    if len(widths) != len(edges):
        raise MeasureError(f"{len(widths)} widths for {len(edges)} edges")
    points = [(0.0, vdd)]
    for start, low in zip(edges, widths):
        points += [(start, vdd), (start + edge, 0.0), (start + edge + low, 0.0), (start + 2 * edge + low, vdd)]
    return pwl(points)


def pfd_jobs(runner):
    refs, divs, ref_widths, div_widths, stop = pfd_sources()
    return [("pfd", "model_pfd.sp", {"CYCLE": f"{PFD_CYCLE:g}", "REF_PWL": falling_source(refs, runner.vdd, width=ref_widths),
                                     "DIV_PWL": falling_source(divs, runner.vdd, width=div_widths),
                                     "TSTOP": f"{stop:.6g}"})]


def bbpd_threshold(decisions):
    """Skew at which the decision flips, and the width of the bracket, from (skew, late) pairs.

    The decisions must change exactly once along the skew; the threshold is the middle of the bracket.
    """
    decisions = sorted(decisions)
    levels = [late for _, late in decisions]
    flips = [index for index in range(len(levels) - 1) if levels[index] != levels[index + 1]]
    if len(flips) != 1:
        raise MeasureError(f"BBPD decisions {levels} over skews {[s for s, _ in decisions]} do not flip exactly once")
    low, high = decisions[flips[0]][0], decisions[flips[0] + 1][0]
    return (low + high) / 2, high - low, levels[-1]


def holds(t, lead, other, lead_edges, other_rise, vdd, name="output"):
    """1 if the leading input's output stays high after its short input falls, until the other input
    arrives and the reset clears both outputs; 0 if it falls with its input. Anything else fails.

    t, lead, other: the run's time and both outputs; lead_edges: the leading input's rise and fall,
    other_rise: the other input's rise, all at vdd/2.
    """
    half = vdd / 2
    lead_rise, lead_fall = lead_edges
    if not lead_rise < lead_fall < other_rise:
        raise MeasureError(f"hold cycle of the {name}: input edges {lead_rise * 1e9:.3f}, {lead_fall * 1e9:.3f}, "
                           f"{other_rise * 1e9:.3f} ns out of order")
    rises = wv.crossings(t, lead, half, "rise")
    rises = rises[(rises > lead_rise - 0.1e-9) & (rises < lead_fall)]
    falls = wv.crossings(t, lead, half, "fall")
    if len(rises) != 1 or not np.any(falls > rises[0]):
        raise MeasureError(f"hold cycle: the {name} makes {len(rises)} rises while its short input is high, one "
                           "pulse expected")
    fall = falls[falls > rises[0]][0]
    # the level after the input's fall, and just before the other input arrives
    early, late = (float(np.interp(moment, t, lead)) for moment in (lead_fall + HOLD_FOLLOW[1] + 0.1e-9,
                                                                    other_rise - 0.1e-9))
    if max(early, late) < 0.2 * vdd and lead_fall + HOLD_FOLLOW[0] < fall < lead_fall + HOLD_FOLLOW[1]:
        return 0
    if min(early, late) > 0.8 * vdd and other_rise < fall < other_rise + HOLD_RESET:
        other_rises = wv.crossings(t, other, half, "rise")
        other_falls = wv.crossings(t, other, half, "fall")
        window = (other_rise - 0.1e-9, other_rise + HOLD_RESET)
        if (np.any((other_rises > window[0]) & (other_rises < window[1]))
                and np.any((other_falls > window[0]) & (other_falls < window[1]))):
            return 1
    raise MeasureError(f"hold cycle: the {name} neither holds nor follows its input (falls at "
                       f"{(fall - lead_fall) * 1e12:+.0f} ps from its input's fall, {early:.3f} V then {late:.3f} V "
                       "before the other input)")


def pfd_parse(runner):
    table = runner.table("pfd_waves.txt")
    t = table["time"]
    half = runner.vdd / 2
    refd = wv.crossings(t, table["v(refd)"], half, "rise")
    div = wv.crossings(t, table["v(div)"], half, "rise")
    refd_fall = wv.crossings(t, table["v(refd)"], half, "fall")
    div_fall = wv.crossings(t, table["v(div)"], half, "fall")
    up_rise, up_fall = (wv.crossings(t, table["v(up)"], half, edge) for edge in ("rise", "fall"))
    dn_rise, dn_fall = (wv.crossings(t, table["v(dn)"], half, edge) for edge in ("rise", "fall"))
    skews, roles = pfd_schedule()
    if len(refd) != len(skews) or len(div) != len(skews):
        raise MeasureError(f"PFD run: {len(refd)} refd and {len(div)} div edges for {len(skews)} cycles")
    figures, decisions = {}, []

    def width(rises, falls, start):
        rise = rises[(rises > start - 0.2e-9) & (rises < start + 1.5e-9)]
        fall = falls[falls > start - 0.2e-9]
        if len(rise) != 1 or not len(fall) or fall[0] < rise[0]:
            raise MeasureError(f"PFD run: no single pulse after {start * 1e9:.2f} ns")
        return rise[0], fall[0]

    def fall_after(falls, rise):
        after = falls[falls > rise]
        if not len(after):
            raise MeasureError(f"PFD run: an input rises at {rise * 1e9:.3f} ns and never falls")
        return after[0]

    for index, role in enumerate(roles):
        if role is None:
            continue
        kind, skew = role
        if kind == "pfd" and skew == 0.0:
            widths = [fall - rise for rise, fall in (width(up_rise, up_fall, refd[index]),
                                                     width(dn_rise, dn_fall, div[index]))]
            figures["min_pulse_s"] = float(np.mean(widths))
        elif kind == "pfd":
            _, fall = width(up_rise, up_fall, refd[index])
            figures["reset_delay_s"] = float(fall - div[index])
        elif kind == "hold" and skew == "div":
            figures["dn_holds"] = holds(t, table["v(dn)"], table["v(up)"], (div[index], fall_after(div_fall, div[index])),
                                        refd[index], runner.vdd, "dn output (div leading)")
        elif kind == "hold":
            figures["up_holds"] = holds(t, table["v(up)"], table["v(dn)"],
                                        (refd[index], fall_after(refd_fall, refd[index])), div[index], runner.vdd,
                                        "up output (refd leading)")
        else:
            sample = refd[index] + PFD_CYCLE * 0.8
            level = float(np.interp(sample, t, table["v(late)"]))
            if 0.2 * runner.vdd < level < 0.8 * runner.vdd:
                raise MeasureError(f"BBPD at {skew * 1e12:+.1f} ps: late at {level:.3f} V is no logic level")
            measured = div[index] - refd[index]
            decisions.append((measured, int(level > half)))
    threshold, bracket, late_when_div_late = bbpd_threshold(decisions)
    print(f"pfd: pulse {figures['min_pulse_s'] * 1e12:.1f} ps at zero skew, reset {figures['reset_delay_s'] * 1e12:.1f} ps "
          f"after the later edge; bbpd flips at {threshold * 1e12:+.2f} ps (div after refd) within {bracket * 1e12:.2f} ps, "
          f"late = {late_when_div_late} when div comes later; after a {HOLD_PULSE * 1e9:.1f} ns input leading by "
          f"{HOLD_LEAD * 1e9:.0f} ns, up {'holds' if figures['up_holds'] else 'follows refd'}, dn "
          f"{'holds' if figures['dn_holds'] else 'follows div'}")
    return {"pfd": figures, "bbpd": {"offset_s": threshold, "window_s": bracket,
                                     "late_when_div_late": late_when_div_late}}


# ---- receiver noise --------------------------------------------------------------------------

def refnoise_jobs(runner):
    return [("refnoise", "model_refnoise.sp", {})]


def refnoise_parse(runner):
    """The receiver's first stage at its self-biased switching point (the DTC's noise is on the edge, below)."""
    points = runner.table("refnoise_points.txt")
    spectrum = noise_spectrum(runner.path("rx_noise.txt"), "rx_noise")
    level = points["rx_v"][0]
    if abs(level - runner.vdd / 2) > 0.15 * runner.vdd:
        raise MeasureError(f"rx sits at {level:.3f} V at its bias point, not near the middle of the swing")
    print(f"receiver noise: bias point {level:.3f} V")
    return {"noise": {"rx": {**spectrum, "unit": "V^2/Hz at the output at its switching point", "level_v": float(level)}}}


# ---- DTC noise on the timed edge -------------------------------------------------------------

# Kicks at fractions of each cell's delay after its input's crossing, both cells on the same edge:
# the first cell's shift is read from ref to half, the second's from half to refd. A few repeat at
# twice the charge to show that the response is linear.
DTC_KICK_Q = 2e-15
DTC_KICK_WIDTH = 10e-12
# the first ones are close: until the clear inverter lets go (about 0.1 of the delay) M13 holds the
# node, and a kick then decays with its 70 ps
DTC_KICK_FRACTIONS = (-0.4, -0.3, -0.22, -0.15, -0.08, 0.0, 0.08, 0.18, 0.3, 0.42, 0.54, 0.64, 0.72, 0.8, 0.88,
                      0.96, 1.04)
DTC_KICK_DOUBLE = (0.3, 0.64)    # where the sensitivity is flat: a kick moves its own edge
DTC_KICK_WARM = 2              # unkicked edges first: the receiver's bias still moves by 1 ps an edge
DTC_KICK_LINEAR = 0.05         # double kick's sensitivity against the single's, of the largest
DTC_KICK_ENDS = 0.15           # the window's first and last kicks, of the largest: the edge lies inside
DTC_KICK_FLOOR = 0.05          # unkicked delays apart, of the largest single-kick shift (0.02 at tt)
DTC_KICK_MAXSTEP = "10p"       # 20 ps steps scatter the unkicked delays by 0.3 ps (tt, 2026-12-25)
DTC_CELLS = ("dtc_cell1", "dtc_cell2")
DTC_HELD = ("in", "load", "clear", "reset", "dly")
DTC_NOISE_SWEEP = "dec 10 10k 1g"


def dtc_kick_schedule():
    """(fraction, charge) of each timed edge after the warm ones; None for an unkicked edge (first and last)."""
    kicks = [(fraction, DTC_KICK_Q) for fraction in DTC_KICK_FRACTIONS]
    kicks += [(fraction, 2 * DTC_KICK_Q) for fraction in DTC_KICK_DOUBLE]
    return [None] * (DTC_KICK_WARM + 1) + kicks + [None]


def dtc_kick_pwl(rises, schedule, cell, width=DTC_KICK_WIDTH):
    """Triangles at rise + in + fraction * span of the cell (deck parameters), scaled by the deck's kicked."""
    points = ["0 0"]
    for rise, kick in zip(rises, schedule):
        if kick is None:
            continue
        fraction, charge = kick
        start = f"{rise:.6g}+in{cell}+{fraction:g}*span{cell}-{width / 2:g}"
        points += [f"{{{start}}} 0", f"{{{start}+{width / 2:g}}} {{kicked*{2 * charge / width:g}}}",
                   f"{{{start}+{width:g}}} 0"]
    return " ".join(points)


def dtcnoise_jobs(runner):
    schedule = dtc_kick_schedule()
    points, rises = reference_points(len(schedule), runner.vdd)
    return [("dtc_kick", "model_dtc_kick.sp",
             {"REF_PWL": pwl(points), "KICK1_PWL": dtc_kick_pwl(rises, schedule, 1),
              "KICK2_PWL": dtc_kick_pwl(rises, schedule, 2), "HALF": f"{runner.vdd / 2:g}",
              "PROBE_RISE": f"{rises[1]:.6g}", "PROBE_FROM": f"{rises[1] - 0.5e-9:.6g}",
              "TPROBE": f"{rises[1] + 2.6e-9:.6g}", "MAXSTEP": DTC_KICK_MAXSTEP, "TSTOP": f"{rises[-1] + 2.6e-9:.6g}"})]


def cell_edges(table, rises, vdd):
    """Per timed edge, the crossings of ref, half and refd (the cells' inputs and outputs)."""
    t = table["time"]
    found = {node: wv.crossings(t, table[f"v({node})"], vdd / 2, "rise") for node in ("ref", "xdtc.half", "refd")}
    rows = []
    for rise in rises:
        row = []
        for node, edges in found.items():
            inside = edges[(edges > rise - 0.5e-9) & (edges < rise + T_REF / 2)]
            if len(inside) != 1:
                raise MeasureError(f"kick run: {len(inside)} {node} edges after the reference edge at "
                                   f"{rise * 1e9:.2f} ns, one expected")
            row.append(inside[0])
        rows.append(row)
    return np.array(rows)


def kick_sensitivity(edges, rises, schedule, starts, spans):
    """Each cell's delay sensitivity to charge at its RC node (s/C) at instants after its input's crossing.

    edges: per edge the crossings of the first cell's input, the cells' midpoint and the output;
    starts and spans: each cell's input crossing after the source's edge and its delay, as the deck
    placed the kicks. Returns per cell the sorted instants and sensitivities of the single kicks, and
    the largest difference of a double kick's sensitivity from the single one's at its fraction.
    """
    edges = np.asarray(edges, dtype=float)
    delays = np.diff(edges, axis=1)
    quiet = [index for index, kick in enumerate(schedule) if kick is None][DTC_KICK_WARM:]
    if len(quiet) < 2:
        raise MeasureError("kick run: two unkicked edges needed after the warm ones")
    # a slow drift of the delays between the unkicked edges is taken out as a line
    reference = np.array([np.interp(rises, np.asarray(rises)[quiet], delays[quiet, cell]) for cell in range(2)]).T
    out = {}
    for cell in range(2):
        singles, doubles = {}, {}
        for index, kick in enumerate(schedule):
            if kick is None:
                continue
            fraction, charge = kick
            centre = rises[index] + starts[cell] + fraction * spans[cell]
            instant = centre - edges[index, cell]
            shift = delays[index, cell] - reference[index, cell]
            (singles if charge == DTC_KICK_Q else doubles)[fraction] = (instant, shift / charge, shift)
        if sorted(singles) != sorted(DTC_KICK_FRACTIONS):
            raise MeasureError("kick run: single kicks missing")
        order = sorted(singles)
        instants = np.array([singles[fraction][0] for fraction in order])
        sensitivity = np.array([singles[fraction][1] for fraction in order])
        largest = float(np.max(np.abs(sensitivity)))
        biggest_shift = max(abs(singles[fraction][2]) for fraction in order)
        floor = abs(delays[quiet[0], cell] - delays[quiet[-1], cell])
        name = DTC_CELLS[cell]
        if largest <= 0 or floor > DTC_KICK_FLOOR * biggest_shift:
            raise MeasureError(f"{name}: unkicked delays {floor * 1e12:.3f} ps apart against kicked shifts up to "
                               f"{biggest_shift * 1e12:.3f} ps")
        if sensitivity[np.argmax(np.abs(sensitivity))] > 0:
            raise MeasureError(f"{name}: charge into the RC node delays its rising edge (shift sign)")
        if max(abs(sensitivity[0]), abs(sensitivity[-1])) > DTC_KICK_ENDS * largest:
            raise MeasureError(f"{name}: the kicks' first or last instant still moves the edge by "
                               f"{max(abs(sensitivity[0]), abs(sensitivity[-1])) / largest:.2f} of the most: "
                               "the window misses part of the edge")
        linear = max(abs(doubles[fraction][1] - singles[fraction][1]) for fraction in DTC_KICK_DOUBLE) / largest
        if linear > DTC_KICK_LINEAR:
            raise MeasureError(f"{name}: a double kick's sensitivity differs by {linear:.3f} of the largest: not linear")
        out[name] = {"instants_s": instants, "h_s_per_c": sensitivity, "linearity": linear,
                     "delay_s": float(delays[quiet[0], cell])}
    return out


def bias_points(table, edge, instants, cell):
    """The cell's held nodes at instants after its input's crossing on one unkicked edge."""
    prefix = "xdtc.xfirst" if cell == 0 else "xdtc.xsecond"
    nodes = {"in": "v(ref)" if cell == 0 else "v(xdtc.half)", "load": f"v({prefix}.load)",
             "clear": f"v({prefix}.clear)", "reset": f"v({prefix}.reset)", "dly": f"v({prefix}.dly)"}
    t = table["time"]
    return [{name: float(np.interp(edge + instant, t, table[column])) for name, column in nodes.items()}
            for instant in instants]


def dtcnoise_parse(runner):
    schedule = dtc_kick_schedule()
    _, rises = reference_points(len(schedule), runner.vdd)
    points = runner.table("dtc_kick_points.txt")
    starts = (float(points["in1"][0]), float(points["in2"][0]))
    spans = (float(points["span1"][0]), float(points["span2"][0]))
    table = runner.table("dtc_kick.txt")
    edges = cell_edges(table, rises, runner.vdd)
    cells = kick_sensitivity(edges, rises, schedule, starts, spans)
    quiet = DTC_KICK_WARM
    for index, name in enumerate(DTC_CELLS):
        cells[name]["bias"] = bias_points(table, edges[quiet, index], cells[name]["instants_s"], index)
    print("DTC kicks: " + "; ".join(
        f"{name} delay {entry['delay_s'] * 1e12:.1f} ps, sensitivity up to "
        f"{np.max(np.abs(entry['h_s_per_c'])) * 1e-3:.3f} ps/fC, double kicks within {entry['linearity']:.3f}"
        for name, entry in cells.items()))
    return {"noise": {"dtc_edge": {name: {key: plain(value) for key, value in entry.items()}
                                   for name, entry in cells.items()}}}


def dtc_noise_jobs(runner, edge):
    lines = []
    for name in DTC_CELLS:
        for index, point in enumerate(edge[name]["bias"]):
            lines += [f"* {name}, instant {index}"] + [f"alter vheld_{node} dc = {point[node]:.5f}" for node in DTC_HELD]
            lines += ["op", f"noise v(xcell.load,held_load) vheld_load {DTC_NOISE_SWEEP}", "setplot previous",
                      "let inoise = onoise_spectrum", f"wrdata dtc_noise_{name}_{index}.txt inoise"]
    return [("dtc_noise", "model_dtc_noise.sp", {"POINT_RUNS": "\n".join(lines)})]


def dtc_noise_parse(runner, edge):
    """Short-circuit noise current into the RC node at each instant: its density and white level (the top)."""
    out = {}
    for name in DTC_CELLS:
        densities = []
        for index in range(len(edge[name]["bias"])):
            spectrum = sense_current(runner.path(f"dtc_noise_{name}_{index}.txt"), "inoise")
            densities.append(spectrum["psd"])
        freq = spectrum["freq_hz"]
        white = [psd[-1] for psd in densities]
        out[name] = {"freq_hz": freq, "psd": densities, "white_psd": white}
    print("DTC RC node noise: white " + "; ".join(
        f"{name} {math.sqrt(min(entry['white_psd'])) * 1e12:.2f}-{math.sqrt(max(entry['white_psd'])) * 1e12:.2f}"
        for name, entry in out.items()) + f" pA/rtHz at {out[DTC_CELLS[0]]['freq_hz'][-1] / 1e9:.2g} GHz")
    return {"noise": {"dtc_edge": {name: {**entry, "unit": "A^2/Hz into the RC node, held at the edge's instants"}
                                   for name, entry in out.items()}}}


# ---- oscillator noise ------------------------------------------------------------------------

VCO_NOISE_SWEEP = "dec 10 10k 100meg"
WEIGHT_UNIT = 1e11             # rad/C of the impulse sensitivity per volt of gain of the weighting sources


def tank_weights(isf, phase):
    """Impulse sensitivity (rad/C) of outp and of outn at a phase, outn's half a cycle later, as the
    deck's gains write them."""
    coefficients = isf["h_fourier_rad_per_c"]
    gains = fourier_value(coefficients, [phase, phase + 0.5]) / WEIGHT_UNIT
    return [float(f"{gain:.9g}") for gain in gains]


def vco_noise_jobs(runner, states, isf):
    """At each bias point: the low-frequency spectrum of each node's current, and the spectrum of
    the ISF-weighted sum of both at low frequency and at the carrier."""
    frequency = 1 / isf["period_s"]
    carrier = f"lin 2 {frequency:.6g} {frequency * 1.001:.6g}"
    lines = []
    for index, state in enumerate(states):
        gain_p, gain_n = tank_weights(isf, state["phase"])
        lines += [f"* bias point {index}: phase {state['phase']:.3f} of the cycle",
                  f"alter vhp dc = {state['outp']:.5f}", f"alter vhn dc = {state['outn']:.5f}",
                  f"alter eweight_p gain = {gain_p:.9g}", f"alter eweight_n gain = {gain_n:.9g}", "op"]
        runs = [("outp_low", "v(outp,hp)", VCO_NOISE_SWEEP), ("outn_low", "v(outn,hn)", VCO_NOISE_SWEEP),
                ("weighted_low", "v(weighted)", VCO_NOISE_SWEEP), ("weighted_carrier", "v(weighted)", carrier)]
        for label, output, sweep in runs:
            lines += [f"noise {output} vhp {sweep}", "setplot previous",
                      "let inoise = onoise_spectrum", f"wrdata vco_noise_{index}_{label}.txt inoise"]
    return [("vco_noise", "model_vco_noise.sp", {"VCTRL": PUSH_VCTRL, "PHASE_RUNS": "\n".join(lines)})]


def vco_noise_parse(runner, states, isf):
    """Per bias point: the weights, the weighted sum's density in (rad/s)^2/Hz (low-frequency
    spectrum and white level at the carrier) and each node's low-frequency current in A^2/Hz."""
    weighted_scale = (WEIGHT_UNIT / SENSE_OHM) ** 2
    out = []
    for index, state in enumerate(states):
        gain_p, gain_n = tank_weights(isf, state["phase"])
        entry = {"phase": state["phase"], "outp_v": state["outp"], "outn_v": state["outn"],
                 "weight_rad_per_c": {"outp": gain_p * WEIGHT_UNIT, "outn": gain_n * WEIGHT_UNIT}}
        for node in ("outp", "outn"):
            entry[node] = sense_current(runner.path(f"vco_noise_{index}_{node}_low.txt"), "inoise")
        low = noise_spectrum(runner.path(f"vco_noise_{index}_weighted_low.txt"), "inoise")
        carrier = wv.read_table(runner.path(f"vco_noise_{index}_weighted_carrier.txt"))
        if "inoise" not in carrier or len(carrier["inoise"]) != 2 or not np.all(carrier["inoise"] > 0):
            raise MeasureError(f"vco noise at bias point {index}: no weighted noise at the carrier")
        entry["weighted"] = {"freq_hz": low["freq_hz"], "psd": (np.asarray(low["psd"]) * weighted_scale).tolist(),
                             "white_psd": float(np.mean(carrier["inoise"] ** 2) * weighted_scale)}
        out.append(entry)
    white = np.mean([entry["weighted"]["white_psd"] for entry in out])
    print(f"oscillator noise: {len(out)} bias points, ISF-weighted white density at the carrier "
          f"{white:.4g} (rad/s)^2/Hz over the cycle")
    return {"noise": {"vco_tank": {"points": out, "unit": "outp and outn: A^2/Hz into the node; weighted: "
                                   "(rad/s)^2/Hz of the ISF-weighted sum; tank held at the cycle's bias point"}}}


# ---- the whole measurement -------------------------------------------------------------------

STAGES = ("cp", "dtc", "tune", "isf", "push", "pfd", "refnoise", "dtcnoise", "lf")


def merge(target, source):
    for key, value in source.items():
        if isinstance(value, dict) and isinstance(target.get(key), dict):
            merge(target[key], value)
        elif key in target:
            raise MeasureError(f"two stages write {key}")
        else:
            target[key] = value
    return target


def measure(runner, stages=STAGES, reuse=()):
    """Every deck at the corner, then the oscillator's noise at bias points read from the impulse run and
    the DTC cells' noise at instants read from the kick run.

    Stages in reuse are not run again: their outputs from an earlier run in the folder are read.
    """
    runner.prepare()
    runner.run([job for stage in stages if stage not in reuse for job in globals()[f"{stage}_jobs"](runner)])
    params = {"corner": runner.corner, "vdd": runner.vdd, "temp_c": runner.temp}
    for stage in stages:
        merge(params, globals()[f"{stage}_parse"](runner))
    states = params["vco"].pop("tank_states")
    isf = params["vco"]["isf"]
    edge = params["noise"]["dtc_edge"]
    runner.run(div_jobs(runner, isf) + vco_noise_jobs(runner, states, isf) + dtc_noise_jobs(runner, edge))
    merge(params, div_parse(runner))
    merge(params, vco_noise_parse(runner, states, isf))
    merge(params, dtc_noise_parse(runner, edge))
    params["cpu_s"] = {name: runner.cpu[name] for name in sorted(runner.cpu)}
    params["elapsed_s"] = {name: runner.elapsed[name] for name in sorted(runner.elapsed)}
    return params


def plain(value):
    """numpy scalars and arrays as JSON numbers and lists."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return [plain(item) for item in value.tolist()]
    if isinstance(value, np.generic):
        return value.item()
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="params file (default: params.json in $SIGNOFF_DIR)")
    parser.add_argument("--reuse", nargs="*", default=[], choices=STAGES,
                        help="by hand: read these stages' outputs of an earlier run in the folder instead of running them")
    options = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    try:
        runner = Runner()
        print(f"block measurements at {runner.corner}, vdd {runner.vdd} V, {runner.temp:g} C, in {runner.folder}")
        params = plain(measure(runner, reuse=options.reuse))
        out = options.out or os.path.join(runner.base, "params.json")
        with open(out, "w") as handle:
            json.dump(params, handle, indent=1)
        print(f"block measurements: {sum(params['cpu_s'].values()):.0f} s of ngspice CPU ("
              + ", ".join(f"{name} {seconds:.0f}" for name, seconds in params["cpu_s"].items())
              + f"), {sum(params['elapsed_s'].values()):.0f} s of ngspice's elapsed time; wrote {out}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
