import re
from pathlib import Path

import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.ibis.read import read_model
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Pool
from inbisfit.verify import path, playback
from inbisfit.verify.path import PathError, Timing

MODELS = Path(__file__).resolve().parents[1] / "models"
STOP = 30e-9
VDD = 1.2
EDGE = 0.1e-9
FIRST = 3.5e-9
LATER = 3.6e-9
SWITCH = 12e-9
ROUND_TRIP = 4e-9
THRESHOLD = 0.59


def staircase(levels, first=FIRST, hold=ROUND_TRIP, grid=5e-12, edges=None):
    """Linear edges, of EDGE unless edges gives each length, from each level to the next, the first starting at
    first and each later one hold after the one before, so that every plateau is exactly flat."""
    time = np.arange(0.0, STOP + grid / 2, grid)
    voltage = np.full(time.size, float(levels[0]))
    for index, (before, after) in enumerate(zip(levels, levels[1:])):
        start = first + index * hold
        length = edges[index] if edges else EDGE
        voltage += (after - before) * np.clip((time - start) / length, 0.0, 1.0)
    return time, voltage


def p2c(time, switch, rising):
    share = np.clip((time - switch) / EDGE, 0.0, 1.0)
    return VDD * (share if rising else 1 - share)


def vectors(levels, switch=None, rising=True, **shift):
    time, far = staircase(levels, **shift)
    found = {"time": time, "v(pad)": far, "v(far)": far}
    if switch is not None:
        found["v(receive)"] = p2c(time, switch, rising)
    return found


def crossing(level, levels, first=FIRST):
    """The hand calculation of a linear staircase's first crossing of level."""
    for index, (before, after) in enumerate(zip(levels, levels[1:])):
        if min(before, after) <= level <= max(before, after):
            return first + index * ROUND_TRIP + (level - before) / (after - before) * EDGE
    raise AssertionError("no crossing")


RISING = [0.0, 1.0, 2.0, 3.3]
FALLING = [3.3, 2.3, 1.3, 0.0]


def levels_of(edge):
    return RISING if edge == "rising" else FALLING


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_delays_and_receiver_delay_against_a_hand_calculation(edge):
    levels = levels_of(edge)
    rising = edge == "rising"
    switch = SWITCH
    timing = path.time_edge(edge, THRESHOLD, VDD, vectors(levels, switch, rising), vectors(levels, first=LATER), STOP)
    crossed = crossing(THRESHOLD, levels)
    assert not timing.moved and timing.level == THRESHOLD
    assert timing.delay == pytest.approx(crossed - measure.EDGE_MIDDLE, abs=1e-15)
    assert timing.model_delay == pytest.approx(crossing(THRESHOLD, levels, LATER) - measure.EDGE_MIDDLE, abs=1e-15)
    assert timing.error_pct == pytest.approx(0.1e-9 / timing.delay * 100, rel=1e-9)
    assert timing.receiver_delay == pytest.approx(switch + EDGE / 2 - crossed, abs=1e-15)
    latest = max(switch + EDGE / 2, crossing(THRESHOLD, levels, LATER))
    assert timing.latest == pytest.approx(latest - measure.EDGE_MIDDLE, abs=1e-15)
    assert timing.threshold_delay == timing.delay and timing.model_threshold_delay == timing.model_delay
    assert timing.line_free_error_pct == pytest.approx(0.1e-9 / (timing.delay - path.LINE_DELAY) * 100, rel=1e-9)
    assert timing.crossings == 1
    assert timing.margin_pct == pytest.approx(41.0 if rising else 59.0, rel=1e-9)
    assert timing.step == pytest.approx(levels[1] - levels[0])


@pytest.mark.parametrize("edge", ["rising", "falling"])
@pytest.mark.parametrize("late, past", [(0.1001, True), (0.0999, False)])
def test_delay_error_on_each_side_of_the_bound(edge, late, past):
    levels = levels_of(edge)
    delay = crossing(THRESHOLD, levels) - measure.EDGE_MIDDLE
    model = vectors(levels, first=FIRST + late * delay)
    timing = path.time_edge(edge, THRESHOLD, VDD, vectors(levels, SWITCH, edge == "rising"), model, STOP)
    assert timing.error_pct == pytest.approx(late * 100, rel=1e-6)
    assert (timing.error_pct > 10) == past


