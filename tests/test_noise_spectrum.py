import os
import re
import subprocess

import numpy as np
import pytest

from meas import model, noise_spectrum
from meas.waveform import MeasureError

from conftest import write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
GRID = np.logspace(1, 8, 141)
ESTIMATE_FREQUENCY = 100 * 10 ** (np.arange(25) / 4)
WHITE = 4e-16


def approx(expected, rel=1e-6):
    """pytest.approx without its default absolute tolerance, which would pass any density in V^2/Hz."""
    return pytest.approx(expected, rel=rel, abs=0)


def estimate_table(path, flicker_i, flicker_q, floor_i=WHITE, floor_q=WHITE, frequency=ESTIMATE_FREQUENCY):
    write_table(
        path,
        {
            "frequency": frequency,
            "flicker_i": flicker_i,
            "flicker_q": flicker_q,
            "floor_i": np.full(len(frequency), floor_i),
            "floor_q": np.full(len(frequency), floor_q),
        },
    )
    return str(path)


# spectra of known answer

@pytest.mark.parametrize("corner, slope", [(2.5e3, 1.0), (600.0, 1.5)])
def test_white_plus_flicker_gives_its_floor_and_corner(corner, slope):
    density = WHITE * (1 + (corner / GRID) ** slope)
    floor = noise_spectrum.band_mean(GRID, density)
    assert floor == approx(WHITE, rel=3e-3)
    assert noise_spectrum.spectrum_corner(GRID, density, floor) == approx(corner, rel=0.01)


def test_floor_is_the_mean_over_one_to_ten_megahertz():
    density = np.where(GRID < 1e6, 9 * WHITE, WHITE)
    density[GRID > 1e7] = 0.25 * WHITE
    assert noise_spectrum.band_mean(GRID, density) == approx(WHITE)


def test_spectrum_without_flicker_at_the_bottom_has_no_corner():
    with pytest.raises(MeasureError, match="no corner"):
        noise_spectrum.spectrum_corner(GRID, np.full(GRID.size, WHITE), WHITE)


def test_fit_recovers_each_level_and_the_shared_slope():
    frequency = np.logspace(2, 4, 9)
    series = {"i": (frequency, 3e-20 / frequency**1.3), "q": (frequency[:4], 1e-20 / frequency[:4] ** 1.3)}
    levels, slope, rms_db = noise_spectrum.fit_power_law(series)
    assert slope == approx(1.3, rel=1e-9)
    assert levels["i"] == approx(3e-20, rel=1e-9)
    assert levels["q"] == approx(1e-20, rel=1e-9)
    assert rms_db < 1e-9


def test_fit_reports_how_far_the_line_misses():
    frequency = np.array([100.0, 1000.0])
    density = np.array([1e-18, 1e-19]) * np.array([10 ** 0.05, 10 ** -0.05])
    _, slope, rms_db = noise_spectrum.fit_power_law({"i": (frequency, density), "q": (frequency, density / np.array([10 ** 0.05, 10 ** -0.05]))})
    assert slope == approx(1.05, rel=1e-9)
    assert rms_db == approx(0.25, rel=1e-9)


def test_slope_that_is_not_flicker_fails():
    frequency = np.logspace(2, 4, 5)
    with pytest.raises(MeasureError, match="not flicker"):
        noise_spectrum.fit_power_law({"i": (frequency, 1e-20 / frequency**3), "q": (frequency, 1e-20 / frequency**3)})


def test_flicker_band_is_where_flicker_tops_the_floor():
    density = WHITE * 530 / ESTIMATE_FREQUENCY
    band = noise_spectrum.flicker_band(ESTIMATE_FREQUENCY, density, WHITE)
    assert list(ESTIMATE_FREQUENCY[band]) == approx([100, 10**2.25, 10**2.5])
    with pytest.raises(MeasureError, match="fewer than 2"):
        noise_spectrum.flicker_band(ESTIMATE_FREQUENCY, density / 4, WHITE)


def pair_transfer(frequency):
    """|Z|^2 of 2.6 kohm with a pole at 100 MHz."""
    return 2.6e3**2 / (1 + (frequency / 1e8) ** 2)


