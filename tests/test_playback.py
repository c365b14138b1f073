import re
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.ibis.read import read_model
from inbisfit.ibis.tables import IVTable, Waveform
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Job, Pool, Run
from inbisfit.verify import playback, waveform
from inbisfit.verify.playback import PlaybackError

MODEL = Path(__file__).resolve().parents[1] / "models" / "sg13g2_iopadout16ma.ibs"
SHIFT = measure.EDGE_MIDDLE - measure.LEAD
PS = 1e-12

VCC = 3.3
PULLDOWN = 30.0
PULLUP = 40.0
FIXTURE = 50.0
C_COMP = 3e-12
SOLVE_TOLERANCE = 1e-4


def smooth(time, start, length):
    share = np.clip((time - start) / length, 0.0, 1.0)
    return share * share * (3 - 2 * share)


def chosen_up(time):
    return smooth(time, 1.0e-9, 1.2e-9)


def chosen_down(time):
    return 1 - smooth(time, 0.8e-9, 0.7e-9)


def linear_tables():
    span = np.array([-4.0, 8.0])
    zero = IVTable(span, np.zeros(2))
    return {"pulldown": IVTable(span, span / PULLDOWN), "pullup": IVTable(span, -span / PULLUP),
            "gnd_clamp": zero, "power_clamp": zero}


@cache
def pad_voltage(step, v_fixture):
    """The pad of the linear model into FIXTURE to v_fixture, by fourth-order Runge-Kutta from its DC level."""
    time = np.arange(0.0, 4e-9 + step / 2, step)

    def slope(at, voltage):
        return (-(voltage - v_fixture) / FIXTURE + chosen_up(at) * (VCC - voltage) / PULLUP
                - chosen_down(at) * voltage / PULLDOWN) / C_COMP

    voltage = np.empty_like(time)
    voltage[0] = v_fixture / FIXTURE / (1 / FIXTURE + 1 / PULLDOWN)
    for index, length in enumerate(np.diff(time)):
        at, now = time[index], voltage[index]
        first = slope(at, now)
        second = slope(at + length / 2, now + length / 2 * first)
        third = slope(at + length / 2, now + length / 2 * second)
        fourth = slope(at + length, now + length * third)
        voltage[index + 1] = now + length / 6 * (first + 2 * second + 2 * third + fourth)
    return Waveform(time, voltage, FIXTURE, v_fixture)


def solve_error(first, second, c_comp=C_COMP):
    edge = playback.switching(first, second, linear_tables(), c_comp, VCC)
    return max(np.max(np.abs(edge.up - chosen_up(edge.time))), np.max(np.abs(edge.down - chosen_down(edge.time))))


def refixtured(one, r_fixture=None, v_fixture=None):
    return Waveform(one.time, one.voltage, r_fixture or one.r_fixture,
                    one.v_fixture if v_fixture is None else v_fixture)


def test_switching_gives_back_the_chosen_ku_and_kd():
    # both fixtures on one 1 ps grid
    low, high = pad_voltage(1 * PS, 0.0), pad_voltage(1 * PS, VCC)
    assert solve_error(low, high) < SOLVE_TOLERANCE
    assert solve_error(high, low) < SOLVE_TOLERANCE


def test_solve_tolerance_catches_each_fault():
    low, high = pad_voltage(1 * PS, 0.0), pad_voltage(1 * PS, VCC)
    edge = playback.switching(low, high, linear_tables(), C_COMP, VCC)
    errors = {
        "no C_comp": solve_error(low, high, 0.0),
        "C_comp twice": solve_error(low, high, 2 * C_COMP),
        "C_comp of the wrong sign": solve_error(low, high, -C_COMP),
        "fixtures swapped": solve_error(refixtured(low, v_fixture=VCC), refixtured(high, v_fixture=0.0)),
        "fixture current doubled": solve_error(refixtured(low, FIXTURE / 2), refixtured(high, FIXTURE / 2)),
        "Ku and Kd swapped": max(np.max(np.abs(edge.down - chosen_up(edge.time))),
                                 np.max(np.abs(edge.up - chosen_down(edge.time)))),
    }
    assert min(errors.values()) > 100 * SOLVE_TOLERANCE, errors


def test_switching_on_grids_that_hold_one_instant_in_two_roundings():
    # 13 ps is on both grids, as 13 * 1e-12 and as 10 * 1.3e-12.
    assert solve_error(pad_voltage(1 * PS, 0.0), pad_voltage(1.3 * PS, VCC)) < 1e-3


