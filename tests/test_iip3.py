import csv
import os

import numpy as np
import pytest

from conftest import write_table
from meas import iip3, iip3_page
from meas.waveform import MeasureError

# A cubic u + c u^3 of the source's EMF u, per tone of amplitude e, has its
# intercept where e^2 = 4 / (3 |c|); c is chosen for -2 dBm.
IIP3_DBM = -2.0
GAIN = 3.3
PARAMS = {"k_i": 0.61, "k_q": 0.61, "gm_i": 4.3e-3, "gm_q": 4.3e-3}


def emf(level_dbm):
    return np.sqrt(8 * 200 * 1e-3 * 10 ** (level_dbm / 10))


def cubic_for(iip3_dbm):
    return -4 / 3 / emf(iip3_dbm) ** 2


def uneven(stop, low, high, seed):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(low, high, size=int(1.2 * stop / ((low + high) / 2)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


@pytest.fixture(scope="module")
def two_tone_time():
    return uneven(232e-9, 20e-12, 60e-12, 11)


def baseband(time, level_dbm, cubic, floor=0.0):
    """Differential output of a mixer whose baseband is GAIN (u + c u^3) of the EMF's tones."""
    u = emf(level_dbm) * sum(np.cos(2 * np.pi * freq * time) for freq in iip3.TONES)
    return GAIN * (u + cubic * u**3) + floor * np.cos(2 * np.pi * iip3.FLOOR_BINS[1] * time)


def two_tone_columns(time, level_dbm, cubics, floor=0.0, dead=None):
    lo = 0.27 * np.cos(2 * np.pi * iip3.F_LO * time)
    columns = {"time": time}
    for path, cubic in zip(iip3.PATHS, cubics):
        wave = np.zeros_like(time) if path == dead else baseband(time, level_dbm, cubic, floor)
        columns[f"{path}_p"] = 1.77 + wave / 2
        columns[f"{path}_n"] = 1.77 - wave / 2
    columns.update({
        "rf_p": np.zeros_like(time), "rf_n": np.zeros_like(time),
        "lo_p": lo, "lo_n": -lo,
        "xdut.loi_p": 1.6 + 0.6 * lo, "xdut.loi_n": 1.6 - 0.6 * lo,
        "xdut.loq_p": 1.6 + 0.6 * lo, "xdut.loq_n": 1.6 - 0.6 * lo,
        "vdd#branch": np.full_like(time, -2.3e-3), "vdd": np.full_like(time, 2.5),
    })
    return columns


def model_folder(folder, time, cubics, linear=(0.0, 0.0), dead=None):
    for label, level in iip3.MODEL_LEVELS.items():
        write_table(folder / f"two_tone_{label}.txt", two_tone_columns(time, level, cubics, dead=dead))
        write_table(folder / f"two_tone_{label}_linear.txt", two_tone_columns(time, level, linear))
    return folder


def transistor_folder(folder, time, cubics, floor=1e-6):
    for label, level in iip3.TRANSISTOR_LEVELS.items():
        write_table(folder / f"two_tone_{label}.txt", two_tone_columns(time, level, cubics, floor))
    return folder


def printed(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith(f"{name} =")]


# ---------------------------------------------------------------- cubic fit


def sweep_amplitudes():
    return 0.68 * emf(np.array(list(iip3.GM3_LEVELS.values())))


def test_cubic_fit_recovers_gm1_and_gm3():
    amplitudes = sweep_amplitudes()
    currents = 4.3e-3 * amplitudes + 0.75 * -6.5e-3 * amplitudes**3
    gm1, gm3, used = iip3.fit_cubic(amplitudes, currents)
    assert gm1 == pytest.approx(4.3e-3, rel=1e-9)
    assert gm3 == pytest.approx(-6.5e-3, rel=1e-6)
    # -12 dBm is 0.47 dB down and stays out of the fit
    assert used == 5


def test_cubic_fit_leaves_out_a_compressed_level():
    amplitudes = sweep_amplitudes()
    currents = 4.3e-3 * amplitudes + 0.75 * -6.5e-3 * amplitudes**3
    currents[-1] *= 0.5
    _, gm3, used = iip3.fit_cubic(amplitudes[::-1], currents[::-1])
    assert gm3 == pytest.approx(-6.5e-3, rel=1e-6)
    assert used == 5


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda a, c: (a, np.where(np.arange(a.size) == 2, np.nan, c)), "not a finite number"),
        (lambda a, c: (a, np.zeros_like(c)), "passes nothing"),
        (lambda a, c: (a[:2], c[:2]), "three or more"),
        (lambda a, c: (a, c * (1 - 2 * a)), "levels lie within"),
        (lambda a, c: (np.full_like(a, 0.1), c), "same amplitude"),
    ],
)
def test_cubic_fit_refuses(damage, message):
    amplitudes = sweep_amplitudes()
    currents = 4.3e-3 * amplitudes
    with pytest.raises(MeasureError, match=message):
        iip3.fit_cubic(*damage(amplitudes, currents))