def test_fit_turns_output_densities_into_the_noise_currents():
    transfer = {"i": pair_transfer(GRID), "q": 4 * pair_transfer(GRID)}
    white = {"i": 6e-23, "q": 5e-23}
    level = {"i": 3e-20, "q": 2e-20}
    floors = {output: white[output] * noise_spectrum.band_mean(GRID, transfer[output]) for output in "iq"}
    at = {"i": pair_transfer(ESTIMATE_FREQUENCY), "q": 4 * pair_transfer(ESTIMATE_FREQUENCY)}
    densities = {output: level[output] / ESTIMATE_FREQUENCY**1.1 * at[output] for output in "iq"}
    noise, rms_db = noise_spectrum.fit_noise(ESTIMATE_FREQUENCY, densities, floors, GRID, transfer)
    assert noise["s_white_i"] == approx(6e-23, rel=1e-9)
    assert noise["s_white_q"] == approx(5e-23, rel=1e-9)
    assert noise["k_flicker_i"] == approx(3e-20, rel=1e-6)
    assert noise["k_flicker_q"] == approx(2e-20, rel=1e-6)
    assert noise["ef"] == approx(1.1, rel=1e-6)
    assert rms_db < 1e-6


# refused inputs

@pytest.mark.parametrize("call", ["floor", "corner", "fit", "band"])
def test_nan_density_fails(call):
    density = WHITE * (1 + 2.5e3 / GRID)
    density[3 if call != "floor" else 110] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        if call == "floor":
            noise_spectrum.band_mean(GRID, density)
        elif call == "corner":
            noise_spectrum.spectrum_corner(GRID, density, WHITE)
        elif call == "fit":
            noise_spectrum.fit_power_law({"i": (GRID[:9], density[:9]), "q": (GRID[:9], density[:9])})
        else:
            noise_spectrum.flicker_band(GRID, density, WHITE)


def test_nan_floor_fails():
    with pytest.raises(MeasureError, match="not a positive number"):
        noise_spectrum.spectrum_corner(GRID, WHITE * (1 + 2.5e3 / GRID), np.nan)


@pytest.mark.parametrize("call", ["floor", "corner", "band"])
def test_dead_path_fails(call):
    density = np.zeros(GRID.size)
    with pytest.raises(MeasureError, match="dead"):
        if call == "floor":
            noise_spectrum.band_mean(GRID, density)
        elif call == "corner":
            noise_spectrum.spectrum_corner(GRID, density, WHITE)
        else:
            noise_spectrum.flicker_band(GRID, density, WHITE)


def test_estimate_table_reads_back(tmp_path):
    flicker_i = WHITE * 530 / ESTIMATE_FREQUENCY
    path = estimate_table(tmp_path / "flicker_spectrum.txt", flicker_i, 2 * flicker_i, floor_q=2 * WHITE)
    frequency, densities, floors = noise_spectrum.read_estimate(path)
    assert frequency == approx(ESTIMATE_FREQUENCY)
    assert densities["i"] == approx(flicker_i)
    assert densities["q"] == approx(2 * flicker_i)
    assert floors == approx({"i": WHITE, "q": 2 * WHITE})


@pytest.mark.parametrize("path_name", ["i", "q"])
def test_estimate_with_a_dead_path_fails(tmp_path, path_name):
    flicker = WHITE * 530 / ESTIMATE_FREQUENCY
    dead = {"i": flicker * (path_name != "i"), "q": flicker * (path_name != "q")}
    path = estimate_table(tmp_path / "flicker_spectrum.txt", dead["i"], dead["q"])
    with pytest.raises(MeasureError, match=f"{path_name} flicker density is not positive"):
        noise_spectrum.read_estimate(path)


def test_estimate_with_two_floors_on_one_path_fails(tmp_path):
    path = tmp_path / "flicker_spectrum.txt"
    flicker = WHITE * 530 / ESTIMATE_FREQUENCY
    floor = np.full(ESTIMATE_FREQUENCY.size, WHITE)
    floor[-1] = 2 * WHITE
    write_table(path, {"frequency": ESTIMATE_FREQUENCY, "flicker_i": flicker, "flicker_q": flicker, "floor_i": floor, "floor_q": floor})
    with pytest.raises(MeasureError, match="not one value"):
        noise_spectrum.read_estimate(str(path))


@pytest.mark.parametrize("name, message", [("flicker_spectrum_garbled.txt", "not a number"), ("absent.txt", "no such file"), ("nan_value.txt", "not a finite number")])
def test_broken_estimate_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        noise_spectrum.read_estimate(os.path.join(CASES, name))


def test_estimate_without_the_q_floor_fails(tmp_path):
    path = tmp_path / "flicker_spectrum.txt"
    flicker = WHITE * 530 / ESTIMATE_FREQUENCY
    write_table(path, {"frequency": ESTIMATE_FREQUENCY, "flicker_i": flicker, "flicker_q": flicker, "floor_i": np.full(flicker.size, WHITE)})
    with pytest.raises(MeasureError, match="no column floor_q"):
        noise_spectrum.read_estimate(str(path))


