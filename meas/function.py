"""Image rejection of the whole mixer."""

import sys

from . import mixer, tran
from .waveform import MeasureError, report

F_LO = 2.44e9


def main():
    data = tran.load("function.txt")
    tran.check_running(data, F_LO)
    i_phasor, q_phasor = tran.outputs(data)
    rf = tran.rf_phasor(data, F_LO + tran.F_IF)
    report("irr_db", mixer.image_rejection_db(i_phasor, q_phasor))
    report("gain_i_db", mixer.gain_db(i_phasor, rf))
    report("gain_q_db", mixer.gain_db(q_phasor, rf))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"function: {error}")
