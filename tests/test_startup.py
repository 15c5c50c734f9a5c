import numpy as np
import pytest

from meas import startup
from meas.waveform import MeasureError
from records import VDD, device_columns, figures, run_folder, values, write

RUNNING_MA = 2.24
# 2 percent of the final current is reached after tau ln 50 from a start at zero,
# and after tau ln 25 from half of it
FAST_TAU = 100e-9
EN_TAU = 150e-9
SLOW_TAU = 80e-9


def approach(time, start, tau, begin=0.0):
    """Current rising from `begin` towards the running value from `start` with time constant `tau`."""
    after = np.clip(time - start, 0, None)
    return RUNNING_MA - (RUNNING_MA - begin) * np.exp(-after / tau)


def columns(time, idd_ma, vdd, drops, collectors, hold=None):
    found = {"time": time, "i(vdd)": -1e-3 * idd_ma, "v(vdd)": vdd}
    if hold is not None:
        found["v(xdut.hold)"] = hold
    for path, drop in zip("iq", drops):
        found[f"v({path}_p)"] = vdd - drop
        found[f"v({path}_n)"] = vdd - drop
    found.update(device_columns(time, collectors))
    return found


def collectors_with(time, peaks_by_time):
    """Collectors at 1 V, each raised at one instant to its value for that instant."""
    waves = [1.0 + 0 * time for _ in range(3)]
    for at, peaks in peaks_by_time.items():
        index = int(np.argmin(np.abs(time - at)))
        for wave, peak in zip(waves, peaks):
            wave[index] = peak
    return waves


FAST_PEAKS = {
    0.2e-6: (2.5, 2.3, 2.4),
    3.5e-6: (1.1, 1.3, 1.2),
    4.3e-6: (1.4, 1.45, 1.5),
    8.4e-6: (1.6, 1.2, 1.1),
    11.3e-6: (1.2, 1.7, 1.1),
    14.3e-6: (1.1, 1.2, 1.8),
    16.9e-6: (1.9, 1.0, 1.0),
    19.0e-6: (1.0, 1.05, 1.1),
}
FAST_VCE = [2.5, 1.3, 1.5, 1.6, 1.7, 1.8, 1.9, 1.1]
FAST_WORST = ["xq1", "xq2", "xq3", "xq1", "xq2", "xq3", "xq1", "xq3"]
LABELS = [
    "100 ns supply ramp",
    "en falling",
    "en rising",
    "dip to 1.5 V, 100 ns return",
    "dip to 1.5 V, 150 ns return",
    "dip to 1.5 V, 300 ns return",
    "dip to 1.9 V, 20 ns return",
    "125 mV supply step",
]
SLOW_PEAKS = {10.5e-6: (1.55, 1.5, 1.4)}


def fast_run(en_works=True, dead_path=None, peaks=FAST_PEAKS, step_fires=False, dead_after_dip=None):
    time = np.round(np.arange(0, 20101) * 1e-9, 12)
    vdd = VDD * np.clip(time / startup.FAST_RAMP, 0, 1)
    hold = vdd.copy()
    if step_fires:
        hold = np.where((time > startup.STEP + 0.5e-6) & (time < startup.STEP + 0.6e-6), 0.0, hold)
    idd = np.where(time < startup.FAST_RAMP, 0.0, approach(time, startup.FAST_RAMP, FAST_TAU))
    if en_works:
        low = (time > startup.EN_FALL) & (time < startup.EN_RISE)
        idd = np.where(low, 2e-5, idd)
        rising = approach(time, startup.EN_RISE, EN_TAU)
        idd = np.where(time >= startup.EN_RISE, rising, idd)
    drops = [0.75 * idd / RUNNING_MA, 0.75 * idd / RUNNING_MA]
    if dead_path is not None:
        drops[dead_path] = 0 * time
        idd = 0.78 * idd
    if dead_after_dip is not None:
        drops[1] = np.where(time > startup.DIPS[dead_after_dip][1], 0.0, drops[1])
    return columns(time, idd, vdd, drops, collectors_with(time, peaks), hold)


def slow_run():
    time = np.round(np.arange(0, 13001) * 1e-9, 12)
    vdd = VDD * np.clip(time / startup.SLOW_RAMP, 0, 1)
    half = 0.5 * RUNNING_MA * np.clip(time / startup.SLOW_RAMP, 0, 1)
    idd = np.where(time < startup.SLOW_RAMP, half, approach(time, startup.SLOW_RAMP, SLOW_TAU, 0.5 * RUNNING_MA))
    drops = [0.75 * idd / RUNNING_MA] * 2
    return columns(time, idd, vdd, drops, collectors_with(time, SLOW_PEAKS))


