from dataclasses import dataclass, field

import numpy as np

from ..reference import drive, liberty
from ..simulate import measure
from ..simulate.runner import Job, Run, deck
from . import playback, waveform
from .compare import state_total

# The drive strength document's conditions by the IBIS column that bears the same name.
DOCUMENT_CONDITIONS = {"typ": "NOM", "min": "SLOW", "max": "FAST"}
# Set a maximum step on every capacitive-load transient, since without one a transistor run into a few pF stopped
# with "timestep too small" on a falling c2p breakpoint.
MAXIMUM_STEP = 10e-12
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10}


class AgreementError(RuntimeError):
    pass


@dataclass(frozen=True)
class CapacitiveLoad:
    """A capacitor from the pad to ground, the load of the kit's Liberty tables."""

    capacitance: float

    @property
    def name(self):
        return f"{self.capacitance * 1e12:g}pF"

    @property
    def nodes(self):
        return ("pad", "pad")

    def network(self, iovdd):
        # Leak 1 Gohm beside the load, or the behavioural deck's operating point is singular at the pad.
        return f"cload pad 0 {self.capacitance:.9g}\nrleak pad 0 {playback.OPEN_END:g}"


@dataclass(frozen=True)
class Point:
    """One value of the kit's tables against the model, in SI units."""

    name: str
    model: float
    kit: float

    @property
    def error(self):
        if not (np.isfinite(self.model) and np.isfinite(self.kit)) or self.kit == 0:
            raise AgreementError(f"{self.name}: the model gives {self.model:g} against the kit's {self.kit:g}")
        return abs(self.model - self.kit) / abs(self.kit) * 100


def median(points):
    """The median error in % over the points, each point once."""
    if not points:
        raise AgreementError("no point to judge")
    return float(np.median([point.error for point in points]))


def worst(points):
    """The point of the largest error, the first of equals."""
    if not points:
        raise AgreementError("no point to judge")
    return max(points, key=lambda point: point.error)


def currents(model, column):
    """The written model's sink current into the pad held at Vcc in its low state, and its source current out of the
    pad held at 0 V in its high state, each table plus both clamps."""
    tables = model["tables"]
    iovdd = model["voltage_range"][column]
    sink = float(state_total(tables, column, "low", np.array([iovdd]), iovdd)[0])
    source = -float(state_total(tables, column, "high", np.array([0.0]), iovdd)[0])
    return {"sink": sink, "source": source}


@dataclass(frozen=True)
class Timing:
    """What the Liberty file says of its delays: the input slew of the c2p ramp, the instant at which c2p crosses
    its input threshold and the pad level that ends the delay, per edge of the pad, the table of each edge, the
    table's loads in F, and the units in s and F of its values and loads."""

    slew: float
    start: dict
    level: dict
    tables: dict
    loads: tuple
    time_unit: float
    load_unit: float


def rails(library, cell, pin):
    """The ground and power voltages of a pin, from the voltage_map of its related ground and power pins, which
    Liberty takes its thresholds of."""
    group = library.top.child("cell", cell).child("pin", pin)
    return (library.voltage(group.attribute("related_ground_pin")),
            library.voltage(group.attribute("related_power_pin")))


def timing(library, cell, condition):
    """The slew, thresholds and c2p to pad tables of the cell in the library, for the linear c2p ramp of the
    benches from 0 to vdd over EDGE_LENGTH."""
    time_unit = TIME_UNITS.get(str(library.unit("time_unit")).replace('"', "").lower())
    capacitance = str(library.unit("capacitive_load_unit")).replace(" ", "").lower().split(",")
    if time_unit is None or len(capacitance) != 2 or capacitance[1] not in CAPACITANCE_UNITS:
        raise AgreementError(f"{library.path.name}: units {library.unit('time_unit')} and "
                             f"{library.unit('capacitive_load_unit')} are not read here")
    load_unit = float(capacitance[0]) * CAPACITANCE_UNITS[capacitance[1]]
    low, high = rails(library, cell, "c2p")
    vol, voh = rails(library, cell, "pad")
    if abs(low) > 1e-9 or abs(high - condition.vdd) > 1e-6 or abs(vol) > 1e-9 or abs(voh - condition.iovdd) > 1e-6:
        raise AgreementError(f"{library.path.name}: the rails of c2p, {low:g} to {high:g} V, and of the pad, {vol:g} "
                             f"to {voh:g} V, are not those of {condition.label()}")
    slews = set()
    for sense in ("rise", "fall"):
        lower = library.threshold(f"slew_lower_threshold_pct_{sense}")
        upper = library.threshold(f"slew_upper_threshold_pct_{sense}")
        # Liberty's slew index times the derate is the time between the slew thresholds
        slews.add(round((upper - lower) / 100 * measure.EDGE_LENGTH / library.threshold("slew_derate_from_library")
                        / time_unit, 9))
    if len(slews) != 1:
        raise AgreementError(f"{library.path.name}: the slew thresholds of rising and falling inputs differ")
    tables = library.delays(cell)
    start, level = {}, {}
    for edge, sense in (("rising", "rise"), ("falling", "fall")):
        share = library.threshold(f"input_threshold_pct_{sense}") / 100
        ramp = share if edge == "rising" else 1 - share
        start[edge] = measure.EDGE_MIDDLE - measure.EDGE_LENGTH / 2 + ramp * measure.EDGE_LENGTH
        level[edge] = vol + library.threshold(f"output_threshold_pct_{sense}") / 100 * (voh - vol)
    loads = tables["rising"].index_2 if tables["rising"].variables[1] == liberty.LOAD else tables["rising"].index_1
    if tables["falling"].index_2 != tables["rising"].index_2 or tables["falling"].index_1 != tables["rising"].index_1:
        raise AgreementError(f"{library.path.name}: the rising and falling tables of {cell} have different indices")
    return Timing(slews.pop(), start, level, tables, tuple(value * load_unit for value in loads), time_unit, load_unit)


