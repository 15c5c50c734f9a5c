"""Collector-emitter peaks of the drawn core's npn13G2, whole mixer around it."""

import sys

from . import stress, tran
from .waveform import MeasureError, report

F_LO = 2.44e9
CORE = "xdut.xcore."

# twelve LO periods after the 50 ns of settling
WINDOW = (50e-9, 50e-9 + 12 / F_LO)

# record of each state, and whether the mixer must be running in it
STATES = {"0dbm": True, "6dbm": True, "off": False}
COLUMNS = tran.OUTPUTS + tran.LO_BASES + [tran.SUPPLY, tran.VDD]


def core_devices(found):
    """The npn13G2 of the core instance among (name, collector, base, emitter)."""
    devices = [device for device in found if device[0].startswith(CORE)]
    if not devices:
        raise MeasureError(f"no npn13G2 under {CORE.rstrip('.')}")
    return devices


def main():
    devices = core_devices(stress.devices())
    tied = sum(1 for _, *terminals in devices if set(terminals) == {"0"})
    report("npn_count", len(devices), 0)
    print(f"{tied} of them are dummies with every terminal on vss")
    for state, running in STATES.items():
        data = stress.load(f"core_{state}.txt", devices, COLUMNS)
        if running:
            tran.check_running(data, F_LO, WINDOW)
        stress.report_worst(stress.device_peaks(data, devices, WINDOW), state)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"core: {error}")