@pytest.mark.parametrize("second, where", [(np.linspace(0.0, 1.0, 5), "0 ns"),
                                           (np.linspace(1.0, 0.0, 5), "1 ns")])
def test_waveforms_that_load_the_pad_alike_fail(second, where):
    time = np.linspace(0.0, 2e-9, 5)
    first = Waveform(time, np.linspace(0.0, 1.0, 5), FIXTURE, 0.0)
    with pytest.raises(PlaybackError, match=f"at {where}, where their fixtures load the pad alike"):
        playback.switching(first, Waveform(time, second, FIXTURE, VCC), linear_tables(), C_COMP, VCC)


@pytest.mark.ngspice
def test_pwl_tables_of_the_deck_interpolate_as_numpy(tmp_path, fresh):
    table = IVTable([-1.3, -0.25, 0.4, 1.75, 2.05, 3.9], [-0.021, -0.0043, 0.0007, 0.0162, 0.0171, 0.0315])
    time = np.array([0.0, 0.13e-9, 0.5e-9, 0.57e-9, 1.2e-9, 2.0e-9])
    edge = playback.Switching(time, np.array([0.1, 0.12, 0.41, 0.47, 0.93, 0.98]), np.zeros(6))
    deck = ["pwl tables", "vx x 0 0", f"bcurrent 0 y i={playback._table('v(x)', table)}", "ry y 0 1",
            playback._pwl("vup", "up", edge.time, edge.up),
            ".control", "dc vx -1.3 3.9 0.0137", "wrdata dc.txt v(y)", "tran 1p 3n 0 7p", "wrdata tran.txt v(up)",
            "quit", ".endc", ".end"]
    _, said = fresh(tmp_path, "\n".join(deck) + "\n")

    # current against the pad voltage
    voltage, current = np.loadtxt(tmp_path / "dc.txt", unpack=True)
    assert np.sum((voltage > 2.05) & (voltage < 3.9)) > 100, said
    assert np.max(np.abs(current - table.at(voltage))) < 1e-9

    # Ku against deck time
    deck_time, up = np.loadtxt(tmp_path / "tran.txt", unpack=True)
    assert np.sum((deck_time > time[-2] + SHIFT) & (deck_time < time[-1] + SHIFT)) > 50
    assert np.max(np.abs(up - np.interp(deck_time - SHIFT, edge.time, edge.up))) < 1e-8
    assert np.max(np.abs(up - np.interp(deck_time, edge.time, edge.up))) > 0.1


def typ_column(model):
    tables = {name: columns["typ"] for name, columns in model["tables"].items()}
    return tables, model["voltage_range"]["typ"], model["c_comp"]["typ"]


class Fixture:
    """R_fixture to V_fixture at the pad, in place of a line."""

    nodes = ("pad", "rail")

    def __init__(self, resistance, voltage):
        self.resistance = resistance
        self.voltage = voltage

    def network(self, iovdd):
        return f"rfixture pad rail {self.resistance:g}\nvrail rail 0 {self.voltage:.9g}"


@pytest.mark.ngspice
def test_model_played_into_its_own_fixtures_gives_its_waveforms(kit, tmp_path):
    cell = kits.cell("sg13g2_IOPadOut16mA")
    model = read_model(MODEL.read_text())
    tables, iovdd, c_comp = typ_column(model)
    jobs, written = [], []
    for edge in playback.EDGES:
        pair = [columns["typ"] for name, columns in model["waveforms"] if name == edge]
        switching = playback.switching(*pair, tables, c_comp, iovdd)
        for one in pair:
            text = playback.model_deck(Fixture(one.r_fixture, one.v_fixture), tables, c_comp, iovdd, switching)
            run = Run((), 27.0, playback.analysis(cell), ("time", "v(pad)"))
            jobs.append(Job(f"{edge} into {one.v_fixture:g} V", text, [run]))
            written.append(one)
    results = Pool(kit, tmp_path / "run", jobs=2).map(jobs)
    for job, (vectors,), one in zip(jobs, results, written):
        played = np.interp(one.time + SHIFT, np.real(vectors["time"]), np.real(vectors["v(pad)"]))
        assert np.max(np.abs(played - one.voltage)) < 2e-3, job.title


def staircase(levels, hold=1e-9, edge=0.1e-9):
    """Levels held for hold each, joined by linear edges of edge, sampled every 10 ps."""
    corners = np.arange(len(levels)) * (hold + edge)
    time = np.arange(0.0, corners[-1] + hold + 5 * PS, 10 * PS)
    return time, np.interp(time, np.ravel([corners, corners + hold], "F"), np.repeat(levels, 2))


