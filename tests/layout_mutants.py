"""Deliberate layout bugs, drawn in a copy of the project, each of which the layout checks must catch."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUGS = os.path.join(ROOT, "tests", "layout_bugs")
CATCHERS = {
    "dummy_on_emitter": "tests/layout_checks.py::test_shorted_devices_sit_on_vss_alone",
    "narrow_rail": "tests/layout_checks.py::test_dc_wire_widths",
    "one_column": "tests/layout_checks.py::test_switch_centroids",
}


def test_every_layout_bug_has_its_test():
    names = sorted(name[: -len(".patch")] for name in os.listdir(BUGS) if name.endswith(".patch"))
    assert names == sorted(CATCHERS)


@pytest.mark.parametrize("bug", sorted(CATCHERS))
def test_layout_bug_is_caught(tmp_path, bug):
    path = os.path.join(BUGS, f"{bug}.patch")
    with open(path) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    skip = shutil.ignore_patterns("__pycache__", "layout_bugs", "mutants", "faults")
    for folder in ("layout", "circuits", "tests"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder, ignore=skip)
    shutil.copy(os.path.join(ROOT, "Makefile"), copy / "Makefile")
    with open(path) as handle:
        applied = subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch"], cwd=copy, stdin=handle, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # the bug must still draw a layout, or the check below would catch nothing but a missing GDS
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    built = subprocess.run(["make", "--no-print-directory", "layout"], cwd=copy, env=env, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]

    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", CATCHERS[bug]]
    result = subprocess.run(command, cwd=copy, env=env, capture_output=True, text=True)
    summary = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else ""
    assert result.returncode == 1 and summary.startswith("1 failed") and "error" not in summary, result.stdout[-3000:]
