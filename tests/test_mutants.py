"""Deliberate bugs in the measurements, applied to a copy, each of which its tests must catch."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MUTANTS = os.path.join(ROOT, "tests", "mutants")
CATCHERS = {
    "datasheet_one_lo_state": ["tests/test_datasheet.py::test_conversion_states_read_each_lo_level"],
    "en_idle": ["tests/test_startup.py"],
    "frozen_points_unchecked": ["tests/test_flicker_bench.py::test_frozen_point_with_a_dead_part_fails"],
    "gate_floor": ["tests/test_running.py"],
    "gate_no_loads": ["tests/test_benches.py", "-k", "dead"],
    "held_lo_negated": ["tests/test_flicker_bench.py::test_held_bases_sit_at_the_lo_of_their_instant"],
    "model_alpha_no_drain": ["tests/test_model.py::test_switching_fit_counts_the_drain_current"],
    "model_alpha_range_wide": ["tests/test_model.py::test_switching_fit_refuses_alpha_just_outside_its_range"],
    "model_offset_sign": ["tests/test_model.py::test_block_fit_offset_sign"],
    "model_lower_gain_max": ["tests/test_model.py::test_gain_figures_take_each_path_and_the_lower_gain_in_either_order"],
    "model_shift_range_wide": ["tests/test_switching_fit.py::test_shift_just_outside_its_range_fails"],
    "model_v_s_range_wide": ["tests/test_switching_fit.py::test_v_s_just_outside_its_range_fails"],
    "offset_window_early": ["tests/test_benches.py::test_offset_is_read_after_the_outputs_settle"],
    "plot_fixed_title": ["tests/test_plot.py"],
    "report_nan": ["tests/test_waveform.py"],
    "settle_nan": ["tests/test_settle.py"],
    "shift_compares_nothing": ["tests/test_flicker_bench.py::test_shift_target_runs_both_estimates_and_compares_them"],
    "swap_outputs": ["tests/test_benches.py", "-k", "function or rejection or band or negated"],
    "table_nan": ["tests/test_waveform.py"],
    "unknown_source_white": ["tests/test_flickermath.py::test_source_of_unknown_kind_fails"],
    "worst_min": ["tests/test_stress.py"],
    "worst_skips_nan": ["tests/test_stress.py"],
}


def test_every_mutant_has_its_tests():
    names = sorted(name[: -len(".patch")] for name in os.listdir(MUTANTS) if name.endswith(".patch"))
    assert names == sorted(CATCHERS)


@pytest.mark.parametrize("mutant", sorted(CATCHERS))
def test_mutant_is_caught(tmp_path, mutant):
    path = os.path.join(MUTANTS, f"{mutant}.patch")
    with open(path) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    skip = shutil.ignore_patterns("__pycache__", "mutants", "faults")
    shutil.copytree(os.path.join(ROOT, "meas"), copy / "meas", ignore=skip)
    shutil.copytree(os.path.join(ROOT, "tests"), copy / "tests", ignore=skip)
    shutil.copy(os.path.join(ROOT, "Makefile"), copy / "Makefile")
    with open(path) as handle:
        applied = subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch"], cwd=copy, stdin=handle, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    command = [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *CATCHERS[mutant]]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    # pytest exits 1 only when tests ran and failed; an error in collection is no catch
    summary = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else ""
    assert result.returncode == 1 and "failed" in summary and "error" not in summary, result.stdout[-3000:]
