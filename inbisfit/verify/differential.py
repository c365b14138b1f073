from dataclasses import dataclass

import numpy as np

from ..ibis import parse
from ..kit import ports
from ..simulate import measure
from ..simulate.runner import Job, Run, deck
from . import playback, waveform
from .package import Package

LINE_DELAY = 1e-9
ODD_IMPEDANCE = 50.0
EVEN_IMPEDANCE = 60.0
TERMINATION = 50.0
ACROSS = 100.0
EDGES = ("rising", "falling")
NAMES = ("time", "v(padp)", "v(padn)", "v(farp)", "v(farn)")
# Keep a lag within the lead of the waveform tables, so that every edge and its Ku and Kd start after time 0.
LAG_LIMIT = measure.LEAD - measure.EDGE_LENGTH


class DifferentialError(RuntimeError):
    pass


def _mode_line(element, near, far, impedance, delay):
    return "\n".join([f"o{element} {near} 0 {far} 0 {element}",
                      f".model {element} ltra r=0 g=0 l={impedance * delay:.9g} c={delay / impedance:.9g} len=1"])


def _mode_end(end, positive, negative):
    """Controlled sources that put the even and odd voltages of the nodes positive and negative on the mode lines'
    ends at end and draw each mode's current back out of both nodes."""
    even, odd = f"even{end}", f"odd{end}"
    return [f"b{even} {even}x 0 v=0.5*(v({positive})+v({negative}))",
            f"v{even} {even}x {even} 0",
            f"b{odd} {odd}x 0 v=0.5*(v({positive})-v({negative}))",
            f"v{odd} {odd}x {odd} 0",
            f"f{even}p {positive} 0 v{even} 1",
            f"f{odd}p {positive} 0 v{odd} 1",
            f"f{even}n {negative} 0 v{even} 1",
            f"f{odd}n {negative} 0 v{odd} -1"]


def coupled_pair(near, far, odd=ODD_IMPEDANCE, even=EVEN_IMPEDANCE, delay=LINE_DELAY):
    """A symmetric lossless coupled pair from the nodes near (P, N) to far (P, N), as its even and odd modes.

    Each mode is an LTRA line. At each end the mode voltages are half the sum and half the difference of the two
    nodes, and each node carries the sum (P) or the difference (N) of the mode currents. With these scales the
    even line has the even-mode impedance and the odd line the odd-mode impedance, each the impedance of one
    conductor with the other driven alike or opposite.
    """
    return "\n".join([*_mode_end("near", *near), *_mode_end("far", *far),
                      _mode_line("even", "evennear", "evenfar", even, delay),
                      _mode_line("odd", "oddnear", "oddfar", odd, delay)])


def pin_lines(package, die, pin, suffix):
    """The package deck lines of one pin of the pair from its die pad to its pin, with suffix on each element
    name and on the inner node."""
    lines = []
    for line in package.lines(die, pin):
        name, *words = line.split()
        lines.append(" ".join([name + suffix, *(word + suffix if word == "package" else word for word in words)]))
    return lines


@dataclass(frozen=True)
class PairLoad:
    """The coupled pair from the pads, or from the pins behind the packages of P and N, to the far ends, with
    ACROSS ohm across the far ends or each far end terminated by TERMINATION ohm to Vcc / 2."""

    name: str
    across: bool

    def network(self, iovdd, packages=None):
        # Leak 1 Gohm at each pad, or the behavioural deck's operating point is singular there, because the pads
        # meet the pair only through its controlled sources.
        near = ("padp", "padn")
        lines = []
        if packages is not None:
            near = ("pinp", "pinn")
            for package, pad, pin, suffix in zip(packages, ("padp", "padn"), near, "pn"):
                lines += pin_lines(package, pad, pin, suffix)
        lines += [coupled_pair(near, ("farp", "farn")),
                  f"rleakp padp 0 {playback.OPEN_END:g}", f"rleakn padn 0 {playback.OPEN_END:g}"]
        if self.across:
            lines.append(f"racross farp farn {ACROSS:g}")
        else:
            lines += [f"rterminationp farp termination {TERMINATION:g}",
                      f"rterminationn farn termination {TERMINATION:g}",
                      f"vtermination termination 0 {iovdd / 2:.9g}"]
        return "\n".join(lines)


LOADS = (PairLoad("across100", True), PairLoad("midrail50", False))


