from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice or another tool for real (seconds to a minute)")


@pytest.fixture
def extracted(tmp_path):
    """A function that extracts CELL afresh with signoff and returns its netlist's path."""
    def extract(cell: str) -> Path:
        for tool in ("signoff", "ngspice"):
            assert shutil.which(tool), f"{tool} is not on PATH"
        done = subprocess.run(["signoff", "extract", "signoff/ulvane.toml", cell, "--to", str(tmp_path / "x"),
                               "--out", str(tmp_path / "log")], cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path / "x" / f"{cell}.spice"
    return extract
