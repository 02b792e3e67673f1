"""Verilator builds of the unit benches of the models."""

import os
import shutil
import subprocess

import pytest


def build(folder, top, sources, waivers=()):
    """A --binary --timing -Wall --assert build of top; returns the executable's path."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    result = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wall", "--assert", *waivers,
         "--top-module", top, "-Mdir", str(folder / "obj"), "-o", f"../{top}"]
        + [str(source) for source in sources],
        capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return folder / top
