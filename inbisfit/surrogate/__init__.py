import hashlib
import json
import warnings
import zipfile
from pathlib import Path

import numpy as np

from .. import kit as kits
from ..ibis import extract
from ..ibis.tables import Column, IVTable, Waveform
from ..simulate import measure
from ..simulate.runner import DECKS

TRAINING_SIZE = 12
MAXIMUM_SIZE = 18
TRAINING_SEED = 1
BLOCK = 3
LOO_LIMIT = 1.0


def domain_point(share_iovdd, share_temperature):
    """The supply and temperature at shares 0 to 1 of the domain, rounded to 1 mV and 0.1 C."""
    low, high = kits.IOVDD_RANGE
    cold, hot = kits.TEMPERATURE_RANGE
    return (round(float(low + share_iovdd * (high - low)), 3),
            round(float(cold + share_temperature * (hot - cold)), 1))


def training_conditions(process, size=TRAINING_SIZE, seed=TRAINING_SEED):
    """The training conditions of one process corner, in a fixed order.

    They are the four corners of the domain, the middles of its four edges, its centre and the build's own
    column at this process, then a Latin hypercube that fills the set to TRAINING_SIZE. A larger size adds
    blocks of BLOCK points, each a Latin hypercube of its own with the next seed, so that a larger set holds
    every point of a smaller one.
    """
    if size < TRAINING_SIZE or (size - TRAINING_SIZE) % BLOCK:
        raise ValueError(f"a training set of {size} conditions: it takes {TRAINING_SIZE} and blocks of {BLOCK}")
    shares = [(0, 0), (1, 0), (0, 1), (1, 1), (0.5, 0), (0, 0.5), (1, 0.5), (0.5, 1), (0.5, 0.5)]
    fixed = [domain_point(*share) for share in shares]
    fixed += [(iovdd, temperature) for corner, iovdd, temperature in kits.COLUMN_CONDITIONS.values()
              if corner == process]
    points = list(dict.fromkeys(fixed))
    # Import scipy.stats here, because it takes half a second that the model command does not need.
    from scipy.stats import qmc

    counts = [TRAINING_SIZE - len(points)] + [BLOCK] * ((size - TRAINING_SIZE) // BLOCK)
    for block, count in enumerate(counts):
        hypercube = qmc.LatinHypercube(d=2, rng=np.random.default_rng(seed + block)).random(count)
        points += [domain_point(*share) for share in hypercube]
    return [kits.condition(process, iovdd, temperature) for iovdd, temperature in points]


IV_GRID = np.round(np.arange(-3.6, 7.2 + 1e-9, 0.005), 3)
CURRENT_SCALE = 1e-3
TRAVEL_BAND = 1e-3
DIP = tuple(np.round(np.concatenate([[0.002, 0.005, 0.01, 0.02], np.arange(0.05, 0.951, 0.05),
                                     [0.98, 0.99, 0.995, 1.0]]), 3).tolist())
EDGE = tuple(np.unique(np.round(np.concatenate([
    [0.001, 0.002, 0.003, 0.004, 0.006, 0.008], np.arange(0.01, 0.3, 0.005), np.arange(0.3, 0.9, 0.0125),
    np.arange(0.9, 0.99, 0.005), [0.99, 0.992, 0.994, 0.996, 0.998, 1.0]]), 4)).tolist())
SETTLE = tuple(np.round(np.concatenate([[0.002, 0.005, 0.01, 0.02], np.arange(0.05, 0.951, 0.05),
                                        [0.98, 0.99, 0.995]]), 3).tolist())
DRIVES = ("pulldown", "pullup")
CLAMPS = ("gnd_clamp", "power_clamp")
# the sign of each clamp's current where it conducts, on its own voltage axis
FORWARD = {"gnd_clamp": -1.0, "power_clamp": 1.0}
EDGES = (("rising", 0), ("rising", 1), ("falling", 0), ("falling", 1))
FIXTURES = ("ground", "supply")
NANOSECOND = 1e-9
# Keep waveform points this share of their time apart, which six significant digits in a written model resolve.
SEPARATION = 1e-5
FEMTOFARAD = 1e-15


class SurrogateError(RuntimeError):
    pass


def coordinates(conditions):
    """Supply and temperature of each condition on the domain's own scale, -1 to 1."""
    low, high = kits.IOVDD_RANGE
    cold, hot = kits.TEMPERATURE_RANGE
    return np.array([[(2 * condition.iovdd - low - high) / (high - low),
                      (2 * condition.temperature - cold - hot) / (hot - cold)] for condition in conditions])


def iv_vector(table):
    """An I-V table on IV_GRID, continued along its end segments, on the asinh scale of CURRENT_SCALE."""
    voltage, current = table.voltage, table.current
    values = np.interp(IV_GRID, voltage, current)
    below, above = IV_GRID < voltage[0], IV_GRID > voltage[-1]
    values[below] = current[0] + (IV_GRID[below] - voltage[0]) * (current[1] - current[0]) / (voltage[1] - voltage[0])
    values[above] = current[-1] + (IV_GRID[above] - voltage[-1]) * (current[-1] - current[-2]) / (
        voltage[-1] - voltage[-2])
    return np.arcsinh(values / CURRENT_SCALE)


def iv_table(vector, iovdd):
    """The I-V table from -iovdd to 2 iovdd that a vector of IV_GRID gives."""
    current = np.sinh(np.asarray(vector, dtype=float)) * CURRENT_SCALE
    inside = (IV_GRID > -iovdd + 1e-9) & (IV_GRID < 2 * iovdd - 1e-9)
    ends = np.interp([-iovdd, 2 * iovdd], IV_GRID, current)
    return IVTable(np.concatenate([[-iovdd], IV_GRID[inside], [2 * iovdd]]),
                   np.concatenate([ends[:1], current[inside], ends[1:]]))


def play(voltage, band):
    """The voltage through a dead band of width band: it follows the voltage only where the voltage leaves the
    band around it, so that ripple smaller than the band adds no travel."""
    played = np.empty_like(voltage)
    held = float(voltage[0])
    half = band / 2
    for index, value in enumerate(voltage):
        held = min(max(held, value - half), value + half)
        played[index] = held
    return played


def travel_vectors(waveform):
    """A waveform as the times from its stimulus, in units of its 50% delay, at which its voltage travel reaches
    fixed shares of its travel, its voltage there as a share of its swing, its two end levels, and the natural
    logarithm of its 50% delay in ns.

    The travel is the sum of the voltage changes taken positive, through a dead band of TRAVEL_BAND of the swing
    so that ripple adds none. It is taken in three parts, which meet at the waveform's extremes against its edge
    before its first 50% crossing and along its edge after it, found through the same dead band: DIP shares of
    the travel up to the first, EDGE shares of the travel from there to the second, and SETTLE shares of the
    travel after it. A dip against the edge and an overshoot past the end level then each keep a part of their
    own, whatever their depth, and a share of the edge part means the same point of the edge at every
    condition. For an edge with neither, the shares of the edge part are the fractions themselves, within half
    the dead band, and its times are the crossings of those shares of the swing.
    """
    time, voltage = waveform.time, waveform.voltage
    start, end = float(voltage[0]), float(voltage[-1])
    swing = end - start
    if abs(swing) < 1e-3:
        raise SurrogateError(f"a waveform swings only {swing:.3g} V")
    sense = np.sign(swing)
    try:
        half = extract.crossing(time, voltage, start + 0.5 * swing, swing > 0)
    except extract.ExtractionError as error:
        raise SurrogateError(f"a waveform has no 50% crossing: {error}") from None
    played = play(voltage, TRAVEL_BAND * abs(swing))
    turn = int(np.argmin(sense * played[time <= half]))
    after = np.flatnonzero(time >= half)
    peak = int(after[np.argmax(sense * played[after])])
    delay = half - measure.LEAD
    if delay <= 0:
        raise SurrogateError(f"a waveform crosses 50% of its swing {-delay * 1e12:.3g} ps before its stimulus")
    times, values = [], []
    for part, shares in ((slice(0, turn + 1), DIP), (slice(turn, peak + 1), EDGE), (slice(peak, None), SETTLE)):
        travel = np.concatenate([[0.0], np.cumsum(np.abs(np.diff(played[part])))])
        reach = np.array(shares) * travel[-1]
        times.append(np.interp(reach, travel, time[part]))
        values.append(np.interp(times[-1], time, voltage))
    return ((np.concatenate(times) - measure.LEAD) / delay, (np.concatenate(values) - start) / swing,
            np.array([start, end]), np.array([np.log(delay / NANOSECOND)]))


def waveform_from(times, shares, levels, delay, window, r_fixture, v_fixture):
    """The waveform through the times, shares, levels and delay of travel_vectors, held at its start level from
    time 0 and reaching its end level at window.

    A point that does not come SEPARATION of its time later than the last point kept is dropped. Such points
    are the copies of the turns where the parts of the travel meet, which a fit puts a little apart, and a
    point that a fit puts out of order. Points at or past the window are dropped too.
    """
    start, end = levels
    times = measure.LEAD + np.asarray(times, dtype=float) * np.exp(float(np.ravel(delay)[0])) * NANOSECOND
    shares = np.asarray(shares, dtype=float)
    if times.shape != shares.shape:
        raise SurrogateError(f"a waveform of {times.size} times and {shares.size} shares")
    keep, last = [], 0.0
    for index, moment in enumerate(times):
        if last * (1 + SEPARATION) < moment < window * (1 - SEPARATION):
            keep.append(index)
            last = moment
    time = np.concatenate([[0.0], times[keep], [window]])
    voltage = np.concatenate([[start], start + shares[keep] * (end - start), [end]])
    return Waveform(time, voltage, r_fixture, v_fixture)


def vectors(cell, column):
    """The representation of one IBIS column: the name of each fitted quantity and its values."""
    result = {}
    for name in (DRIVES if cell.output else ()) + CLAMPS:
        result[name] = iv_vector(getattr(column, name))
    if cell.output:
        for edge, index in EDGES:
            name = f"{edge}_{FIXTURES[index]}"
            (result[f"{name}_times"], result[f"{name}_shares"], result[f"{name}_levels"],
             result[f"{name}_delay"]) = travel_vectors(getattr(column, edge)[index])
    result["c_comp"] = np.array(list(column.c_comp_states.values())) / FEMTOFARAD
    if cell.receiver:
        result["thresholds"] = np.array([column.vinl, column.vinh])
    return result


def column_from(cell, condition, values, states, window, span=None):
    """An IBIS column at condition from the values of its representation, with I-V tables from -span to 2 span
    (default: the condition's iovdd).

    Where a clamp is forward biased, below 0 V for the ground clamp and above Vcc for the power clamp, a current
    against its forward sense is set to 0. Near the knee of a weak clamp such as the In pad's, whose currents lie
    in the linear part of the asinh scale, a fit otherwise leaves a microampere against the sense there, which
    the sign rule of the checker refuses.
    """
    iovdd = condition.iovdd
    tables = {name: iv_table(values[name], span or iovdd)
              for name in (DRIVES if cell.output else ()) + CLAMPS}
    for name, sense in FORWARD.items():
        forward = tables[name].voltage < 0
        tables[name].current[forward] = sense * np.maximum(sense * tables[name].current[forward], 0.0)
    edges = {}
    if cell.output:
        for edge in ("rising", "falling"):
            edges[edge] = [waveform_from(values[f"{edge}_{fixture}_times"], values[f"{edge}_{fixture}_shares"],
                                         values[f"{edge}_{fixture}_levels"], values[f"{edge}_{fixture}_delay"],
                                         window, measure.FIXTURE,
                                         0.0 if fixture == "ground" else iovdd)
                           for fixture in FIXTURES]
        try:
            edges["ramp_rise"] = extract.ramp(edges["rising"][0])
            edges["ramp_fall"] = extract.ramp(edges["falling"][1])
        except extract.ExtractionError as error:
            raise SurrogateError(f"a predicted edge at {condition.label()} has no [Ramp]: {error}") from None
    capacitance = dict(zip(states, np.asarray(values["c_comp"], dtype=float) * FEMTOFARAD))
    levels = dict(zip(("vinl", "vinh"), map(float, values["thresholds"]))) if cell.receiver else {}
    return Column(condition, **tables, **edges, **levels, c_comp=float(np.mean(list(capacitance.values()))),
                  c_comp_states=capacitance)


METHODS = ("gaussian_process", "quadratic")
COMPONENT_SHARE = 1e-4


def features(x):
    a, b = np.asarray(x, dtype=float).T
    return np.column_stack([np.ones_like(a), a, b, a * a, a * b, b * b])


# sklearn's GaussianProcessRegressor adds this to the diagonal of every covariance matrix by default
JITTER = 1e-10


def covariance(theta, a, b):
    """The ConstantKernel times RBF part of the kernel of hyperparameters() between the rows of a and b, from its
    log parameters."""
    constant, lengths = np.exp(theta[0]), np.exp(np.asarray(theta[1:3]))
    distance = (((np.asarray(a)[:, None, :] - np.asarray(b)[None, :, :]) / lengths) ** 2).sum(axis=2)
    return constant * np.exp(-0.5 * distance)


def hyperparameters(x, target):
    """The log parameters of the kernel C x RBF + White that maximise the marginal likelihood of target over x."""
    # Import scikit-learn here, because it takes a second that the model command does not need.
    from sklearn.exceptions import ConvergenceWarning
    from sklearn.gaussian_process import GaussianProcessRegressor
    from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel

    kernel = (ConstantKernel(1.0, (1e-4, 1e4)) * RBF([1.0, 1.0], (0.05, 50.0))
              + WhiteKernel(1e-8, (1e-12, 1e-2)))
    process = GaussianProcessRegressor(kernel, alpha=JITTER, random_state=TRAINING_SEED)
    with warnings.catch_warnings():
        # A length scale at its bound is a plain trend, which is a fit and not a fault.
        warnings.simplefilter("ignore", ConvergenceWarning)
        process.fit(x, target)
    return process.kernel_.theta.tolist()


class Component:
    """One principal component's score over the domain, by a Gaussian process or a quadratic polynomial.

    The Gaussian process works on the score less its mean over the training conditions and divided by its
    spread there, both kept fixed, so that a prediction with one condition left out has a closed form. Its
    kernel parameters come from scikit-learn when none are given, and its weights and predictions from the
    covariance of those parameters here, the same for a fit and for one loaded from a file.
    """

    def __init__(self, method, x, score, theta=None):
        self.method = method
        self.x = np.asarray(x, dtype=float)
        if method == "quadratic":
            self.coefficients = np.linalg.lstsq(features(self.x), score, rcond=None)[0]
            self.theta = None
            return
        if method != "gaussian_process":
            raise SurrogateError(f"unknown fit method {method}")
        self.offset = float(np.mean(score))
        self.scale = float(np.std(score)) or 1.0
        target = (np.asarray(score, dtype=float) - self.offset) / self.scale
        self.theta = [float(value) for value in (hyperparameters(self.x, target) if theta is None else theta)]
        if len(self.theta) != 4 or not np.all(np.isfinite(self.theta)):
            raise SurrogateError(f"the kernel parameters {self.theta} are not four finite numbers")
        self.matrix = covariance(self.theta, self.x, self.x) + (np.exp(self.theta[3]) + JITTER) * np.eye(len(self.x))
        self.weights = np.linalg.solve(self.matrix, target)

    def __call__(self, x):
        if self.method == "quadratic":
            return features(x) @ self.coefficients
        return self.offset + self.scale * (covariance(self.theta, x, self.x) @ self.weights)

    def left_out(self, x, score):
        """The score at each training condition predicted from the others, with the kernel parameters of the
        whole fit, in closed form."""
        if self.method == "quadratic":
            design = features(x)
            hat = design @ np.linalg.pinv(design)
            return score - (score - hat @ score) / (1 - np.diag(hat))
        return score - self.scale * self.weights / np.diag(np.linalg.inv(self.matrix))


class Quantity:
    """The principal components of one quantity's values over the training conditions of one process corner, and
    a fit of each component's score."""

    def __init__(self, method, x, values, thetas=None, reduction=None):
        values = np.asarray(values, dtype=float)
        if values.ndim != 2 or values.shape[0] != len(x) or not np.all(np.isfinite(values)):
            raise SurrogateError("a quantity needs finite values at every training condition")
        if method not in METHODS:
            raise SurrogateError(f"unknown fit method {method}")
        self.method = method
        self.x = np.asarray(x, dtype=float)
        if reduction is None:
            self.mean = values.mean(axis=0)
            _, singular, rows = np.linalg.svd(values - self.mean, full_matrices=False)
            # Keep no component of values that do not vary beyond rounding.
            floor = max(COMPONENT_SHARE * singular[0], 1e-12 * np.linalg.norm(values)) if singular.size else 0.0
            keep = int(np.sum(singular > floor)) if floor > 0 else 0
            self.basis = rows[:keep]
        else:
            self.mean, self.basis = (np.asarray(part, dtype=float) for part in reduction)
            if self.mean.shape != values.shape[1:] or self.basis.ndim != 2 or self.basis.shape[1] != values.shape[1]:
                raise SurrogateError("a saved reduction does not fit its values")
            keep = len(self.basis)
        self.scores = (values - self.mean) @ self.basis.T
        thetas = list(thetas or [])
        self.components = [Component(method, x, self.scores[:, index], thetas[index] if index < len(thetas) else None)
                           for index in range(keep)]

    @property
    def thetas(self):
        return [component.theta for component in self.components]

    def __call__(self, x):
        x = np.atleast_2d(x)
        scores = np.column_stack([component(x) for component in self.components]) if self.components else \
            np.zeros((len(x), 0))
        return self.mean + scores @ self.basis

    def left_out(self):
        """The values at each training condition predicted from the other conditions, on the whole fit's
        components and kernel parameters."""
        scores = [component.left_out(self.x, self.scores[:, index]) for index, component in enumerate(self.components)]
        scores = np.column_stack(scores) if scores else np.zeros((len(self.x), 0))
        return self.mean + scores @ self.basis


def name_of(condition):
    return f"{condition.process} {condition.iovdd:g} V {condition.temperature:g} C"


def corners(conditions):
    """Which conditions are corners of the domain, where leaving one out would extrapolate."""
    x = coordinates(conditions)
    return np.all(np.isclose(np.abs(x), 1.0), axis=1)


class ProcessFit:
    """Every quantity of one cell at one process corner, fitted over its training conditions.

    values holds each quantity's representation at each training condition, in their order. columns, the
    simulated columns themselves, are needed only to choose the methods by leave-one-out; a fit loaded from a
    file names its methods and kernel parameters instead.
    """

    def __init__(self, cell, conditions, values, states, window, methods=None, thetas=None, columns=None,
                 reductions=None):
        self.cell = cell
        self.conditions = list(conditions)
        self.x = coordinates(self.conditions)
        self.values = {name: np.asarray(value, dtype=float) for name, value in values.items()}
        self.states = tuple(states)
        self.window = float(window)
        self.columns = columns
        self.methods = dict(methods or {})
        self.quantities = {}
        self.loo = {}
        for name, value in self.values.items():
            if name in self.methods:
                self.quantities[name] = Quantity(self.methods[name], self.x, value, (thetas or {}).get(name),
                                                 (reductions or {}).get(name))
            elif columns is None:
                raise SurrogateError(f"no method is given for {name}, and no simulated column to choose one by")
            else:
                self.methods[name], self.quantities[name], self.loo[name] = self.choose(name, value)

    @classmethod
    def from_columns(cls, cell, columns):
        represented = [vectors(cell, column) for column in columns]
        values = {name: np.array([one[name] for one in represented]) for name in represented[0]}
        window = float(columns[0].rising[0].time[-1]) if cell.output else 0.0
        return cls(cell, [column.condition for column in columns], values, tuple(columns[0].c_comp_states), window,
                   columns=list(columns))

    @property
    def thetas(self):
        return {name: quantity.thetas for name, quantity in self.quantities.items()}

    def choose(self, name, values):
        """The method whose worst leave-one-out figure, as a share of its bound, is the least, the earlier of
        METHODS where they tie."""
        best = None
        for method in METHODS:
            whole = Quantity(method, self.x, values)
            predicted = whole.left_out()
            share = max(self.left_out(index, {name: predicted[index]}) for index in self.inner())
            if best is None or share < best[2]:
                best = (method, whole, share)
        return best

    def inner(self):
        return [index for index, corner in enumerate(corners(self.conditions)) if not corner]

    def left_out(self, index, predicted):
        """The worst figure of the training column at index, as a share of its bound, with the quantities named in
        predicted taking the values given and the rest as simulated. A column that can't be built or judged is
        infinitely far off."""
        # Import the figures here, so that python -m inbisfit.surrogate.heldout does not find its own module
        # loaded by the package before it runs.
        from . import heldout

        values = {name: value[index] for name, value in self.values.items()}
        values.update(predicted)
        try:
            column = self.column(self.conditions[index], values)
            return heldout.share_of_bound(heldout.figures(self.cell, self.columns[index], column))
        except (SurrogateError, heldout.FigureError):
            return float("inf")

    def leave_one_out(self):
        """The worst figure of each inner training column, as a share of its bound, with every quantity predicted
        from the other columns."""
        predicted = {name: quantity.left_out() for name, quantity in self.quantities.items()}
        return {name_of(self.conditions[index]): self.left_out(index, {name: value[index]
                                                                       for name, value in predicted.items()})
                for index in self.inner()}

    def column(self, condition, values, span=None):
        return column_from(self.cell, condition, values, self.states, self.window, span)

    def predict(self, condition, span=None):
        x = coordinates([condition])
        return self.column(condition, {name: quantity(x)[0] for name, quantity in self.quantities.items()}, span)

    def baseline(self, condition, kind):
        """A baseline on the same representation: linear blending over the triangle of training conditions
        around condition, or the nearest training condition alone."""
        x = coordinates([condition])
        if kind == "nearest":
            index = int(np.argmin(np.sum((self.x - x) ** 2, axis=1)))
            return self.column(condition, {name: value[index] for name, value in self.values.items()})
        if kind != "linear":
            raise SurrogateError(f"unknown baseline {kind}")
        from scipy.spatial import Delaunay

        triangles = Delaunay(self.x)
        simplex = int(triangles.find_simplex(x)[0])
        if simplex < 0:
            raise SurrogateError(f"{condition.label()} lies outside the training conditions")
        corner = triangles.simplices[simplex]
        transform = triangles.transform[simplex]
        weights = transform[:2] @ (x[0] - transform[2])
        weights = np.append(weights, 1 - weights.sum())
        return self.column(condition, {name: weights @ value[corner] for name, value in self.values.items()})


FORMAT = 3


def inputs(kit):
    """The files whose bytes a fit stands on, by role, with their SHA-256: the pad netlist, the corner libraries
    and the diode library that the runs include, the deck templates, and the code that measures, extracts and
    represents the tables."""
    files = {"netlist": kit.netlist}
    files.update({f"library {name}": kit.models / name
                  for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerDIO.lib", "diodes.lib")})
    files.update({f"deck {path.name}": path for path in sorted(DECKS.glob("*.sp"))})
    files.update({f"code {name}": Path(path)
                  for name, path in (("measure", measure.__file__), ("extract", extract.__file__),
                                     ("surrogate", __file__))})
    digests = {}
    for role, path in files.items():
        if not path.is_file():
            raise SurrogateError(f"the {role} {path} is missing")
        digests[role] = [str(path), hashlib.sha256(path.read_bytes()).hexdigest()]
    return digests


class Surrogate:
    """A cell's fits at each process corner, with the digests of the files that they stand on and the version of
    the engine that ran their training sets."""

    def __init__(self, cell, fits, digests, engine, seed=TRAINING_SEED):
        self.cell = cell
        self.fits = dict(fits)
        self.digests = digests
        self.engine = engine
        self.seed = seed

    def fit(self, condition):
        if condition.process not in self.fits:
            raise SurrogateError(f"the surrogate of {self.cell.name} holds no fit at process corner "
                                 f"{condition.process}")
        try:
            kits.condition(condition.process, condition.iovdd, condition.temperature)
        except kits.KitError as error:
            raise SurrogateError(str(error)) from None
        return self.fits[condition.process]

    def predict(self, condition, span=None):
        return self.fit(condition).predict(condition, span)

    def baseline(self, condition, kind):
        return self.fit(condition).baseline(condition, kind)

    def save(self, path):
        path = Path(path)
        metadata = {"format": FORMAT, "cell": self.cell.name, "seed": self.seed, "digests": self.digests,
                    "engine": self.engine, "fits": {}}
        arrays = {}
        for process, fit in self.fits.items():
            metadata["fits"][process] = {
                "conditions": [[condition.iovdd, condition.temperature] for condition in fit.conditions],
                "states": list(fit.states), "window": fit.window, "methods": fit.methods, "thetas": fit.thetas,
                "leave_one_out": fit.loo, "quantities": list(fit.values)}
            for name, value in fit.values.items():
                arrays[f"{process}.{name}"] = value
                arrays[f"{process}.{name}.mean"] = fit.quantities[name].mean
                arrays[f"{process}.{name}.basis"] = fit.quantities[name].basis
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".part")
        with open(partial, "wb") as handle:
            np.savez_compressed(handle, metadata=np.array(json.dumps(metadata)), **arrays)
        partial.replace(path)
        return path

    @classmethod
    def load(cls, path, kit, command="inbisfit build"):
        """Read a saved surrogate, which must stand on the same files as the kit and the decks have now. command
        is the build that writes it, which the errors name."""
        path = Path(path)
        if not path.is_file():
            raise SurrogateError(f"{path} not found: {command} writes it")
        try:
            with np.load(path, allow_pickle=False) as archive:
                metadata = json.loads(str(archive["metadata"]))
                cell = kits.cell(metadata["cell"])
                if metadata["format"] != FORMAT:
                    raise StaleError(f"{path} is in format {metadata['format']} of an earlier inbisfit, not "
                                     f"{FORMAT}: build it again with {command}")
                digests, seed, engine = metadata["digests"], metadata["seed"], str(metadata["engine"])
                # Refuse a stale file before its fits are built again, which costs a fit per component.
                _check_digests(path, digests, inputs(kit), command)
                fits = {}
                for process, fit in metadata["fits"].items():
                    conditions = [kits.condition(process, iovdd, temperature)
                                  for iovdd, temperature in fit["conditions"]]
                    values = {name: archive[f"{process}.{name}"] for name in fit["quantities"]}
                    reductions = {name: (archive[f"{process}.{name}.mean"], archive[f"{process}.{name}.basis"])
                                  for name in fit["quantities"]}
                    fits[process] = ProcessFit(cell, conditions, values, fit["states"], fit["window"],
                                               fit["methods"], fit["thetas"], reductions=reductions)
                    fits[process].loo = fit["leave_one_out"]
        except StaleError:
            raise
        except SurrogateError as error:
            raise SurrogateError(f"{path}: {error}") from None
        except (OSError, ValueError, KeyError, TypeError, AttributeError, EOFError, zipfile.BadZipFile,
                kits.KitError) as error:
            raise SurrogateError(f"{path} is truncated or garbled ({type(error).__name__}: {error}): "
                                 f"build it again with {command}") from None
        return cls(cell, fits, digests, engine, seed)


class StaleError(SurrogateError):
    pass


def _check_digests(path, digests, now, command):
    """Fail unless the saved digests name the same files with the same bytes as now."""
    for role, (name, digest) in digests.items():
        if role not in now or now[role][1] != digest:
            raise StaleError(f"{path} was fitted to another {role} than {now.get(role, [name])[0]}: "
                             f"build it again with {command}")
    missing = sorted(set(now) - set(digests))
    if missing:
        raise StaleError(f"{path} names no digest of the {missing[0]}: build it again with {command}")


def location(folder, cell):
    return Path(folder) / "surrogate" / f"{cell.name.lower()}.npz"
