from dataclasses import dataclass, field

import numpy as np

from ..ibis.extract import THRESHOLD_SHARES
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
# The p2c transfer is a coarse sweep of the whole range up and down, and then TRANSFER_STEP sweeps over a window of
# its switching region whose ends lie on the full sweep's grid, so that the fine points are the full sweep's points.
# A direction costs about 3.3 V / coarse step points plus the window, about one coarse step and twice the margin
# wide, so a coarse step near the square root of 3300 mV, 57 mV, keeps it least. 50 mV is a whole number of fine
# steps, so the coarse points lie on the full sweep's grid too. The margin takes the window ends 10 mV past the
# coarse points next to the region, and so at least 10 mV past the thresholds, where p2c lies within 0.001% of vdd of
# its rail at typ, min and max: no fine sweep starts or ends near a level, where another run might read a point
# across it. At the columns a direction then takes 130 to 142 points instead of 3001 to 3601.
TRANSFER_COARSE_STEP = 50e-3
TRANSFER_MARGIN = 10e-3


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


def transfer_ends(condition, offset=0.0):
    """The ends of the full transfer sweep as written in its analysis lines, bottom and top: the full sweep up
    steps from bottom and the sweep down from top, so that its grids are bottom + k mV and top - k mV."""
    return f"{offset:.6g}", f"{condition.iovdd + offset:.6g}"


def transfer_job(cell, process, conditions, libraries_text, netlist, offset=0.0, step=TRANSFER_COARSE_STEP):
    """DC sweeps of the pad over its whole range, up and down, with the driver disabled, reading p2c: the coarse
    sweeps of the transfer, or with step TRANSFER_STEP the full 1 mV sweeps that the windowed transfer stands for."""
    text = deck("transfer", libraries=libraries_text, **DECK_SUPPLIES,
                **cell_values(cell, netlist))
    job = Job(f"{cell.name} {process} p2c transfer", text)
    for condition in conditions:
        sources = source_values(condition, vc2p=0.0, ven=0.0, vpad=0.0)
        bottom, top = transfer_ends(condition, offset)
        for analysis in (f"dc vpad {bottom} {top} {step:g}", f"dc vpad {top} {bottom} {-step:g}"):
            job.runs.append(Run(sources, condition.temperature, analysis, ("v-sweep", "v(p2c)")))
    return job


def switching_region(sweep, what):
    """The pad voltages of the last point under the low level below the switching region of a transfer sweep
    and of the first point at or over the high level above it, the levels being THRESHOLD_SHARES of vdd.

    A point is low where p2c < low and high where p2c >= high, as extract.thresholds reads them: a point at the
    low level has left low and one at the high level has not left high. The region is what lies between the low
    points at the bottom of the sweep and the high points at its top, and it must hold no low or high point of its
    own, or the sweep switches more than once. what names the cell, the condition and the sweep."""
    voltage, p2c = sweep.voltage, sweep.p2c
    if voltage.ndim != 1 or voltage.shape != p2c.shape or voltage.size < 3:
        raise MeasurementError(f"{what}: the sweep is garbled, {voltage.shape} voltages against {p2c.shape} "
                               "p2c values, with at least three needed")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(p2c))):
        raise MeasurementError(f"{what}: the sweep is not finite")
    order = np.argsort(voltage, kind="stable")
    voltage, p2c = voltage[order], p2c[order]
    low, high = (share * sweep.vdd for share in THRESHOLD_SHARES)
    is_low, is_high = p2c < low, p2c >= high
    if not (is_low[0] and is_high[-1]):
        raise MeasurementError(
            f"{what}: no switching region, p2c goes from {p2c[0]:.4g} V to {p2c[-1]:.4g} V over the sweep, not "
            f"from below {low:.4g} V to {high:.4g} V or over")
    first = np.flatnonzero(~is_low)[0]
    last = np.flatnonzero(~is_high)[-1]
    inside = slice(first, last + 1)
    if first <= last and (is_low[inside].any() or is_high[inside].any()):
        raise MeasurementError(
            f"{what}: more than one switching region between {voltage[first]:.4g} V and {voltage[last]:.4g} V, "
            f"where p2c leaves {low:.4g} V and comes back, or passes {high:.4g} V and falls back")
    return float(voltage[first - 1]), float(voltage[last + 1])


