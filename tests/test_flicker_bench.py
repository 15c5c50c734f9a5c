import os
import re
import shutil
import subprocess
import struct

import numpy as np
import pytest

from meas import flicker, flickermath, simulator
from meas.rawfile import read_raw
from meas.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
BOLTZMANN = 1.380649e-23


# raw files

def test_raw_file_with_spaces_in_names():
    plot, vectors = read_raw(os.path.join(CASES, "noise_sources_raw.txt"))
    assert plot == "Noise Spectral Density Curves"
    names = [name for name, _ in vectors]
    assert names[3] == "onoise_n.x1.nr1_body 1/f noise"
    assert np.allclose(dict(vectors)["frequency"], [1e2, 1e6])
    amplitude, white = flickermath.split_devices(vectors)["n.x1.nr1"]
    assert np.allclose(amplitude, [3e-8, 1e-10], rtol=1e-9, atol=0)
    assert np.allclose(white, [16e-16, 4e-16], rtol=1e-9, atol=0)


def test_sources_that_do_not_add_up_fail():
    _, vectors = read_raw(os.path.join(CASES, "noise_small_raw.txt"))
    with pytest.raises(MeasureError, match="do not add up"):
        flickermath.split_devices(vectors)


def clamp_and_quad(clamp_share):
    """A quad switch whose sources add up, and a clamp whose sources come to ten
    times its own total, at `clamp_share` of the switch's power."""
    frequency = np.array([1e2, 1e6])
    switch = np.array([4e-8, 2e-8])
    clamp = switch * np.sqrt(clamp_share)
    return [
        ("frequency", frequency),
        ("onoise_q.x1.q1", switch),
        ("onoise_q.x1.q1_1overfbe", switch * np.sqrt(0.75)),
        ("onoise_q.x1.q1_ib", switch * np.sqrt(0.25)),
        ("onoise_q.x1.qc", clamp),
        ("onoise_q.x1.qc_1overfbe", clamp),
        ("onoise_q.x1.qc_iccp", 3 * clamp),
    ]


def test_negligible_device_need_not_add_up():
    devices = flickermath.split_devices(clamp_and_quad(1e-12))
    assert set(devices) == {"q.x1.q1", "q.x1.qc"}


def test_device_above_the_negligible_share_must_add_up():
    with pytest.raises(MeasureError, match="q.x1.qc do not add up"):
        flickermath.split_devices(clamp_and_quad(1e-6))


@pytest.mark.parametrize("name, message", [("noise_short_raw.txt", "values for"), ("noise_garbled_raw.txt", "not a number")])
def test_broken_raw_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_raw(os.path.join(CASES, name))


def test_missing_raw_file_fails():
    with pytest.raises(MeasureError, match="no such file"):
        read_raw(os.path.join(CASES, "absent_raw.txt"))


def test_ngspice_raw_files_give_four_kt_r(tmp_path):
    shutil.copy(os.path.join(CASES, "resistor_noise.sp"), tmp_path)
    simulator.ngspice(str(tmp_path), "resistor_noise.sp", "resistor_noise.log")
    half = 0.5 * np.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    for form in ("binary", "ascii"):
        plot, vectors = read_raw(str(tmp_path / f"resistor_noise_{form}.raw"))
        devices = flickermath.split_devices(vectors)
        assert set(devices) == {"r1", "r2"}
        for amplitude, white in devices.values():
            assert np.allclose(amplitude, 0.0)
            assert np.allclose(np.sqrt(white), half, rtol=1e-6, atol=0)


