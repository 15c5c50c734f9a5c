"""Bench measurements on records made here with known answers."""

import numpy as np
import pytest

from conftest import write_table
from meas import conversion, offset, supply
from meas.waveform import MeasureError

F_LO = 2.44e9


def mixer_record(path, uneven_time, idd_ma=2.3, lo_volts=0.4, offset_i=0.012, offset_q=-0.004):
    time = uneven_time[uneven_time <= 80e-9]
    lo = 0.5 * lo_volts * np.cos(2 * np.pi * F_LO * time)
    lo_q = 0.5 * lo_volts * np.sin(2 * np.pi * F_LO * time)
    columns = {
        "time": time,
        "v(i_p)": 1.7 + offset_i / 2 + 0 * time,
        "v(i_n)": 1.7 - offset_i / 2 + 0 * time,
        "v(q_p)": 1.7 + offset_q / 2 + 0 * time,
        "v(q_n)": 1.7 - offset_q / 2 + 0 * time,
        "v(rf_p)": 0 * time,
        "v(rf_n)": 0 * time,
        "v(xdut.loi_p)": 1.65 + lo,
        "v(xdut.loi_n)": 1.65 - lo,
        "v(xdut.loq_p)": 1.65 + lo_q,
        "v(xdut.loq_n)": 1.65 - lo_q,
        "i(vdd)": -idd_ma * 1e-3 + 0 * time,
    }
    write_table(path, columns)


def figures(text):
    return [line.split("=")[0].strip() for line in text.splitlines() if "=" in line]


def test_offset_of_a_running_mixer(tmp_path, monkeypatch, capsys, uneven_time):
    mixer_record(tmp_path / "offset.txt", uneven_time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    offset.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["offset_i_mv"]) == pytest.approx(12.0, abs=1e-3)
    assert float(lines["offset_q_mv"]) == pytest.approx(-4.0, abs=1e-3)
    # straight lines between steps of up to 10 ps shave 0.1 percent off a 2.44 GHz tone
    assert float(lines["lo_i_v"]) == pytest.approx(0.4, rel=3e-3)


@pytest.mark.parametrize("idd_ma, lo_volts", [(0.0, 0.4), (2.3, 0.0)])
def test_dead_mixer_prints_no_offset(tmp_path, monkeypatch, capsys, uneven_time, idd_ma, lo_volts):
    mixer_record(tmp_path / "offset.txt", uneven_time, idd_ma=idd_ma, lo_volts=lo_volts, offset_i=0, offset_q=0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not running|do not switch"):
        offset.main()
    assert figures(capsys.readouterr().out) == []


def test_dead_mixer_prints_no_supply_current(tmp_path, monkeypatch, capsys, uneven_time):
    mixer_record(tmp_path / "supply_on.txt", uneven_time, idd_ma=0.002)
    mixer_record(tmp_path / "supply_off.txt", uneven_time, idd_ma=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not running"):
        supply.main()
    assert figures(capsys.readouterr().out) == []


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such file"):
        supply.main()


def device_record(first, second):
    time = np.linspace(0, 1e-9, 11)
    return {
        "time": time,
        "v(c1)": first + 0 * time,
        "v(c2)": second + 0 * time,
        "v(b)": 0.9 + 0 * time,
        "v(e)": 0.0 * time,
    }


@pytest.mark.parametrize("first, second", [(1.1, 1.3), (1.3, 1.1)])
def test_worst_device_either_order(first, second):
    devices = [("xq1", "c1", "b", "e"), ("xq2", "c2", "b", "e")]
    peaks = conversion.device_peaks(device_record(first, second), devices, (0, 1e-9))
    assert max(peak[1] for peak in peaks) == pytest.approx(1.3)
    assert max(peak[2] for peak in peaks) == pytest.approx(0.9 - 1.1)


def test_unsaved_device_net_fails():
    devices = [("xq1", "c1", "b", "e"), ("xq3", "c3", "b", "e")]
    with pytest.raises(MeasureError, match="c3"):
        conversion.device_peaks(device_record(1.1, 1.3), devices, (0, 1e-9))
