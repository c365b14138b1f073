import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.ibis import extract
from inbisfit.ibis.tables import Condition
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Job, Pool, Run

VDD = 1.2


def transfer(centre, width=0.004, direction=1):
    voltage = np.round(np.arange(0.0, 3.3 + 1e-9, 0.001), 6)[::direction]
    p2c = VDD / (1 + np.exp(-(voltage - centre) / (width / 4.4)))
    return measure.Transfer(voltage, p2c, VDD)


def test_thresholds_at_ten_and_ninety_percent():
    vinl, vinh = extract.thresholds([transfer(0.589)])
    # A logistic of width w passes 10% and 90% at the centre -/+ w/2.
    assert vinl == pytest.approx(0.587, abs=2e-5)
    assert vinh == pytest.approx(0.591, abs=2e-5)


@pytest.mark.parametrize("first, second", [(0.580, 0.600), (0.600, 0.580)])
def test_thresholds_take_the_worse_direction(first, second):
    # hysteresis in either order
    up, down = transfer(first), transfer(second, direction=-1)
    vinl, vinh = extract.thresholds([up, down])
    assert vinl == pytest.approx(min(first, second) - 0.002, abs=2e-5)
    assert vinh == pytest.approx(max(first, second) + 0.002, abs=2e-5)


def test_thresholds_of_a_sweep_down_equal_the_sweep_up():
    up, down = extract.thresholds([transfer(0.589)]), extract.thresholds([transfer(0.589, direction=-1)])
    assert up == pytest.approx(down, abs=1e-12)


def test_threshold_outside_a_glitch():
    # A glitch over 10% below the edge makes the glitch's start the largest input still read as low.
    sweep = transfer(0.589)
    sweep.p2c[100:103] = 0.2 * VDD
    vinl, vinh = extract.thresholds([sweep])
    assert vinl < 0.101
    assert vinh == pytest.approx(0.591, abs=2e-5)


@pytest.mark.parametrize("end, fails", [(0.9 * VDD, True), (0.9 * VDD + 1e-6, False)])
def test_p2c_must_pass_ninety_percent(end, fails):
    sweep = transfer(0.589)
    sweep.p2c[-1] = end
    sweep.p2c[:] = np.minimum(sweep.p2c, end)
    if fails:
        with pytest.raises(extract.ExtractionError, match="p2c goes"):
            extract.thresholds([sweep])
    else:
        extract.thresholds([sweep])


@pytest.mark.parametrize("start, fails", [(0.1 * VDD, True), (0.1 * VDD - 1e-6, False)])
def test_p2c_must_start_under_ten_percent(start, fails):
    sweep = transfer(0.589)
    sweep.p2c[:] = np.maximum(sweep.p2c, start)
    if fails:
        with pytest.raises(extract.ExtractionError, match="p2c goes"):
            extract.thresholds([sweep])
    else:
        extract.thresholds([sweep])


def test_inverting_or_missing_transfer_fails():
    sweep = transfer(0.589)
    sweep.p2c = VDD - sweep.p2c
    with pytest.raises(extract.ExtractionError):
        extract.thresholds([sweep])
    with pytest.raises(extract.ExtractionError):
        extract.thresholds([])


def test_garbled_transfer_vectors_fail():
    with pytest.raises(measure.MeasurementError):
        measure.transfer({"v-sweep": np.array([0.0, 0.001, 0.002]), "v(p2c)": np.array([0.0, np.nan, 1.2])}, VDD)
    with pytest.raises(measure.MeasurementError):
        measure.transfer({"v-sweep": np.array([0.0, 0.001, 0.002]), "v(p2c)": np.array([0.0, 1.2])}, VDD)


RAMP = (0.4, 0.8, 200e-6)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", [pytest.param(cell.name, marks=pytest.mark.slow(11)) if cell.enable else cell.name
                                  for cell in kits.CELLS.values() if cell.receiver])