def timed(edge, error):
    return Timing(edge, THRESHOLD, THRESHOLD, False, 1.0, 0.5, 0.0, 4e-9, 4e-9 * (1 + error / 100), 4e-9, 4e-9,
                  100e-12, 1, 5e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_larger_edge_in_both_orders(order):
    timings = [timed("rising", 3.0), timed("falling", 7.5)][::order]
    assert path.worst(timings).edge == "falling"
    assert path.worst(timings).error_pct == pytest.approx(7.5)
    timings = [timed("rising", 7.5), timed("falling", 3.0)][::order]
    assert path.worst(timings).edge == "rising"
    with pytest.raises(PathError, match="no edge"):
        path.worst([])


def sensed(edge, values):
    """Levels of an edge from values given in its sense, from 0 V rising and from 3.6 V falling."""
    sense, start = (1, 0.0) if edge == "rising" else (-1, 3.6)
    return sense, [start + sense * value for value in values]


STEPS = (0.0, 0.622, 1.244, 1.866)


@pytest.mark.parametrize("edge", ["rising", "falling"])
@pytest.mark.parametrize("margin, moved", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_plateau_within_the_margin_moves_the_timing_level(edge, margin, moved):
    # The first plateau lies margin of the first step past the threshold, as Out4mA's at max rising does with 1.2%.
    # Past it, the edge into the plateau carries the far end across, and short of it the next edge.
    sense, levels = sensed(edge, STEPS)
    threshold = levels[1] - sense * margin * 0.622
    rising = edge == "rising"
    timing = path.time_edge(edge, threshold, VDD, vectors(levels, SWITCH, rising), vectors(levels), STOP)
    assert timing.moved == moved
    carrying = (levels[0] + levels[1]) / 2 if margin > 0 else (levels[1] + levels[2]) / 2
    assert timing.level == pytest.approx(carrying if moved else threshold)
    assert timing.delay == pytest.approx(crossing(timing.level, levels) - measure.EDGE_MIDDLE, abs=1e-15)
    assert timing.threshold_delay == pytest.approx(crossing(threshold, levels) - measure.EDGE_MIDDLE, abs=1e-15)
    assert timing.receiver_delay == pytest.approx(SWITCH + EDGE / 2 - crossing(threshold, levels), abs=1e-15)
    assert timing.margin_pct == pytest.approx(margin * 100, rel=1e-6)


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_margin_is_never_taken_from_the_initial_level(edge):
    # 0.3 V past the initial level and 0.7 V short of the first plateau
    sense, levels = sensed(edge, (0.0, 1.0, 2.0, 3.0))
    threshold = levels[0] + sense * 0.3
    timing = path.time_edge(edge, threshold, VDD, vectors(levels, SWITCH, edge == "rising"), vectors(levels), STOP)
    assert timing.margin_pct == pytest.approx(70.0, rel=1e-9)


def tailed(levels, tau=0.12e-9, first=FIRST, hold=ROUND_TRIP, grid=5e-12):
    """A staircase whose edges settle exponentially with the time constant tau."""
    time = np.arange(0.0, STOP + grid / 2, grid)
    voltage = np.full(time.size, float(levels[0]))
    for index, (before, after) in enumerate(zip(levels, levels[1:])):
        since = np.maximum(time - first - index * hold, 0.0)
        voltage += (after - before) * (1 - np.exp(-since / tau))
    return time, voltage


@pytest.mark.parametrize("edge", ["rising", "falling"])
@pytest.mark.parametrize("margin, moved", [(0.0499, True), (0.0501, False), (0.08, False)])
def test_margin_is_taken_from_the_level_of_a_plateau_with_an_arriving_tail(edge, margin, moved):
    # The tail into a plateau lies within 5% of its level for three time constants and counts as the plateau's, so
    # a margin taken from the plateau's extremes would move a threshold 8% of the step short of its level.
    sense, levels = sensed(edge, STEPS)
    threshold = levels[1] - sense * margin * 0.622
    time, far = tailed(levels)
    transistor = {"time": time, "v(far)": far, "v(receive)": p2c(time, SWITCH, edge == "rising")}
    timing = path.time_edge(edge, threshold, VDD, transistor, dict(transistor), STOP)
    assert timing.moved == moved
    assert timing.margin_pct == pytest.approx(margin * 100, abs=1e-3)


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_model_plateau_just_short_of_the_threshold_is_timed_at_the_edge(edge):
    # A model whose first plateau stops 8.3 mV short of the transistor's, and so 1.1 mV short of the threshold,
    # would cross a whole round trip later at the threshold.
    sense, levels = sensed(edge, STEPS)
    threshold = levels[1] - sense * 0.0072
    low = [levels[0], levels[1] - sense * 0.0083, *levels[2:]]
    rising = edge == "rising"
    timing = path.time_edge(edge, threshold, VDD, vectors(levels, SWITCH, rising), vectors(low), STOP)
    assert timing.moved
    assert timing.plateau_error == pytest.approx(-0.0083, abs=1e-9)
    assert timing.plateau_error_pct == pytest.approx(-0.0083 / 0.622 * 100, rel=1e-6)
    assert timing.error_pct < 1
    late = timing.model_threshold_delay - timing.threshold_delay
    assert late == pytest.approx(ROUND_TRIP, abs=EDGE)


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_model_that_never_reaches_the_threshold_fails_on_a_moved_edge(edge):
    sense, levels = sensed(edge, STEPS)
    threshold = levels[1] - sense * 0.0062
    stalled = [levels[0], threshold - sense * 0.005]
    with pytest.raises(PathError, match="model path's far end .* never reaches"):
        path.time_edge(edge, threshold, VDD, vectors(levels, SWITCH, edge == "rising"), vectors(stalled), STOP)


def test_far_end_that_creeps_across_the_threshold_fails():
    # the first plateau creeps from 0.60 to 0.64 V over its round trip, its level short of the threshold
    time, far = staircase([0.0, 0.60, 1.2, 1.8])
    far = far + 0.04 * np.clip((time - FIRST - EDGE) / (ROUND_TRIP - EDGE), 0.0, 1.0)
    transistor = {"time": time, "v(far)": far, "v(receive)": p2c(time, SWITCH, True)}
    with pytest.raises(PathError, match="creeps across 0.625 V on its plateau at 0.6"):
        path.time_edge("rising", 0.625, VDD, transistor, vectors([0.0, 0.61, 1.2, 1.8]), STOP)


def test_midpoint_within_the_margin_of_a_plateau_fails():
    # The edge from 1.0 to 1.09 V carries the far end across 1.04 V, and its midpoint lies 45 mV from the plateau
    # at 1.0 V, within 5% of the first step of 1 V.
    levels = [0.0, 1.0, 1.09, 2.0]
    time, far = staircase(levels, edges=[EDGE, 5e-12, EDGE])
    transistor = {"time": time, "v(far)": far, "v(receive)": p2c(time, SWITCH, True)}
    with pytest.raises(PathError, match="has its midpoint at 1.045 V, within 5% of the first step of a plateau"):
        path.time_edge("rising", 1.04, VDD, transistor, dict(transistor), STOP)


def test_far_end_that_comes_back_over_the_threshold_is_counted():
    levels = [0.0, 0.65, 0.54, 1.2]
    timing = path.time_edge("rising", THRESHOLD, VDD, vectors(levels, SWITCH), vectors(levels), STOP)
    assert not timing.moved and timing.crossings == 3
    assert timing.receiver_delay == pytest.approx(SWITCH + EDGE / 2 - crossing(THRESHOLD, levels), abs=1e-15)


def test_far_end_that_crosses_within_the_line_delay_fails():
    early = vectors(RISING, SWITCH, first=2.5e-9)
    with pytest.raises(PathError, match="1.5.* ns after the stimulus, within the line's delay"):
        path.time_edge("rising", THRESHOLD, VDD, early, vectors(RISING), STOP)


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_threshold_never_reached_fails(edge):
    rising = edge == "rising"
    short = [0.0, 0.3, 0.5] if rising else [3.3, 2.0, 1.0]
    with pytest.raises(PathError, match=r"transistor path's far end on the \w+ edge within its window: the waveform "
                                        "never reaches"):
        path.time_edge(edge, THRESHOLD, VDD, vectors(short, SWITCH, rising), vectors(levels_of(edge)), STOP)
    with pytest.raises(PathError, match="model path's far end .* never reaches"):
        path.time_edge(edge, THRESHOLD, VDD, vectors(levels_of(edge), SWITCH, rising), vectors(short), STOP)


def test_p2c_that_never_switches_fails():
    never = vectors(RISING, SWITCH)
    never["v(receive)"] = np.zeros_like(never["time"])
    with pytest.raises(PathError, match="In pad's p2c on the rising edge within its window"):
        path.time_edge("rising", THRESHOLD, VDD, never, vectors(RISING), STOP)


@pytest.mark.parametrize("drop, which, message", [
    ("v(far)", "transistor", "the transistor path has no far waveform"),
    ("v(receive)", "transistor", "the transistor path has no receive waveform"),
    ("v(far)", "model", "the model path has no far waveform"),
])
def test_missing_waveform_fails(drop, which, message):
    transistor, model = vectors(RISING, SWITCH), vectors(RISING)
    del (transistor if which == "transistor" else model)[drop]
    with pytest.raises(PathError, match=message):
        path.time_edge("rising", THRESHOLD, VDD, transistor, model, STOP)


def test_garbled_waveform_fails():
    transistor = vectors(RISING, SWITCH)
    transistor["v(far)"] = transistor["v(far)"].copy()
    transistor["v(far)"][100] = np.nan
    with pytest.raises(PathError, match="far waveform: a waveform is not finite"):
        path.time_edge("rising", THRESHOLD, VDD, transistor, vectors(RISING), STOP)


def test_run_that_ends_before_its_window_fails():
    transistor, model = vectors(RISING, SWITCH), vectors(RISING)
    with pytest.raises(PathError, match="the transistor path ended at 30 ns, before the end of its window at 31 ns"):
        path.time_edge("rising", THRESHOLD, VDD, transistor, model, 31e-9)
    short = {name: values[:-201] for name, values in model.items()}
    with pytest.raises(PathError, match="the model path ended at 29 ns, before the end of its window at 30 ns"):
        path.time_edge("rising", THRESHOLD, VDD, transistor, short, STOP)


def test_far_end_that_steps_against_its_edge_fails():
    with pytest.raises(PathError, match="takes its first step down on a rising edge"):
        path.time_edge("rising", THRESHOLD, VDD, vectors(FALLING, SWITCH, False), vectors(FALLING), STOP)


def test_report_has_one_row_an_edge():
    timings = [timed("rising", 3.0), timed("falling", 7.5)]
    text = path.report(kits.cell("out16ma"), "typ", kits.column_conditions()["typ"], timings)
    rows = [line.split() for line in text.splitlines() if line.startswith(("rising", "falling"))]
    assert [row[0] for row in rows] == ["rising", "falling"]
    assert [float(row[6]) for row in rows] == [3.0, 7.5]


def models():
    driver = read_model((MODELS / "sg13g2_iopadout16ma.ibs").read_text())
    receiver = read_model((MODELS / "sg13g2_iopadin.ibs").read_text())
    return driver, receiver


def test_receiver_ports_put_the_in_pad_on_the_far_end(kit):
    assert path.receiver_ports(kit.netlist) == "vss vdd iovss iovdd receive far"


def test_decks_hold_a_lossless_ltra_line_and_no_multiplier(kit, tmp_path):
    cell, typ = kits.cell("out16ma"), kits.column_conditions()["typ"]
    driver, receiver = models()
    text = measure.libraries(kit, typ.process, tmp_path)
    transistor = path.transistor_job(cell, typ, text, kit.netlist)
    played = path.model_jobs(cell, driver, receiver, "typ", playback.switchings(cell, driver, "typ"))
    line = ".model path ltra r=0 g=0 l=1e-07 c=4e-11 len=1"
    assert line in transistor.deck and all(line in job.deck for job in played)
    assert "xreceiver vss vdd iovss iovdd receive far sg13g2_IOPadIn" in transistor.deck
    assert f"creceiver far 0 {receiver['c_comp']['typ']:.9g}" in played[0].deck
    for job in played:
        lines = [line.lower() for line in job.deck.splitlines()]
        assert not any(line.startswith((".subckt", "x")) for line in lines)
        assert not any(re.search(r"\bm\s*=", line) for line in lines)
    assert [dict(run.sources)["vsense"] for run in transistor.runs] == [1.0, 0.0]
    assert [dict(job.runs[0].sources)["vsense"] for job in played] == [1.0, 0.0]


def test_model_columns_at_different_supplies_fail():
    driver, receiver = models()
    receiver["voltage_range"] = dict(receiver["voltage_range"], typ=3.0)
    cell = kits.cell("out16ma")
    with pytest.raises(PathError, match="the In model's typ column is at 3 V, the driver's at 3.3 V"):
        path.model_jobs(cell, driver, receiver, "typ", playback.switchings(cell, driver, "typ"))


class EdgePool:
    """A pool that gives each transistor run and model job the synthetic staircase of its own edge, each lasting
    its window."""

    def __init__(self, kit, cell):
        self.kit = kit
        self.stop = measure.stop_time(cell, "path")

    def map(self, jobs):
        results = []
        for job in jobs:
            runs = []
            for run in job.runs:
                rising = dict(run.sources)["vsense"] == 1.0
                levels = RISING if rising else FALLING
                time, far = staircase(levels)
                keep = time < self.stop
                time, far = np.append(time[keep], self.stop), np.append(far[keep], far[-1])
                runs.append({"time": time, "v(pad)": far, "v(far)": far, "v(receive)": p2c(time, SWITCH, rising)})
            results.append(runs)
        return results


def test_run_pairs_each_edge_with_its_own_runs(kit, tmp_path):
    cell, typ = kits.cell("out16ma"), kits.column_conditions()["typ"]
    driver, receiver = models()
    timings = path.run(cell, "typ", driver, receiver, typ, EdgePool(kit, cell), tmp_path)
    assert [timing.edge for timing in timings] == ["rising", "falling"]
    assert [timing.threshold for timing in timings] == [receiver["thresholds"]["vinh"]["typ"],
                                                        receiver["thresholds"]["vinl"]["typ"]]
    assert all(timing.error_pct == 0 for timing in timings)


@pytest.mark.slow(10)
@pytest.mark.ngspice
def test_path_delays_agree_with_a_fresh_run_at_another_step(kit, tmp_path, fresh):
    cell, typ = kits.cell("out16ma"), kits.column_conditions()["typ"]
    driver, receiver = models()
    text = measure.libraries(kit, typ.process, tmp_path / "run")
    transistor = path.transistor_job(cell, typ, text, kit.netlist)
    played = path.model_jobs(cell, driver, receiver, "typ", playback.switchings(cell, driver, "typ"))
    results = Pool(kit, tmp_path / "run", jobs=2).map([transistor, *played])
    levels = path.thresholds(receiver, "typ")
    stop = measure.stop_time(cell, "path")
    timings = [path.time_edge(edge, levels[edge], typ.vdd, direct, model[0], stop)
               for edge, direct, model in zip(path.EDGES, results[0], results[1:])]

    # the same transistor deck alone, with a 5 ps maximum step instead of 15 ps
    analysis = f"tran {measure.TRANSIENT_STEP:g} {stop:.6g} 0 5p"
    control = [".control", f"alter vvdd dc={typ.vdd}", f"alter viovdd dc={typ.iovdd}", f"alter ven dc={typ.vdd}",
               f"option temp={typ.temperature}"]
    for timing in timings:
        sense, direction = (1, "rise") if timing.edge == "rising" else (0, "fall")
        control += [f"alter vsense dc={sense}", analysis,
                    f"meas tran {timing.edge}_far when v(far)={timing.level:.9g} {direction}=1",
                    f"meas tran {timing.edge}_threshold when v(far)={timing.threshold:.9g} {direction}=1",
                    f"meas tran {timing.edge}_p2c when v(receive)={typ.vdd / 2:.9g} {direction}=1"]
    alone = transistor.deck.rstrip().removesuffix(".end") + "\n".join([*control, "quit", ".endc", ".end"]) + "\n"
    measured, said = fresh(tmp_path / "fresh", alone, kit.spiceinit.read_text())
    for timing in timings:
        assert f"{timing.edge}_far" in measured, said
        delay = measured[f"{timing.edge}_far"] - measure.EDGE_MIDDLE
        receiver_delay = measured[f"{timing.edge}_p2c"] - measured[f"{timing.edge}_threshold"]
        print(f"{timing.edge}: path delay {timing.delay * 1e12:.2f} ps, fresh run {delay * 1e12:.2f} ps; receiver "
              f"{timing.receiver_delay * 1e12:.2f} ps, fresh run {receiver_delay * 1e12:.2f} ps")
        assert timing.delay == pytest.approx(delay, rel=0.001)
        assert timing.threshold_delay == pytest.approx(measured[f"{timing.edge}_threshold"] - measure.EDGE_MIDDLE,
                                                       rel=0.001)
        assert timing.receiver_delay == pytest.approx(receiver_delay, abs=2e-12)


@pytest.mark.slow(17)
@pytest.mark.ngspice
def test_windows_hold_the_latest_crossing_at_min_with_half_again(kit, tmp_path):
    pool = Pool(kit, tmp_path / "run", jobs=2, cache=tmp_path / "cache")
    receiver = read_model((MODELS / "sg13g2_iopadin.ibs").read_text())
    minimum = kits.column_conditions()["min"]
    for cell in (cell for cell in kits.CELLS.values() if cell.output):
        driver = read_model((MODELS / f"{cell.name.lower()}.ibs").read_text())
        timings = path.run(cell, "min", driver, receiver, minimum, pool, tmp_path / "run")
        latest = max(timing.latest for timing in timings)
        window = measure.stop_time(cell, "path") - measure.EDGE_MIDDLE
        print(f"{cell.name}: last crossing {latest * 1e9:.3f} ns, window {window * 1e9:g} ns after the stimulus, "
              f"{window / latest:.3f} times")
        assert window >= 1.5 * latest
