from dataclasses import dataclass, field

import numpy as np

from ..kit import SWEEP_MARGIN, core_supply, ports
from ..verify import waveform
from .runner import Job, Run, deck

SWEEP_STEP = 0.025
EDGE_MIDDLE = 1.0e-9
EDGE_LENGTH = 0.1e-9
LEAD = 0.5e-9
TRANSIENT_STEP = 10e-12
MOVEMENT_SPAN = 200e-12
MOVEMENT_LIMIT = 1e-3
KINDS = ("capture", "line", "playback", "load", "path")
AC_BAND = (1e6, 1e9)
FIXTURE = 50.0
TRANSFER_STEP = 1e-3


# Write every deck at the typ supplies, so that a run's cache key does not depend on the other conditions of its job.
# Each run alters every source to its own value.
DECK_SUPPLIES = {"vdd": core_supply(3.3), "iovdd": 3.3}


class MeasurementError(RuntimeError):
    pass


@dataclass
class Sweep:
    voltage: np.ndarray
    current: np.ndarray


@dataclass
class Capture:
    time: np.ndarray
    voltage: np.ndarray
    r_fixture: float
    v_fixture: float


@dataclass
class Transfer:
    """p2c against the pad voltage in one direction of a DC sweep, in the order of the sweep."""

    voltage: np.ndarray
    p2c: np.ndarray
    vdd: float


@dataclass
class Raw:
    """What the benches measured at one condition, before extraction."""

    condition: object
    sweeps: dict = field(default_factory=dict)
    captures: dict = field(default_factory=dict)
    c_comp: dict = field(default_factory=dict)
    transfers: dict = field(default_factory=dict)


def libraries(kit, process, folder, header=None, netlist=None, transit_time=0.0):
    """Deck lines ahead of the circuit: the diode copy first, then the corner sections and the netlist.

    The kit's rppd resistors take their bulk from sub!, which ngspice keeps local to each subcircuit
    instance unless it is global. Declare it global and tie it to ground, or the input level shifter's
    secondary protection floats and the operating point is singular.
    """
    lines = [".global sub!", f".include {kit.diode_copy(folder, transit_time)}"]
    lines += [f".include {header}"] if header else kit.corner_lines(process)
    lines += [f".include {netlist or kit.netlist}", "vsubstrate sub! 0 0"]
    return "\n".join(lines)


def states(cell):
    """The DC states of a cell as (name, c2p high, enabled)."""
    if not cell.output:
        return [("disabled", False, False)]
    driven = [("low", False, True), ("high", True, True)]
    return driven + [("disabled", False, False)] if cell.enable else driven


def sweep_range(iovdd):
    return -SWEEP_MARGIN, iovdd + SWEEP_MARGIN


def cell_values(cell, netlist):
    names = ports(netlist, cell.name)
    return {"ports": " ".join(names), "cell": cell.name, "p2c_load": "cp2c p2c 0 10f" if "p2c" in names else ""}


def source_values(condition, **values):
    base = {"vvdd": condition.vdd, "viovdd": condition.iovdd}
    return tuple(sorted({**base, **values}.items()))


def dc_job(cell, process, conditions, libraries_text, netlist, offset=0.0):
    text = deck("dc", libraries=libraries_text, **DECK_SUPPLIES,
                **cell_values(cell, netlist))
    job = Job(f"{cell.name} {process} I-V", text)
    for condition in conditions:
        low, high = sweep_range(condition.iovdd)
        for name, c2p, enabled in states(cell):
            sources = source_values(condition, vc2p=condition.vdd if c2p else 0.0,
                                    ven=condition.vdd if enabled else 0.0, vpad=0.0)
            analysis = f"dc vpad {low + offset:.6g} {high + offset:.6g} {SWEEP_STEP:g}"
            job.runs.append(Run(sources, condition.temperature, analysis, ("v-sweep", "vpad#branch")))
    return job


