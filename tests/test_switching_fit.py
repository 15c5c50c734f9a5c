import numpy as np
import pytest

from meas import model
from meas.waveform import MeasureError

DRIVE = np.arange(-0.3, 0.3001, 0.02)


@pytest.mark.parametrize("shift", [0.0, 0.032, -0.02])
def test_switching_curve_gives_its_v_s_with_or_without_a_shift(shift):
    output = 0.01 - 0.128 * np.tanh((DRIVE - shift) / 0.062)
    assert model.fit_tanh(DRIVE, output) == pytest.approx(0.062, rel=1e-5)


def test_curve_shifted_past_the_range_fails():
    output = -0.128 * np.tanh((DRIVE - 0.15) / 0.062)
    with pytest.raises(MeasureError, match="edge of its range"):
        model.fit_tanh(DRIVE, output)


@pytest.mark.parametrize("output, message", [(np.zeros(DRIVE.size), "flat|edge"), (np.where(DRIVE > 0, np.nan, 0.1), "finite"), (-0.1 * np.tanh(DRIVE / 0.06) + 0.02 * np.sin(2 * np.pi * DRIVE / 0.2), "misses the switching curve by 12.9 percent")])
def test_curve_that_is_no_switching_fails(output, message):
    with pytest.raises(MeasureError, match=message):
        model.fit_tanh(DRIVE, output)


# bounds of the fit: a curve just inside each is fitted, one just outside refused

@pytest.mark.parametrize("v_s", [0.0205, 0.195])
def test_v_s_just_inside_its_range_is_fitted(v_s):
    output = 0.01 - 0.128 * np.tanh(DRIVE / v_s)
    assert model.fit_tanh(DRIVE, output) == pytest.approx(v_s, rel=1e-5)


@pytest.mark.parametrize("v_s", [0.0195, 0.205])
def test_v_s_just_outside_its_range_fails(v_s):
    output = 0.01 - 0.128 * np.tanh(DRIVE / v_s)
    with pytest.raises(MeasureError, match=r"at the edge of \("):
        model.fit_tanh(DRIVE, output)


@pytest.mark.parametrize("shift", [-0.097, 0.097])
def test_shift_just_inside_its_range_is_fitted(shift):
    output = 0.01 - 0.128 * np.tanh((DRIVE - shift) / 0.062)
    assert model.fit_tanh(DRIVE, output) == pytest.approx(0.062, rel=1e-5)


@pytest.mark.parametrize("shift", [-0.103, 0.103])
def test_shift_just_outside_its_range_fails(shift):
    output = 0.01 - 0.128 * np.tanh((DRIVE - shift) / 0.062)
    with pytest.raises(MeasureError, match="shift of .* the edge of its range"):
        model.fit_tanh(DRIVE, output)
