import hashlib
import io
import json
import multiprocessing
import os
import re
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from .ngspice import Ngspice, NgspiceError, library_path

DECKS = Path(__file__).parent / "decks"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(?:\s+(\S+))?", re.I)
FILE = re.compile(r"\bfile\s*=\s*(\"[^\"]+\"|'[^']+'|[^\s)]+)", re.I)


class SimulationError(RuntimeError):
    pass


class FolderError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One analysis at a complete alter state: every source value and the temperature."""

    sources: tuple
    temperature: float
    analysis: str
    names: tuple

    def lines(self):
        return ([f"alter {name} dc={float(value)!r}" for name, value in self.sources]
                + [f"option temp={float(self.temperature)!r}"])


@dataclass
class Job:
    """A deck loaded once, then altered and run for each of its runs."""

    title: str
    deck: str
    runs: list = field(default_factory=list)


def deck(name, **values):
    return Template((DECKS / f"{name}.sp").read_text()).substitute(values)


def _reference(line):
    """The span of the file name that a line pulls in, or None. A .lib line with one word opens a section
    and pulls in nothing."""
    match = INCLUDE.match(line)
    if not match or match.group(1).lower() == "lib" and not match.group(3):
        return None
    return match.span(2)


def _resolve(word, folder):
    name = os.path.expandvars(word.strip("\"'"))
    path = Path(name)
    return path if path.is_absolute() else folder / path


def _spans(line):
    if line.lstrip().startswith("*"):
        return []
    span = _reference(line)
    return ([span] if span else []) + [match.span(1) for match in FILE.finditer(line)]


def _named(text, folder, stack, memo, deck=False):
    """The text with each file name that it gives replaced by the digest of the file named, and the
    highest level of the stack that those digests name."""
    lines = []
    reach = len(stack)
    for line in text.splitlines(keepends=True):
        for start, end in sorted(_spans(line), reverse=True):
            word = line[start:end]
            if deck and not Path(os.path.expandvars(word.strip("\"'"))).is_absolute():
                raise SimulationError(f"the deck includes {word} by a relative path")
            digest, level = _file_digest(_resolve(word, folder), stack, memo)
            reach = min(reach, level)
            line = line[:start] + digest + line[end:]
        lines.append(line)
    return "".join(lines), reach


def _file_digest(path, stack, memo):
    # A file that pulls in one of the files that pull it in, such as a library opening a section of
    # itself, names it by how many levels up it stands, which no folder changes.
    if path in memo:
        return memo[path], len(stack)
    if path in stack:
        level = stack.index(path)
        return f"<up {len(stack) - level}>", level
    if not path.is_file():
        raise SimulationError(f"the deck includes {path}, which is missing")
    named, reach = _named(path.read_bytes().decode("latin-1"), path.parent, [*stack, path], memo)
    digest = hashlib.sha256(named.encode("latin-1")).hexdigest()
    # keep digests that name nothing above the file
    if reach >= len(stack):
        memo[path] = digest
    return digest, reach


def deck_digest(text, folder):
    """Digest of the deck text with each file that it names through .include, .lib or file= replaced by the
    digest of that file's bytes, taken the same way. The same run made in another folder has the same digest.
    """
    named, _ = _named(text, Path(folder), [], {}, deck=True)
    return hashlib.sha256(named.encode()).hexdigest()


def environment_digest(spiceinit, osdi_files, version, library=None):
    """Digest of the ngspice version and of the bytes of the .spiceinit, the OSDI files it loads and the
    shared library. No path enters it."""
    digest = hashlib.sha256(version.encode())
    for path in [Path(spiceinit), *map(Path, osdi_files), *([Path(library)] if library else [])]:
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def run_key(deck_key, environment_key, run):
    state = {"sources": [[name, float(value)] for name, value in run.sources],
             "temperature": float(run.temperature), "analysis": run.analysis,
             "names": list(run.names)}
    text = json.dumps([deck_key, environment_key, state], sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


class Cache:
    """Compressed numpy archives of run vectors, keyed by run_key. A garbled entry is dropped and rerun."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.hits = 0
        self.misses = 0

    def path(self, key):
        return self.folder / key[:2] / f"{key}.npz"

    def get(self, key, names=()):
        path = self.path(key)
        if not path.is_file():
            self.misses += 1
            return None
        try:
            with np.load(path, allow_pickle=False) as archive:
                if str(archive["__key__"]) != key:
                    raise ValueError("key mismatch")
                vectors = {name: archive[name] for name in archive.files if name != "__key__"}
            if not {name.lower() for name in names} <= set(vectors):
                raise ValueError("vector missing")
        except Exception:
            path.unlink(missing_ok=True)
            self.misses += 1
            return None
        self.hits += 1
        return vectors

    def put(self, key, vectors):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        buffer = io.BytesIO()
        np.savez_compressed(buffer, __key__=np.array(key), **vectors)
        partial = path.with_suffix(f".{os.getpid()}.part")
        partial.write_bytes(buffer.getvalue())
        partial.replace(path)


