import math
from dataclasses import dataclass

import numpy as np

from ..ibis import parse
from ..simulate.runner import Job, Run, deck
from . import playback, waveform

STEP_START = 10e-12
STEP_RISE = 1e-12
STEP_LEVEL = 1.0
RINGING_STEP = 0.25e-12
RINGING_PERIODS = 3
PERIOD_TOLERANCE = 0.001
PEAK_TOLERANCE = 0.0005
STEP_SHARE = 0.01


class PackageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Package:
    """The lumped package of one pin as IBIS defines it: R_pin and L_pin in series from the die pad to the pin,
    and C_pin from the pin to ground."""

    resistance: float
    inductance: float
    capacitance: float

    def lines(self, die, pin):
        """The package's elements between the nodes die and pin. An element of 0 is a short or left out."""
        values = (self.resistance, self.inductance, self.capacitance)
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise PackageError(f"the package {values} has a value that is negative or not finite")
        lines = [f"rpin {die} package {self.resistance:.9g}" if self.resistance > 0 else f"vrpin {die} package 0",
                 f"lpin package {pin} {self.inductance:.9g}" if self.inductance > 0 else f"vlpin package {pin} 0"]
        if self.capacitance > 0:
            lines.append(f"cpin {pin} 0 {self.capacitance:.9g}")
        return lines


@dataclass(frozen=True)
class PackagedLoad:
    """A playback load behind a package. The driver's die pad reaches the near end of the line through it, and the
    input pad's die pad the far end of the driven line, with C_pin at the line's end either way."""

    load: playback.Load
    package: Package

    @property
    def name(self):
        return self.load.name

    @property
    def nodes(self):
        return self.load.nodes

    def network(self, iovdd):
        return "\n".join([*self.package.lines("pad", "pin"), self.load.network(iovdd, pad="pin")])


def largest(text):
    """The pin of a component file with the largest L_pin, the first of several in [Pin] order, and its package,
    as the shared parser reads them."""
    ibis, _ = parse.read_text(text)
    rows = [pin for pin in ibis.pins if pin.values]
    if not rows:
        raise PackageError("the component has no [Pin] row with R_pin, L_pin and C_pin")
    for pin in rows:
        if not all(parse.usable(value) for value in pin.values):
            raise PackageError(f"R_pin, L_pin and C_pin of the pin {pin.name} on line {pin.line} do not read")
    pin = max(rows, key=lambda row: row.values[1])
    return pin, Package(*pin.values)


@dataclass(frozen=True)
class Ringing:
    """An ideal step into one pin left open: the period and first peak of the simulated ringing at the pin, against
    the hand calculation of the series R_pin, L_pin and C_pin of the pin table. The peaks are shares of the step."""

    period: float
    peak: float
    expected_period: float
    expected_peak: float

    @property
    def period_error_pct(self):
        return abs(self.period - self.expected_period) / self.expected_period * 100

    @property
    def peak_error_pct(self):
        return abs(self.peak - self.expected_peak) * 100

    def missed(self):
        """What lies beyond its tolerance, as lines."""
        found = []
        if self.period_error_pct > PERIOD_TOLERANCE * 100:
            found.append(f"the ringing period is {self.period * 1e12:.4g} ps against {self.expected_period * 1e12:.4g} "
                         f"ps by hand, {self.period_error_pct:.3g}% off")
        if self.peak_error_pct > PEAK_TOLERANCE * 100:
            found.append(f"the first peak is {self.peak:.5f} of the step against {self.expected_peak:.5f} by hand")
        return found


def hand_ringing(package):
    """The damped period 2 pi / wd and the first peak 1 + exp(-alpha pi / wd) of an ideal step through R_pin and
    L_pin into C_pin, where alpha is R_pin / (2 L_pin) and wd is sqrt(1 / (L_pin C_pin) - alpha^2). Undamped, the
    period is 2 pi sqrt(L_pin C_pin)."""
    if package.inductance <= 0 or package.capacitance <= 0:
        raise PackageError("a package without L_pin or C_pin does not ring")
    alpha = package.resistance / (2 * package.inductance)
    square = 1 / (package.inductance * package.capacitance) - alpha ** 2
    if square <= 0:
        raise PackageError("the package is damped past ringing")
    damped = math.sqrt(square)
    return 2 * math.pi / damped, 1 + math.exp(-alpha * math.pi / damped)


