"""Mixer figures from the phasors of the I and Q outputs."""

import numpy as np

from .waveform import MeasureError


def _check(*phasors):
    for value in phasors:
        if not np.isfinite(value) or abs(value) == 0:
            raise MeasureError(f"phasor {value} has no magnitude")


def image_rejection_db(i_phasor, q_phasor):
    """Wanted over image power in I + jQ, for an RF tone above the LO."""
    _check(i_phasor, q_phasor)
    wanted = abs(i_phasor - 1j * q_phasor)
    image = abs(i_phasor + 1j * q_phasor)
    if image == 0:
        return np.inf
    return 20 * np.log10(wanted / image)


def gain_imbalance_db(i_phasor, q_phasor):
    _check(i_phasor, q_phasor)
    return abs(20 * np.log10(abs(q_phasor) / abs(i_phasor)))


def phase_error_deg(i_phasor, q_phasor):
    """Departure of the Q output from 90 degrees ahead of I, as a magnitude."""
    _check(i_phasor, q_phasor)
    error = np.degrees(np.angle(q_phasor / i_phasor)) - 90.0
    error = (error + 180.0) % 360.0 - 180.0
    return abs(error)


def gain_db(out_phasor, in_phasor):
    _check(out_phasor, in_phasor)
    return 20 * np.log10(abs(out_phasor) / abs(in_phasor))