def kit_delay(timing, edge, capacitance):
    """The Liberty delay of one edge into a load in F at the benches' input slew, in s."""
    at = {liberty.SLEW: timing.slew, liberty.LOAD: capacitance / timing.load_unit}
    return timing.tables[edge].at(**at) * timing.time_unit


def analysis(cell):
    return measure.analysis(cell, "load", MAXIMUM_STEP)


def model_jobs(cell, model, column, edges, loads):
    """One job a run of the written model's column into each load on each edge."""
    tables, iovdd, c_comp = playback.column_tables(model, column)
    jobs = []
    for load in loads:
        for edge in playback.EDGES:
            text = playback.model_deck(load, tables, c_comp, iovdd, edges[edge])
            run = Run((("vsense", 1.0 if edge == "rising" else 0.0),), 27.0, analysis(cell), ("time", "v(pad)"))
            jobs.append(Job(f"{cell.name} model {column} {load.name} {edge}", text, [run]))
    return jobs


def transistor_job(cell, condition, libraries_text, netlist, load):
    """The kit pad into one load, a run for each edge."""
    text = deck("load", libraries=libraries_text, **measure.DECK_SUPPLIES, **measure.cell_values(cell, netlist),
                network=load.network(condition.iovdd), **measure.edge_values())
    job = Job(f"{cell.name} {condition.label()} {load.name}", text)
    for edge in playback.EDGES:
        sources = measure.source_values(condition, vsense=1.0 if edge == "rising" else 0.0, ven=condition.vdd)
        job.runs.append(Run(sources, condition.temperature, analysis(cell), ("time", "v(pad)")))
    return job


def current_job(cell, condition, libraries_text, netlist):
    """The kit pad's sink current with the pad held at Vcc in the low state and its source current with the pad at
    0 V in the high state, as a DC point each."""
    text = deck("dc", libraries=libraries_text, **measure.DECK_SUPPLIES, **measure.cell_values(cell, netlist))
    job = Job(f"{cell.name} {condition.label()} drive currents", text)
    for c2p, pad in ((0.0, condition.iovdd), (condition.vdd, 0.0)):
        sources = measure.source_values(condition, vc2p=c2p, ven=condition.vdd, vpad=0.0)
        job.runs.append(Run(sources, condition.temperature, f"dc vpad {pad:.6g} {pad:.6g} 1",
                            ("v-sweep", "vpad#branch")))
    return job


def delay(vectors, timing, edge, what):
    """The time from c2p's input threshold to the pad's output threshold in the sense of the edge."""
    try:
        time, voltage = waveform.checked(np.real(vectors["time"]), np.real(vectors["v(pad)"]))
        return waveform.crossing(time, voltage, timing.level[edge], edge == "rising") - timing.start[edge]
    except (KeyError, TypeError):
        raise AgreementError(f"{what} has no pad waveform") from None
    except waveform.FigureError as error:
        raise AgreementError(f"{what}: {error}") from None


def _single(vectors, what):
    try:
        current = -np.real(vectors["vpad#branch"])
    except (KeyError, TypeError):
        raise AgreementError(f"{what} has no pad current") from None
    if current.size != 1 or not np.isfinite(current[0]):
        raise AgreementError(f"{what} gives {current.size} pad currents, not one finite one")
    return float(current[0])


