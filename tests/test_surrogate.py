import json
import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
import threadpoolctl

from inbisfit import build as builds, kit as kits, surrogate
from inbisfit.ibis import extract, write
from inbisfit.ibis.tables import Condition, IVTable, Waveform
from inbisfit.simulate import measure

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sg13g2_io.limits.toml"
PS = 1e-12
WINDOW = 3e-9
TIME = np.linspace(0.0, WINDOW, 3001)
IN = kits.cell("in")
SIZES = range(surrogate.TRAINING_SIZE, surrogate.MAXIMUM_SIZE + 1, surrogate.BLOCK)


def pairs(conditions):
    return [(condition.iovdd, condition.temperature) for condition in conditions]


@pytest.mark.parametrize("process", kits.PROCESSES)
def test_training_set_holds_the_fixed_points(process):
    conditions = surrogate.training_conditions(process)
    points = pairs(conditions)
    corners = [(3.0, -40.0), (3.6, -40.0), (3.0, 125.0), (3.6, 125.0)]
    middles = [(3.3, -40.0), (3.3, 125.0), (3.0, 42.5), (3.6, 42.5)]
    column = [(iovdd, temperature) for corner, iovdd, temperature in kits.COLUMN_CONDITIONS.values()
              if corner == process]
    assert len(column) == 1
    for point in corners + middles + [(3.3, 42.5)] + column:
        assert point in points
    assert len(points) == len(set(points)) == surrogate.TRAINING_SIZE
    assert {condition.process for condition in conditions} == {process}


@pytest.mark.parametrize("process", kits.PROCESSES)
def test_larger_set_holds_the_smaller_in_order(process):
    smaller = surrogate.training_conditions(process)
    for size in SIZES[1:]:
        larger = surrogate.training_conditions(process, size)
        assert len(larger) == len(set(larger)) == size
        assert larger[:len(smaller)] == smaller
        smaller = larger


@pytest.mark.parametrize("size", [0, surrogate.TRAINING_SIZE - 1, surrogate.TRAINING_SIZE + 1,
                                  surrogate.TRAINING_SIZE + surrogate.BLOCK - 1,
                                  surrogate.TRAINING_SIZE - surrogate.BLOCK])
def test_size_off_the_blocks_fails(size):
    with pytest.raises(ValueError):
        surrogate.training_conditions("tt", size)


@pytest.mark.parametrize("process", kits.PROCESSES)
def test_training_set_lies_in_the_domain_and_repeats(process):
    low, high = kits.IOVDD_RANGE
    cold, hot = kits.TEMPERATURE_RANGE
    conditions = surrogate.training_conditions(process, surrogate.MAXIMUM_SIZE)
    for iovdd, temperature in pairs(conditions):
        assert low <= iovdd <= high and cold <= temperature <= hot
    assert conditions == surrogate.training_conditions(process, surrogate.MAXIMUM_SIZE)


def test_no_training_condition_is_held_out():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    held_out = [(corner["process"], corner["params"]["iovdd"], corner["temp"]) for corner in limits["corner"]
                if corner["name"] not in ("typ", "min", "max")]
    assert held_out
    for process, iovdd, temperature in held_out:
        for size in SIZES:
            for condition in surrogate.training_conditions(process, size):
                assert not (abs(condition.iovdd - iovdd) < 1e-3 and abs(condition.temperature - temperature) < 0.05), \
                    (process, iovdd, temperature, size)


TABLE = IVTable([-1.2, -0.4, 0.0, 1.1, 2.5, 4.5], [-30e-3, -9e-3, 0.5e-3, 12e-3, 17e-3, 26e-3])


@pytest.mark.parametrize("voltage, current", [
    (-1.0, -24.75e-3),
    (-0.2, -4.25e-3),
    (0.55, 6.25e-3),
    (3.0, 19.25e-3),
    (4.4, 25.55e-3),
    (4.4987, 25.99415e-3),
])
def test_iv_vector_interpolates_between_points(voltage, current):
    table = surrogate.iv_table(surrogate.iv_vector(TABLE), 3.3)
    assert table.at(voltage) == pytest.approx(current, rel=1e-9, abs=0)