@pytest.mark.parametrize("fitted, passes", [(4.3e-3 * 1.02, True), (4.3e-3 * 0.98, True), (4.3e-3 * 1.05, False), (2.15e-3, False), (np.nan, False)])
def test_gm1_against_the_ac_run(fitted, passes):
    if passes:
        iip3.check_gm1(fitted, 4.3e-3, "I")
    else:
        with pytest.raises(MeasureError, match="gm1"):
            iip3.check_gm1(fitted, 4.3e-3, "I")


def sweep_folder(folder, gm3s=(-6.5e-3, -5.0e-3), dead=None):
    time = uneven(14e-9, 1e-12, 3e-12, 5)
    for (label, level), amplitude in zip(iip3.GM3_LEVELS.items(), sweep_amplitudes()):
        pins = amplitude * np.cos(2 * np.pi * iip3.F_RF * time)
        columns = {"time": time, "rf_p": pins / 2, "rf_n": -pins / 2}
        for path, gm3 in zip(iip3.PATHS, gm3s):
            drains = np.zeros_like(time) if path == dead else 4.3e-3 * pins + gm3 * pins**3
            columns[f"v.xdut.vdrain_{path}p#branch"] = 0.5e-3 + drains / 2
            columns[f"v.xdut.vdrain_{path}n#branch"] = 0.5e-3 - drains / 2
            columns[f"{path}_p"] = np.full_like(time, 1.8)
            columns[f"{path}_n"] = np.full_like(time, 1.8)
        columns["vdd#branch"] = np.full_like(time, -2.3e-3)
        columns["vdd"] = np.full_like(time, 2.5)
        write_table(folder / f"gm3_{label}.txt", columns)
    return folder


def test_sweep_gives_each_path_its_cubic_and_the_model_their_mean(tmp_path):
    params = iip3.fit_sweep(str(sweep_folder(tmp_path)), dict(PARAMS))
    assert params["gm3_i"] == pytest.approx(-6.5e-3, rel=2e-3)
    assert params["gm3_q"] == pytest.approx(-5.0e-3, rel=2e-3)
    assert params["gm3"] == pytest.approx(-5.75e-3, rel=2e-3)
    assert params["gm1_sweep_i"] == pytest.approx(4.3e-3, rel=5e-4)


def test_sweep_with_a_dead_path_fails(tmp_path):
    with pytest.raises(MeasureError, match="passes nothing"):
        iip3.fit_sweep(str(sweep_folder(tmp_path, dead="q")), dict(PARAMS))


def test_sweep_against_another_gm1_fails(tmp_path):
    params = dict(PARAMS, gm_q=4.3e-3 * 1.1)
    with pytest.raises(MeasureError, match="the Q cubic fit gives gm1"):
        iip3.fit_sweep(str(sweep_folder(tmp_path)), params)


def test_sweep_with_a_missing_level_fails(tmp_path):
    sweep_folder(tmp_path)
    os.remove(tmp_path / "gm3_m18.txt")
    with pytest.raises(MeasureError, match="no such file"):
        iip3.fit_sweep(str(tmp_path), dict(PARAMS))


# ---------------------------------------------------------------- intercepts


def test_intercept_and_slope_of_known_lines():
    each, mean, slope = iip3.intercepts([-30, -25], [-20, -15], [-80, -65])
    assert list(each) == pytest.approx([0.0, 0.0])
    assert mean == pytest.approx(0.0)
    assert slope == pytest.approx(3.0)


