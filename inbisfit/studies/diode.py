import datetime
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit as kits
from ..simulate import measure, runner
from ..simulate.ngspice import FAILURE, NgspiceError
from ..simulate.runner import Job
from ..verify import waveform

CELLS = ("sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA")
TRANSIT_TIMES = (0.0, 1e-12, 1e-9, 10e-9)
SLOW_TRANSIT_TIME = 0.1e-6
# A completed 20 ns run takes 2,000 to 10,300 time points. Halt a run after twice the most, since a slow diode
# at ss, 125 C crawls for minutes without stopping.
POINT_LIMIT = 20000
CROSSING_LIMIT = 0.25
VOLTAGE_LIMIT = 1.25
CAPTURES = (("rising", "ground"), ("rising", "supply"), ("falling", "ground"), ("falling", "supply"))
LINE_EDGES = ("rising", "falling")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stop:
    """Where a run ended: completed, stopped by ngspice, or halted at POINT_LIMIT."""

    status: str
    points: int
    time: float | None
    voltage: float | None
    message: str


@dataclass(frozen=True)
class Case:
    cell: str
    column: str
    load: str
    edge: str

    def name(self):
        return f"{kits.cell(self.cell).short} {self.column} {self.load} {self.edge}"


def transit_text(value):
    return "0" if value == 0 else f"{value * 1e12:g} ps" if value < 1e-9 else (
        f"{value * 1e9:g} ns" if value < 1e-6 else f"{value * 1e6:g} us")


def ended(vectors, message, stop_time):
    """Classify a run from what it left, its time and pad vectors or None, and ngspice's complaint."""
    if vectors is None:
        if not message:
            raise StudyError("a run made no plot and ngspice said nothing")
        return Stop("stopped", 0, None, None, message)
    time = np.real(vectors["time"])
    pad = np.real(vectors["v(pad)"])
    if time.size == 0 or time.shape != pad.shape or not np.all(np.isfinite(pad)):
        raise StudyError("a run left an empty or garbled plot")
    last = float(time[-1]) - measure.EDGE_MIDDLE
    if message:
        return Stop("stopped", int(time.size), last, float(pad[-1]), message)
    if time[-1] < stop_time * (1 - 1e-9):
        if time.size < POINT_LIMIT:
            raise StudyError(f"a run ended at {time[-1]:g} s after {time.size} points with no complaint")
        return Stop("halted", int(time.size), last, float(pad[-1]), f"halted at the limit of {POINT_LIMIT} points")
    return Stop("completed", int(time.size), last, float(pad[-1]), "")


def transit_times(lines):
    """The transit times of darea and dperim in a loaded circuit, from what 'showmod all : tt' printed."""
    rows = [line.removeprefix("stdout").split() for line in lines if line.startswith("stdout")]
    found = {}
    for head, values in zip(rows, rows[1:]):
        if head[:1] == ["model"] and values[:1] == ["tt"] and len(head) == len(values):
            found.update({name: value for name, value in zip(head[1:], values[1:]) if name in ("darea", "dperim")})
    try:
        return {name: float(found[name]) for name in ("darea", "dperim")}
    except (KeyError, ValueError):
        raise StudyError(f"ngspice printed no transit time of darea and dperim, only {found}") from None


def _limited(job):
    """Run each run of a job with the point limit, giving (vectors or None, Stop, the transit times that the
    circuit holds) for each, as Pool.map needs them. Nothing goes to the cache, which keeps only completed runs.
    """
    engine, version = runner.worker_engine()
    engine.load(job.deck)
    # read back the diode models, since ngspice silently keeps the first of two definitions
    held = transit_times(engine.command("showmod all : tt"))
    out = []
    for run in job.runs:
        for line in run.lines():
            engine.checked(line)
        engine.command(f"stop after {POINT_LIMIT}")
        before = engine.plot()
        message = ""
        try:
            vectors = engine.run(run.analysis, run.names)
        except NgspiceError as error:
            told = [line for line in str(error).splitlines() if line.startswith("stderr") and FAILURE.search(line)]
            message = (told or [str(error).splitlines()[0]])[0].removeprefix("stderr").strip()
            vectors = engine.vectors(run.names) if engine.plot() != before else None
        stop = ended(vectors, message, float(run.analysis.split()[2]))
        out.append((vectors if stop.status == "completed" else None, stop, held))
        engine.command("delete all")
        engine.forget()
    engine.command("remcirc")
    return out, 0, 0, version


