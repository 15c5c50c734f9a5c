"""Plot of the I and Q outputs from a conversion run, for the README and datasheet."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import tran  # noqa: E402
from .netlist import netlist_kind  # noqa: E402
from .waveform import MeasureError, read_table  # noqa: E402

CORE = "mixer_core"


def _read(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file, so the run that made the table is unknown")
    with open(path) as handle:
        return handle.read()


def run_title(table):
    """What made the table, from the run folder that holds it.

    signoff runs each bench at each corner in BENCH/CORNER, heads run.sp with
    the corner's conditions, and marks an extracted cell in cells.spice.
    """
    folder = os.path.dirname(os.path.abspath(table))
    corner = os.path.basename(folder)
    bench = os.path.basename(os.path.dirname(folder))
    head = _read(os.path.join(folder, "run.sp")).split("\n", 1)[0]
    match = re.fullmatch(r"\* run at (.+)", head.strip())
    if not match:
        raise MeasureError(f"{folder}/run.sp does not begin with the conditions of its run: {head!r}")
    netlist = netlist_kind(os.path.join(folder, "cells.spice"), CORE)
    state = os.path.splitext(os.path.basename(table))[0]
    return f"{state}, {bench} bench, {corner} ({match[1]}), {netlist}"


def draw(table):
    """The I and Q outputs over the measuring window, titled with the run that made them."""
    title = run_title(table)
    data = read_table(table, tran.OUTPUTS)
    time = data["time"]
    inside = (time >= tran.WINDOW[0]) & (time <= tran.WINDOW[1])
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for path, colour in (("i", "tab:blue"), ("q", "tab:orange")):
        wave = tran.differential(data, f"v({path}_p)", f"v({path}_n)")
        axis.plot(1e9 * time[inside], 1e3 * wave[inside], colour, linewidth=1, label=path.upper())
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    return figure


def main(table, picture):
    draw(table).savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m meas.plot TABLE PICTURE")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"plot: {error}")