@pytest.mark.parametrize(
    "levels, tones, products, message",
    [
        ([-30, -25], [-20, np.nan], [-80, -65], "finite"),
        ([-30], [-20], [-80], "two or more"),
        ([-30, -30], [-20, -15], [-80, -65], "same input level"),
        ([-30, -25], [-20, -15], [-80], "two or more"),
    ],
)
def test_intercept_refuses(levels, tones, products, message):
    with pytest.raises(MeasureError, match=message):
        iip3.intercepts(levels, tones, products)


@pytest.mark.parametrize("slope, passes", [(3.0, True), (2.75, True), (2.0, False), (1.0, False), (3.5, False), (np.nan, False)])
def test_slope_bounds(slope, passes):
    if passes:
        iip3.check_slope(slope, "the product")
    else:
        with pytest.raises(MeasureError, match="dB per dB"):
            iip3.check_slope(slope, "the product")


@pytest.mark.parametrize(
    "figures, expected",
    [
        ([("I lower", -3.0), ("I upper", 0.5), ("Q lower", 0.7), ("Q upper", 0.6)], ("I lower", -3.0)),
        ([("I lower", 0.5), ("I upper", 0.7), ("Q lower", 0.6), ("Q upper", -3.0)], ("Q upper", -3.0)),
    ],
)
def test_worst_is_the_lowest_first_or_last(figures, expected):
    assert iip3.worst(figures) == expected


def test_worst_refuses_nan_and_nothing():
    with pytest.raises(MeasureError, match="nan"):
        iip3.worst([("I lower", 0.5), ("Q lower", np.nan)])
    with pytest.raises(MeasureError, match="no intercept"):
        iip3.worst([])


# ---------------------------------------------------------------- model two tones


def test_model_gives_the_known_intercept(tmp_path, two_tone_time, capsys):
    folder = model_folder(tmp_path, two_tone_time, (cubic_for(IIP3_DBM), cubic_for(IIP3_DBM)))
    rows, floors = iip3.read_model(str(folder), PARAMS)
    iip3.model_figures(list(iip3.MODEL_LEVELS.values()), rows, floors)
    output = capsys.readouterr().out
    for path in iip3.PATHS:
        for side in iip3.SIDES:
            assert printed(output, f"iip3_{path}_{side}_dbm") == [pytest.approx(IIP3_DBM, abs=0.1)]
            assert printed(output, f"im3_slope_{path}_{side}") == [pytest.approx(3.0, abs=0.01)]
    assert rows["i"][0]["lower"][0] == pytest.approx(20 * np.log10(GAIN * emf(-35)), abs=0.05)


@pytest.mark.parametrize("lower_path", ["i", "q"])
def test_model_prints_the_lower_of_i_and_q(tmp_path, two_tone_time, capsys, lower_path):
    cubics = tuple(cubic_for(-5.0 if path == lower_path else IIP3_DBM) for path in iip3.PATHS)
    folder = model_folder(tmp_path, two_tone_time, cubics)
    iip3.model_figures(list(iip3.MODEL_LEVELS.values()), *iip3.read_model(str(folder), PARAMS))
    output = capsys.readouterr().out
    assert printed(output, "iip3_dbm") == [pytest.approx(-5.0, abs=0.1)]
    assert f"lowest intercept: {lower_path.upper()}" in output


def test_model_products_in_the_floor_fail(tmp_path, two_tone_time):
    cubics = (cubic_for(IIP3_DBM), cubic_for(IIP3_DBM))
    folder = model_folder(tmp_path, two_tone_time, cubics, linear=cubics)
    with pytest.raises(MeasureError, match="over the numerical floor"):
        iip3.model_figures(list(iip3.MODEL_LEVELS.values()), *iip3.read_model(str(folder), PARAMS))


def test_model_with_a_dead_path_fails(tmp_path, two_tone_time):
    folder = model_folder(tmp_path, two_tone_time, (cubic_for(IIP3_DBM), cubic_for(IIP3_DBM)), dead="q")
    with pytest.raises(MeasureError, match="Q path at -35 dBm: no tone at 15 MHz"):
        iip3.read_model(str(folder), PARAMS)