# line through the first two points: slope 26.25 mA/V from -30 mA at -1.2 V; the last two: 4.5 mA/V from 26 mA at 4.5 V
@pytest.mark.parametrize("iovdd, voltage, current", [
    (3.3, -2.0, -51e-3),
    (3.3, -3.3, -85.125e-3),
    (3.3, 5.5, 30.5e-3),
    (3.3, 6.6, 35.45e-3),
    (3.0, -3.0, -77.25e-3),
    (3.0, 6.0, 32.75e-3),
])
def test_iv_vector_continues_along_the_end_segments(iovdd, voltage, current):
    table = surrogate.iv_table(surrogate.iv_vector(TABLE), iovdd)
    assert table.at(voltage) == pytest.approx(current, rel=1e-9, abs=0)


@pytest.mark.parametrize("iovdd", [3.0, 3.271, 3.3, 3.6])
def test_iv_table_spans_minus_iovdd_to_twice_iovdd(iovdd):
    table = surrogate.iv_table(surrogate.iv_vector(TABLE), iovdd)
    assert table.voltage[0] == -iovdd
    assert table.voltage[-1] == 2 * iovdd
    assert np.all(np.diff(table.voltage) > 0)


@pytest.mark.parametrize("current", [1e-9, 0.1, -1e-9, -0.1])
def test_asinh_scale_round_trips_small_and_large_currents(current):
    vector = surrogate.iv_vector(IVTable([-1.0, 0.0, 1.0], [current] * 3))
    table = surrogate.iv_table(vector, 3.3)
    assert table.current == pytest.approx(np.full(table.current.shape, current), rel=1e-9, abs=0)


def raised(time, begin, length):
    share = np.clip((time - begin) / length, 0.0, 1.0)
    return 0.5 * (1 - np.cos(np.pi * share))


def edge(start, end, middle=measure.LEAD + 400 * PS, dip=0.0, overshoot=0.0):
    """An edge from start to end with its 50% point at middle, flat before it, with a dip of dip times the swing
    against it just before it and an overshoot of overshoot times the swing that settles back after it."""
    share = raised(TIME, middle - 100 * PS, 200 * PS)
    share -= dip * np.sin(np.pi * np.clip((TIME - middle + 350 * PS) / (250 * PS), 0.0, 1.0)) ** 2
    settle = np.clip((TIME - middle - 100 * PS) / (150 * PS), 0.0, None)
    share += overshoot * settle * np.exp(1 - settle)
    return Waveform(TIME, start + share * (end - start), measure.FIXTURE, 0.0)


def round_trip(wave):
    times, shares, levels, delay = surrogate.travel_vectors(wave)
    back = surrogate.waveform_from(times, shares, levels, delay, wave.time[-1], wave.r_fixture, wave.v_fixture)
    return shares, back


def error_pct_of_swing(wave, back):
    swing = wave.voltage[-1] - wave.voltage[0]
    return np.max(np.abs(np.interp(wave.time, back.time, back.voltage) - wave.voltage)) / abs(swing) * 100


LEVELS = [(0.1, 3.2), (3.3, 0.05)]


@pytest.mark.parametrize("start, end", LEVELS)
def test_monotone_edge_round_trips_its_crossings(start, end):
    wave = edge(start, end)
    shares, back = round_trip(wave)
    edge_part = shares[len(surrogate.DIP):len(surrogate.DIP) + len(surrogate.EDGE)]
    # the dead band lets the voltage lead its travel by half the band
    assert edge_part == pytest.approx(surrogate.EDGE, abs=surrogate.TRAVEL_BAND / 2 + 1e-9)
    for fraction in np.arange(1, 10) / 10:
        level = start + fraction * (end - start)
        before = extract.crossing(wave.time, wave.voltage, level, end > start)
        after = extract.crossing(back.time, back.voltage, level, end > start)
        assert abs(after - before) < 0.1 * PS, fraction
    assert back.r_fixture == measure.FIXTURE and back.time[-1] == WINDOW


@pytest.mark.parametrize("start, end", LEVELS)
@pytest.mark.parametrize("dip, overshoot", [(0.0, 0.0), (0.05, 0.0), (0.0, 0.05), (0.05, 0.05)])
def test_dip_and_overshoot_round_trip(start, end, dip, overshoot):
    wave = edge(start, end, dip=dip, overshoot=overshoot)
    _, back = round_trip(wave)
    assert error_pct_of_swing(wave, back) < 0.5


