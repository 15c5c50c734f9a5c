"""Input 1 dB compression point, in available power from the 200 ohm source."""

import sys

from . import tran
from .settle import compression_point
from .waveform import MeasureError, report

F_LO = 2.44e9
LEVELS = {"m40": -40.0, "m16": -16.0, "m12": -12.0, "m8": -8.0}
WINDOW = (20e-9, 70e-9)


def main():
    levels, i_amplitudes, q_amplitudes = [], [], []
    for label, dbm in LEVELS.items():
        data = tran.load(f"compression_{label}.txt")
        tran.check_running(data, F_LO, WINDOW)
        i_phasor, q_phasor = tran.outputs(data, WINDOW)
        levels.append(dbm)
        i_amplitudes.append(abs(i_phasor))
        q_amplitudes.append(abs(q_phasor))
    report("p1db_dbm", compression_point(levels, i_amplitudes), 2)
    report("p1db_dbm", compression_point(levels, q_amplitudes), 2)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"compression: {error}")