def plan(kit, folder):
    """One job for each run: every case of every cell and column at every transit time."""
    conditions = kits.column_conditions()
    values = TRANSIT_TIMES + (SLOW_TRANSIT_TIME, kit.transit_time())
    items = []
    for name in CELLS:
        cell = kits.cell(name)
        for column, condition in conditions.items():
            for value in values:
                text = measure.libraries(kit, condition.process, folder, transit_time=value)
                capture = measure.tran_job(cell, condition.process, [condition], text, kit.netlist)
                line = measure.line_job(cell, condition.process, [condition], text, kit.netlist)
                cases = [Case(cell.name, column, load, edge) for edge, load in CAPTURES]
                cases += [Case(cell.name, column, "open line", edge) for edge in LINE_EDGES]
                for case, run, job in zip(cases, capture.runs + line.runs, [capture] * 4 + [line] * 2):
                    items.append(((case, value), Job(f"{case.name()} tt {transit_text(value)}", job.deck, [run])))
    return conditions, values, items


def waveforms(key, run, vectors):
    """The judged waveform of a completed run and its pad waveform, each as (time from the stimulus, voltage).
    A capture is judged at the pad, the open line at its far end. A waveform that still moves at the end of its
    window fails."""
    case = key[0]
    what = f"{case.name()} {transit_text(key[1])}"
    for node in ("v(pad)", "v(far)") if case.load == "open line" else ("v(pad)",):
        measure.settled(np.real(vectors["time"]), np.real(vectors[node]), f"{what} at {node}")
    if case.load == "open line":
        far = measure.capture({"time": vectors["time"], "v(pad)": vectors["v(far)"]}, 0.0, 0.0)
        pad = measure.capture(vectors, 0.0, 0.0)
        return (far.time - measure.LEAD, far.voltage), (pad.time - measure.LEAD, pad.voltage)
    table = measure.capture(vectors, measure.FIXTURE, dict(run.sources)["vfixture"])
    return (table.time - measure.LEAD, table.voltage), (table.time - measure.LEAD, table.voltage)


def figures(judged, pads, conditions):
    """The changes against tt = 0 of each case whose run and reference both completed, at every other transit
    time, as (case, transit time) to the crossing, level and rail changes. Only the open line has a rail
    change."""
    out = {}
    for (case, value), wave in judged.items():
        if value == 0 or (case, 0.0) not in judged:
            continue
        rail = None
        if case.load == "open line":
            rail = waveform.rail_change(pads[(case, 0.0)], pads[(case, value)], conditions[case.column].iovdd)
        out[(case, value)] = {"crossing": waveform.crossing_change(judged[(case, 0.0)], wave),
                              "level": waveform.level_change(judged[(case, 0.0)], wave), "rail": rail}
    return out


def worst(changes, kind, transit_time=None):
    """The case with the largest change of one kind, over one transit time or all, or None when none has it."""
    found = [(key, change[kind]) for key, change in changes.items()
             if change[kind] is not None and (transit_time is None or key[1] == transit_time)]
    if not found:
        return None
    return max(found, key=lambda item: item[1].value)


def over(changes):
    """The changes above a quarter of their bound, as (case, transit time, kind, change)."""
    limits = {"crossing": CROSSING_LIMIT, "level": VOLTAGE_LIMIT, "rail": VOLTAGE_LIMIT}
    return [(key[0], key[1], kind, change[kind]) for key, change in changes.items() for kind in limits
            if change[kind] is not None and change[kind].value > limits[kind]]


def unmeasured(stops):
    """The runs at 0, 1 ps, 1 ns and 10 ns that did not complete, whose cases have no change to report."""
    return sorted((key for key, stop in stops.items() if key[1] in TRANSIT_TIMES and stop.status != "completed"),
                  key=lambda key: (key[0].name(), key[1]))


def describe(kind, change):
    if change is None:
        return "none"
    if kind == "crossing":
        return (f"{change.value:.3f} ({change.seconds * 1e12:+.2f} ps at {change.fraction:.0%} of the swing, "
                f"{change.time * 1e9:.3f} ns)")
    return f"{change.value:.3f}% (at {change.time * 1e9:.3f} ns)"