def ringing_job(package, expected_period):
    """One run of the step into the open pin, over RINGING_PERIODS of the expected period."""
    stop = STEP_START + STEP_RISE + RINGING_PERIODS * expected_period
    text = deck("package", start=f"{STEP_START:.9g}", end=f"{STEP_START + STEP_RISE:.9g}", level=f"{STEP_LEVEL:g}",
                package="\n".join(package.lines("pad", "pin")))
    analysis = f"tran {RINGING_STEP:g} {stop:.6g} 0 {RINGING_STEP:g}"
    return Job("package ringing", text, [Run((), 27.0, analysis, ("time", "v(pin)"))])


def measured_ringing(vectors):
    """The period and first peak of the pin's ringing around the step's level: the time from its first crossing
    of that level to its third, and its greatest value between the first two, as a share of the step."""
    try:
        time, voltage = waveform.checked(np.real(vectors["time"]), np.real(vectors["v(pin)"]))
    except (KeyError, TypeError):
        raise PackageError("the ringing run has no pin waveform") from None
    except waveform.FigureError as error:
        raise PackageError(f"the ringing run's pin waveform: {error}") from None
    above = voltage >= STEP_LEVEL
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size < 3:
        raise PackageError(f"the pin crosses the step's level {changes.size} times, so it does not ring")
    crossings = [float(time[index] + (STEP_LEVEL - voltage[index]) * (time[index + 1] - time[index])
                       / (voltage[index + 1] - voltage[index])) for index in changes[:3]]
    first = (time >= crossings[0]) & (time <= crossings[1])
    return crossings[2] - crossings[0], float(voltage[first].max()) / STEP_LEVEL


def ringing(package, expected, pool):
    """Simulate an ideal step into the written package at an open pin through the package deck code, and set its
    ringing against the hand calculation of the expected package, the pin table's."""
    expected_period, expected_peak = hand_ringing(expected)
    vectors = pool.map([ringing_job(package, expected_period)])[0][0]
    period, peak = measured_ringing(vectors)
    return Ringing(period, peak, expected_period, expected_peak)


@dataclass(frozen=True)
class Overshoot:
    """The die pad's first overshoot in one case: how far the transistor and the model pass the level of the
    transistor's first plateau at the die pad, and the first step from the initial level to that plateau, in volts
    and in the edge's sense."""

    load: str
    edge: str
    step: float
    transistor: float
    model: float

    @property
    def error_pct(self):
        return abs(self.model - self.transistor) / abs(self.step) * 100

    @property
    def overshoot_pct(self):
        return self.transistor / abs(self.step) * 100


def first_step(time, voltage):
    """The initial level of the waveform and its first plateau past that level by more than STEP_SHARE of the
    whole swing, in the sense of the swing.

    A plateau on the near side is passed over, because a slow edge at the die pad dips by under a millivolt as
    the stimulus reaches the pad, and that dip splits the initial level into two plateaus (Out4mA at min into
    the 40 ohm line behind the sample's largest package, 0.5 mV on a first step of 167 mV)."""
    found = playback.plateaus(time, voltage)
    if not found or found[0].start > time[0]:
        raise PackageError("the die pad has no initial level")
    initial = found[0].level
    swing = float(voltage[-1]) - initial
    if abs(swing) < waveform.MINIMUM_SWING:
        raise PackageError(f"the die pad swings {abs(swing) * 1e3:.3g} mV, under {waveform.MINIMUM_SWING * 1e3:g} mV")
    for plateau in found[1:]:
        if (plateau.level - initial) / swing > STEP_SHARE:
            return initial, plateau
    raise PackageError(f"the die pad has no plateau past {STEP_SHARE:.0%} of its swing")


