"""Evidence that the mixer runs, asked for before a figure that a dead circuit would meet."""

from .waveform import MeasureError

# The whole mixer draws 1.57 mA at slow_cold and 2.24 mA at typical, and with
# one transconductor off 0.88 to 1.34 mA at typical and the slow corners but
# 1.75 mA at fast_hot. No supply floor parts those at every corner, so each
# path's load drop (0.57 to 0.94 V running, none with its transconductor off)
# is what shows both paths running.
IDD_RUNNING_MA = 1.4
LOAD_DROP_V = 0.3
LO_RUNNING_V = 0.1
PATHS = ("I", "Q")


def _per_path(values, what):
    values = tuple(values)
    if len(values) not in (0, len(PATHS)):
        raise MeasureError(f"{what} needs one value for each of the I and Q paths, not {len(values)}")
    return zip(PATHS, values)


def require_running(idd_ma, lo_volts=(), load_drops=()):
    """Refuse a circuit that does not run on every path.

    `lo_volts` is the peak differential LO at the I and Q quad bases, and
    `load_drops` the mean of vdd less the mean of each path's two outputs.
    Either may be left out where a bench has no LO or no outputs saved.
    """
    if not idd_ma >= IDD_RUNNING_MA:
        raise MeasureError(
            f"supply current {idd_ma:.4g} mA is under {IDD_RUNNING_MA} mA, so the circuit is not running"
        )
    for path, amplitude in _per_path(lo_volts, "the LO check"):
        if not amplitude >= LO_RUNNING_V:
            raise MeasureError(
                f"LO at the {path} quad bases is {amplitude:.4g} V, under {LO_RUNNING_V} V, so that quad does not switch"
            )
    for path, drop in _per_path(load_drops, "the load check"):
        if not drop >= LOAD_DROP_V:
            raise MeasureError(
                f"the {path} loads drop {drop:.4g} V, under {LOAD_DROP_V} V, so the {path} path is not running"
            )
