from dataclasses import dataclass

import numpy as np

from ..simulate import measure
from ..simulate.runner import Job, Run, deck
from . import waveform

LINE_DELAY = 1e-9
SOURCE_RESISTANCE = 50.0
OPEN_END = 1e9
# Give the transient a maximum step of 15 ps, since with the print step of 10 ps LTRA stops 5 of the 90 driver runs
# with "timestep too small", four of them falling into the open line. With 12 or 15 ps all runs complete.
MAXIMUM_STEP = 15e-12
SAME_INSTANT = 1e-15
SLOPE_SPAN = 50e-12
PLATEAU_SLOPE = 0.1
PLATEAU_TIME = 0.2e-9
PLATEAU_MARGIN = 0.05
HISTOGRAM_EDGES = (0.0, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, np.inf)


class PlaybackError(RuntimeError):
    pass


def lossless_line(near, far, name, impedance, delay):
    """An LTRA line with r = g = 0 from near to far, whose per-unit values over len = 1 give its impedance and delay."""
    return "\n".join([f"oline {near} 0 {far} 0 {name}",
                       f".model {name} ltra r=0 g=0 l={impedance * delay:.9g} c={delay / impedance:.9g} len=1"])


@dataclass(frozen=True)
class Load:
    """A lossless LTRA line of LINE_DELAY, terminated at its far end by its impedance to Vcc / 2 or left open.

    The input load drives the pad through SOURCE_RESISTANCE and the line instead, so that the pad is the open
    end. near and far name the nodes at the line's two ends.
    """

    name: str
    impedance: float
    terminated: bool = False
    source: bool = False

    @property
    def nodes(self):
        return ("near", "pad") if self.source else ("pad", "far")

    def network(self, iovdd, pad="pad"):
        """The network's lines, with the pad's end of the line on the node pad."""
        near, far = ("near", pad) if self.source else (pad, "far")
        lines = []
        if self.source:
            lines += ["bsource source 0 v=v(iovdd)*(v(sense)*v(edge)+(1-v(sense))*(1-v(edge)))",
                      f"rsource source near {SOURCE_RESISTANCE:g}"]
        lines.append(lossless_line(near, far, self.name, self.impedance, LINE_DELAY))
        if self.terminated:
            lines += [f"rtermination far termination {self.impedance:g}",
                      f"vtermination termination 0 {iovdd / 2:.9g}"]
        elif not self.source:
            # Leak 1 Gohm at the open end, or the behavioural deck's operating point is singular at the pad.
            lines.append(f"rleak far 0 {OPEN_END:g}")
        return "\n".join(lines)


DRIVER_LOADS = (Load("line40", 40.0, terminated=True), Load("line65", 65.0, terminated=True), Load("open50", 50.0))
INPUT_LOADS = (Load("source50", 50.0, source=True),)
EDGES = ("rising", "falling")


def loads(cell):
    return DRIVER_LOADS if cell.output else INPUT_LOADS


def analysis(cell):
    return measure.analysis(cell, "playback", cell.playback_maximum_step or MAXIMUM_STEP)


@dataclass
class Switching:
    """Ku and Kd of one edge against waveform time."""

    time: np.ndarray
    up: np.ndarray
    down: np.ndarray