def test_thresholds_against_a_slow_transient_ramp(tmp_path, name):
    # Ramp the pad at 2 mV/us up and back down, because the receiver lags a faster ramp by far more than
    # the allowance. Half a millivolt is a third of the 1.65 mV between Vinl and Vinh at typ, so an
    # exchange of the two fails too.
    kit = kits.Kit()
    cell = kits.cell(name)
    condition = kits.column_conditions()["typ"]
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache")
    libraries = measure.libraries(kit, condition.process, tmp_path)
    dc = measure.transfer_job(cell, condition.process, [condition], libraries, kit.netlist, step=measure.TRANSFER_STEP)
    bottom, top, length = RAMP
    deck = dc.deck.replace("vpad pad 0 0", f"vpad pad 0 pwl(0 {bottom} {length:g} {top} {2 * length:g} {bottom})")
    deck = deck.replace(".save v(p2c)", ".save v(p2c) v(pad)")
    sources = tuple((key, value) for key, value in dc.runs[0].sources if key != "vpad")
    step = f"{length / 4000:g}"
    run = Run(sources, condition.temperature, f"tran {step} {2 * length:g} 0 {step}", ("time", "v(pad)", "v(p2c)"))
    sweeps, ramp = pool.map([dc, Job("ramp", deck, [run])])
    from_dc = extract.thresholds([measure.transfer(vectors, condition.vdd) for vectors in sweeps])
    time, pad, p2c = (np.real(ramp[0][key]) for key in ("time", "v(pad)", "v(p2c)"))
    rising = time <= length
    up = measure.Transfer(pad[rising], p2c[rising], condition.vdd)
    down = measure.Transfer(pad[~rising], p2c[~rising], condition.vdd)
    from_ramp = extract.thresholds([up, down])
    print(f"{name} typ: Vinl {from_dc[0]:.5f} V, Vinh {from_dc[1]:.5f} V from the DC sweeps, "
          f"{from_ramp[0]:.5f} V and {from_ramp[1]:.5f} V from the ramp")
    assert from_ramp == pytest.approx(from_dc, abs=0.5e-3)


# The windowed transfer: a coarse sweep of the whole range, then 1 mV sweeps over a window of its switching region.

LOW, HIGH = (share * VDD for share in extract.THRESHOLD_SHARES)
WHAT = "sg13g2_IOPadIn tt 3.3 V 25 C coarse p2c transfer up"


def ramp(start, stop, step):
    """The pad voltages of an ngspice DC sweep from start to stop, the step added at each point."""
    values = [start]
    while (values[-1] + step - stop) * np.sign(step) <= 1e-12:
        values.append(values[-1] + step)
    return np.array(values)


def logistic(voltage, centre=0.5893, width=0.0017):
    """A logistic from 0 to VDD that passes 10% and 90% at the centre -/+ width / 2, written with tanh."""
    return VDD / 2 * (1 + np.tanh((voltage - centre) / (width / 4.4) / 2))


def coarse(p2c, direction=1):
    voltage = ramp(0.0, 3.3, measure.TRANSFER_COARSE_STEP)
    sweep = measure.Transfer(voltage, np.asarray(p2c, dtype=float), VDD)
    return sweep if direction == 1 else measure.Transfer(voltage[::-1], sweep.p2c[::-1], VDD)


def levels(*states):
    """A coarse sweep of 67 points, low below the 12th and high from it, with the given points changed."""
    p2c = np.where(np.arange(67) < 12, 0.0, VDD)
    for index, value in states:
        p2c[index] = value
    return p2c


