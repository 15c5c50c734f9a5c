import numpy as np
import pytest

from meas import tone
from meas.waveform import MeasureError


def test_phasor_amplitude_and_phase(uneven_time):
    wave = 0.3 * np.cos(2 * np.pi * 20e6 * uneven_time + 0.7) + 0.05
    value = tone.phasor(uneven_time, wave, 20e6, 50e-9, 150e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_phasor_separates_near_tones(uneven_time):
    wave = 1.0 * np.cos(2 * np.pi * 20e6 * uneven_time) + 0.5 * np.cos(2 * np.pi * 40e6 * uneven_time)
    assert abs(tone.phasor(uneven_time, wave, 20e6, 50e-9, 150e-9)) == pytest.approx(1.0, rel=1e-3)
    assert abs(tone.phasor(uneven_time, wave, 40e6, 50e-9, 150e-9)) == pytest.approx(0.5, rel=1e-3)


def test_phasor_at_rf(uneven_time):
    wave = 0.01 * np.sin(2 * np.pi * 2.46e9 * uneven_time)
    value = tone.phasor(uneven_time, wave, 2.46e9, 50e-9, 150e-9)
    assert abs(value) == pytest.approx(0.01, rel=2e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(-90, abs=0.5)


def test_phasor_refuses_part_periods(uneven_time):
    wave = np.cos(2 * np.pi * 20e6 * uneven_time)
    with pytest.raises(MeasureError, match="whole number"):
        tone.phasor(uneven_time, wave, 20e6, 50e-9, 135e-9)


def test_window_outside_data(uneven_time):
    with pytest.raises(MeasureError, match="outside"):
        tone.mean(uneven_time, uneven_time, 100e-9, 200e-9)


def test_mean_of_offset_sine(uneven_time):
    wave = 0.012 + 0.2 * np.cos(2 * np.pi * 2.44e9 * uneven_time)
    assert tone.mean(uneven_time, wave, 50e-9, 75e-9) == pytest.approx(0.012, abs=2e-5)