def covered(sweep, start, stop, reach, what):
    """Fail with what unless the sweep steps from start towards stop and ends within reach short of stop."""
    voltage = sweep.voltage
    sign = 1.0 if stop > start else -1.0
    tolerance = TRANSFER_STEP / 100
    short = sign * (stop - voltage[-1])
    if abs(voltage[0] - start) > tolerance or not -tolerance <= short < reach or np.any(sign * np.diff(voltage) <= 0):
        raise MeasurementError(f"{what}: the sweep runs from {voltage[0]:.4f} V to {voltage[-1]:.4f} V, not from "
                               f"{start:.4f} V to {stop:.4f} V")


def on_grid(start, voltage, step, outward):
    """The point of the grid start + k step, k a whole number, nearest voltage on the side that outward gives,
    +1 at or above it and -1 at or below it. step is signed: negative for the grid of a sweep down."""
    k = (voltage - start) / step
    tolerance = 1e-6
    k = np.ceil(k - tolerance) if outward * step > 0 else np.floor(k + tolerance)
    return start + k * step


def windows(bottom, top, region):
    """The ends (start, stop) of the fine sweeps up and down over region, the lowest and highest pad voltage
    that the window must hold, TRANSFER_MARGIN wider on each side and within bottom and top. Each end lies on
    the full sweep's grid of its own direction, bottom + k mV up and top - k mV down, widened to it."""
    low = max(region[0] - TRANSFER_MARGIN, bottom)
    high = min(region[1] + TRANSFER_MARGIN, top)
    up = (on_grid(bottom, low, TRANSFER_STEP, -1), on_grid(bottom, high, TRANSFER_STEP, 1))
    up = (up[0], min(up[1], on_grid(bottom, top, TRANSFER_STEP, -1)))
    down = (on_grid(top, high, -TRANSFER_STEP, 1), on_grid(top, low, -TRANSFER_STEP, -1))
    down = (down[0], max(down[1], on_grid(top, bottom, -TRANSFER_STEP, 1)))
    return up, down


def window_job(cell, process, conditions, coarse, results, offset=0.0):
    """The 1 mV sweeps up and down over the window of the switching region that the coarse sweeps of the
    transfer_job coarse show at each condition, given its results; and the window of each run, (start, stop).

    The window holds the switching regions of both coarse sweeps, so that each fine sweep starts and ends where
    p2c is settled at a rail whatever its direction."""
    job = Job(f"{cell.name} {process} p2c transfer window", coarse.deck)
    ends = []
    runs = iter(zip(coarse.runs, results))
    for condition in conditions:
        bottom, top = (float(value) for value in transfer_ends(condition, offset))
        regions = []
        for direction in ("up", "down"):
            run, vectors = next(runs)
            what = f"{cell.name} {condition.label()} coarse p2c transfer {direction}"
            try:
                sweep = transfer(vectors, condition.vdd)
            except MeasurementError as error:
                raise MeasurementError(f"{what}: {error}") from None
            start, stop = (bottom, top) if direction == "up" else (top, bottom)
            covered(sweep, start, stop, TRANSFER_COARSE_STEP, what)
            regions.append(switching_region(sweep, what))
        region = (min(low for low, _ in regions), max(high for _, high in regions))
        for (start, stop), sign in zip(windows(bottom, top, region), (1.0, -1.0)):
            analysis = f"dc vpad {start:.9g} {stop:.9g} {sign * TRANSFER_STEP:g}"
            job.runs.append(Run(run.sources, run.temperature, analysis, run.names))
            ends.append((start, stop))
    return job, ends