def report(changes, stops, conditions, pads, values, version):
    cases = sorted({key[0] for key in stops}, key=lambda case: case.name())
    lines = [f"Diode study of {', '.join(CELLS)} with {version}, {datetime.date.today().isoformat()}.",
             "Transit time of darea and dperim in the run-time copy of the kit's diodes.lib, against the copy with 0.",
             "Conditions: " + "; ".join(f"{name} {condition.process} {condition.iovdd:g} V {condition.temperature:g} C"
                                        for name, condition in conditions.items()) + ".",
             "Loads: 50 ohm to iovss (ground), 50 ohm to iovdd (supply), and a 50 ohm line of 1 ns left open at the "
             "far end (open line), judged at the far end with the rails judged at the pad.",
             "Crossing: the largest change of the crossings at 10% to 90% of the swing, over max(5% of the time "
             "from the stimulus, 2 ps). Level: % of the swing before the 10% and after the 90% crossing, with the "
             "end levels. Rail: % of the swing where the pad lies below 0 V or above iovdd.",
             f"Every run is limited to {POINT_LIMIT} time points.", ""]
    compared = values[1:]
    lines.append("Largest change against tt = 0")
    lines.append(f"{'figure':<10}" + "".join(f"{transit_text(value):>12}" for value in compared)
                 + f"{'quarter of bound':>18}   worst case")
    limits = {"crossing": f"{CROSSING_LIMIT:g}", "level": f"{VOLTAGE_LIMIT:g}%", "rail": f"{VOLTAGE_LIMIT:g}%"}
    for kind in ("crossing", "level", "rail"):
        found = [worst(changes, kind, value) for value in compared]
        text = "".join(f"{('none' if item is None else f'{item[1].value:.3f}'):>12}" for item in found)
        overall = worst(changes, kind)
        where = "none" if overall is None else f"{overall[0][0].name()}, {transit_text(overall[0][1])}"
        lines.append(f"{kind:<10}{text}{limits[kind]:>18}   {where}")
    lines.append(f"{'cases':<10}" + "".join(f"{sum(key[1] == value for key in changes):>12}" for value in compared)
                 + f"   of {len(cases)}, where both runs completed")
    lines.append("")
    for value in compared:
        for kind in ("crossing", "level", "rail"):
            found = worst(changes, kind, value)
            lines.append(f"{kind}_{transit_text(value).replace(' ', '')} = "
                         + ("nan" if found is None else f"{found[1].value:.6g}"))
    flagged = over(changes)
    lines += ["", f"Runs at {', '.join(transit_text(value) for value in TRANSIT_TIMES)} that did not complete: "
              f"{len(unmeasured(stops))}"]
    lines += ["", f"Changes above a quarter of their bound: {len(flagged)}"]
    lines += [f"  {case.name()} {transit_text(value)} {kind}: {describe(kind, change)}"
              for case, value, kind, change in flagged]
    lines += ["", "Open line at the pad with tt = 0, how far it goes beyond the rails"]
    lines += [f"  {case.name()}: {waveform.excursion(pads[(case, 0.0)][1], conditions[case.column].iovdd) * 1e3:.0f} mV"
              for case in cases if case.load == "open line" and (case, 0.0) in pads]
    lines += ["", "Runs that did not complete, and every run with the slow transit times"]
    for case in cases:
        for value in values:
            stop = stops[(case, value)]
            if stop.status == "completed" and value in TRANSIT_TIMES:
                continue
            where = where_stopped(stop, pads.get((case, 0.0)))
            lines.append(f"  {case.name()} {transit_text(value)}: {stop.status}{where}"
                         + (f": {stop.message}" if stop.message else ""))
    lines += ["", "Every case"]
    for (case, value), change in sorted(changes.items(), key=lambda item: (item[0][0].name(), item[0][1])):
        lines.append(f"  {case.name()} {transit_text(value)}: "
                     + "; ".join(f"{kind} {describe(kind, change[kind])}" for kind in ("crossing", "level", "rail")))
    return lines


def where_stopped(stop, reference):
    """Where a run ended, after the stimulus and, at the pad, in % of the swing of its case with tt = 0."""
    if stop.status == "completed":
        return ""
    if stop.time is None:
        return " before the first time point"
    text = f" at {stop.time * 1e9:.3f} ns after the stimulus, pad {stop.voltage:.3f} V"
    if reference is not None:
        start, _, swing = waveform.levels(reference[1])
        text += f", {round((stop.voltage - start) / swing * 100)}% of the swing with tt = 0"
    return text + f", {stop.points} points"


def study(pool, folder, progress_lines=True):
    """Run the diode study and return its report lines, the changes above a quarter of their bound and the runs
    at the transit times of the sweep that did not complete."""
    conditions, values, items = plan(pool.kit, Path(folder))
    results = pool.map([job for _, job in items], progress=progress_lines, execute=_limited)
    judged, pads, stops = {}, {}, {}
    for (key, job), ((vectors, stop, held),) in zip(items, results):
        if any(abs(value - key[1]) > 1e-6 * key[1] for value in held.values()):
            raise StudyError(f"the run of {job.title} holds the transit times {held}")
        stops[key] = stop
        if vectors is not None:
            judged[key], pads[key] = waveforms(key, job.runs[0], vectors)
    changes = figures(judged, pads, conditions)
    return report(changes, stops, conditions, pads, values, pool.engine_version), over(changes), unmeasured(stops)
