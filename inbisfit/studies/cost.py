import contextlib
import io
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import build as builds, kit as kits
from ..simulate import measure, runner
from ..simulate.ngspice import BENIGN, FAILURE, NgspiceError
from ..simulate.runner import Pool, SimulationError

CELL = "sg13g2_IOPadOut16mA"
COLUMN = "typ"
REPEATS = 3
CORES = 2
# surrogate training job per corner
TRAINING_CONDITIONS = 9
RATIO_GOAL = 3.0
SLOWDOWN_GOAL = 1.5
# A fresh run that takes more processor time than this share of its wall time ran more than one thread.
THREAD_SHARE = 1.2
KINDS = ("I-V", "V-t")
START_DECK = "fresh start\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nwrite start.raw\n.endc\n.end\n"
SUMMARY = re.compile(r": (\d+) runs simulated, (\d+) from the cache$", re.M)


class CostError(RuntimeError):
    pass


@dataclass(frozen=True)
class Timing:
    """The seconds that one job took in a worker: the load, each run, and the span of both on the system clock."""

    worker: int
    load: float
    runs: tuple
    start: float
    end: float

    @property
    def busy(self):
        return self.load + sum(self.runs)

    @property
    def per_run(self):
        return sum(self.runs) / len(self.runs)


@dataclass(frozen=True)
class Verdict:
    name: str
    value: float
    sense: str
    bound: float

    @property
    def met(self):
        return self.value >= self.bound if self.sense == "at least" else self.value <= self.bound

    def line(self):
        state = "met" if self.met else "missed"
        return f"goal {state}: {self.name} = {self.value:.3f}, goal {self.sense} {self.bound:g}"


GOALS = (
    ("I-V ratio fresh / loop with load", "at least", RATIO_GOAL),
    ("V-t ratio fresh / loop with load", "at least", RATIO_GOAL),
    ("pair worker 1 / single", "at most", SLOWDOWN_GOAL),
    ("pair worker 2 / single", "at most", SLOWDOWN_GOAL),
)


def judge(figures):
    """A verdict on each goal from the figures, which map names to values. A goal without a finite figure fails."""
    verdicts = []
    for name, sense, bound in GOALS:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CostError(f"no figure {name} to judge")
        verdicts.append(Verdict(name, float(value), sense, bound))
    return verdicts


def misses(figures):
    return [verdict for verdict in judge(figures) if not verdict.met]


def worst(values):
    """The index and value of the largest of the values."""
    index = max(range(len(values)), key=lambda position: values[position])
    return index, values[index]


def pin(cores=CORES):
    """Pin this process to the first cores of its affinity set and return the set it had."""
    had = sorted(os.sched_getaffinity(0))
    if len(had) < cores:
        raise CostError(f"the benchmark needs {cores} cores, and this process may use only {len(had)}")
    os.sched_setaffinity(0, had[:cores])
    return had