@pytest.mark.parametrize("damage, message", [("nan", "not a finite number"), ("garble", "not a number"), ("remove", "no such file")])
def test_model_with_a_damaged_record_fails(tmp_path, two_tone_time, damage, message):
    folder = model_folder(tmp_path, two_tone_time, (cubic_for(IIP3_DBM), cubic_for(IIP3_DBM)))
    path = folder / "two_tone_m30.txt"
    if damage == "remove":
        os.remove(path)
    else:
        lines = path.read_text().split("\n")
        fields = lines[500].split()
        fields[3] = "nan" if damage == "nan" else "1.7x3"
        lines[500] = " ".join(fields)
        path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match=message):
        iip3.read_model(str(folder), PARAMS)


def test_model_whose_product_grows_too_slowly_fails(tmp_path, two_tone_time):
    folder = model_folder(tmp_path, two_tone_time, (cubic_for(IIP3_DBM), cubic_for(IIP3_DBM)))
    rows, floors = iip3.read_model(str(folder), PARAMS)
    # the product at -35 dBm raised by 6 dB flattens its line to about 2.4 dB per dB
    tone_dbv, product_dbv = rows["q"][0]["upper"]
    rows["q"][0]["upper"] = (tone_dbv, product_dbv + 6)
    with pytest.raises(MeasureError, match="the Q upper product grows"):
        iip3.model_figures(list(iip3.MODEL_LEVELS.values()), rows, floors)


# ---------------------------------------------------------------- transistors


