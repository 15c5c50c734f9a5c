"""Tables and curves of the datasheet, from a sign-off run, the model's runs and the long records."""

import argparse
import csv
import datetime
import os
import subprocess
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import compression, mixer, tone, tran  # noqa: E402
from .netlist import netlist_kind  # noqa: E402
from .settle import compression_point  # noqa: E402
from .waveform import MeasureError, log_figures, read_table  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
SCRIPT = "meas/datasheet.py"
BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 200.0
MODEL_ROWS = ("model_gain", "model_gain_min")


# ---------------------------------------------------------------- runs


def clone_of(folder):
    """The project clone that holds a run folder, and its commit."""
    path = os.path.abspath(folder)
    while path != "/" and not os.path.isdir(os.path.join(path, ".git")):
        path = os.path.dirname(path)
    if path == "/":
        raise MeasureError(f"{folder} is not inside a project clone")
    result = subprocess.run(["git", "-C", path, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"no commit for {path}")
    commit = result.stdout.strip()
    changes = subprocess.run(["git", "-C", path, "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if changes.returncode != 0:
        raise MeasureError(f"no status for {path}")
    return path, commit + (" with uncommitted changes" if changes.stdout.strip() else "")


def run_label(folder, what):
    """'what of commit C on DATE', the date being that of the folder's newest file."""
    _, commit = clone_of(folder)
    newest = max(os.path.getmtime(os.path.join(root, name)) for root, _, names in os.walk(folder) for name in names)
    day = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).date().isoformat()
    return f"{what} of commit {commit} on {day}"


def named(found, name):
    values = found.get(name, [])
    if not values:
        raise MeasureError(f"no figure {name}")
    return values


def bench_dir(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(path):
        raise MeasureError(f"{path}: no such run")
    return path


# ---------------------------------------------------------------- figure table


def spec_rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = list(data.get("spec", []))
    if "include" in data:
        rows = spec_rows(data["include"]) + rows
    return rows


def read_values(path):
    """values.csv of a sign-off run: {row: [(where, value)]}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise MeasureError(f"{path}: {record} has no number") from None
            found.setdefault(record["row"], []).append((record["where"], value))
    return found


def model_values(model_runs):
    """The model bench's figures at each corner, as values.csv would hold them."""
    found = {"model_gain": [], "model_gain_min": []}
    for corner in CORNERS:
        log = os.path.join(model_runs, corner, "spec", "model", corner, "command.log")
        lines = log_figures(log)
        found["model_gain"] += [(corner, value) for value in named(lines, "gain_error_db")]
        found["model_gain_min"] += [(corner, value) for value in named(lines, "model_gain_db")]
    return found


def worst(values, row):
    if "max" in row and "min" not in row:
        return max(values)
    return min(values)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def number(value):
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3f}"


def figure_table(rows, values, sources):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Limit",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Source",
    ]
    for row in rows:
        found = values.get(row["name"], [])
        cells = ["", "", ""]
        if not found:
            cells = ["not run", "", ""]
        elif row.get("samples"):
            spread = [value for _, value in found]
            where = found[0][0]
            cells = ["", f"{number(min(spread))} to {number(max(spread))}" if len(spread) > 1 else number(spread[0]), ""]
            cells[1] += f" ({where})"
        else:
            per_corner = {}
            for where, value in found:
                per_corner.setdefault(where, []).append(value)
            worsts = {corner: worst(items, row) for corner, items in per_corner.items()}
            typical = worsts.get("typical")
            cells = [number(min(worsts.values())), number(typical) if typical is not None else "", number(max(worsts.values()))]
        about = row.get("about", row["name"])
        lines += [
            f"   * - {about} ({row['name']})",
            f"     - {limit_text(row)}",
            *(f"     - {cell}" for cell in cells),
            f"     - {row.get('unit', '')}",
            f"     - {sources.get(row['name'], '')}",
        ]
    return lines


# ---------------------------------------------------------------- per-corner figures


def conversion_states(run):
    """Gain of each path at 0 and +6 dBm LO, supply current, en-low current and the gain from the source at each corner."""
    table = {}
    for corner in CORNERS:
        folder = bench_dir(run, "conversion", corner)
        entry = {}
        for state in ("0dbm", "6dbm"):
            data = read_table(os.path.join(folder, f"conversion_{state}.txt"), tran.COLUMNS)
            idd, _ = tran.check_running(data, 2.44e9)
            i_phasor, q_phasor = tran.outputs(data)
            rf = tran.rf_phasor(data, 2.44e9 + tran.F_IF)
            entry[state] = (mixer.gain_db(i_phasor, rf), mixer.gain_db(q_phasor, rf))
            if state == "0dbm":
                entry["idd_ma"] = idd
        found = log_figures(os.path.join(folder, "post.log"))
        entry["gain_source_db"] = min(named(found, "gain_source_db"))
        startup = log_figures(os.path.join(bench_dir(run, "startup", corner), "post.log"))
        entry["idd_off_ua"] = named(startup, "idd_en_low_ua")[0]
        table[corner] = entry
    return table


def band_balance(run):
    """Gain imbalance and phase error at 2.40, 2.44 and 2.48 GHz at each corner."""
    table = {}
    for corner in CORNERS:
        found = log_figures(os.path.join(bench_dir(run, "quadrature", corner), "post.log"))
        gains = named(found, "imbalance_db")
        phases = named(found, "imbalance_deg")
        if len(gains) != 3 or len(phases) != 3:
            raise MeasureError(f"quadrature at {corner}: expected three bands")
        table[corner] = (gains, phases)
    return table


def compression_points(run):
    """Output amplitude of each path at the compression bench's four levels, at each corner."""
    table = {}
    for corner in CORNERS:
        folder = bench_dir(run, "compression", corner)
        rows = []
        for label, dbm in compression.LEVELS.items():
            data = read_table(os.path.join(folder, f"compression_{label}.txt"), tran.COLUMNS)
            tran.check_running(data, compression.F_LO, compression.WINDOW)
            i_phasor, q_phasor = tran.outputs(data, compression.WINDOW)
            rows.append((dbm, abs(i_phasor), abs(q_phasor)))
        table[corner] = rows
    return table


def flicker_floors(run):
    table = {}
    for corner in CORNERS:
        found = log_figures(os.path.join(bench_dir(run, "flicker", corner), "command.log"))
        table[corner] = {
            "floor_nv": max(named(found, "floor_i_nv") + named(found, "floor_q_nv")),
            "corner_khz": max(named(found, "corner_khz")),
        }
    return table


def model_card(path):
    """The parameters of a fitted .model card: name to value."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        cards = [line.split() for line in handle if line.startswith(".model")]
    if len(cards) != 1:
        raise MeasureError(f"{path}: expected one .model card, found {len(cards)}")
    values = {}
    for field in cards[0][3:]:
        name, _, text = field.partition("=")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: unparsed parameter {field}") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"{path}: {field} is not a finite number")
    return values


def model_fits(model_runs):
    """Each corner's fitted model parameters, from the card that its model run wrote."""
    return {corner: model_card(os.path.join(model_runs, corner, "spec", "model", corner, "model_params.spice")) for corner in CORNERS}


def dsb_noise_figure(floor_nv, gain_source_db):
    """DSB noise figure from the output white floor and the gain from the source's EMF.

    Both sidebands of the 200 ohm source's noise at 290 K reach the output.
    """
    source = 2 * 4 * BOLTZMANN * T0 * SOURCE_OHMS * 10 ** (gain_source_db / 10)
    return 10 * np.log10((floor_nv * 1e-9) ** 2 / source)


def corner_table(states, floors, fits):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Supply current (mA)",
        "     - Supply current, en low (uA)",
        "     - Input capacitance per rf pin (fF)",
        "     - Input resistance per rf pin (ohm)",
        "     - Gain from the source's EMF, lower path (dB)",
        "     - Output white floor (nV/rtHz)",
        "     - DSB noise figure, estimate (dB)",
    ]
    for corner in CORNERS:
        state = states[corner]
        floor = floors[corner]["floor_nv"]
        lines += [
            f"   * - {corner}",
            f"     - {state['idd_ma']:.2f}",
            f"     - {state['idd_off_ua']:.3f}",
            f"     - {fits[corner]['c_in'] * 1e15:.0f}",
            f"     - {fits[corner]['r_in']:.0f}",
            f"     - {state['gain_source_db']:.2f}",
            f"     - {floor:.1f}",
            f"     - {dsb_noise_figure(floor, state['gain_source_db']):.1f}",
        ]
    return lines