def fresh_folder(kit, folder):
    """A run folder for fresh ngspice processes, with the kit's .spiceinit set to one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = kit.spiceinit.read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
    return folder


def fresh_deck(text, run, raw=None):
    """The deck with a .control block that applies the run's state and, with a raw file, runs the analysis and
    writes the raw file. Without one it quits after the state, since batch mode fails a deck that ran nothing."""
    control = [".control", *run.lines()]
    control += [run.analysis, f"write {raw}"] if raw else ["quit"]
    control.append(".endc")
    lines = text.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise CostError("the deck does not end with .end")
    return "\n".join(lines[:-1] + control + [".end"]) + "\n"


def _plain(name):
    name = name.lower()
    voltage = re.fullmatch(r"v\((.+)\)", name)
    if voltage:
        return voltage.group(1)
    current = re.fullmatch(r"i\((.+)\)", name)
    return f"{current.group(1)}#branch" if current else name


def raw_points(path, names):
    """The number of points in an ngspice raw file that holds every named vector. A missing, empty or short file
    fails."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"ngspice wrote no raw file {path.name}")
    data = path.read_bytes()
    marker = re.search(rb"^(Binary|Values):\n", data, re.M)
    if not marker:
        raise CostError(f"the raw file {path.name} is empty or has no data section")
    header = data[:marker.start()].decode("latin-1")
    fields = dict(re.findall(r"^([A-Za-z. ]+):[ \t]*(.*)$", header, re.M))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CostError(f"the raw file {path.name} gives no number of variables or points") from None
    listed = header.partition("\nVariables:\n")[2]
    variables = re.findall(r"^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", listed, re.M)
    missing = {_plain(name) for name in names} - {_plain(name) for name in variables}
    if len(variables) != count:
        raise CostError(f"the raw file {path.name} gives {count} variables and lists {len(variables)}")
    if missing:
        raise CostError(f"the raw file {path.name} lacks the vectors {', '.join(sorted(missing))}")
    width = 16 if "complex" in fields.get("Flags", "") else 8
    if points < 1 or marker.group(1) == b"Binary" and len(data) - marker.end() < points * count * width:
        raise CostError(f"the raw file {path.name} holds {points} points in {len(data) - marker.end()} bytes")
    return points


