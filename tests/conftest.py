# ------------------------------------------------------------
# conftest.py  Shared fixtures for the extractor tests
# ------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# let a bare `pytest tests` import the measure package too
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def case_dir(request) -> Path:
    """A clean folder under tests/cases named after the test."""
    module = Path(request.node.fspath).stem.removeprefix("test_")
    name = re.sub(r"[^A-Za-z0-9_.-]+", "_", request.node.name).strip("_")
    folder = CASES / module / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def _write_table(path: Path, names: list[str], columns: list) -> Path:
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    data = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def write_table():
    return _write_table


def _run_module(module: str, *arguments, folder_env: Path | None = None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder_env is not None:
        environment["SIGNOFF_DIR"] = str(folder_env)
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


@pytest.fixture
def run_module():
    return _run_module


def _parse_figures(text: str) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def parse_figures():
    return _parse_figures


@pytest.fixture
def ngspice(case_dir):
    """Run a deck in the case folder with ngspice in batch mode; a missing ngspice fails."""
    program = shutil.which("ngspice")
    assert program, "ngspice not found on PATH"

    def run(deck_text: str, name: str = "deck.cir") -> Path:
        deck = case_dir / name
        deck.write_text(deck_text)
        (case_dir / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run([program, "-b", name], cwd=case_dir, capture_output=True,
                                text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        return case_dir

    return run
