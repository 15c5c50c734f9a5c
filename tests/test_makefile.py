"""The Python that the layout target hands to EXTBlock."""

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAKE = shutil.which("make")


def fake_python(folder, name, status):
    """A stand-in that answers every command with `status`, 0 being an import of klayout that works."""
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\nexit {status}\n")
    path.chmod(0o755)
    return str(path)


def dry_layout(tmp_path, path, **variables):
    # from an empty folder, so that no venv of this clone comes first on PATH
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "PYTHON_EXE")}
    env.update(variables, PATH=path)
    command = [MAKE, "--no-print-directory", "-n", "-f", os.path.join(ROOT, "Makefile"), "layout"]
    return subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True)


def test_layout_takes_the_first_python_on_path_with_klayout(tmp_path):
    fake_python(tmp_path / "venv", "python3", 1)
    fake_python(tmp_path / "venv", "python", 1)
    found = fake_python(tmp_path / "eda", "python", 0)
    fake_python(tmp_path / "later", "python3", 0)
    path = os.pathsep.join(str(tmp_path / name) for name in ("venv", "eda", "later"))
    result = dry_layout(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert f"PYTHON_EXE='{found}' magic " in result.stdout


def test_layout_without_a_klayout_python_names_python_exe(tmp_path):
    fake_python(tmp_path / "venv", "python3", 1)
    result = dry_layout(tmp_path, str(tmp_path / "venv"))
    assert result.returncode != 0
    assert "set PYTHON_EXE" in result.stderr
    assert "magic" not in result.stdout


def test_layout_takes_python_exe_as_given(tmp_path):
    fake_python(tmp_path / "eda", "python3", 0)
    result = dry_layout(tmp_path, str(tmp_path / "eda"), PYTHON_EXE="/opt/klayout/bin/python3")
    assert result.returncode == 0, result.stderr
    assert "PYTHON_EXE='/opt/klayout/bin/python3' magic " in result.stdout
