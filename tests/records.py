"""Bench records with known answers, in the layout that the benches write."""

import os

import numpy as np

from conftest import write_table

F_LO = 2.44e9
F_IF = 20e6
VDD = 2.5
CASES = os.path.join(os.path.dirname(__file__), "cases")
# three npn13G2 on collectors c1 to c3, sharing base b and emitter e
DEVICES = ["xq1", "xq2", "xq3"]


def tone(time, phasor, freq):
    return np.real(phasor * np.exp(2j * np.pi * freq * time))


def mixer_columns(
    time,
    idd_ma=2.24,
    lo_volts=(0.4, 0.4),
    drops=(0.75, 0.75),
    outputs=(0j, 0j),
    offsets=(0.0, 0.0),
    rf=0j,
    f_lo=F_LO,
):
    """A running mixer: outputs `drops` under vdd carrying `offsets` and the 20 MHz
    `outputs` phasors, the RF phasor on the rf pins 20 MHz above the LO, and the
    Q LO a quarter period behind the I LO."""
    flat = 0 * time
    columns = {"time": time}
    for path, drop, offset, phasor in zip("iq", drops, offsets, outputs):
        wave = offset + tone(time, phasor, F_IF)
        columns[f"v({path}_p)"] = VDD - drop + wave / 2
        columns[f"v({path}_n)"] = VDD - drop - wave / 2
    rf_wave = tone(time, rf, f_lo + F_IF)
    columns["v(rf_p)"] = rf_wave / 2
    columns["v(rf_n)"] = -rf_wave / 2
    for path, amplitude, phase in (("i", lo_volts[0], 0.0), ("q", lo_volts[1], -np.pi / 2)):
        lo = 0.5 * amplitude * np.cos(2 * np.pi * f_lo * time + phase)
        columns[f"v(xdut.lo{path}_p)"] = 1.65 + lo
        columns[f"v(xdut.lo{path}_n)"] = 1.65 - lo
    columns["i(vdd)"] = -idd_ma * 1e-3 + flat
    columns["v(vdd)"] = VDD + flat
    return columns


def device_columns(time, collectors, base=0.9, emitter=0.0):
    """Collector waves of xq1 to xq3 and their shared base and emitter."""
    columns = {f"v(c{index + 1})": wave for index, wave in enumerate(collectors)}
    columns["v(b)"] = base + 0 * time
    columns["v(e)"] = emitter + 0 * time
    return columns


def spikes(time, peaks, at, floor=1.0):
    """Collectors at `floor` with one sample of each device raised to its value in `peaks`, at time `at`."""
    index = int(np.argmin(np.abs(time - at)))
    waves = []
    for peak in peaks:
        wave = floor + 0 * time
        wave[index] = peak
        waves.append(wave)
    return waves


def run_folder(tmp_path, monkeypatch):
    """A run folder with the three-device deck as its run.sp."""
    with open(os.path.join(CASES, "three_npn.sp")) as handle:
        (tmp_path / "run.sp").write_text(handle.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write(path, *parts):
    columns = {}
    for part in parts:
        columns.update(part)
    write_table(path, columns)


def figures(text):
    """(name, value) of each figure line printed."""
    found = []
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.append((name.strip(), float(value)))
    return found


def values(text, name):
    return [value for figure, value in figures(text) if figure == name]
