from dataclasses import dataclass

import numpy as np

from ..kit import ports
from ..simulate import measure
from ..simulate.runner import Job, Run, deck
from . import playback, waveform

RECEIVER = "sg13g2_IOPadIn"
IMPEDANCE = 50.0
LINE_DELAY = 2e-9
EDGES = ("rising", "falling")
NAMES = ("time", "v(pad)", "v(far)", "v(receive)")


class PathError(RuntimeError):
    pass


def line():
    """The lossless LTRA line from the driver's pad to the receiver at its far end."""
    return playback.lossless_line("pad", "far", "path", IMPEDANCE, LINE_DELAY)


def receiver_ports(netlist):
    """The receiver's ports on the path's nodes: its pad on the far end of the line and its p2c on receive."""
    renamed = {"pad": "far", "p2c": "receive"}
    return " ".join(renamed.get(name, name) for name in ports(netlist, RECEIVER))


def analysis(cell):
    return measure.analysis(cell, "path", playback.MAXIMUM_STEP)


def transistor_job(cell, condition, libraries_text, netlist):
    """One job of the kit's driver, the line and the kit's In pad at one condition, with a run for each edge."""
    text = deck("path", libraries=libraries_text, vdd=condition.vdd, iovdd=condition.iovdd, line=line(),
                receiver=RECEIVER, receiver_ports=receiver_ports(netlist), **measure.cell_values(cell, netlist),
                **measure.edge_values())
    job = Job(f"{cell.name} {condition.label()} path", text)
    for edge in EDGES:
        sources = measure.source_values(condition, vsense=1.0 if edge == "rising" else 0.0, ven=condition.vdd)
        job.runs.append(Run(sources, condition.temperature, analysis(cell), NAMES))
    return job


@dataclass(frozen=True)
class Receiver:
    """The network of the played-back model: the line, and the In pad's model at its far end as C_comp and the
    currents of its clamps."""

    tables: dict
    c_comp: float
    nodes = ("pad", "far")
    name = "path"

    def network(self, iovdd):
        clamps = " + ".join(playback.clamp_terms("far", self.tables))
        return "\n".join([line(), f"breceiver far 0 i={clamps}", f"creceiver far 0 {self.c_comp:.9g}"])


def model_jobs(cell, driver, receiver, column, edges):
    """One job an edge of the played-back driver model's column into the line and the In model's same column."""
    tables, iovdd, c_comp = playback.column_tables(driver, column)
    receiver_tables, receiver_iovdd, receiver_c_comp = playback.column_tables(receiver, column)
    if abs(receiver_iovdd - iovdd) > 1e-9:
        raise PathError(f"the In model's {column} column is at {receiver_iovdd:g} V, the driver's at {iovdd:g} V")
    network = Receiver(receiver_tables, receiver_c_comp)
    jobs = []
    for edge in EDGES:
        text = playback.model_deck(network, tables, c_comp, iovdd, edges[edge])
        run = Run((("vsense", 1.0 if edge == "rising" else 0.0),), 27.0, analysis(cell), ("time", "v(pad)", "v(far)"))
        jobs.append(Job(f"{cell.name} model {column} path {edge}", text, [run]))
    return jobs


@dataclass(frozen=True)
class Timing:
    """One edge of the path. level is where both far ends are timed: the In model's threshold, or the midpoint
    of the transistor edge that crosses it where a plateau lies within the margin. margin is how far the level of
    the transistor plateau nearest the threshold lies past it, and plateau_error how far the model's far end lies
    past the transistor's over that plateau, both in the edge's sense, in volts and in % of the first step.

    Delays run from the stimulus, to the timing level and to the threshold. receiver_delay runs from the
    transistor far end's first crossing of the threshold to p2c's crossing of vdd / 2, crossings counts the
    transistor far end's crossings of the threshold in either sense, and latest runs from the stimulus to the
    last crossing that the edge is timed by, in either path."""

    edge: str
    threshold: float
    level: float
    moved: bool
    step: float
    margin: float
    plateau_error: float
    delay: float
    model_delay: float
    threshold_delay: float
    model_threshold_delay: float
    receiver_delay: float
    crossings: int
    latest: float

    @property
    def error_pct(self):
        return abs(self.model_delay - self.delay) / self.delay * 100

    @property
    def line_free_error_pct(self):
        return abs(self.model_delay - self.delay) / (self.delay - LINE_DELAY) * 100

    @property
    def margin_pct(self):
        return self.margin / abs(self.step) * 100

    @property
    def plateau_error_pct(self):
        return self.plateau_error / abs(self.step) * 100