@pytest.mark.parametrize("direction", [1, -1])
def test_switching_region_lies_between_the_last_low_and_the_first_high_point(direction):
    assert measure.switching_region(coarse(levels(), direction), WHAT) == pytest.approx((0.55, 0.6), abs=1e-12)
    inside = levels((12, 0.5 * VDD), (13, LOW), (14, HIGH - 1e-6))
    assert measure.switching_region(coarse(inside, direction), WHAT) == pytest.approx((0.55, 0.75), abs=1e-12)


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("changed, fails", [
    ([(5, LOW)], True), ([(5, LOW - 1e-6)], False),  # a glitch below the edge that reaches 10% or stays under it
    ([(30, HIGH - 1e-6)], True), ([(30, HIGH)], False),  # a dip above the edge under 90% or to it
    ([(12, 0.5 * VDD), (13, LOW - 1e-6), (14, 0.5 * VDD)], True),  # back under 10% inside the region
    ([(12, 0.5 * VDD), (13, HIGH), (14, 0.5 * VDD)], True),  # up to 90% and back inside the region
])
def test_two_switching_regions_fail(direction, changed, fails):
    sweep = coarse(levels(*changed), direction)
    if fails:
        with pytest.raises(measure.MeasurementError, match=f"{WHAT}: more than one switching region"):
            measure.switching_region(sweep, WHAT)
    else:
        measure.switching_region(sweep, WHAT)


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("p2c", [
    np.zeros(67), np.full(67, VDD), VDD - levels(),  # always low, always high, inverting
    levels((0, LOW)), levels((66, HIGH - 1e-6)),  # starting at 10%, or ending just under 90%
    levels((0, LOW - 1e-6)), levels((66, HIGH)),  # just under 10% and at 90%, which switch once
])
def test_no_switching_region_fails(direction, p2c):
    sweep = coarse(p2c, direction)
    if p2c[0] < LOW and p2c[-1] >= HIGH:
        assert measure.switching_region(sweep, WHAT) == pytest.approx((0.55, 0.6), abs=1e-12)
        return
    with pytest.raises(measure.MeasurementError, match=f"{WHAT}: no switching region"):
        measure.switching_region(sweep, WHAT)


@pytest.mark.parametrize("voltage, p2c", [
    (ramp(0.0, 3.3, 0.05), np.where(ramp(0.0, 3.3, 0.05) < 0.59, 0.0, np.nan)),  # not finite
    (ramp(0.0, 3.3, 0.05), np.zeros(66)),  # shapes differ
    (np.array([0.0, 3.3]), np.array([0.0, VDD])),  # too short
    (np.zeros((67, 1)), np.zeros((67, 1))),  # not one-dimensional
])
def test_garbled_coarse_sweep_fails(voltage, p2c):
    with pytest.raises(measure.MeasurementError, match=f"{WHAT}: the sweep is"):
        measure.switching_region(measure.Transfer(voltage, p2c, VDD), WHAT)


@pytest.mark.parametrize("bottom, top", [(0.0, 3.3), (0.0125, 3.1362), (0.0, 3.12345)])
def test_windows_end_on_the_full_sweeps_grids(bottom, top):
    region = (0.5503, 0.6017)
    up, down = measure.windows(bottom, top, region)
    for (start, stop), origin in zip((up, down), (bottom, top)):
        for end in (start, stop):
            steps = (end - origin) / measure.TRANSFER_STEP
            assert steps == pytest.approx(round(steps), abs=1e-6)
        assert min(start, stop) <= region[0] - measure.TRANSFER_MARGIN < min(start, stop) + measure.TRANSFER_STEP
        assert max(start, stop) - measure.TRANSFER_STEP < region[1] + measure.TRANSFER_MARGIN <= max(start, stop)
    assert up[0] < up[1] and down[0] > down[1]


def test_windows_stay_within_the_sweep():
    up, down = measure.windows(0.0125, 3.1362, (0.0125, 3.1362))
    assert up == pytest.approx((0.0125, 3.1355), abs=1e-12)
    assert down == pytest.approx((3.1362, 0.0132), abs=1e-12)


# a condition whose iovdd is no whole millivolt, so that the grid of the sweep down is not that of the sweep up
CONDITION = Condition("tt", 3.1362, VDD, 25.0)


def synthetic(job, p2c=logistic):
    """The vectors of each run of a transfer job from a p2c of the pad voltage."""
    found = []
    for run in job.runs:
        start, stop, step = (float(word) for word in run.analysis.split()[2:])
        voltage = ramp(start, stop, step)
        found.append({"v-sweep": voltage, "v(p2c)": p2c(voltage)})
    return found


@pytest.fixture
def cell(kit):
    # the job holds the deck of a real transfer, which reads the cell's ports from the kit's netlist
    return kits.cell("in")


def coarse_job(cell, condition, offset=0.0, step=measure.TRANSFER_COARSE_STEP):
    return measure.transfer_job(cell, "tt", [condition], "* libraries", kits.Kit().netlist, offset, step)


