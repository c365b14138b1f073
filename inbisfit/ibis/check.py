import math
from pathlib import Path

from .parse import (FORBIDDEN, MAPPING_HEADINGS, NAMES, PARAMETERS, PIN_VALUES, Message, abscissa_name, read_text,
                    usable)
from .physics import PHYSICAL_RULES, ROUNDING, Unchecked, supply, unchecked
from .tables import COLUMNS

FILE_NAME_LENGTH = 40
IV_ROWS = 100
WAVEFORM_ROWS = 1000
RANGE_ALLOWANCE = 1e-3
# Allow half a unit in the sixth significant digit between the [Model] thresholds and the typ column of
# [Model Spec], because each may be rounded on its own.
SPEC_ROUNDING = 5e-6

HEADER = ("ibis ver", "file name", "file rev", "date", "source", "notes", "disclaimer", "copyright")
FILE_ORDER = ("ibis ver", "file name", "file rev", "component", "manufacturer", "package", "pin", "pin mapping",
              "diff pin", "model", "end")
OPTIONAL = ("pin mapping", "diff pin")
FILE_RANKS = {key: FILE_ORDER.index(key) for key in FILE_ORDER}
MODEL_RANKS = {key: rank for rank, key in enumerate(("model_type", "c_comp", "voltage range"))}
RESERVED_MODELS = ("POWER", "GND", "NC")
SUPPLY_MODELS = ("POWER", "GND")
PAIR_TYPES = ("Output", "3-state")
MODEL_SPANS = {"pulldown": (-1.0, 2.0), "pullup": (-1.0, 2.0), "gnd clamp": (-1.0, 1.0), "power clamp": (-1.0, 0.0)}


def keyword_order(ibis, file_name):
    messages = []
    highest = -1
    seen = set()
    model_highest = {}
    model_seen = set()
    for key, line, model in ibis.sequence:
        name = NAMES[key]
        if key in FILE_RANKS:
            rank = FILE_RANKS[key]
            if rank < highest:
                messages.append(Message(line, "keyword", f"{name} is out of order, after {NAMES[FILE_ORDER[highest]]}"))
            elif key in seen and key != "model":
                messages.append(Message(line, "keyword", f"{name} is repeated"))
            highest = max(highest, rank)
        elif key in HEADER:
            if not 0 <= highest < FILE_RANKS["component"]:
                messages.append(Message(line, "keyword", f"{name} must come after [IBIS Ver] and before [Component]"))
            elif key in seen:
                messages.append(Message(line, "keyword", f"{name} is repeated"))
        else:
            rank = MODEL_RANKS.get(key, -1)
            if rank >= 0 and rank < model_highest.get(id(model), -1):
                messages.append(Message(line, "keyword", f"{name} is out of order in the model {model.name}"))
            elif key in ("voltage range", "temperature range", "model spec") and (id(model), key) in model_seen:
                messages.append(Message(line, "keyword", f"{name} is repeated in the model {model.name}"))
            model_highest[id(model)] = max(model_highest.get(id(model), -1), rank)
            model_seen.add((id(model), key))
        seen.add(key)
    for key in FILE_RANKS:
        if key not in seen and key not in OPTIONAL:
            messages.append(Message(0, "keyword", f"the file has no {NAMES[key]}"))
    for model in ibis.models:
        for key in MODEL_RANKS:
            if (id(model), key) not in model_seen:
                messages.append(Message(model.line, "keyword", f"the model {model.name} has no {NAMES[key]}"))
    return messages


def file_name_rule(ibis, file_name):
    if ibis.file_name is None:
        return []
    value, line = ibis.file_name
    messages = []
    if value != file_name:
        messages.append(Message(line, "file_name", f"[File Name] {value} is not the file's name {file_name}"))
    if value != value.lower():
        messages.append(Message(line, "file_name", f"[File Name] {value} is not lower case"))
    if len(value) > FILE_NAME_LENGTH:
        messages.append(Message(line, "file_name", f"[File Name] {value} is over {FILE_NAME_LENGTH} characters"))
    return messages


def pin_models(ibis, file_name):
    names = {model.name for model in ibis.models}
    return [
        Message(pin.line, "columns", f"the pin {pin.name} names {pin.model}, which is no [Model] of this file")
        for pin in ibis.pins
        if pin.model not in names and pin.model.upper() not in RESERVED_MODELS
    ]


def pin_names_rule(ibis, file_name):
    first = {}
    messages = []
    for pin in ibis.pins:
        if pin.name in first:
            messages.append(Message(pin.line, "pin", f"the pin {pin.name} is repeated from line {first[pin.name]}"))
        first.setdefault(pin.name, pin.line)
    return messages


