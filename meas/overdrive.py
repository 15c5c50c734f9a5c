"""Voltages across every npn13G2 and the supply current with +6 dBm LO and strong RF."""

import sys

from . import stress, tran
from .waveform import MeasureError, report

# LO frequency of each record, and the window of each RF level in dBm available
LO_FREQUENCIES = {"2.40": 2.40e9, "2.48": 2.48e9}
LEVELS = {-8: (20e-9, 70e-9), -4: (90e-9, 140e-9), 0: (160e-9, 210e-9)}
COLUMNS = tran.COLUMNS


def record_name(lo):
    return f"overdrive_{lo}.txt"


def main():
    devices = stress.devices()
    report("npn_count", len(devices), 0)
    for lo, f_lo in LO_FREQUENCIES.items():
        data = stress.load(record_name(lo), devices, COLUMNS)
        for level, window in LEVELS.items():
            idd, _ = tran.check_running(data, f_lo, window)
            label = f"LO {lo} GHz, RF {level} dBm"
            print(f"{label}: supply current {idd:.4g} mA")
            report("idd_ma", idd)
            stress.report_worst(stress.device_peaks(data, devices, window), label, base_collector=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"overdrive: {error}")