def window(cell, kind):
    """The window of one kind of transient of the cell after the start of the waveform tables, in seconds. The
    open line and the playback loads share the window of the open line's staircase."""
    if kind not in KINDS:
        raise MeasurementError(f"no transient of kind {kind}: the kinds are {', '.join(KINDS)}")
    steps = {"capture": cell.capture_steps, "load": cell.load_steps, "path": cell.path_steps}.get(kind, cell.line_steps)
    if not steps:
        raise MeasurementError(f"{cell.name} has no {kind} window")
    return steps * TRANSIENT_STEP


def stop_time(cell, kind):
    """The end of a transient of the cell in deck time, its window after the start of the waveform tables."""
    return EDGE_MIDDLE - LEAD + window(cell, kind)


def analysis(cell, kind, maximum_step=None):
    """The transient line of one kind of run of the cell, with the cell's own maximum step for its captures."""
    maximum_step = maximum_step or (cell.capture_maximum_step if kind == "capture" else None)
    line = f"tran {TRANSIENT_STEP:g} {stop_time(cell, kind):.6g}"
    return f"{line} 0 {maximum_step:g}" if maximum_step else line


def movement(time, voltage):
    """How far the waveform moves over the last MOVEMENT_SPAN of its run, as a share of its swing from its first
    value to its last."""
    try:
        time, voltage = waveform.checked(time, voltage)
    except waveform.FigureError as error:
        raise MeasurementError(f"a waveform to judge for movement is garbled: {error}") from None
    if time[-1] - time[0] < MOVEMENT_SPAN:
        raise MeasurementError(f"a waveform to judge for movement is shorter than {MOVEMENT_SPAN * 1e12:g} ps")
    swing = abs(voltage[-1] - voltage[0])
    if swing == 0:
        raise MeasurementError("a waveform to judge for movement does not swing")
    start = time[-1] - MOVEMENT_SPAN
    tail = np.concatenate([[np.interp(start, time, voltage)], voltage[time > start]])
    return float((tail.max() - tail.min()) / swing)


def settled(time, voltage, what):
    """Fail with what, which names the cell, the condition and the run, where the waveform still moves by more than
    MOVEMENT_LIMIT of its swing over the last MOVEMENT_SPAN of its window."""
    try:
        share = movement(time, voltage)
    except MeasurementError as error:
        raise MeasurementError(f"{what}: {error}") from None
    if share > MOVEMENT_LIMIT:
        raise MeasurementError(f"{what}: the pad moves {share:.3%} of its swing in the last "
                               f"{MOVEMENT_SPAN * 1e12:g} ps of its window, more than {MOVEMENT_LIMIT:.1%}")


def edge_values():
    return {"edge_start": f"{EDGE_MIDDLE - EDGE_LENGTH / 2:.6g}", "edge_end": f"{EDGE_MIDDLE + EDGE_LENGTH / 2:.6g}"}


def tran_job(cell, process, conditions, libraries_text, netlist):
    text = deck("tran", libraries=libraries_text, **DECK_SUPPLIES,
                **cell_values(cell, netlist), **edge_values())
    job = Job(f"{cell.name} {process} V-t", text)
    line = analysis(cell, "capture")
    for condition in conditions:
        for sense in (1.0, 0.0):
            for fixture in (0.0, condition.iovdd):
                sources = source_values(condition, vsense=sense, ven=condition.vdd, vfixture=fixture)
                job.runs.append(Run(sources, condition.temperature, line, ("time", "v(pad)")))
    return job


def line_job(cell, process, conditions, libraries_text, netlist):
    """The rising and falling edge of the pad into a 50 ohm line of 1 ns left open at the far end."""
    text = deck("line", libraries=libraries_text, **DECK_SUPPLIES,
                **cell_values(cell, netlist), **edge_values())
    job = Job(f"{cell.name} {process} open line", text)
    line = analysis(cell, "line")
    for condition in conditions:
        for sense in (1.0, 0.0):
            sources = source_values(condition, vsense=sense, ven=condition.vdd)
            job.runs.append(Run(sources, condition.temperature, line, ("time", "v(pad)", "v(far)")))
    return job


