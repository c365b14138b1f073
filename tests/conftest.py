import multiprocessing
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from inbisfit import kit as kits
from inbisfit.simulate.runner import usable_cores

CASES = Path(__file__).parent / "cases"


# The tests run as `python -m pytest -q -n auto --dist loadgroup` (README, .ci/run): pytest-xdist starts one worker
# process for each core that this process may use, and each worker has its own tmp_path folders and its own run
# cache. Tests that simulate make their pools with at most 2 ngspice processes, so n workers start at most 2 n of
# them on n cores. No test times runs against each other or depends on free cores, so none needs the machine alone.


def pytest_xdist_auto_num_workers(config):
    """The count of workers of -n auto: the cores that this process may use, which taskset or a container may set
    below the machine's count that pytest-xdist takes through psutil where it is installed. None leaves
    PYTEST_XDIST_AUTO_NUM_WORKERS, where it is set, to pytest-xdist."""
    if os.environ.get("PYTEST_XDIST_AUTO_NUM_WORKERS"):
        return None
    return usable_cores()


def pytest_collection_modifyitems(items):
    """Start the tests marked slow(seconds) first, the longest first, so that the short ones fill the end of each
    pytest-xdist worker, which takes the tests in this order."""
    def seconds(item):
        slow = item.get_closest_marker("slow")
        return (slow.args[0] if slow.args else 5) if slow else 0
    items.sort(key=lambda item: -seconds(item))


@pytest.fixture(scope="session", autouse=True)
def run_cache(tmp_path_factory):
    """The run cache of this test process: INBISFIT_CACHE/gw0 and so on for each pytest-xdist worker (main without
    xdist), or a folder below the process's tmp_path folders when INBISFIT_CACHE is not set, never ~/.cache."""
    named = os.environ.get("INBISFIT_CACHE")
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    folder = Path(named) / worker if named else tmp_path_factory.mktemp("cache")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("INBISFIT_CACHE", str(folder))
        yield folder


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