def document_currents(document, cell, column, written):
    """The written sink and source currents against the drive strength document's at the column's condition, and
    a sentence for each kind of current of which the document has no row for the cell. A row that lacks the
    condition fails."""
    points, absent = [], []
    for kind, heading in drive.HEADINGS.items():
        if cell not in document[kind]:
            absent.append(f"The drive strength document has no row for {cell} under {heading.replace('-', ' ')}, so "
                          f"the {kind} current is not compared.")
            continue
        points.append(Point(f"{kind} current", written[kind],
                            drive.current(document, kind, cell, DOCUMENT_CONDITIONS[column])))
    return points, absent


@dataclass
class Result:
    """The kit comparison of one cell and column, and the direct runs that check one point of each kind. absent
    says of which kinds of current the drive strength document has no row for the cell."""

    currents: list
    delays: list
    direct_currents: list
    direct_delays: list
    library: str
    absent: list = field(default_factory=list)

    @property
    def points(self):
        return self.currents + self.delays


def run(cell, column, model, condition, pool, folder, kit, header=None, netlist=None):
    """Compare one column of a written model with the kit's drive strength document and with the kit's Liberty file
    at the column's condition. The kit pad is run too, at the drive currents and into the smallest and the largest
    load of the Liberty table, to check one point of each kind against a direct run. Where the document has no
    row for the cell, its currents are left out, Result.absent says so, and the Liberty comparison still runs."""
    netlist = netlist or kit.netlist
    document = drive.read(kit.document)
    library = liberty.library_for(kit.liberty, condition)
    found = timing(library, cell.name, condition)
    written = currents(model, column)
    current_points, absent = document_currents(document, cell.name, column, written)
    loads = [CapacitiveLoad(value) for value in found.loads]
    edges = playback.switchings(cell, model, column)
    text = measure.libraries(kit, condition.process, folder, header, netlist)
    ends = [loads[0], loads[-1]]
    jobs = [current_job(cell, condition, text, netlist)]
    jobs += [transistor_job(cell, condition, text, netlist, load) for load in ends]
    jobs += model_jobs(cell, model, column, edges, loads)
    results = pool.map(jobs)
    direct_currents = [Point(f"{kind} current against the kit pad", written[kind],
                             sign * _single(vectors, f"the kit pad's {kind} current run"))
                       for kind, sign, vectors in zip(("sink", "source"), (1.0, -1.0), results[0])]
    direct = {load: dict(zip(playback.EDGES, vectors)) for load, vectors in zip(ends, results[1:3])}
    played = iter(results[3:])
    delay_points, direct_delays = [], []
    for load in loads:
        for edge in playback.EDGES:
            vectors = next(played)[0]
            model_delay = delay(vectors, found, edge, f"the model run into {load.name} {edge}")
            delay_points.append(Point(f"{edge} delay into {load.name}", model_delay,
                                      kit_delay(found, edge, load.capacitance)))
            if load in direct:
                direct_delays.append(Point(f"{edge} delay into {load.name} against the kit pad", model_delay,
                                           delay(direct[load][edge], found, edge,
                                                 f"the kit pad run into {load.name} {edge}")))
    return Result(current_points, delay_points, direct_currents, direct_delays, library.path.name, absent)


def _value(point):
    if "current" in point.name:
        return f"{point.model * 1e3:10.3f}{point.kit * 1e3:10.3f}  mA"
    return f"{point.model * 1e9:10.4f}{point.kit * 1e9:10.4f}  ns"


def report(cell, column, condition, result):
    """The text report of one cell and column: every point with its error, the median and the worst."""
    lines = [f"{cell.name}, column {column} ({condition.label()}), against the kit's drive strength document at "
             f"{DOCUMENT_CONDITIONS[column]} and {result.library}.",
             "Delays run from c2p's input threshold to the pad's output threshold, at the Liberty file's thresholds, "
             "with the table read at the input slew of the benches' c2p ramp.", *result.absent, "",
             f"{'point':36}{'model':>10}{'kit':>10}{'':4}{'error %':>9}"]
    for point in result.points:
        lines.append(f"{point.name:36}{_value(point)}{point.error:9.2f}")
    chosen = worst(result.points)
    lines += ["", f"median error {median(result.points):.2f}%, worst {chosen.error:.2f}% at {chosen.name}", "",
              "Checks against direct runs of the kit pad:", ""]
    for point in result.direct_currents + result.direct_delays:
        lines.append(f"{point.name:52}{_value(point)}{point.error:9.3f}")
    return "\n".join(lines) + "\n"
