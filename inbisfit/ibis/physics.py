import math

import numpy as np

from .parse import FIXTURES, NAMES, RAMP_NAMES, Message, abscissa_name, usable
from .tables import COLUMNS

# Compare with a little room for rounding, so that a table exactly at the range allowance passes and a
# waveform's fixture matches the [Ramp] load it equals.
ROUNDING = 1e-9
# Allow a wrong-sign current and a current at 0 V up to this share of the peak, for leakage and rounding.
LEAKAGE_SHARE = 1e-3
DOUBLE_COUNT_SHARE = 0.5
LEVEL_SHARE = 0.01
RAMP_SHARE = 0.02
BISECTION_STEPS = 60
R_LOAD = 50.0

DRIVERS = {"low": "pulldown", "high": "pullup"}
STATES = {
    "low": ("pulldown", "gnd clamp", "power clamp"),
    "high": ("pullup", "gnd clamp", "power clamp"),
    "disabled": ("gnd clamp", "power clamp"),
}
SUPPLY_AXIS = ("pullup", "power clamp")
# The rails, as shares of Vcc, below which a state's current must not be positive and above which it must
# not be negative.
SIGN_RAILS = {"low": (0.0, 0.0), "high": (1.0, 1.0), "disabled": (0.0, 1.0)}
# the model types with a state in which only the clamps conduct
CLAMPED_TYPES = ("3-state", "I/O", "Input", "Terminator")
# Driver, clamp of the opposite rail, and the pad voltages of that rail and of the far end, as shares of Vcc.
DOUBLE_COUNTS = (("pulldown", "power clamp", 1.0, 2.0), ("pullup", "gnd clamp", 0.0, -1.0))
RAMP_EDGES = {"dv/dt_r": "rising waveform", "dv/dt_f": "falling waveform"}
# pad voltage of the drive order, as a share of Vcc
DRIVE_POINTS = {"pulldown": 1.0, "pullup": 0.0}


class Unchecked(Exception):
    """A value that a physical rule needs and cannot use, with the line at fault where one is known."""

    def __init__(self, text, line=None):
        super().__init__(text)
        self.text = text
        self.line = line


def column_arrays(table, column):
    """Abscissa and values of one column of a table, or None for a column that is NA on every row."""
    index = COLUMNS.index(column) + 1
    abscissa, values, missing = [], [], []
    for row in table.rows:
        if row.values is None:
            raise Unchecked(f"a row of {table.name} did not parse", row.line)
        if not usable(row.values[0]):
            raise Unchecked(f"the {abscissa_name(table)} of a row of {table.name} did not parse", row.line)
        if row.values[index] is not None and math.isnan(row.values[index]):
            raise Unchecked(f"a value of the {column} column of {table.name} did not parse", row.line)
        if row.values[index] is None:
            missing.append(row.line)
        else:
            abscissa.append(row.values[0])
            values.append(row.values[index])
    if missing and not values:
        return None
    if missing:
        raise Unchecked(f"the {column} column of {table.name} mixes NA with numbers", missing[0])
    if not values:
        raise Unchecked(f"{table.name} has no rows", table.line)
    for row, before, after in zip(table.rows[1:], abscissa, abscissa[1:]):
        if after <= before:
            raise Unchecked(f"the {abscissa_name(table)} of {table.name} does not rise", row.line)
    return np.array(abscissa), np.array(values)


def supply(model, column):
    """The [Voltage Range] value of a column."""
    if model.voltage_range is None:
        raise Unchecked("[Voltage Range] is missing or could not be read")
    value = model.voltage_range[COLUMNS.index(column)]
    if value is None:
        raise Unchecked(f"[Voltage Range] is NA in the {column} column")
    if math.isnan(value):
        raise Unchecked(f"[Voltage Range] could not be read in the {column} column")
    if value <= 0:
        raise Unchecked(f"[Voltage Range] is not positive in the {column} column")
    return value


def pad_curve(model, key, column, vcc):
    """A table column as pad voltage and current, the voltage rising, or None where it is absent."""
    table = model.tables.get(key)
    arrays = None if table is None else column_arrays(table, column)
    if arrays is None or key not in SUPPLY_AXIS:
        return arrays
    voltage, current = arrays
    return vcc - voltage[::-1], current[::-1]


def state_curves(model, state, column, vcc):
    """The pad curves of a state's tables in one column, or None where its driver has no such column."""
    curves = [pad_curve(model, key, column, vcc) for key in STATES[state]]
    if state in DRIVERS and curves[0] is None:
        return None
    return [curve for curve in curves if curve is not None]


def state_total(curves, voltage):
    """A state's total current at the given pad voltages."""
    total = np.zeros(np.shape(voltage))
    for abscissa, current in curves:
        total = total + np.interp(voltage, abscissa, current)
    return total