def test_deep_dip_round_trips():
    wave = edge(0.1, 3.2, dip=0.2)
    _, back = round_trip(wave)
    assert error_pct_of_swing(wave, back) < 0.5


@pytest.mark.xfail(strict=True, reason="an overshoot of 30% of the swing that starts while the edge still rises "
                                       "leaves a chord error of 0.58% of the swing between EDGE shares")
def test_deep_overshoot_round_trips():
    wave = edge(0.1, 3.2, overshoot=0.3)
    _, back = round_trip(wave)
    assert error_pct_of_swing(wave, back) < 0.5


def test_edge_that_hardly_swings_or_crosses_before_its_stimulus_fails():
    with pytest.raises(surrogate.SurrogateError, match="swings"):
        surrogate.travel_vectors(edge(1.0, 1.0008))
    with pytest.raises(surrogate.SurrogateError, match="before its stimulus"):
        surrogate.travel_vectors(edge(0.0, 3.3, middle=measure.LEAD - 50 * PS))


def test_waveform_from_keeps_time_rising_and_drops_the_tail():
    # 0.2 ns a unit, so 12.5 units after the stimulus lands on the window
    times = np.array([0.2, 0.5, 0.4, 0.9, 1.5, 12.5, 14.0])
    shares = np.array([0.1, 0.3, 0.25, 0.5, 0.8, 0.95, 0.99])
    wave = surrogate.waveform_from(times, shares, (0.2, 3.1), [np.log(0.2)], WINDOW, measure.FIXTURE, 3.3)
    assert np.all(np.diff(wave.time) > 0)
    assert wave.time[0] == 0.0 and wave.time[-1] == WINDOW
    assert wave.time[1:-1] == pytest.approx(measure.LEAD + np.array([0.2, 0.5, 0.9, 1.5]) * 0.2e-9, abs=1e-15)
    assert wave.voltage == pytest.approx([0.2, 0.49, 1.07, 1.65, 2.52, 3.1])
    assert (wave.r_fixture, wave.v_fixture) == (measure.FIXTURE, 3.3)
    with pytest.raises(surrogate.SurrogateError):
        surrogate.waveform_from(times, shares[:-1], (0.2, 3.1), [np.log(0.2)], WINDOW, measure.FIXTURE, 3.3)


@pytest.mark.parametrize("apart, kept", [(0.9, False), (1.1, True)])
def test_waveform_from_drops_a_point_within_the_separation(apart, kept):
    # the second point lies apart times SEPARATION of its time after the first
    first = measure.LEAD + 0.2e-9
    second = first * (1 + apart * surrogate.SEPARATION)
    times = (np.array([first, second, first + 0.1e-9]) - measure.LEAD) / 0.2e-9
    wave = surrogate.waveform_from(times, [0.3, 0.35, 0.6], (0.0, 1.0), [np.log(0.2)], WINDOW, measure.FIXTURE, 0.0)
    assert wave.voltage.tolist() == ([0.0, 0.3, 0.35, 0.6, 1.0] if kept else [0.0, 0.3, 0.6, 1.0])
    # the writer keeps every pair of points apart
    assert np.all(np.diff(write.written(wave.time)) > 0)


TRAINING = surrogate.training_conditions("tt")
X = surrogate.coordinates(TRAINING)
OFF_GRID = [kits.condition("tt", 3.17, 71.3), kits.condition("tt", 3.57, 118.9)]


def quadratic(x):
    a, b = np.asarray(x).T
    return 1.5 - 0.3 * a + 0.8 * b + 0.25 * a * a - 0.4 * a * b + 0.6 * b * b


def smooth(conditions):
    return np.array([(1.0 + 0.8 * (condition.iovdd - 3.0)) * np.exp((condition.temperature - 25.0) / 150.0)
                     for condition in conditions])


@pytest.mark.parametrize("width", [1, 3])
def test_quadratic_reproduces_a_quadratic(width):
    def truth(x):
        value = quadratic(x)
        return np.column_stack([value, 2 * value + np.asarray(x)[:, 0], np.asarray(x)[:, 1] ** 2 - value][:width])

    fit = surrogate.Quantity("quadratic", X, truth(X))
    x = surrogate.coordinates(OFF_GRID)
    assert fit(x) == pytest.approx(truth(x), abs=1e-9)