def switching(first, second, tables, c_comp, iovdd):
    """Ku and Kd of one edge from its two waveforms, each into its own R_fixture to V_fixture.

    At each time point of either waveform the pad current of the model, Ku Ipu(Vcc - V) + Kd Ipd(V) + Igc(V) +
    Ipc(Vcc - V) + C_comp dV/dt, must equal the current that the pad sends into the fixture with the sign
    reversed, in both fixtures. Those two equations give Ku and Kd. Currents are positive into the pad.
    """
    end = min(first.time[-1], second.time[-1])
    time = np.union1d(first.time, second.time)
    time = time[time <= end]
    # Merge instants that two grids hold in two roundings, or np.gradient turns the rounding into C_comp current.
    time = time[np.concatenate([[True], np.diff(time) > SAME_INSTANT])]
    rows = []
    for table in (first, second):
        voltage = np.interp(time, table.time, table.voltage)
        slope = np.gradient(voltage, time)
        fixture = (voltage - table.v_fixture) / table.r_fixture
        clamps = tables["gnd_clamp"].at(voltage) + tables["power_clamp"].at(iovdd - voltage)
        rows.append((tables["pullup"].at(iovdd - voltage), tables["pulldown"].at(voltage),
                     -fixture - clamps - c_comp * slope))
    (a1, b1, r1), (a2, b2, r2) = rows
    determinant = a1 * b2 - a2 * b1
    scale = np.abs(a1 * b2) + np.abs(a2 * b1)
    singular = ~(np.abs(determinant) > 1e-9 * scale)
    if time.size < 2 or singular.any():
        where = time[np.argmax(singular)] if singular.any() else 0.0
        raise PlaybackError(f"the two waveforms give no Ku and Kd at {where * 1e9:.4g} ns, where their "
                            "fixtures load the pad alike")
    return Switching(time, (r1 * b2 - r2 * b1) / determinant, (a1 * r2 - a2 * r1) / determinant)


def _wrapped(words, width=8):
    """Words in continuation lines of width words each, since a PWL of 2,000 points is too long for one line."""
    return "\n+ ".join(" ".join(words[index:index + width]) for index in range(0, len(words), width))


def _table(argument, table):
    pairs = [f"{x:.9g}, {y:.9g}," for x, y in zip(table.voltage, table.current)]
    return f"pwl({argument},\n+ {_wrapped(pairs)[:-1]})"


def clamp_terms(node, tables):
    """The currents of both clamps into node as pwl() functions of their own axes."""
    return [_table(f"v({node})", tables["gnd_clamp"]), _table(f"v(iovdd)-v({node})", tables["power_clamp"])]


def _pwl(name, node, edge_time, values, lag=0.0):
    shift = measure.EDGE_MIDDLE - measure.LEAD + lag
    points = [f"{time + shift:.9g} {value:.9g}" for time, value in zip(edge_time, values)]
    return f"{name} {node} 0 pwl(0 {values[0]:.9g}\n+ {_wrapped(points)})"


def driver_terms(pad, tables, edge=None, suffix="", lag=0.0):
    """The PWL sources of Ku and Kd of one edge on the nodes up and down, each name ending in suffix and shifted
    by lag, and the terms of the model's current into pad, the driver's and both clamps'. Without an edge the
    current is the clamps' alone."""
    sources, terms = [], []
    if edge is not None:
        up, down = f"up{suffix}", f"down{suffix}"
        sources += [_pwl(f"v{up}", up, edge.time, edge.up, lag), _pwl(f"v{down}", down, edge.time, edge.down, lag)]
        terms += [f"v({up})*{_table(f'v(iovdd)-v({pad})', tables['pullup'])}",
                  f"v({down})*{_table(f'v({pad})', tables['pulldown'])}"]
    return sources, terms + clamp_terms(pad, tables)


def model_deck(load, tables, c_comp, iovdd, edge=None):
    """The behavioural deck of one model in one network, for one edge of a driver or both edges of an input.

    The pad current is a B source with the I-V tables as pwl() functions of the pad voltage, and Ku and Kd are
    PWL voltage sources on waveform time, whose 0 lies LEAD before the stimulus.
    """
    sources, terms = driver_terms("pad", tables, edge)
    near, far = load.nodes
    return deck("model", iovdd=f"{iovdd:.9g}", sources="\n".join(sources), current="\n+ + ".join(terms),
                c_comp=f"{c_comp:.9g}", network=load.network(iovdd), near=near, far=far, **measure.edge_values())