@pytest.mark.parametrize("centre", [0.5893, 0.55, 0.5995, 0.0501])
@pytest.mark.parametrize("offset", [0.0, 0.0125])
def test_windowed_thresholds_equal_the_full_sweep(cell, centre, offset):
    # with an iovdd off the millivolt grid, whose sweep down has another grid than its sweep up
    condition = CONDITION
    p2c = lambda voltage: logistic(voltage, centre)  # noqa: E731
    job = coarse_job(cell, condition, offset)
    fine, ends = measure.window_job(cell, "tt", [condition], job, synthetic(job, p2c), offset)
    assert all(run.analysis.startswith("dc vpad ") for run in fine.runs) and fine.deck == job.deck
    joined = measure.joined(cell, [condition], synthetic(job, p2c), synthetic(fine, p2c), ends)
    windowed = extract.thresholds([measure.transfer(vectors, VDD) for vectors in joined])
    full_vectors = synthetic(coarse_job(cell, condition, offset, measure.TRANSFER_STEP), p2c)
    full = extract.thresholds([measure.transfer(vectors, VDD) for vectors in full_vectors])
    assert windowed == pytest.approx(full, abs=1e-9)
    for vectors, full_vectors in zip(joined, full_vectors):
        inside = np.isin(np.round(vectors["v-sweep"], 9), np.round(full_vectors["v-sweep"], 9))
        assert inside.all()  # every point joined lies on the full sweep's grid of its direction
        step = np.diff(vectors["v-sweep"])
        assert np.all(step * np.sign(step[0]) > 0)


@pytest.mark.parametrize("direction", [0, 1])
@pytest.mark.parametrize("move", [0.08, -0.08])
def test_a_window_that_misses_the_crossing_fails(cell, direction, move):
    condition = CONDITION
    job = coarse_job(cell, condition)
    fine, ends = measure.window_job(cell, "tt", [condition], job, synthetic(job))
    found = synthetic(fine)
    # the fine sweep of one direction, over about 0.54 V to 0.647 V, sees the edge moved out of its window
    found[direction] = synthetic(fine, lambda voltage: logistic(voltage, 0.5893 + move))[direction]
    sense = ("up", "down")[direction]
    with pytest.raises(measure.MeasurementError, match=f"sg13g2_IOPadIn tt 3.14 V 25 C p2c transfer {sense} .*: "
                                                       "the window misses the crossing"):
        measure.joined(cell, [condition], synthetic(job), found, ends)


@pytest.mark.parametrize("change", ["nan", "shape", "short", "cut"])
def test_garbled_fine_sweep_fails(cell, change):
    condition = CONDITION
    job = coarse_job(cell, condition)
    fine, ends = measure.window_job(cell, "tt", [condition], job, synthetic(job))
    found = synthetic(fine)
    vectors = found[1]
    if change == "nan":
        vectors["v(p2c)"][5] = np.nan
    elif change == "shape":
        vectors["v(p2c)"] = vectors["v(p2c)"][:-1]
    elif change == "short":
        found[1] = {name: vector[:2] for name, vector in vectors.items()}
    else:
        found[1] = {name: vector[:-1] for name, vector in vectors.items()}
    with pytest.raises(measure.MeasurementError, match="sg13g2_IOPadIn tt 3.14 V 25 C p2c transfer down"):
        measure.joined(cell, [condition], synthetic(job), found, ends)


@pytest.mark.parametrize("direction", [0, 1])
@pytest.mark.parametrize("change", ["none", "two", "nan", "short", "cut"])
def test_bad_coarse_sweep_names_cell_and_condition(cell, direction, change):
    condition = CONDITION
    job = coarse_job(cell, condition)
    found = synthetic(job)
    vectors = found[direction]
    if change == "none":
        vectors["v(p2c)"][:] = 0.0
    elif change == "two":
        vectors["v(p2c)"][np.argmin(abs(vectors["v-sweep"] - 0.15))] = VDD
    elif change == "nan":
        vectors["v(p2c)"][3] = np.nan
    elif change == "short":
        found[direction] = {name: vector[:2] for name, vector in vectors.items()}
    else:
        found[direction] = {name: vector[:-2] for name, vector in vectors.items()}
    sense = ("up", "down")[direction]
    with pytest.raises(measure.MeasurementError, match=f"sg13g2_IOPadIn tt 3.14 V 25 C coarse p2c transfer {sense}"):
        measure.window_job(cell, "tt", [condition], job, found)


CELLS = ("sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA")