def test_transistors_give_each_level_and_step(tmp_path, two_tone_time, monkeypatch, capsys):
    folder = transistor_folder(tmp_path, two_tone_time, (cubic_for(IIP3_DBM), cubic_for(-5.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    iip3.transistors()
    output = capsys.readouterr().out
    assert printed(output, "iip3_i_lower_m30_dbm") == [pytest.approx(IIP3_DBM, abs=0.05)]
    assert printed(output, "iip3_q_upper_m30_dbm") == [pytest.approx(-5.0, abs=0.05)]
    assert printed(output, "im3_slope_i_lower_m25") == [pytest.approx(3.0, abs=0.01)]
    # the cubic compresses the tones at -10 dBm, so the intercept read there falls
    assert printed(output, "iip3_i_lower_m10_dbm")[0] < IIP3_DBM - 1
    with open(folder / "levels.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 2 * len(iip3.TRANSISTOR_LEVELS)
    assert float(rows[0]["floor_dbv"]) == pytest.approx(-120.0, abs=0.1)


def test_transistor_products_under_the_floor_fail(tmp_path, two_tone_time, monkeypatch):
    folder = transistor_folder(tmp_path, two_tone_time, (cubic_for(IIP3_DBM), cubic_for(IIP3_DBM)), floor=1e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(MeasureError, match="I lower product at -30 dBm"):
        iip3.transistors()


# ---------------------------------------------------------------- page


def model_log(folder, values, gm3=-6.6):
    lines = [f"iip3_{path}_{side}_dbm = {value:.2f}" for (path, side), value in zip(
        [(path, side) for path in iip3.PATHS for side in iip3.SIDES], values)]
    lines += [f"im3_slope_{path}_{side} = 3.000" for path in iip3.PATHS for side in iip3.SIDES]
    lines += [f"iip3_dbm = {min(values):.2f}", f"fit_gm3_ma_per_v3 = {gm3}"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def levels_file(folder, levels, iip3_dbm):
    with open(folder / "levels.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(iip3.LEVEL_COLUMNS)
        for path in iip3.PATHS:
            for level in levels:
                tone_dbv = level + 10
                product_dbv = tone_dbv - 2 * (iip3_dbm - level)
                writer.writerow([path, level, tone_dbv, product_dbv, iip3_dbm, tone_dbv, product_dbv, iip3_dbm, -120])


def cells_file(folder):
    (folder / "cells.spice").write_text("* mixer_core, extracted by Magic\n.subckt mixer_core a b\n.ends mixer_core\n")


def make_runs(out, corners, failed=(), transistors_fail=False, values=None):
    for corner in corners:
        folder = out / "model" / "spec" / "iip3" / corner
        folder.mkdir(parents=True)
        if corner in failed:
            (folder / "command.log").write_text("iip3: the I lower product grows 1.20 dB per dB of input, outside 2.7 to 3.3\n")
            continue
        model_log(folder, (values or {}).get(corner, [0.6, 0.7, 0.8, 0.8]))
        levels_file(folder, list(iip3.MODEL_LEVELS.values()), 0.6)
        cells_file(folder)
    folder = out / "transistors" / "spec" / "iip3_transistors" / "typical"
    folder.mkdir(parents=True)
    cells_file(folder)
    if transistors_fail:
        (folder / "post.log").write_text("iip3: I path at -30 dBm: no tone at 15 MHz, so the path is dead\n")
        return
    levels_file(folder, list(iip3.TRANSISTOR_LEVELS.values()), -3.5)
    lines = [f"iip3_{path}_{side}_m{-level:g}_dbm = -3.50" for path in iip3.PATHS for side in iip3.SIDES
             for level in iip3.TRANSISTOR_LEVELS.values()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    (out / "transistors_cpu.txt").write_text("371.5\n")


CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def write_page(tmp_path, **changes):
    make_runs(tmp_path / "build", CORNERS, **changes)
    rst, data = tmp_path / "iip3.rst", tmp_path / "iip3.csv"
    failures = iip3_page.write(str(tmp_path / "build"), str(rst), str(data), CORNERS, stamp="Generated for the test")
    return failures, rst.read_text(), data.read_text()


def test_page_of_runs_that_all_passed(tmp_path):
    failures, text, data = write_page(tmp_path)
    assert failures == []
    assert text.startswith(".. Generated for the test")
    assert "Every run gave its figures." in text
    assert "took 372 s of one core" in text
    assert "the extracted core and the other blocks as schematics" in text
    assert "lies 8.2 dB above the model's" in text
    lines = data.splitlines()
    assert lines[0] == "# Generated for the test"
    assert lines[1] == ",".join(iip3_page.CSV_COLUMNS)
    assert len(lines) == 2 + 2 * (5 * len(iip3.MODEL_LEVELS) + len(iip3.TRANSISTOR_LEVELS))
    assert "transistors,typical,i,-30,-20.000,-73.000,-3.500" in lines


def test_page_lists_each_failed_run(tmp_path):
    failures, text, data = write_page(tmp_path, failed=("slow_hot",), transistors_fail=True)
    assert failures == [
        "model at slow_hot: iip3: the I lower product grows 1.20 dB per dB of input, outside 2.7 to 3.3",
        "transistors at typical: iip3: I path at -30 dBm: no tone at 15 MHz, so the path is dead",
    ]
    assert "   * - slow_hot\n     - failed" in text
    assert "- model at slow_hot: iip3: the I lower product" in text
    assert "model,slow_hot" not in data
    assert "transistors," not in data


def test_page_of_a_corner_without_its_folder(tmp_path):
    make_runs(tmp_path / "build", CORNERS[:4])
    failures = iip3_page.write(str(tmp_path / "build"), str(tmp_path / "a.rst"), str(tmp_path / "a.csv"), CORNERS, stamp="x")
    assert len(failures) == 1 and failures[0].startswith("model at fast_hot:")


@pytest.mark.parametrize("corner", ["typical", "fast_hot"])
def test_page_names_the_lowest_corner_first_or_last(tmp_path, corner):
    failures, text, _ = write_page(tmp_path, values={corner: [0.6, 0.7, -1.4, 0.8]})
    assert f"The lowest intercept is -1.40 dBm, from the Q lower product at {corner}." in text


def test_page_refuses_a_garbled_levels_file(tmp_path):
    make_runs(tmp_path / "build", CORNERS)
    path = tmp_path / "build" / "model" / "spec" / "iip3" / "slow_cold" / "levels.csv"
    path.write_text(path.read_text().replace("-30.0,", "-3o.0,", 1))
    failures = iip3_page.write(str(tmp_path / "build"), str(tmp_path / "a.rst"), str(tmp_path / "a.csv"), CORNERS, stamp="x")
    assert len(failures) == 1 and failures[0].startswith("model at slow_cold:")


def test_page_gives_the_deck_error_when_the_transistor_post_never_ran(tmp_path):
    make_runs(tmp_path / "build", CORNERS)
    folder = tmp_path / "build" / "transistors" / "spec" / "iip3_transistors" / "typical"
    os.remove(folder / "post.log")
    (folder / "run.log").write_text("Circuit: iip3_transistors\nError: no such vector v(i_p)\n")
    failures = iip3_page.write(str(tmp_path / "build"), str(tmp_path / "a.rst"), str(tmp_path / "a.csv"), CORNERS, stamp="x")
    assert failures == ["transistors at typical: Error: no such vector v(i_p)"]