def _waveform(vectors, node, what):
    try:
        return waveform.checked(np.real(vectors["time"]), np.real(vectors[f"v({node})"]))
    except (KeyError, TypeError):
        raise PathError(f"the {what} path has no {node} waveform") from None
    except waveform.FigureError as error:
        raise PathError(f"the {what} path's {node} waveform: {error}") from None


def _crossing(time, voltage, level, rising, what):
    try:
        return waveform.crossing(time, voltage, level, rising)
    except waveform.FigureError as error:
        raise PathError(f"the {what} within its window: {error}") from None


def timing_level(found, threshold, rising):
    """The level at which both far ends are timed, and whether it was moved off the threshold. found holds the
    transistor far end's plateaus, the first its initial level."""
    sense = 1 if rising else -1
    margin = playback.PLATEAU_MARGIN * abs(found[1].level - found[0].level)

    def near(level):
        return any(abs(plateau.level - level) <= margin for plateau in found)

    if not near(threshold):
        return threshold, False
    # Fail a far end that creeps across the threshold on a plateau, because no edge carries it across there and
    # the next edge's midpoint would hide a model that stays short of the threshold for a round trip.
    for plateau in found[1:]:
        if plateau.low <= threshold <= plateau.high and sense * (plateau.level - threshold) < 0:
            raise PathError(f"the transistor path's far end creeps across {threshold:.6g} V on its plateau at "
                            f"{plateau.level:.6g} V")
    for before, after in zip(found, found[1:]):
        if sense * (after.level - threshold) >= 0:
            level = (before.level + after.level) / 2
            if near(level):
                raise PathError(f"the edge that carries the far end across {threshold:.6g} V has its midpoint at "
                                f"{level:.6g} V, within {playback.PLATEAU_MARGIN:.0%} of the first step of a plateau")
            return level, True
    raise PathError(f"the transistor path's far end has no plateau past {threshold:.6g} V in its window")


def time_edge(edge, threshold, vdd, transistor, model, stop):
    """Time one edge of the path from the vectors of its transistor and model runs, both on deck time and both
    lasting to stop."""
    rising = edge == "rising"
    sense = 1 if rising else -1
    time, far = _waveform(transistor, "far", "transistor")
    model_time, model_far = _waveform(model, "far", "model")
    for what, end in (("transistor", time[-1]), ("model", model_time[-1])):
        if end < stop * (1 - 1e-9):
            raise PathError(f"the {what} path ended at {end * 1e9:.4g} ns, before the end of its window at "
                            f"{stop * 1e9:.4g} ns")
    try:
        found = playback.plateaus(time, far)
    except playback.PlaybackError as error:
        raise PathError(f"the transistor path's far end: {error}") from None
    if len(found) < 2 or found[0].start > time[0]:
        raise PathError("the transistor path's far end has no initial level followed by a plateau in its window")
    step = found[1].level - found[0].level
    if (step > 0) != rising:
        raise PathError(f"the transistor path's far end takes its first step {'down' if rising else 'up'} on a "
                        f"{edge} edge")
    transistor_edge = f"transistor path's far end on the {edge} edge"
    model_edge = f"model path's far end on the {edge} edge"
    crossed = _crossing(time, far, threshold, rising, transistor_edge)
    model_crossed = _crossing(model_time, model_far, threshold, rising, model_edge)
    level, moved = timing_level(found, threshold, rising)
    nearest = min(found[1:], key=lambda plateau: abs(plateau.level - threshold))
    span = (time >= nearest.start) & (time <= nearest.end)
    plateau_error = sense * float(np.median(np.interp(time[span], model_time, model_far) - far[span]))
    delay = _crossing(time, far, level, rising, transistor_edge) - measure.EDGE_MIDDLE
    model_delay = _crossing(model_time, model_far, level, rising, model_edge) - measure.EDGE_MIDDLE
    if delay <= LINE_DELAY:
        raise PathError(f"the transistor path's far end crosses {level:.6g} V on the {edge} edge "
                        f"{delay * 1e9:.4g} ns after the stimulus, within the line's delay")
    receive_time, receive = _waveform(transistor, "receive", "transistor")
    switched = _crossing(receive_time, receive, vdd / 2, rising, f"In pad's p2c on the {edge} edge")
    crossings = int(np.count_nonzero(np.diff(np.sign(far - threshold)[far != threshold])))
    latest = max(max(crossed, model_crossed, switched) - measure.EDGE_MIDDLE, delay, model_delay)
    return Timing(edge, threshold, level, moved, float(step), sense * float(nearest.level - threshold),
                  plateau_error, float(delay), float(model_delay), float(crossed - measure.EDGE_MIDDLE),
                  float(model_crossed - measure.EDGE_MIDDLE), float(switched - crossed), crossings, float(latest))