def binary_raw(path, names, rows, points=None):
    """A binary raw file in ngspice's layout: text header, then doubles point by point."""
    header = [
        "Title: binary case",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points if points is not None else len(rows)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_binary_raw_file_reads_point_by_point(tmp_path):
    binary_raw(tmp_path / "case.raw", ["frequency", "onoise_a"], [[1e2, 3e-8], [1e6, 2e-9]])
    _, vectors = read_raw(str(tmp_path / "case.raw"))
    assert np.allclose(dict(vectors)["frequency"], [1e2, 1e6])
    assert np.allclose(dict(vectors)["onoise_a"], [3e-8, 2e-9], rtol=1e-9, atol=0)


@pytest.mark.parametrize("rows, points, message", [([[1e2, 3e-8], [1e6]], 2, "bytes for"), ([[1e2, np.nan]], 1, "finite")])
def test_broken_binary_raw_files_fail(tmp_path, rows, points, message):
    binary_raw(tmp_path / "case.raw", ["frequency", "onoise_a"], rows, points)
    with pytest.raises(MeasureError, match=message):
        read_raw(str(tmp_path / "case.raw"))


# held LO

def lo_record():
    """Bases at 1.65 V with 0.2 V of LO, Q a quarter period behind I."""
    time = np.linspace(0, 2 * flicker.PERIOD, 4001)
    phase = 2 * np.pi * time / flicker.PERIOD
    return {
        "time": time,
        "v(xdut.loi_p)": 1.65 + 0.1 * np.cos(phase),
        "v(xdut.loi_n)": 1.65 - 0.1 * np.cos(phase),
        "v(xdut.loq_p)": 1.65 + 0.1 * np.sin(phase),
        "v(xdut.loq_n)": 1.65 - 0.1 * np.sin(phase),
    }


def test_hold_values_follow_the_lo():
    holds = flicker.hold_values(lo_record(), (flicker.PERIOD, 2 * flicker.PERIOD), 4, 0.0)
    assert np.allclose(holds[0], [0.1, -0.1, 0.0, 0.0], atol=1e-6)
    assert np.allclose(holds[1], [0.0, 0.0, 0.1, -0.1], atol=1e-6)
    assert np.allclose(holds[2], [-0.1, 0.1, 0.0, 0.0], atol=1e-6)


@pytest.mark.parametrize("instant", [0, 1, 3])
def test_held_bases_sit_at_the_lo_of_their_instant(tmp_path, monkeypatch, instant):
    # the deck line of each hold and its value, together in ngspice
    (tmp_path / "circuits").mkdir()
    shutil.copy(os.path.join(CASES, "held_lo_top.spice"), tmp_path / "circuits" / "iqmixer.spice")
    monkeypatch.chdir(tmp_path)
    held = flicker.held_top(str(tmp_path))
    record = lo_record()
    holds = flicker.hold_values(record, (flicker.PERIOD, 2 * flicker.PERIOD), 8, 0.0)
    deck = ["held LO", f".include {held}", f".include {os.path.join(CASES, 'held_lo_core.spice')}", "xdut vdd 0 iqmixer", "vdd vdd 0 2.5"]
    deck += [".control", *flicker.alter_holds(holds[instant]), "op"]
    deck += [f"print v(xdut.{base}_held)" for base in flicker.BASES]
    (tmp_path / "held.sp").write_text("\n".join(deck + [".endc", ".end"]) + "\n")
    text = simulator.ngspice(str(tmp_path), "held.sp", "held.log")
    moment = flicker.PERIOD + instant * flicker.PERIOD / 8
    for base in flicker.BASES:
        found = re.search(rf"v\(xdut\.{base}_held\) = (\S+)", text)
        expected = np.interp(moment, record["time"], record[f"v(xdut.{base})"])
        assert float(found.group(1)) == pytest.approx(expected, abs=1e-5)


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
    assert "vhold_loq_n loq_n_held loq_n dc 0" in held
    assert "xw loi_p vss cparasitic c=1f" in held
    assert held.index("vhold_loi_p loi_p_held loi_p dc 0") < held.index(".ends iqmixer")


def test_held_top_refuses_a_second_core(tmp_path, monkeypatch):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    line = "xcore vdd vss loi_p loi_n loq_p loq_n mixer_core\n"
    (circuits / "iqmixer.spice").write_text("* top\n.subckt iqmixer\n" + line + line + ".ends\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="expected one mixer_core"):
        flicker.held_top(str(tmp_path))


# devices, nets and signs

def test_pairs_found_under_any_device_names():
    pairs, pair_of = flicker.flicker_pairs(os.path.join(CASES, "flicker_netlist.sp"))
    assert pairs == [("0", "xgm.s"), ("b", "e"), ("c", "vdd"), ("e", "xgm.s")]
    assert pair_of == {("q", "xdut.x0"): 1, ("q", "xdut.x1"): 1, ("n", "xdut.x7"): 2, ("n", "xgm.xm"): 3, ("n", "xgm.xrs"): 0}
    assert flicker.device_key("q.xdut.x0.qnpn13g2") == ("q", "xdut.x0")
    assert flicker.device_key("r.xdut.x0.rsub") == ("r", "xdut.x0")
    assert flicker.device_key("rrf_p") is None


def test_coupling_capacitors_found_either_way_round():
    assert flicker.coupling_bridges(os.path.join(CASES, "flicker_netlist.sp")) == [("xgm", "xgm.g_p", "xgm.g_n")]


def test_a_transconductor_on_one_pin_fails():
    with pytest.raises(MeasureError, match="does not couple each rf pin"):
        flicker.coupling_bridges(os.path.join(CASES, "flicker_netlist_one_pin.sp"))


def test_sign_probes_give_the_sign_of_each_transfer(tmp_path):
    pairs = [("a", "b"), ("c", "d")]
    shutil.copy(os.path.join(CASES, "sign_probes.sp"), tmp_path)
    (tmp_path / "sign_probes.spice").write_text("\n".join(flicker.sign_probes(pairs)) + "\n")
    simulator.ngspice(str(tmp_path), "sign_probes.sp", "sign_probes.log")
    _, vectors = read_raw(str(tmp_path / "sign_probes_i.raw"))
    probes = {name[len("onoise_r") :]: values[0] ** 2 for name, values in vectors if name.startswith("onoise_r" + flicker.SIGN_PROBE) and name.count("_") == 1}
    assert flicker.probe_signs(probes, 2) == [-1.0, 1.0]
    # the cross term is four times the product of the two transfers
    thermal = 4 * BOLTZMANN * 300.15
    assert probes["sgnp0"] - probes["sgnm0"] == pytest.approx(4 * (-8e3) * 2e3 * thermal, rel=1e-3)
    assert probes["sgnp1"] - probes["sgnm1"] == pytest.approx(4 * 4e3 * 2e3 * thermal, rel=1e-3)


def test_missing_sign_probe_fails():
    with pytest.raises(MeasureError, match="probes of pair 1"):
        flicker.probe_signs({"sgnp0": 2.0, "sgnm0": 1.0, "sgnp1": 1.0}, 2)


def chopped_devices(count=8):
    """A pair device whose transfer flips with the LO, and a load that does not."""
    rows = np.ones((count, 3))
    return {"i": {"n.xdut.pair.nsg13_hv_nmos": 3 * rows, "n.xdut.load.nr1": rows}}


PAIR_OF = {("n", "xdut.pair"): 0, ("n", "xdut.load"): 1}


def test_signs_cancel_a_chopped_device():
    signs = {"i": [[1.0 if instant < 4 else -1.0, 1.0] for instant in range(8)]}
    psd, bounded = flicker.estimate(chopped_devices(), signs, PAIR_OF)
    assert np.allclose(psd["i"], 1.0)
    assert np.allclose(bounded["i"], 0.0)


def test_device_without_a_pair_keeps_a_plus_sign():
    signs = {"i": [[1.0 if instant < 4 else -1.0] for instant in range(8)]}
    psd, bounded = flicker.estimate(chopped_devices(), signs, {("n", "xdut.pair"): 0})
    assert np.allclose(psd["i"], 0.0)
    assert np.allclose(bounded["i"], 1.0)


@pytest.mark.parametrize("share, fails", [(0.001, False), (0.1, True)])
def test_unsigned_devices_may_not_move_the_corner(share, fails):
    frequency = np.logspace(2, 8, 25)
    floor = 1e-16
    devices = {"n.xdut.pair.nsg13_hv_nmos": np.ones((8, 25)), "q.xdut.stray.qnpn13g2": np.ones((8, 25))}
    psd = floor * 1e4 / frequency
    if fails:
        with pytest.raises(MeasureError, match="q.xdut.stray.qnpn13g2, which has no probe"):
            flicker.bounded_corner(frequency, psd, share * psd, floor, devices, {("n", "xdut.pair"): 0})
    else:
        found = flicker.bounded_corner(frequency, psd, share * psd, floor, devices, {("n", "xdut.pair"): 0})
        assert found == pytest.approx(1e4 * (1 + share), rel=1e-6)


# frozen operating points

RUNNING = {"idd": 2.24, "i": 0.74, "q": 0.74}


def frozen_text(count, broken=None, idd=2.24e-3, drop_i=0.74, drop_q=0.74):
    lines = []
    for instant in range(count):
        values = (idd, drop_i, drop_q) if instant == broken else (2.24e-3, 0.74, 0.74)
        supply, first, second = values
        lines.append(f"frozen {instant} {supply} 2.5 {2.5 - first} {2.5 - first} {2.5 - second} {2.5 - second}")
    return "\n".join(lines) + "\n"


def test_running_frozen_points_pass():
    flicker.check_frozen(frozen_text(4), 4, RUNNING)


@pytest.mark.parametrize("broken", [0, 3])
@pytest.mark.parametrize(
    "values, message",
    [
        ({"idd": 1.3e-3}, "supply current"),
        ({"drop_i": 0.02}, "i load drop"),
        ({"drop_q": 0.37}, "q load drop"),
        ({"idd": 2.4e-5}, "not running"),
    ],
)
def test_frozen_point_with_a_dead_part_fails(broken, values, message):
    with pytest.raises(MeasureError, match=message):
        flicker.check_frozen(frozen_text(4, broken, **values), 4, RUNNING)


def test_missing_frozen_point_fails():
    text = frozen_text(4).split("\n")
    with pytest.raises(MeasureError, match="3 frozen operating points read, 4 expected"):
        flicker.check_frozen("\n".join(text[1:]), 4, RUNNING)


def noise_files(folder, instants, plot="Noise Spectral Density Curves"):
    for instant in instants:
        for variant in ("flicker", "floor"):
            for output in ("i", "q"):
                (folder / flicker.noise_file(variant, output, instant)).write_bytes(f"Title: t\nPlotname: {plot}\nFlags: real\n".encode())


def test_instant_without_its_frozen_point_is_solved_again(tmp_path):
    noise_files(tmp_path, range(4))
    text = frozen_text(4).replace(frozen_text(4).splitlines()[2], "frozen 2      ")
    assert flicker.failed_instants(str(tmp_path), text, range(4)) == [2]


def test_instant_whose_noise_run_wrote_no_spectra_is_solved_again(tmp_path):
    noise_files(tmp_path, [0, 1, 3])
    noise_files(tmp_path, [2], plot="constant values")
    os.remove(tmp_path / flicker.noise_file("floor", "q", 0))
    assert flicker.failed_instants(str(tmp_path), frozen_text(4), range(4)) == [0, 2]


def test_retried_instants_replace_their_first_lines():
    first = frozen_text(4).replace(frozen_text(4).splitlines()[1], "frozen 1      ") + "divider flicker 1 0 \ndivider flicker 2 0 0.4\n"
    kept = flicker.without_instants(first, [1])
    assert "frozen 1" not in kept and "divider flicker 1" not in kept
    assert "frozen 0 " in kept and "divider flicker 2 0 0.4" in kept


def test_source_scale_averages_the_divider():
    text = "".join(f"divider flicker {instant} {number} {0.42 + 0.01 * number}\ndivider floor {instant} {number} 0.96\n" for instant in range(0, 64, 8) for number in (0, 1))
    groups = [("xgmi", "a", "b"), ("xgmq", "c", "d")]
    assert flicker.source_scale(text, 64, groups) == pytest.approx((0.42 + 0.43) / 2 / 0.96)
    with pytest.raises(MeasureError, match="divider readings"):
        flicker.source_scale(text.replace("divider floor 56 1", "divider floor 56 7"), 64, groups)


# half-step shift and seeds

def run_folder(path, lines):
    path.mkdir(parents=True)
    (path / "command.log").write_text("\n".join(lines) + "\n")
    return str(path)


def test_shifted_corners_within_half_a_db_pass(tmp_path, capsys):
    plain = run_folder(tmp_path / "plain", ["corner_khz = 0.54", "corner_i_khz = 0.537", "corner_q_khz = 0.538"])
    shifted = run_folder(tmp_path / "shifted", ["corner_i_khz = 0.547", "corner_q_khz = 0.530"])
    flicker.compare_shift(plain, shifted)
    out = capsys.readouterr().out
    assert "i corner 0.537 kHz, with the half-step shift 0.547 kHz, +0.08 dB" in out
    assert "q corner 0.538 kHz, with the half-step shift 0.530 kHz, -0.07 dB" in out


@pytest.mark.parametrize("i_value, q_value, path", [("0.61", "0.538", "i"), ("0.537", "0.47", "q")])
def test_shifted_corner_half_a_db_away_fails(tmp_path, capsys, i_value, q_value, path):
    plain = run_folder(tmp_path / "plain", ["corner_i_khz = 0.537", "corner_q_khz = 0.538"])
    shifted = run_folder(tmp_path / "shifted", [f"corner_i_khz = {i_value}", f"corner_q_khz = {q_value}"])
    with pytest.raises(MeasureError, match=f"moves the {path} corner"):
        flicker.compare_shift(plain, shifted)
    assert capsys.readouterr().out.count("with the half-step shift") == 2


def test_shift_without_a_corner_fails(tmp_path):
    plain = run_folder(tmp_path / "plain", ["corner_i_khz = 0.537", "corner_q_khz = 0.538"])
    shifted = run_folder(tmp_path / "shifted", ["flicker: ngspice exited with 1 on frozen_noise.sp"])
    with pytest.raises(MeasureError, match="corner_i_khz printed 0 times"):
        flicker.compare_shift(plain, shifted)


def seed_runs(out, corner, corners, plain=("0.537", "0.538")):
    folder = out / "spec" / "flicker"
    run_folder(folder / corner, [f"corner_i_khz = {plain[0]}", f"corner_q_khz = {plain[1]}"] if plain else ["flicker: ngspice exited with 1"])
    for seed, pair in enumerate(corners, start=1):
        lines = [f"corner_i_khz = {pair[0]}", f"corner_q_khz = {pair[1]}"] if pair else ["flicker: supply current 0.01 mA is under 1.0 mA"]
        run_folder(folder / f"{corner}_sample_{seed}", lines)
    (folder / corner / "cells.spice").write_text("* The cells of bench flicker\n* mixer_core, extracted by Magic\n.subckt mixer_core vdd vss\n.ends\n")
    return str(out)


def test_seed_summary_gives_each_seed_and_the_spread(tmp_path):
    out = seed_runs(tmp_path / "typical", "typical", [(10, 5), (20, 4), (30, 3)])
    runs = {"typical": flicker.sample_runs(out, "typical", 3)}
    plain = {"typical": flicker.plain_run(out, "typical")}
    text, failures = flicker.seeds_summary(3, runs, plain, [flicker.run_netlist(out, "typical")], ["signoff sim ..."], "2026-12-21")
    assert failures == []
    assert "on 2026-12-21, from the extracted core and the other blocks as schematics," in text
    assert "   * - 2\n     - 20.000\n     - 4.000" in text
    assert "Without mismatch the same run gave 0.537 kHz for I and 0.538 kHz for Q." in text
    # I: mean 20, sigma 10, 50 against 100 and 30; Q: mean 4, sigma 1, 7
    assert "     - I\n     - 3\n     - 20.00\n     - 10.00\n     - 50.00\n     - 30.00\n     - met\n     - missed" in text
    assert "     - Q\n     - 3\n     - 4.00\n     - 1.00\n     - 7.00\n     - 5.00\n     - met\n     - met" in text


def test_failed_seed_is_listed_and_fails(tmp_path):
    out = seed_runs(tmp_path / "slow_hot", "slow_hot", [None, (20, 4), (30, 5), None], plain=None)
    path = tmp_path / "seeds.rst"
    with pytest.raises(MeasureError, match="3 runs gave no corner"):
        flicker.write_seeds(str(path), 4, "signoff sim signoff/iqmixer.toml flicker --samples 4", [f"slow_hot={out}"])
    text = path.read_text()
    assert "- slow_hot seed 1: flicker: supply current 0.01 mA is under 1.0 mA" in text
    assert "- slow_hot seed 4:" in text
    assert "- slow_hot without mismatch: flicker: ngspice exited with 1" in text
    assert f"signoff sim signoff/iqmixer.toml flicker --samples 4 --corner slow_hot --out {out}" in text
    assert "     - I\n     - 2\n     - 25.00" in text


def test_shift_target_runs_both_estimates_and_compares_them():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    # a make above this one (make test) would add its flags and directory lines
    quiet = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    # we name a Python so that the dry run of the layout does not look for one with klayout
    quiet["PYTHON_EXE"] = "python3"
    command = ["make", "--no-print-directory", "-n", "flicker-shift"]
    result = subprocess.run(command, cwd=root, env=quiet, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    runs = {}
    for line in lines:
        found = re.search(r"signoff sim \S+ flicker --corner typical .*--out (\S+)", line)
        if found:
            runs["shifted" if "FLICKER_SHIFT=0.5 " in line else "plain"] = found.group(1)
    assert set(runs) == {"plain", "shifted"}
    compare = f"python3 -m meas.flicker shift {runs['plain']}/spec/flicker/typical {runs['shifted']}/spec/flicker/typical"
    assert lines[-1] == compare


def cycle_record(drop_q):
    """One LO period of a running mixer, with the Q loads dropping `drop_q`."""
    time = np.linspace(0, flicker.PERIOD, 401)
    lo = 0.15 * np.cos(2 * np.pi * time / flicker.PERIOD)
    flat = np.ones_like(time)
    return {
        "time": time,
        "i(vdd)": -2.1e-3 * flat,
        "v(vdd)": 2.5 * flat,
        "v(i_p)": 1.75 * flat,
        "v(i_n)": 1.75 * flat,
        "v(q_p)": (2.5 - drop_q) * flat,
        "v(q_n)": (2.5 - drop_q) * flat,
        "v(xdut.loi_p)": 1.65 + lo,
        "v(xdut.loi_n)": 1.65 - lo,
        "v(xdut.loq_p)": 1.65 + lo,
        "v(xdut.loq_n)": 1.65 - lo,
    }


def test_running_state_of_the_cycle():
    nets = ["vdd", "i_p", "i_n", "q_p", "q_n"]
    means, amplitudes, running = flicker.running_state(cycle_record(0.75), (0, flicker.PERIOD), nets)
    assert running["idd"] == pytest.approx(2.1)
    assert running["i"] == pytest.approx(0.75) and running["q"] == pytest.approx(0.75)
    assert amplitudes == pytest.approx([0.3, 0.3], rel=1e-3)
    assert means["vdd"] == pytest.approx(2.5)


def test_cycle_with_a_dead_path_fails():
    with pytest.raises(MeasureError, match="Q path is not running"):
        flicker.running_state(cycle_record(0.0), (0, flicker.PERIOD), ["vdd", "i_p", "i_n", "q_p", "q_n"])