def state_points(curves, vcc):
    """The rows of a state's tables on the pad voltage, inside -Vcc to 2 Vcc, with both ends."""
    voltage = np.concatenate([[-vcc, 2 * vcc], *(abscissa for abscissa, _ in curves)])
    return np.unique(voltage[(voltage >= -vcc) & (voltage <= 2 * vcc)])


def bisection(function, low, high):
    """A root of function between low and high, or None where it has the same sign at both ends."""
    low_value, high_value = function(low), function(high)
    if low_value == 0:
        return low
    if high_value == 0:
        return high
    if (low_value > 0) == (high_value > 0):
        return None
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if (function(middle) > 0) == (low_value > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def crossing(time, voltage, level):
    """The first time at which a waveform crosses level in the sense from its first to its last value."""
    sign = 1 if voltage[-1] > voltage[0] else -1
    above = sign * (voltage - level) >= 0
    index = np.flatnonzero(~above[:-1] & above[1:])[0]
    share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + (time[index + 1] - time[index]) * share


def swing_of(table, column, voltage):
    swing = voltage[-1] - voltage[0]
    if swing == 0:
        raise Unchecked(f"the {column} column of {table.name} ends where it starts", table.line)
    return swing


def fixture(table, name, column):
    """R_fixture, or the V_fixture of a column, with V_fixture_min or V_fixture_max where given."""
    own = f"{name}_{column}"
    if own in FIXTURES.values() and own in table.fixtures:
        name = own
    value = table.fixtures.get(name)
    if value is None:
        raise Unchecked(f"{table.name} has no {name}", table.line)
    if math.isnan(value):
        raise Unchecked(f"{name} of {table.name} could not be read", table.fixture_lines[name])
    return value


def load_level(model, state, column, vcc, r_fixture, v_fixture):
    """The pad voltage where a state's total current meets the load line, or None where they don't cross."""
    curves = state_curves(model, state, column, vcc)
    if curves is None:
        raise Unchecked(f"the {state} state needs the {column} column of {NAMES[DRIVERS[state]]}")
    return bisection(lambda voltage: state_total(curves, voltage) - (v_fixture - voltage) / r_fixture, -vcc, 2 * vcc)


def ramp_rate(ramp, key, column):
    """(dv, dt) of a [Ramp] row in one column, or None for NA."""
    row = ramp.fixtures[key]
    if row.values is None:
        raise Unchecked(f"the {RAMP_NAMES[key]} row did not parse", row.line)
    value = row.values[COLUMNS.index(column)]
    if value is not None and not isinstance(value, tuple):
        raise Unchecked(f"the {column} column of {RAMP_NAMES[key]} did not parse", row.line)
    return value


def unchecked(rule, error, line, what):
    return Message(error.line or line, rule, f"{what} could not be checked: {error.text}")


def model_states(model):
    states = [state for state, key in DRIVERS.items() if key in model.tables]
    if model.model_type in CLAMPED_TYPES:
        states.append("disabled")
    return states


def sign_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        for state in model_states(model):
            keys = [key for key in STATES[state] if key in model.tables]
            for column in COLUMNS:
                line = model.tables[keys[0]].line if keys else model.line
                try:
                    vcc = supply(model, column)
                    curves = state_curves(model, state, column, vcc)
                except Unchecked as error:
                    messages.append(unchecked("sign", error, line, f"the {state} state in the {column} column"))
                    continue
                if curves is None:
                    continue
                voltage = state_points(curves, vcc)
                current = state_total(curves, voltage)
                lower, upper = (share * vcc for share in SIGN_RAILS[state])
                wrong = np.maximum(np.where(voltage < lower, current, 0.0), np.where(voltage > upper, -current, 0.0))
                peak = np.max(np.abs(current))
                worst = int(np.argmax(wrong))
                if wrong[worst] <= LEAKAGE_SHARE * peak:
                    continue
                if state == "disabled":
                    side = ["gnd clamp", "power clamp"] if voltage[worst] < lower else ["power clamp", "gnd clamp"]
                    line = next(model.tables[key].line for key in side if key in model.tables)
                text = (f"the {state} state carries {current[worst]:.4g} A at {voltage[worst]:.4g} V in the "
                        f"{column} column, the wrong sign by over {LEAKAGE_SHARE:.1%} of its peak {peak:.4g} A")
                messages.append(Message(line, "sign", text))
    return messages


def zero_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        for key in DRIVERS.values():
            table = model.tables.get(key)
            if table is None:
                continue
            for column in COLUMNS:
                try:
                    vcc = supply(model, column)
                    arrays = column_arrays(table, column)
                except Unchecked as error:
                    messages.append(unchecked("zero", error, table.line, f"{table.name} in the {column} column"))
                    continue
                if arrays is None:
                    continue
                voltage, current = arrays
                points = np.concatenate([[-vcc, 2 * vcc], voltage[(voltage >= -vcc) & (voltage <= 2 * vcc)]])
                peak = np.max(np.abs(np.interp(points, voltage, current)))
                at_zero = np.interp(0.0, voltage, current)
                if abs(at_zero) > LEAKAGE_SHARE * peak:
                    text = (f"{table.name} carries {at_zero:.4g} A at 0 V on its axis in the {column} column, "
                            f"over {LEAKAGE_SHARE:.1%} of its peak {peak:.4g} A")
                    messages.append(Message(table.line, "zero", text))
    return messages


def double_count_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        for driver, clamp, rail_share, end_share in DOUBLE_COUNTS:
            if driver not in model.tables or clamp not in model.tables:
                continue
            line = model.tables[driver].line
            for column in COLUMNS:
                try:
                    vcc = supply(model, column)
                    driver_curve = pad_curve(model, driver, column, vcc)
                    clamp_curve = pad_curve(model, clamp, column, vcc)
                except Unchecked as error:
                    what = f"{NAMES[driver]} against {NAMES[clamp]} in the {column} column"
                    messages.append(unchecked("double_count", error, line, what))
                    continue
                if driver_curve is None or clamp_curve is None:
                    continue
                rail, end = rail_share * vcc, end_share * vcc
                driver_change = np.interp(end, *driver_curve) - np.interp(rail, *driver_curve)
                clamp_change = np.interp(end, *clamp_curve) - np.interp(rail, *clamp_curve)
                if clamp_change == 0 or abs(driver_change) <= DOUBLE_COUNT_SHARE * abs(clamp_change):
                    continue
                verb = "follows" if (driver_change > 0) == (clamp_change > 0) else "mirrors"
                text = (f"{NAMES[driver]} {verb} {NAMES[clamp]} from {rail:.4g} V to {end:.4g} V in the {column} "
                        f"column, changing by {driver_change:.4g} A against the clamp's {clamp_change:.4g} A")
                messages.append(Message(line, "double_count", text))
    return messages


def load_line_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        for table in model.waveforms:
            states = ("low", "high") if table.key == "rising waveform" else ("high", "low")
            for column in COLUMNS:
                what = f"the {column} column of {table.name}"
                try:
                    arrays = column_arrays(table, column)
                    if arrays is None:
                        continue
                    time, voltage = arrays
                    vcc = supply(model, column)
                    r_fixture = fixture(table, "R_fixture", column)
                    v_fixture = fixture(table, "V_fixture", column)
                    if r_fixture <= 0:
                        raise Unchecked(f"R_fixture of {table.name} is not positive", table.fixture_lines["R_fixture"])
                    levels = [load_level(model, state, column, vcc, r_fixture, v_fixture) for state in states]
                except Unchecked as error:
                    messages.append(unchecked("load_line", error, table.line, what))
                    continue
                load = f"the load line of {r_fixture:g} ohm to {v_fixture:g} V"
                for state, level in zip(states, levels):
                    if level is None:
                        text = f"the {state} state of {what} does not meet {load} from {-vcc:g} V to {2 * vcc:g} V"
                        messages.append(Message(table.line, "load_line", text))
                if None in levels:
                    continue
                swing = levels[1] - levels[0]
                if swing == 0:
                    text = f"{what} has no DC swing on {load}, both states settle at {levels[0]:.4g} V"
                    messages.append(Message(table.line, "load_line", text))
                    continue
                ends = ((table.rows[0].line, "starts", 0, states[0], levels[0]),
                        (table.rows[-1].line, "ends", -1, states[1], levels[1]))
                for line, verb, index, state, level in ends:
                    if abs(voltage[index] - level) > LEVEL_SHARE * abs(swing):
                        text = (f"{what} {verb} at {voltage[index]:.4g} V at {time[index]:.4g} s, off the "
                                f"{state} level {level:.4g} V on {load} by over {LEVEL_SHARE:.0%} of the "
                                f"{abs(swing):.4g} V swing")
                        messages.append(Message(line, "load_line", text))
    return messages


def ramp_load(ramp):
    """R_load of [Ramp], 50 ohm where it is not given."""
    row = ramp.fixtures.get("r_load")
    if row is None:
        return R_LOAD
    if row.values is None or not usable(row.values[0]):
        raise Unchecked("R_load did not parse", row.line)
    return row.values[0]


def ramp_waveforms(model, key, column):
    """(table, dv, 20% time, 80% time) of each waveform that a [Ramp] row is measured on, in one column."""
    r_load = ramp_load(model.ramp)
    target = 0.0 if key == "dv/dt_r" else supply(model, column)
    measured = []
    for table in model.waveforms:
        if table.key != RAMP_EDGES[key]:
            continue
        arrays = column_arrays(table, column)
        if arrays is None or not math.isclose(fixture(table, "R_fixture", column), r_load, rel_tol=ROUNDING):
            continue
        if not math.isclose(fixture(table, "V_fixture", column), target, abs_tol=ROUNDING):
            continue
        time, voltage = arrays
        swing = swing_of(table, column, voltage)
        start = crossing(time, voltage, voltage[0] + 0.2 * swing)
        end = crossing(time, voltage, voltage[0] + 0.8 * swing)
        measured.append((table, 0.6 * abs(swing), start, end))
    return measured


def ramp_rate_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        if model.ramp is None:
            continue
        for key, edge in RAMP_EDGES.items():
            row = model.ramp.fixtures.get(key)
            if row is None or not any(table.key == edge for table in model.waveforms):
                continue
            name = RAMP_NAMES[key]
            for column in COLUMNS:
                if row.values is not None and row.values[COLUMNS.index(column)] is None:
                    continue
                try:
                    measured = ramp_waveforms(model, key, column)
                    rate = ramp_rate(model.ramp, key, column) if measured else None
                except Unchecked as error:
                    messages.append(unchecked("ramp_rate", error, row.line, f"{name} in the {column} column"))
                    continue
                for table, dv, start, end in measured:
                    source = f"{table.name} on line {table.line}"
                    if abs(rate[0] - dv) > RAMP_SHARE * dv:
                        text = (f"{name} in the {column} column has dv {rate[0]:.4g} V, against {dv:.4g} V "
                                f"from {source}, over {RAMP_SHARE:.0%} apart")
                        messages.append(Message(row.line, "ramp_rate", text))
                    if abs(rate[1] - (end - start)) > RAMP_SHARE * (end - start):
                        text = (f"{name} in the {column} column has dt {rate[1]:.4g} s, against {end - start:.4g} s "
                                f"from {start:.4g} s to {end:.4g} s in {source}, over {RAMP_SHARE:.0%} apart")
                        messages.append(Message(row.line, "ramp_rate", text))
    return messages


def out_of_order(subject, values, texts, line, later=False):
    """Messages for min above typ and typ above max, or with later for min before typ and typ before max."""
    sign, word = (-1, "before") if later else (1, "above")
    messages = []
    for lower, upper in (("min", "typ"), ("typ", "max")):
        if lower in values and upper in values and sign * values[lower] > sign * values[upper]:
            messages.append(Message(line, "order", f"{subject} {texts[lower]}, {word} {texts[upper]}"))
    return messages


def drive_order(model, key):
    line = model.tables[key].line
    messages, drive, texts = [], {}, {}
    for column in COLUMNS:
        try:
            vcc = supply(model, column)
            curve = pad_curve(model, key, column, vcc)
        except Unchecked as error:
            messages.append(unchecked("order", error, line, f"the drive of {NAMES[key]} in the {column} column"))
            continue
        if curve is not None:
            pad = DRIVE_POINTS[key] * vcc
            drive[column] = abs(np.interp(pad, *curve))
            texts[column] = f"{drive[column]:.4g} A in the {column} column at {pad:.4g} V"
    return messages + out_of_order(f"{NAMES[key]} drives", drive, texts, line)


def ramp_order(ramp, key):
    line = ramp.fixtures[key].line
    messages, rates, texts = [], {}, {}
    for column in COLUMNS:
        try:
            rate = ramp_rate(ramp, key, column)
        except Unchecked as error:
            messages.append(unchecked("order", error, line, f"{RAMP_NAMES[key]} in the {column} column"))
            continue
        if rate is not None:
            rates[column] = rate[0] / rate[1]
            texts[column] = f"{rates[column]:.4g} V/s in the {column} column"
    return messages + out_of_order(f"{RAMP_NAMES[key]} is", rates, texts, line)


def waveform_order(table):
    messages, times, texts = [], {}, {}
    for column in COLUMNS:
        try:
            arrays = column_arrays(table, column)
            if arrays is None:
                continue
            time, voltage = arrays
            swing = swing_of(table, column, voltage)
        except Unchecked as error:
            messages.append(unchecked("order", error, table.line, f"the {column} column of {table.name}"))
            continue
        times[column] = crossing(time, voltage, voltage[0] + 0.5 * swing)
        texts[column] = f"{times[column]:.4g} s in the {column} column"
    return messages + out_of_order(f"{table.name} crosses 50% at", times, texts, table.line, later=True)


def order_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        for key in DRIVE_POINTS:
            if key in model.tables:
                messages += drive_order(model, key)
        for key in RAMP_NAMES:
            if model.ramp is not None and key in model.ramp.fixtures:
                messages += ramp_order(model.ramp, key)
        for table in model.waveforms:
            messages += waveform_order(table)
    return messages


PHYSICAL_RULES = [sign_rule, zero_rule, double_count_rule, load_line_rule, ramp_rate_rule, order_rule]