# measured 0.03% off the grid and 0.14% in the last interval; the bounds are about three times that
@pytest.mark.parametrize("condition, tolerance", list(zip(OFF_GRID, [1e-3, 4e-3])))
def test_gaussian_process_interpolates_a_smooth_function(condition, tolerance):
    fit = surrogate.Quantity("gaussian_process", X, smooth(TRAINING)[:, None])
    assert fit(surrogate.coordinates([condition]))[0, 0] == pytest.approx(smooth([condition])[0], rel=tolerance)


def test_given_thetas_give_the_same_prediction():
    values = np.column_stack([smooth(TRAINING), quadratic(X)])
    fit = surrogate.Quantity("gaussian_process", X, values)
    fixed = surrogate.Quantity("gaussian_process", X, values, fit.thetas)
    x = surrogate.coordinates(OFF_GRID)
    assert fixed.thetas == fit.thetas
    assert fixed(x) == pytest.approx(fit(x), rel=1e-12)
    # thetas of another quantity stay as given rather than fitted again
    other = surrogate.Quantity("gaussian_process", X, quadratic(X)[:, None])
    borrowed = surrogate.Quantity("gaussian_process", X, smooth(TRAINING)[:, None], other.thetas)
    own = surrogate.Quantity("gaussian_process", X, smooth(TRAINING)[:, None])
    assert np.array(borrowed.thetas) == pytest.approx(np.array(other.thetas), abs=1e-12)
    assert np.abs(np.array(own.thetas) - np.array(other.thetas)).max() > 0.1


def test_unknown_method_fails():
    with pytest.raises(surrogate.SurrogateError, match="unknown fit method"):
        surrogate.Component("cubic", X, quadratic(X))


@pytest.mark.parametrize("values", [
    np.where(np.arange(12) == 4, np.nan, 1.0 + np.arange(12.0))[:, None],
    np.where(np.arange(12) == 0, np.inf, 1.0 + np.arange(12.0))[:, None],
    1.0 + np.arange(12.0),
    (1.0 + np.arange(11.0))[:, None],
    np.ones((12, 2, 2)),
])
def test_garbled_quantity_fails(values):
    with pytest.raises(surrogate.SurrogateError):
        surrogate.Quantity("quadratic", X, values)


def diode(voltage, scale):
    """A clamp diode of 0.7 V knee and about 25 ohm, its current out of the pad below 0 V and leakage above."""
    return -scale * 2e-3 * np.logaddexp(0.0, (-voltage - 0.7) / 0.05)


def in_values(conditions):
    values = {name: [] for name in ("gnd_clamp", "power_clamp", "c_comp", "thresholds")}
    for condition in conditions:
        scale = (1 + 0.2 * (condition.iovdd - 3.0)) * (1 + 0.002 * (condition.temperature - 25.0))
        values["gnd_clamp"].append(surrogate.iv_vector(IVTable(surrogate.IV_GRID, diode(surrogate.IV_GRID, scale))))
        values["power_clamp"].append(
            surrogate.iv_vector(IVTable(surrogate.IV_GRID, diode(surrogate.IV_GRID, 1.3 * scale))))
        values["c_comp"].append([500.0 + 40.0 * (condition.iovdd - 3.0) + 0.3 * condition.temperature])
        values["thresholds"].append([0.8 + 0.05 * (condition.iovdd - 3.0) - 1e-3 * condition.temperature,
                                     2.0 + 0.1 * (condition.iovdd - 3.0) - 1.5e-3 * condition.temperature])
    return {name: np.array(value) for name, value in values.items()}


def in_fit(conditions, values=None, methods=None):
    values = values or in_values(conditions)
    methods = methods or dict.fromkeys(values, "quadratic")
    return surrogate.ProcessFit(IN, conditions, values, ("disabled",), 0.0, methods)


