import numpy as np
import pytest

from meas.running import require_running
from meas.waveform import MeasureError


def test_running_mixer_passes():
    require_running(2.24, (0.35, 0.35), (0.74, 0.74))
    require_running(1.57, (0.35, 0.35), (0.57, 0.57))


@pytest.mark.parametrize("idd_ma", [1.25, 1.34, 0.88, 0.0])
def test_one_dead_path_at_typical_and_slow_corners_draws_too_little(idd_ma):
    with pytest.raises(MeasureError, match="not running"):
        require_running(idd_ma)


@pytest.mark.parametrize("drops, path", [((0.0, 0.94), "I"), ((0.94, 0.0), "Q")])
def test_dead_path_at_fast_hot_fails_on_its_loads(drops, path):
    # one transconductor off at fast_hot still draws 1.75 mA
    with pytest.raises(MeasureError, match=f"the {path} path is not running"):
        require_running(1.75, (0.35, 0.35), drops)


@pytest.mark.parametrize("lo_volts, path", [((0.0, 0.35), "I"), ((0.35, 0.02), "Q")])
def test_missing_lo_on_either_quad_fails(lo_volts, path):
    with pytest.raises(MeasureError, match=f"the {path} quad"):
        require_running(2.24, lo_volts, (0.74, 0.74))


@pytest.mark.parametrize(
    "idd_ma, lo_volts, drops",
    [(np.nan, (0.35, 0.35), (0.74, 0.74)), (2.24, (np.nan, 0.35), (0.74, 0.74)), (2.24, (0.35, 0.35), (0.74, np.nan))],
)
def test_nan_evidence_fails(idd_ma, lo_volts, drops):
    with pytest.raises(MeasureError):
        require_running(idd_ma, lo_volts, drops)


def test_one_value_for_two_paths_fails():
    with pytest.raises(MeasureError, match="each of the I and Q paths"):
        require_running(2.24, (0.35,), (0.74, 0.74))
