"""Raw files written by ngspice's write command, ASCII or binary, real data."""

import os

import numpy as np

from .waveform import MeasureError


def read_raw(path):
    """Plot name, and the list of (name, values) of a raw file with one plot.

    Names may repeat, as when a device model has two noise sources of one name.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        content = handle.read()
    binary = content.find(b"\nBinary:\n")
    text = content[: binary + 1] if binary >= 0 else content
    try:
        lines = text.decode("ascii").split("\n")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: the header is not text") from None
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
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable lines for {count} variables")
    index += 1 + count

    if binary >= 0:
        if index != len(lines) - 1:
            raise MeasureError(f"{path}: unexpected lines before the binary values")
        data = content[binary + len(b"\nBinary:\n") :]
        if len(data) != 8 * count * points:
            raise MeasureError(f"{path}: {len(data)} bytes for {count} variables at {points} points")
        values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    else:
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
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not a finite number")
    return header.get("Plotname", ""), [(name, values[:, column]) for column, name in enumerate(names)]
