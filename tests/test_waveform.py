import numpy as np
import pytest

from inbisfit.verify import waveform

PS = 1e-12


def ramp(start_time, length, low=0.0, high=1.0, end=1e-9, points=2001):
    """A linear edge from low to high between start_time and start_time + length, flat elsewhere."""
    time = np.linspace(-0.5e-9, end, points)
    share = np.clip((time - start_time) / length, 0.0, 1.0)
    return time, low + share * (high - low)


def test_crossing_interpolates_in_both_senses():
    time = np.array([0.0, 1.0, 2.0])
    assert waveform.crossing(time, np.array([0.0, 0.0, 1.0]), 0.25, True) == pytest.approx(1.25)
    assert waveform.crossing(time, np.array([1.0, 1.0, 0.0]), 0.25, False) == pytest.approx(1.75)


def test_crossing_never_reached_or_started_past_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(waveform.FigureError, match="never reaches"):
        waveform.crossing(time, np.array([0.0, 0.2, 0.4]), 0.5, True)
    with pytest.raises(waveform.FigureError, match="starts past"):
        waveform.crossing(time, np.array([0.6, 0.7, 0.8]), 0.5, True)


def test_swing_just_under_the_minimum_fails():
    assert waveform.levels(np.array([0.0, 0.0101]))[2] == pytest.approx(0.0101)
    with pytest.raises(waveform.FigureError, match="swings"):
        waveform.levels(np.array([0.0, 0.0099]))


@pytest.mark.parametrize("time, voltage", [
    (np.array([0.0, 1.0, 1.0]), np.zeros(3)),
    (np.array([0.0, 1.0]), np.zeros(3)),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_waveform_fails(time, voltage):
    with pytest.raises(waveform.FigureError):
        waveform.checked(time, voltage)


def test_time_bound_switches_from_the_floor_at_40_ps():
    assert waveform.time_bound(39 * PS) == pytest.approx(2 * PS)
    assert waveform.time_bound(41 * PS) == pytest.approx(2.05 * PS)
    assert waveform.time_bound(-100 * PS) == pytest.approx(5 * PS)


def test_crossing_change_is_timed_at_the_reference_levels():
    # A 100 ps edge from 200 ps: the 10% crossing is at 210 ps, where the bound is 10.5 ps.
    reference = ramp(200 * PS, 100 * PS)
    later = ramp(203 * PS, 100 * PS)
    change = waveform.crossing_change(reference, later)
    assert change.seconds == pytest.approx(3 * PS, rel=1e-3)
    assert change.fraction == 0.1
    assert change.value == pytest.approx(3 / 10.5, rel=1e-3)
    # a lower end level moves the late crossings most
    low = ramp(200 * PS, 100 * PS, high=0.95)
    change = waveform.crossing_change(reference, low)
    assert change.fraction == 0.9
    assert change.seconds == pytest.approx((0.9 / 0.95 - 0.9) * 100 * PS, rel=1e-3)
    with pytest.raises(waveform.FigureError, match="never reaches"):
        waveform.crossing_change(reference, ramp(200 * PS, 100 * PS, high=0.85))


def test_crossing_change_picks_the_worst_in_both_orders():
    # first edge late at the start, second late at the end
    time = np.linspace(-0.5e-9, 1e-9, 3001)
    reference = (time, np.interp(time, [100 * PS, 300 * PS], [0.0, 1.0]))
    early = (time, np.interp(time, [110 * PS, 300 * PS], [0.0, 1.0]))
    late = (time, np.interp(time, [100 * PS, 330 * PS], [0.0, 1.0]))
    assert waveform.crossing_change(reference, early).fraction == 0.1
    assert waveform.crossing_change(reference, late).fraction == 0.9
    falling = [(time, 1.0 - voltage) for time, voltage in (reference, early, late)]
    assert waveform.crossing_change(falling[0], falling[1]).fraction == 0.1
    assert waveform.crossing_change(falling[0], falling[2]).fraction == 0.9


def test_level_change_counts_only_outside_the_edge():
    # edge from 0 to 1 V between 100 and 200 ps; its 10% crossing at 110 ps and its 90% crossing at 190 ps
    time = np.linspace(0.0, 400 * PS, 401)
    reference = (time, np.interp(time, [100 * PS, 200 * PS], [0.0, 1.0]))
    for moved, counted in ((109 * PS, True), (111 * PS, False), (189 * PS, False), (191 * PS, True)):
        voltage = reference[1].copy()
        voltage[np.argmin(np.abs(time - moved))] += 0.02
        change = waveform.level_change(reference, (time, voltage))
        assert change.value == pytest.approx(2.0 if counted else 0.0, abs=1e-9), moved
    ends = reference[1].copy()
    ends[-1] = 1.03
    assert waveform.level_change(reference, (time, ends)).value == pytest.approx(3.0)


def test_level_change_picks_the_worst_in_both_orders():
    time = np.linspace(0.0, 400 * PS, 401)
    reference = (time, np.interp(time, [100 * PS, 200 * PS], [0.0, 2.0]))
    first, second = reference[1].copy(), reference[1].copy()
    first[10] += 0.02
    first[-10] += 0.04
    second[10] += 0.04
    second[-10] += 0.02
    assert waveform.level_change(reference, (time, first)).time == pytest.approx(time[-10])
    assert waveform.level_change(reference, (time, second)).time == pytest.approx(time[10])
    assert waveform.level_change(reference, (time, first)).value == pytest.approx(2.0)


def test_level_change_needs_the_whole_window():
    time = np.linspace(0.0, 400 * PS, 401)
    reference = (time, np.interp(time, [100 * PS, 200 * PS], [0.0, 1.0]))
    with pytest.raises(waveform.FigureError, match="cover"):
        waveform.level_change(reference, (time[:-1], reference[1][:-1]))


def test_rail_change_only_where_the_reference_leaves_the_rails():
    time = np.linspace(0.0, 400 * PS, 401)
    edge = np.interp(time, [100 * PS, 200 * PS], [0.0, 3.3])
    inside = (time, edge)
    assert waveform.rail_change(inside, (time, edge + 0.1), 3.3) is None
    over = edge.copy()
    over[300] = 3.301
    other = over.copy()
    other[300] += 0.033
    other[100] += 0.3
    change = waveform.rail_change((time, over), (time, other), 3.3)
    assert change.value == pytest.approx(1.0, rel=1e-6)
    assert change.time == pytest.approx(time[300])
    under = edge.copy()
    under[5] = -0.001
    other = under.copy()
    other[5] -= 0.066
    assert waveform.rail_change((time, under), (time, other), 3.3).value == pytest.approx(2.0, rel=1e-6)


def test_excursion_takes_the_farther_rail():
    assert waveform.excursion(np.array([-0.2, 1.0, 3.4]), 3.3) == pytest.approx(0.2)
    assert waveform.excursion(np.array([-0.05, 1.0, 3.45]), 3.3) == pytest.approx(0.15)
    assert waveform.excursion(np.array([0.0, 3.3]), 3.3) == 0.0
