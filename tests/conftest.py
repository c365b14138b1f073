import multiprocessing
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from inbisfit import kit as kits

CASES = Path(__file__).parent / "cases"


def run_in_worker(function, *arguments):
    """Call a function in a fresh spawned process, which may hold the one libngspice instance of a process."""
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        return pool.submit(function, *arguments).result(timeout=600)


@pytest.fixture
def worker():
    return run_in_worker


@pytest.fixture
def kit(monkeypatch):
    # Register PDK_ROOT and PDK for restoring, because Kit() sets both for the whole process.
    for name in ("PDK_ROOT", "PDK"):
        monkeypatch.setenv(name, os.environ.get(name, ""))
    return kits.Kit()


@pytest.fixture
def cases():
    return CASES


def fresh_run(folder, text, spiceinit=""):
    """Run a deck in a fresh ngspice -b process with one thread, and return its .meas values and its output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "fresh.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "fresh.sp"], cwd=folder, capture_output=True, text=True)
    said = done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", said, re.M)}, said


@pytest.fixture
def fresh():
    return fresh_run