def joined(cell, conditions, coarse, fine, ends):
    """Each coarse sweep with the points of its window replaced by those of its fine sweep, in the order of the
    sweep, as vectors of a run. The fine sweep must start under the low level and end at or over the high one,
    as its coarse sweep's points there did, or the window misses the crossing."""
    vectors = []
    low_share, high_share = THRESHOLD_SHARES
    pairs = iter(zip(coarse, fine, ends))
    for condition in conditions:
        for direction in ("up", "down"):
            coarse_vectors, fine_vectors, (start, stop) = next(pairs)
            what = f"{cell.name} {condition.label()} p2c transfer {direction} over {start:.4f} V to {stop:.4f} V"
            try:
                wide, narrow = (transfer(one, condition.vdd) for one in (coarse_vectors, fine_vectors))
            except MeasurementError as error:
                raise MeasurementError(f"{what}: {error}") from None
            covered(narrow, start, stop, TRANSFER_STEP / 100, what)
            order = np.argsort(narrow.voltage, kind="stable")
            if not (narrow.p2c[order[0]] < low_share * condition.vdd
                    and narrow.p2c[order[-1]] >= high_share * condition.vdd):
                raise MeasurementError(
                    f"{what}: the window misses the crossing, p2c goes from {narrow.p2c[order[0]]:.4g} V to "
                    f"{narrow.p2c[order[-1]]:.4g} V over it, not from below {low_share:.0%} of vdd to "
                    f"{high_share:.0%} or over")
            sign, tolerance = (1.0 if stop > start else -1.0), TRANSFER_STEP / 100
            before = sign * wide.voltage < sign * start - tolerance
            after = sign * wide.voltage > sign * stop + tolerance
            vectors.append({"v-sweep": np.concatenate([wide.voltage[before], narrow.voltage, wide.voltage[after]]),
                            "v(p2c)": np.concatenate([wide.p2c[before], narrow.p2c, wide.p2c[after]])})
    return vectors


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
    """Measure several cells, each at its named conditions, in one map of the pool and a second for the fine
    transfer sweeps, and return cell name to condition name to Raw. Requests are (cell, name to condition) pairs.

    A job holds every condition of one cell and process corner for one kind of run, so that each worker loads a
    deck once for all of them. The captures go first, the jobs with the most time points before the others, so
    that no long job starts last. The fine sweeps of the p2c transfers, which need the coarse sweeps' switching
    regions, run in a second map, one job per cell and process corner, and their vectors join those of the coarse
    sweeps before collect() reads them. A seconds dictionary, where given, gets the CPU time of each (cell name,
    process corner, kind of job), the kind as a key of KIND_NAMES, both parts of the transfer under "transfer"."""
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
    # The fine sweeps of each transfer go over the windows that its coarse sweeps gave, in a map of their own.
    fine = []
    for (cell, process), (group, by_kind) in parts.items():
        if "transfer" in by_kind:
            coarse, coarse_result = by_kind["transfer"]
            fine.append((cell, process, *window_job(cell, process, list(group.values()), coarse, coarse_result,
                                                    offset)))
    if fine:
        found = pool.map([job for _, _, job, _ in fine], progress=progress)
        for (cell, process, job, ends), result, spent in zip(fine, found, pool.job_seconds):
            group, by_kind = parts[(cell, process)]
            coarse, coarse_result = by_kind["transfer"]
            by_kind["transfer"] = (coarse, joined(cell, list(group.values()), coarse_result, result, ends))
            if seconds is not None:
                seconds[(cell.name, process, "transfer")] += spent
    raws = {cell.name: {} for cell, _ in requests}
    for (cell, _), (group, by_kind) in parts.items():
        measured = collect(cell, list(group.values()), {kind: job for kind, (job, _) in by_kind.items()},
                           {kind: result for kind, (_, result) in by_kind.items()})
        raws[cell.name].update(zip(group, measured))
    return raws


def run(cell, conditions, pool, folder, header=None, netlist=None, offset=0.0, kinds=None, progress=False):
    """Measure one cell at each named condition and return name to Raw."""
    return run_many([(cell, conditions)], pool, folder, header, netlist, offset, kinds, progress)[cell.name]
