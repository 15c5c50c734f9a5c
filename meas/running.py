"""Evidence that the mixer runs, asked for before a figure that a dead circuit would meet."""

from .waveform import MeasureError

# a running mixer draws about 2.3 mA and puts 0.3 V or more of LO on each quad
IDD_RUNNING_MA = 1.0
LO_RUNNING_V = 0.1


def require_running(idd_ma, lo_volts=()):
    if not idd_ma >= IDD_RUNNING_MA:
        raise MeasureError(
            f"supply current {idd_ma:.4g} mA is under {IDD_RUNNING_MA} mA, so the circuit is not running"
        )
    for amplitude in lo_volts:
        if not amplitude >= LO_RUNNING_V:
            raise MeasureError(
                f"LO at the quad bases is {amplitude:.4g} V, under {LO_RUNNING_V} V, so the quads do not switch"
            )
