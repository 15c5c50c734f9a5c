import numpy as np
import pytest

from meas import stress
from meas.waveform import MeasureError

DEVICES = [("xq1", "c1", "b", "e"), ("xq2", "c2", "b", "e"), ("xq3", "c3", "b", "e")]


def record(collectors, base=0.9, emitter=0.1):
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "v(b)": base + 0 * time, "v(e)": emitter + 0 * time}
    for index, level in enumerate(collectors):
        data[f"v(c{index + 1})"] = level + 0 * time
    return data


def test_peaks_of_each_device():
    data = record([1.1, 1.3, 1.2])
    data["v(c2)"][4] = 1.45
    peaks = stress.device_peaks(data, DEVICES, (0, 1e-9))
    assert [name for name, _, _ in peaks] == ["xq1", "xq2", "xq3"]
    assert [vce for _, vce, _ in peaks] == pytest.approx([1.0, 1.35, 1.1])
    assert [vbc for _, _, vbc in peaks] == pytest.approx([-0.2, -0.4, -0.3])


def test_peak_outside_the_window_is_left_out():
    data = record([1.1, 1.1, 1.1])
    data["v(c3)"][10] = 2.0
    peaks = stress.device_peaks(data, DEVICES, (0, 0.5e-9))
    assert stress.worst(peaks, stress.COLLECTOR_EMITTER)[1] == pytest.approx(1.0)


@pytest.mark.parametrize("levels, name", [([1.4, 1.1, 1.2], "xq1"), ([1.2, 1.1, 1.4], "xq3"), ([1.1, 1.4, 1.2], "xq2")])
def test_worst_collector_emitter_first_middle_and_last(levels, name):
    peaks = stress.device_peaks(record(levels), DEVICES, (0, 1e-9))
    assert stress.worst(peaks, stress.COLLECTOR_EMITTER) == (name, pytest.approx(1.3))


@pytest.mark.parametrize("levels, name", [([0.6, 0.8, 0.9], "xq1"), ([0.9, 0.8, 0.6], "xq3")])
def test_worst_base_collector_first_and_last(levels, name):
    peaks = stress.device_peaks(record(levels), DEVICES, (0, 1e-9))
    assert stress.worst(peaks, stress.BASE_COLLECTOR) == (name, pytest.approx(0.3))


@pytest.mark.parametrize("position", [0, 1, 2])
def test_nan_device_fails_wherever_it_stands(position):
    peaks = [("xq1", 1.1, -0.2), ("xq2", 1.3, -0.4), ("xq3", 1.2, -0.3)]
    name = peaks[position][0]
    peaks[position] = (name, np.nan, -0.3)
    with pytest.raises(MeasureError, match=name):
        stress.worst(peaks, stress.COLLECTOR_EMITTER)


def test_no_devices_fails():
    with pytest.raises(MeasureError):
        stress.worst([], stress.COLLECTOR_EMITTER)


def test_unsaved_device_net_fails():
    data = record([1.1, 1.3])
    with pytest.raises(MeasureError, match="c3"):
        stress.device_peaks(data, DEVICES, (0, 1e-9))


def test_window_without_samples_fails():
    with pytest.raises(MeasureError, match="fewer than two samples"):
        stress.device_peaks(record([1.1, 1.3, 1.2]), DEVICES, (2e-9, 3e-9))


def test_load_refuses_a_record_without_every_device_net(tmp_path, monkeypatch):
    (tmp_path / "run.txt").write_text(" time v(c1) v(c2) v(b) v(e)\n 0 1 1 0.9 0\n 1e-9 1 1 0.9 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not saved: c3"):
        stress.load("run.txt", DEVICES)
