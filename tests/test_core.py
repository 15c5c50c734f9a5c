import os
import shutil

import numpy as np
import pytest

from conftest import write_table
from meas import core
from meas.netlist import npn_terminals
from meas.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
OMEGA = 2 * np.pi * core.F_LO

# collector and emitter levels of the two switches in each state, with the
# peaks they give: x4 on i_p and x3 on i_n share the emitter ei_p
STATES = {
    "0dbm": {"i_p": 1.80, "i_n": 1.70, "ei_p": 0.85, "swing": 0.10, "peak": 1.05},
    "6dbm": {"i_p": 1.60, "i_n": 1.90, "ei_p": 0.85, "swing": 0.20, "peak": 1.25},
    "off": {"i_p": 2.50, "i_n": 2.48, "ei_p": 2.45, "swing": 0.0, "peak": 0.05},
}


def state_columns(time, state, idd=-2.3e-3, lo=0.2):
    levels = STATES[state]
    carrier = np.cos(OMEGA * time)
    return {
        "time": time,
        "i_p": np.full_like(time, levels["i_p"]),
        "i_n": np.full_like(time, levels["i_n"]),
        "q_p": np.full_like(time, levels["i_p"]),
        "q_n": np.full_like(time, levels["i_n"]),
        "vdd": np.full_like(time, 2.5),
        "xdut.ei_p": levels["ei_p"] - levels["swing"] * np.cos(2 * OMEGA * time),
        "xdut.loi_p": 1.6 + lo * carrier,
        "xdut.loi_n": 1.6 - lo * carrier,
        "xdut.loq_p": 1.6 + lo * np.sin(OMEGA * time),
        "xdut.loq_n": 1.6 - lo * np.sin(OMEGA * time),
        "vdd#branch": np.full_like(time, idd),
    }


def run_folder(tmp_path, time, **changes):
    for name in ("core_run.sp", "core_cells.spice"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    os.rename(tmp_path / "core_run.sp", tmp_path / "run.sp")
    for state in STATES:
        columns = state_columns(time, state, **changes.get(state, {}))
        write_table(tmp_path / f"core_{state}.txt", columns)
    return tmp_path


def printed(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith(f"{name} =")]


def test_core_devices_only_with_flattened_nets():
    devices = core.core_devices(npn_terminals(os.path.join(CASES, "core_run.sp")))
    assert sorted(devices) == [
        ("xdut.xcore.x2", "0", "0", "0"),
        ("xdut.xcore.x3", "i_n", "xdut.loi_n", "xdut.ei_p"),
        ("xdut.xcore.x4", "i_p", "xdut.loi_p", "xdut.ei_p"),
    ]


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError, match="no npn13G2 under xdut.xcore"):
        core.core_devices(npn_terminals(os.path.join(CASES, "nested.sp")))


def test_whole_bench(tmp_path, uneven_time, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, uneven_time)))
    core.main()
    output = capsys.readouterr().out
    assert printed(output, "npn_count") == [3]
    peaks = printed(output, "vce_peak_v")
    assert peaks == pytest.approx([STATES[state]["peak"] for state in STATES], abs=2e-3)
    assert "0dbm: worst collector-emitter in xdut.xcore.x4" in output
    assert "6dbm: worst collector-emitter in xdut.xcore.x3" in output


def test_dead_mixer_prints_no_peak(tmp_path, uneven_time, monkeypatch, capsys):
    folder = run_folder(tmp_path, uneven_time, **{"0dbm": {"idd": -0.1e-3}})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(MeasureError, match="not running"):
        core.main()
    assert printed(capsys.readouterr().out, "vce_peak_v") == []


def test_idle_lo_fails(tmp_path, uneven_time, monkeypatch):
    folder = run_folder(tmp_path, uneven_time, **{"6dbm": {"lo": 0.01}})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(MeasureError, match="does not switch"):
        core.main()


def test_unsaved_emitter_fails(tmp_path, uneven_time, monkeypatch):
    folder = run_folder(tmp_path, uneven_time)
    columns = state_columns(uneven_time, "off")
    del columns["xdut.ei_p"]
    write_table(folder / "core_off.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(MeasureError, match="not saved: xdut.ei_p"):
        core.main()


def test_garbled_table_fails(tmp_path, uneven_time, monkeypatch):
    folder = run_folder(tmp_path, uneven_time)
    with open(folder / "core_6dbm.txt", "a") as handle:
        handle.write("5.5e-08 1.8 oops\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(MeasureError):
        core.main()
