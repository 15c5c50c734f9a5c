"""Voltages across every npn13G2 when a 0 dBm RF signal falls."""

import sys

import numpy as np

from . import stress, tran
from .waveform import MeasureError, report

# record, LO frequency and power, and the level that the RF falls to
RECORDS = {
    "fall_6dbm_m8.txt": (2.40e9, 6, -8),
    "fall_0dbm_m8.txt": (2.40e9, 0, -8),
    "fall_6dbm_m40.txt": (2.48e9, 6, -40),
}
T_FALL = 70e-9
# one period of the 20 MHz output before the fall, then the fall and 100 ns
# after it, of which the last 50 ns show the circuit running at the new level
BEFORE = (20e-9, T_FALL)
WINDOW = (20e-9, 170e-9)
AFTER = (120e-9, 170e-9)
BOOST = "v(xdut.boost)"


def boost_levels(data):
    """vdd less boost: its mean before the fall, its largest value after it, and its mean at the end."""
    time = data["time"]
    below = data[tran.VDD] - data[BOOST]
    before = (time >= BEFORE[0]) & (time < BEFORE[1])
    fall = (time >= BEFORE[1]) & (time <= WINDOW[1])
    end = (time >= AFTER[0]) & (time <= AFTER[1])
    return float(np.mean(below[before])), float(np.max(below[fall])), float(np.mean(below[end]))


def main():
    devices = stress.devices()
    report("npn_count", len(devices), 0)
    for name, (f_lo, lo_dbm, level) in RECORDS.items():
        data = stress.load(name, devices, tran.COLUMNS + [BOOST])
        before, _ = tran.check_running(data, f_lo, BEFORE)
        after, _ = tran.check_running(data, f_lo, AFTER)
        label = f"LO {f_lo / 1e9:.2f} GHz at {lo_dbm:+d} dBm, RF 0 dBm falling to {level} dBm"
        print(f"{label}: supply current {before:.4g} mA before and {after:.4g} mA after")
        rest, lowest, end = boost_levels(data)
        print(f"{label}: boost {rest:.3f} V under vdd before the fall, {lowest:.3f} V under it at its lowest, {end:.3f} V at the end")
        stress.report_worst(stress.device_peaks(data, devices, WINDOW), label)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"fall: {error}")
