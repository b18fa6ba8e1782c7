"""Power of the routed logic at the typical Liberty, with switching activity from the logic bench.

The bench (model/logic_tb.sv around the real-number model, built as benches/logic.py builds it, with
Verilator's tracing) runs its lms_high case and dumps from 10 us after lock to the end of the case,
while the loop is locked and LMS trims the gain. The dump is cut down to the logic's own signals, and
each bit's toggle density and duty go to the driver of the routed net of that name (registers, ports
and the combinational nets that keep their RTL names). OpenSTA propagates the rest, with a propagated
density cut to one transition a reference cycle, and the clocks run at their dumped periods.
flow/synthesis_power.py uses the same activity and analysis on the synthesised netlist.
"""

import argparse
import json
import os
import re
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402
from measure import MeasureError, emit  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "ctrl"
CASE = "lms_high"
DUMP_AFTER_US = 10.0
BENCH_SCOPE = ("logic_tb", "dut")
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
HEADER_KEYWORDS = ("$version", "$date", "$comment", "$timescale", "$scope", "$upscope", "$var")
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CLOCKS = ("ref_clk", "div_clk", "pclk")


def logic_scope(vcd_in, vcd_out, scope=BENCH_SCOPE):
    """Copy the variables under `scope` of a VCD into one flat scope named after its last element,
    each named by its path below `scope` joined with dots, with their value changes. Real variables
    are left out. Returns the number of variables kept."""
    stack, kept, names = [], set(), []
    with open(vcd_in) as source, open(vcd_out, "w") as out:
        for line in source:
            words = line.split()
            if not words:
                continue
            if words[0] == "$enddefinitions":
                break
            if words[0] not in HEADER_KEYWORDS or words[-1] != "$end":
                raise MeasureError(f"{vcd_in}: unparsed header line {line.strip()!r}")
            if words[0] == "$timescale":
                out.write(line.strip() + "\n")
            elif words[0] == "$scope":
                stack.append(words[2])
            elif words[0] == "$upscope":
                if not stack:
                    raise MeasureError(f"{vcd_in}: $upscope outside any scope")
                stack.pop()
            elif words[0] == "$var" and tuple(stack[:len(scope)]) == scope and words[1] != "real":
                path = ".".join(stack[len(scope):] + [words[4]])
                names.append(" ".join(["$var", words[1], words[2], words[3], path, *words[5:]]))
                kept.add(words[3])
        else:
            raise MeasureError(f"{vcd_in}: no $enddefinitions")
        if not names:
            raise MeasureError(f"{vcd_in}: no variables under {'.'.join(scope)}")
        out.write(f"$scope module {scope[-1]} $end\n")
        out.writelines(name + "\n" for name in names)
        out.write("$upscope $end\n$enddefinitions $end\n")

        # value changes of the kept variables; a time is written only before one of them, and the
        # last time always, since it ends the stretch
        time, written = None, None
        for line in source:
            text = line.strip()
            if not text:
                continue
            if text[0] == "#":
                time = text
                continue
            if text[0] == "$":
                if time is not None and time != written:
                    out.write(time + "\n")
                    written = time
                out.write(text + "\n")
                continue
            if text[0] in "brBR":
                parts = text.split()
                if len(parts) != 2:
                    raise MeasureError(f"{vcd_in}: unparsed value change {text!r}")
                code = parts[1]
            elif text[0] in "01xzXZ":
                code = text[1:]
            else:
                raise MeasureError(f"{vcd_in}: unparsed line {text!r}")
            if code in kept:
                if time != written:
                    out.write(time + "\n")
                    written = time
                out.write(text + "\n")
        if time is None:
            raise MeasureError(f"{vcd_in}: no value changes")
        if time != written:
            out.write(time + "\n")
    return len(names)


