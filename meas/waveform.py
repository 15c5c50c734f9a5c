"""Waveform tables written by ngspice's wrdata."""

import os
import re

import numpy as np

NUMBER = r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)"


class MeasureError(Exception):
    """A measurement that cannot be made from what the bench wrote."""


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to read")
    return path


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale as "time" (or "frequency") and each named vector. A
    missing file or column, a short or ragged row, or a value that is not a
    finite number raises MeasureError.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = handle.read().split("\n")
    if not header:
        raise MeasureError(f"{path}: empty file")
    width = len(header)
    data = []
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(np.isfinite(data[-1])):
            raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()}")
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(data)
    columns = {}
    for index, name in enumerate(header):
        for alias in _aliases(name.lower()):
            columns[alias] = table[:, index]
    scale = header[0].lower()
    result = {scale: columns[scale]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no column {name}")
        result[name] = columns[key]
    if scale == "time" and np.any(np.diff(result[scale]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return result


def _aliases(name):
    """ngspice writes v(a) as a when it writes every vector, and i(v1) as v1#branch."""
    names = {name}
    if name.startswith("v(") and name.endswith(")"):
        names.add(name[2:-1])
    elif name.startswith("i(") and name.endswith(")"):
        names.add(name[2:-1] + "#branch")
    elif name.endswith("#branch"):
        names.add(f"i({name[:-7]})")
    elif name not in ("time", "frequency"):
        names.add(f"v({name})")
    return names


def column_names(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    return {alias for name in header for alias in _aliases(name.lower())}


def report(name, value, digits=4):
    """One figure line in the form the sign-off reads."""
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.{digits}f}")


def log_figures(path):
    """The 'name = number' lines that a run printed into a log: name to list of values."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for name, value in re.findall(r"^(\w+) = " + NUMBER + "$", handle.read(), re.MULTILINE):
            found.setdefault(name, []).append(float(value))
    return found


def one_figure(found, name, where):
    values = found.get(name, [])
    if len(values) != 1:
        raise MeasureError(f"{where}: {name} printed {len(values)} times, once expected")
    return values[0]
