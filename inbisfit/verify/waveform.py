from dataclasses import dataclass

import numpy as np

from ..ibis import extract

FRACTIONS = tuple(round(0.1 * step, 1) for step in range(1, 10))
TIME_SHARE = 0.05
TIME_FLOOR = 2e-12
MINIMUM_SWING = 0.01


class FigureError(ValueError):
    pass


@dataclass(frozen=True)
class Change:
    """The largest change of one figure between two waveforms, with the time and, for crossings, the
    fraction of the swing at which it occurs. value is a ratio to the time bound for crossings and % of the
    swing for voltages."""

    value: float
    time: float
    fraction: float | None = None
    seconds: float | None = None


def checked(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise FigureError("a waveform needs time and voltage of the same length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise FigureError("a waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise FigureError("the time of a waveform does not rise")
    return time, voltage


def levels(voltage):
    """The start and end levels of an edge, and its swing, which must be at least MINIMUM_SWING volts."""
    start, end = float(voltage[0]), float(voltage[-1])
    if abs(end - start) < MINIMUM_SWING:
        raise FigureError(f"the waveform swings {abs(end - start) * 1e3:.3g} mV, under {MINIMUM_SWING * 1e3:g} mV")
    return start, end, end - start


def crossing(time, voltage, level, rising):
    """The first time that the waveform reaches level in the sense of its edge, interpolated linearly, as the
    extraction times [Ramp]. A waveform that starts at or past level has no crossing to time."""
    if (voltage[0] >= level) if rising else (voltage[0] <= level):
        raise FigureError(f"the waveform starts past {level:.6g} V")
    try:
        return float(extract.crossing(time, voltage, level, rising))
    except extract.ExtractionError:
        raise FigureError(f"the waveform never reaches {level:.6g} V") from None


def crossing_times(time, voltage, start, end):
    return np.array([crossing(time, voltage, start + share * (end - start), end > start) for share in FRACTIONS])


def time_bound(time):
    """The bound of a crossing at time from the stimulus: 5% of that time, and never under 2 ps."""
    return np.maximum(TIME_SHARE * np.abs(time), TIME_FLOOR)


def crossing_change(reference, other):
    """The largest change of the crossings between 10% and 90% of the reference's swing, as a ratio to the time
    bound. Both waveforms are (time from the stimulus, voltage) and are timed at the reference's levels."""
    time, voltage = checked(*reference)
    other_time, other_voltage = checked(*other)
    start, end, _ = levels(voltage)
    before = crossing_times(time, voltage, start, end)
    after = crossing_times(other_time, other_voltage, start, end)
    ratios = np.abs(after - before) / time_bound(before)
    worst = int(np.argmax(ratios))
    return Change(float(ratios[worst]), float(before[worst]), FRACTIONS[worst], float(after[worst] - before[worst]))


def _other_at(time, other):
    other_time, other_voltage = checked(*other)
    if other_time[0] > time[0] + 1e-15 or other_time[-1] < time[-1] - 1e-15:
        raise FigureError("the waveform to compare does not cover the reference's window")
    return np.interp(time, other_time, other_voltage)


def level_change(reference, other):
    """The largest voltage change in % of the swing at the reference's time points before its 10% crossing and
    after its 90% crossing, which includes both end levels."""
    time, voltage = checked(*reference)
    start, end, swing = levels(voltage)
    first = crossing(time, voltage, start + FRACTIONS[0] * swing, swing > 0)
    last = crossing(time, voltage, start + FRACTIONS[-1] * swing, swing > 0)
    region = (time <= first) | (time >= last)
    change = np.abs(_other_at(time, other) - voltage) / abs(swing) * 100
    change[~region] = 0.0
    worst = int(np.argmax(change))
    return Change(float(change[worst]), float(time[worst]))


def rail_change(reference, other, iovdd):
    """The largest voltage change in % of the swing where the reference lies beyond a rail, below 0 V or above
    iovdd, so that its ESD diodes are forward biased. None when it never leaves the rails."""
    time, voltage = checked(*reference)
    _, _, swing = levels(voltage)
    beyond = (voltage < 0.0) | (voltage > iovdd)
    if not beyond.any():
        return None
    change = np.where(beyond, np.abs(_other_at(time, other) - voltage) / abs(swing) * 100, 0.0)
    worst = int(np.argmax(change))
    return Change(float(change[worst]), float(time[worst]))


def excursion(voltage, iovdd):
    """How far the waveform goes beyond the rails, in volts, 0 when it stays within them."""
    voltage = np.asarray(voltage, dtype=float)
    return float(max(0.0, -voltage.min(), voltage.max() - iovdd))