def bit_names(name, width, ranges):
    """Names of a variable's bits, most significant first, as the netlist names them."""
    if not ranges:
        if width != 1:
            raise MeasureError(f"VCD variable {name} has {width} bits and no range")
        return [name]
    found = re.fullmatch(r"\[(\d+):(\d+)\]", ranges[0])
    if not found:
        raise MeasureError(f"VCD variable {name}: unparsed range {ranges[0]!r}")
    msb, lsb = int(found.group(1)), int(found.group(2))
    if abs(msb - lsb) + 1 != width:
        raise MeasureError(f"VCD variable {name}: range {ranges[0]} does not hold {width} bits")
    step = -1 if msb >= lsb else 1
    return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def activities(vcd):
    """Toggle density (transitions per ns) and duty of every bit of a one-scope VCD over its span,
    and the mean period (ns) of each clock port in it. A bit that is x or z counts as neither high
    nor toggling."""
    unit, bits, span = None, {}, None
    with open(vcd) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "$enddefinitions":
                break
            if words[0] == "$timescale":
                found = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", " ".join(words[1:-1]))
                if not found:
                    raise MeasureError(f"{vcd}: unparsed timescale {line.strip()!r}")
                unit = int(found.group(1)) * TIME_UNITS[found.group(2)] * 1e9
            elif words[0] == "$var":
                bits.setdefault(words[3], []).append(bit_names(words[4], int(words[2]), words[5:-1]))
        if unit is None or not bits:
            raise MeasureError(f"{vcd}: no timescale or no variables")

        width = {code: len(names[0]) for code, names in bits.items()}
        value = {code: None for code in bits}
        since = {code: [0] * width[code] for code in bits}
        high = {code: [0] * width[code] for code in bits}
        toggles = {code: [0] * width[code] for code in bits}
        rises = {code: [] for code in bits}
        time = first = None

        def change(code, new):
            old = value[code]
            for index, (before, after) in enumerate(zip(old or "x" * len(new), new)):
                if before == after:
                    continue
                if before == "1":
                    high[code][index] += time - since[code][index]
                if before in "01" and after in "01":
                    toggles[code][index] += 1
                    if after == "1" and len(new) == 1:
                        rises[code].append(time)
                since[code][index] = time
            value[code] = new

        for line in handle:
            text = line.strip()
            if not text or text[0] == "$":
                continue
            if text[0] == "#":
                if not text[1:].isdigit():
                    raise MeasureError(f"{vcd}: unparsed time {text!r}")
                time = int(text[1:])
                first = time if first is None else first
                continue
            if time is None:
                raise MeasureError(f"{vcd}: a value change before the first time")
            if text[0] in "bB":
                parts = text.split()
                if len(parts) != 2 or parts[1] not in bits or not re.fullmatch(r"[01xzXZ]+", parts[0][1:]):
                    raise MeasureError(f"{vcd}: unparsed value change {text!r}")
                code, digits = parts[1], parts[0][1:].lower()
                fill = digits[0] if digits[0] in "xz" else "0"
                change(code, digits.rjust(width[code], fill)[-width[code]:])
            elif text[0] in "01xzXZ" and text[1:] in bits:
                change(text[1:], text[0].lower())
            else:
                raise MeasureError(f"{vcd}: unparsed line {text!r}")
    if time is None or time <= first:
        raise MeasureError(f"{vcd}: no stretch of time")
    span = time - first
    result, periods = {}, {}
    for code, names in bits.items():
        for index in range(width[code]):
            if value[code] is not None and value[code][index] == "1":
                high[code][index] += time - since[code][index]
            density = toggles[code][index] / (span * unit)
            duty = high[code][index] / span
            for variable in names:
                result[variable[index]] = (density, duty)
        for variable in names:
            if variable[0] in CLOCKS and len(rises[code]) >= 3:
                periods[variable[0]] = (rises[code][-1] - rises[code][0]) / (len(rises[code]) - 1) * unit
    missing = [clock for clock in CLOCKS if clock not in periods]
    if missing:
        raise MeasureError(f"{vcd}: the clocks {missing} do not run in the dump")
    return result, periods, span * unit


def write_activity(path, result, periods):
    """The Tcl that power.tcl sources: the clocks at their dumped periods, then each bit's
    density and duty (clock ports left to the clocks)."""
    with open(path, "w") as handle:
        handle.write("set ::power_clocks {" + " ".join(f"{clock} {periods[clock]:.4f}" for clock in CLOCKS) + "}\n")
        for name, (density, duty) in sorted(result.items()):
            if name not in CLOCKS:
                handle.write(f"annotate {{{name}}} {density:.6g} {duty:.6g}\n")


def power_figures(text):
    """Internal, switching, leakage and total power in W from OpenSTA's report_power."""
    totals = []
    for line in text.splitlines():
        if line.startswith("Total"):
            found = re.fullmatch(r"Total\s+" + r"\s+".join([NUMBER] * 4) + r"\s+" + NUMBER + r"%\s*", line)
            if not found:
                raise MeasureError(f"report_power: unparsed line {line.strip()!r}")
            totals.append([float(value) for value in found.groups()[:4]])
    if len(totals) != 1:
        raise MeasureError(f"report_power: {len(totals)} Total lines, not one")
    internal, switching, leakage, total = totals[0]
    if not all(value >= 0 for value in totals[0]) or total <= 0:
        raise MeasureError(f"report_power: negative or zero power in {totals[0]}")
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise MeasureError(f"report_power: parts {internal:g} + {switching:g} + {leakage:g} W do not make {total:g} W")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def annotation(text):
    """Pins annotated from the dump, dumped names the netlist lacks, propagated densities cut to one
    transition a reference cycle, and pins left to propagation, from power.tcl's own counts and
    OpenSTA's report_activity_annotation."""
    counts = {}
    for line in text.splitlines():
        found = re.fullmatch(r"(annotated_pins|missing_names|limited_pins|unannotated)\s+(\d+)", line.strip())
        if found:
            if found.group(1) in counts:
                raise MeasureError(f"activity annotation: two '{found.group(1)}' lines")
            counts[found.group(1)] = int(found.group(2))
    needed = {"annotated_pins", "missing_names", "limited_pins", "unannotated"}
    if set(counts) != needed:
        raise MeasureError(f"activity annotation: has {sorted(counts)}, needs {sorted(needed)}")
    if counts["annotated_pins"] == 0:
        raise MeasureError("activity annotation: no pin was annotated from the dump")
    return counts


