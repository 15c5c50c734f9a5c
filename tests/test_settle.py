import numpy as np
import pytest

from meas.settle import compression_point, settle_delay
from meas.waveform import MeasureError

TIME = np.linspace(0, 5e-6, 50001)


def test_exponential_settling():
    # 2.3 mA approached with a 200 ns time constant from 1 us: 2 percent is reached after tau ln(50)
    current = np.where(TIME < 1e-6, 0.0, 2.3 * (1 - np.exp(-(TIME - 1e-6) / 200e-9)))
    delay, final = settle_delay(TIME, current, 1e-6, (4e-6, 5e-6))
    assert final == pytest.approx(2.3, rel=1e-4)
    assert delay == pytest.approx(200e-9 * np.log(50), rel=1e-3)


def test_settled_during_the_ramp_gives_zero():
    current = np.where(TIME < 0.5e-6, 2.3 * TIME / 0.5e-6, 2.3)
    delay, _ = settle_delay(TIME, current, 1e-6, (4e-6, 5e-6))
    assert delay == 0.0


def test_late_start_is_counted_from_the_reference():
    current = np.where(TIME < 1.8e-6, 0.1, 2.3)
    delay, _ = settle_delay(TIME, current, 1e-6, (4e-6, 5e-6))
    assert delay == pytest.approx(0.8e-6, abs=2e-10)


@pytest.mark.parametrize("where", [0.5e-6, 2e-6, 4.5e-6])
def test_nan_samples_fail(where):
    current = np.where(TIME < 1.8e-6, 0.1, 2.3)
    current[np.argmin(np.abs(TIME - where))] = np.nan
    with pytest.raises(MeasureError, match="not a finite number"):
        settle_delay(TIME, current, 1e-6, (4e-6, 5e-6))


def test_current_that_never_settles_fails():
    current = 2.3 + 0.2 * np.sin(2 * np.pi * 1e6 * TIME)
    with pytest.raises(MeasureError, match="still leaves"):
        settle_delay(TIME, current, 1e-6, (4e-6, 5e-6))


def tanh_amplifier(levels_dbm, gain_db=10.0, full_scale=0.7):
    """Output amplitudes of a tanh limiter whose small-signal gain is gain_db."""
    amplitude = np.sqrt(8 * 200 * 1e-3 * 10 ** (np.asarray(levels_dbm) / 10))
    linear = 10 ** (gain_db / 20) * amplitude
    # first harmonic of full_scale tanh(x / full_scale), by numerical projection
    phase = np.linspace(0, 2 * np.pi, 4001)[:-1]
    return np.array([2 * np.mean(full_scale * np.tanh(a * np.cos(phase) / full_scale) * np.cos(phase)) for a in linear])


def reference_p1db(gain_db=10.0, full_scale=0.7):
    fine = np.linspace(-40, 0, 4001)
    out = tanh_amplifier(fine, gain_db, full_scale)
    compression = (20 * np.log10(out[0]) - fine[0]) - (20 * np.log10(out) - fine)
    return np.interp(1.0, compression, fine)


def test_compression_of_a_limiter():
    levels = np.array([-40.0, -20.0, -16.0, -12.0, -8.0])
    point = compression_point(levels, tanh_amplifier(levels))
    assert point == pytest.approx(reference_p1db(), abs=0.2)


def test_compression_levels_in_any_order():
    levels = np.array([-8.0, -40.0, -12.0, -20.0, -16.0])
    ordered = np.sort(levels)
    assert compression_point(levels, tanh_amplifier(levels)) == pytest.approx(
        compression_point(ordered, tanh_amplifier(ordered))
    )


def test_compression_a_factor_of_two_off_moves_the_point():
    levels = np.array([-40.0, -20.0, -16.0, -12.0, -8.0])
    small = compression_point(levels, tanh_amplifier(levels, full_scale=0.7))
    large = compression_point(levels, tanh_amplifier(levels, full_scale=1.4))
    assert large - small == pytest.approx(6.02, abs=0.3)


def test_linear_output_has_no_point():
    levels = np.array([-40.0, -20.0, -8.0])
    with pytest.raises(MeasureError, match="no 1 dB point"):
        compression_point(levels, 10 ** (levels / 20))


def test_mismatched_lists_fail():
    with pytest.raises(MeasureError):
        compression_point([-40.0, -20.0], [0.1])
