import math

from ..tables import COLUMNS, IVTable
from .check import read_text

TABLES = {"pulldown": "pulldown", "pullup": "pullup", "gnd clamp": "gnd_clamp", "power clamp": "power_clamp"}


class ReadError(ValueError):
    pass


def _complete(values, what):
    if values is None or len(values) != 3 or not all(value is not None and math.isfinite(value) for value in values):
        raise ReadError(f"the file has no complete {what}")
    return dict(zip(COLUMNS, values))


def read_model(text):
    """The I-V tables, voltage and temperature ranges and C_comp of the one [Model] of a file, by column.

    The file is read by the checker's reader, so both see the same numbers; a value that it could not read
    or that is NA fails here.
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
    }
    for key, name in TABLES.items():
        if key not in model.tables:
            continue
        rows = [_complete(row.values[1:], f"row on line {row.line}") | {"voltage": row.values[0]}
                if row.values is not None else None for row in model.tables[key].rows]
        if not rows or any(row is None or not math.isfinite(row["voltage"]) for row in rows):
            raise ReadError(f"the table {key} has a row that could not be read")
        try:
            result["tables"][name] = {column: IVTable([row["voltage"] for row in rows], [row[column] for row in rows])
                                      for column in COLUMNS}
        except ValueError as error:
            raise ReadError(f"the table {key}: {error}") from None
    return result