# ---------------------------------------------------------------- curves


def caption(figure, text):
    lines = textwrap.wrap(f"{text.rstrip('.')}. Drawn by {SCRIPT}.", 105)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.3", va="bottom")


def small_figure():
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    figure.subplots_adjust(left=0.16, right=0.97, top=0.92, bottom=0.27)
    axes.grid(True, color="0.88")
    return figure, axes


def read_curves(path):
    """The curves bench's table: {'lo_gain_db': [(level, i, q)], 'rf_output_v': [...]}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["sweep", "level_dbm", "i", "q"]:
            raise MeasureError(f"{path}: unexpected header {header}")
        for line in handle:
            words = line.split()
            if len(words) != 4:
                raise MeasureError(f"{path}: garbled line {line.strip()}")
            values = tuple(float(word) for word in words[1:])
            if not all(np.isfinite(values)):
                raise MeasureError(f"{path}: not a finite number in {line.strip()}")
            found.setdefault(words[0], []).append(values)
    return found


def plot_gain_vs_lo(path, model_curves, states, model_label, run_label_text):
    figure, axes = small_figure()
    rows = np.array(model_curves["lo_gain_db"])
    axes.plot(rows[:, 0], rows[:, 1], color="C0", label="model, I, typical")
    axes.plot(rows[:, 0], rows[:, 2], color="C0", linestyle="--", label="model, Q, typical")
    for index, corner in enumerate(CORNERS):
        gains = [np.mean(states[corner]["0dbm"]), np.mean(states[corner]["6dbm"])]
        axes.plot([0, 6], gains, "o", color=f"C{index + 1}", markersize=4, label=f"transistors, {corner}")
    axes.axhline(8, color="0.4", linewidth=0.8)
    axes.set_xlabel("LO power (dBm, 100 ohm source)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Gain against LO power", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    caption(figure, f"Model: {model_label}. Transistors, extracted core: {run_label_text}")
    figure.savefig(path)
    plt.close(figure)


def plot_band_balance(path, balance, run_label_text):
    figure, (gain_axes, phase_axes) = plt.subplots(1, 2, figsize=(5.2, 3.2), dpi=110)
    figure.subplots_adjust(left=0.15, right=0.98, top=0.88, bottom=0.32, wspace=0.45)
    band = [2.40, 2.44, 2.48]
    for index, corner in enumerate(CORNERS):
        gains, phases = balance[corner]
        gain_axes.plot(band, gains, "o-", color=f"C{index}", markersize=3, label=corner)
        phase_axes.plot(band, phases, "o-", color=f"C{index}", markersize=3)
    gain_axes.set_ylabel("gain imbalance (dB)")
    phase_axes.set_ylabel("phase error (deg)")
    for axes in (gain_axes, phase_axes):
        axes.set_xlabel("LO (GHz)")
        axes.grid(True, color="0.88")
    gain_axes.legend(fontsize=6)
    figure.suptitle("I/Q balance across the band (limits 0.8 dB, 3 deg)", fontsize=9)
    caption(figure, f"Transistors, extracted core: {run_label_text}")
    figure.savefig(path)
    plt.close(figure)


def plot_compression(path, points, model_curves, model_label, run_label_text):
    figure, axes = small_figure()
    rows = np.array(model_curves["rf_output_v"])
    axes.plot(rows[:, 0], 20 * np.log10(rows[:, 1]), color="C0", label="model, I, typical")
    small = rows[0]
    axes.plot(rows[:, 0], 20 * np.log10(small[1]) + rows[:, 0] - small[0], color="0.5", linestyle=":", linewidth=0.8, label="linear")
    for index, corner in enumerate(CORNERS):
        data = np.array(points[corner])
        axes.plot(data[:, 0], 20 * np.log10(data[:, 1]), "o", color=f"C{index + 1}", markersize=4, label=f"transistors, {corner}")
    p1db = compression_point(list(rows[:, 0]), list(rows[:, 1]))
    typical = np.array(points["typical"])
    measured = compression_point(list(typical[:, 0]), list(typical[:, 1]))
    axes.axvline(p1db, color="C0", linewidth=0.6)
    axes.axvline(measured, color="C1", linewidth=0.6)
    axes.set_xlabel("RF power (dBm available, 200 ohm source)")
    axes.set_ylabel("I output at 20 MHz (dBV peak)")
    axes.set_title(f"Compression at typical, P1dB model {p1db:.1f} dBm, transistors {measured:.1f} dBm", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    caption(figure, f"Model: {model_label}. Transistors, extracted core: {run_label_text}")
    figure.savefig(path)
    plt.close(figure)


def read_noise(path):
    """doc/data/noise_spectrum.csv: its first comment line and {source: rows of frequency, I, Q}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise MeasureError(f"{path}: no line naming its generator")
    found = {}
    records = csv.DictReader(line for line in lines if not line.startswith("#"))
    for record in records:
        try:
            values = tuple(float(record[key]) for key in ("frequency_hz", "density_i_nv", "density_q_nv"))
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: garbled record {record}") from None
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise MeasureError(f"{path}: not a positive number in {record}")
        found.setdefault(record["source"], []).append(values)
    if "model" not in found:
        raise MeasureError(f"{path}: no model spectrum")
    return lines[0].lstrip("# "), found


