"""Shared reading of the mixer's transient runs."""

import os

from . import tone
from .running import require_running
from .waveform import read_table, run_dir

F_IF = 20e6
WINDOW = (50e-9, 150e-9)

OUTPUTS = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"]
RF_PINS = ["v(rf_p)", "v(rf_n)"]
LO_BASES = ["v(xdut.loi_p)", "v(xdut.loi_n)", "v(xdut.loq_p)", "v(xdut.loq_n)"]
SUPPLY = "i(vdd)"
VDD = "v(vdd)"
COLUMNS = OUTPUTS + RF_PINS + LO_BASES + [SUPPLY, VDD]


def load(name, extra=()):
    path = os.path.join(run_dir(), name)
    return read_table(path, COLUMNS + [column for column in extra if column not in COLUMNS])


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


def load_drops(data, window=WINDOW):
    """Mean drop across the I and Q loads: vdd less the mean of each path's outputs."""
    time = data["time"]
    drops = []
    for path in ("i", "q"):
        level = 0.5 * (data[f"v({path}_p)"] + data[f"v({path}_n)"])
        drops.append(tone.mean(time, data[VDD] - level, *window))
    return tuple(drops)


def check_running(data, f_lo, window=WINDOW):
    """Supply current and LO amplitudes over the window, once both paths are shown running."""
    idd = supply_ma(data, window)
    lo = lo_amplitudes(data, f_lo, window)
    require_running(idd, lo, load_drops(data, window))
    return idd, lo


def phasor_of(data, positive, negative, freq, window=WINDOW):
    return tone.phasor(data["time"], differential(data, positive, negative), freq, *window)