def transistor_jobs(cell, condition, libraries_text, netlist, networks=None):
    """One job for each load (or each of networks), with a run for each edge, of the kit pad at one condition."""
    values = measure.cell_values(cell, netlist)
    jobs = []
    for load in networks or loads(cell):
        near, far = load.nodes
        text = deck("playback", libraries=libraries_text, vdd=condition.vdd, iovdd=condition.iovdd,
                    network=load.network(condition.iovdd), near=near, far=far, **values, **measure.edge_values())
        job = Job(f"{cell.name} {condition.label()} {load.name}", text)
        for edge in EDGES:
            sources = measure.source_values(condition, vsense=1.0 if edge == "rising" else 0.0,
                                            ven=condition.vdd if cell.output else 0.0)
            job.runs.append(Run(sources, condition.temperature, analysis(cell), ("time", f"v({near})", f"v({far})")))
        jobs.append(job)
    return jobs


def column_tables(model, column):
    """The I-V tables, the supply and C_comp of one column of a written model."""
    tables = {name: by_column[column] for name, by_column in model["tables"].items()}
    return tables, model["voltage_range"][column], model["c_comp"][column]


def switchings(cell, model, column):
    """Ku and Kd of each edge of the written model's column, none for a pad without a driver."""
    tables, iovdd, c_comp = column_tables(model, column)
    edges = {}
    if cell.output:
        for edge in EDGES:
            pair = [waveforms[column] for name, waveforms in model["waveforms"] if name == edge]
            if len(pair) != 2:
                raise PlaybackError(f"the model has {len(pair)} {edge} waveforms, not two")
            edges[edge] = switching(*pair, tables, c_comp, iovdd)
    return edges


def model_jobs(cell, model, column, edges, networks=None):
    """The jobs of the written model's column with the Ku and Kd of switchings(), in the order of
    transistor_jobs' runs, one job a run."""
    tables, iovdd, c_comp = column_tables(model, column)
    jobs = []
    for load in networks or loads(cell):
        near, far = load.nodes
        for edge in EDGES:
            text = model_deck(load, tables, c_comp, iovdd, edges.get(edge))
            sources = (("vsense", 1.0 if edge == "rising" else 0.0),)
            run = Run(sources, 27.0, analysis(cell), ("time", f"v({near})", f"v({far})"))
            jobs.append(Job(f"{cell.name} model {column} {load.name} {edge}", text, [run]))
    return jobs


@dataclass(frozen=True)
class Plateau:
    start: float
    end: float
    low: float
    high: float
    level: float


@dataclass(frozen=True)
class Threshold:
    """The level at which a node is timed, the first step that it halves, and whether it was moved off a
    plateau to the middle of a rise."""

    level: float
    initial: float
    step: float
    moved: bool


def checked(time, voltage):
    try:
        return waveform.checked(time, voltage)
    except waveform.FigureError as error:
        raise PlaybackError(str(error)) from None


def plateaus(time, voltage):
    """The stretches of at least PLATEAU_TIME where the slope over SLOPE_SPAN stays under PLATEAU_SLOPE of the
    waveform's steepest, in time order."""
    time, voltage = checked(time, voltage)
    grid = np.arange(time[0], time[-1], SLOPE_SPAN / 5)
    half = SLOPE_SPAN / 2
    slope = (np.interp(grid + half, time, voltage) - np.interp(grid - half, time, voltage)) / SLOPE_SPAN
    steepest = np.max(np.abs(slope))
    if steepest == 0:
        raise PlaybackError("the waveform does not move")
    flat = np.concatenate([[False], np.abs(slope) < PLATEAU_SLOPE * steepest, [False]])
    starts = np.flatnonzero(~flat[:-1] & flat[1:])
    ends = np.flatnonzero(flat[:-1] & ~flat[1:])
    found = []
    for start, end in zip(starts, ends):
        if grid[end - 1] - grid[start] >= PLATEAU_TIME:
            values = np.interp(grid[start:end], time, voltage)
            found.append(Plateau(float(grid[start]), float(grid[end - 1]), float(values.min()),
                                 float(values.max()), float(np.median(values))))
    return found


