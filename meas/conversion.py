"""Conversion gain, LO drive and the voltages across every npn13G2."""

import os
import sys

import numpy as np

from . import mixer, tran
from .netlist import npn_terminals
from .running import require_running
from .waveform import MeasureError, column_names, read_table, report, run_dir

F_LO = 2.44e9
F_RF = F_LO + tran.F_IF
SOURCE = ["v(rfs_p)", "v(rfs_n)"]


def net_voltage(data, net):
    if net == "0":
        return np.zeros_like(data["time"])
    key = f"v({net})"
    if key not in data:
        raise MeasureError(f"net {net} of an npn13G2 was not saved")
    return data[key]


def device_peaks(data, devices, window):
    """Peak collector-emitter and base-collector voltage of each device over the window."""
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    peaks = []
    for name, collector, base, emitter in devices:
        c = net_voltage(data, collector)[inside]
        b = net_voltage(data, base)[inside]
        e = net_voltage(data, emitter)[inside]
        peaks.append((name, float(np.max(c - e)), float(np.max(b - c))))
    return peaks


def load_state(name, devices):
    nets = sorted({net for _, *terminals in devices for net in terminals if net != "0"})
    path = os.path.join(run_dir(), name)
    columns = column_names(path)
    missing = [net for net in nets if f"v({net})" not in columns]
    if missing:
        raise MeasureError(f"{name}: npn13G2 nets not saved: {' '.join(missing)}")
    wanted = tran.OUTPUTS + tran.RF_PINS + tran.LO_BASES + SOURCE + [tran.SUPPLY]
    wanted += [f"v({net})" for net in nets if f"v({net})" not in wanted]
    return read_table(path, wanted)


def main():
    devices = npn_terminals(os.path.join(run_dir(), "run.sp"))
    report("npn_count", len(devices), 0)

    gains = {}
    for state in ("0dbm", "6dbm"):
        data = load_state(f"conversion_{state}.txt", devices)
        lo = tran.lo_amplitudes(data, F_LO)
        require_running(tran.supply_ma(data), lo)
        i_phasor, q_phasor = tran.outputs(data)
        rf = tran.rf_phasor(data, F_RF)
        source = tran.phasor_of(data, "v(rfs_p)", "v(rfs_n)", F_RF)
        gains[state] = (mixer.gain_db(i_phasor, rf), mixer.gain_db(q_phasor, rf))
        peaks = device_peaks(data, devices, tran.WINDOW)
        worst = max(peaks, key=lambda peak: peak[1])
        report("vce_peak_v", worst[1])
        print(f"LO {state}: worst collector-emitter in {worst[0]}")
        if state == "0dbm":
            report("gain_db", gains[state][0])
            report("gain_db", gains[state][1])
            report("gain_source_db", mixer.gain_db(i_phasor, source))
            report("gain_source_db", mixer.gain_db(q_phasor, source))
            report("lo_i_v", lo[0])
            report("lo_q_v", lo[1])
        else:
            report("vbc_peak_v", max(peak[2] for peak in peaks))
            report("lo_i_6dbm_v", lo[0])
            report("lo_q_6dbm_v", lo[1])

    report("lo_delta_db", abs(gains["0dbm"][0] - gains["6dbm"][0]))
    report("lo_delta_db", abs(gains["0dbm"][1] - gains["6dbm"][1]))

    data = load_state("conversion_off.txt", devices)
    idd = tran.supply_ma(data, window=(50e-9, 60e-9))
    peaks = device_peaks(data, devices, (50e-9, 60e-9))
    worst = max(peaks, key=lambda peak: peak[1])
    report("vce_peak_v", worst[1])
    print(f"en low: worst collector-emitter in {worst[0]}")
    report("idd_off_ua", idd * 1e3, 3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"conversion: {error}")