def overshoot(load, edge, transistor, model):
    """The die pad's first overshoot in the transistor and the model run of one case. Each run is taken from its
    own crossing of the midpoint of the transistor's first step to the end of the transistor's first plateau, and
    its overshoot is its extreme there past its own level over that plateau."""
    try:
        time, voltage = waveform.checked(np.real(transistor["time"]), np.real(transistor["v(pad)"]))
        model_time, model_voltage = waveform.checked(np.real(model["time"]), np.real(model["v(pad)"]))
        initial, plateau = first_step(time, voltage)
        step = plateau.level - initial
        sense = 1.0 if step > 0 else -1.0
        flat = time[(time >= plateau.start) & (time <= plateau.end)]
        found = []
        for one, other in ((time, voltage), (model_time, model_voltage)):
            crossed = waveform.crossing(one, other, initial + step / 2, step > 0)
            inside = (one >= crossed) & (one <= plateau.end)
            if not inside.any():
                raise PackageError(f"the die pad crosses the midpoint of its first step after the end of the "
                                   f"transistor's first plateau at {plateau.end * 1e9:.4g} ns")
            level = float(np.median(np.interp(flat, one, other)))
            found.append(float(np.max(sense * (other[inside] - level))))
    except (KeyError, TypeError):
        raise PackageError(f"a run of {load.name} {edge} has no die pad waveform") from None
    except (waveform.FigureError, playback.PlaybackError) as error:
        raise PackageError(f"the die pad in {load.name} {edge}: {error}") from None
    return Overshoot(load.name, edge, float(step), *found)


def run(cell, column, model, condition, package, pool, folder, header=None, netlist=None):
    """Play back one column of a model and the kit pad behind the package in every load. Gives the comparisons of
    the crossing as playback makes them, the die pad's overshoots, and the Ku and Kd of each edge."""
    networks = [PackagedLoad(load, package) for load in playback.loads(cell)]
    cases, direct, played, edges = playback.simulate(cell, column, model, condition, pool, folder, header, netlist,
                                                     networks)
    comparisons = [playback.compare(load, edge, one, other) for (load, edge), one, other in zip(cases, direct, played)]
    overshoots = [overshoot(load, edge, one, other) for (load, edge), one, other in zip(cases, direct, played)]
    return comparisons, overshoots, edges


def report(cell, column, condition, pin, package, ringing_found, comparisons, overshoots):
    """The text report of one cell and column behind the package."""
    lines = [f"Package bench of {cell.name}, column {column} ({condition.label()}), against the kit pad.",
             f"The pin {pin} has the largest L_pin of the component: R_pin {package.resistance:g} ohm, L_pin "
             f"{package.inductance * 1e9:g} nH, C_pin {package.capacitance * 1e12:g} pF, read back from the file.",
             f"An ideal step into the open pin rings with a period of {ringing_found.period * 1e12:.4f} ps and a first "
             f"peak of {ringing_found.peak:.5f} of the step, against {ringing_found.expected_period * 1e12:.4f} ps "
             f"and {ringing_found.expected_peak:.5f} by hand from the pin table.",
             "Ratios are the difference of the far end's crossing over max(5% of the delay, 2 ps). The die pad's "
             "first overshoot is how far it passes the level of its first plateau, between its crossing of the "
             "midpoint of its first step and the end of that plateau, in % of the first step, and its error is the "
             "model's overshoot less the transistor's in % of that step.", "",
             f"{'load':9}{'edge':9}{'delay ns':>10}{'model ns':>10}{'ratio':>8}{'overshoot %':>13}{'error %':>9}"]
    for comparison, found in zip(comparisons, overshoots):
        lines.append(f"{comparison.load:9}{comparison.edge:9}{comparison.delay * 1e9:10.4f}"
                     f"{comparison.model_delay * 1e9:10.4f}{comparison.ratio:8.3f}{found.overshoot_pct:13.2f}"
                     f"{found.error_pct:9.3f}")
    return "\n".join(lines) + "\n"
