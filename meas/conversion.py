"""Conversion gain, LO drive and the voltages across every npn13G2."""

import sys

import numpy as np

from . import mixer, stress, tran
from .waveform import MeasureError, report

F_LO = 2.44e9
F_RF = F_LO + tran.F_IF
SOURCE = ["v(rfs_p)", "v(rfs_n)"]
# transconductor pair devices: drain net, source net, saturation voltage
PAIRS = [
    (f"v(xdut.e{path}_{side})", f"v(xdut.xgm{path}.s_{side})", f"@n.xdut.xgm{path}.xm_{side}.nsg13_hv_nmos[vdss]")
    for path in "iq"
    for side in "pn"
]
PAIR_COLUMNS = [name for pair in PAIRS for name in pair]
# one period of the 20 MHz output holds every phase of the RF against the LO
STRONG_WINDOW = (50e-9, 100e-9)
OFF_WINDOW = (50e-9, 60e-9)


def vds_margin(data, window=tran.WINDOW):
    """Lowest drain-source voltage above saturation of the four pair devices over the window."""
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {window[0]:g} to {window[1]:g} s")
    return min(float(np.min((data[drain] - data[source] - data[saturation])[inside])) for drain, source, saturation in PAIRS)


def main():
    devices = stress.devices()
    report("npn_count", len(devices), 0)

    gains = {}
    for state in ("0dbm", "6dbm"):
        data = stress.load(f"conversion_{state}.txt", devices, tran.COLUMNS + SOURCE + PAIR_COLUMNS)
        _, lo = tran.check_running(data, F_LO)
        i_phasor, q_phasor = tran.outputs(data)
        rf = tran.rf_phasor(data, F_RF)
        source = tran.phasor_of(data, "v(rfs_p)", "v(rfs_n)", F_RF)
        gains[state] = (mixer.gain_db(i_phasor, rf), mixer.gain_db(q_phasor, rf))
        peaks = stress.device_peaks(data, devices, tran.WINDOW)
        stress.report_worst(peaks, f"LO {state}", base_collector=state == "6dbm")
        if state == "0dbm":
            report("gain_db", gains[state][0])
            report("gain_db", gains[state][1])
            report("gain_source_db", mixer.gain_db(i_phasor, source))
            report("gain_source_db", mixer.gain_db(q_phasor, source))
            report("vds_margin_v", vds_margin(data))
            report("lo_i_v", lo[0])
            report("lo_q_v", lo[1])
        else:
            report("lo_i_6dbm_v", lo[0])
            report("lo_q_6dbm_v", lo[1])

    report("lo_delta_db", abs(gains["0dbm"][0] - gains["6dbm"][0]))
    report("lo_delta_db", abs(gains["0dbm"][1] - gains["6dbm"][1]))

    data = stress.load("conversion_strong.txt", devices, tran.COLUMNS)
    tran.check_running(data, F_LO, STRONG_WINDOW)
    peaks = stress.device_peaks(data, devices, STRONG_WINDOW)
    stress.report_worst(peaks, "strong RF at +6 dBm LO", base_collector=True)

    data = stress.load("conversion_off.txt", devices, tran.COLUMNS)
    idd = tran.supply_ma(data, OFF_WINDOW)
    peaks = stress.device_peaks(data, devices, OFF_WINDOW)
    stress.report_worst(peaks, "en low")
    report("idd_off_ua", idd * 1e3, 3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"conversion: {error}")
