"""Loop bench plumbing: the run folder, ngspice runs, workers, and measurements every run shares."""

import math
import os
import re
import resource
import subprocess
import sys
import threading
import time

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
LOCK_OFFSET = 50e-12         # phase step of the reference before the ten transistor cycles
PHASES = 5                   # residue phases of FRAC = 26214 (0.4 of a period a division)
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
V_PRESET = 0.6               # band search and preset point
KICK = 0.2
SLOW_NODES = ("vbpf", "vrep", "vbl", "gvhp", "gvlp", "gvhn", "gvln")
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
    """PWL pairs; times keep a femtosecond at 5 us (six digits put every edge past 1 us on a 10 ps grid)."""
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)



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
# CI rehearsal of 2026-12-22, so at ff the chain deck starts from the tank alone at once. The top
# deck holds them: with its own 10 Gohm shunt and the mmd's start state its operating point at ff
# converges by dynamic gmin stepping, and from the tank alone its tank moved some 500 ppm over the
# first 100-200 ns while the slow nodes settled.
TANK_ONLY_AT = {"ff": {"loop_chain.sp"}}
TANK_ONLY_OPTION = ".option rshunt=1e10"
# At ff near both ends of the range (FRAC 2621 and 49807, 2026-12-24) the chain deck's operating
# point failed from the tank alone too (gmin, source stepping and the transient operating point);
# with 1 Gohm on every node (1 nA at 1 V) dynamic gmin stepping found it. Only a template whose
# tank-only run failed takes it, and keeps it, so runs that repeat one another still do.
STRONG_SHUNT_OPTION = ".option rshunt=1e9"
STRONG_SHUNT = set()         # deck templates whose tank-only operating point failed with the 10 Gohm shunt
# ngspice's last resort before the transient operating point; a run that failed after it is retried
OP_FAILED = re.compile(r"Warning: source stepping failed", re.I)


def operating_point_failed(bench, name):
    """Whether run name's log shows its operating point failing (gmin and source stepping); no log, no."""
    folder = getattr(bench, "folder", None)
    try:
        with open(os.path.join(folder, f"{name}.log"), errors="replace") as handle:
            return bool(OP_FAILED.search(handle.read()))
    except (OSError, TypeError):
        return False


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
    if template not in STRONG_SHUNT:
        try:
            return bench.run(name, template, {**values, "TANK_IC": TANK_ONLY_OPTION + "\n" + start},
                             minutes=minutes, metered=metered)
        except MeasureError as error:
            # only a failed operating point is run again, with the stronger shunt
            if not operating_point_failed(bench, name):
                raise
            say(f"{error}; its operating point failed, so {template} runs from here on with 1 Gohm on every node")
            STRONG_SHUNT.add(template)
    return bench.run(name, template, {**values, "TANK_IC": STRONG_SHUNT_OPTION + "\n" + start}, minutes=minutes,
                     metered=metered)



def charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(trapezoid(np.interp(grid, time, current), grid))



def path_delay(dtc, code):
    """Source edge to refd rising, through the pad, receiver and DTC, at a code."""
    return dtc["source"] + dtc["intercept"] + dtc["slope"] * code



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



FIT_SIDE = ("pump", "filter", "pump_pulse")   # fits for the model's side of the step, off the chain


def fit_cpu(cpu):
    """CPU seconds of the fits' runs so far: every run but the model's side fits."""
    return sum(seconds for name, seconds in cpu.items() if name not in FIT_SIDE)


def chain_cpu(cpu):
    """CPU seconds of the bench's two strands after the fits, each on a core of its own:
    (settling strand, top-deck strand).

    Both start with the fits in series: warm, band, the slowest of the tuning runs side by side,
    then the warm_lock runs. The settling strand goes on with predict, settle_start and settle.
    The top-deck strand runs its lock-point pairs (the slower run of each pair) beside predict,
    hold_start and hold, whose state the ten cycles need, and then the ten cycles (lock).
    """
    def need(name):
        if name not in cpu:
            raise MeasureError(f"chain CPU: no run {name}")
        return cpu[name]

    tuning = [seconds for name, seconds in cpu.items() if re.fullmatch(r"tuning\d+", name)]
    if not tuning:
        raise MeasureError("chain CPU: no tuning run")
    fits = need("warm") + need("band") + max(tuning) + need("warm_lock") + sum(
        seconds for name, seconds in cpu.items() if re.fullmatch(r"warm_lock\d+", name))
    settling = fits + need("predict") + need("settle_start") + need("settle")
    pairs = {}
    for name, seconds in cpu.items():
        found = re.fullmatch(r"top(\d+)[ab]", name)
        if found:
            pairs[found.group(1)] = max(pairs.get(found.group(1), 0.0), seconds)
    if not pairs:
        raise MeasureError("chain CPU: no top-deck lock-point run")
    beside = need("predict") + need("hold_start") + need("hold")
    top = fits + max(sum(pairs.values()), beside) + need("lock")
    return settling, top


def process_tree_cpu():
    """User and system CPU seconds of this process and of every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
