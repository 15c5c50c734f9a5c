"""Supply current, running and with en low."""

import sys

from . import tran
from .waveform import MeasureError, report

F_LO = 2.44e9
WINDOW = (50e-9, 75e-9)


def main():
    data = tran.load("supply_on.txt")
    idd, _ = tran.check_running(data, F_LO, WINDOW)
    report("idd_ma", idd)

    data = tran.load("supply_off.txt")
    report("idd_off_ua", 1e3 * tran.supply_ma(data, WINDOW), 3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"supply: {error}")