@dataclass(frozen=True)
class WrittenPair:
    """One [Diff Pin] row of a component file as the shared parser reads it: the non-inverting pin, the inverting
    pin, tdelay by column, and the packages of P and N from their [Pin] rows."""

    pin: str
    inv_pin: str
    delays: dict
    packages: tuple


def written_pair(text, model):
    """The first [Diff Pin] row of a component whose pins both name the [Model] model. A tdelay_min or tdelay_max
    of NA takes tdelay_typ, as IBIS defines it."""
    ibis, _ = parse.read_text(text)
    pins = {pin.name: pin for pin in ibis.pins}
    for row in ibis.diff_pins:
        positive, negative = pins.get(row.pin), pins.get(row.inv_pin)
        if positive is None or negative is None or {positive.model, negative.model} != {model}:
            continue
        typ = row.delays[0]
        delays = dict(zip(("typ", "min", "max"),
                          (typ, *(typ if value is None else value for value in row.delays[1:]))))
        if not all(parse.usable(value) for value in delays.values()):
            raise DifferentialError(f"tdelay of the pair of {row.pin} and {row.inv_pin} on line {row.line} does not "
                                    "read")
        for pin in (positive, negative):
            if len(pin.values) != 3 or not all(parse.usable(value) for value in pin.values):
                raise DifferentialError(f"R_pin, L_pin and C_pin of the pin {pin.name} on line {pin.line} do not "
                                        "read")
        return WrittenPair(row.pin, row.inv_pin, delays, (Package(*positive.values), Package(*negative.values)))
    raise DifferentialError(f"the component has no [Diff Pin] row of two pins of {model}")


def analysis(cell):
    return measure.analysis(cell, "pair", playback.MAXIMUM_STEP)


def checked_lag(lag):
    if not (np.isfinite(lag) and abs(lag) <= LAG_LIMIT):
        raise DifferentialError(f"a lag of {lag * 1e12:g} ps lies beyond the {LAG_LIMIT * 1e12:g} ps that the "
                                "decks allow")
    return float(lag)


def launch(lag):
    """The deck time at which the earlier of the two edges starts."""
    return measure.EDGE_MIDDLE - measure.EDGE_LENGTH / 2 + min(lag, 0.0)


def _renamed(netlist, cell, suffix):
    renamed = {"c2p": f"c2p{suffix}", "pad": f"pad{suffix}"}
    return " ".join(renamed.get(name, name) for name in ports(netlist, cell.name))


def transistor_jobs(cell, condition, libraries_text, netlist, lag=0.0, packages=None):
    """One job for each load of two kit pads driven by complementary edges, the non-inverting pad's lag later, with
    a run for each edge of the non-inverting pad. packages gives the package of P and of N where the pads reach the
    pair through them."""
    lag = checked_lag(lag)
    jobs = []
    for load in LOADS:
        text = deck("pair", libraries=libraries_text, vdd=condition.vdd, iovdd=condition.iovdd,
                    cell=cell.name, positive_ports=_renamed(netlist, cell, "p"),
                    negative_ports=_renamed(netlist, cell, "n"), network=load.network(condition.iovdd, packages),
                    lagged_start=f"{measure.EDGE_MIDDLE - measure.EDGE_LENGTH / 2 + lag:.9g}",
                    lagged_end=f"{measure.EDGE_MIDDLE + measure.EDGE_LENGTH / 2 + lag:.9g}",
                    **measure.edge_values())
        job = Job(f"{cell.name} {condition.label()} pair {load.name}", text)
        for edge in EDGES:
            sources = measure.source_values(condition, vsense=1.0 if edge == "rising" else 0.0, ven=condition.vdd)
            job.runs.append(Run(sources, condition.temperature, analysis(cell), NAMES))
        jobs.append(job)
    return jobs


def model_deck(load, tables, c_comp, iovdd, positive, negative, lag=0.0, packages=None):
    """The behavioural deck of two drivers of one model column, the non-inverting one with the edge positive
    shifted by lag and the inverting one with the edge negative."""
    lag = checked_lag(lag)
    sources, first = playback.driver_terms("padp", tables, positive, "p", lag)
    more, second = playback.driver_terms("padn", tables, negative, "n")
    return deck("pair_model", iovdd=f"{iovdd:.9g}", sources="\n".join(sources + more),
                positive="\n+ + ".join(first), negative="\n+ + ".join(second), c_comp=f"{c_comp:.9g}",
                network=load.network(iovdd, packages))


