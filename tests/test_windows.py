import dataclasses

import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Job, Pool
from inbisfit.studies import windows
from inbisfit.verify import waveform


COLUMNS = kits.column_conditions()
# the reference runs 20 ns after the start of the tables at a 2 ps maximum step
REFERENCE_STOP = measure.EDGE_MIDDLE - measure.LEAD + 20e-9
REFERENCE_STEP = 2e-12
CROSSING_LIMIT = 0.05
LEVEL_LIMIT = 0.1
CAPTURES = [(edge, rail) for edge in ("rising", "falling") for rail in ("iovss", "iovdd")]


@pytest.mark.ngspice
@pytest.mark.parametrize("steps, passes", [(301, False), (302, True)])
def test_capture_window_of_out4ma_at_min(kit, tmp_path, steps, passes):
    # 3.01 ns after the start of the tables the rising edge into 50 ohm to iovss still moves 0.105% of its swing
    # over 200 ps, and 3.02 ns after it 0.0995%
    cell = dataclasses.replace(kits.cell("out4ma"), capture_steps=steps)
    pool = Pool(kit, tmp_path / "run", 2, tmp_path / "cache")
    if passes:
        raw = measure.run(cell, {"min": COLUMNS["min"]}, pool, tmp_path / "run", kinds=("tran",))["min"]
        assert raw.captures[("rising", "ground")].time[-1] == pytest.approx(steps * measure.TRANSIENT_STEP)
    else:
        with pytest.raises(measure.MeasurementError, match=r"^sg13g2_IOPadOut4mA ss 3 V 125 C capture rising into "
                                                           r"50 ohm to iovss: the pad moves 0\.105% of its swing"):
            measure.run(cell, {"min": COLUMNS["min"]}, pool, tmp_path / "run", kinds=("tran",))


def fine(job):
    analysis = f"tran {measure.TRANSIENT_STEP:g} {REFERENCE_STOP:.6g} 0 {REFERENCE_STEP:g}"
    return Job(f"{job.title} at 2 ps", job.deck, [dataclasses.replace(run, analysis=analysis) for run in job.runs])


def from_stimulus(vectors):
    table = measure.capture(vectors, measure.FIXTURE, 0.0)
    return table.time - measure.LEAD, table.voltage


# One test for each driver and column, so that pytest-xdist spreads them over its workers, with the seconds that
# one takes in a worker beside another, most of them in the run at a 2 ps step. A driver not listed counts as the
# longest, and starts among the first.
CAPTURE_SECONDS = {"out4ma": 10, "out16ma": 20, "out30ma": 30, "triout16ma": 23, "inout30ma": 40}


def capture_case(cell, column):
    seconds = CAPTURE_SECONDS.get(cell.short, max(CAPTURE_SECONDS.values()))
    return pytest.param(cell.short, column, marks=pytest.mark.slow(seconds))


@pytest.mark.ngspice
@pytest.mark.parametrize("name, column", [capture_case(cell, column) for cell in kits.CELLS.values() if cell.output
                                          for column in ("min", "max")])
def test_captures_against_a_fine_long_run(kit, tmp_path, name, column):
    cell = kits.cell(name)
    pool = Pool(kit, tmp_path / "run", 2, tmp_path / "cache")
    condition = COLUMNS[column]
    text = measure.libraries(kit, condition.process, tmp_path / "run")
    job = measure.tran_job(cell, condition.process, [condition], text, kit.netlist)
    built, reference = pool.map([job, fine(job)])
    figures = []
    for (edge, rail), one, other in zip(CAPTURES, built, reference):
        short, long = from_stimulus(one), from_stimulus(other)
        assert long[0][-1] > 2 * short[0][-1]
        swing = abs(short[1][-1] - short[1][0])
        figures.append((waveform.crossing_change(short, long).value,
                        waveform.level_change(short, long).value,
                        abs(long[1][-1] - short[1][-1]) / swing * 100, f"{column} {edge} to {rail}"))
    crossing = max(figures, key=lambda figure: figure[0])
    level = max(figures, key=lambda figure: max(figure[1:3]))
    print(f"{cell.name}: crossing {crossing[0]:.4f} of the time bound ({crossing[3]}), level "
          f"{max(level[1:3]):.4f}% of the swing ({level[3]})")
    assert crossing[0] <= CROSSING_LIMIT
    assert max(level[1:3]) <= LEVEL_LIMIT