def _given(pin):
    """all where a [Pin] row gives R_pin, L_pin and C_pin, none where it gives none of them, else some."""
    given = [value is not None for value in pin.values]
    return "all" if given and all(given) else "some" if any(given) else "none"


def pin_values_rule(ibis, file_name):
    """R_pin, L_pin and C_pin on every row of [Pin] or on none, and none negative."""
    messages = []
    kinds = [_given(pin) for pin in ibis.pins]
    for pin, kind in zip(ibis.pins, kinds):
        if kind == "some":
            messages.append(Message(pin.line, "pin", f"the pin {pin.name} gives some of R_pin, L_pin and C_pin, "
                                                     "not all three or none"))
        elif kind != kinds[0] and kinds[0] != "some":
            messages.append(Message(pin.line, "pin", f"the pin {pin.name} gives {kind} of R_pin, L_pin and C_pin, "
                                                     f"where the first pin {ibis.pins[0].name} gives {kinds[0]}"))
        for name, value in zip(PIN_VALUES, pin.values):
            if usable(value) and value < 0:
                messages.append(Message(pin.line, "pin", f"{name} of the pin {pin.name} is {value:g}, below 0"))
    return messages


def package_rule(ibis, file_name):
    """[Package] values not negative, with min <= typ <= max in each row."""
    messages = []
    for name, (*values, line) in ibis.package.items():
        found = {column: value for column, value in zip(COLUMNS, values) if usable(value)}
        for column, value in found.items():
            if value < 0:
                messages.append(Message(line, "package", f"the {column} {name} is {value:g}, below 0"))
        ordered = [column for column in ("min", "typ", "max") if column in found]
        for low, high in zip(ordered, ordered[1:]):
            if found[low] > found[high]:
                messages.append(Message(line, "package", f"the {low} {name} {found[low]:g} lies above the {high} "
                                                         f"{found[high]:g}"))
    return messages


def pin_mapping_rule(ibis, file_name):
    """Every [Pin Mapping] row names a pin of [Pin] once and every pin has a row. A POWER pin gives its bus under
    pullup_ref and a GND pin under pulldown_ref, and the buses of every other pin are buses of such pins."""
    if not ibis.mapping:
        return []
    messages = []
    pins = {pin.name: pin for pin in ibis.pins}
    mapped = {}
    buses = {"POWER": set(), "GND": set()}
    for row in ibis.mapping:
        pin = pins.get(row.pin)
        if pin is None:
            messages.append(Message(row.line, "pin_mapping", f"[Pin Mapping] names {row.pin}, which is no pin of "
                                                             "[Pin]"))
            continue
        if row.pin in mapped:
            messages.append(Message(row.line, "pin_mapping", f"the pin {row.pin} is repeated from line "
                                                             f"{mapped[row.pin].line}"))
            continue
        mapped[row.pin] = row
        model = pin.model.upper()
        if model in SUPPLY_MODELS:
            own, other = (1, 0) if model == "POWER" else (0, 1)
            if row.buses[own] == "NC" or row.buses[other] != "NC":
                column = MAPPING_HEADINGS[own]
                messages.append(Message(row.line, "pin_mapping", f"the {model} pin {row.pin} must give its bus "
                                                                 f"under {column} alone"))
            else:
                buses[model].add(row.buses[own])
    for pin in ibis.pins:
        if pin.name not in mapped:
            messages.append(Message(pin.line, "pin_mapping", f"the pin {pin.name} has no [Pin Mapping] row"))
    for row in mapped.values():
        if pins[row.pin].model.upper() in SUPPLY_MODELS:
            continue
        for heading, bus in zip(MAPPING_HEADINGS[:4], row.buses):
            supply = "GND" if heading.startswith(("pulldown", "gnd")) else "POWER"
            if bus != "NC" and bus not in buses[supply]:
                messages.append(Message(row.line, "pin_mapping", f"the {heading} bus {bus} of the pin {row.pin} "
                                                                 f"has no {supply} pin"))
    return messages