def transfer_job(cell, process, conditions, libraries_text, netlist, offset=0.0):
    """Slow DC sweeps of the pad up and down with the driver disabled, reading p2c."""
    text = deck("transfer", libraries=libraries_text, **DECK_SUPPLIES,
                **cell_values(cell, netlist))
    job = Job(f"{cell.name} {process} p2c transfer", text)
    for condition in conditions:
        sources = source_values(condition, vc2p=0.0, ven=0.0, vpad=0.0)
        bottom, top = f"{offset:.6g}", f"{condition.iovdd + offset:.6g}"
        for analysis in (f"dc vpad {bottom} {top} {TRANSFER_STEP:g}", f"dc vpad {top} {bottom} {-TRANSFER_STEP:g}"):
            job.runs.append(Run(sources, condition.temperature, analysis, ("v-sweep", "v(p2c)")))
    return job


def ac_job(cell, process, conditions, libraries_text, netlist):
    text = deck("ac", libraries=libraries_text, **DECK_SUPPLIES,
                **cell_values(cell, netlist))
    job = Job(f"{cell.name} {process} C_comp", text)
    for condition in conditions:
        for name, c2p, enabled in states(cell):
            pad = condition.iovdd if c2p else 0.0
            sources = source_values(condition, vc2p=condition.vdd if c2p else 0.0,
                                    ven=condition.vdd if enabled else 0.0, vpad=pad)
            job.runs.append(Run(sources, condition.temperature, f"ac dec 10 {AC_BAND[0]:g} {AC_BAND[1]:g}",
                                ("frequency", "vpad#branch")))
    return job


def sweep(vectors):
    voltage = np.real(vectors["v-sweep"])
    current = -np.real(vectors["vpad#branch"])
    if voltage.size < 3 or not np.all(np.isfinite(current)):
        raise MeasurementError("an I-V sweep is empty or not finite")
    return Sweep(voltage, current)


def capture(vectors, r_fixture, v_fixture):
    """The pad voltage from LEAD before the stimulus's 50% point, on the common time reference."""
    time = np.real(vectors["time"])
    voltage = np.real(vectors["v(pad)"])
    start = EDGE_MIDDLE - LEAD
    if time.size < 10 or time[-1] <= start or not np.all(np.isfinite(voltage)):
        raise MeasurementError("a V-t capture is empty, too short or not finite")
    keep = time > start
    table_time = np.concatenate([[0.0], time[keep] - start])
    table_voltage = np.concatenate([[np.interp(start, time, voltage)], voltage[keep]])
    distinct = np.concatenate([[True], np.diff(table_time) > 0])
    return Capture(table_time[distinct], table_voltage[distinct], r_fixture, v_fixture)


def transfer(vectors, vdd):
    voltage = np.real(vectors["v-sweep"])
    p2c = np.real(vectors["v(p2c)"])
    if voltage.size < 3 or voltage.shape != p2c.shape or not np.all(np.isfinite(p2c)):
        raise MeasurementError("a p2c transfer sweep is empty or not finite")
    return Transfer(voltage, p2c, vdd)


def c_comp(vectors):
    """C_comp from the imaginary part of the pad admittance, averaged over the flat band.

    The flat band is where C(f) stays within 2% of its median over the sweep; fewer than three such
    points is a failed measurement.
    """
    frequency = np.real(vectors["frequency"])
    admittance = -vectors["vpad#branch"]
    capacitance = np.imag(admittance) / (2 * np.pi * frequency)
    median = np.median(capacitance)
    if not np.isfinite(median) or median <= 0:
        raise MeasurementError(f"the pad admittance gives no positive capacitance (median {median:g} F)")
    flat = np.abs(capacitance / median - 1) <= 0.02
    if flat.sum() < 3:
        raise MeasurementError("the pad capacitance has no flat band between 1 MHz and 1 GHz")
    return float(np.mean(capacitance[flat]))


