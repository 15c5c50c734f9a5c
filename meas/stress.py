"""Collector-emitter and base-collector voltages of every npn13G2 in the simulated netlist."""

import os

import numpy as np

from .netlist import npn_terminals
from .waveform import MeasureError, column_names, read_table, report, run_dir

COLLECTOR_EMITTER = 1
BASE_COLLECTOR = 2


def devices():
    """(name, collector, base, emitter) of every npn13G2 in the run's deck, flattened."""
    return npn_terminals(os.path.join(run_dir(), "run.sp"))


def device_nets(found):
    return sorted({net for _, *terminals in found for net in terminals if net != "0"})


def load(name, found, wanted=()):
    """The record `name` with the columns `wanted` and every device net, which must all be saved."""
    path = os.path.join(run_dir(), name)
    columns = column_names(path)
    nets = device_nets(found)
    missing = [net for net in nets if f"v({net})" not in columns]
    if missing:
        raise MeasureError(f"{name}: npn13G2 nets not saved: {' '.join(missing)}")
    wanted = list(wanted)
    return read_table(path, wanted + [f"v({net})" for net in nets if f"v({net})" not in wanted])


def net_voltage(data, net):
    if net == "0":
        return np.zeros_like(data["time"])
    key = f"v({net})"
    if key not in data:
        raise MeasureError(f"net {net} of an npn13G2 was not saved")
    return data[key]


def device_peaks(data, found, window):
    """(name, peak collector-emitter, peak base-collector) of each device over the window."""
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {window[0]:g} to {window[1]:g} s")
    peaks = []
    for name, collector, base, emitter in found:
        c = net_voltage(data, collector)[inside]
        b = net_voltage(data, base)[inside]
        e = net_voltage(data, emitter)[inside]
        peaks.append((name, float(np.max(c - e)), float(np.max(b - c))))
    return peaks


def worst(peaks, column):
    """(name, value) of the device with the highest peak in `column`."""
    if not peaks:
        raise MeasureError("no device to pick the worst from")
    values = np.array([peak[column] for peak in peaks])
    if not np.all(np.isfinite(values)):
        name = peaks[int(np.argmin(np.isfinite(values)))][0]
        raise MeasureError(f"{name} has no finite peak voltage")
    index = int(np.argmax(values))
    return peaks[index][0], float(values[index])


def report_worst(peaks, label, base_collector=False):
    """Print the worst collector-emitter peak (and base-collector, if asked) with the device's name."""
    name, value = worst(peaks, COLLECTOR_EMITTER)
    report("vce_peak_v", value)
    print(f"{label}: worst collector-emitter in {name}")
    if base_collector:
        name, value = worst(peaks, BASE_COLLECTOR)
        report("vbc_peak_v", value)
        print(f"{label}: worst base-collector in {name}")
