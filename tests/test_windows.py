import dataclasses

import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Job, Pool
from inbisfit.verify import waveform

pytestmark = pytest.mark.ngspice

COLUMNS = kits.column_conditions()
# the reference runs 20 ns after the start of the tables at a 2 ps maximum step
REFERENCE_STOP = measure.EDGE_MIDDLE - measure.LEAD + 20e-9
REFERENCE_STEP = 2e-12
CROSSING_LIMIT = 0.05
LEVEL_LIMIT = 0.1
CAPTURES = [(edge, rail) for edge in ("rising", "falling") for rail in ("iovss", "iovdd")]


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
