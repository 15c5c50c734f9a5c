"""Baseband noise spectra of the Verilog-A model, with its noise fitted to the frozen-phase flicker estimate."""

import datetime
import os
import subprocess
import sys

import numpy as np

from . import flicker, flickermath, model
from .netlist import netlist_kind
from .rawfile import read_raw
from .waveform import MeasureError, read_table, report, run_dir

OUTPUTS = tuple(flicker.OUTPUTS)
FLOOR_BAND = flicker.FLOOR_BAND
ESTIMATE_FILE = "flicker_spectrum.txt"
MODEL_FILE = "model_spectrum.txt"
NOISE_DECK = "noise.sp"
# the model's own noise in the .noise summary; the VGA's resistors are left
# out, as the estimate leaves them out
MODEL_DEVICE = "n.xdut.nmix"
SPAN = (10.0, 100e6)
# The kit's flicker sources fall close to 1/f. A slope outside this range
# means that the fit has caught something else.
EF_RANGE = (0.5, 2.0)
FIT_POINTS = 2
BENCH = "noise_spectrum"


def positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} is not a set of finite numbers")
    if not np.all(values > 0):
        raise MeasureError(f"{what} is not positive everywhere, so a path is dead")
    return values


def rising(frequency, what):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: frequencies must be positive and rise over two or more points")
    return frequency


# ---------------------------------------------------------------- spectra


def read_estimate(path):
    """Frequencies, flicker density of each output and its white floor, from the
    flicker bench's table (V^2/Hz)."""
    names = [f"flicker_{output}" for output in OUTPUTS] + [f"floor_{output}" for output in OUTPUTS]
    table = read_table(path, names)
    frequency = rising(table["frequency"], path)
    densities = {}
    floors = {}
    for output in OUTPUTS:
        densities[output] = positive(table[f"flicker_{output}"], f"{path}: {output} flicker density")
        column = positive(table[f"floor_{output}"], f"{path}: {output} floor")
        if np.ptp(column) > 1e-9 * column[0]:
            raise MeasureError(f"{path}: the {output} floor is not one value")
        floors[output] = float(column[0])
    return frequency, densities, floors


def band_mean(frequency, density, band=FLOOR_BAND):
    """Mean density over the points inside `band`."""
    inside = (np.asarray(frequency) >= band[0]) & (np.asarray(frequency) <= band[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {band[0]:g} and {band[1]:g} Hz")
    return float(np.mean(positive(np.asarray(density)[inside], "the density over the floor band")))


def spectrum_corner(frequency, density, floor):
    """Frequency where the density falls to twice the floor, flicker equal to white,
    interpolated in log-log. The density must start above it."""
    frequency = rising(frequency, "spectrum")
    density = positive(density, "spectral density")
    if not (np.isfinite(floor) and floor > 0):
        raise MeasureError(f"floor {floor} is not a positive number")
    if density.shape != frequency.shape:
        raise MeasureError("one density is needed at each frequency")
    if not density[0] > 2 * floor:
        raise MeasureError(f"the density at {frequency[0]:g} Hz is not above twice the floor, so no corner shows")
    return flickermath.corner(frequency, density, 2 * floor)


def loglog_at(frequency, grid, values):
    """values on `grid`, interpolated in log-log at `frequency` inside the grid."""
    frequency = np.asarray(frequency, dtype=float)
    if np.min(frequency) < grid[0] * (1 - 1e-9) or np.max(frequency) > grid[-1] * (1 + 1e-9):
        raise MeasureError(f"{np.min(frequency):g} to {np.max(frequency):g} Hz is outside {grid[0]:g} to {grid[-1]:g} Hz")
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(positive(values, "transfer"))))


# ---------------------------------------------------------------- fit


def flicker_band(frequency, density, floor):
    """Points where flicker dominates: the density at or above the white floor."""
    density = positive(density, "flicker density")
    band = density >= floor
    if np.count_nonzero(band) < FIT_POINTS:
        raise MeasureError(f"flicker lies above the floor at {np.count_nonzero(band)} points, fewer than {FIT_POINTS}")
    return band