@pytest.fixture(scope="module")
def columns(tmp_path_factory):
    """The thresholds of each cell at each column from the windowed transfer and from the full 1 mV sweeps of
    the same deck, run with the analysis lines that the full transfer had."""
    folder = tmp_path_factory.mktemp("columns")
    kit = kits.Kit()
    pool = Pool(kit, folder / "run", jobs=2, cache=folder / "cache")
    conditions = kits.column_conditions()
    windowed = {name: measure.run(kits.cell(name), conditions, pool, folder / "run", kinds=("transfer",))
                for name in CELLS}
    full = []
    for name in CELLS:
        for column, condition in conditions.items():
            libraries = measure.libraries(kit, condition.process, folder / "run")
            coarse = measure.transfer_job(kits.cell(name), condition.process, [condition], libraries, kit.netlist)
            sources = coarse.runs[0].sources
            bottom, top = f"{0.0:.6g}", f"{condition.iovdd:.6g}"
            lines = (f"dc vpad {bottom} {top} {1e-3:g}", f"dc vpad {top} {bottom} {-1e-3:g}")
            runs = [Run(sources, condition.temperature, line, ("v-sweep", "v(p2c)")) for line in lines]
            full.append(((name, column), Job(f"{name} {column} full p2c transfer", coarse.deck, runs)))
    found = pool.map([job for _, job in full])
    result = {}
    for ((name, column), job), vectors in zip(full, found):
        vdd = conditions[column].vdd
        assert [run.analysis for run in job.runs][0] == f"dc vpad 0 {conditions[column].iovdd:g} 0.001"
        result[name, column] = (extract.thresholds(list(windowed[name][column].transfers.values())),
                                extract.thresholds([measure.transfer(one, vdd) for one in vectors]),
                                [measure.transfer(one, vdd).voltage.size for one in vectors],
                                [transfer.voltage.size for transfer in windowed[name][column].transfers.values()])
    return result


@pytest.mark.ngspice
@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("column", ["typ", "min", "max"])
def test_windowed_transfer_equals_the_full_sweep_at_the_columns(columns, name, column):
    windowed, full, full_points, points = columns[name, column]
    print(f"{name} {column}: Vinl {windowed[0]:.6f} V, Vinh {windowed[1]:.6f} V windowed from {points} points, "
          f"{full[0]:.6f} V and {full[1]:.6f} V from the full sweeps of {full_points} points, "
          f"{max(abs(a - b) for a, b in zip(windowed, full)) * 1e6:.3g} uV apart")
    assert windowed == pytest.approx(full, abs=0.1e-3)
    assert max(points) < min(full_points) / 20


@pytest.mark.ngspice
def test_windowed_transfer_off_the_millivolt_grid(kit, tmp_path):
    # an iovdd of no whole millivolt, so that the grids up and down differ, and the offset of the model bench
    cell = kits.cell("in")
    condition = kits.condition("ss", 3.1362, 71.3)
    offset = measure.SWEEP_STEP / 2
    pool = Pool(kit, tmp_path / "run", jobs=2, cache=tmp_path / "cache")
    raw = measure.run(cell, {"c": condition}, pool, tmp_path / "run", offset=offset, kinds=("transfer",))["c"]
    full = measure.transfer_job(cell, "ss", [condition], measure.libraries(kit, "ss", tmp_path / "run"),
                                kit.netlist, offset, measure.TRANSFER_STEP)
    assert [run.analysis for run in full.runs] == ["dc vpad 0.0125 3.1487 0.001", "dc vpad 3.1487 0.0125 -0.001"]
    sweeps = [measure.transfer(vectors, condition.vdd) for vectors in pool.map([full])[0]]
    for direction, sweep in zip(("up", "down"), sweeps):
        joined = raw.transfers[direction].voltage
        assert np.isin(np.round(joined, 9), np.round(sweep.voltage, 9)).all()
    windowed, direct = extract.thresholds(list(raw.transfers.values())), extract.thresholds(sweeps)
    print(f"ss 3.1362 V 71.3 C: Vinl {windowed[0]:.6f} V, Vinh {windowed[1]:.6f} V windowed, "
          f"{direct[0]:.6f} V and {direct[1]:.6f} V from the full sweeps")
    assert windowed == pytest.approx(direct, abs=0.1e-3)