def threshold(time, voltage, whole=False):
    """The midpoint of the waveform's first step, from its initial level to its first plateau, moved to the
    middle of the nearest rise between two plateaus where it lies within PLATEAU_MARGIN of the first step of a
    plateau. With whole, the step runs to the waveform's last value instead, the end of its whole swing.

    The margin is taken of the first step, not of the whole swing, because a weak pad climbs the open line in
    steps of under 5% of the swing (Out4mA at min, 117 mV of 3.0 V at the near end), so that no rise would clear
    the plateaus beside it.
    """
    time, voltage = checked(time, voltage)
    found = plateaus(time, voltage)
    if len(found) < 2 or found[0].start > time[0]:
        raise PlaybackError("the waveform has no initial level followed by a plateau in its window")
    initial = found[0].level
    step = (voltage[-1] if whole else found[1].level) - initial
    margin = PLATEAU_MARGIN * abs(found[1].level - initial)

    def near(level):
        return any(plateau.low - margin <= level <= plateau.high + margin for plateau in found)

    level = initial + step / 2
    if not near(level):
        return Threshold(level, initial, step, False)
    rises = [(before.level + after.level) / 2 for before, after in zip(found, found[1:])]
    clear = [rise for rise in rises if not near(rise)]
    if not clear:
        raise PlaybackError(f"every rise of the waveform lies within {PLATEAU_MARGIN:.0%} of the first step of a "
                            "plateau")
    return Threshold(min(clear, key=lambda rise: abs(rise - level)), initial, step, True)


@dataclass
class Comparison:
    """The model against the transistor pad in one load and edge. delay and model_delay run from the stimulus
    to the far end's crossing of the transistor's threshold there, ratio is their difference over the time
    bound, and errors and samples give the voltage error at each end in % of that end's first step.

    Two reported ratios judge the same difference with the line's delay taken out of the bound
    (line_free_ratio), and the far end's crossing of the midpoint of its whole swing (swing_ratio). movement gives
    how far the transistor run still moves at each end over the last MOVEMENT_SPAN of its window, as a share of its
    swing.
    """

    load: str
    edge: str
    threshold: Threshold
    delay: float
    model_delay: float
    ratio: float
    errors: dict
    samples: dict
    line_free_ratio: float
    swing_ratio: float
    millivolts: dict
    movement: dict


def _node(vectors, node, what):
    try:
        return checked(np.real(vectors["time"]), np.real(vectors[f"v({node})"]))
    except (KeyError, TypeError):
        raise PlaybackError(f"the {what} run has no {node} waveform") from None


def compare(load, edge, transistor, model):
    """Judge one case from the vectors of its transistor and model runs, both on deck time."""
    errors, samples, millivolts, movement = {}, {}, {}, {}
    for end, node in zip(("near", "far"), load.nodes):
        time, voltage = _node(transistor, node, "transistor")
        try:
            movement[end] = measure.movement(time, voltage)
        except measure.MeasurementError as error:
            raise PlaybackError(f"the transistor run at the {end} end: {error}") from None
        model_time, model_voltage = _node(model, node, "model")
        if model_time[0] > time[0] or model_time[-1] < time[-1] * (1 - 1e-9):
            raise PlaybackError(f"the model run does not cover the transistor run's window at the {end} end")
        step = abs(threshold(time, voltage).step)
        difference = np.abs(np.interp(time, model_time, model_voltage) - voltage)
        errors[end] = float(difference.max() / step * 100)
        millivolts[end] = float(difference.max() * 1e3)
        grid = np.arange(time[0], time[-1], measure.TRANSIENT_STEP)
        sampled = np.interp(grid, model_time, model_voltage) - np.interp(grid, time, voltage)
        samples[end] = np.abs(sampled) / step * 100
    time, voltage = _node(transistor, load.nodes[1], "transistor")
    model_time, model_voltage = _node(model, load.nodes[1], "model")
    far = threshold(time, voltage)
    rising = far.step > 0
    delay = _crossing(time, voltage, far.level, rising, "transistor") - measure.EDGE_MIDDLE
    model_delay = _crossing(model_time, model_voltage, far.level, rising, "model") - measure.EDGE_MIDDLE
    ratio = abs(model_delay - delay) / waveform.time_bound(delay)
    line_free_ratio = abs(model_delay - delay) / waveform.time_bound(delay - LINE_DELAY)
    whole = threshold(time, voltage, whole=True)
    swing_delay = _crossing(time, voltage, whole.level, whole.step > 0, "transistor") - measure.EDGE_MIDDLE
    swing_model = _crossing(model_time, model_voltage, whole.level, whole.step > 0, "model") - measure.EDGE_MIDDLE
    swing_ratio = abs(swing_model - swing_delay) / waveform.time_bound(swing_delay)
    return Comparison(load.name, edge, far, delay, model_delay, float(ratio), errors, samples,
                      float(line_free_ratio), float(swing_ratio), millivolts, movement)


