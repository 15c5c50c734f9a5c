import os

import numpy as np
import pytest

from meas import flicker, flickermath
from meas.rawfile import read_raw
from meas.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_raw_file_with_spaces_in_names():
    plot, vectors = read_raw(os.path.join(CASES, "noise_small_raw.txt"))
    assert plot == "Noise Spectral Density Curves"
    names = [name for name, _ in vectors]
    assert names[3] == "onoise_n.x1.nr1_body 1/f noise"
    assert np.allclose(dict(vectors)["frequency"], [1e2, 1e6])
    devices = flickermath.split_devices(vectors)
    amplitude, white = devices["n.x1.nr1"]
    assert np.allclose(amplitude, [3e-8, 1e-10])
    assert np.allclose(white, [4e-16, 4e-16])


@pytest.mark.parametrize("name, message", [("noise_short_raw.txt", "values for"), ("noise_garbled_raw.txt", "not a number")])
def test_broken_raw_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_raw(os.path.join(CASES, name))


def test_missing_raw_file_fails():
    with pytest.raises(MeasureError, match="no such file"):
        read_raw(os.path.join(CASES, "absent_raw.txt"))


def test_hold_values_follow_the_lo():
    # bases at 1.65 V with 0.2 V of LO, Q a quarter period behind I
    time = np.linspace(0, 2 * flicker.PERIOD, 4001)
    phase = 2 * np.pi * time / flicker.PERIOD
    data = {
        "time": time,
        "v(xdut.loi_p)": 1.65 + 0.1 * np.cos(phase),
        "v(xdut.loi_n)": 1.65 - 0.1 * np.cos(phase),
        "v(xdut.loq_p)": 1.65 + 0.1 * np.sin(phase),
        "v(xdut.loq_n)": 1.65 - 0.1 * np.sin(phase),
    }
    holds = flicker.hold_values(data, (flicker.PERIOD, 2 * flicker.PERIOD), 4, 0.0)
    assert np.allclose(holds[0], [0.1, -0.1, 0.0, 0.0], atol=1e-6)
    assert np.allclose(holds[1], [0.0, 0.0, 0.1, -0.1], atol=1e-6)
    assert np.allclose(holds[2], [-0.1, 0.1, 0.0, 0.0], atol=1e-6)


def test_held_top_breaks_each_base_net(tmp_path, monkeypatch):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "iqmixer.spice").write_text(
        "* top\n.subckt iqmixer vdd vss loi_p loi_n loq_p loq_n\n"
        "xcore vdd vss loi_p loi_n loq_p loq_n mixer_core\n"
        "xw loi_p vss cparasitic c=1f\n.ends iqmixer\n"
    )
    monkeypatch.chdir(tmp_path)
    held = open(flicker.held_top(str(tmp_path))).read().split("\n")
    assert "xcore vdd vss loi_p_held loi_n_held loq_p_held loq_n_held mixer_core" in held
    assert "vhold_loq_n loq_n loq_n_held dc 0" in held
    assert "xw loi_p vss cparasitic c=1f" in held
    assert held.index("vhold_loi_p loi_p loi_p_held dc 0") < held.index(".ends iqmixer")


def test_held_top_refuses_a_second_core(tmp_path, monkeypatch):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    line = "xcore vdd vss loi_p loi_n loq_p loq_n mixer_core\n"
    (circuits / "iqmixer.spice").write_text("* top\n.subckt iqmixer\n" + line + line + ".ends\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="expected one mixer_core"):
        flicker.held_top(str(tmp_path))


def two_devices(count=8):
    """A pair device whose transfer flips with the LO, and a load that does not."""
    rows = np.ones((count, 3))
    return {"i": {"n.pair": 3 * rows, "n.load": rows}}


def test_signs_cancel_a_chopped_device():
    flicker_rows = two_devices()
    index_of = {"n.pair": 0, "n.load": 1}
    signs = {("i", 0, instant): (1.0 if instant < 4 else -1.0) for instant in range(8)}
    psd, bounded = flicker.estimate(flicker_rows, signs, index_of, 8)
    assert np.allclose(psd["i"], 1.0)
    assert bounded["i"] == pytest.approx(1.0)


def test_first_round_signs_the_largest_device():
    flicker_rows = two_devices()
    index_of = {"n.pair": 0, "n.load": 1}
    psd, bounded = flicker.estimate(flicker_rows, {}, index_of, 8)
    assert np.allclose(psd["i"], 10.0)
    plan = flicker.next_signs(flicker_rows, {}, index_of, bounded, psd, first=True)
    assert plan == [("i", 0), ("i", 1)]


def test_later_round_only_where_unsigned_devices_matter():
    flicker_rows = two_devices()
    index_of = {"n.pair": 0, "n.load": 1}
    signs = {("i", 0, instant): (1.0 if instant < 4 else -1.0) for instant in range(8)}
    psd, bounded = flicker.estimate(flicker_rows, signs, index_of, 8)
    assert flicker.next_signs(flicker_rows, signs, index_of, bounded, psd, first=False) == [("i", 1)]
    signs.update({("i", 1, instant): 1.0 for instant in range(8)})
    psd, bounded = flicker.estimate(flicker_rows, signs, index_of, 8)
    assert flicker.next_signs(flicker_rows, signs, index_of, bounded, psd, first=False) == []


def test_device_without_probe_fails():
    flicker_rows = two_devices()
    psd, bounded = flicker.estimate(flicker_rows, {}, {"n.load": 1}, 8)
    with pytest.raises(MeasureError, match="has no probe"):
        flicker.next_signs(flicker_rows, {}, {"n.load": 1}, bounded, psd, first=True)