def assert_column_holds(column, values, index):
    assert column.c_comp / 1e-15 == pytest.approx(values["c_comp"][index][0], rel=1e-12)
    assert [column.vinl, column.vinh] == pytest.approx(values["thresholds"][index], rel=1e-12)
    expected = surrogate.iv_table(values["gnd_clamp"][index], column.condition.iovdd)
    assert column.gnd_clamp.at([-2.0, -0.9, 0.5]) == pytest.approx(expected.at([-2.0, -0.9, 0.5]), rel=1e-9, abs=0)


def test_terminator_column_holds_its_clamps_and_c_comp_only():
    analog = kits.cell("analog")
    values = {name: value for name, value in in_values(SQUARE).items() if name != "thresholds"}
    fit = surrogate.ProcessFit(analog, SQUARE, values, ("disabled",), 0.0, dict.fromkeys(values, "quadratic"))
    column = fit.predict(kits.condition("tt", 3.2, 60.0))
    assert column.pulldown is None and column.pullup is None and column.rising == [] and column.ramp_rise is None
    assert column.vinl is None and column.vinh is None
    assert set(surrogate.vectors(analog, column)) == {"gnd_clamp", "power_clamp", "c_comp"}
    assert column.c_comp / 1e-15 == pytest.approx(500.0 + 40.0 * 0.2 + 0.3 * 60.0, rel=1e-9)


SQUARE = [kits.condition("tt", iovdd, temperature)
          for iovdd, temperature in [(3.0, -40.0), (3.6, -40.0), (3.0, 125.0), (3.6, 125.0), (3.3, 42.5)]]


@pytest.mark.parametrize("point, index", [((3.35, 30.0), 4), ((3.55, 110.0), 3), ((3.05, -20.0), 0)])
def test_nearest_baseline_takes_the_nearest_training_condition(point, index):
    fit = in_fit(SQUARE)
    column = fit.baseline(kits.condition("tt", *point), "nearest")
    assert column.condition.iovdd == point[0]
    assert_column_holds(column, fit.values, index)


def test_linear_baseline_at_a_training_condition_returns_its_values():
    fit = in_fit(TRAINING)
    for index, condition in enumerate(TRAINING):
        assert_column_holds(fit.baseline(condition, "linear"), fit.values, index)


def test_linear_baseline_blends_over_its_triangle():
    values = in_values(SQUARE)
    values["c_comp"] = np.array([[500.0], [520.0], [540.0], [580.0], [545.0]])
    fit = in_fit(SQUARE, values)
    # (3.36 V, -7 C) is (0.2, -0.6) on the domain's scale: 0.2, 0.4 and 0.4 of the two cold corners and the centre
    column = fit.baseline(kits.condition("tt", 3.36, -7.0), "linear")
    assert column.c_comp / 1e-15 == pytest.approx(526.0, rel=1e-12)
    expected = 0.2 * values["thresholds"][0] + 0.4 * values["thresholds"][1] + 0.4 * values["thresholds"][4]
    assert [column.vinl, column.vinh] == pytest.approx(expected, rel=1e-12)


def test_baseline_outside_the_hull_or_of_unknown_kind_fails():
    corner = [kits.condition("tt", iovdd, temperature)
              for iovdd, temperature in [(3.0, -40.0), (3.3, -40.0), (3.0, 42.5), (3.3, 42.5)]]
    fit = in_fit(corner)
    with pytest.raises(surrogate.SurrogateError, match="outside the training conditions"):
        fit.baseline(kits.condition("tt", 3.5, 100.0), "linear")
    with pytest.raises(surrogate.SurrogateError, match="unknown baseline"):
        fit.baseline(kits.condition("tt", 3.1, 0.0), "cubic")


METHODS = {"gnd_clamp": "quadratic", "power_clamp": "quadratic", "c_comp": "gaussian_process",
           "thresholds": "gaussian_process"}


@pytest.fixture(scope="module")
def training_fit():
    return in_fit(TRAINING, methods=METHODS)


@pytest.fixture
def saved(tmp_path, kit, training_fit):
    model = surrogate.Surrogate(IN, {"tt": training_fit}, surrogate.inputs(kit), "ngspice-45")
    return model, model.save(surrogate.location(tmp_path, IN))