def thresholds(receiver, column):
    """The In model's Vinh and Vinl of a column, by the edge that each times."""
    try:
        return {"rising": receiver["thresholds"]["vinh"][column], "falling": receiver["thresholds"]["vinl"][column]}
    except (KeyError, TypeError):
        raise PathError(f"the In model has no Vinl and Vinh in its {column} column") from None


def run(cell, column, driver, receiver, condition, pool, folder, header=None, netlist=None):
    """Time both edges of the path at one condition, the driver's and the In pad's models against the kit's."""
    if not cell.output:
        raise PathError(f"{cell.name} has no driver to time into the In pad")
    netlist = netlist or pool.kit.netlist
    text = measure.libraries(pool.kit, condition.process, folder, header, netlist)
    edges = playback.switchings(cell, driver, column)
    levels = thresholds(receiver, column)
    jobs = [transistor_job(cell, condition, text, netlist)] + model_jobs(cell, driver, receiver, column, edges)
    transistor, *models = pool.map(jobs)
    stop = measure.stop_time(cell, "path")
    return [time_edge(edge, levels[edge], condition.vdd, direct, played[0], stop)
            for edge, direct, played in zip(EDGES, transistor, models)]


def worst(timings):
    """The edge with the largest delay error."""
    if not timings:
        raise PathError("no edge to judge")
    return max(timings, key=lambda timing: timing.error_pct)


def report(cell, column, condition, timings):
    """The text report of one driver and column."""
    lines = [f"Path of {cell.name}, column {column} ({condition.label()}): {IMPEDANCE:g} ohm lossless line of "
             f"{LINE_DELAY * 1e9:g} ns into {RECEIVER}, models against the kit's pads.",
             "Delays run from the 50% point of the c2p stimulus to the far end's first crossing of the timing level, "
             "and the threshold delays to its first crossing of the threshold. The error is in % of the transistor "
             f"path's delay, and without the line in % of that delay less the line's {LINE_DELAY * 1e9:g} ns. The "
             "margin is how far the transistor plateau nearest the threshold lies past it, and the plateau error how "
             "far the model's far end lies past the transistor's there, both in % of the far end's first step. The "
             "receiver delay runs from the transistor far end's first crossing of the threshold to p2c at half of "
             "vdd, and the crossings count the transistor far end's crossings of the threshold. The last crossing "
             "is the latest that the edge is timed by in either path, and the window ends "
             f"{(measure.stop_time(cell, 'path') - measure.EDGE_MIDDLE) * 1e9:g} ns after the stimulus.", "",
             f"{'edge':9}{'threshold V':>12}{'level V':>9}{'moved':>7}{'delay ns':>10}{'model ns':>10}{'error %':>9}"
             f"{'no line %':>11}{'at threshold ns':>17}{'model ns':>10}{'margin %':>10}{'plateau %':>11}"
             f"{'receiver ps':>13}{'crossings':>11}{'last ns':>9}"]
    for timing in timings:
        lines.append(f"{timing.edge:9}{timing.threshold:12.4f}{timing.level:9.4f}{'yes' if timing.moved else 'no':>7}"
                     f"{timing.delay * 1e9:10.4f}{timing.model_delay * 1e9:10.4f}{timing.error_pct:9.3f}"
                     f"{timing.line_free_error_pct:11.3f}{timing.threshold_delay * 1e9:17.4f}"
                     f"{timing.model_threshold_delay * 1e9:10.4f}{timing.margin_pct:10.2f}"
                     f"{timing.plateau_error_pct:11.3f}{timing.receiver_delay * 1e12:13.1f}{timing.crossings:11d}"
                     f"{timing.latest * 1e9:9.3f}")
    return "\n".join(lines) + "\n"
