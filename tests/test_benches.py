"""Bench measurements on records made here with known answers."""

import os
import shutil

import numpy as np
import pytest

from meas import compression, conversion, fall, function, offset, overdrive, quadrature, supply
from meas.waveform import MeasureError
from records import CASES, device_columns, figures, mixer_columns, run_folder, spikes, values, write

I_PHASOR = 0.03 * np.exp(0.4j)
RF_PHASOR = 0.01 * np.exp(-1.1j)


def quadrature_pair(gain=1.0, phase_deg=90.0):
    """I and Q output phasors for RF above the LO, with Q `phase_deg` ahead of I."""
    return I_PHASOR, gain * I_PHASOR * np.exp(1j * np.radians(phase_deg))


def rejection_db(gain, phase_error_deg):
    """Image rejection of a pair with amplitude ratio `gain` and a phase error."""
    cosine = np.cos(np.radians(phase_error_deg))
    return 10 * np.log10((1 + 2 * gain * cosine + gain**2) / (1 - 2 * gain * cosine + gain**2))


# offset and supply


def test_offset_of_a_running_mixer(tmp_path, monkeypatch, capsys, uneven_time):
    time = uneven_time[uneven_time <= 80e-9]
    write(tmp_path / "offset.txt", mixer_columns(time, idd_ma=2.6, offsets=(0.012, -0.004)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    offset.main()
    lines = dict(figures(capsys.readouterr().out))
    assert lines["offset_i_mv"] == pytest.approx(12.0, abs=1e-3)
    assert lines["offset_q_mv"] == pytest.approx(-4.0, abs=1e-3)
    assert lines["idd_ma"] == pytest.approx(2.6, abs=1e-4)
    # straight lines between steps of up to 10 ps shave 0.1 percent off a 2.44 GHz tone
    assert lines["lo_i_v"] == pytest.approx(0.4, rel=3e-3)


def test_offset_is_read_after_the_outputs_settle(tmp_path, monkeypatch, capsys):
    # the outputs drift by 28 and 26 mV over the 50 ns allowed to settle, then hold
    shutil.copy(os.path.join(CASES, "offset_settling.txt"), tmp_path / "offset.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    offset.main()
    lines = dict(figures(capsys.readouterr().out))
    assert lines["offset_i_mv"] == pytest.approx(12.0, abs=1e-3)
    assert lines["offset_q_mv"] == pytest.approx(-4.0, abs=1e-3)
    assert lines["idd_ma"] == pytest.approx(2.24, abs=1e-4)


@pytest.mark.parametrize(
    "idd_ma, lo_volts, drops",
    [
        (0.0, (0.4, 0.4), (0.75, 0.75)),
        (2.24, (0.0, 0.4), (0.75, 0.75)),
        (2.24, (0.4, 0.0), (0.75, 0.75)),
        (1.25, (0.4, 0.4), (0.75, 0.0)),
        (1.75, (0.4, 0.4), (0.0, 0.94)),
        (1.75, (0.4, 0.4), (0.94, 0.0)),
    ],
)
def test_dead_mixer_or_path_prints_no_offset(tmp_path, monkeypatch, capsys, uneven_time, idd_ma, lo_volts, drops):
    time = uneven_time[uneven_time <= 80e-9]
    write(tmp_path / "offset.txt", mixer_columns(time, idd_ma=idd_ma, lo_volts=lo_volts, drops=drops))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not running|does not switch"):
        offset.main()
    assert figures(capsys.readouterr().out) == []


def test_dead_mixer_prints_no_supply_current(tmp_path, monkeypatch, capsys, uneven_time):
    time = uneven_time[uneven_time <= 80e-9]
    write(tmp_path / "supply_on.txt", mixer_columns(time, idd_ma=0.002, drops=(0.0, 0.0)))
    write(tmp_path / "supply_off.txt", mixer_columns(time, idd_ma=0.0, drops=(0.0, 0.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not running"):
        supply.main()
    assert figures(capsys.readouterr().out) == []


def test_supply_current_running_and_off(tmp_path, monkeypatch, capsys, uneven_time):
    time = uneven_time[uneven_time <= 80e-9]
    write(tmp_path / "supply_on.txt", mixer_columns(time, idd_ma=2.24))
    write(tmp_path / "supply_off.txt", mixer_columns(time, idd_ma=0.00002, drops=(0.0, 0.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    supply.main()
    assert figures(capsys.readouterr().out) == [("idd_ma", 2.24), ("idd_off_ua", 0.02)]


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such file"):
        supply.main()


def test_record_without_vdd_fails(tmp_path, monkeypatch, uneven_time):
    time = uneven_time[uneven_time <= 80e-9]
    columns = mixer_columns(time)
    del columns["v(vdd)"]
    write(tmp_path / "offset.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no column v\\(vdd\\)"):
        offset.main()


# function and quadrature


def test_image_rejection_and_gain_of_the_whole_mixer(tmp_path, monkeypatch, capsys, uneven_time):
    write(tmp_path / "function.txt", mixer_columns(uneven_time, outputs=quadrature_pair(gain=1.1), rf=RF_PHASOR))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    function.main()
    lines = dict(figures(capsys.readouterr().out))
    assert lines["irr_db"] == pytest.approx(rejection_db(1.1, 0.0), abs=0.01)
    assert lines["irr_db"] == pytest.approx(26.44, abs=0.01)
    assert lines["gain_i_db"] == pytest.approx(20 * np.log10(3.0), abs=0.01)
    assert lines["gain_q_db"] == pytest.approx(20 * np.log10(3.3), abs=0.01)


def test_rf_below_the_lo_reads_as_image(tmp_path, monkeypatch, capsys, uneven_time):
    write(tmp_path / "function.txt", mixer_columns(uneven_time, outputs=quadrature_pair(1.1, -90.0), rf=RF_PHASOR))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    function.main()
    assert values(capsys.readouterr().out, "irr_db") == [pytest.approx(-26.44, abs=0.01)]


BAND = {"2p40": (2.40e9, 1.05, 92.0), "2p44": (2.44e9, 1 / 1.1, 87.0), "2p48": (2.48e9, 1.0, 90.5)}


def write_band(folder, time, **running):
    for label, (f_lo, gain, phase) in BAND.items():
        columns = mixer_columns(time, outputs=quadrature_pair(gain, phase), f_lo=f_lo, **running)
        write(folder / f"quadrature_{label}.txt", columns)


def test_imbalance_across_the_band(tmp_path, monkeypatch, capsys, uneven_time):
    write_band(tmp_path, uneven_time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    quadrature.main()
    out = capsys.readouterr().out
    assert values(out, "imbalance_db") == pytest.approx([0.4238, 0.8279, 0.0], abs=2e-3)
    assert values(out, "imbalance_deg") == pytest.approx([2.0, 3.0, 0.5], abs=0.02)
    for label, (_, gain, phase) in BAND.items():
        assert values(out, f"irr_{label}_db") == [pytest.approx(rejection_db(gain, phase - 90), abs=0.05)]


def test_negated_q_is_180_degrees_out(tmp_path, monkeypatch, capsys, uneven_time):
    for label, (f_lo, _, _) in BAND.items():
        i_phasor, q_phasor = quadrature_pair()
        write(tmp_path / f"quadrature_{label}.txt", mixer_columns(uneven_time, outputs=(i_phasor, -q_phasor), f_lo=f_lo))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    quadrature.main()
    assert values(capsys.readouterr().out, "imbalance_deg") == pytest.approx([180.0] * 3, abs=0.02)


# conversion


def conversion_record(time, peaks, base=0.9, **mixer):
    """A conversion state whose device xq1 to xq3 collectors peak at `peaks` at 70 ns."""
    return mixer_columns(time, **mixer), device_columns(time, spikes(time, peaks, 70e-9), base=base)


def pair_columns(time, margins, at=90e-9):
    """Pair devices 0.9 V from drain to source, each with a saturation voltage leaving `margins`,
    and each margin 0.1 V lower for one sample at `at`."""
    columns = {}
    index = int(np.argmin(np.abs(time - at)))
    for (drain, source, saturation), margin in zip(conversion.PAIRS, margins):
        columns[drain] = 1.2 + 0 * time
        columns[source] = 0.3 + 0 * time
        columns[saturation] = 0.9 - margin + 0 * time
        columns[saturation][index] += 0.1
    return columns


def write_conversion(folder, time, strong_peaks=(1.2, 1.0, 1.1), strong_base=0.9, margins=(0.5, 0.45, 0.6, 0.55), **running):
    source = 2 * RF_PHASOR
    extra = {"v(rfs_p)": np.real(source / 2 * np.exp(2j * np.pi * conversion.F_RF * time))}
    extra["v(rfs_n)"] = -extra["v(rfs_p)"]
    extra.update(pair_columns(time, margins))
    i_phasor, q_phasor = quadrature_pair(gain=1.1)
    states = {
        "0dbm": conversion_record(time, (1.2, 1.0, 1.1), outputs=(i_phasor, q_phasor), rf=RF_PHASOR, **running),
        "6dbm": conversion_record(time, (1.1, 1.0, 1.3), outputs=(i_phasor * 31 / 30, q_phasor), rf=RF_PHASOR, **running),
        "strong": conversion_record(time, strong_peaks, base=strong_base, rf=10 * RF_PHASOR, **running),
    }
    for state, parts in states.items():
        write(folder / f"conversion_{state}.txt", *parts, extra)
    off = time[time <= 65e-9]
    columns = mixer_columns(off, idd_ma=0.00002, drops=(0.0, 0.0), lo_volts=(0.0, 0.0))
    write(folder / "conversion_off.txt", columns, device_columns(off, spikes(off, (2.4, 2.3, 2.5), 55e-9)))


def test_conversion_known_answers(tmp_path, monkeypatch, capsys, uneven_time):
    folder = run_folder(tmp_path, monkeypatch)
    write_conversion(folder, uneven_time)
    conversion.main()
    out = capsys.readouterr().out
    assert values(out, "npn_count") == [3]
    assert values(out, "gain_db") == pytest.approx([20 * np.log10(3.0), 20 * np.log10(3.3)], abs=0.01)
    assert values(out, "gain_source_db") == pytest.approx([20 * np.log10(1.5), 20 * np.log10(1.65)], abs=0.01)
    assert values(out, "lo_delta_db") == pytest.approx([20 * np.log10(31 / 30), 0.0], abs=0.01)
    assert values(out, "vce_peak_v") == pytest.approx([1.2, 1.3, 1.2, 2.5], abs=1e-9)
    assert values(out, "vbc_peak_v") == pytest.approx([-0.1, -0.1], abs=1e-9)
    assert values(out, "idd_off_ua") == [0.02]
    assert values(out, "vds_margin_v") == pytest.approx([0.35], abs=1e-9)
    assert "LO 0dbm: worst collector-emitter in xq1" in out
    assert "LO 6dbm: worst collector-emitter in xq3" in out
    assert "en low: worst collector-emitter in xq3" in out


@pytest.mark.parametrize("peaks, name", [((1.29, 1.0, 1.1), "xq1"), ((1.1, 1.0, 1.29), "xq3")])
def test_strong_signal_worst_device_first_and_last(tmp_path, monkeypatch, capsys, uneven_time, peaks, name):
    folder = run_folder(tmp_path, monkeypatch)
    # a base 0.66 V above the 1.0 V collectors: forward-biased, as seen under strong RF
    write_conversion(folder, uneven_time, strong_peaks=peaks, strong_base=1.66)
    conversion.main()
    out = capsys.readouterr().out
    assert values(out, "vce_peak_v")[2] == pytest.approx(1.29, abs=1e-9)
    assert values(out, "vbc_peak_v")[1] == pytest.approx(0.66, abs=1e-9)
    assert f"strong RF at +6 dBm LO: worst collector-emitter in {name}" in out


@pytest.mark.parametrize("margins", [(0.3, 0.5, 0.6, 0.55), (0.5, 0.6, 0.55, 0.3)])
def test_pair_margin_takes_the_lowest_device_first_and_last(tmp_path, monkeypatch, capsys, uneven_time, margins):
    write_conversion(run_folder(tmp_path, monkeypatch), uneven_time, margins=margins)
    conversion.main()
    assert values(capsys.readouterr().out, "vds_margin_v") == pytest.approx([0.2], abs=1e-9)


def test_conversion_without_a_strong_record_fails(tmp_path, monkeypatch, uneven_time):
    folder = run_folder(tmp_path, monkeypatch)
    write_conversion(folder, uneven_time)
    (folder / "conversion_strong.txt").unlink()
    with pytest.raises(MeasureError, match="conversion_strong.txt: no such file"):
        conversion.main()


def test_conversion_with_a_nan_device_fails(tmp_path, monkeypatch, uneven_time):
    folder = run_folder(tmp_path, monkeypatch)
    write_conversion(folder, uneven_time)
    path = folder / "conversion_6dbm.txt"
    lines = path.read_text().split("\n")
    fields = lines[3000].split()
    fields[-3] = "nan"
    lines[3000] = " ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a finite number"):
        conversion.main()


def test_conversion_without_the_netlist_fails(tmp_path, monkeypatch, uneven_time):
    write_conversion(tmp_path, uneven_time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="run.sp: no such file"):
        conversion.main()


# compression

# compression in dB at each level, for I and for Q
COMPRESSION = {-40.0: (0.0, 0.0), -16.0: (0.5, 0.3), -12.0: (1.5, 1.0), -8.0: (3.0, 2.5)}


def write_levels(folder, time, dead_at_12dbm=None, **running):
    for label, level in compression.LEVELS.items():
        amplitudes = [10 ** ((10.0 + level - drop) / 20) for drop in COMPRESSION[level]]
        state = dead_path(dead_at_12dbm) if dead_at_12dbm is not None and level == -12.0 else running
        columns = mixer_columns(time, outputs=(amplitudes[0], 1j * amplitudes[1]), **state)
        write(folder / f"compression_{label}.txt", columns)


def test_compression_point_of_each_path(tmp_path, monkeypatch, capsys, uneven_time):
    write_levels(tmp_path, uneven_time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    compression.main()
    # I crosses 1 dB halfway in power from -16 to -12 dBm, Q exactly at -12 dBm
    halfway = 10 * np.log10((10 ** -1.6 + 10 ** -1.2) / 2)
    assert values(capsys.readouterr().out, "p1db_dbm") == pytest.approx([halfway, -12.0], abs=0.01)


@pytest.mark.parametrize("dead", [0, 1])
def test_dead_path_at_one_level_prints_no_compression(tmp_path, monkeypatch, capsys, uneven_time, dead):
    write_levels(tmp_path, uneven_time, dead_at_12dbm=dead)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="path is not running"):
        compression.main()
    assert figures(capsys.readouterr().out) == []


def test_missing_level_fails(tmp_path, monkeypatch, uneven_time):
    write_levels(tmp_path, uneven_time)
    (tmp_path / "compression_m8.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="compression_m8.txt: no such file"):
        compression.main()

# refusals of every bench measurement


def dead_path(path):
    """One transconductor off, as at fast_hot, where the supply current alone does not show it."""
    drops = [0.75, 0.75]
    drops[path] = 0.0
    return {"idd_ma": 1.75, "drops": tuple(drops)}


# overdrive

OVERDRIVE_IDD = {
    (lo, level): 2.3 + 0.1 * index
    for index, (lo, level) in enumerate((lo, level) for lo in overdrive.LO_FREQUENCIES for level in overdrive.LEVELS)
}


def overdrive_time():
    """Steps of 2 to 10 ps from 0 to 262 ns."""
    steps = np.random.default_rng(11).uniform(2e-12, 10e-12, size=60000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= 262e-9]


def write_overdrive(folder, time, peaks=None, **running):
    """One record a LO frequency, each level with its own supply current and peaks of
    xq1 to xq3 in the middle of its window."""
    time = overdrive_time()
    for index, (lo, f_lo) in enumerate(overdrive.LO_FREQUENCIES.items()):
        settings = {"f_lo": f_lo}
        settings.update(running)
        columns = mixer_columns(time, **settings)
        collectors = [1.0 + 0 * time for _ in range(3)]
        for level, (start, stop) in overdrive.LEVELS.items():
            inside = (time >= start - 20e-9) & (time <= stop)
            if "idd_ma" not in running:
                columns["i(vdd)"][inside] = -1e-3 * OVERDRIVE_IDD[lo, level]
            found = peaks[lo, level] if peaks else (1.1, 1.2, 1.0 + 0.05 * index)
            middle = int(np.argmin(np.abs(time - (start + stop) / 2)))
            for wave, peak in zip(collectors, found):
                wave[middle] = peak
        write(folder / overdrive.record_name(lo), columns, device_columns(time, collectors, base=1.5))


def test_overdrive_known_answers(tmp_path, monkeypatch, capsys):
    write_overdrive(run_folder(tmp_path, monkeypatch), None)
    overdrive.main()
    out = capsys.readouterr().out
    assert values(out, "npn_count") == [3]
    assert values(out, "idd_ma") == pytest.approx([OVERDRIVE_IDD[key] for key in OVERDRIVE_IDD], abs=1e-4)
    assert values(out, "vce_peak_v") == pytest.approx([1.2] * 6, abs=1e-9)
    assert values(out, "vbc_peak_v") == pytest.approx([0.5] * 6, abs=1e-9)
    assert "LO 2.48 GHz, RF 0 dBm: worst collector-emitter in xq2" in out


@pytest.mark.parametrize("found, name", [((1.45, 1.2, 1.1), "xq1"), ((1.1, 1.2, 1.45), "xq3")])
def test_overdrive_worst_device_first_and_last(tmp_path, monkeypatch, capsys, found, name):
    peaks = {(lo, level): (1.1, 1.2, 1.0) for lo in overdrive.LO_FREQUENCIES for level in overdrive.LEVELS}
    peaks["2.40", 0] = found
    write_overdrive(run_folder(tmp_path, monkeypatch), None, peaks=peaks)
    overdrive.main()
    out = capsys.readouterr().out
    assert values(out, "vce_peak_v") == pytest.approx([1.2, 1.2, 1.45, 1.2, 1.2, 1.2], abs=1e-9)
    assert f"LO 2.40 GHz, RF 0 dBm: worst collector-emitter in {name}" in out


def test_overdrive_level_peak_stays_in_its_window(tmp_path, monkeypatch, capsys):
    peaks = {(lo, level): (1.1, 1.2, 1.0) for lo in overdrive.LO_FREQUENCIES for level in overdrive.LEVELS}
    peaks["2.48", -8] = (1.1, 1.3, 1.0)
    write_overdrive(run_folder(tmp_path, monkeypatch), None, peaks=peaks)
    overdrive.main()
    assert values(capsys.readouterr().out, "vce_peak_v") == pytest.approx([1.2, 1.2, 1.2, 1.3, 1.2, 1.2], abs=1e-9)


def test_overdrive_record_at_the_wrong_lo_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    write_overdrive(folder, None)
    time = overdrive_time()
    columns = mixer_columns(time, f_lo=2.44e9)
    write(folder / overdrive.record_name("2.48"), columns, device_columns(time, spikes(time, (1.1, 1.2, 1.0), 80e-9)))
    with pytest.raises(MeasureError, match="does not switch"):
        overdrive.main()


# fall

FALL_PEAKS = {name: (1.1, 1.2 + 0.05 * index, 1.0) for index, name in enumerate(fall.RECORDS)}


def write_fall(folder, time, peaks=None, at=100e-9, **running):
    """Each record with the peaks of xq1 to xq3 at `at`, 30 ns after the fall."""
    time = overdrive_time()
    time = time[time <= 175e-9]
    for name, (f_lo, _, _) in fall.RECORDS.items():
        settings = {"f_lo": f_lo}
        settings.update(running)
        found = (peaks or FALL_PEAKS)[name]
        columns = mixer_columns(time, **settings)
        columns["v(xdut.boost)"] = boost_wave(time)
        write(folder / name, columns, device_columns(time, spikes(time, found, at), base=1.5))


def boost_wave(time):
    """boost 0.2 V under vdd, falling to 1.9 V under it 5 ns after the fall and back to 0.3 V under it 40 ns later."""
    below = np.where((time > 75e-9) & (time < 115e-9), 1.9, 0.2)
    below[time >= 115e-9] = 0.3
    return 2.5 - below


def test_fall_known_answers(tmp_path, monkeypatch, capsys):
    write_fall(run_folder(tmp_path, monkeypatch), None)
    fall.main()
    out = capsys.readouterr().out
    assert values(out, "npn_count") == [3]
    assert values(out, "vce_peak_v") == pytest.approx([1.2, 1.25, 1.3], abs=1e-9)
    assert "LO 2.40 GHz at +0 dBm, RF 0 dBm falling to -8 dBm: worst collector-emitter in xq2" in out
    assert "LO 2.48 GHz at +6 dBm, RF 0 dBm falling to -40 dBm: supply current 2.24 mA before and 2.24 mA after" in out
    assert "falling to -8 dBm: boost 0.200 V under vdd before the fall, 1.900 V under it at its lowest, 0.300 V at the end" in out


def test_fall_without_boost_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    write_fall(folder, None)
    time = overdrive_time()
    time = time[time <= 175e-9]
    write(folder / "fall_0dbm_m8.txt", mixer_columns(time, f_lo=2.40e9), device_columns(time, spikes(time, (1.1, 1.2, 1.0), 100e-9)))
    with pytest.raises(MeasureError, match="no column v\\(xdut.boost\\)"):
        fall.main()


@pytest.mark.parametrize("found, name", [((1.45, 1.2, 1.1), "xq1"), ((1.1, 1.2, 1.45), "xq3")])
def test_fall_worst_device_first_and_last(tmp_path, monkeypatch, capsys, found, name):
    peaks = dict(FALL_PEAKS)
    peaks["fall_6dbm_m40.txt"] = found
    write_fall(run_folder(tmp_path, monkeypatch), None, peaks=peaks)
    fall.main()
    out = capsys.readouterr().out
    assert values(out, "vce_peak_v") == pytest.approx([1.2, 1.25, 1.45], abs=1e-9)
    assert f"LO 2.48 GHz at +6 dBm, RF 0 dBm falling to -40 dBm: worst collector-emitter in {name}" in out


@pytest.mark.parametrize("at, counted", [(21e-9, True), (169e-9, True), (15e-9, False), (172e-9, False)])
def test_fall_window_edges(tmp_path, monkeypatch, capsys, at, counted):
    write_fall(run_folder(tmp_path, monkeypatch), None, at=at)
    fall.main()
    expected = [1.2, 1.25, 1.3] if counted else [1.0, 1.0, 1.0]
    assert values(capsys.readouterr().out, "vce_peak_v") == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name", sorted(fall.RECORDS))
def test_fall_record_at_the_wrong_lo_fails(tmp_path, monkeypatch, name):
    folder = run_folder(tmp_path, monkeypatch)
    write_fall(folder, None)
    time = overdrive_time()
    time = time[time <= 175e-9]
    columns = mixer_columns(time, f_lo=2.44e9)
    columns["v(xdut.boost)"] = boost_wave(time)
    write(folder / name, columns, device_columns(time, spikes(time, (1.1, 1.2, 1.0), 100e-9)))
    with pytest.raises(MeasureError, match="does not switch"):
        fall.main()


def test_fall_path_dead_after_the_fall_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch)
    write_fall(folder, None)
    time = overdrive_time()
    time = time[time <= 175e-9]
    f_lo = fall.RECORDS["fall_0dbm_m8.txt"][0]
    columns = mixer_columns(time, f_lo=f_lo)
    for side in ("p", "n"):
        columns[f"v(i_{side})"][time >= 90e-9] = 2.5
    columns["v(xdut.boost)"] = boost_wave(time)
    write(folder / "fall_0dbm_m8.txt", columns, device_columns(time, spikes(time, (1.1, 1.2, 1.0), 100e-9)))
    with pytest.raises(MeasureError, match="the I path is not running"):
        fall.main()
    assert values(capsys.readouterr().out, "vce_peak_v") == [pytest.approx(1.2, abs=1e-9)]


def write_offset(folder, time, **running):
    write(folder / "offset.txt", mixer_columns(time[time <= 80e-9], **running))


def write_supply(folder, time, **running):
    short = time[time <= 80e-9]
    write(folder / "supply_on.txt", mixer_columns(short, **running))
    write(folder / "supply_off.txt", mixer_columns(short, idd_ma=2e-5, drops=(0.0, 0.0)))


def write_function(folder, time, **running):
    write(folder / "function.txt", mixer_columns(time, outputs=quadrature_pair(), rf=RF_PHASOR, **running))


BENCHES = {
    "offset": (offset, write_offset, "offset.txt"),
    "supply": (supply, write_supply, "supply_on.txt"),
    "function": (function, write_function, "function.txt"),
    "quadrature": (quadrature, write_band, "quadrature_2p44.txt"),
    "compression": (compression, write_levels, "compression_m12.txt"),
    "conversion": (conversion, write_conversion, "conversion_6dbm.txt"),
    "overdrive": (overdrive, write_overdrive, "overdrive_2.48.txt"),
    "fall": (fall, write_fall, "fall_6dbm_m40.txt"),
}


@pytest.mark.parametrize("path", [0, 1])
@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_dead_path_prints_nothing(tmp_path, monkeypatch, capsys, uneven_time, bench, path):
    module, writer, _ = BENCHES[bench]
    folder = run_folder(tmp_path, monkeypatch)
    writer(folder, uneven_time, **dead_path(path))
    with pytest.raises(MeasureError, match=f"the {'IQ'[path]} path is not running"):
        module.main()
    assert [name for name, _ in figures(capsys.readouterr().out)] in ([], ["npn_count"])


@pytest.mark.parametrize(
    "damage, message", [("nan", "not a finite number"), ("nonsense", "not a number"), (None, "no such file")]
)
@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_garbled_or_missing_record_fails(tmp_path, monkeypatch, uneven_time, bench, damage, message):
    module, writer, record = BENCHES[bench]
    folder = run_folder(tmp_path, monkeypatch)
    writer(folder, uneven_time)
    path = folder / record
    if damage is None:
        path.unlink()
    else:
        lines = path.read_text().split("\n")
        fields = lines[2000].split()
        fields[1] = damage
        lines[2000] = " ".join(fields)
        path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match=message):
        module.main()