def test_model_noise_file_without_the_model_fails():
    with pytest.raises(MeasureError, match="no noise of the model device"):
        noise_spectrum.read_model_noise(os.path.join(CASES, "noise_sources_raw.txt"))


# worst of I and Q

@pytest.mark.parametrize("ratios, worst", [({"i": 1.5, "q": 0.9}, "i"), ({"i": 0.9, "q": 1.5}, "q"), ({"i": 0.5, "q": 1.2}, "i"), ({"i": 1.2, "q": 0.5}, "q")])
def test_worst_ratio_is_the_furthest_from_one(ratios, worst):
    output, error = noise_spectrum.worst_error_db(ratios)
    assert output == worst
    assert error == approx(10 * np.log10(ratios[worst]))


@pytest.mark.parametrize("ratios", [{"i": np.nan, "q": 1.1}, {"i": 1.1, "q": 0.0}])
def test_worst_ratio_refuses_a_missing_corner(ratios):
    with pytest.raises(MeasureError):
        noise_spectrum.worst_error_db(ratios)


# the model in ngspice

def model_params(r_load=1500.0, c_load=200e-15):
    params = {key: 0.0 for key in model.MODEL_KEYS}
    params.update(f_lo=2.44e9, r_in=600.0, c_in=400e-15, gm1=4e-3, r_lo=200.0, c_lo=450e-15, k_i=0.6, k_q=0.6, phase_q=-90.0, v_s=0.06, v_c=1e3)
    params.update(alpha_i=0.97, alpha_q=0.97, i_dc_i=0.5e-3, i_dc_q=0.5e-3, r_li=r_load, r_lq=r_load, c_li=c_load, c_lq=c_load, i_rest=0.1e-3, ef=1.0)
    return params