def test_save_then_load_keeps_the_predictions(saved, kit):
    model, path = saved
    loaded = surrogate.Surrogate.load(path, kit)
    assert loaded.fits["tt"].methods == METHODS
    assert loaded.fits["tt"].thetas == model.fits["tt"].thetas
    assert loaded.engine == "ngspice-45"
    for condition in OFF_GRID:
        before, after = model.predict(condition), loaded.predict(condition)
        assert after.c_comp == pytest.approx(before.c_comp, rel=1e-12, abs=0)
        assert [after.vinl, after.vinh] == pytest.approx([before.vinl, before.vinh], rel=1e-12)
        for name in surrogate.CLAMPS:
            assert getattr(after, name).voltage == pytest.approx(getattr(before, name).voltage, abs=0)
            assert getattr(after, name).current == pytest.approx(getattr(before, name).current, rel=1e-12, abs=0)


def damage(path, how):
    if how == "truncated":
        data = path.read_bytes()
        path.write_bytes(data[:len(data) // 2])
    elif how == "garbled":
        path.write_bytes(np.random.default_rng(7).bytes(path.stat().st_size))
    else:
        path.unlink()


@pytest.mark.parametrize("how", ["truncated", "garbled", "missing"])
def test_damaged_file_fails_naming_it(saved, kit, how):
    _, path = saved
    damage(path, how)
    with pytest.raises(surrogate.SurrogateError, match=re.escape(str(path))):
        surrogate.Surrogate.load(path, kit)


@pytest.mark.parametrize("role, digest", [("netlist", "0" * 64), ("deck tran.sp", "f" * 64), ("deck dc.sp", None)])
def test_changed_input_fails_naming_the_file(saved, kit, role, digest):
    _, path = saved
    with np.load(path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    metadata = json.loads(str(arrays.pop("metadata")))
    assert role in metadata["digests"]
    if digest is None:
        del metadata["digests"][role]
    else:
        metadata["digests"][role][1] = digest
    np.savez_compressed(path, metadata=np.array(json.dumps(metadata)), **arrays)
    with pytest.raises(surrogate.SurrogateError, match=re.escape(str(path))):
        surrogate.Surrogate.load(path, kit)


@pytest.mark.parametrize("condition", [Condition("tt", 3.61, kits.core_supply(3.61), 25.0),
                                       Condition("tt", 3.3, 1.2, 125.5),
                                       Condition("ff", 3.3, 1.2, 25.0)])
def test_prediction_outside_the_domain_or_the_processes_fails(training_fit, condition):
    model = surrogate.Surrogate(IN, {"tt": training_fit}, {}, "ngspice-45")
    with pytest.raises(surrogate.SurrogateError):
        model.predict(condition)


@pytest.mark.parametrize("process, drawn", [("tt", [(3.39, 28.1), (3.106, 98.6)]),
                                            ("ss", [(3.06, 115.4), (3.271, 52.4), (3.581, -29.7)]),
                                            ("ff", [(3.06, 115.4), (3.271, 52.4), (3.581, -29.7)])])
def test_hypercube_draws_the_points_that_the_method_manual_lists(process, drawn):
    conditions = surrogate.training_conditions(process)
    assert [(condition.iovdd, condition.temperature) for condition in conditions[-len(drawn):]] == drawn


def test_held_out_conditions_keep_a_distance_from_every_training_condition():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    held_out = [kits.condition(corner["process"], corner["params"]["iovdd"], corner["temp"])
                for corner in limits["corner"] if corner["name"] not in ("typ", "min", "max")]
    # a tenth of the half domain, 30 mV or 8.25 C
    for condition in held_out:
        for size in SIZES:
            training = surrogate.coordinates(surrogate.training_conditions(condition.process, size))
            distance = np.min(np.linalg.norm(training - surrogate.coordinates([condition]), axis=1))
            assert distance > 0.1, (condition.label(), size)


def test_ripple_adds_no_travel():
    wave = edge(0.1, 3.2)
    ripple = 50e-6 * np.sin(2 * np.pi * TIME / (20 * PS))
    noisy = Waveform(TIME, wave.voltage + ripple, wave.r_fixture, wave.v_fixture)
    clean, shaken = surrogate.travel_vectors(wave), surrogate.travel_vectors(noisy)
    assert shaken[1] == pytest.approx(clean[1], abs=2e-4)
    part = slice(len(surrogate.DIP), len(surrogate.DIP) + surrogate.EDGE.index(0.99))
    assert shaken[0][part] == pytest.approx(clean[0][part], abs=0.01)


@pytest.mark.parametrize("overshoot", [2e-4, 8e-4])
def test_overshoot_within_the_dead_band_moves_no_part(overshoot):
    times, shares, _, _ = surrogate.travel_vectors(edge(0.1, 3.2))
    other, other_shares, _, _ = surrogate.travel_vectors(edge(0.1, 3.2, overshoot=overshoot))
    # the edge part up to 99% of its travel, in units of the 50% delay
    part = slice(len(surrogate.DIP), len(surrogate.DIP) + surrogate.EDGE.index(0.99))
    assert other[part] == pytest.approx(times[part], abs=0.02)
    assert other_shares[part] == pytest.approx(shares[part], abs=2e-3)


def test_quantity_without_spread_predicts_its_mean():
    x = surrogate.coordinates(surrogate.training_conditions("tt"))
    for method in surrogate.METHODS:
        quantity = surrogate.Quantity(method, x, np.full((len(x), 3), 0.7))
        assert quantity.components == []
        assert quantity([[0.3, -0.2]])[0] == pytest.approx([0.7, 0.7, 0.7])
        assert quantity.left_out() == pytest.approx(np.full((len(x), 3), 0.7))


def test_left_out_column_that_cannot_be_judged_is_infinitely_far_off():
    values = in_values(SQUARE)
    fit = in_fit(SQUARE, values)
    fit.columns = [fit.column(condition, {name: value[index] for name, value in values.items()})
                   for index, condition in enumerate(SQUARE)]
    assert fit.left_out(4, {}) == pytest.approx(0.0, abs=1e-9)
    assert fit.left_out(4, {"thresholds": np.array([np.nan, 0.6])}) == np.inf
    assert fit.left_out(4, {"thresholds": values["thresholds"][4] * 1.02}) == pytest.approx(0.4)


@pytest.mark.parametrize("name, voltage, current, expected", [
    ("gnd_clamp", -0.005, 1e-6, 0.0), ("gnd_clamp", 0.0, 1e-6, 1e-6), ("gnd_clamp", 0.005, 1e-6, 1e-6),
    ("gnd_clamp", -0.005, -1e-6, -1e-6), ("power_clamp", -0.005, -1e-6, 0.0), ("power_clamp", 0.0, -1e-6, -1e-6),
    ("power_clamp", 0.005, -1e-6, -1e-6), ("power_clamp", -0.005, 1e-6, 1e-6)])
def test_clamp_keeps_no_current_against_its_forward_sense(training_fit, name, voltage, current, expected):
    # the clamp's own voltage axis, on which both conduct below 0 V
    values = {key: value[0].copy() for key, value in training_fit.values.items()}
    values[name][int(np.argmin(np.abs(surrogate.IV_GRID - voltage)))] = np.arcsinh(current / surrogate.CURRENT_SCALE)
    column = training_fit.column(training_fit.conditions[0], values)
    assert getattr(column, name).at(voltage) == pytest.approx(expected, rel=1e-9, abs=1e-18)


def fit_and_count_threads(columns):
    builds._fit(IN.name, columns)
    return threadpoolctl.threadpool_info()


def test_fit_worker_runs_one_thread_in_every_library():
    values = in_values(TRAINING)
    columns = [surrogate.column_from(IN, condition, {name: value[index] for name, value in values.items()},
                                     ("disabled",), 0.0) for index, condition in enumerate(TRAINING)]
    with builds.fit_pool(1) as pool:
        libraries = pool.submit(fit_and_count_threads, columns).result(timeout=600)
    assert {"blas", "openmp"} <= {library["user_api"] for library in libraries}
    assert [library["num_threads"] for library in libraries] == [1] * len(libraries)


def variable(name):
    return os.environ.get(name)


def test_fit_pool_leaves_the_thread_variables_as_they_were(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    monkeypatch.delenv("OPENBLAS_NUM_THREADS", raising=False)
    with builds.fit_pool(1) as pool:
        assert pool.submit(variable, "OPENBLAS_NUM_THREADS").result(timeout=600) == "1"
    assert os.environ["OMP_NUM_THREADS"] == "3"
    assert "OPENBLAS_NUM_THREADS" not in os.environ