def model_jobs(cell, model, column, edges, lag=0.0, packages=None):
    """One job for each load and edge of the non-inverting pin, in the order of transistor_jobs' runs."""
    tables, iovdd, c_comp = playback.column_tables(model, column)
    jobs = []
    for load in LOADS:
        for edge in EDGES:
            other = "falling" if edge == "rising" else "rising"
            text = model_deck(load, tables, c_comp, iovdd, edges[edge], edges[other], lag, packages)
            run = Run((), 27.0, analysis(cell), NAMES)
            jobs.append(Job(f"{cell.name} model {column} pair {load.name} {edge}", text, [run]))
    return jobs


@dataclass(frozen=True)
class Crossing:
    """One run at its far ends: the time from the stimulus to P minus N through 0 in the sense of the edge, the
    common mode (P + N) / 2 there, and P minus N and the common mode before the earlier edge starts."""

    delay: float
    common_mode: float
    initial_common_mode: float
    initial_difference: float

    @property
    def common_mode_change(self):
        return self.common_mode - self.initial_common_mode


def crossing(vectors, edge, lag, stop, what):
    """The differential crossing of one run of the non-inverting pin's edge, which lasts to stop."""
    try:
        time, positive = waveform.checked(np.real(vectors["time"]), np.real(vectors["v(farp)"]))
        _, negative = waveform.checked(time, np.real(vectors["v(farn)"]))
    except (KeyError, TypeError):
        raise DifferentialError(f"the {what} run has no far end waveforms") from None
    except waveform.FigureError as error:
        raise DifferentialError(f"the {what} run's far ends: {error}") from None
    if time[-1] < stop * (1 - 1e-9):
        raise DifferentialError(f"the {what} run ended at {time[-1] * 1e9:.4g} ns, before the end of its window at "
                                f"{stop * 1e9:.4g} ns")
    before = time <= launch(lag)
    if np.count_nonzero(before) < 2:
        raise DifferentialError(f"the {what} run has no level before the edge")
    difference = positive - negative
    common = (positive + negative) / 2
    try:
        crossed = waveform.crossing(time, difference, 0.0, edge == "rising")
    except waveform.FigureError as error:
        raise DifferentialError(f"the {what} run's P minus N on the {edge} edge within its window: {error}") from None
    if crossed - launch(lag) < LINE_DELAY:
        raise DifferentialError(f"the {what} run's P minus N crosses 0 on the {edge} edge "
                                f"{(crossed - launch(lag)) * 1e12:.4g} ps after the edge starts, within the line's "
                                "delay")
    return Crossing(float(crossed - measure.EDGE_MIDDLE), float(np.interp(crossed, time, common)),
                    float(np.median(common[before])), float(np.median(difference[before])))


@dataclass(frozen=True)
class Comparison:
    """The pair of models against the pair of kit pads in one load and edge. swing is each far end's swing, the
    magnitude of P minus N of the transistor run before the edge, which the symmetry of the pair makes equal to
    its magnitude after the edge."""

    load: str
    edge: str
    across: bool
    lag: float
    model_lag: float
    transistor: Crossing
    model: Crossing

    @property
    def swing(self):
        return abs(self.transistor.initial_difference)

    @property
    def ratio(self):
        return abs(self.model.delay - self.transistor.delay) / float(waveform.time_bound(self.transistor.delay))

    @property
    def common_mode_error_pct(self):
        return abs(self.model.common_mode - self.transistor.common_mode) / self.swing * 100

    @property
    def change_error_pct(self):
        return abs(self.model.common_mode_change - self.transistor.common_mode_change) / self.swing * 100


def compare(load, edge, transistor, model, stop, lag=0.0, model_lag=None):
    """Judge one case from the vectors of its transistor and model runs, both on deck time."""
    model_lag = lag if model_lag is None else model_lag
    found = crossing(transistor, edge, lag, stop, "transistor")
    played = crossing(model, edge, model_lag, stop, "model")
    return Comparison(load.name, edge, load.across, lag, model_lag, found, played)


