import numpy as np
import pytest

from meas import datasheet
from meas.waveform import MeasureError

FOUR_K_T0_R = 4 * 1.380649e-23 * 290.0 * 200.0


def test_noise_figure_of_the_source_alone_is_zero():
    floor_nv = 1e9 * np.sqrt(2 * FOUR_K_T0_R)
    assert datasheet.dsb_noise_figure(floor_nv, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_follows_floor_and_gain():
    floor_nv = 1e9 * np.sqrt(2 * FOUR_K_T0_R * 10 ** (7.13 / 10))
    assert datasheet.dsb_noise_figure(2 * floor_nv, 7.13) == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert datasheet.dsb_noise_figure(floor_nv, 10.13) == pytest.approx(-3.0, abs=1e-9)


@pytest.mark.parametrize("values", [[0.9, 1.389, 0.3], [1.389, 0.3, 0.9], [0.3, 0.9, 1.389]])
def test_worst_of_an_upper_limit_is_the_largest_wherever_it_stands(values):
    assert datasheet.worst(values, {"max": 1.4}) == 1.389


@pytest.mark.parametrize("values", [[10.5, 10.2], [10.2, 10.5]])
def test_worst_of_a_lower_limit_is_the_smallest(values):
    assert datasheet.worst(values, {"min": 8}) == 10.2


def test_figure_table_takes_each_corners_worst():
    rows = [{"name": "vce", "max": 1.4, "unit": "V", "about": "Collector-emitter voltage"}]
    values = {"vce": [("typical", 0.9), ("typical", 1.37), ("slow_cold", 1.2), ("fast_cold", 1.389)]}
    lines = datasheet.figure_table(rows, values, {"vce": "transistors"})
    cells = [line.strip().lstrip("* -").strip() for line in lines[-7:]]
    assert cells[2:5] == ["1.20", "1.37", "1.39"]


def test_figure_table_says_not_run():
    rows = [{"name": "model_gain", "max": 0.5, "unit": "dB"}]
    lines = datasheet.figure_table(rows, {}, {})
    assert any("not run" in line for line in lines)


def test_figures_parse_and_refuse_nan(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("gain_db = 10.5\nnote: 3 = 4\nimbalance_db = 0.004\n")
    assert datasheet.figures(str(log)) == [("gain_db", 10.5), ("imbalance_db", 0.004)]
    log.write_text("gain_db = nan\n")
    with pytest.raises(MeasureError, match="finite"):
        datasheet.figures(str(log))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        datasheet.figures(str(tmp_path / "absent.log"))


def test_curves_table_refuses_garbled_or_nan(tmp_path):
    path = tmp_path / "curves.txt"
    path.write_text("sweep level_dbm i q\nlo_gain_db 0 10.5 10.5\n")
    assert datasheet.read_curves(str(path)) == {"lo_gain_db": [(0.0, 10.5, 10.5)]}
    path.write_text("sweep level_dbm i q\nlo_gain_db 0 10.5\n")
    with pytest.raises(MeasureError, match="garbled"):
        datasheet.read_curves(str(path))
    path.write_text("sweep level_dbm i q\nlo_gain_db 0 nan 10.5\n")
    with pytest.raises(MeasureError, match="finite"):
        datasheet.read_curves(str(path))