def plot_noise(path, noise, corner_khz):
    label, found = noise
    figure, axes = small_figure()
    model = np.array(found["model"])
    axes.loglog(model[:, 0], model[:, 1], color="C0", label="model, I")
    axes.loglog(model[:, 0], model[:, 2], color="C1", linestyle="--", label="model, Q")
    if "estimate" in found:
        estimate = np.array(found["estimate"])
        axes.loglog(estimate[:, 0], estimate[:, 1], "o", color="C0", markersize=3, label="frozen-phase estimate, I")
    floor = float(np.mean(model[(model[:, 0] >= 1e6) & (model[:, 0] <= 1e7), 1]))
    axes.axhline(floor, color="0.5", linewidth=0.6)
    axes.axvline(corner_khz * 1e3, color="C3", linewidth=0.8, label=f"corner {corner_khz:.2f} kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz, differential)")
    axes.set_title(f"Output noise at typical, white floor {floor:.1f} nV/rtHz", fontsize=9)
    axes.legend(fontsize=6)
    caption(figure, label)
    figure.savefig(path)
    plt.close(figure)


def noise_corner(path):
    """The corner that the model's spectrum gives at typical without mismatch, from the CSV's second line."""
    with open(path) as handle:
        handle.readline()
        line = handle.readline()
    marker = "corner from the model's spectrum I "
    if marker not in line:
        raise MeasureError(f"{path}: no corner of the model's spectrum in its second line")
    try:
        return float(line.split(marker)[1].split()[0])
    except ValueError:
        raise MeasureError(f"{path}: unparsed corner in {line.strip()}") from None