def diff_pin_rule(ibis, file_name):
    """Every [Diff Pin] row pairs two pins of [Pin] of one [Model] of Model_type Output or 3-state, with vdiff 0 V
    as the usage rules of [Diff Pin] give it for output-only pins, and no pin stands in two pairs. A receiver's pin
    in [Diff Pin] would become a differential receiver, which no sg13g2_io receiver is."""
    messages = []
    pins = {pin.name: pin for pin in ibis.pins}
    models = {model.name: model for model in ibis.models}
    paired = {}
    for row in ibis.diff_pins:
        names = f"the pair of {row.pin} and {row.inv_pin}"
        missing = [name for name in (row.pin, row.inv_pin) if name not in pins]
        if missing:
            messages.append(Message(row.line, "diff_pin", f"{names} names {missing[0]}, which is no pin of [Pin]"))
            continue
        if row.pin == row.inv_pin:
            messages.append(Message(row.line, "diff_pin", f"{names} names one pin twice"))
            continue
        twice = [name for name in (row.pin, row.inv_pin) if name in paired]
        if twice:
            messages.append(Message(row.line, "diff_pin", f"the pin {twice[0]} of {names} is in the pair of line "
                                                          f"{paired[twice[0]]} too"))
            continue
        paired[row.pin] = paired[row.inv_pin] = row.line
        first, second = pins[row.pin], pins[row.inv_pin]
        rows = f"(pins on lines {first.line} and {second.line})"
        if first.model != second.model:
            messages.append(Message(row.line, "diff_pin", f"{names} {rows} is on the unlike models {first.model} and "
                                                          f"{second.model}"))
            continue
        model = models.get(first.model)
        if model is None or model.model_type not in PAIR_TYPES:
            what = f"{first.model}, whose Model_type is {model.model_type}" if model is not None else \
                f"{first.model}, which is no [Model] of this file"
            messages.append(Message(row.line, "diff_pin", f"{names} {rows} is on {what}; a pair is two pins of one "
                                                          "Output or 3-state model"))
        if usable(row.vdiff) and row.vdiff != 0:
            messages.append(Message(row.line, "diff_pin", f"{names} has vdiff {row.vdiff:g} V, not 0 V as for "
                                                          "output-only pins"))
    return messages


def rows_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        tables = [(table, IV_ROWS) for table in model.tables.values()]
        tables += [(table, WAVEFORM_ROWS) for table in model.waveforms]
        for table, limit in tables:
            if len(table.rows) > limit:
                messages.append(Message(table.rows[limit].line, "rows", f"{table.name} has over {limit} rows"))
            if len(table.rows) < 2:
                messages.append(Message(table.line, "rows", f"{table.name} has fewer than 2 rows"))
    return messages


def monotonic_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        for table in [*model.tables.values(), *model.waveforms]:
            points = table.abscissa()
            for (_, before), (line, after) in zip(points, points[1:]):
                if after <= before:
                    text = f"the {abscissa_name(table)} of {table.name} does not rise here"
                    messages.append(Message(line, "monotonic", text))
                    break
    return messages


def range_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        vcc = model.vcc()
        if vcc is None:
            continue
        for key, table in model.tables.items():
            points = table.abscissa()
            if not points:
                continue
            low, high = (vcc * share for share in MODEL_SPANS[key])
            first = min(points, key=lambda point: point[1])
            last = max(points, key=lambda point: point[1])
            if first[1] > low + RANGE_ALLOWANCE + ROUNDING:
                messages.append(Message(first[0], "range", f"{table.name} starts at {first[1]:g} V, not {low:g} V"))
            if last[1] < high - RANGE_ALLOWANCE - ROUNDING:
                messages.append(Message(last[0], "range", f"{table.name} ends at {last[1]:g} V, not {high:g} V"))
    return messages


def input_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        if model.model_type in ("Input", "I/O"):
            messages += model_thresholds(model)
        messages += spec_thresholds(model)
    return messages


def model_thresholds(model):
    """The Vinl and Vinh of [Model] against each other and the typ [Voltage Range]."""
    missing = [PARAMETERS[key] for key in ("vinl", "vinh") if key not in model.parameters]
    if missing:
        return [Message(model.line, "input", f"the {model.model_type} model lacks {' and '.join(missing)}")]
    messages = []
    (vinl, vinl_line), (vinh, vinh_line) = model.parameters["vinl"], model.parameters["vinh"]
    if usable(vinl) and usable(vinh) and vinl >= vinh:
        text = f"Vinl {vinl:g} V is not below Vinh {vinh:g} V"
        messages.append(Message(max(vinl_line, vinh_line), "input", text))
    vcc = model.vcc_typ()
    if vcc is None:
        return messages
    for name, value, line in (("Vinl", vinl, vinl_line), ("Vinh", vinh, vinh_line)):
        if usable(value) and not 0 <= value <= vcc:
            messages.append(Message(line, "input", f"{name} {value:g} V is outside 0 to {vcc:g} V"))
    return messages