def test_threshold_halves_the_first_step():
    found = playback.threshold(*staircase([0.0, 1.0, 1.5]))
    assert (found.level, found.initial, found.step, found.moved) == pytest.approx((0.5, 0.0, 1.0, False))
    found = playback.threshold(*staircase([3.3, 2.0, 0.0]))
    assert (found.level, found.step, found.moved) == pytest.approx((2.65, -1.3, False))
    assert [plateau.level for plateau in playback.plateaus(*staircase([3.3, 2.0, 0.0]))] == [3.3, 2.0, 0.0]


@pytest.mark.parametrize("reflected, moved, level", [
    (0.5 + playback.PLATEAU_MARGIN - 0.001, True, (1.0 + 0.549) / 2),
    (0.5 + playback.PLATEAU_MARGIN + 0.001, False, 0.5),
])
def test_threshold_moves_off_a_plateau_within_the_margin(reflected, moved, level):
    # The rises lie at 0.5, 0.7745 and 1.2745 V; the first is on the reflected plateau, the second is nearest.
    found = playback.threshold(*staircase([0.0, 1.0, reflected, 2.0]))
    assert (found.moved, found.level, found.step) == (moved, pytest.approx(level), pytest.approx(1.0))


def test_whole_swing_threshold_moves_off_the_plateau_at_its_midpoint():
    # The whole swing's midpoint of 1.0 V lies on the first plateau, and 1.25 V is the nearest rise.
    found = playback.threshold(*staircase([0.0, 1.0, 1.5, 2.0]), whole=True)
    assert (found.moved, found.level, found.step) == (True, pytest.approx(1.25), pytest.approx(2.0))
    assert playback.threshold(*staircase([0.0, 1.0, 1.5, 2.0])).level == pytest.approx(0.5)


def test_threshold_fails_when_every_rise_is_on_a_plateau():
    # a ring that settles by -0.48 each round trip
    with pytest.raises(PlaybackError, match="every rise"):
        playback.threshold(*staircase([0.0, 1.0, 0.52, 0.7504, 0.6398, 0.6929]))


def test_threshold_needs_an_initial_level_and_a_plateau():
    time = np.arange(0.0, 3e-9, 10 * PS)
    no_plateau = np.clip(time / 1e-9 - 2, 0.0, None)
    no_initial_level = np.interp(time, [0.0, 1e-9, 2e-9, 2.1e-9], [0.0, 1.0, 1.0, 2.0])
    for voltage in (no_plateau, no_initial_level):
        with pytest.raises(PlaybackError, match="no initial level followed by a plateau"):
            playback.threshold(time, voltage)


@pytest.mark.parametrize("time, voltage", [
    (np.linspace(0.0, 2e-9, 201), np.where(np.arange(201) == 50, np.nan, 1.0)),
    (np.linspace(0.0, 2e-9, 201), np.ones(200)),
    (np.r_[np.linspace(0.0, 1e-9, 101), np.linspace(1e-9, 2e-9, 100)], np.ones(201)),
    (np.linspace(0.0, 2e-9, 201), np.ones(201)),
])
def test_garbled_or_still_waveform_fails(time, voltage):
    with pytest.raises(PlaybackError):
        playback.plateaus(time, voltage)
    with pytest.raises(PlaybackError):
        playback.threshold(time, voltage)


def plateau_case(cases, name):
    return np.loadtxt(cases / name, delimiter=",", unpack=True)


def test_line_terminated_to_ground_is_timed_under_vcc_half(cases):
    time, voltage = plateau_case(cases, "playback_out16ma_ground40.csv")
    assert voltage[-1] == pytest.approx(0.63, abs=0.01)
    assert voltage.max() < VCC / 2
    found = playback.threshold(time, voltage)
    assert not found.moved and found.level == pytest.approx(voltage[-1] / 2, rel=0.01)
    crossing = waveform.crossing(time, voltage, found.level, True)
    assert measure.EDGE_MIDDLE + playback.LINE_DELAY < crossing < time[-1]


