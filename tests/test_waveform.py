import os

import pytest

import numpy as np

from meas.waveform import MeasureError, read_table, report

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_reads_vectors_by_either_name():
    data = read_table(case("all_vectors.txt"), ["v(i_n)", "i(vdd)", "i_p"])
    assert list(data["v(i_n)"]) == [1.1, 1.2]
    assert list(data["i(vdd)"]) == [-2e-3, -2e-3]
    assert list(data["i_p"]) == [1.0, 1.0]


def test_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        read_table(case("absent.txt"), [])


def test_missing_column():
    with pytest.raises(MeasureError, match="no column v\\(q_p\\)"):
        read_table(case("all_vectors.txt"), ["v(q_p)"])


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled.txt", "not a number"),
        ("ragged.txt", "fields"),
        ("backwards.txt", "does not increase"),
        ("nan_value.txt", ":3: not a finite number"),
        ("inf_value.txt", ":3: not a finite number"),
    ],
)
def test_broken_tables_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(case(name), ["v(i_p)"])


def test_report_prints_the_figure(capsys):
    report("gain_db", 10.789, 2)
    report("npn_count", 41, 0)
    assert capsys.readouterr().out == "gain_db = 10.79\nnpn_count = 41\n"


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_report_refuses_what_is_not_a_number(capsys, value):
    with pytest.raises(MeasureError, match="not a finite number"):
        report("gain_db", value)
    assert capsys.readouterr().out == ""
