import numpy as np

from .tables import Column, IVTable, Ramp, Waveform

END_POINTS = 3
LINE_WINDOW = 0.2
THRESHOLD_SHARES = (0.1, 0.9)


class ExtractionError(RuntimeError):
    pass


def extend(voltage, current, low, high):
    """Continue a curve from its end points to low and high, with the slope fitted to END_POINTS points at each end."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < END_POINTS or np.any(np.diff(voltage) <= 0):
        raise ExtractionError("a curve to extend needs rising voltages and at least three points")
    left = np.polyfit(voltage[:END_POINTS], current[:END_POINTS], 1)[0]
    right = np.polyfit(voltage[-END_POINTS:], current[-END_POINTS:], 1)[0]
    before = np.array([low] if low < voltage[0] - 1e-9 else [])
    after = np.array([high] if high > voltage[-1] + 1e-9 else [])
    return (np.concatenate([before, voltage, after]),
            np.concatenate([current[0] + left * (before - voltage[0]), current,
                            current[-1] + right * (after - voltage[-1])]))


def subtract(current, *clamps):
    """A state's table: its swept current less the clamp currents, point by point on the common sweep."""
    total = np.asarray(current, dtype=float).copy()
    for clamp in clamps:
        clamp = np.asarray(clamp, dtype=float)
        if clamp.shape != total.shape:
            raise ExtractionError("a clamp and the state it is taken from must share the sweep points")
        total = total - clamp
    return total


def shared_voltage(first, *others):
    """The voltage of sweeps that must share their points, point by point."""
    for other in others:
        if other.voltage.shape != first.voltage.shape or np.any(np.abs(other.voltage - first.voltage) > 1e-9):
            raise ExtractionError("the sweeps of a pad's states must share their points")
    return first.voltage