def test_open_line_plateau_near_vcc_half_is_cleared(cases):
    time, voltage = plateau_case(cases, "playback_out30ma_open50.csv")
    found = playback.plateaus(time, voltage)
    chosen = playback.threshold(time, voltage)
    margin = playback.PLATEAU_MARGIN * abs(chosen.step)

    def near(level):
        return [plateau for plateau in found if plateau.low - margin <= level <= plateau.high + margin]

    assert found[1].level == pytest.approx(1.76, abs=0.01)
    # a fixed Vcc / 2 threshold
    assert near(3.6 / 2) == [found[1]]
    assert near(chosen.level) == [] and not chosen.moved
    assert waveform.crossing(time, voltage, chosen.level, True) > measure.EDGE_MIDDLE


LINE = playback.DRIVER_LOADS[0]
DECK_TIME = np.arange(0.5e-9, 8.5e-9 + 5 * PS, 10 * PS)


def edge_at(middle, length=0.1e-9, high=1.0):
    return high * np.clip((DECK_TIME - middle) / length + 0.5, 0.0, 1.0)


def synthetic(far_middle, far_length=0.1e-9, near_offset=0.0, far_high=1.0):
    return {"time": DECK_TIME, "v(pad)": edge_at(measure.EDGE_MIDDLE) + near_offset,
            "v(far)": edge_at(far_middle, far_length, far_high)}


@pytest.mark.parametrize("delay, late, ratio", [
    (2e-9, 99 * PS, 0.99), (2e-9, 101 * PS, 1.01), (30 * PS, 1.98 * PS, 0.99), (30 * PS, 2.02 * PS, 1.01),
])
def test_crossing_ratio_on_the_time_bound(delay, late, ratio):
    # 5% of 30 ps is under the 2 ps floor.
    far = measure.EDGE_MIDDLE + delay
    comparison = playback.compare(LINE, "rising", synthetic(far), synthetic(far + late))
    assert (comparison.delay, comparison.model_delay) == pytest.approx((delay, delay + late), abs=1e-15)
    assert comparison.ratio == pytest.approx(ratio, rel=1e-6)
    # the same edge, so the whole swing is the first step
    assert comparison.swing_ratio == pytest.approx(ratio, rel=1e-6)
    line_free = late / max(0.05 * abs(delay - playback.LINE_DELAY), 2 * PS)
    assert comparison.line_free_ratio == pytest.approx(line_free, rel=1e-6)


def test_worst_takes_each_figure_from_its_own_case_in_both_orders():
    far = measure.EDGE_MIDDLE + 2e-9
    offset = playback.compare(LINE, "rising", synthetic(far, 1e-9), synthetic(far, 1e-9, near_offset=0.04))
    late = playback.compare(LINE, "falling", synthetic(far, 1e-9), synthetic(far + 20 * PS, 1e-9))
    assert offset.errors == pytest.approx({"near": 4.0, "far": 0.0}, abs=1e-9)
    assert late.errors == pytest.approx({"near": 0.0, "far": 2.0}, abs=1e-9)
    assert (offset.ratio, late.ratio) == pytest.approx((0.0, 0.2), abs=1e-9)
    for order in ([offset, late], [late, offset]):
        figures = playback.worst(order)
        for name in ("crossing_error_ratio", "line_free_crossing_error_ratio", "swing_crossing_error_ratio"):
            assert figures[name][1].edge == "falling"
        assert figures["crossing_error_ratio"][0] == pytest.approx(0.2)
        assert figures["voltage_error_pct_of_step"][0] == pytest.approx(4.0)
        assert figures["voltage_error_pct_of_step"][1].edge == "rising"
    with pytest.raises(PlaybackError, match="no case"):
        playback.worst([])


def test_compare_refuses_what_it_can_not_judge():
    far = measure.EDGE_MIDDLE + 2e-9
    transistor = synthetic(far)
    missing = {name: value for name, value in transistor.items() if name != "v(far)"}
    early = {name: value[:400] for name, value in synthetic(far).items()}
    cases = [(missing, transistor, "transistor run has no far waveform"),
             (transistor, missing, "model run has no far waveform"),
             (transistor, early, "does not cover"),
             (transistor, synthetic(far, far_high=0.45), "model far end: the waveform never reaches")]
    for one, other, message in cases:
        with pytest.raises(PlaybackError, match=message):
            playback.compare(LINE, "rising", one, other)


class TLine:
    """A Load's network with its LTRA line replaced by a T element of the same impedance and delay."""

    def __init__(self, load):
        self.load = load
        self.nodes = load.nodes

    def network(self, iovdd):
        line, model, *rest = self.load.network(iovdd).splitlines()
        near, far = self.nodes
        assert line.startswith("oline") and model.startswith(".model")
        return "\n".join([f"tline {near} 0 {far} 0 z0={self.load.impedance:g} td={playback.LINE_DELAY:g}", *rest])


