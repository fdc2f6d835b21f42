import os
import shutil
import subprocess
import tomllib
from importlib.metadata import version
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def fake_python(folder, version):
    """An interpreter that reports version and fails every other call."""
    path = folder / "python"
    path.write_text(f'#!/bin/sh\n[ "$1" = -V ] && echo "Python {version}"\nexit 1\n')
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("version", ["3.10.13", "3.14.0"])
def test_install_refuses_an_unsupported_python(tmp_path, version):
    for name in ("pyproject.toml", "constraints.txt"):
        shutil.copy(ROOT / name, tmp_path / name)
    python = fake_python(tmp_path, version)
    result = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-C", str(tmp_path), "install",
                             f"PYTHON3={python}"], capture_output=True, text=True, env={**os.environ, "MAKEFLAGS": ""})
    assert result.returncode != 0
    assert f"embers needs Python 3.11, 3.12 or 3.13, and {python} is Python {version}." in result.stderr
    assert not (tmp_path / "build").exists()


def test_pinned_versions_are_installed():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    pins = project["dependencies"] + project["optional-dependencies"]["test"]
    pins += [line for line in (ROOT / "constraints.txt").read_text().split() if line]
    for pin in pins:
        name, wanted = pin.split("==")
        assert version(name) == wanted, name
