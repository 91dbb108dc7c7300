from __future__ import annotations

import itertools
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ulvane import session

ROOT = Path(__file__).resolve().parents[1]


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice or another tool for real (seconds to a minute)")


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """A function that extracts CELLS with signoff, each once a session (a worker's under xdist), in one run, and
    returns the folder of their netlists, CELL.spice."""
    folder = tmp_path_factory.mktemp("extracted")
    done: set[str] = set()
    runs = itertools.count(1)

    def extract(*cells: str) -> Path:
        for tool in ("signoff", "ngspice"):
            assert shutil.which(tool), f"{tool} is not on PATH"
        assert cells, "no cell named"
        todo = [cell for cell in dict.fromkeys(cells) if cell not in done]
        if todo:
            log = folder / f"log{next(runs)}"
            run = subprocess.run(["signoff", "extract", "signoff/ulvane.toml", *todo, "--to", str(folder / "x"),
                                  "--out", str(log)], cwd=ROOT, capture_output=True, text=True, timeout=600)
            assert run.returncode == 0, run.stdout + run.stderr
        for cell in todo:
            assert (folder / "x" / f"{cell}.spice").is_file(), f"signoff extract wrote no {cell}.spice"
            done.add(cell)
        return folder / "x"
    return extract


@pytest.fixture(scope="session")
def models(tmp_path_factory):
    """A function that writes a corner's section of the kit's model library, once a session (a worker's under
    xdist), and returns the file."""
    folder = tmp_path_factory.mktemp("models")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    written: dict[str, Path] = {}

    def section(corner_name: str) -> Path:
        if corner_name not in written:
            written[corner_name] = session.models(session.corner_named(corner_name), pdk_root, folder)
        return written[corner_name]
    return section
