"""Baseband DC offset, LO on and no RF."""

import sys

from . import tone, tran
from .waveform import MeasureError, report

F_LO = 2.44e9
WINDOW = (50e-9, 50e-9 + 10 / F_LO)


def main():
    data = tran.load("offset.txt")
    idd, lo = tran.check_running(data, F_LO, WINDOW)
    time = data["time"]
    for path in ("i", "q"):
        wave = tran.differential(data, f"v({path}_p)", f"v({path}_n)")
        report(f"offset_{path}_mv", 1e3 * tone.mean(time, wave, *WINDOW))
    report("lo_i_v", lo[0])
    report("lo_q_v", lo[1])
    report("idd_ma", idd)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"offset: {error}")