def _crossing(time, voltage, level, rising, what):
    try:
        return waveform.crossing(time, voltage, level, rising)
    except waveform.FigureError as error:
        raise PlaybackError(f"the {what} far end: {error}") from None


def simulate(cell, column, model, condition, pool, folder, header=None, netlist=None, networks=None):
    """Play back one column of a written model and the kit pad at its condition in every load, or in each of
    networks. Gives the (load, edge) cases, the vectors of the transistor and of the model run of each, and the Ku
    and Kd of each edge."""
    kit = pool.kit
    netlist = netlist or kit.netlist
    networks = networks or loads(cell)
    text = measure.libraries(kit, condition.process, folder, header, netlist)
    edges = switchings(cell, model, column)
    transistor = transistor_jobs(cell, condition, text, netlist, networks)
    behavioural = model_jobs(cell, model, column, edges, networks)
    results = pool.map(transistor + behavioural)
    direct = [vectors for result in results[:len(transistor)] for vectors in result]
    played = [result[0] for result in results[len(transistor):]]
    for vectors in direct:
        end = float(np.real(vectors["time"])[-1])
        if end < measure.stop_time(cell, "playback") * (1 - 1e-9):
            raise PlaybackError(f"a transistor run ended at {end * 1e9:.4g} ns, before the end of its window")
    return [(load, edge) for load in networks for edge in EDGES], direct, played, edges


def run(cell, column, model, condition, pool, folder, header=None, netlist=None):
    """Play back one column of a written model and the kit pad at its condition in every load, and compare.
    Gives the comparisons and the Ku and Kd of each edge."""
    cases, direct, played, edges = simulate(cell, column, model, condition, pool, folder, header, netlist)
    return [compare(load, edge, one, other) for (load, edge), one, other in zip(cases, direct, played)], edges


def histogram(comparisons, end):
    """Counts of the voltage error samples at one end, over all cases, in the bins of HISTOGRAM_EDGES."""
    samples = np.concatenate([comparison.samples[end] for comparison in comparisons])
    counts, _ = np.histogram(samples, bins=np.array(HISTOGRAM_EDGES))
    return counts


def _bin(low, high):
    return f"{low:g} to {high:g}%" if np.isfinite(high) else f"over {low:g}%"


