"""Tones and means over windows of whole periods, on ngspice's uneven time steps."""

import numpy as np

from .waveform import MeasureError


def _window(time, value, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(
            f"window {start:g} to {stop:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)"
        )
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    return t, x


def whole_periods(freq, start, stop, tolerance=1e-6):
    periods = freq * (stop - start)
    if abs(periods - round(periods)) > tolerance * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(
            f"window of {stop - start:g} s holds {periods:.6f} periods of {freq:g} Hz, not a whole number"
        )


def mean(time, value, start, stop):
    t, x = _window(time, value, start, stop)
    return np.trapezoid(x, t) / (stop - start)


def phasor(time, value, freq, start, stop):
    """Complex amplitude A with value = |A| cos(2 pi f t + arg A) over the window."""
    if freq <= 0:
        raise MeasureError("a tone needs a positive frequency")
    whole_periods(freq, start, stop)
    t, x = _window(time, value, start, stop)
    omega = 2 * np.pi * freq
    h = np.diff(t)
    slope = np.diff(x) / h
    e0 = np.exp(-1j * omega * t[:-1])
    e1 = np.exp(-1j * omega * t[1:])
    k = -1j * omega
    integral_exp = (e1 - e0) / k
    integral_ramp = h * e1 / k - (e1 - e0) / k**2
    total = np.sum(x[:-1] * integral_exp + slope * integral_ramp)
    return 2 * total / (stop - start)


def peak_to_peak(time, value, start, stop):
    t, x = _window(time, value, start, stop)
    return float(np.max(x) - np.min(x))