def measure(cell, process, conditions, pool, folder, header=None, netlist=None, offset=0.0, kinds=None):
    """Run the I-V, V-t, p2c transfer and C_comp benches of one cell at one process corner, for every condition."""
    kit = pool.kit
    netlist = netlist or kit.netlist
    text = libraries(kit, process, folder, header, netlist)
    jobs = {"dc": dc_job(cell, process, conditions, text, netlist, offset)}
    if cell.output:
        jobs["tran"] = tran_job(cell, process, conditions, text, netlist)
    if cell.receiver:
        jobs["transfer"] = transfer_job(cell, process, conditions, text, netlist, offset)
    jobs["ac"] = ac_job(cell, process, conditions, text, netlist)
    return {kind: job for kind, job in jobs.items() if kinds is None or kind in kinds}


def collect(cell, conditions, jobs, results):
    """Sort the vectors of measure()'s jobs, given as kind to job and kind to results, into one Raw per condition."""
    raws = [Raw(condition) for condition in conditions]
    for kind, job in jobs.items():
        runs = iter(zip(job.runs, results[kind]))
        for raw in raws:
            if kind == "dc":
                for name, _, _ in states(cell):
                    raw.sweeps[name] = sweep(next(runs)[1])
            elif kind == "tran":
                for edge in ("rising", "falling"):
                    for fixture, rail in (("ground", "iovss"), ("supply", "iovdd")):
                        run, result = next(runs)
                        settled(np.real(result["time"]), np.real(result["v(pad)"]),
                                f"{cell.name} {raw.condition.label()} capture {edge} into 50 ohm to {rail}")
                        raw.captures[(edge, fixture)] = capture(result, FIXTURE, dict(run.sources)["vfixture"])
            elif kind == "transfer":
                for direction in ("up", "down"):
                    raw.transfers[direction] = transfer(next(runs)[1], raw.condition.vdd)
            else:
                for name, _, _ in states(cell):
                    raw.c_comp[name] = c_comp(next(runs)[1])
    return raws


ORDER = ("tran", "transfer", "dc", "ac")
KIND_NAMES = {"dc": "DC sweep", "tran": "capture", "ac": "AC", "transfer": "transfer"}


def run_many(requests, pool, folder, header=None, netlist=None, offset=0.0, kinds=None, progress=False, seconds=None):
    """Measure several cells, each at its named conditions, in one map of the pool, and return cell name to
    condition name to Raw. Requests are (cell, name to condition) pairs.

    A job holds every condition of one cell and process corner for one kind of run, so that each worker loads a
    deck once for all of them. The captures go first, the jobs with the most time points before the others, so
    that no long job starts last. A seconds dictionary, where given, gets the CPU time of each (cell name, process
    corner, kind of job), the kind as a key of KIND_NAMES."""
    jobs = []
    for cell, conditions in requests:
        for process in dict.fromkeys(condition.process for condition in conditions.values()):
            group = {name: condition for name, condition in conditions.items() if condition.process == process}
            by_kind = measure(cell, process, list(group.values()), pool, folder, header, netlist, offset, kinds)
            jobs += [(cell, process, group, kind, job) for kind, job in by_kind.items()]
    jobs.sort(key=lambda item: (ORDER.index(item[3]), -len(item[4].runs) * (item[0].capture_steps or 0)))
    results = pool.map([job for *_, job in jobs], progress=progress)
    parts = {}
    for (cell, process, group, kind, job), result, spent in zip(jobs, results, pool.job_seconds):
        parts.setdefault((cell, process), (group, {}))[1][kind] = (job, result)
        if seconds is not None:
            seconds[(cell.name, process, kind)] = seconds.get((cell.name, process, kind), 0.0) + spent
    raws = {cell.name: {} for cell, _ in requests}
    for (cell, _), (group, by_kind) in parts.items():
        measured = collect(cell, list(group.values()), {kind: job for kind, (job, _) in by_kind.items()},
                           {kind: result for kind, (_, result) in by_kind.items()})
        raws[cell.name].update(zip(group, measured))
    return raws


def run(cell, conditions, pool, folder, header=None, netlist=None, offset=0.0, kinds=None, progress=False):
    """Measure one cell at each named condition and return name to Raw."""
    return run_many([(cell, conditions)], pool, folder, header, netlist, offset, kinds, progress)[cell.name]