def edge_runs(job, sense):
    job.runs = [run for run in job.runs if dict(run.sources)["vsense"] == sense]
    return job


@pytest.mark.ngspice
def test_ltra_line_times_the_far_end_as_the_t_element(kit, tmp_path):
    cell, typ = kits.cell("sg13g2_IOPadOut16mA"), kits.column_conditions()["typ"]
    text = measure.libraries(kit, typ.process, tmp_path / "run")
    job = edge_runs(playback.transistor_jobs(cell, typ, text, kit.netlist)[0], 1.0)
    network = LINE.network(typ.iovdd)
    assert network in job.deck
    element = Job(f"{job.title} T", job.deck.replace(network, TLine(LINE).network(typ.iovdd)), job.runs)
    (line,), (lossless,) = Pool(kit, tmp_path / "run", jobs=2).map([job, element])
    level = playback.threshold(np.real(line["time"]), np.real(line["v(far)"])).level
    crossings = [waveform.crossing(np.real(run["time"]), np.real(run["v(far)"]), level, True)
                 for run in (line, lossless)]
    assert crossings[0] == pytest.approx(crossings[1], abs=0.5 * PS)


@pytest.mark.slow(5)
@pytest.mark.ngspice
def test_compare_agrees_with_fresh_processes(kit, tmp_path, fresh):
    cell, typ = kits.cell("sg13g2_IOPadOut16mA"), kits.column_conditions()["typ"]
    load = playback.DRIVER_LOADS[2]
    text = measure.libraries(kit, typ.process, tmp_path / "run")
    transistor = edge_runs(playback.transistor_jobs(cell, typ, text, kit.netlist)[2], 0.0)
    assert transistor.title.endswith(load.name)
    written = read_model(MODEL.read_text())
    edges = playback.switchings(cell, written, "typ")
    model = next(job for job in playback.model_jobs(cell, written, "typ", edges)
                 if job.title.endswith("open50 falling"))

    # through the runner
    (direct,), (played,) = Pool(kit, tmp_path / "run", jobs=2).map([transistor, model])
    comparison = playback.compare(load, "falling", direct, played)

    # each deck alone, with its own alter lines
    analysis = playback.analysis(cell)
    timed = [f"meas tran crossing when v(far)={comparison.threshold.level:.9g} cross=1"]
    alters = [f"alter vvdd dc={typ.vdd}", f"alter viovdd dc={typ.iovdd}", f"alter ven dc={typ.vdd}",
              "alter vsense dc=0", f"option temp={typ.temperature}"]
    delays = []
    for name, job, lines in (("transistor", transistor, alters), ("model", model, ["alter vsense dc=0"])):
        control = [".control", *lines, analysis, *timed, "quit", ".endc", ".end"]
        alone = job.deck.rstrip().removesuffix(".end") + "\n".join(control) + "\n"
        measured, said = fresh(tmp_path / name, alone, kit.spiceinit.read_text())
        assert "crossing" in measured, said
        delays.append(measured["crossing"] - measure.EDGE_MIDDLE)
    delay, model_delay = delays
    bound = waveform.time_bound(delay)
    assert (comparison.delay, comparison.model_delay) == pytest.approx((delay, model_delay), abs=0.5 * PS)
    assert comparison.ratio == pytest.approx(abs(model_delay - delay) / bound, abs=0.5 * PS / bound)


def judged(load, edge, samples):
    return playback.Comparison(load, edge, playback.Threshold(1.65, 0.0, 3.3, False), 2e-9, 2.01e-9, 0.1,
                               {"near": 1.0, "far": 2.0}, {"near": np.array(samples), "far": np.array(samples)},
                               0.2, 0.1, {"near": 33.0, "far": 66.0}, {"near": 0.0, "far": 0.0})


def test_histogram_counts_every_sample_and_puts_edges_in_the_upper_bin():
    comparisons = [judged("line40", "rising", [0.0, 0.49, 0.5, 1.0, 50.0, 75.0]),
                   judged("open50", "falling", [2.0, 19.99, 20.0])]
    counts = playback.histogram(comparisons, "near")
    assert list(counts) == [2, 1, 1, 1, 0, 1, 1, 2]
    assert counts.sum() == 9


