"""Shared reading of the mixer's transient runs."""

import os

import numpy as np

from . import tone
from .waveform import read_table, run_dir

F_IF = 20e6
WINDOW = (50e-9, 150e-9)

OUTPUTS = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"]
RF_PINS = ["v(rf_p)", "v(rf_n)"]
LO_BASES = ["v(xdut.loi_p)", "v(xdut.loi_n)", "v(xdut.loq_p)", "v(xdut.loq_n)"]
SUPPLY = "i(vdd)"


def load(name, extra=()):
    path = os.path.join(run_dir(), name)
    return read_table(path, OUTPUTS + RF_PINS + LO_BASES + [SUPPLY] + list(extra))


def differential(data, positive, negative):
    return data[positive] - data[negative]


def outputs(data, window=WINDOW, freq=F_IF):
    """Phasors of the differential I and Q outputs at `freq`."""
    time = data["time"]
    i_wave = differential(data, "v(i_p)", "v(i_n)")
    q_wave = differential(data, "v(q_p)", "v(q_n)")
    return (
        tone.phasor(time, i_wave, freq, *window),
        tone.phasor(time, q_wave, freq, *window),
    )


def rf_phasor(data, freq, window=WINDOW):
    return tone.phasor(data["time"], differential(data, "v(rf_p)", "v(rf_n)"), freq, *window)


def lo_amplitudes(data, freq, window=WINDOW):
    """Peak differential LO at the I and Q quad bases."""
    time = data["time"]
    i_lo = differential(data, "v(xdut.loi_p)", "v(xdut.loi_n)")
    q_lo = differential(data, "v(xdut.loq_p)", "v(xdut.loq_n)")
    return (
        abs(tone.phasor(time, i_lo, freq, *window)),
        abs(tone.phasor(time, q_lo, freq, *window)),
    )


def supply_ma(data, window=WINDOW):
    """Mean current drawn from vdd, in mA (ngspice counts it negative)."""
    return -1e3 * tone.mean(data["time"], data[SUPPLY], *window)


def lo_frequency(rf_frequency):
    return rf_frequency - F_IF


def peak_over_window(time, value, window):
    inside = (time >= window[0]) & (time <= window[1])
    return float(np.max(value[inside]))


def phasor_of(data, positive, negative, freq, window=WINDOW):
    return tone.phasor(data["time"], differential(data, positive, negative), freq, *window)