def fit_power_law(series):
    """k / f^ef for each output with one ef, a straight line in log-log by least squares.

    series maps each output to (frequency, density). Returns each output's k,
    ef and the rms miss of the line in dB.
    """
    rows = []
    targets = []
    names = list(series)
    for index, name in enumerate(names):
        frequency, density = series[name]
        frequency = positive(frequency, f"{name} fit frequency")
        density = positive(density, f"{name} fit density")
        if frequency.shape != density.shape or len(np.unique(frequency)) < FIT_POINTS:
            raise MeasureError(f"{name}: the fit needs {FIT_POINTS} or more frequencies with one density each")
        for f, d in zip(frequency, density):
            row = [0.0] * len(names) + [-np.log(f)]
            row[index] = 1.0
            rows.append(row)
            targets.append(np.log(d))
    rows = np.array(rows)
    targets = np.array(targets)
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    ef = float(solution[-1])
    if not EF_RANGE[0] <= ef <= EF_RANGE[1]:
        raise MeasureError(f"flicker slope {ef:.3f} is outside {EF_RANGE}, so it is not flicker")
    miss = rows @ solution - targets
    rms_db = float(10 / np.log(10) * np.sqrt(np.mean(miss**2)))
    return {name: float(np.exp(solution[index])) for index, name in enumerate(names)}, ef, rms_db


def fit_noise(frequency, densities, floors, grid, transfer):
    """Noise parameters of the model, in A^2/Hz across each pair.

    The estimate's densities and floors are at the outputs (V^2/Hz), and
    transfer[output] is the model's output density on `grid` per A^2/Hz of
    white noise current, so |Z|^2 of the pair with the VGA.
    """
    noise = {}
    series = {}
    for output in OUTPUTS:
        noise[f"s_white_{output}"] = floors[output] / band_mean(grid, transfer[output])
        band = flicker_band(frequency, densities[output], floors[output])
        current = densities[output][band] / loglog_at(frequency[band], grid, transfer[output])
        series[output] = (frequency[band], current)
    slopes, ef, rms_db = fit_power_law(series)
    for output in OUTPUTS:
        noise[f"k_flicker_{output}"] = slopes[output]
    noise["ef"] = ef
    return noise, rms_db


def worst_error_db(ratios):
    """Output whose corner ratio is furthest from 1, and that distance in dB with its sign."""
    worst = None
    for output, ratio in ratios.items():
        error = flickermath.corner_db(ratio, 1.0)
        if worst is None or abs(error) > abs(worst[1]):
            worst = (output, error)
    if worst is None:
        raise MeasureError("no corner ratios")
    return worst


# ---------------------------------------------------------------- model runs


def read_model_noise(path):
    """Frequencies and the model's own output density (V^2/Hz) from one noise raw file."""
    plot, vectors = read_raw(path)
    if "Spectral" not in plot:
        raise MeasureError(f"{path}: holds '{plot}', not the noise spectra")
    found = dict(vectors)
    if "frequency" not in found:
        raise MeasureError(f"{path}: no frequency")
    if f"onoise_{MODEL_DEVICE}" not in found:
        raise MeasureError(f"{path}: no noise of the model device {MODEL_DEVICE}")
    frequency = rising(found["frequency"], path)
    if frequency[0] > SPAN[0] * (1 + 1e-9) or frequency[-1] < SPAN[1] * (1 - 1e-9):
        raise MeasureError(f"{path}: the sweep does not cover {SPAN[0]:g} to {SPAN[1]:g} Hz")
    density = positive(found[f"onoise_{MODEL_DEVICE}"] ** 2, f"{path}: model noise")
    return frequency, density


def model_noise(directory, params, keep_as=None):
    """The model's .noise on each output with these parameters: the grid and
    the density of each output."""
    model.write_card(directory, params, "meas/noise_spectrum.py", "noise_params.spice")
    model.ngspice(directory, model.write_deck(directory, NOISE_DECK))
    grid = None
    density = {}
    for output in OUTPUTS:
        path = os.path.join(directory, f"noise_{output}.raw")
        frequency, density[output] = read_model_noise(path)
        if grid is not None and not np.allclose(frequency, grid):
            raise MeasureError(f"{path}: a sweep of its own")
        grid = frequency
        if keep_as:
            os.replace(path, os.path.join(directory, f"{keep_as}_{output}.raw"))
    return grid, density


