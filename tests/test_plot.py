import numpy as np
import pytest

from meas import plot
from meas.waveform import MeasureError
from records import mixer_columns, write

SCHEMATIC_CORE = "* The cells of bench conversion\n* mixer_core\n.subckt mixer_core vdd vss\n.ends mixer_core\n"
EXTRACTED_CORE = "* The cells of bench conversion\n* mixer_core, extracted by Magic\n.subckt mixer_core vdd vss\n.ends mixer_core\n"


def run_folder(tmp_path, bench, corner, head, cells):
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"{head}\n.temp 27\n")
    (folder / "cells.spice").write_text(cells)
    return folder


@pytest.mark.parametrize(
    "bench, corner, head, cells, title",
    [
        (
            "conversion",
            "typical",
            "* run at tt, 2.5 V, 27 C",
            SCHEMATIC_CORE,
            "conversion_0dbm, conversion bench, typical (tt, 2.5 V, 27 C), schematic",
        ),
        (
            "function",
            "slow_cold",
            "* run at ss, 2.375 V, -20 C",
            EXTRACTED_CORE,
            "conversion_0dbm, function bench, slow_cold (ss, 2.375 V, -20 C), extracted core",
        ),
    ],
)
def test_title_names_the_run(tmp_path, uneven_time, bench, corner, head, cells, title):
    folder = run_folder(tmp_path, bench, corner, head, cells)
    table = folder / "conversion_0dbm.txt"
    write(table, mixer_columns(uneven_time, outputs=(0.03, 0.03j)))
    assert plot.draw(str(table)).axes[0].get_title() == title
    picture = tmp_path / "outputs.png"
    plot.main(str(table), str(picture))
    assert picture.read_bytes()[:4] == b"\x89PNG"


def test_table_outside_a_run_folder_fails(tmp_path, uneven_time):
    table = tmp_path / "conversion_0dbm.txt"
    write(table, mixer_columns(uneven_time))
    with pytest.raises(MeasureError, match="run.sp: no such file"):
        plot.main(str(table), str(tmp_path / "outputs.png"))
    assert not (tmp_path / "outputs.png").exists()


@pytest.mark.parametrize(
    "head, cells, message",
    [
        ("conversion: gain at 0 and +6 dBm LO", SCHEMATIC_CORE, "does not begin with the conditions"),
        ("* run at tt, 2.5 V, 27 C", "* The cells of bench conversion\n", "holds no mixer_core"),
    ],
)
def test_run_folder_that_does_not_say_what_ran_fails(tmp_path, head, cells, message):
    folder = run_folder(tmp_path, "conversion", "typical", head, cells)
    with pytest.raises(MeasureError, match=message):
        plot.run_title(str(folder / "conversion_0dbm.txt"))


def test_garbled_table_fails(tmp_path):
    folder = run_folder(tmp_path, "conversion", "typical", "* run at tt, 2.5 V, 27 C", SCHEMATIC_CORE)
    table = folder / "conversion_0dbm.txt"
    time = np.linspace(0, 150e-9, 101)
    write(table, mixer_columns(time))
    table.write_text(table.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(MeasureError, match="not a number"):
        plot.main(str(table), str(tmp_path / "outputs.png"))
