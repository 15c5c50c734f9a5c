"""I/Q gain and phase balance across the band."""

import sys

from . import mixer, tran
from .waveform import MeasureError, report

BAND = {"2p40": 2.40e9, "2p44": 2.44e9, "2p48": 2.48e9}


def main():
    for label, f_lo in BAND.items():
        data = tran.load(f"quadrature_{label}.txt")
        tran.check_running(data, f_lo)
        i_phasor, q_phasor = tran.outputs(data)
        report("imbalance_db", mixer.gain_imbalance_db(i_phasor, q_phasor))
        report("imbalance_deg", mixer.phase_error_deg(i_phasor, q_phasor))
        report(f"irr_{label}_db", mixer.image_rejection_db(i_phasor, q_phasor))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"quadrature: {error}")
