import math

from .parse import read_text
from .tables import COLUMNS, Column, IVTable, Waveform

TABLES = {"pulldown": "pulldown", "pullup": "pullup", "gnd clamp": "gnd_clamp", "power clamp": "power_clamp"}


class ReadError(ValueError):
    pass


def _complete(values, what):
    if values is None or len(values) != 3 or not all(value is not None and math.isfinite(value) for value in values):
        raise ReadError(f"the file has no complete {what}")
    return dict(zip(COLUMNS, values))


def read_model(text):
    """The I-V tables, waveforms, voltage and temperature ranges, C_comp and, for a receiver, Vinl and Vinh
    of the one [Model] of a file.

    Tables are given by column, and waveforms as a list of (edge, column to Waveform). The file is read by
    the reader that the checker uses too, so that both see the same numbers. A value that it could not read,
    or NA, fails.
    """
    ibis, _ = read_text(text)
    if len(ibis.models) != 1:
        raise ReadError(f"the file has {len(ibis.models)} models, not one")
    model = ibis.models[0]
    c_comp = model.parameters.get("c_comp", (None, 0))[0]
    result = {
        "voltage_range": _complete(model.voltage_range, "[Voltage Range]"),
        "temperature_range": _complete(model.temperature_range, "[Temperature Range]"),
        "c_comp": _complete(c_comp, "C_comp"),
        "tables": {},
        "waveforms": [],
        "thresholds": {},
    }
    if model.model_type in ("Input", "I/O"):
        for key in ("vinl", "vinh"):
            values = model.spec.get(key, (None,) * 4)[:3]
            result["thresholds"][key] = _complete(values, f"[Model Spec] {key.capitalize()}")
    try:
        _tables(model, result)
    except ReadError:
        raise
    except ValueError as error:
        raise ReadError(str(error)) from None
    return result


def _tables(model, result):
    for key, name in TABLES.items():
        if key in model.tables:
            result["tables"][name] = {column: IVTable(*pair) for column, pair in _columns(model.tables[key]).items()}
    for table in model.waveforms:
        fixtures = table.fixtures
        v_fixture = (fixtures.get("V_fixture"), fixtures.get("V_fixture_min", fixtures.get("V_fixture")),
                     fixtures.get("V_fixture_max", fixtures.get("V_fixture")))
        r_fixture = _complete((fixtures.get("R_fixture"),) * 3, "R_fixture")["typ"]
        v_fixture = _complete(v_fixture, "V_fixture")
        edge = table.key.split()[0]
        result["waveforms"].append((edge, {column: Waveform(*pair, r_fixture, v_fixture[column])
                                           for column, pair in _columns(table).items()}))


def _columns(table):
    """Column name to (abscissa, values) of a table whose every row reads completely."""
    rows = [_complete(row.values[1:], f"row on line {row.line}") | {"x": row.values[0]}
            if row.values is not None else None for row in table.rows]
    if not rows or any(row is None or row["x"] is None or not math.isfinite(row["x"]) for row in rows):
        raise ReadError(f"the table on line {table.line} has a row that could not be read")
    return {column: ([row["x"] for row in rows], [row[column] for row in rows]) for column in COLUMNS}


def column(model, name, condition):
    """One column of a model that read_model gave, as the Column of a build at condition, with its waveforms of
    each edge in the order of their fixture voltage, ground first."""
    waves = {"rising": [], "falling": []}
    for edge, by_column in model["waveforms"]:
        if edge not in waves:
            raise ReadError(f"a waveform of the edge {edge}")
        waves[edge].append(by_column[name])
    for edge, found in waves.items():
        found.sort(key=lambda wave: wave.v_fixture)
    thresholds = {key: by_column[name] for key, by_column in model["thresholds"].items()}
    return Column(condition, **{key: by_column[name] for key, by_column in model["tables"].items()}, **waves,
                  c_comp=model["c_comp"][name], **thresholds)
