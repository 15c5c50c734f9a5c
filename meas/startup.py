"""Start-up delay from supply ramps and en edges, and the voltages across every npn13G2 on the way."""

import sys

import numpy as np

from . import stress, tran
from .running import require_running
from .settle import settle_delay
from .waveform import MeasureError, report

# ramp end in each run; en drops 3 us after the fast ramp and returns 1 us later
FAST_RAMP = 100e-9
SLOW_RAMP = 10e-6
EN_FALL = FAST_RAMP + 3e-6
EN_LOW_END = FAST_RAMP + 4e-6
EN_RISE = EN_LOW_END + 1e-9
EN_LOW_WINDOW = (EN_FALL + 0.5e-6, EN_LOW_END)
# supply dips after the en edges, each with its recovery, then the 125 mV step
DIPS = (
    ("dip to 1.5 V, 100 ns return", FAST_RAMP + 7.1e-6),
    ("dip to 1.5 V, 150 ns return", FAST_RAMP + 9.9e-6),
    ("dip to 1.5 V, 300 ns return", FAST_RAMP + 12.7e-6),
    ("dip to 1.9 V, 20 ns return", FAST_RAMP + 15.7e-6),
)
STEP = FAST_RAMP + 17.9e-6
STEP_WINDOW = (STEP, STEP + 2.1e-6)
HOLD = "v(xdut.hold)"
# An en edge that does nothing would read as settled at once, so the delay
# after it counts only once en low has taken the supply current under a
# tenth of its running value.
EN_LOW_SHARE = 0.1
COLUMNS = tran.OUTPUTS + [tran.SUPPLY, tran.VDD]


def check_step(data, window=STEP_WINDOW):
    """Refuse a 125 mV supply step that cleared hold, which would stop conversion."""
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples over the supply step")
    lowest = float(np.min(data[HOLD][inside] / data[tran.VDD][inside]))
    if not lowest > 0.5:
        raise MeasureError(f"hold fell to {lowest:.3g} of vdd on the 125 mV supply step, so the undervoltage detector fired")
    return lowest


def settled(data, reference):
    """Delay after `reference` until the supply current stays within 2 percent, and that current."""
    # to the picosecond, as ngspice writes its stop time
    window = (round(reference + 2e-6, 12), round(reference + 3e-6, 12))
    delay, final = settle_delay(data["time"], -1e3 * data[tran.SUPPLY], reference, window)
    require_running(final, load_drops=tran.load_drops(data, window))
    return delay, final


def main():
    devices = stress.devices()
    report("npn_count", len(devices), 0)

    fast = stress.load("startup_fast.txt", devices, COLUMNS + [HOLD])
    delay, running = settled(fast, FAST_RAMP)
    report("delay_ns", delay * 1e9, 1)

    idd_low = tran.supply_ma(fast, EN_LOW_WINDOW)
    report("idd_en_low_ua", idd_low * 1e3, 3)
    if not idd_low < EN_LOW_SHARE * running:
        raise MeasureError(
            f"supply current fell only to {idd_low:.4g} mA of {running:.4g} mA while en was low, so the en edge is not timed"
        )
    delay, _ = settled(fast, EN_RISE)
    report("delay_ns", delay * 1e9, 1)

    slow = stress.load("startup_slow.txt", devices, COLUMNS)
    delay, running = settled(slow, SLOW_RAMP)
    report("delay_ns", delay * 1e9, 1)
    report("idd_settled_ma", running)

    # each dip must leave a running circuit before the next one starts
    starts = [start for _, start in DIPS] + [STEP]
    for (label, start), following in zip(DIPS, starts[1:]):
        require_running(
            tran.supply_ma(fast, (following - 0.5e-6, following)),
            load_drops=tran.load_drops(fast, (following - 0.5e-6, following)),
        )
    report("hold_step_share", check_step(fast), 3)
    require_running(tran.supply_ma(fast, STEP_WINDOW), load_drops=tran.load_drops(fast, STEP_WINDOW))

    transients = [
        ("100 ns supply ramp", fast, (0.0, EN_FALL)),
        ("en falling", fast, (EN_FALL, EN_LOW_END)),
        ("en rising", fast, (EN_LOW_END, DIPS[0][1])),
    ]
    transients += [(label, fast, (start, following)) for (label, start), following in zip(DIPS, starts[1:])]
    transients += [
        ("125 mV supply step", fast, (STEP, fast["time"][-1])),
        ("10 us supply ramp", slow, (0.0, slow["time"][-1])),
    ]
    for label, data, window in transients:
        stress.report_worst(stress.device_peaks(data, devices, window), label, base_collector=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