def spec_thresholds(model):
    """The Vinl and Vinh of [Model Spec] in each column, and its typ column against [Model]."""
    messages = []
    rows = {name: model.spec[key] for key, name in (("vinl", "Vinl"), ("vinh", "Vinh")) if key in model.spec}
    for index, column in enumerate(COLUMNS):
        values = {name: (row[index], row[3]) for name, row in rows.items() if usable(row[index])}
        if "Vinl" in values and "Vinh" in values:
            (vinl, vinl_line), (vinh, vinh_line) = values["Vinl"], values["Vinh"]
            if vinl >= vinh:
                text = f"Vinl {vinl:g} V is not below Vinh {vinh:g} V in the {column} column of [Model Spec]"
                messages.append(Message(max(vinl_line, vinh_line), "input", text))
        for name, (value, line) in values.items():
            what = f"{name} in the {column} column of [Model Spec]"
            try:
                vcc = supply(model, column)
            except Unchecked as error:
                messages.append(unchecked("input", error, line, what))
                continue
            if not 0 <= value <= vcc:
                messages.append(Message(line, "input", f"{what} is {value:g} V, outside 0 to {vcc:g} V"))
    for name, row in rows.items():
        value, line = model.parameters.get(name.lower(), (None, None))
        if usable(row[0]) and usable(value) and not math.isclose(row[0], value, rel_tol=SPEC_ROUNDING):
            text = (f"{name} in the typ column of [Model Spec] is {row[0]:.7g} V, not {value:.7g} V as in [Model], "
                    f"beyond the rounding of six significant digits")
            messages.append(Message(row[3], "input", text))
    return messages


def ramp_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        if model.ramp is None:
            if "pulldown" in model.tables or "pullup" in model.tables:
                messages.append(Message(model.line, "ramp", f"the model {model.name} has no [Ramp]"))
            continue
        for key, name in (("dv/dt_r", "dV/dt_r"), ("dv/dt_f", "dV/dt_f"), ("r_load", "R_load")):
            if key not in model.ramp.fixtures:
                messages.append(Message(model.ramp.line, "ramp", f"[Ramp] lacks {name}"))
    return messages


def waveform_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        for table in model.waveforms:
            for name in ("R_fixture", "V_fixture"):
                if name not in table.fixtures:
                    messages.append(Message(table.line, "waveform", f"{table.name} lacks {name}"))
    return messages


def held(model, key):
    """The lines on which a model holds a keyword or subparameter, by its key of NAMES or PARAMETERS."""
    if key in model.tables:
        return [model.tables[key].line]
    if key == "ramp":
        return [model.ramp.line] if model.ramp is not None else []
    lines = [table.line for table in model.waveforms if table.key == key]
    if key in model.parameters:
        lines.append(model.parameters[key][1])
    if key in model.spec:
        lines.append(model.spec[key][3])
    return lines


def model_type_rule(ibis, file_name):
    messages = []
    for model in ibis.models:
        for key in FORBIDDEN.get(model.model_type, ()):
            name = NAMES.get(key) or PARAMETERS[key]
            for line in held(model, key):
                text = f"the {model.model_type} model {model.name} holds {name}, which a {model.model_type} has not"
                messages.append(Message(line, "model_type", text))
    return messages


FORMAT_RULES = [
    keyword_order,
    file_name_rule,
    pin_models,
    pin_names_rule,
    pin_values_rule,
    package_rule,
    pin_mapping_rule,
    diff_pin_rule,
    rows_rule,
    monotonic_rule,
    range_rule,
    input_rule,
    ramp_rule,
    waveform_rule,
    model_type_rule,
]


def check_text(text: str, file_name: str) -> list[Message]:
    try:
        ibis, messages = read_text(text)
        for rule in FORMAT_RULES + PHYSICAL_RULES:
            messages += rule(ibis, file_name)
    except Exception as error:
        # Report a fault of the checker itself as a message, because the bench counts messages and a file
        # that could not be checked must never pass.
        return [Message(0, "checker", f"the checker failed: {error!r}")]
    return sorted(messages, key=lambda message: message.line)


def check_file(path) -> list[Message]:
    path = Path(path)
    return check_text(path.read_bytes().decode("latin-1"), path.name)


def peer_messages(text: str) -> list[str]:
    from pyibisami.ibis.parser import parse_ibis_file

    try:
        status, result = parse_ibis_file(text)
    except Exception as error:
        return [f"the peer reader failed: {error!r}"]
    if status != "Success!":
        return [status]
    return [str(warning) for warning in result.get("warnings", [])]


def findings(text: str, file_name: str) -> list[str]:
    """The messages of the checker and of the peer reader on a text, each as a line that names the file."""
    lines = [f"{file_name}:{message.line}: {message.rule}: {message.text}" for message in check_text(text, file_name)]
    return lines + [f"{file_name}: peer reader: {message}" for message in peer_messages(text)]
