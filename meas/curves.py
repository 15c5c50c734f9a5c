"""The model's gain against LO power and against RF level, for the datasheet's curves."""

import os
import re
import sys

from . import mixer, model, tran
from .settle import compression_point
from .waveform import MeasureError, read_table, report, run_dir

DECK = "sweeps.sp"
COLUMNS = tran.OUTPUTS + tran.RF_PINS + ["v(lo_p)", "v(lo_n)", "i(vdd)", "v(vdd)"]


def levels(kind):
    """The levels of one sweep of benches/model/sweeps.sp, in the order it runs them."""
    with open(os.path.join(model.DECKS, DECK)) as handle:
        text = handle.read()
    found = []
    for tag in re.findall(rf"wrdata sweep_{kind}_([mp]\d+)\.txt", text):
        found.append((-1 if tag[0] == "m" else 1) * float(tag[1:]))
    if len(found) < 2:
        raise MeasureError(f"{DECK} has fewer than two {kind} levels")
    return found


def tag(level):
    return f"m{-level:g}" if level < 0 else f"p{level:g}"


def sweep_table(directory, kind, level):
    return read_table(os.path.join(directory, f"sweep_{kind}_{tag(level)}.txt"), COLUMNS)


def model_outputs(data, params):
    """Output phasors at the 20 MHz offset and the RF at the pins, once the model runs on both paths."""
    model.gains(data, model.model_lo(data, params))
    i_phasor, q_phasor = tran.outputs(data, model.WINDOW)
    return i_phasor, q_phasor, tran.rf_phasor(data, model.F_RF, model.WINDOW)


def run_sweeps(directory, params):
    """Gain of each path against LO power, and output amplitude and P1dB against RF level."""
    model.compile_model(directory)
    model.write_card(directory, params, "meas/curves.py")
    model.ngspice(directory, model.write_deck(directory, DECK))
    lo_rows = []
    for level in levels("lo"):
        i_phasor, q_phasor, rf = model_outputs(sweep_table(directory, "lo", level), params)
        lo_rows.append((level, mixer.gain_db(i_phasor, rf), mixer.gain_db(q_phasor, rf)))
    rf_rows = []
    for level in levels("rf"):
        i_phasor, q_phasor, rf = model_outputs(sweep_table(directory, "rf", level), params)
        rf_rows.append((level, abs(i_phasor), abs(q_phasor), abs(rf)))
    rf_levels = [row[0] for row in rf_rows]
    p1db = tuple(compression_point(rf_levels, [row[index] for row in rf_rows]) for index in (1, 2))
    return lo_rows, rf_rows, p1db


def write_curves(path, lo_rows, rf_rows):
    """Both sweeps as one table: sweep, level_dbm, i, q (gain in dB, or output amplitude in V)."""
    with open(path, "w") as handle:
        handle.write("sweep level_dbm i q\n")
        for level, i_value, q_value in lo_rows:
            handle.write(f"lo_gain_db {level:g} {i_value:.6f} {q_value:.6f}\n")
        for level, i_value, q_value, _ in rf_rows:
            handle.write(f"rf_output_v {level:g} {i_value:.6e} {q_value:.6e}\n")
    return path


def main():
    from .iip3 import fit_sweep

    directory = run_dir()
    params = model.block_fit(directory, lo_fall=True)
    model.ngspice(directory, model.write_deck(directory, "gm3.sp"))
    fit_sweep(directory, params)
    lo_rows, rf_rows, p1db = run_sweeps(directory, params)
    write_curves(os.path.join(directory, "curves.txt"), lo_rows, rf_rows)
    for level, i_gain, q_gain in lo_rows:
        report(f"gain_lo_{tag(level)}_db", min(i_gain, q_gain))
    gains_at = {row[0]: row[1:] for row in lo_rows}
    if 0 not in gains_at or 6 not in gains_at:
        raise MeasureError("the LO sweep has no 0 or no +6 dBm point")
    low, high = params["reference_gains"]
    for index, path in enumerate(model.PATHS):
        report(f"model_lo_delta_{path}_db", gains_at[6][index] - gains_at[0][index])
        report(f"transistor_lo_delta_{path}_db", high[index] - low[index])
    report("fit_v_c", params["v_c"], 5)
    report("p1db_dbm", min(p1db), 2)
    report("fit_gm3", params["gm3"], 6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"curves: {error}")