def line_clamp(voltage, current, rail, side):
    """The clamp that a driven curve shows past a rail, on the Teraspeed line method.

    A line through the curve's region at the rail, its slope fitted over LINE_WINDOW on the inner side, is
    carried past the rail; the difference of the curve from it past the rail is the clamp. side is -1 for
    the ground clamp below the rail and +1 for the power clamp above it. A difference of the wrong sign for
    a conducting clamp (into the pad below ground, out of it above Vcc) is set to zero, so that no clamp
    conducts backwards and the whole current stays in the driver's table.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inner = (voltage - rail) * -side
    window = (inner >= -1e-9) & (inner <= LINE_WINDOW + 1e-9)
    if window.sum() < 3 or not np.any(side * (voltage - rail) > 1e-9):
        raise ExtractionError(f"the sweep does not reach past {rail:g} V with {LINE_WINDOW} V inside it")
    slope, intercept = np.polyfit(voltage[window], current[window], 1)
    difference = current - (slope * voltage + intercept)
    outside = side * (voltage - rail) > 1e-9
    conducting = np.sign(difference) == side
    return np.where(outside & conducting, difference, 0.0)


def output_only(low, high, iovdd):
    """Pulldown, pullup, ground clamp and power clamp of a pad with no disabled state, on the pad voltage.

    Both driven states are swept over the same range. The ground clamp is taken from the high state, whose
    pulldown transistor is off and whose pullup is saturated at ground, and the power clamp from the low
    state in the same way at Vcc. Both clamps are then subtracted from both states.
    """
    voltage = shared_voltage(low, high)
    ground = line_clamp(voltage, high.current, 0.0, -1)
    power = line_clamp(voltage, low.current, iovdd, +1)
    return voltage, subtract(low.current, ground, power), subtract(high.current, ground, power), ground, power


def split_clamps(voltage, disabled, iovdd):
    """Ground and power clamps of a disabled sweep, split at Vcc.

    The ground clamp is the sweep up to Vcc, leakage between the rails included, and holds its value at Vcc
    above it. The power clamp is the rest, zero up to Vcc. Their sum is the sweep at every point.
    """
    voltage = np.asarray(voltage, dtype=float)
    disabled = np.asarray(disabled, dtype=float)
    if not voltage[0] < iovdd < voltage[-1]:
        raise ExtractionError(f"the disabled sweep from {voltage[0]:g} to {voltage[-1]:g} V does not reach past Vcc")
    ground = np.where(voltage <= iovdd, disabled, np.interp(iovdd, voltage, disabled))
    return ground, disabled - ground


def with_disabled(low, high, disabled, iovdd):
    """Pulldown, pullup, ground clamp and power clamp of a pad with a disabled state, on the pad voltage.

    The clamps are the disabled sweep. The pullup and pulldown are the driven sweeps less it, point by
    point on the common range, before any extension, so that no clamp current is counted twice and none is
    taken away that the driven sweep never saw.
    """
    voltage = shared_voltage(low, high, disabled)
    ground, power = split_clamps(voltage, disabled.current, iovdd)
    return voltage, subtract(low.current, ground, power), subtract(high.current, ground, power), ground, power


def iv_tables(voltage, pulldown, pullup, ground, power, iovdd, span):
    """The I-V tables on their IBIS axes, each extended to -span and 2 span. A pad with no driver has
    pulldown and pullup None and gets clamps only."""
    order = np.argsort(iovdd - voltage)
    relative = (iovdd - voltage)[order]
    tables = {
        "gnd_clamp": IVTable(*extend(voltage, ground, -span, 2 * span)),
        "power_clamp": IVTable(*extend(relative, power[order], -span, 2 * span)),
    }
    if pulldown is not None:
        tables["pulldown"] = IVTable(*extend(voltage, pulldown, -span, 2 * span))
        tables["pullup"] = IVTable(*extend(relative, pullup[order], -span, 2 * span))
    return tables


def crossing(time, voltage, level, rising):
    """The first time at which the waveform crosses level in its own sense, interpolated linearly."""
    sign = 1 if rising else -1
    above = sign * (voltage - level) >= 0
    index = np.flatnonzero(~above[:-1] & above[1:])
    if index.size == 0:
        raise ExtractionError(f"the waveform never crosses {level:.4g} V")
    i = index[0]
    return time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / (voltage[i + 1] - voltage[i])


def ramp(capture):
    """[Ramp] of one edge: 60% of the swing over the time from its 20 to its 80% point."""
    start, end = capture.voltage[0], capture.voltage[-1]
    swing = end - start
    if abs(swing) < 1e-3:
        raise ExtractionError(f"the edge swings only {swing:.3g} V")
    rising = swing > 0
    t20 = crossing(capture.time, capture.voltage, start + 0.2 * swing, rising)
    t80 = crossing(capture.time, capture.voltage, start + 0.8 * swing, rising)
    return Ramp(0.6 * abs(swing), t80 - t20, capture.r_fixture)


def thresholds(transfers):
    """Vinl and Vinh from the p2c transfer of the sweeps up and down.

    Vinl is the largest pad voltage below which p2c stays under the first of THRESHOLD_SHARES of vdd, and
    Vinh the smallest above which it stays over the second, each taken at the linearly interpolated
    crossing and over the worse of the two directions.
    """
    if not transfers:
        raise ExtractionError("no p2c transfer sweep to read Vinl and Vinh from")
    low_share, high_share = THRESHOLD_SHARES
    vinl, vinh = [], []
    for sweep in transfers:
        order = np.argsort(sweep.voltage, kind="stable")
        voltage, p2c = sweep.voltage[order], sweep.p2c[order]
        low, high = low_share * sweep.vdd, high_share * sweep.vdd
        if not (p2c[0] < low and p2c[-1] > high):
            raise ExtractionError(
                f"p2c goes from {p2c[0]:.4g} V to {p2c[-1]:.4g} V over the sweep, not from below "
                f"{low:.4g} V to above {high:.4g} V")
        vinl.append(_leaves(voltage, p2c, low))
        vinh.append(_leaves(voltage[::-1], p2c[::-1], high))
    return min(vinl), max(vinh)


def _leaves(voltage, p2c, level):
    """The voltage at which p2c first reaches level, walking the sweep from its first point."""
    start = p2c[0] < level
    index = np.flatnonzero((p2c < level) != start)[0]
    before, after = index - 1, index
    return float(voltage[before] + (level - p2c[before]) * (voltage[after] - voltage[before])
                 / (p2c[after] - p2c[before]))


def input_only(disabled, iovdd):
    """Ground clamp and power clamp of a pad with no driver, on the pad voltage."""
    ground, power = split_clamps(disabled.voltage, disabled.current, iovdd)
    return disabled.voltage, None, None, ground, power


def column(cell, raw, span):
    """All tables of one IBIS column from the raw measurements at its condition."""
    iovdd = raw.condition.iovdd
    if not cell.output:
        parts = input_only(raw.sweeps["disabled"], iovdd)
    elif cell.enable:
        parts = with_disabled(raw.sweeps["low"], raw.sweeps["high"], raw.sweeps["disabled"], iovdd)
    else:
        parts = output_only(raw.sweeps["low"], raw.sweeps["high"], iovdd)
    voltage, pulldown, pullup, ground, power = parts
    tables = iv_tables(voltage, pulldown, pullup, ground, power, iovdd, span)
    edges = {}
    if cell.output:
        captures = raw.captures
        waveform = {key: Waveform(c.time, c.voltage, c.r_fixture, c.v_fixture) for key, c in captures.items()}
        edges = dict(
            rising=[waveform[("rising", "ground")], waveform[("rising", "supply")]],
            falling=[waveform[("falling", "ground")], waveform[("falling", "supply")]],
            ramp_rise=ramp(captures[("rising", "ground")]),
            ramp_fall=ramp(captures[("falling", "supply")]),
        )
    levels = {}
    if cell.receiver:
        levels = dict(zip(("vinl", "vinh"), thresholds(list(raw.transfers.values()))))
    return Column(
        raw.condition, **tables, **edges, **levels,
        c_comp=float(np.mean(list(raw.c_comp.values()))),
        c_comp_states=dict(raw.c_comp),
    )