def read_iip3(path):
    """doc/data/iip3.csv: {(source, corner, path): [(input, tone, product, iip3)]}, the generator's line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        first = handle.readline().strip()
        if not first.startswith("# Generated by"):
            raise MeasureError(f"{path}: no line naming its generator")
        found = {}
        for record in csv.DictReader(handle):
            try:
                values = tuple(float(record[key]) for key in ("input_dbm", "fundamental_dbv", "im3_dbv", "iip3_dbm"))
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}: garbled record {record}") from None
            if not all(np.isfinite(values)):
                raise MeasureError(f"{path}: not a finite number in {record}")
            found.setdefault((record["source"], record["corner"], record["path"]), []).append(values)
    return first.lstrip("# "), found


def plot_iip3(path, iip3):
    label, found = iip3
    figure, axes = small_figure()
    model = np.array(found[("model", "typical", "i")])
    transistors = np.array(found[("transistors", "typical", "i")])
    axes.plot(model[:, 0], model[:, 1], color="C0", label="model, tone")
    axes.plot(model[:, 0], model[:, 2], color="C1", label="model, IM3")
    axes.plot(transistors[:, 0], transistors[:, 1], "o", color="C0", markersize=4, label="transistors, tone")
    axes.plot(transistors[:, 0], transistors[:, 2], "s", color="C1", markersize=4, label="transistors, IM3")
    axes.set_xlabel("RF power per tone (dBm available)")
    axes.set_ylabel("I output (dBV peak)")
    at_30 = [float(rows[rows[:, 0] == -30, 3][0]) if np.any(rows[:, 0] == -30) else np.nan for rows in (model, transistors)]
    axes.set_title(f"Two tones at typical, IIP3 at -30 dBm: model {at_30[0]:.1f}, transistors {at_30[1]:.1f} dBm", fontsize=8)
    axes.legend(fontsize=6)
    caption(figure, label)
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------- main


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run folder of signoff/iqmixer.toml (build/signoff/iqmixer)")
    parser.add_argument("model_runs", help="folder with one signoff sim of the model bench per corner, in CORNER/")
    parser.add_argument("curves", help="the curves bench's run folder at typical")
    parser.add_argument("out", help="folder for the generated table and pictures (doc/)")
    args = parser.parse_args(argv)

    signoff_label = run_label(args.run, "the signoff run")
    model_label = run_label(args.model_runs, "signoff sim of the model bench")
    curves_label = run_label(args.curves, "signoff sim of the curves bench")
    core = netlist_kind(os.path.join(bench_dir(args.run, "conversion", "typical"), "cells.spice"))

    rows = spec_rows("signoff/iqmixer.toml")
    values = read_values(os.path.join(args.run, "spec", "values.csv"))
    values.update(model_values(args.model_runs))
    sources = {row["name"]: f"transistors, {core}" for row in rows}
    sources["model_gain"] = f"model against the transistors, {core}"
    sources["model_gain_min"] = "model"

    states = conversion_states(args.run)
    balance = band_balance(args.run)
    points = compression_points(args.run)
    floors = flicker_floors(args.run)
    fits = model_fits(args.model_runs)
    model_curves = read_curves(os.path.join(args.curves, "curves.txt"))

    page = [
        f".. generated by {SCRIPT}; do not edit. Transistor figures: {signoff_label}, {core}.",
        f"   Model figures: {model_label}. Curves of the model: {curves_label}.",
        "",
        "Figures of the specification",
        "----------------------------",
        "",
        f"Transistor rows come from {signoff_label} with the {core}; the model rows",
        f"from {model_label}. Min, Typ and Max are the worst value of each corner,",
        "taken over the five corners; rows with mismatch seeds give their statistic at",
        "the corner named.",
        "",
        *figure_table(rows, values, sources),
        "",
        "Figures at each corner",
        "----------------------",
        "",
        f"Supply current with the LO at 0 dBm and RF at -40 dBm from the conversion bench,",
        f"and with en low from the startup bench, once settled; the input capacitance and",
        f"resistance per rf pin from the model's block run ({model_label}); the gain from",
        "the EMF of the 200 ohm source with its 150 fF per side, as an LNA drives the rf pins,",
        "to the lower of the I and Q outputs at a 20 MHz offset with the LO at 0 dBm, from",
        f"the conversion bench ({signoff_label}); the white floor from the flicker bench of",
        "the same run, the higher of I and Q, and the DSB noise",
        "figure estimated from the floor and that gain with the 200 ohm source at 290 K.",
        "The floor comes from .noise at frozen LO phases, so the noise figure is an",
        "estimate.",
        "",
        *corner_table(states, floors, fits),
        "",
    ]
    with open(os.path.join(args.out, "datasheet_figures.rst"), "w") as handle:
        handle.write("\n".join(page))

    plot_gain_vs_lo(os.path.join(args.out, "gain_vs_lo.png"), model_curves, states, curves_label, signoff_label)
    plot_band_balance(os.path.join(args.out, "iq_balance.png"), balance, signoff_label)
    plot_compression(os.path.join(args.out, "compression.png"), points, model_curves, curves_label, signoff_label)
    plot_iip3(os.path.join(args.out, "iip3.png"), read_iip3(os.path.join(args.out, "data", "iip3.csv")))
    noise_csv = os.path.join(args.out, "data", "noise_spectrum.csv")
    plot_noise(os.path.join(args.out, "noise_density.png"), read_noise(noise_csv), noise_corner(noise_csv))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"datasheet: {error}")