def run(cell, column, model, condition, pool, folder, header=None, netlist=None, lag=0.0, model_lag=None,
        packages=None, model_packages=None):
    """Play back the pair of one column of a written model and the pair of kit pads at its condition in both
    loads, and compare. The kit pads take lag and packages, the packages of P and N, and the models model_lag and
    model_packages, the same unless given."""
    if not cell.output:
        raise DifferentialError(f"{cell.name} has no driver to pair")
    model_lag = lag if model_lag is None else model_lag
    model_packages = packages if model_packages is None else model_packages
    netlist = netlist or pool.kit.netlist
    text = measure.libraries(pool.kit, condition.process, folder, header, netlist)
    edges = playback.switchings(cell, model, column)
    transistor = transistor_jobs(cell, condition, text, netlist, lag, packages)
    behavioural = model_jobs(cell, model, column, edges, model_lag, model_packages)
    results = pool.map(transistor + behavioural)
    direct = [vectors for result in results[:len(transistor)] for vectors in result]
    played = [result[0] for result in results[len(transistor):]]
    stop = measure.stop_time(cell, "pair")
    cases = [(load, edge) for load in LOADS for edge in EDGES]
    return [compare(load, edge, one, other, stop, lag, model_lag)
            for (load, edge), one, other in zip(cases, direct, played)]


FIGURES = {
    "crossing_error_ratio": (lambda comparison: comparison.ratio, lambda comparison: True),
    "common_mode_error_pct_of_swing": (lambda comparison: comparison.common_mode_error_pct,
                                       lambda comparison: not comparison.across),
    "common_mode_change_error_pct_of_swing": (lambda comparison: comparison.change_error_pct,
                                              lambda comparison: comparison.across),
}


def worst(comparisons):
    """Each figure's worst value over the cases that it judges, with the case that gives it. The crossing is
    judged on both loads, the common mode on the load to Vcc / 2 and its change on the load across the ends."""
    found = {}
    for name, (figure, judged) in FIGURES.items():
        cases = [comparison for comparison in comparisons if judged(comparison)]
        if not cases:
            raise DifferentialError(f"no case to judge for {name}")
        case = max(cases, key=figure)
        found[name] = (figure(case), case)
    return found


def latest(comparisons):
    """The latest crossing of any run after the stimulus."""
    return max(max(comparison.transistor.delay, comparison.model.delay) for comparison in comparisons)


def _launch_text(lag):
    return f"{abs(lag) * 1e12:g} ps {'before' if lag < 0 else 'after'}"


def report(cell, column, condition, comparisons, pins=()):
    """The text report of one cell and column, with pins, the lines that give the pair's pins, after its first
    line."""
    lags = sorted({(comparison.lag, comparison.model_lag) for comparison in comparisons})
    lines = [f"Pair of {cell.name}, column {column} ({condition.label()}): two pads driven by complementary edges "
             f"into a coupled pair of {LINE_DELAY * 1e9:g} ns, odd mode {ODD_IMPEDANCE:g} ohm and even mode "
             f"{EVEN_IMPEDANCE:g} ohm, models against the kit's pads.", *pins,
             "The non-inverting pad launches "
             + ", ".join(f"{_launch_text(lag)} the inverting one in the kit pads and {_launch_text(model_lag)} it in "
                         "the models" for lag, model_lag in lags) + ".",
             "Delays run from the 50% point of the stimulus to P minus N at the far ends through 0, and the ratio is "
             "their difference over max(5% of the delay, 2 ps). The common mode is (P + N) / 2 at that crossing, and "
             "its change the difference from its level before the edge, both in mV. Errors are in % of the swing of "
             "each far end, the magnitude of P minus N before the edge.", "",
             f"{'load':11}{'edge':9}{'delay ns':>10}{'model ns':>10}{'ratio':>8}{'swing mV':>10}{'cm mV':>9}"
             f"{'model mV':>10}{'error %':>9}{'change mV':>11}{'model mV':>10}{'error %':>9}"]
    for comparison in comparisons:
        transistor, model = comparison.transistor, comparison.model
        lines.append(f"{comparison.load:11}{comparison.edge:9}{transistor.delay * 1e9:10.4f}"
                     f"{model.delay * 1e9:10.4f}{comparison.ratio:8.3f}{comparison.swing * 1e3:10.1f}"
                     f"{transistor.common_mode * 1e3:9.1f}{model.common_mode * 1e3:10.1f}"
                     f"{comparison.common_mode_error_pct:9.2f}{transistor.common_mode_change * 1e3:11.1f}"
                     f"{model.common_mode_change * 1e3:10.1f}{comparison.change_error_pct:9.2f}")
    return "\n".join(lines) + "\n"
