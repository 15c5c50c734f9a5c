import os
import shutil
import subprocess
import sys

import pytest

from meas import slow_ramps
from meas.waveform import MeasureError
from records import CASES, run_folder, values

# The records in tests/cases take 10 samples over the ramp and 50 ns steps for
# 3.5 us after it. The supply current sits at half its running value until
# 300 ns (100 us ramp) or 150 ns (1 ms ramp) past the ramp's end.
CORNERS = ["typical", "slow_hot"]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def copy_records(folder, fast="slow_ramps_100us.txt", slow="slow_ramps_1ms.txt"):
    for case, name in ((fast, "slow_ramps_100us.txt"), (slow, "slow_ramps_1ms.txt")):
        if case is not None:
            shutil.copy(os.path.join(CASES, case), folder / name)


def test_delays_and_device_voltages(tmp_path, monkeypatch, capsys):
    copy_records(run_folder(tmp_path, monkeypatch))
    slow_ramps.main()
    out = capsys.readouterr().out
    assert values(out, "npn_count") == [3]
    assert values(out, "delay_ns") == [300.0, 150.0]
    assert values(out, "idd_settled_ma") == [2.24, 2.24]
    assert values(out, "vce_peak_v") == pytest.approx([1.2, 1.3])
    assert "100 us supply ramp: worst collector-emitter in xq1" in out
    assert "1 ms supply ramp: worst collector-emitter in xq3" in out


def test_dead_circuit_gives_no_delay(tmp_path, monkeypatch, capsys):
    copy_records(run_folder(tmp_path, monkeypatch), slow="slow_ramps_1ms_dead.txt")
    with pytest.raises(MeasureError, match="is not running"):
        slow_ramps.main()
    assert values(capsys.readouterr().out, "delay_ns") == [300.0]


def test_garbled_record_fails(tmp_path, monkeypatch):
    copy_records(run_folder(tmp_path, monkeypatch), slow="slow_ramps_1ms_garbled.txt")
    with pytest.raises(MeasureError, match="slow_ramps_1ms.txt:41: 5 fields, expected 13"):
        slow_ramps.main()


def test_nan_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    copy_records(folder)
    path = folder / "slow_ramps_1ms.txt"
    lines = path.read_text().split("\n")
    fields = lines[30].split()
    fields[7] = "nan"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a finite number"):
        slow_ramps.main()


def test_missing_record_fails(tmp_path, monkeypatch):
    copy_records(run_folder(tmp_path, monkeypatch), slow=None)
    with pytest.raises(MeasureError, match="slow_ramps_1ms.txt: no such file"):
        slow_ramps.main()


def test_ramp_of_another_length_fails(tmp_path, monkeypatch):
    copy_records(run_folder(tmp_path, monkeypatch), slow="slow_ramps_100us.txt")
    with pytest.raises(MeasureError, match="vdd arrives at 0.0001 s, but the ramp ends at 0.001 s"):
        slow_ramps.main()


def test_dead_circuit_exits_non_zero(tmp_path, monkeypatch):
    copy_records(run_folder(tmp_path, monkeypatch), slow="slow_ramps_1ms_dead.txt")
    done = subprocess.run(
        [sys.executable, "-m", "meas.slow_ramps"], cwd=ROOT, capture_output=True, text=True, env=os.environ
    )
    assert done.returncode != 0
    assert done.stderr.startswith("slow_ramps: supply current")


# the page


def passed_run(folder, monkeypatch, capsys):
    """A corner folder as signoff leaves it after a run whose post printed its figures."""
    folder.mkdir(parents=True)
    copy_records(run_folder(folder, monkeypatch))
    slow_ramps.main()
    (folder / "post.log").write_text(capsys.readouterr().out)
    (folder / "run.log").write_text("Transient analysis time = 57.3\n\nTransient analysis time = 413.3\n")
    (folder / "cells.spice").write_text("* mixer_core, extracted by Magic\n.subckt mixer_core vdd vss\n.ends\n")


def failed_run(folder):
    """A corner folder whose deck stopped, with the lines that ngspice -b closes every run with."""
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        "No. of Data Rows : 298\n"
        "doAnalyses: TRAN:  Timestep too small; time = 0.000246391, timestep = 1.25e-18: trouble with xq1\n"
        "\ntran simulation(s) aborted\n"
        "Error: incomplete or empty netlist\n"
        '       or no ".plot", ".print", or ".fourier" lines in batch mode;\n'
        "no simulations run!\n"
    )


def test_page_lists_figures_and_failures(tmp_path, monkeypatch, capsys):
    passed_run(tmp_path / "typical", monkeypatch, capsys)
    failed_run(tmp_path / "slow_hot")
    runs = {}
    for corner in CORNERS:
        try:
            runs[corner] = slow_ramps.corner_run(str(tmp_path / corner))
        except MeasureError as error:
            runs[corner] = str(error)
    attempts = [
        dict(zip(slow_ramps.ATTEMPT_COLUMNS, [str(number), "maxord=1", corner, "81 npn13G2", "passed", "passed", "60", "a"]))
        for number, corner in enumerate(["typical", "slow_hot", "slow_hot"], start=1)
    ]
    options = ["seed=1 reltol=1e-4", "maxord=1"]
    text, failures = slow_ramps.page(CORNERS, runs, options, attempts, "make it", "2026-01-05", "abc1234", 90.0)
    assert failures == [
        "slow_hot: doAnalyses: TRAN:  Timestep too small; time = 0.000246391, timestep = 1.25e-18: trouble with xq1"
        " (attempts at slow_hot: 2, 3)"
    ]
    assert "on 2026-01-05 from commit abc1234" in text
    assert "except the core, which is simulated from its extraction" in text
    assert "   * - typical\n     - 100 us\n     - 300.0\n     - 2.240\n     - 1.200\n     - xq1\n     - 57" in text
    assert "   * - typical\n     - 1 ms\n     - 150.0\n     - 2.240\n     - 1.300\n     - xq3\n     - 413" in text
    assert "   * - slow_hot\n     - 1 ms\n     - failed" in text
    assert "1.300 V, in xq3 on the 1 ms ramp at typical" in text
    assert "1.5 CPU-minutes" in text
    assert "- ``seed=1 reltol=1e-4``\n- ``maxord=1``" in text
    assert f"- {failures[0]}" in text


def test_run_with_short_post_log_is_failed(tmp_path, monkeypatch, capsys):
    passed_run(tmp_path / "typical", monkeypatch, capsys)
    post = tmp_path / "typical" / "post.log"
    post.write_text("".join(post.read_text().splitlines(keepends=True)[:3]) + "slow_ramps: the I path is not running\n")
    with pytest.raises(MeasureError, match="^slow_ramps: the I path is not running$"):
        slow_ramps.corner_run(str(tmp_path / "typical"))


def test_attempts_on_record_are_read():
    rows = slow_ramps.read_attempts()
    assert rows and all(row["corner"] and row["cpu_s"] for row in rows)


def test_page_names_the_commit_that_the_runs_were_made_at(tmp_path):
    with pytest.raises(MeasureError, match="revision.txt is missing"):
        slow_ramps.run_revision(str(tmp_path))
    (tmp_path / "revision.txt").write_text("")
    with pytest.raises(MeasureError, match="is empty"):
        slow_ramps.run_revision(str(tmp_path))
    (tmp_path / "revision.txt").write_text("abc1234\n")
    assert slow_ramps.run_revision(str(tmp_path)) == "abc1234"
