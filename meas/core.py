"""Collector-emitter peaks of the drawn core's npn13G2, whole mixer around it."""

import os
import sys

import numpy as np

from . import tran
from .netlist import npn_terminals
from .running import require_running
from .waveform import MeasureError, column_names, read_table, report, run_dir

F_LO = 2.44e9
CORE = "xdut.xcore."

# twelve LO periods after the 50 ns of settling
WINDOW = (50e-9, 50e-9 + 12 / F_LO)

# table of each state, and whether the mixer must be running in it
STATES = {"0dbm": True, "6dbm": True, "off": False}


def core_devices(path):
    """npn13G2 of the core instance, as (name, collector, base, emitter)."""
    devices = [device for device in npn_terminals(path) if device[0].startswith(CORE)]
    if not devices:
        raise MeasureError(f"{path}: no npn13G2 under {CORE.rstrip('.')}")
    return devices


def voltage(data, net):
    if net == "0":
        return np.zeros_like(data["time"])
    key = f"v({net})"
    if key not in data:
        raise MeasureError(f"net {net} of an npn13G2 was not read")
    return data[key]


def collector_emitter_peaks(data, devices, window):
    """(name, peak collector-emitter voltage) of each device over the window."""
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two time points from {window[0]:g} to {window[1]:g} s")
    peaks = []
    for name, collector, _, emitter in devices:
        vce = voltage(data, collector)[inside] - voltage(data, emitter)[inside]
        if not np.all(np.isfinite(vce)):
            raise MeasureError(f"{name}: collector-emitter voltage is not finite")
        peaks.append((name, float(np.max(vce))))
    return peaks


def worst(peaks):
    if not peaks:
        raise MeasureError("no device to judge")
    return max(peaks, key=lambda peak: peak[1])


def load_state(path, devices):
    nets = sorted({net for _, *terminals in devices for net in terminals if net != "0"})
    columns = column_names(path)
    missing = [net for net in nets if f"v({net})" not in columns]
    if missing:
        raise MeasureError(f"{path}: npn13G2 nets not saved: {' '.join(missing)}")
    wanted = tran.LO_BASES + [tran.SUPPLY]
    wanted += [f"v({net})" for net in nets if f"v({net})" not in wanted]
    return read_table(path, wanted)


def main():
    devices = core_devices(os.path.join(run_dir(), "run.sp"))
    tied = sum(1 for _, *terminals in devices if set(terminals) == {"0"})
    report("npn_count", len(devices), 0)
    print(f"{tied} of them are dummies with every terminal on vss")
    for state, running in STATES.items():
        data = load_state(os.path.join(run_dir(), f"core_{state}.txt"), devices)
        if running:
            require_running(tran.supply_ma(data, WINDOW), tran.lo_amplitudes(data, F_LO, WINDOW))
        name, peak = worst(collector_emitter_peaks(data, devices, WINDOW))
        report("vce_peak_v", peak)
        print(f"{state}: worst collector-emitter in {name}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"core: {error}")