def edge_with_blip(height, end=10e-9):
    """A 1 V edge from 1.0 to 1.1 ns, flat to end, with a bump of height volts at 5 ns, on a 1 ps grid."""
    time = np.arange(0.0, end + 0.5e-12, 1e-12)
    voltage = np.clip((time - 1.0e-9) / 0.1e-9, 0.0, 1.0) + height * (np.abs(time - 5e-9) < 0.5e-12)
    return time, voltage


@pytest.mark.parametrize("height, last", [(1.01e-3, 5.2e-9), (0.99e-3, 1.3e-9)])
def test_last_movement_is_the_end_of_the_latest_span_past_the_limit(height, last):
    found = windows.last_movement(*edge_with_blip(height), "case")
    assert found == pytest.approx(last, abs=1.5e-12)


def test_last_movement_of_a_run_that_still_moves_at_its_end_fails():
    time, voltage = edge_with_blip(0.0)
    voltage = voltage + 0.002 * (time > 9.9e-9)
    with pytest.raises(windows.StudyError, match="^case: the waveform still moves more than 0.1% of its swing"):
        windows.last_movement(time, voltage, "case")


@pytest.mark.parametrize("time, voltage, message", [
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 1.0], "not finite"),
    ([0.0, 1e-9], [0.0, 1.0, 1.0], "same length"),
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 1.0], "does not rise"),
    ([0.0, 1e-9, 2e-9], [1.0, 0.0, 1.0], "does not swing"),
    ([0.0, 0.1e-9], [0.0, 1.0], "shorter than 200 ps"),
])
def test_last_movement_of_a_garbled_waveform_fails(time, voltage, message):
    with pytest.raises(windows.StudyError, match=f"^case: .*{message}"):
        windows.last_movement(time, voltage, "case")


def test_latest_movement_takes_the_later_in_either_order():
    early, late = windows.Movement(2e-9, "early"), windows.Movement(3e-9, "late")
    assert windows.latest([early, late]) == late
    assert windows.latest([late, early]) == late
    with pytest.raises(windows.StudyError, match="no run"):
        windows.latest([])


class SettlingPool:
    """A pool whose runs rise over 1 ns after the stimulus and settle at 2 ns, and whose kit is none."""

    kit = None

    def map(self, jobs):
        time = np.arange(0.0, 40e-9, 1e-12)
        voltage = np.clip((time - measure.EDGE_MIDDLE) / 1e-9, 0.0, 1.0)
        vectors = {"time": time, "v(pad)": voltage, "v(near)": voltage, "v(far)": voltage}
        return [[vectors] * len(job.runs) for job in jobs]


@pytest.mark.parametrize("steps, problem", [(170, False), (169, True)])
def test_windows_study_holds_each_window_to_its_last_movement(monkeypatch, tmp_path, steps, problem):
    # the runs move more than 0.1% over 200 ps until 1.199 ns after the stimulus, a window of 170 steps ends 1.20 ns
    # after it and one of 169 steps 1.19 ns after it
    cell = dataclasses.replace(kits.cell("out16ma"), capture_steps=steps)
    jobs = [("slow", "capture", None, Job("capture", "", [None] * 4)),
            ("slow", "line", windows.playback.DRIVER_LOADS[0], Job("line40", "", [None] * 2))]
    monkeypatch.setattr(windows, "jobs", lambda cell, kit, folder: jobs)
    lines, problems = windows.study(SettlingPool(), tmp_path, [cell])
    assert "sg13g2_IOPadOut16mA captures: last movement 1.20 ns" in lines[2]
    assert [problem.split(",")[0] for problem in problems] == (
        ["sg13g2_IOPadOut16mA capture window ends 1.19 ns after the stimulus"] if problem else [])
