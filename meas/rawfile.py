"""ASCII raw files written by ngspice's write command."""

import os

import numpy as np

from .waveform import MeasureError


def read_raw(path):
    """Plot name, and the list of (name, values) of an ASCII raw file with one plot.

    Names may repeat, as when a device model has two noise sources of one name.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data is not read here")
    names = []
    for line in lines[index + 1 : index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise MeasureError(f"{path}: cannot read variable line {line!r}")
        names.append(fields[2])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise MeasureError(f"{path}: no Values section")
    numbers = []
    for line in lines[index + 1 :]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} variables at {points} points")
    try:
        values = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    return header.get("Plotname", ""), [(name, values[:, column]) for column, name in enumerate(names)]
