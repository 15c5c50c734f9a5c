import numpy as np
import pytest

from meas import mixer
from meas.waveform import MeasureError

I_PHASOR = 0.8 * np.exp(0.4j)


def quadrature(gain=1.0, phase_deg=90.0):
    return I_PHASOR * gain * np.exp(1j * np.radians(phase_deg))


def test_ideal_pair_rejects_image():
    assert mixer.image_rejection_db(I_PHASOR, quadrature()) > 100


def test_gain_error_sets_rejection():
    # wanted |1 + 1.1| against image |1 - 1.1|
    assert mixer.image_rejection_db(I_PHASOR, quadrature(gain=1.1)) == pytest.approx(26.44, abs=0.01)


def test_phase_error_sets_rejection():
    expected = 20 * np.log10(abs(1 + np.exp(1j * np.radians(3))) / abs(1 - np.exp(1j * np.radians(3))))
    assert mixer.image_rejection_db(I_PHASOR, quadrature(phase_deg=93)) == pytest.approx(expected, abs=1e-6)


def test_negated_q_reads_as_image():
    assert mixer.image_rejection_db(I_PHASOR, -quadrature()) < -100


def test_rf_below_lo_reads_as_image():
    assert mixer.image_rejection_db(I_PHASOR, quadrature(phase_deg=-90)) < -100


@pytest.mark.parametrize("gain", [1.1, 1 / 1.1])
def test_gain_imbalance_either_way(gain):
    assert mixer.gain_imbalance_db(I_PHASOR, quadrature(gain=gain)) == pytest.approx(0.828, abs=1e-3)


@pytest.mark.parametrize("phase", [87.0, 93.0])
def test_phase_error_either_way(phase):
    assert mixer.phase_error_deg(I_PHASOR, quadrature(phase_deg=phase)) == pytest.approx(3.0, abs=1e-9)


def test_swapped_q_is_180_degrees_out():
    assert mixer.phase_error_deg(I_PHASOR, -quadrature()) == pytest.approx(180.0)


def test_gain_of_a_6db_divider():
    assert mixer.gain_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert mixer.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)


def test_empty_phasor_fails():
    with pytest.raises(MeasureError):
        mixer.image_rejection_db(0.0, I_PHASOR)
