"""doc/iip3.rst and doc/data/iip3.csv from the runs of make iip3."""

import csv
import datetime
import os
import subprocess
import sys

from . import iip3
from .netlist import netlist_kind
from .flicker import last_line
from .waveform import MeasureError, log_figures, one_figure

MODEL_FIGURES = [f"iip3_{path}_{side}_dbm" for path in iip3.PATHS for side in iip3.SIDES]
SLOPES = [f"im3_slope_{path}_{side}" for path in iip3.PATHS for side in iip3.SIDES]
CSV_COLUMNS = ["source", "corner", "path", "input_dbm", "fundamental_dbv", "im3_dbv", "iip3_dbm"]
NETLISTS = {
    "schematic": "the schematic of every block",
    "extracted core": "the extracted core and the other blocks as schematics",
}


def read_levels(path):
    """Rows of a run's levels.csv, each field but the path as a number."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or list(rows[0]) != iip3.LEVEL_COLUMNS:
        raise MeasureError(f"{path}: not a table of levels")
    levels = []
    for number, row in enumerate(rows, start=2):
        if row["path"] not in iip3.PATHS:
            raise MeasureError(f"{path}:{number}: unknown path {row['path']}")
        try:
            values = {key: float(value) for key, value in row.items() if key != "path"}
        except (TypeError, ValueError):
            raise MeasureError(f"{path}:{number}: not a number in {row}") from None
        if not all(abs(value) < float("inf") for value in values.values()):
            raise MeasureError(f"{path}:{number}: not a finite number in {row}")
        levels.append({"path": row["path"], **values})
    return levels


def model_run(folder):
    """Figures, levels and netlist of one corner of the iip3 bench; MeasureError if it has none."""
    log = os.path.join(folder, "command.log")
    try:
        found = log_figures(log)
        run = {name: one_figure(found, name, log) for name in MODEL_FIGURES + SLOPES + ["fit_gm3_ma_per_v3"]}
    except MeasureError as error:
        raise MeasureError(last_line(log) or str(error)) from None
    run["levels"] = read_levels(os.path.join(folder, "levels.csv"))
    run["netlist"] = netlist_kind(os.path.join(folder, "cells.spice"))
    return run


def transistor_run(folder):
    """Levels and netlist of the transistors' two tones, with every level's intercept printed."""
    log = os.path.join(folder, "post.log")
    try:
        found = log_figures(log)
        for path in iip3.PATHS:
            for side in iip3.SIDES:
                for level in iip3.TRANSISTOR_LEVELS.values():
                    one_figure(found, f"iip3_{path}_{side}_m{-level:g}_dbm", log)
    except MeasureError as error:
        # with no post.log the deck itself failed, and run.log says why
        reason = last_line(log) or last_line(os.path.join(folder, "run.log"))
        raise MeasureError(reason or str(error)) from None
    return {
        "levels": read_levels(os.path.join(folder, "levels.csv")),
        "netlist": netlist_kind(os.path.join(folder, "cells.spice")),
    }


def cpu_seconds(path):
    try:
        with open(path) as handle:
            return float(handle.read().split()[-1])
    except (OSError, ValueError, IndexError):
        return None


def lowest(runs):
    """(corner, figure, dBm) of the lowest intercept over every corner, path and product."""
    entries = [(corner, name, run[name]) for corner, run in runs.items() for name in MODEL_FIGURES]
    if not entries:
        raise MeasureError("no corner gave an intercept")
    label, value = iip3.worst((f"{corner} {name}", value) for corner, name, value in entries)
    corner, name = label.split(" ", 1)
    return corner, name, value


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def by_level(levels, path):
    return {row["input_dbm"]: row for row in levels if row["path"] == path}


def comparison(model, transistors):
    """Sentences and table of the transistors beside the model at typical."""
    rows, sentences = [], []
    for path in iip3.PATHS:
        ours = by_level(model["levels"], path)
        theirs = by_level(transistors["levels"], path)
        levels = sorted(theirs)
        previous = None
        departure = None
        for level in levels:
            row = theirs[level]
            slope = ""
            if previous is not None:
                step = (row["im3_dbv"] - theirs[previous]["im3_dbv"]) / (level - previous)
                slope = f"{step:.2f}"
                if departure is None and not iip3.SLOPE_RANGE[0] <= step <= iip3.SLOPE_RANGE[1]:
                    departure = (previous, level, step)
            beside = ours.get(level)
            rows.append([
                path.upper(), f"{level:g}",
                f"{row['fundamental_dbv']:.2f}", f"{beside['fundamental_dbv']:.2f}" if beside else "not run",
                f"{row['im3_dbv']:.2f}", f"{beside['im3_dbv']:.2f}" if beside else "not run",
                f"{row['iip3_dbm']:.2f}", f"{beside['iip3_dbm']:.2f}" if beside else "not run",
                slope,
            ])
            previous = level
        first = levels[0]
        if first in ours:
            apart = theirs[first]["im3_dbv"] - ours[first]["im3_dbv"]
            sentences.append(
                f"At {first:g} dBm the transistors' lower product on {path.upper()} lies {apart:.1f} dB "
                f"{'above' if apart >= 0 else 'below'} the model's, so their intercept there is "
                f"{theirs[first]['iip3_dbm']:.2f} dBm against the model's {ours[first]['iip3_dbm']:.2f} dBm."
            )
        if departure is None:
            sentences.append(
                f"On {path.upper()} the transistors' lower product grows by {iip3.SLOPE_RANGE[0]} to "
                f"{iip3.SLOPE_RANGE[1]} dB per dB at every step from {levels[0]:g} to {levels[-1]:g} dBm."
            )
        else:
            low, high, step = departure
            sentences.append(
                f"On {path.upper()} the transistors' lower product leaves the 3:1 line between {low:g} and "
                f"{high:g} dBm, where it grows by {step:.2f} dB per dB."
            )
    header = [
        "Path", "Input (dBm)", "Tone, transistors (dBV)", "Tone, model (dBV)", "IM3, transistors (dBV)",
        "IM3, model (dBV)", "IIP3, transistors (dBm)", "IIP3, model (dBm)", "IM3 slope, transistors (dB/dB)",
    ]
    return sentences, table(header, rows)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"git cannot name the commit: {error}") from None
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def page(corners, runs, transistors, cpu, stamp):
    """The page's text and the list of failed runs.

    runs holds each corner's model_run or the reason for none, and
    transistors the transistor_run at typical or the reason for none.
    """
    failures = [f"model at {corner}: {run}" for corner, run in runs.items() if isinstance(run, str)]
    if isinstance(transistors, str):
        failures.append(f"transistors at typical: {transistors}")
    good = {corner: run for corner, run in runs.items() if not isinstance(run, str)}
    netlists = sorted({run["netlist"] for run in good.values()})

    lines = [f".. {stamp}", "", "Two-tone IIP3", "=" * 13, ""]
    lines += [
        "The input third-order intercept is taken from the Verilog-A model at every",
        "corner, and the same two tones are run once on the transistors at typical to",
        "show where the two part. Two equal tones at 2.455 and 2.46 GHz enter through",
        "the 200 ohm RF source with the LO at 0 dBm and 2.44 GHz. The baseband then",
        "holds the tones at 15 and 20 MHz and their third-order products at 10 and",
        "25 MHz. Input power is per tone, available from the source, as the",
        "compression bench takes it. Output levels are the differential amplitude of",
        "one path in dB re 1 V peak, read over 200 ns from 30 ns, which holds whole",
        "periods of every tone and product.",
        "",
        "How it was made",
        "---------------",
        "",
        "``make iip3`` runs the bench iip3 at each corner, two at a time, then the",
        "bench iip3_transistors at typical, then writes this page and",
        "doc/data/iip3.csv. The bench iip3 runs the block runs of the model bench,",
        "then sweeps one tone at 2.46 GHz from -40 to -12 dBm into the transistors",
        "with the LO off and the quad bases held. It fits I1 = gm1 A + (3/4) gm3 A^3",
        "to the differential drain current against the differential pin voltage over",
        f"the levels within {iip3.FIT_COMPRESSION_DB} dB of the small-signal gain, and the fit fails",
        f"unless its gm1 is that of the AC run within {100 * iip3.GM1_AGREEMENT:g} percent. The model, compiled",
        "with the mean gm3 of both paths, then takes the two tones at -35 to -10 dBm,",
        "each level once more with gm3 at 0. That second run is linear in the RF, so",
        "what it leaves at the products is the numerical floor.",
        "",
        "Each intercept is the mean over -35, -30 and -25 dBm of the input level plus",
        "half the distance from tone to product, with each product beside its tone",
        "(10 MHz with 15 MHz, 25 MHz with 20 MHz). A run fails if a product there",
        f"stands less than {iip3.FLOOR_MARGIN_DB:g} dB over the floor, or grows by less than",
        f"{iip3.SLOPE_RANGE[0]} or more than {iip3.SLOPE_RANGE[1]} dB per dB of input.",
        "",
    ]
    if netlists:
        lines += [f"The model's parameters come from block runs of {' and '.join(NETLISTS[kind] for kind in netlists)}.", ""]

    lines += ["Model at each corner", "--------------------", ""]
    rows = []
    for corner in corners:
        run = runs[corner]
        if isinstance(run, str):
            rows.append([corner, "failed", "", "", "", "", ""])
            continue
        slopes = [run[name] for name in SLOPES]
        rows.append(
            [corner, f"{run['fit_gm3_ma_per_v3']:.3f}"]
            + [f"{run[name]:.2f}" for name in MODEL_FIGURES]
            + [f"{min(slopes):.3f} to {max(slopes):.3f}"]
        )
    lines += table(
        ["Corner", "gm3 (mA/V^3)", "I lower (dBm)", "I upper (dBm)", "Q lower (dBm)", "Q upper (dBm)", "IM3 slopes (dB/dB)"],
        rows,
    )
    if good:
        corner, name, value = lowest(good)
        path, side = name.split("_")[1:3]
        lines += [f"The lowest intercept is {value:.2f} dBm, from the {path.upper()} {side} product at {corner}.", ""]

    lines += ["Transistors at typical", "----------------------", ""]
    typical = runs.get("typical")
    if isinstance(transistors, str):
        lines += [f"The transistor run failed: {transistors}", ""]
    elif typical is None or isinstance(typical, str):
        lines += ["The model gave no figures at typical, so there is nothing to set the transistors beside.", ""]
    else:
        time = f", and took {cpu:.0f} s of one core" if cpu is not None else ""
        lines += [
            f"The bench iip3_transistors runs the same two tones on {NETLISTS[transistors['netlist']]}{time}.",
            "It starts at -30 dBm, since the products at -35 dBm would sit in its",
            "numerical floor. The model's columns are those of the typical run above,",
            "and the slope is that of the transistors' lower product from the level",
            "before.",
            "",
        ]
        sentences, rows = comparison(typical, transistors)
        lines += rows + sentences + [""]

    lines += ["Failed runs", "-----------", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["Every run gave its figures."]
    lines.append("")
    return "\n".join(lines), failures


def csv_rows(runs, transistors):
    rows = []
    sources = [("model", corner, run) for corner, run in runs.items() if not isinstance(run, str)]
    if not isinstance(transistors, str):
        sources.append(("transistors", "typical", transistors))
    for source, corner, run in sources:
        for row in run["levels"]:
            rows.append([
                source, corner, row["path"], f"{row['input_dbm']:g}",
                f"{row['fundamental_dbv']:.3f}", f"{row['im3_dbv']:.3f}", f"{row['iip3_dbm']:.3f}",
            ])
    return rows


def write(out, rst, data, corners, stamp=None):
    """Read the runs of make iip3 under `out`, write the page and the table, and list the failures."""
    runs = {}
    for corner in corners:
        try:
            runs[corner] = model_run(os.path.join(out, "model", "spec", "iip3", corner))
        except MeasureError as error:
            runs[corner] = str(error)
    try:
        transistors = transistor_run(os.path.join(out, "transistors", "spec", "iip3_transistors", "typical"))
    except MeasureError as error:
        transistors = str(error)
    cpu = cpu_seconds(os.path.join(out, "transistors_cpu.txt"))
    if stamp is None:
        stamp = (
            f"Generated by meas/iip3_page.py for make iip3 on {datetime.date.today().isoformat()} "
            f"from commit {commit()}; model at {', '.join(corners)}, transistors at typical."
        )
    text, failures = page(corners, runs, transistors, cpu, stamp)
    with open(rst, "w") as handle:
        handle.write(text)
    with open(data, "w", newline="") as handle:
        handle.write(f"# {stamp}\n")
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        writer.writerows(csv_rows(runs, transistors))
    return failures


if __name__ == "__main__":
    try:
        if len(sys.argv) < 5:
            raise MeasureError("usage: meas.iip3_page OUT RST CSV CORNER...")
        failed = write(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:])
        if failed:
            raise MeasureError(f"{len(failed)} runs failed; they are listed in {sys.argv[2]}")
    except MeasureError as error:
        sys.exit(f"iip3_page: {error}")
