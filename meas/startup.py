"""Start-up delay from supply ramps and an en edge."""

import os
import sys

from .running import require_running
from .settle import settle_delay
from .waveform import MeasureError, read_table, report, run_dir

# ramp end in each run; en drops 3 us after the fast ramp and returns 1 us later
FAST_RAMP = 100e-9
SLOW_RAMP = 10e-6
EN_RISE = FAST_RAMP + 4.001e-6


def supply_current(name):
    data = read_table(os.path.join(run_dir(), name), ["i(vdd)"])
    return data["time"], -data["i(vdd)"] * 1e3


def main():
    time, idd = supply_current("startup_fast.txt")
    delay, final = settle_delay(time, idd, FAST_RAMP, (FAST_RAMP + 2e-6, FAST_RAMP + 3e-6))
    require_running(final)
    report("delay_ns", delay * 1e9, 1)
    delay, final = settle_delay(time, idd, EN_RISE, (EN_RISE + 2e-6, EN_RISE + 3e-6))
    require_running(final)
    report("delay_ns", delay * 1e9, 1)

    time, idd = supply_current("startup_slow.txt")
    delay, final = settle_delay(time, idd, SLOW_RAMP, (SLOW_RAMP + 2e-6, SLOW_RAMP + 3e-6))
    require_running(final)
    report("delay_ns", delay * 1e9, 1)
    report("idd_settled_ma", final)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