def cache_folder():
    named = os.environ.get("INBISFIT_CACHE")
    if named:
        return Path(named)
    home = os.environ.get("HOME") or "."
    return Path(home) / ".cache" / "inbisfit"


def prepare_folder(folder, role):
    """Create a folder if need be and prove that a file can be written in it, or fail naming it by its role."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise FolderError(f"the {role} {folder} is not a folder")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=folder, prefix=".probe"):
            pass
    except OSError as error:
        raise FolderError(f"the {role} {folder} can't be used: {error.strerror or error}") from None
    return folder


def prepare_cache(folder):
    return prepare_folder(folder, "run cache")


_worker = {}


def _start(folder, spiceinit, osdi_files, cache, kit_root):
    # The kit's .spiceinit names its OSDI files through $PDK_ROOT and $PDK, whatever the machine default.
    os.environ["PDK_ROOT"], os.environ["PDK"] = str(Path(kit_root).parent), Path(kit_root).name
    # Keep a failure for the first job to raise, since one raised here only breaks the pool without its cause.
    try:
        engine = Ngspice(Path(folder) / f"worker{os.getpid()}", spiceinit)
        version = engine.version()
        _worker.update(engine=engine, cache=Cache(cache), version=version,
                       environment=environment_digest(spiceinit, osdi_files, version, library_path()))
    except Exception as error:
        _worker["error"] = error


def worker_engine():
    """The ngspice engine of this worker process and its version, or the error that the worker's start kept."""
    if "error" in _worker:
        raise _worker["error"]
    return _worker["engine"], _worker["version"]


def _execute(job):
    engine, _ = worker_engine()
    cache = _worker["cache"]
    deck_key = deck_digest(job.deck, engine.folder)
    hits, misses = cache.hits, cache.misses
    results = []
    loaded = False
    for run in job.runs:
        key = run_key(deck_key, _worker["environment"], run)
        vectors = cache.get(key, run.names)
        if vectors is None:
            try:
                if not loaded:
                    engine.load(job.deck)
                    loaded = True
                for line in run.lines():
                    engine.checked(line)
                vectors = engine.run(run.analysis, run.names)
            except NgspiceError as error:
                raise SimulationError(f"{job.title}: {run.analysis} at {dict(run.sources)}, "
                                      f"{run.temperature} C failed: {error}") from None
            engine.forget()
            cache.put(key, vectors)
        results.append(vectors)
    return results, cache.hits - hits, cache.misses - misses, _worker["version"]


def usable_cores():
    """The cores that this process may run on, which taskset or a container may set below the machine's count."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def _measured(execute, job):
    """execute(job) and the CPU time that the worker spent on it, ngspice included, which runs in the worker's own
    thread."""
    start = time.process_time()
    result = execute(job)
    return result, time.process_time() - start


class Pool:
    """Worker processes, each with one libngspice instance in a run folder of its own."""

    def __init__(self, kit, folder, jobs=None, cache=None):
        self.jobs = jobs if jobs is not None else usable_cores()
        if self.jobs < 1:
            raise ValueError(f"a pool of {self.jobs} workers")
        self.folder = Path(folder)
        self.cache = prepare_cache(cache if cache else cache_folder())
        self.kit = kit
        self.hits = 0
        self.misses = 0
        self.seconds = 0.0
        self.job_seconds = []
        self.engine_version = None

    def map(self, jobs, progress=None, execute=_execute):
        """Run each job in a worker and return the results in the order of the jobs.

        execute is a module-level function of one job that works with the worker's engine and returns the
        job's results, its cache hits and misses and the engine version. The default runs the job through the
        cache. The diode study and the cost benchmark pass their own. The CPU time of each job is kept in
        job_seconds, in the order of the jobs, and added to seconds. Progress is printed as jobs finish, with the
        count done and left.
        """
        jobs = list(jobs)
        context = multiprocessing.get_context("spawn")
        arguments = (str(self.folder), str(self.kit.spiceinit), [str(path) for path in self.kit.osdi_files()],
                     str(self.cache), str(self.kit.root))
        results = [None] * len(jobs)
        self.job_seconds = [0.0] * len(jobs)
        try:
            with ProcessPoolExecutor(max_workers=min(self.jobs, len(jobs)) or 1, mp_context=context,
                                     initializer=_start, initargs=arguments) as pool:
                futures = {pool.submit(_measured, execute, job): index for index, job in enumerate(jobs)}
                done = 0
                try:
                    for future in as_completed(futures):
                        index = futures[future]
                        (results[index], hits, misses, self.engine_version), seconds = future.result()
                        self.hits += hits
                        self.misses += misses
                        self.job_seconds[index] = seconds
                        self.seconds += seconds
                        done += 1
                        if progress:
                            print(f"  {done}/{len(jobs)} done, {len(jobs) - done} left: {jobs[index].title}",
                                  file=sys.stderr)
                except BaseException:
                    # Drop the jobs not yet started, because the map fails anyway. Finished runs stay in the cache.
                    pool.shutdown(cancel_futures=True)
                    raise
        except BrokenProcessPool as error:
            raise SimulationError(f"an ngspice worker process ended abruptly: {error}") from None
        return results
