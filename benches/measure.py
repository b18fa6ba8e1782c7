"""Waveform reading and edge timing shared by the bench scripts."""

import math
import os
import sys

import numpy as np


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
