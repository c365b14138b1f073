import dataclasses

import numpy as np

from .. import kit as kits
from ..simulate import measure
from ..verify import playback, waveform

# Run the captures over 20 ns, which every pad of the table outlasts, and the playback loads as the playback bench
# runs them, over the cell's window of the open line, 20 ns or 100 ns. A run that still moves at its end fails.
CAPTURE_STEPS = 2000
CONDITIONS = {"slow": ("ss", 3.0, 125.0), "fast": ("ff", 3.6, -40.0)}
CAPTURES = [(edge, rail) for edge in ("rising", "falling") for rail in ("iovss", "iovdd")]


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Movement:
    """The latest time after the stimulus at which one run still moved, and the run."""

    seconds: float
    run: str


def last_movement(time, voltage, what):
    """The latest time of the waveform at which it has moved by more than MOVEMENT_LIMIT of its swing, first value
    to last, over the MOVEMENT_SPAN before it. A waveform that still moves so at its end, or that is garbled or
    does not swing, fails with what, which names the run."""
    try:
        time, voltage = waveform.checked(time, voltage)
    except waveform.FigureError as error:
        raise StudyError(f"{what}: {error}") from None
    swing = abs(voltage[-1] - voltage[0])
    if swing == 0:
        raise StudyError(f"{what}: the waveform does not swing")
    if time[-1] - time[0] < measure.MOVEMENT_SPAN:
        raise StudyError(f"{what}: the waveform is shorter than {measure.MOVEMENT_SPAN * 1e12:g} ps")
    limit = measure.MOVEMENT_LIMIT * swing
    for index in range(time.size - 1, 0, -1):
        start = time[index] - measure.MOVEMENT_SPAN
        if start < time[0]:
            break
        inside = voltage[np.searchsorted(time, start, side="right"):index + 1]
        span = np.concatenate([[np.interp(start, time, voltage)], inside])
        if span.max() - span.min() > limit:
            if index == time.size - 1:
                raise StudyError(f"{what}: the waveform still moves more than {measure.MOVEMENT_LIMIT:.1%} of its "
                                 f"swing over the last {measure.MOVEMENT_SPAN * 1e12:g} ps of its run")
            return float(time[index])
    raise StudyError(f"{what}: the waveform never moves more than {measure.MOVEMENT_LIMIT:.1%} of its swing over "
                     f"{measure.MOVEMENT_SPAN * 1e12:g} ps")


def latest(movements):
    """The movement that lasts longest, the first of equals."""
    if not movements:
        raise StudyError("no run to take the latest movement of")
    return max(movements, key=lambda movement: movement.seconds)


def after_stimulus(cell, kind):
    """The end of the cell's window of one kind, after the stimulus."""
    return measure.stop_time(cell, kind) - measure.EDGE_MIDDLE


def jobs(cell, kit, folder):
    """The captures over CAPTURE_STEPS and the playback loads of the transistor pad, at each condition of
    CONDITIONS, as (condition name, kind, load or None, job)."""
    long = dataclasses.replace(cell, capture_steps=CAPTURE_STEPS)
    out = []
    for name, values in CONDITIONS.items():
        condition = kits.condition(*values)
        text = measure.libraries(kit, condition.process, folder)
        out.append((name, "capture", None, measure.tran_job(long, condition.process, [condition], text,
                                                             kit.netlist)))
        out += [(name, "line", load, job) for load, job in
                zip(playback.loads(cell), playback.transistor_jobs(cell, condition, text, kit.netlist))]
    return out


def movements(cell, name, load, results):
    """The movements of one job's runs: each capture at the pad, a playback load at both ends of its line."""
    label = kits.condition(*CONDITIONS[name]).label()
    found = []
    if load is None:
        for (edge, rail), vectors in zip(CAPTURES, results):
            run = f"{label} capture {edge} into 50 ohm to {rail}"
            found.append(Movement(last_movement(np.real(vectors["time"]), np.real(vectors["v(pad)"]),
                                                f"{cell.name} {run}") - measure.EDGE_MIDDLE, run))
        return found
    for edge, vectors in zip(playback.EDGES, results):
        for node, end in zip(load.nodes, ("near end", "far end")):
            run = f"{label} {load.name} {edge} at the {end}"
            found.append(Movement(last_movement(np.real(vectors["time"]), np.real(vectors[f"v({node})"]),
                                                f"{cell.name} {run}") - measure.EDGE_MIDDLE, run))
    return found


def study(pool, folder, cells):
    """The last movement of each cell's captures and playback loads at CONDITIONS against its windows. A window that
    ends before the last movement of its kind is a problem."""
    planned = [(cell, *item) for cell in cells for item in jobs(cell, pool.kit, folder / "run")]
    results = pool.map([job for *_, job in planned])
    found = {}
    for (cell, name, kind, load, _), result in zip(planned, results):
        found.setdefault((cell.name, kind), []).extend(movements(cell, name, load, result))
    lines = ["Last movement after the stimulus: the latest time at which the run moved by more than "
             f"{measure.MOVEMENT_LIMIT:.1%} of its swing over {measure.MOVEMENT_SPAN * 1e12:g} ps, at "
             f"{', '.join(kits.condition(*values).label() for values in CONDITIONS.values())}.", ""]
    problems = []
    for cell in cells:
        for kind, window in (("capture", "capture"), ("line", "line")):
            worst = latest(found[(cell.name, kind)])
            end = after_stimulus(cell, window)
            lines.append(f"{cell.name} {'captures' if kind == 'capture' else 'playback loads'}: last movement "
                         f"{worst.seconds * 1e9:.2f} ns ({worst.run}), window {end * 1e9:.2f} ns after the "
                         f"stimulus, margin {(end - worst.seconds) * 1e9:.2f} ns")
            if end <= worst.seconds:
                problems.append(f"{cell.name} {window} window ends {end * 1e9:.2f} ns after the stimulus, before the "
                                f"last movement at {worst.seconds * 1e9:.2f} ns ({worst.run})")
    return lines, problems