def simulate(run):
    """The lms_high case of the logic bench with its dump; returns the dump of the logic alone and
    the number of its signals."""
    files = logic.sources(os.path.join(ROOT, "model"))
    params = os.path.join(run, "design.json")
    subprocess.run([sys.executable, os.path.join(ROOT, "model", "design_values.py"), params], check=True,
                   stdout=subprocess.DEVNULL)
    with open(params) as handle:
        gain = logic.ideal_gain(json.load(handle))
    binary = logic.build(run, files, ("--trace",))
    whole = os.path.join(run, "logic_bench.vcd")
    failures, lines = logic.run_case(binary, run, CASE, params,
                                     [f"+g_ideal={gain:.4f}", f"+dump={whole}", f"+dump_after_us={DUMP_AFTER_US:g}"])
    if failures:
        raise MeasureError(f"case {CASE} failed {failures} checks: {lines}")
    vcd = os.path.join(run, "logic.vcd")
    count = logic_scope(whole, vcd)
    os.remove(whole)
    return vcd, count


def platform():
    """The kit's platform folder of the flow."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise MeasureError("FLOW_HOME is not set: the Liberty comes from the flow's platform")
    return os.path.join(home, "platforms", PLATFORM)


def routed_netlist(work):
    """The routed netlist and its parasitics in a flow work folder."""
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    return {"POWER_ODB": os.path.join(results, "6_final.odb"), "POWER_SPEF": os.path.join(results, "6_final.spef")}


def synthesised_netlist(work):
    """The synthesised netlist in a flow work folder (the flow's synth target), with the LEFs that
    OpenROAD links it with."""
    lefs = os.path.join(platform(), "lef")
    return {"POWER_VERILOG": os.path.join(work, "results", PLATFORM, DESIGN, "base", "1_2_yosys.v"),
            "POWER_TOP": DESIGN,
            "POWER_LEFS": " ".join(os.path.join(lefs, name) for name in ("sg13g2_tech.lef", "sg13g2_stdcell.lef"))}


def analyse(netlist, run, activity, sdc=os.path.join(FLOW, "ctrl.sdc")):
    """report_power of a netlist (routed_netlist or synthesised_netlist) at the typical Liberty with
    the given activity file."""
    files = {"POWER_LIBERTY": os.path.join(platform(), "lib", LIBERTY), "POWER_SDC": sdc,
             "POWER_ACTIVITY": activity, **netlist}
    paths = [value for key, value in files.items() if key not in ("POWER_TOP", "POWER_LEFS")]
    for path in paths + files.get("POWER_LEFS", "").split():
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("POWER_")}
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", os.path.join(FLOW, "power.tcl")],
                          env={**environment, **files}, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(run, "power.log"), "w") as handle:
        handle.write(text)
    if done.returncode != 0:
        raise MeasureError(f"openroad exited with {done.returncode}; see {run}/power.log")
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise MeasureError(line.strip())
    return power_figures(text), annotation(text)


def measure(netlist, run, what):
    """The logic bench's activity on a netlist, and its power; prints the figures as logic_mw and
    its parts."""
    vcd, signals = simulate(run)
    result, periods, span = activities(vcd)
    activity = os.path.join(run, "activity.tcl")
    write_activity(activity, result, periods)
    power, counts = analyse(netlist, run, activity)
    print(f"activity: logic bench case {CASE}, {span / 1e3:.2f} us from {DUMP_AFTER_US:g} us after lock, "
          f"{signals} logic signals dumped; clocks at their dumped periods "
          + ", ".join(f"{clock} {periods[clock]:.3f} ns" for clock in CLOCKS))
    print(f"annotated from the dump: {counts['annotated_pins']} driver pins and input ports (nets that keep "
          f"their RTL names); {counts['missing_names']} dumped names are not nets of the netlist")
    print(f"propagated by OpenSTA: the other pins, {counts['limited_pins']} of whose outputs were cut to one "
          f"transition a reference cycle; {counts['unannotated']} pins hold propagated activity")
    print(f"typical Liberty ({LIBERTY}), {what}")
    emit("logic_mw", power["total"] * 1e3, 4)
    emit("logic_internal_mw", power["internal"] * 1e3, 4)
    emit("logic_switching_mw", power["switching"] * 1e3, 4)
    emit("logic_leakage_mw", power["leakage"] * 1e3, 4)
    return power


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("work", help="a flow work folder (flow/flow.sh WORK_DIR)")
    parser.add_argument("run", help="folder for the bench's build, dump and logs")
    options = parser.parse_args()
    run = os.path.abspath(options.run)
    try:
        os.makedirs(run, exist_ok=True)
        measure(routed_netlist(os.path.abspath(options.work)), run,
                f"routed netlist and SPEF of {options.work}")
    except (MeasureError, subprocess.CalledProcessError, OSError, ValueError, KeyError) as error:
        print(f"logic power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