def write_spectrum(path, frequency, density):
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + [f"density_{output}" for output in OUTPUTS]) + "\n")
        for index, value in enumerate(frequency):
            handle.write(" ".join(f"{number:.10e}" for number in [value, *(density[output][index] for output in OUTPUTS)]) + "\n")


def main():
    directory = run_dir()

    # frozen-phase estimate of the transistors
    flicker.main()
    frequency, densities, floors = read_estimate(os.path.join(directory, ESTIMATE_FILE))
    estimated = {output: flickermath.corner(frequency, densities[output], floors[output]) for output in OUTPUTS}

    # model: block fit, then its transfer with unit white noise
    params = model.block_fit(directory)
    model.compile_model(directory)
    unit = {f"s_white_{output}": 1.0 for output in OUTPUTS}
    grid, transfer = model_noise(directory, {**params, **unit}, keep_as="unit_noise")
    noise, rms_db = fit_noise(frequency, densities, floors, grid, transfer)

    # model's spectra with the fitted noise
    grid, spectra = model_noise(directory, {**params, **noise})
    write_spectrum(os.path.join(directory, MODEL_FILE), grid, spectra)
    ratios = {}
    for output in OUTPUTS:
        floor = band_mean(grid, spectra[output])
        corner = spectrum_corner(grid, spectra[output], floor)
        ratios[output] = corner / estimated[output]
        report(f"model_floor_{output}_nv", 1e9 * np.sqrt(floor), 3)
        report(f"model_corner_{output}_khz", corner / 1e3, 4)
        report(f"estimate_corner_{output}_khz", estimated[output] / 1e3, 4)
        report(f"corner_ratio_{output}", ratios[output], 4)
    _, error = worst_error_db(ratios)
    report("corner_error_db", error, 3)
    report("fit_ef", noise["ef"], 4)
    report("fit_rms_db", rms_db, 3)
    for output in OUTPUTS:
        report(f"fit_white_{output}_pa", 1e12 * np.sqrt(noise[f"s_white_{output}"]), 4)
        report(f"fit_flicker_1khz_{output}_pa", 1e12 * np.sqrt(noise[f"k_flicker_{output}"] / 1e3 ** noise["ef"]), 4)


# ---------------------------------------------------------------- summary


FIGURES = ("model_floor_{}_nv", "model_corner_{}_khz", "estimate_corner_{}_khz", "corner_ratio_{}")


def run_result(folder):
    """Figures of one run, {output: (floor, model corner, estimated corner, ratio)},
    or the reason why there are none."""
    try:
        found = flicker.figures(folder)
        return {output: tuple(flicker.one_figure(found, name.format(output), folder) for name in FIGURES) for output in OUTPUTS}
    except MeasureError as error:
        return flicker.last_line(os.path.join(folder, "command.log")) or str(error)


def run_folders(corner, samples, plain, mismatch):
    """(label, folder) of each run at one corner: the nominal run, then each seed."""
    folders = [("nominal", os.path.join(plain, "spec", BENCH, corner))]
    folders += [(f"seed {seed}", os.path.join(mismatch, "spec", BENCH, f"{corner}_sample_{seed}")) for seed in range(1, samples + 1)]
    return folders


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=10"], capture_output=True, text=True)
    except OSError:
        return "an unknown commit"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "an unknown commit"