def test_model_noise_is_its_current_times_the_pair_impedance(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    model.compile_model(str(tmp_path))
    params = {**model_params(), "s_white_i": 1.0, "k_flicker_q": 1e-20}
    grid, density = noise_spectrum.model_noise(str(tmp_path), params)
    # each output: its load, half the VGA's 20 kohm and 1.2 pF to ground, twice over
    half = 1 / (1 / 1500 + 1 / 10e3 + 2j * np.pi * grid * 1.2e-12)
    transfer = np.abs(2 * half) ** 2
    assert grid[0] == approx(10) and grid[-1] == approx(1e8)
    assert density["i"] == approx(transfer, rel=1e-3)
    assert density["q"] == approx(1e-20 / grid * transfer, rel=1e-3)


# summary

def run_folder(out, corner, lines, model_density=None):
    folder = out / "spec" / "noise_spectrum" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("* mixer_core, extracted by Magic\n.subckt mixer_core vdd vss\n.ends\n")
    if model_density is not None:
        write_table(folder / "model_spectrum.txt", {"frequency": GRID, "density_i": model_density, "density_q": 4 * model_density})
        flicker = WHITE * 530 / ESTIMATE_FREQUENCY
        estimate_table(folder / "flicker_spectrum.txt", flicker, flicker)


def figures(i, q):
    lines = []
    for name, values in (("i", i), ("q", q)):
        lines += [f"model_floor_{name}_nv = {values[0]}", f"model_corner_{name}_khz = {values[1]}"]
        lines += [f"estimate_corner_{name}_khz = {values[2]}", f"corner_ratio_{name} = {values[1] / values[2]:.6f}"]
    return lines


def summary(tmp_path, plain_q=(20.1, 0.52, 0.53), seed_i=(20.2, 0.60, 0.50), failed_seed=2):
    plain = tmp_path / "plain"
    mismatch = tmp_path / "mismatch"
    run_folder(plain, "typical", figures((20.11, 0.529, 0.528), plain_q), model_density=WHITE * (1 + 530 / GRID))
    for seed in (1, 2, 3):
        lines = ["noise_spectrum: the I loads drop 0.01 V, under 0.3 V, so the I path is not running"] if seed == failed_seed else figures(seed_i, (20.0, 0.55, 0.55))
        run_folder(mismatch, f"typical_sample_{seed}", lines)
    page = tmp_path / "noise_spectrum.rst"
    data = tmp_path / "data" / "noise_spectrum.csv"
    return page, data, (str(page), str(data), "typical", 3, str(plain), str(mismatch), "signoff sim signoff/iqmixer.toml noise_spectrum --corner typical -j 2")


def test_summary_lists_each_run_and_the_failed_one(tmp_path):
    page, data, arguments = summary(tmp_path)
    with pytest.raises(MeasureError, match="1 runs or files failed"):
        noise_spectrum.write_summary(*arguments)
    text = page.read_text()
    assert text.startswith(".. generated by meas/noise_spectrum.py (make noise-spectrum) on ")
    assert "corners typical" in text.splitlines()[0]
    assert "from the extracted core and the other blocks as schematics" in text
    assert f"--samples 0 --out {tmp_path / 'plain'}" in text and f"--samples 3 --out {tmp_path / 'mismatch'}" in text
    assert "   * - nominal\n     - 20.11\n     - 0.529\n     - 0.528\n     - 20.10\n     - 0.520\n     - 0.530" in text
    assert "   * - seed 2\n" + "     - no value\n" * 6 in text
    assert "- typical seed 2: noise_spectrum: the I loads drop 0.01 V" in text
    # seed 1 and 3 on I: 0.60 against 0.50
    assert "largest difference is at typical, seed 1,\non the I path, where the spectrum's corner is +0.79 dB" in text


@pytest.mark.parametrize("plain_q, seed_i, where", [((20.1, 0.40, 0.53), (20.2, 0.52, 0.50), "nominal,\non the Q path"), ((20.1, 0.52, 0.53), (20.2, 0.65, 0.50), "seed 1,\non the I path")])
def test_summary_finds_the_largest_difference_either_way(tmp_path, plain_q, seed_i, where):
    page, _, arguments = summary(tmp_path, plain_q, seed_i)
    with pytest.raises(MeasureError):
        noise_spectrum.write_summary(*arguments)
    assert f"largest difference is at typical, {where}" in page.read_text()


def test_summary_writes_the_typical_spectrum(tmp_path):
    page, data, arguments = summary(tmp_path, failed_seed=None)
    noise_spectrum.write_summary(*arguments)
    assert "Every run finished." in page.read_text()
    lines = data.read_text().splitlines()
    assert lines[0].startswith("# generated by meas/noise_spectrum.py (make noise-spectrum) on ")
    assert "model floor I 20.11 and Q 20.10 nV/rtHz" in lines[1]
    assert "corner from the model's spectrum I 0.529 and Q 0.520 kHz" in lines[1]
    assert lines[3] == "source,frequency_hz,density_i_nv,density_q_nv"
    model_rows = [line.split(",") for line in lines if line.startswith("model,")]
    estimate_rows = [line.split(",") for line in lines if line.startswith("estimate,")]
    assert len(model_rows) == GRID.size and len(estimate_rows) == ESTIMATE_FREQUENCY.size
    # 10 Hz: 4e-16 (1 + 53) V^2/Hz is 147 nV/rtHz, and Q four times the power
    assert float(model_rows[0][1]) == approx(10)
    assert float(model_rows[0][2]) == approx(1e9 * np.sqrt(54 * WHITE), rel=1e-4)
    assert float(model_rows[0][3]) == approx(2 * float(model_rows[0][2]), rel=1e-4)
    # 100 Hz in the estimate: flicker 5.3 times the floor, plus the floor
    assert float(estimate_rows[0][2]) == approx(1e9 * np.sqrt(6.3 * WHITE), rel=1e-4)


def test_summary_without_the_typical_run_fails_and_says_so(tmp_path):
    page, data, arguments = summary(tmp_path, failed_seed=None)
    os.remove(tmp_path / "plain" / "spec" / "noise_spectrum" / "typical" / "command.log")
    with pytest.raises(MeasureError, match="2 runs or files failed"):
        noise_spectrum.write_summary(*arguments)
    text = page.read_text()
    assert "- typical nominal: " in text
    assert "- doc/data/noise_spectrum.csv not written: the typical run without mismatch failed" in text
    assert not data.exists()


def test_target_runs_every_corner_with_and_without_mismatch():
    quiet = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    # we name a Python so that the dry run of the layout does not look for one with klayout
    quiet["PYTHON_EXE"] = "python3"
    result = subprocess.run(["make", "--no-print-directory", "-n", "noise-spectrum"], cwd=ROOT, env=quiet, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    runs = {}
    for line in result.stdout.splitlines():
        found = re.search(r"signoff sim \S+ noise_spectrum --corner (\S+) -j 2 --samples (\d+) --out (\S+)", line)
        if found:
            runs[found.group(2)] = (found.group(1), found.group(3))
    assert set(runs) == {"0", "3"}
    for corners, out in runs.values():
        assert sorted(corners.split(",")) == ["fast_cold", "fast_hot", "slow_cold", "slow_hot", "typical"]
        assert out.startswith("build/")
    summary_line = result.stdout.strip().splitlines()[-1]
    assert summary_line.startswith("python3 -m meas.noise_spectrum summary doc/noise_spectrum.rst doc/data/noise_spectrum.csv ")
    assert f" 3 {runs['0'][1]} {runs['3'][1]} " in summary_line
