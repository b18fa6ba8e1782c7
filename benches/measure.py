"""Waveform reading, edge timing, run logs and the signoff environment shared by the bench scripts."""

import collections
import math
import os
import re
import sys

import numpy as np


BENCHES = os.path.dirname(os.path.abspath(__file__))
# ngspice's `rusage`: "Total CPU time" where it is built with getrusage, "Total elapsed time" where it
# falls back to the clock (ngspice-45 as installed here prints only the latter)
RUN_TIME = re.compile(r"^\s*Total (CPU|elapsed) time \(seconds\)\s*=(.*)$", re.MULTILINE)
# what signoff hands a bench script, in the order it is read: field, variable, type
SIGNOFF_VARIABLES = (("folder", "SIGNOFF_DIR", str), ("header", "SIGNOFF_HEADER", str),
                     ("netlist", "SIGNOFF_NETLIST", str), ("corner", "SIGNOFF_CORNER", str),
                     ("vdd", "SIGNOFF_VDD", float), ("kit", "PDK_ROOT", str))
SignoffRun = collections.namedtuple("SignoffRun", [field for field, _, _ in SIGNOFF_VARIABLES])


class MeasureError(Exception):
    """A bench's output is missing, garbled or too short to measure."""


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to numpy array; the first column is the scale.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not header or not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0):
    """Mean frequency from rising crossings after start; needs at least three edges."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges after {start:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def emit(name, value, digits=6):
    """Print one figure as signoff reads it; a non-finite value is an error, not a figure."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def run_dir():
    """The run folder signoff gives a post script, or the current one by hand."""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def signoff_run(folder=None, hint="run through signoff"):
    """The run folder (folder if given), the corner's header, netlist, name and supply, and the kit.

    A variable that is not set, a supply that is no number, or a header or netlist that is not
    there is an error; hint says how the script is meant to be run.
    """
    values = []
    for field, variable, kind in SIGNOFF_VARIABLES:
        if field == "folder" and folder:
            values.append(folder)
            continue
        if variable not in os.environ:
            raise MeasureError(f"{variable} is not set: {hint}")
        try:
            values.append(kind(os.environ[variable]))
        except ValueError:
            raise MeasureError(f"{variable}={os.environ[variable]!r} is no number") from None
    run = SignoffRun(*values)
    for path in (run.header, run.netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
    return run


def write_deck(template, values, path):
    """Write the deck template benches/<template> to path with each @KEY@ filled from values; returns path.

    A placeholder left unfilled is an error.
    """
    text = open(os.path.join(BENCHES, template)).read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise MeasureError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def log_times(log_path):
    """The last 'Total CPU time' and 'Total elapsed time' of an ngspice log, as {"CPU": s, "elapsed": s}.

    Either may be missing; a line that names one with no number after it is an error.
    """
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such file")
    with open(log_path, errors="replace") as handle:
        text = handle.read().replace("\r", "\n")
    found = {}
    for kind, value in RUN_TIME.findall(text):
        try:
            found[kind] = float(value.split()[0])
        except (IndexError, ValueError):
            raise MeasureError(f"{log_path}: garbled 'Total {kind} time' line: {value.strip()!r}") from None
        if not math.isfinite(found[kind]) or found[kind] < 0:
            raise MeasureError(f"{log_path}: 'Total {kind} time' of {value.strip()}")
    return found


def cpu_seconds(log_path):
    """ngspice's CPU seconds from `rusage`; its elapsed time is no CPU figure, so a log without
    the CPU line fails."""
    found = log_times(log_path)
    if "CPU" not in found:
        raise MeasureError(f"{log_path}: no 'Total CPU time' line (rusage missing, or an ngspice that "
                           "prints only its elapsed time)")
    return found["CPU"]


def run_seconds(log_path):
    """A deck run's time as a figure: ("cpu_s", CPU seconds) where ngspice's log gives its CPU, else
    ("elapsed_s", its elapsed seconds), which a loaded machine stretches; a log with neither fails.

    A deck bench's post script reads ngspice's log after the run has ended, so the process itself
    is gone and the log is all there is.
    """
    found = log_times(log_path)
    if "CPU" in found:
        return "cpu_s", found["CPU"]
    if "elapsed" in found:
        return "elapsed_s", found["elapsed"]
    raise MeasureError(f"{log_path}: no 'Total CPU time' or 'Total elapsed time' line (rusage missing?)")


CLOCK_TICKS = os.sysconf("SC_CLK_TCK")


def stat_cpu_seconds(text):
    """User plus system CPU seconds from the text of /proc/PID/stat (fields 14 and 15)."""
    try:
        fields = text[text.rindex(")") + 2:].split()
        return (int(fields[11]) + int(fields[12])) / CLOCK_TICKS
    except (ValueError, IndexError):
        raise MeasureError(f"/proc stat line not understood: {text[:80]!r}") from None


def process_cpu_seconds(pid):
    """CPU seconds that a running process has used so far; None once it has ended.

    The benches bound their simulator runs by this rather than by the clock, so that a loaded
    machine, where a run gets a third of a core, does not stop a run that is only slow.
    """
    try:
        with open(f"/proc/{pid}/stat") as handle:
            text = handle.read()
    except OSError:
        return None
    return stat_cpu_seconds(text)


def supply():
    """The corner's supply (V) from SIGNOFF_VDD, which signoff sets for a bench's post script."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def post(script, figures):
    """Print figures(run folder) and ngspice's run time from its run.log (run_seconds), all or none.

    A MeasureError goes to stderr under the script's name; returns the exit status.
    """
    folder = run_dir()
    try:
        result = figures(folder)
        seconds = run_seconds(os.path.join(folder, "run.log"))
        for name, value in result.items():
            emit(name, value)
        emit(*seconds)
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return 0