def summary_page(results, commands, stamp, day, netlist, spectrum_note, other_failures=()):
    """The page as reStructuredText, and the list of failures.

    results maps each corner to its (label, figures or reason) runs, and
    other_failures lists what failed besides the runs.
    """
    lines = [f".. {stamp}", "", "Baseband noise spectra of the model", "=" * 35, ""]
    lines += [
        "The Verilog-A model carries a white and a flicker noise current across each",
        "output pair. We fit both at each corner and seed to the frozen-phase flicker",
        "estimate of the transistors, and the model's .noise then gives the baseband",
        "spectrum from 10 Hz to 100 MHz, which ngspice cannot give for the switching",
        "transistors. The tables set the flicker corner read from the model's spectrum",
        "beside the estimate's own.",
        "",
        "How it was made",
        "---------------",
        "",
        f"This page was written by ``make noise-spectrum`` on {day}. The transistors",
        f"were simulated from {netlist}. The commands were",
        "",
    ]
    lines += [f"    {command}" for command in commands]
    lines += [
        "",
        "Every run first makes the flicker bench's frozen-phase estimate, which gives",
        "the flicker density of each output pair from 100 Hz to 100 MHz and its white",
        "floor from 1 to 10 MHz. The model bench's block runs then give the model's",
        "other parameters at the same corner and seed. A first .noise of the model",
        "with 1 A^2/Hz of white current across each pair gives the pair's impedance",
        "with the VGA, which turns the estimate's output densities into currents. The",
        "white current is set from the floor. The flicker current is a straight line",
        "in log-log with one slope for both paths, fitted where the estimate's flicker",
        "lies above the floor. The model's .noise then runs from 10 Hz to 100 MHz with",
        "the RF and LO sources quiet. Its floor is the mean density from 1 to 10 MHz,",
        "and its corner is where the density is twice the floor, so where flicker",
        "equals white. The VGA's input resistors are left out of the estimate and of",
        "the model's spectrum, since they belong to the next stage.",
        "",
        "Densities are differential across each output pair. The floor in the tables",
        "is read from the model's spectrum, and the fit makes it equal to the",
        "estimate's. The model column holds the corner from the model's spectrum, and",
        "the estimate column the frozen-phase estimate of the transistors.",
        "",
    ]
    failures = []
    errors = []
    for corner, runs in results.items():
        lines += [corner, "-" * len(corner), "", ".. list-table::", "   :header-rows: 1", ""]
        lines += ["   * - Run"]
        for path in OUTPUTS:
            name = path.upper()
            lines += [f"     - {name} floor (nV/rtHz)", f"     - {name} corner, model (kHz)", f"     - {name} corner, estimate (kHz)"]
        for label, result in runs:
            lines.append(f"   * - {label}")
            if isinstance(result, dict):
                for output in OUTPUTS:
                    floor, corner_model, corner_estimate, ratio = result[output]
                    lines += [f"     - {floor:.2f}", f"     - {corner_model:.3f}", f"     - {corner_estimate:.3f}"]
                    errors.append((flickermath.corner_db(ratio, 1.0), corner, label, output))
            else:
                lines += ["     - no value"] * (3 * len(OUTPUTS))
                failures.append(f"{corner} {label}: {result}")
        lines.append("")
    lines += ["Agreement", "---------", ""]
    if errors:
        error, corner, label, output = max(errors, key=lambda entry: abs(entry[0]))
        lines += [
            f"Over the {len(errors) // len(OUTPUTS)} runs that finished, the corner from the model's spectrum is",
            f"within {abs(error):.2f} dB of the estimate's. The largest difference is at {corner}, {label},",
            f"on the {output.upper()} path, where the spectrum's corner is {error:+.2f} dB from the estimate's.",
            "",
        ]
    else:
        lines += ["No run finished, so nothing was compared.", ""]
    lines += ["Data for the datasheet", "----------------------", "", spectrum_note, ""]
    failures += other_failures
    if failures:
        lines += ["Failures", "--------", ""] + [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["Every run finished.", ""]
    return "\n".join(lines), failures


def spectrum_csv(stamp, note, model_table, estimate):
    """The model's density at typical without mismatch, and the estimate's points, in nV/rtHz."""
    frequency, density = model_table
    estimate_frequency, flicker_density, floors = estimate
    lines = [f"# {stamp}", f"# {note}"]
    lines.append("# source model is the model's .noise, source estimate is the frozen-phase flicker density plus the white floor")
    lines.append("source,frequency_hz," + ",".join(f"density_{output}_nv" for output in OUTPUTS))
    for index, value in enumerate(frequency):
        lines.append(f"model,{value:.6g}," + ",".join(f"{1e9 * np.sqrt(density[output][index]):.5g}" for output in OUTPUTS))
    for index, value in enumerate(estimate_frequency):
        values = [1e9 * np.sqrt(flicker_density[output][index] + floors[output]) for output in OUTPUTS]
        lines.append(f"estimate,{value:.6g}," + ",".join(f"{number:.5g}" for number in values))
    return "\n".join(lines) + "\n"


def read_model_table(path):
    table = read_table(path, [f"density_{output}" for output in OUTPUTS])
    frequency = rising(table["frequency"], path)
    return frequency, {output: positive(table[f"density_{output}"], f"{path}: {output} density") for output in OUTPUTS}


def write_summary(page, data, corners, samples, plain, mismatch, command):
    """Summarise the runs of `command` into `page` and the typical spectra into `data`."""
    corners = corners.split(",")
    results = {corner: [(label, run_result(folder)) for label, folder in run_folders(corner, samples, plain, mismatch)] for corner in corners}
    kinds = set()
    for corner in corners:
        for _, folder in run_folders(corner, samples, plain, mismatch):
            try:
                kinds.add(netlist_kind(os.path.join(folder, "cells.spice")))
            except MeasureError:
                pass
    sources = {"schematic": "the schematic of every block", "extracted core": "the extracted core and the other blocks as schematics"}
    netlist = " and ".join(sorted(sources[kind] for kind in kinds)) or "no netlist that a run left"
    day = datetime.date.today().isoformat()
    stamp = f"generated by meas/noise_spectrum.py (make noise-spectrum) on {day}, commit {commit()}, corners {' '.join(corners)}"
    commands = [f"{command} --samples 0 --out {plain}", f"{command} --samples {samples} --out {mismatch}"]

    typical = os.path.join(plain, "spec", BENCH, "typical")
    typical_result = results.get("typical", [(None, "typical was not run")])[0][1]
    csv_failure = None
    try:
        if not isinstance(typical_result, dict):
            raise MeasureError(f"the typical run without mismatch failed: {typical_result}")
        model_table = read_model_table(os.path.join(typical, MODEL_FILE))
        estimate = read_estimate(os.path.join(typical, ESTIMATE_FILE))
        figures = typical_result
        note = (
            f"typical without mismatch, {netlist}: model floor I {figures['i'][0]:.2f} and Q {figures['q'][0]:.2f} nV/rtHz, "
            f"corner from the model's spectrum I {figures['i'][1]:.3f} and Q {figures['q'][1]:.3f} kHz, "
            f"frozen-phase estimate I {figures['i'][2]:.3f} and Q {figures['q'][2]:.3f} kHz"
        )
        os.makedirs(os.path.dirname(data) or ".", exist_ok=True)
        with open(data, "w") as handle:
            handle.write(spectrum_csv(stamp, note, model_table, estimate))
        spectrum_note = (
            "The model's density at typical without mismatch is in doc/data/noise_spectrum.csv,"
            " in nV/rtHz from 10 Hz to 100 MHz, with the estimate's flicker density plus its floor"
            " at the estimate's own frequencies beside it."
        )
    except MeasureError as error:
        csv_failure = f"doc/data/noise_spectrum.csv not written: {error}"
        spectrum_note = "The data file of the typical spectra was not written by this run, because the typical run without mismatch gave no spectrum."

    text, failures = summary_page(results, commands, stamp, day, netlist, spectrum_note, [csv_failure] if csv_failure else [])
    with open(page, "w") as handle:
        handle.write(text)
    print(text)
    if failures:
        raise MeasureError(f"{len(failures)} runs or files failed; they are listed in {page}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["summary"] and len(sys.argv) == 9:
            write_summary(sys.argv[2], sys.argv[3], sys.argv[4], int(sys.argv[5]), sys.argv[6], sys.argv[7], sys.argv[8])
        elif len(sys.argv) == 1:
            main()
        else:
            raise MeasureError("usage: meas.noise_spectrum [summary PAGE DATA CORNERS SAMPLES PLAIN MISMATCH COMMAND]")
    except MeasureError as error:
        sys.exit(f"noise_spectrum: {error}")