def test_report_has_one_row_a_case():
    comparisons = [judged(load.name, edge, [0.2, 3.0]) for load in playback.DRIVER_LOADS for edge in playback.EDGES]
    text = playback.report(kits.cell("sg13g2_IOPadOut16mA"), "typ", kits.column_conditions()["typ"], comparisons, {})
    lines = text.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("load"))
    rows = lines[header + 1:lines.index("", header)]
    assert [row.split()[:2] for row in rows] == [[one.load, one.edge] for one in comparisons]
    assert re.search(r"^0 to 0\.5%\s+6\s+6$", text, re.M) and re.search(r"^2 to 5%\s+6\s+6$", text, re.M)


def test_model_deck_has_no_subcircuit_and_no_multiplier():
    model = read_model(MODEL.read_text())
    cell = kits.cell("sg13g2_IOPadOut16mA")
    edges = playback.switchings(cell, model, "typ")
    for job in playback.model_jobs(cell, model, "typ", edges):
        lines = [line.lower() for line in job.deck.splitlines()]
        assert not any(line.startswith((".subckt", "x")) for line in lines)
        assert not any(re.search(r"\bm\s*=", line) for line in lines)


class ShortPool:
    """A pool whose transistor runs end at 10 ns, before the end of their window."""

    def __init__(self, kit):
        self.kit = kit

    def map(self, jobs):
        time = np.linspace(0.0, 10e-9, 101)
        return [[{"time": time, "v(pad)": time, "v(far)": time, "v(near)": time} for _ in job.runs] for job in jobs]


def test_transistor_run_that_ends_before_its_window_fails(kit, tmp_path):
    typ = kits.column_conditions()["typ"]
    with pytest.raises(PlaybackError, match="ended at 10 ns, before the end of its window"):
        playback.run(kits.cell("sg13g2_IOPadOut16mA"), "typ", read_model(MODEL.read_text()), typ, ShortPool(kit),
                     tmp_path)


class MovingPool(ShortPool):
    """A pool whose runs last their window and settle after a ramp from 1 to 3 ns, but for the transistor run of
    the 65 ohm line's falling edge, whose far end still falls by 0.2% of 3.3 V over the last 200 ps."""

    def map(self, jobs):
        time = np.linspace(0.0, playback.measure.stop_time(kits.cell("out16ma"), "playback"), 2051)
        settled = 3.3 * np.clip((time - 1e-9) / 2e-9, 0.0, 1.0)
        drifting = settled - np.maximum(time - (time[-1] - 200e-12), 0.0) / 200e-12 * 0.002 * 3.3
        out = []
        for job in jobs:
            runs = []
            for index, _ in enumerate(job.runs):
                far = drifting if job.title.endswith("line65") and index == 1 else settled
                runs.append({"time": time, "v(pad)": settled, "v(far)": far, "v(near)": settled})
            out.append(runs)
        return out


def test_transistor_run_that_still_moves_at_the_end_of_its_window_is_named(kit, tmp_path):
    typ = kits.column_conditions()["typ"]
    comparisons, _ = playback.run(kits.cell("sg13g2_IOPadOut16mA"), "typ", read_model(MODEL.read_text()), typ,
                                  MovingPool(kit), tmp_path)
    value, case = playback.worst(comparisons)["movement_pct_of_swing"]
    assert value == pytest.approx(0.0066 / 3.2934 * 100, rel=1e-6)
    assert (case.load, case.edge) == ("line65", "falling")
    assert playback.moving(comparisons) == ["line65 falling at the far end moves 0.200% of its swing"]


def moved(load, near, far):
    comparison = judged(load, "rising", [0.0])
    comparison.movement.update(near=near, far=far)
    return comparison


@pytest.mark.parametrize("order", [1, -1])
def test_movement_takes_the_worst_end_of_the_worst_case(order):
    comparisons = [moved("line40", 0.001, 0.0005), moved("open50", 0.0002, 0.00101)][::order]
    value, case = playback.worst(comparisons)["movement_pct_of_swing"]
    assert value == pytest.approx(0.101) and case.load == "open50"
    assert playback.moving(comparisons) == ["open50 rising at the far end moves 0.101% of its swing"]


def test_playback_takes_the_maximum_step_of_its_cell():
    assert kits.cell("inout16ma").playback_maximum_step == 12e-12
    assert playback.analysis(kits.cell("inout16ma")) == "tran 1e-11 2.05e-08 0 1.2e-11"
    assert playback.analysis(kits.cell("inout30ma")) == "tran 1e-11 2.05e-08 0 1.5e-11"
