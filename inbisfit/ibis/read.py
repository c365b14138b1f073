import math

from .parse import NAMES, read_text
from .tables import COLUMNS, Column, IVTable, Waveform
from .write import TEXT_INDENT

TABLES = {"pulldown": "pulldown", "pullup": "pullup", "gnd clamp": "gnd_clamp", "power clamp": "power_clamp"}


class ReadError(ValueError):
    pass


def _complete(values, what):
    if values is None or len(values) != 3 or not all(value is not None and math.isfinite(value) for value in values):
        raise ReadError(f"the file has no complete {what}")
    return dict(zip(COLUMNS, values))


def read_model(text, name=None):
    """The I-V tables, waveforms, voltage and temperature ranges, C_comp and, for a receiver, Vinl and Vinh
    of the one [Model] of a file, or of the [Model] called name in a component.

    Tables are given by column, and waveforms as a list of (edge, column to Waveform). The file is read by
    the reader that the checker uses too, so that both see the same numbers. A value that it could not read,
    or NA, fails.
    """
    ibis, _ = read_text(text)
    models = [model for model in ibis.models if name is None or model.name == name]
    if len(models) != 1:
        named = "" if name is None else f" called {name}"
        raise ReadError(f"the file has {len(models)} models{named}, not one")
    model = models[0]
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


def model_parts(text):
    """The [Source] text, the [Notes] paragraphs and the lines of the one [Model] of a file that write_model
    wrote, the [Model] lines from the blank line before its keyword to its last table."""
    ibis, _ = read_text(text)
    if len(ibis.models) != 1:
        raise ReadError(f"the file has {len(ibis.models)} models, not one")
    lines = text.split("\n")
    starts = {key: line for key, line, _ in ibis.sequence}
    ends = {key: after for (key, _, _), (_, after, _) in zip(ibis.sequence, ibis.sequence[1:])}
    for key in ("source", "notes", "model", "end"):
        if key not in starts or key != "end" and key not in ends:
            raise ReadError(f"the file has no {NAMES[key]} as the model writer writes it")
    source = " ".join(line.strip() for line in lines[starts["source"] - 1:ends["source"] - 1])
    notes = []
    for line in lines[starts["notes"]:ends["notes"] - 1]:
        if line.startswith(TEXT_INDENT + "  ") and notes:
            notes[-1] += " " + line.strip()
        elif line.startswith(TEXT_INDENT) and not line[len(TEXT_INDENT)].isspace():
            notes.append(line.strip())
        elif line.strip():
            raise ReadError(f"a line of [Notes] is not as the model writer wraps it: {line.strip()}")
    section = lines[starts["model"] - 1:starts["end"] - 1]
    while section and not section[-1].strip():
        section.pop()
    return source.removeprefix(NAMES["source"]).strip(), notes, [""] + section