def fresh(kit, text, folder, names=None, name="fresh"):
    """Run a deck in a fresh ngspice process in the folder and return its wall seconds.

    With names, the deck must write name.raw with those vectors."""
    program = shutil.which("ngspice")
    if not program:
        raise CostError("ngspice is not on PATH")
    folder = Path(folder)
    deck, raw = folder / f"{name}.sp", folder / f"{name}.raw"
    deck.write_text(text)
    raw.unlink(missing_ok=True)
    environment = {**os.environ, "PDK_ROOT": str(kit.root.parent), "PDK": kit.root.name}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    done = subprocess.run([program, "-b", deck.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    said = done.stdout.splitlines()
    bad = [line for line in said if FAILURE.search(line) and not BENIGN.search(line)]
    if done.returncode != 0 or bad:
        told = "\n".join((bad or said)[-20:])
        raise CostError(f"the fresh ngspice run of {deck} failed with exit status {done.returncode}:\n{told}")
    if names is not None:
        raw_points(raw, names)
    processor = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    if processor > THREAD_SHARE * wall:
        raise CostError(f"the fresh ngspice run of {deck} took {processor:.2f} s of processor time in "
                        f"{wall:.2f} s, so it ran more than one thread")
    return wall


def timed(job):
    """Time the load and each run of a job with the worker's engine, bypassing the cache."""
    engine, version = runner.worker_engine()
    start = time.clock_gettime(time.CLOCK_MONOTONIC)
    try:
        begin = time.perf_counter()
        engine.load(job.deck)
        load = time.perf_counter() - begin
        runs = []
        for run in job.runs:
            begin = time.perf_counter()
            for line in run.lines():
                engine.checked(line)
            vectors = engine.run(run.analysis, run.names)
            runs.append(time.perf_counter() - begin)
            if min(vector.size for vector in vectors.values()) < 3:
                raise NgspiceError(f"'{run.analysis}' made fewer than 3 points")
            engine.forget()
    except NgspiceError as error:
        raise SimulationError(f"{job.title}: {error}") from None
    end = time.clock_gettime(time.CLOCK_MONOTONIC)
    return Timing(os.getpid(), load, tuple(runs), start, end), 0, 0, version


def fresh_version():
    program = shutil.which("ngspice")
    if not program:
        raise CostError("ngspice is not on PATH")
    done = subprocess.run([program, "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          errors="replace")
    match = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if done.returncode != 0 or not match:
        raise CostError("ngspice -v printed no version")
    return match.group(0)


def training_name(label, size):
    return (f"{label} ratio fresh / loop with load over {TRAINING_CONDITIONS * size} runs of "
            f"{TRAINING_CONDITIONS} conditions, computed")


def kind_figures(label, size, fresh_runs, bare, start, timings):
    """The figures of one kind. fresh_runs holds the mean fresh seconds per run of each repeat, bare the fresh
    seconds without analysis and timings the loop's Timing of each repeat. Each figure is a median over the
    repeats."""
    fresh_run = statistics.median(fresh_runs)
    fresh_bare = statistics.median(bare)
    loop_run = statistics.median(timing.per_run for timing in timings)
    load = statistics.median(timing.load for timing in timings)
    shared = loop_run + load / size
    training = loop_run + load / (size * TRAINING_CONDITIONS)
    return {
        f"{label} runs per job": size,
        f"{label} fresh seconds per run": fresh_run,
        f"{label} fresh seconds without analysis": fresh_bare,
        f"{label} loop load seconds": load,
        f"{label} loop seconds per run": loop_run,
        f"{label} loop seconds per run with load": shared,
        f"{label} ratio fresh / loop with load": fresh_run / shared,
        training_name(label, size): fresh_run / training,
        f"{label} ratio fresh / loop without load": fresh_run / loop_run,
        f"{label} share of the fresh run without analysis": fresh_bare / fresh_run,
        f"{label} share of the fresh run in the process start": start / fresh_run,
    }


def pair_figures(single, pairs):
    """Figures of two workers at once against one alone. single holds Timings of the job alone, pairs holds
    the two Timings of each repeat, in the order of the jobs. Two workers whose busy spans overlap for less than
    half the shorter span did not run at once, and fail."""
    for first, second in pairs:
        if first.worker == second.worker:
            raise CostError("the two jobs of a pair ran in one worker")
        overlap = min(first.end, second.end) - max(first.start, second.start)
        if overlap < 0.5 * min(first.end - first.start, second.end - second.start):
            raise CostError(f"the two workers of a pair overlapped for only {max(overlap, 0.0):.2f} s")
    alone = statistics.median(timing.per_run for timing in single)
    workers = [statistics.median(pair[index].per_run for pair in pairs) for index in range(2)]
    slowdowns = [seconds / alone for seconds in workers]
    index, slowest = worst(slowdowns)
    wall = statistics.median(max(pair[0].end, pair[1].end) - min(pair[0].start, pair[1].start) for pair in pairs)
    busy = statistics.median(pair[0].busy + pair[1].busy for pair in pairs)
    return {
        "pair single seconds per run": alone,
        "pair worker 1 seconds per run": workers[0],
        "pair worker 2 seconds per run": workers[1],
        "pair worker 1 / single": slowdowns[0],
        "pair worker 2 / single": slowdowns[1],
        "pair worst worker": index + 1,
        "pair worst / single": slowest,
        "pair wall seconds": wall,
        "pair busy seconds of both workers": busy,
        "pair wall / busy of both workers": wall / busy,
    }


def _built(out, cache):
    said = io.StringIO()
    start = time.perf_counter()
    with contextlib.redirect_stderr(said):
        builds.build(CELL, out, jobs=CORES, cache=cache, progress=False, training=False)
    seconds = time.perf_counter() - start
    match = SUMMARY.search(said.getvalue())
    if not match:
        raise CostError(f"the build printed no count of runs:\n{said.getvalue()[-2000:]}")
    return seconds, int(match.group(1)), int(match.group(2))


def cache_figures(folder):
    """Build the cell twice with one cache that starts empty."""
    cache = Path(folder) / "build-cache"
    shutil.rmtree(cache, ignore_errors=True)
    cold, simulated, served = _built(Path(folder) / "build", cache)
    if simulated == 0 or served != 0:
        raise CostError(f"the cold build simulated {simulated} runs and took {served} from a new cache")
    warm, again, kept = _built(Path(folder) / "build", cache)
    if again != 0 or kept != simulated:
        raise CostError(f"the warm build simulated {again} runs and took {kept} of {simulated} from the cache")
    return {
        "cache runs": simulated,
        "cache cold build seconds": cold,
        "cache warm build seconds": warm,
        "cache ratio cold / warm": cold / warm,
    }


def measure_cost(folder, cores):
    kit = kits.Kit()
    cell = kits.cell(CELL)
    condition = kits.column_conditions()[COLUMN]
    folder = Path(folder).resolve()
    text = measure.libraries(kit, condition.process, folder / "run")
    jobs = {
        "I-V": measure.dc_job(cell, condition.process, [condition], text, kit.netlist),
        "V-t": measure.tran_job(cell, condition.process, [condition], text, kit.netlist),
    }
    version = fresh_version()
    place = fresh_folder(kit, folder / "fresh")
    starts, pairs = [], []
    fresh_runs, bare, loops = ({label: [] for label in jobs} for _ in range(3))

    # Repeat every part in turn, so that a change in the load on the machine reaches each part alike.
    for _ in range(REPEATS):
        # fresh processes
        starts.append(fresh(kit, START_DECK, place, ("v(a)",), "start"))
        for label, job in jobs.items():
            bare[label].append(fresh(kit, fresh_deck(job.deck, job.runs[0]), place, name="bare"))
            fresh_runs[label].append(statistics.mean(
                fresh(kit, fresh_deck(job.deck, run, "run.raw"), place, run.names, "run") for run in job.runs))

        # alter loop in one worker
        pool = Pool(kit, folder / "loop", jobs=1, cache=folder / "pool-cache")
        for label, timing in zip(jobs, pool.map(list(jobs.values()), execute=timed)):
            loops[label].append(timing)
        if pool.engine_version != version:
            raise CostError(f"libngspice is {pool.engine_version} and the ngspice program {version}")

        # two workers at once
        two = Pool(kit, folder / "pair", jobs=2, cache=folder / "pool-cache")
        pairs.append(two.map([jobs["V-t"], jobs["V-t"]], execute=timed))

    start = statistics.median(starts)
    figures = {"machine cores": os.cpu_count(), "cores used": ", ".join(map(str, cores)),
               "ngspice version": version.removeprefix("ngspice-"), "repeats": REPEATS,
               "fresh start seconds": start}
    for label, job in jobs.items():
        figures.update(kind_figures(label, len(job.runs), fresh_runs[label], bare[label], start, loops[label]))
    figures.update(pair_figures(loops["V-t"], pairs))
    figures.update(cache_figures(folder))
    return figures, condition


def _number(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}"


def report(figures, condition):
    """The lines of the report: each figure, a table of the two kinds and the verdict on each goal."""
    lines = [f"simulation cost of {CELL} at {COLUMN}: {condition.process}, iovdd {condition.iovdd:g} V, "
             f"vdd {condition.vdd:g} V, {condition.temperature:g} C", ""]
    lines += [f"{name} = {_number(value)}" for name, value in figures.items()]
    heads = ("kind", "runs", "fresh s/run", "loop s/run", "load s", "ratio",
             f"ratio {TRAINING_CONDITIONS} conditions", "ratio without load")
    rows = [heads]
    for label in KINDS:
        size = figures[f"{label} runs per job"]
        names = [f"{label} {name}" for name in ("fresh seconds per run", "loop seconds per run",
                                                "loop load seconds", "ratio fresh / loop with load")]
        names += [training_name(label, size), f"{label} ratio fresh / loop without load"]
        rows.append((label, str(size), *(_number(figures[name]) for name in names)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(heads))]
    lines.append("")
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append("")
    lines += [verdict.line() for verdict in judge(figures)]
    return lines


def benchmark(folder):
    """Measure the cost of simulation on two cores and return the lines of the report and the goals missed."""
    had = pin()
    try:
        figures, condition = measure_cost(folder, sorted(os.sched_getaffinity(0)))
        return report(figures, condition), misses(figures)
    except CostError:
        raise
    except Exception as error:
        raise CostError(f"the cost benchmark failed: {error}") from error
    finally:
        os.sched_setaffinity(0, had)
