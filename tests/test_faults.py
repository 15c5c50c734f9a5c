"""Each planted bug of tests/faults, applied to a copy, must fail the test that guards against it."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = {
    "held_lo_negated": "tests/test_flicker_bench.py::test_held_bases_sit_at_the_lo_of_their_instant",
    "unknown_source_white": "tests/test_flickermath.py::test_source_of_unknown_kind_fails",
    "frozen_points_unchecked": "tests/test_flicker_bench.py::test_frozen_point_with_a_dead_part_fails",
    "shift_compares_nothing": "tests/test_flicker_bench.py::test_shift_target_runs_both_estimates_and_compares_them",
}


def apply_patch(path, root):
    """Apply a unified diff as patch -p1 would, each hunk's old lines found exactly once."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    target = None
    hunks = []
    for line in lines:
        if line.startswith("+++ b/"):
            target = root / line[len("+++ b/") :].strip()
        elif line.startswith("@@"):
            hunks.append((target, [], []))
        elif hunks and line[:1] in (" ", "-", "+"):
            _, old, new = hunks[-1]
            if line[0] != "+":
                old.append(line[1:])
            if line[0] != "-":
                new.append(line[1:])
    assert hunks, f"{path} holds no hunk"
    for target, old, new in hunks:
        text = target.read_text()
        block = "\n".join(old) + "\n"
        assert text.count(block) == 1, f"{path}: a hunk does not match {target} exactly once"
        target.write_text(text.replace(block, "\n".join(new) + "\n"))


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_is_caught(tmp_path, fault):
    for folder in ("meas", "tests"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path)
    apply_patch(os.path.join(ROOT, "tests", "faults", f"{fault}.patch"), tmp_path)
    # the guard passes on the code as it is, and fails with the fault
    for where, expected in ((ROOT, 0), (str(tmp_path), 1)):
        result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", FAULTS[fault]], cwd=where, capture_output=True, text=True)
        assert result.returncode == expected, result.stdout[-2000:]
