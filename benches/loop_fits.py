"""Loop bench fits at the corner: the oscillator's warm state, band and tuning curve, lock point, DTC, chain, pump and filter."""

import os
import re
import time

import numpy as np

import measure as wv
from measure import MeasureError
from loop_run import (DRIVER_RISE, PRE_ROLL, ROOT, SLOW_NODES, T_REF, V_PRESET, charge, collect,
                      count_errors, delay_after, in_worker, levels_before, oscillator_edges, say,
                      static_bits, stepped_bits, tank_ic, vctrl_drive, warm_run_of, window_frequency)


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
WARM_STEP = 100e-9           # each Newton step of the lock point
LOCK_STEPS = 3
LOCK_FAR_PPM = 1000          # the stand-in's curve is shifted onto a warm tank no farther off than this
DTC_CODES = [64, 64, 0, 32, 48, 64, 80, 96, 127]
DTC_FIT = (32, 96)           # codes of the gain fit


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
