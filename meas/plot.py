"""Plot of the I and Q outputs from a conversion run, for the README and datasheet."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import tran  # noqa: E402
from .waveform import MeasureError, read_table  # noqa: E402


def main(table, picture):
    data = read_table(table, tran.OUTPUTS)
    time = data["time"]
    inside = (time >= tran.WINDOW[0]) & (time <= tran.WINDOW[1])
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for path, colour in (("i", "tab:blue"), ("q", "tab:orange")):
        wave = tran.differential(data, f"v({path}_p)", f"v({path}_n)")
        axis.plot(1e9 * time[inside], 1e3 * wave[inside], colour, linewidth=1, label=path.upper())
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title("RF at -40 dBm, 20 MHz above a 0 dBm LO, schematic, typical", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m meas.plot TABLE PICTURE")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"plot: {error}")
