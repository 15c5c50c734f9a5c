"""Two-tone IIP3 of the Verilog-A model, and of the transistors beside it."""

import csv
import os
import sys

import numpy as np

from . import model, tone, tran
from .running import require_running
from .waveform import MeasureError, read_table, report, run_dir

F_LO = model.F_LO
F_RF = model.F_RF
PATHS = ("i", "q")

# transconductor sweep: one tone at f_rf, 5 ns of settling, then 20 periods
GM3_LEVELS = {"m40": -40.0, "m28": -28.0, "m22": -22.0, "m18": -18.0, "m15": -15.0, "m12": -12.0}
GM3_WINDOW = (5e-9, 5e-9 + 20 / F_RF)
GM3_COLUMNS = ["v(rf_p)", "v(rf_n)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "i(vdd)", "v(vdd)"] + model.DRAINS
# The cubic is fitted only where the gain is down by less than this, since
# the transconductor's fifth-order term shows above it.
FIT_COMPRESSION_DB = 0.3
GM1_AGREEMENT = 0.03

# two tones 15 and 20 MHz above the LO, products at 10 and 25 MHz
TONES = (15e6, 20e6)
PRODUCTS = (10e6, 25e6)
SIDES = ("lower", "upper")
WINDOW = (30e-9, 230e-9)
MODEL_LEVELS = {"m35": -35.0, "m30": -30.0, "m25": -25.0, "m20": -20.0, "m15": -15.0, "m10": -10.0}
TRANSISTOR_LEVELS = {"m30": -30.0, "m25": -25.0, "m20": -20.0, "m15": -15.0, "m10": -10.0}
MODEL_COLUMNS = tran.OUTPUTS + tran.RF_PINS + ["v(lo_p)", "v(lo_n)", "i(vdd)", "v(vdd)"]

# the model's intercept comes from the levels up to here, 11 dB or more below
# the 1 dB compression point at every corner
INTERCEPT_MOST_DBM = -25.0
SLOPE_RANGE = (2.7, 3.3)
FLOOR_MARGIN_DB = 20.0
TRANSISTOR_MARGIN_DB = 10.0
# Bins that no third- or fifth-order product reaches: even order at baseband,
# seventh and ninth order from the RF. The transistors' floor is read there.
FLOOR_BINS = (35e6, 40e6)

LEVEL_COLUMNS = [
    "path", "input_dbm", "fundamental_dbv", "im3_dbv", "iip3_dbm",
    "upper_fundamental_dbv", "upper_im3_dbv", "upper_iip3_dbm", "floor_dbv",
]


def db(volts):
    return 20 * np.log10(volts)


# ---------------------------------------------------------------- transconductor


def fit_cubic(amplitudes, currents, most_db=FIT_COMPRESSION_DB):
    """gm1 and gm3 of I1 = gm1 A + (3/4) gm3 A^3, and the number of levels used.

    A is the fundamental of the differential input and I1 that of the output
    current. Levels whose gain lies more than `most_db` from the gain at the
    lowest level are left out of the fit.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if amplitudes.size < 3 or amplitudes.shape != currents.shape:
        raise MeasureError("a cubic fit needs three or more levels, each with one current")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(currents))):
        raise MeasureError("an amplitude or current of the sweep is not a finite number")
    if not (np.all(amplitudes > 0) and np.all(currents > 0)):
        raise MeasureError("an amplitude or current of the sweep is zero, so the path passes nothing")
    order = np.argsort(amplitudes)
    amplitudes, currents = amplitudes[order], currents[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("two levels of the sweep give the same amplitude")

    gain = currents / amplitudes
    used = np.abs(db(gain[0] / gain)) < most_db
    count = int(np.count_nonzero(used))
    if count < 3:
        raise MeasureError(f"only {count} levels lie within {most_db} dB of the small-signal gain")
    basis = np.column_stack([np.ones(count), 0.75 * amplitudes[used] ** 2])
    (gm1, gm3), *_ = np.linalg.lstsq(basis, gain[used], rcond=None)
    return float(gm1), float(gm3), count


def check_gm1(fitted, small_signal, path, most=GM1_AGREEMENT):
    """Refuse a cubic fit whose gm1 is not the AC run's within `most`."""
    if not (np.isfinite(fitted) and np.isfinite(small_signal) and small_signal > 0):
        raise MeasureError(f"the {path} transconductor's gm1 is {fitted} against {small_signal} from the AC run")
    error = fitted / small_signal - 1
    if not abs(error) <= most:
        raise MeasureError(
            f"the {path} cubic fit gives gm1 {1e3 * fitted:.4g} mS against {1e3 * small_signal:.4g} mS "
            f"from the AC run, {100 * error:+.1f} percent"
        )
    return error


def read_sweep(directory):
    """Pin amplitude and each path's drain current at f_rf, level by level."""
    amplitudes, currents = [], {path: [] for path in PATHS}
    for label in GM3_LEVELS:
        data = read_table(os.path.join(directory, f"gm3_{label}.txt"), GM3_COLUMNS)
        require_running(tran.supply_ma(data, GM3_WINDOW), (), tran.load_drops(data, GM3_WINDOW))
        time = data["time"]
        amplitudes.append(abs(tone.phasor(time, data["v(rf_p)"] - data["v(rf_n)"], F_RF, *GM3_WINDOW)))
        for path in PATHS:
            drains = data[f"i(v.xdut.vdrain_{path}p)"] - data[f"i(v.xdut.vdrain_{path}n)"]
            currents[path].append(abs(tone.phasor(time, drains, F_RF, *GM3_WINDOW)))
    return amplitudes, currents


def fit_sweep(directory, params):
    """gm3 of the model, the mean of both paths' fits, each held to its AC gm1."""
    amplitudes, currents = read_sweep(directory)
    cubes = []
    for path in PATHS:
        gm1, gm3, used = fit_cubic(amplitudes, currents[path])
        check_gm1(gm1, params[f"gm_{path}"], path.upper())
        params[f"gm1_sweep_{path}"] = gm1
        params[f"gm3_{path}"] = gm3
        params[f"gm3_levels_{path}"] = used
        cubes.append(gm3)
    params["gm3"] = float(np.mean(cubes))
    return params


# ---------------------------------------------------------------- two tones


def tone_phasors(data, path, window=WINDOW):
    """A path's differential output at both tones, both products and the floor bins."""
    time = data["time"]
    wave = data[f"v({path}_p)"] - data[f"v({path}_n)"]
    return {freq: tone.phasor(time, wave, freq, *window) for freq in TONES + PRODUCTS + FLOOR_BINS}


def level_figures(phasors):
    """Tone and product of each side in dBV, from one path's phasors at one level."""
    found = {}
    for side, tone_freq, product_freq in zip(SIDES, TONES, PRODUCTS):
        tone_volts, product_volts = abs(phasors[tone_freq]), abs(phasors[product_freq])
        if not (np.isfinite(tone_volts) and tone_volts > 0):
            raise MeasureError(f"no tone at {tone_freq / 1e6:g} MHz, so the path is dead")
        if not (np.isfinite(product_volts) and product_volts > 0):
            raise MeasureError(f"the product at {product_freq / 1e6:g} MHz is {product_volts}")
        found[side] = (float(db(tone_volts)), float(db(product_volts)))
    return found


def intercepts(levels_dbm, tone_dbv, product_dbv):
    """IIP3 at each level, their mean, and the product's slope against the input in dB per dB.

    The mean of the levels' intercepts is where lines of slope 1 and 3
    through the tones and products cross.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    tones = np.asarray(tone_dbv, dtype=float)
    products = np.asarray(product_dbv, dtype=float)
    if levels.size < 2 or tones.shape != levels.shape or products.shape != levels.shape:
        raise MeasureError("an intercept needs two or more levels, each with a tone and a product")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(tones)) and np.all(np.isfinite(products))):
        raise MeasureError("a level, tone or product is not a finite number")
    if np.unique(levels).size != levels.size:
        raise MeasureError("two runs at the same input level")
    each = levels + (tones - products) / 2
    slope = float(np.polyfit(levels, products, 1)[0])
    return each, float(np.mean(each)), slope


def check_slope(slope, what, allowed=SLOPE_RANGE):
    if not allowed[0] <= slope <= allowed[1]:
        raise MeasureError(f"{what} grows {slope:.2f} dB per dB of input, outside {allowed[0]} to {allowed[1]}")


def check_floor(product_dbv, floor_dbv, what, margin=FLOOR_MARGIN_DB):
    height = product_dbv - floor_dbv
    if not height >= margin:
        raise MeasureError(
            f"{what} at {product_dbv:.1f} dBV stands {height:.1f} dB over the numerical floor of "
            f"{floor_dbv:.1f} dBV, under {margin:g} dB"
        )


def worst(figures):
    """The lowest intercept of (label, dBm) pairs."""
    figures = list(figures)
    if not figures:
        raise MeasureError("no intercept to pick from")
    for label, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"the {label} intercept is {value}")
    return min(figures, key=lambda entry: entry[1])


def write_levels(path, levels, rows, floors):
    """Every level of both paths, as the summary page reads it."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(LEVEL_COLUMNS)
        for name in PATHS:
            for level, row, floor in zip(levels, rows[name], floors[name]):
                fields = [name, f"{level:g}"]
                for side in SIDES:
                    tone_dbv, product_dbv = row[side]
                    fields += [f"{tone_dbv:.3f}", f"{product_dbv:.3f}", f"{level + (tone_dbv - product_dbv) / 2:.3f}"]
                writer.writerow(fields + [f"{floor:.3f}"])


# ---------------------------------------------------------------- model


def model_running(data, params):
    """The model's supply, LO at the bases (from the LO pins and k_i, k_q) and load drops."""
    require_running(tran.supply_ma(data, WINDOW), model.model_lo(data, params, WINDOW), tran.load_drops(data, WINDOW))


def read_model(directory, params):
    """Each path's tones and products at each level, and the floor from the run with gm3 at 0."""
    rows = {path: [] for path in PATHS}
    floors = {path: [] for path in PATHS}
    for label, level in MODEL_LEVELS.items():
        fitted = read_table(os.path.join(directory, f"two_tone_{label}.txt"), MODEL_COLUMNS)
        linear = read_table(os.path.join(directory, f"two_tone_{label}_linear.txt"), MODEL_COLUMNS)
        model_running(fitted, params)
        model_running(linear, params)
        for path in PATHS:
            try:
                rows[path].append(level_figures(tone_phasors(fitted, path)))
            except MeasureError as error:
                raise MeasureError(f"{path.upper()} path at {level:g} dBm: {error}") from None
            residue = tone_phasors(linear, path)
            floors[path].append(float(db(max(abs(residue[freq]) for freq in PRODUCTS))))
    return rows, floors


def model_figures(levels, rows, floors):
    """Each path's intercept and slope from the levels up to INTERCEPT_MOST_DBM, then the lowest."""
    chosen = [index for index, level in enumerate(levels) if level <= INTERCEPT_MOST_DBM]
    figures = []
    for path in PATHS:
        for side in SIDES:
            what = f"the {path.upper()} {side} product"
            for index in chosen:
                check_floor(rows[path][index][side][1], floors[path][index], f"{what} at {levels[index]:g} dBm")
            _, mean, slope = intercepts(
                [levels[index] for index in chosen],
                [rows[path][index][side][0] for index in chosen],
                [rows[path][index][side][1] for index in chosen],
            )
            check_slope(slope, what)
            report(f"iip3_{path}_{side}_dbm", mean, 2)
            report(f"im3_slope_{path}_{side}", slope, 3)
            figures.append((f"{path.upper()} {side}", mean))
    label, value = worst(figures)
    print(f"lowest intercept: {label} product")
    report("iip3_dbm", value, 2)


def main():
    directory = run_dir()
    params = model.block_fit(directory)
    model.ngspice(directory, model.write_deck(directory, "gm3.sp"))
    fit_sweep(directory, params)

    model.compile_model(directory)
    model.write_card(directory, params, "meas/iip3.py")
    model.ngspice(directory, model.write_deck(directory, "two_tone.sp"))

    rows, floors = read_model(directory, params)
    levels = list(MODEL_LEVELS.values())
    write_levels(os.path.join(directory, "levels.csv"), levels, rows, floors)
    model_figures(levels, rows, floors)
    report("fit_gm1_ms", params["gm1"] * 1e3, 5)
    for path in PATHS:
        report(f"fit_gm1_sweep_{path}_ms", params[f"gm1_sweep_{path}"] * 1e3, 5)
        report(f"fit_gm3_{path}_ma_per_v3", params[f"gm3_{path}"] * 1e3, 4)
        report(f"fit_gm3_levels_{path}", params[f"gm3_levels_{path}"], 0)
    report("fit_gm3_ma_per_v3", params["gm3"] * 1e3, 4)


# ---------------------------------------------------------------- transistors


def read_transistors(directory):
    """Each path's tones and products at each level, and the floor from FLOOR_BINS."""
    rows = {path: [] for path in PATHS}
    floors = {path: [] for path in PATHS}
    for label, level in TRANSISTOR_LEVELS.items():
        data = read_table(os.path.join(directory, f"two_tone_{label}.txt"), tran.COLUMNS)
        tran.check_running(data, F_LO, WINDOW)
        for path in PATHS:
            phasors = tone_phasors(data, path)
            try:
                rows[path].append(level_figures(phasors))
            except MeasureError as error:
                raise MeasureError(f"{path.upper()} path at {level:g} dBm: {error}") from None
            floors[path].append(float(db(max(abs(phasors[freq]) for freq in FLOOR_BINS))))
    return rows, floors


def transistor_figures(levels, rows, floors):
    """Each level's intercept and each step's slope, once every product stands over its floor."""
    for path in PATHS:
        for side in SIDES:
            what = f"the {path.upper()} {side} product"
            tones = [row[side][0] for row in rows[path]]
            products = [row[side][1] for row in rows[path]]
            for level, product, floor in zip(levels, products, floors[path]):
                check_floor(product, floor, f"{what} at {level:g} dBm", TRANSISTOR_MARGIN_DB)
            each, _, _ = intercepts(levels, tones, products)
            for index, level in enumerate(levels):
                name = f"{path}_{side}_m{-level:g}"
                report(f"iip3_{name}_dbm", each[index], 2)
                if index:
                    slope = (products[index] - products[index - 1]) / (level - levels[index - 1])
                    report(f"im3_slope_{name}", slope, 3)


def transistors():
    directory = run_dir()
    rows, floors = read_transistors(directory)
    levels = list(TRANSISTOR_LEVELS.values())
    write_levels(os.path.join(directory, "levels.csv"), levels, rows, floors)
    transistor_figures(levels, rows, floors)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["transistors"]:
            transistors()
        elif len(sys.argv) == 1:
            main()
        else:
            raise MeasureError("usage: meas.iip3 [transistors]")
    except MeasureError as error:
        sys.exit(f"iip3: {error}")