def report(cell, column, condition, comparisons, edges):
    """The text report of one cell and column: each case, the range of Ku and Kd, and the error histogram of
    each end."""
    lines = [f"Playback of {cell.name}, column {column} ({condition.label()}), against the kit pad.",
             "Ratios are the difference of the far end's crossing over max(5% of the delay, 2 ps), of the delay "
             f"less the line's {LINE_DELAY * 1e9:g} ns, and at the midpoint of the whole swing. Voltage errors are the "
             "worst over the run in % of the first step at their end and in mV. The last column is how far the "
             f"transistor run still moves over the last {measure.MOVEMENT_SPAN * 1e12:g} ps of its window, in % of its "
             "swing, at the end that moves most.", "",
             f"{'load':9}{'edge':9}{'threshold V':>12}{'moved':>7}{'delay ns':>10}{'model ns':>10}{'ratio':>8}"
             f"{'no line':>9}{'swing':>8}{'near %':>9}{'far %':>8}{'near mV':>9}{'far mV':>8}{'moves %':>9}"]
    for comparison in comparisons:
        lines.append(f"{comparison.load:9}{comparison.edge:9}{comparison.threshold.level:12.4f}"
                     f"{'yes' if comparison.threshold.moved else 'no':>7}{comparison.delay * 1e9:10.4f}"
                     f"{comparison.model_delay * 1e9:10.4f}{comparison.ratio:8.3f}{comparison.line_free_ratio:9.3f}"
                     f"{comparison.swing_ratio:8.3f}{comparison.errors['near']:9.2f}{comparison.errors['far']:8.2f}"
                     f"{comparison.millivolts['near']:9.1f}{comparison.millivolts['far']:8.1f}"
                     f"{max(comparison.movement.values()) * 100:9.4f}")
    if edges:
        lines.append("")
        for edge, coefficients in edges.items():
            lines.append(f"{edge}: Ku from {coefficients.up.min():.4f} to {coefficients.up.max():.4f}, Kd from "
                         f"{coefficients.down.min():.4f} to {coefficients.down.max():.4f}, "
                         f"{coefficients.time.size} points")
    lines += ["", f"Voltage error samples every {measure.TRANSIENT_STEP * 1e12:g} ps, in % of the first step:", "",
              f"{'error':16}{'near end':>10}{'far end':>10}"]
    near, far = histogram(comparisons, "near"), histogram(comparisons, "far")
    for low, high, first, second in zip(HISTOGRAM_EDGES, HISTOGRAM_EDGES[1:], near, far):
        lines.append(f"{_bin(low, high):16}{first:10d}{second:10d}")
    return "\n".join(lines) + "\n"


def plot(path, cell, column, comparisons):
    """The error histograms of both ends as a PNG."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.5), sharey=True)
    labels = [_bin(low, high) for low, high in zip(HISTOGRAM_EDGES, HISTOGRAM_EDGES[1:])]
    for axis, end in zip(axes, ("near", "far")):
        axis.bar(range(len(labels)), histogram(comparisons, end))
        axis.set_xticks(range(len(labels)), labels, rotation=45, ha="right", fontsize=7)
        axis.set_yscale("log")
        axis.set_title(f"{end} end")
        axis.set_xlabel("voltage error, % of the first step")
    axes[0].set_ylabel("samples")
    figure.suptitle(f"{cell.name} {column}: model against the kit pad")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


FIGURES = {
    "crossing_error_ratio": lambda comparison: comparison.ratio,
    "voltage_error_pct_of_step": lambda comparison: max(comparison.errors.values()),
    "line_free_crossing_error_ratio": lambda comparison: comparison.line_free_ratio,
    "swing_crossing_error_ratio": lambda comparison: comparison.swing_ratio,
    "movement_pct_of_swing": lambda comparison: max(comparison.movement.values()) * 100,
}


def moving(comparisons):
    """The cases whose transistor run still moves by more than MOVEMENT_LIMIT of its swing over the last
    MOVEMENT_SPAN of its window, at either end, as lines that name the load, the edge and the end."""
    return [f"{comparison.load} {comparison.edge} at the {end} end moves {share:.3%} of its swing"
            for comparison in comparisons for end, share in comparison.movement.items()
            if share > measure.MOVEMENT_LIMIT]


def worst(comparisons):
    """Each figure's worst value over all cases, with the case that gives it."""
    if not comparisons:
        raise PlaybackError("no case to judge")
    found = {}
    for name, figure in FIGURES.items():
        case = max(comparisons, key=figure)
        found[name] = (figure(case), case)
    return found
