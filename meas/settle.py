"""Start-up delay and compression point."""

import numpy as np
from scipy.interpolate import interp1d

from .waveform import MeasureError


def settle_delay(time, current, reference, final_window, band=0.02):
    """Time from `reference` until `current` stays within `band` of its final value.

    The final value is the mean over `final_window` (start, stop). A current
    already inside the band at the reference gives 0. A current that leaves
    the band inside the final window never settled, which is an error.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("the current or its time is not a finite number at every sample")
    start, stop = final_window
    if not (reference < start < stop <= time[-1]):
        raise MeasureError("the final window must follow the reference and lie inside the data")
    inside = (time >= start) & (time <= stop)
    final = float(np.mean(current[inside]))
    if final == 0:
        raise MeasureError("final current is zero")
    outside = np.abs(current - final) > band * abs(final)
    after = (time >= reference) & (time <= stop)
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0, final
    last = late[-1]
    if time[last] >= start:
        raise MeasureError(f"current still leaves the {band:.0%} band at {time[last]:g} s")
    return float(time[last + 1] - reference), final


def compression_point(input_dbm, output_amplitude, drop_db=1.0):
    """Input level where the gain falls by `drop_db` from its value at the lowest level.

    Levels may come in any order. Weak compression grows in proportion to the
    input power, so the crossing is interpolated against power in mW between
    the two levels that bracket it.
    """
    levels = np.asarray(input_dbm, dtype=float)
    amplitudes = np.asarray(output_amplitude, dtype=float)
    if levels.size < 2 or levels.size != amplitudes.size:
        raise MeasureError("compression needs two or more levels, each with one output")
    if np.any(amplitudes <= 0) or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("an output amplitude is not a positive number")
    order = np.argsort(levels)
    levels, amplitudes = levels[order], amplitudes[order]
    if np.any(np.diff(levels) == 0):
        raise MeasureError("two runs at the same input level")
    gain = 20 * np.log10(amplitudes) - levels
    compression = gain[0] - gain
    beyond = np.nonzero(compression >= drop_db)[0]
    if beyond.size == 0:
        raise MeasureError(
            f"gain falls by only {compression[-1]:.2f} dB up to {levels[-1]:g} dBm, no {drop_db:g} dB point"
        )
    index = beyond[0]
    if index == 0:
        raise MeasureError("the lowest level is already compressed")
    power = 10 ** (levels[index - 1 : index + 1] / 10)
    crossing = interp1d(compression[index - 1 : index + 1], power)
    return float(10 * np.log10(crossing(drop_db)))