def write_runs(folder, **fast):
    write(folder / "startup_fast.txt", fast_run(**fast))
    write(folder / "startup_slow.txt", slow_run())


def test_delays_and_device_voltages(tmp_path, monkeypatch, capsys):
    write_runs(run_folder(tmp_path, monkeypatch))
    startup.main()
    out = capsys.readouterr().out
    delays = values(out, "delay_ns")
    assert delays[0] == pytest.approx(1e9 * FAST_TAU * np.log(50), abs=1.0)
    assert delays[1] == pytest.approx(1e9 * EN_TAU * np.log(50), abs=1.0)
    assert delays[2] == pytest.approx(1e9 * SLOW_TAU * np.log(25), abs=1.0)
    assert values(out, "idd_en_low_ua") == [0.02]
    assert values(out, "idd_settled_ma") == [pytest.approx(RUNNING_MA, abs=1e-4)]
    assert values(out, "npn_count") == [3]
    assert values(out, "hold_step_share") == [1.0]
    assert values(out, "vce_peak_v") == pytest.approx(FAST_VCE + [1.55])
    for label, name in zip(LABELS, FAST_WORST):
        assert f"{label}: worst collector-emitter in {name}" in out
    assert "10 us supply ramp: worst collector-emitter in xq1" in out


def test_step_that_clears_hold_fails(tmp_path, monkeypatch, capsys):
    write_runs(run_folder(tmp_path, monkeypatch), step_fires=True)
    with pytest.raises(MeasureError, match="undervoltage detector fired"):
        startup.main()
    assert values(capsys.readouterr().out, "vce_peak_v") == []


@pytest.mark.parametrize("dip", [0, 3])
def test_dead_path_after_a_dip_fails(tmp_path, monkeypatch, capsys, dip):
    write_runs(run_folder(tmp_path, monkeypatch), dead_after_dip=dip)
    with pytest.raises(MeasureError, match="Q path is not running"):
        startup.main()
    assert values(capsys.readouterr().out, "vce_peak_v") == []


def test_worst_device_last_after_the_fast_ramp(tmp_path, monkeypatch, capsys):
    peaks = dict(FAST_PEAKS)
    peaks[0.2e-6] = (2.3, 2.4, 2.5)
    write_runs(run_folder(tmp_path, monkeypatch), peaks=peaks)
    startup.main()
    out = capsys.readouterr().out
    assert values(out, "vce_peak_v")[0] == pytest.approx(2.5)
    assert "100 ns supply ramp: worst collector-emitter in xq3" in out


def test_en_edge_that_does_nothing_is_not_timed(tmp_path, monkeypatch, capsys):
    write_runs(run_folder(tmp_path, monkeypatch), en_works=False)
    with pytest.raises(MeasureError, match="while en was low"):
        startup.main()
    assert values(capsys.readouterr().out, "delay_ns") == [pytest.approx(1e9 * FAST_TAU * np.log(50), abs=1.0)]


@pytest.mark.parametrize("path, name", [(0, "I"), (1, "Q")])
def test_dead_path_prints_no_delay(tmp_path, monkeypatch, capsys, path, name):
    write_runs(run_folder(tmp_path, monkeypatch), dead_path=path)
    with pytest.raises(MeasureError, match=f"{name} path is not running"):
        startup.main()
    assert values(capsys.readouterr().out, "delay_ns") == []


def test_nan_current_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch)
    write_runs(folder)
    path = folder / "startup_slow.txt"
    lines = path.read_text().split("\n")
    fields = lines[10200].split()
    fields[1] = "nan"
    lines[10200] = " ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a finite number"):
        startup.main()


def test_missing_slow_run_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    write(folder / "startup_fast.txt", fast_run())
    with pytest.raises(MeasureError, match="startup_slow.txt: no such file"):
        startup.main()


def test_unsaved_device_net_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch)
    run = fast_run()
    del run["v(c2)"]
    write(folder / "startup_fast.txt", run)
    write(folder / "startup_slow.txt", slow_run())
    with pytest.raises(MeasureError, match="not saved: c2"):
        startup.main()
    assert figures(capsys.readouterr().out) == [("npn_count", 3)]
