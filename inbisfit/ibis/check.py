import math
import re
from dataclasses import dataclass, field
from pathlib import Path

LINE_LENGTH = 80
IBIS_VERSION = "5.0"
FILE_NAME_LENGTH = 40
PIN_NAME_LENGTH = 5
NAME_LENGTH = 20
IV_ROWS = 100
WAVEFORM_ROWS = 1000
RANGE_ALLOWANCE = 1e-3
# Compare against the allowance with a little room, so that a table exactly at the limit passes.
ROUNDING = 1e-9
INVALID = math.nan

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:([eE][+-]?\d+)|([TGkmunpf]))?")
MEGA = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[mM][eE][gG]|M).*")
SCALES = {"T": 1e12, "G": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

HEADER = ("ibis ver", "file name", "file rev", "date", "source", "notes", "disclaimer", "copyright")
COMPONENT = ("component", "manufacturer", "package", "pin")
IV_TABLES = ("pulldown", "pullup", "gnd clamp", "power clamp")
WAVEFORMS = ("rising waveform", "falling waveform")
MODEL = ("model", "voltage range", "temperature range", *IV_TABLES, "ramp", *WAVEFORMS)
NAMES = {
    "ibis ver": "[IBIS Ver]",
    "file name": "[File Name]",
    "file rev": "[File Rev]",
    "date": "[Date]",
    "source": "[Source]",
    "notes": "[Notes]",
    "disclaimer": "[Disclaimer]",
    "copyright": "[Copyright]",
    "component": "[Component]",
    "manufacturer": "[Manufacturer]",
    "package": "[Package]",
    "pin": "[Pin]",
    "model": "[Model]",
    "model_type": "Model_type",
    "c_comp": "C_comp",
    "voltage range": "[Voltage Range]",
    "temperature range": "[Temperature Range]",
    "pulldown": "[Pulldown]",
    "pullup": "[Pullup]",
    "gnd clamp": "[GND Clamp]",
    "power clamp": "[POWER Clamp]",
    "ramp": "[Ramp]",
    "rising waveform": "[Rising Waveform]",
    "falling waveform": "[Falling Waveform]",
    "end": "[End]",
}
REQUIRED = (
    "ibis ver", "file name", "file rev", "component", "manufacturer", "package", "pin", "model",
    "model_type", "c_comp", "voltage range", "end",
)
FILE_RANKS = {key: REQUIRED.index(key) for key in REQUIRED if key not in ("model_type", "c_comp", "voltage range")}
MODEL_RANKS = {key: REQUIRED.index(key) for key in ("model_type", "c_comp", "voltage range")}
MODEL_TYPES = {"input": "Input", "output": "Output", "i/o": "I/O", "3-state": "3-state"}
PARAMETERS = {
    "model_type": "Model_type",
    "polarity": "Polarity",
    "enable": "Enable",
    "vinl": "Vinl",
    "vinh": "Vinh",
    "vmeas": "Vmeas",
    "vref": "Vref",
    "cref": "Cref",
    "rref": "Rref",
    "c_comp": "C_comp",
}
CHOICES = {"polarity": ("Non-Inverting", "Inverting"), "enable": ("Active-High", "Active-Low")}
FIXTURES = {
    "r_fixture": "R_fixture",
    "v_fixture": "V_fixture",
    "v_fixture_min": "V_fixture_min",
    "v_fixture_max": "V_fixture_max",
    "c_fixture": "C_fixture",
    "l_fixture": "L_fixture",
    "r_dut": "R_dut",
    "l_dut": "L_dut",
    "c_dut": "C_dut",
}
PACKAGE = ("R_pkg", "L_pkg", "C_pkg")
PIN_HEADINGS = (["signal_name", "model_name"], ["signal_name", "model_name", "r_pin", "l_pin", "c_pin"])
RESERVED_MODELS = ("POWER", "GND", "NC")
MODEL_SPANS = {"pulldown": (-1.0, 2.0), "pullup": (-1.0, 2.0), "gnd clamp": (-1.0, 1.0), "power clamp": (-1.0, 0.0)}


@dataclass(frozen=True)
class Message:
    line: int
    rule: str
    text: str


@dataclass
class Row:
    """One data line of a table. values is None when the line has the wrong number of columns."""

    line: int
    values: tuple | None


@dataclass
class Table:
    key: str
    line: int
    rows: list = field(default_factory=list)
    fixtures: dict = field(default_factory=dict)

    @property
    def name(self):
        return NAMES[self.key]

    def abscissa(self):
        """(line, value) of every row whose first column parsed."""
        return [
            (row.line, row.values[0])
            for row in self.rows
            if row.values is not None and row.values[0] is not None and not math.isnan(row.values[0])
        ]


@dataclass
class Model:
    name: str
    line: int
    parameters: dict = field(default_factory=dict)
    model_type: str | None = None
    voltage_range: tuple | None = None
    temperature_range: tuple | None = None
    tables: dict = field(default_factory=dict)
    ramp: Table | None = None
    waveforms: list = field(default_factory=list)

    def vcc(self):
        """The largest parsed [Voltage Range] value, or None."""
        if self.voltage_range is None:
            return None
        values = [value for value in self.voltage_range if usable(value)]
        return max(values) if values else None

    def vcc_typ(self):
        if self.voltage_range is None or not usable(self.voltage_range[0]):
            return None
        return self.voltage_range[0]


@dataclass
class IbisFile:
    sequence: list = field(default_factory=list)
    file_name: tuple | None = None
    pins: list = field(default_factory=list)
    models: list = field(default_factory=list)


def usable(value):
    return value is not None and not math.isnan(value)


def keyword_key(text):
    return re.sub(r"[ _]+", " ", text.strip()).lower()


class Reader:
    """Reads the text into an IbisFile and reports the format rules that show while reading."""

    def __init__(self):
        self.messages = []
        self.ibis = IbisFile()
        self.model = None

    def report(self, line, rule, text):
        self.messages.append(Message(line, rule, text))

    def number(self, token, line, what, na=False):
        """A float, None for an allowed NA, or INVALID after a message."""
        if token.upper() == "NA":
            if na:
                return None
            self.report(line, "na", f"{what} cannot be NA")
            return INVALID
        match = NUMBER.fullmatch(token)
        if match is None:
            if MEGA.fullmatch(token):
                self.report(line, "number", f"{token} in {what} uses M or meg, read as milli by IBIS, mega by SPICE")
            else:
                self.report(line, "number", f"{token} in {what} is not a number")
            return INVALID
        mantissa, exponent, suffix = match.groups()
        value = float(mantissa + (exponent or "")) * SCALES.get(suffix, 1.0)
        if not math.isfinite(value):
            self.report(line, "number", f"{token} in {what} is too large")
            return INVALID
        return value

    def typ_min_max(self, tokens, line, what):
        if len(tokens) != 3:
            self.report(line, "columns", f"{what} has {len(tokens)} values, not typ, min and max")
            return None
        return (
            self.number(tokens[0], line, f"the typ column of {what}"),
            self.number(tokens[1], line, f"the min column of {what}", na=True),
            self.number(tokens[2], line, f"the max column of {what}", na=True),
        )

    def stray(self, key, rows):
        for line, _ in rows[:1]:
            self.report(line, "keyword", f"this line belongs to no keyword after {NAMES[key]}")

    def read(self, text):
        lines = text.split("\n")
        if lines and lines[-1] == "":
            lines.pop()
        blocks = []
        ended = False
        for number, raw in enumerate(lines, start=1):
            line = raw[:-1] if raw.endswith("\r") else raw
            self.characters(number, line)
            content = line.split("|", 1)[0]
            if ended:
                if content.strip():
                    self.report(number, "keyword", "text after [End]")
                    break
                continue
            if content.startswith("["):
                match = re.fullmatch(r"\[([^\]]*)\](.*)", content.rstrip())
                if match is None:
                    self.report(number, "keyword", f"a keyword without its closing bracket: {content.strip()}")
                    blocks.append((None, number, "", []))
                    continue
                key = keyword_key(match.group(1))
                if key not in NAMES or key in ("model_type", "c_comp"):
                    self.report(number, "keyword", f"[{match.group(1)}] is not a keyword that this checker reads")
                    blocks.append((None, number, "", []))
                    continue
                blocks.append((key, number, match.group(2).strip(), []))
                ended = key == "end"
            elif content.strip():
                if not blocks:
                    self.report(number, "keyword", "text before [IBIS Ver]")
                    blocks.append((None, number, "", []))
                else:
                    blocks[-1][3].append((number, content.strip()))
        for key, number, argument, rows in blocks:
            if key is not None:
                self.block(key, number, argument, rows)
        return self.ibis

    def characters(self, number, line):
        if len(line) > LINE_LENGTH:
            self.report(number, "line_length", f"the line has {len(line)} characters, over {LINE_LENGTH}")
        for column, character in enumerate(line, start=1):
            if character == "\t":
                self.report(number, "ascii", f"a tab in column {column}")
                break
            if ord(character) > 127:
                self.report(number, "ascii", f"a byte that is not 7-bit ASCII in column {column}")
                break
            if ord(character) < 32 or ord(character) == 127:
                self.report(number, "ascii", f"a control character in column {column}")
                break

    def block(self, key, line, argument, rows):
        if key in MODEL and key != "model" and self.model is None:
            self.report(line, "keyword", f"{NAMES[key]} outside a [Model]")
            return
        self.ibis.sequence.append((key, line, self.model))
        if key in ("date", "source", "notes", "disclaimer", "copyright"):
            return
        handler = getattr(self, "read_" + key.replace(" ", "_"))
        handler(key, line, argument, rows)

    def read_ibis_ver(self, key, line, argument, rows):
        if argument != IBIS_VERSION:
            self.report(line, "keyword", f"[IBIS Ver] is {argument or 'empty'}, not {IBIS_VERSION}")
        self.stray(key, rows)

    def read_file_name(self, key, line, argument, rows):
        tokens = argument.split()
        if len(tokens) != 1:
            self.report(line, "columns", f"[File Name] has {len(tokens)} entries, not one")
        else:
            self.ibis.file_name = (tokens[0], line)
        self.stray(key, rows)

    def single_text(self, key, line, argument, rows):
        if not argument:
            self.report(line, "columns", f"{NAMES[key]} has no value")
        self.stray(key, rows)

    read_file_rev = single_text
    read_component = single_text
    read_manufacturer = single_text

    def read_package(self, key, line, argument, rows):
        if argument:
            self.report(line, "columns", "[Package] takes its values on the lines below it")
        seen = set()
        names = {name.lower(): name for name in PACKAGE}
        for number, content in rows:
            tokens = content.split()
            if tokens[0].lower() not in names:
                self.report(number, "keyword", f"{tokens[0]} is no [Package] entry")
                continue
            name = names[tokens[0].lower()]
            if name in seen:
                self.report(number, "keyword", f"{name} is repeated")
            seen.add(name)
            self.typ_min_max(tokens[1:], number, name)
        for name in PACKAGE:
            if name not in seen:
                self.report(line, "keyword", f"[Package] lacks {name}")

    def read_pin(self, key, line, argument, rows):
        heading = argument.lower().split()
        if heading not in PIN_HEADINGS:
            self.report(line, "columns", "the [Pin] heading must be signal_name model_name, then R_pin L_pin C_pin")
            width = 3
        else:
            width = len(heading) + 1
        if not rows:
            self.report(line, "columns", "[Pin] lists no pin")
        for number, content in rows:
            tokens = content.split()
            if len(tokens) != width:
                self.report(number, "columns", f"the [Pin] row has {len(tokens)} columns, not {width}")
                continue
            pin, signal, model = tokens[:3]
            if len(pin) > PIN_NAME_LENGTH:
                self.report(number, "columns", f"the pin name {pin} is over {PIN_NAME_LENGTH} characters")
            if len(signal) > NAME_LENGTH:
                self.report(number, "columns", f"the signal name {signal} is over {NAME_LENGTH} characters")
            if len(model) > NAME_LENGTH:
                self.report(number, "columns", f"the model name {model} is over {NAME_LENGTH} characters")
            for token, name in zip(tokens[3:], ("R_pin", "L_pin", "C_pin")):
                self.number(token, number, name, na=True)
            self.ibis.pins.append((number, pin, signal, model))

    def read_model(self, key, line, argument, rows):
        tokens = argument.split()
        if len(tokens) != 1:
            self.report(line, "columns", f"[Model] has {len(tokens)} names, not one")
        name = tokens[0] if tokens else ""
        if any(model.name == name for model in self.ibis.models):
            self.report(line, "keyword", f"the model {name} is repeated")
        self.model = Model(name, line)
        self.ibis.models.append(self.model)
        for number, content in rows:
            self.parameter(number, content)

    def parameter(self, line, content):
        if "=" in content:
            name, value = content.split("=", 1)
            tokens = [name.strip(), *value.split()]
        else:
            tokens = content.split()
        key = tokens[0].lower()
        if key not in PARAMETERS:
            self.report(line, "keyword", f"{tokens[0]} is not a [Model] subparameter that this checker reads")
            return
        name = PARAMETERS[key]
        if key in self.model.parameters:
            self.report(line, "keyword", f"{name} is repeated")
            return
        values = tokens[1:]
        if key in ("model_type", "c_comp"):
            self.ibis.sequence.append((key, line, self.model))
        if key == "c_comp":
            self.model.parameters[key] = (self.typ_min_max(values, line, name), line)
            return
        if len(values) != 1:
            self.report(line, "columns", f"{name} has {len(values)} values, not one")
            self.model.parameters[key] = (None, line)
            return
        if key == "model_type":
            model_type = MODEL_TYPES.get(values[0].lower())
            if model_type is None:
                known = ", ".join(MODEL_TYPES.values())
                self.report(line, "keyword", f"Model_type {values[0]} is not one of {known}")
            self.model.model_type = model_type
            self.model.parameters[key] = (model_type, line)
        elif key in CHOICES:
            if values[0].lower() not in (choice.lower() for choice in CHOICES[key]):
                self.report(line, "keyword", f"{name} {values[0]} is not one of {', '.join(CHOICES[key])}")
            self.model.parameters[key] = (values[0], line)
        else:
            self.model.parameters[key] = (self.number(values[0], line, name), line)

    def read_voltage_range(self, key, line, argument, rows):
        self.model.voltage_range = self.typ_min_max(argument.split(), line, NAMES[key])
        self.stray(key, rows)

    def read_temperature_range(self, key, line, argument, rows):
        self.model.temperature_range = self.typ_min_max(argument.split(), line, NAMES[key])
        self.stray(key, rows)

    def table_row(self, line, tokens, what, abscissa):
        if len(tokens) != 4:
            self.report(line, "columns", f"the {what} row has {len(tokens)} columns, not 4")
            return Row(line, None)
        return Row(
            line,
            (
                self.number(tokens[0], line, f"the {abscissa} of {what}"),
                self.number(tokens[1], line, f"the typ column of {what}"),
                self.number(tokens[2], line, f"the min column of {what}", na=True),
                self.number(tokens[3], line, f"the max column of {what}", na=True),
            ),
        )

    def read_iv_table(self, key, line, argument, rows):
        if argument:
            self.report(line, "columns", f"{NAMES[key]} takes its rows on the lines below it")
        if key in self.model.tables:
            self.report(line, "keyword", f"{NAMES[key]} is repeated in the model {self.model.name}")
        table = Table(key, line)
        table.rows = [self.table_row(number, content.split(), NAMES[key], "voltage") for number, content in rows]
        self.model.tables[key] = table

    read_pulldown = read_iv_table
    read_pullup = read_iv_table
    read_gnd_clamp = read_iv_table
    read_power_clamp = read_iv_table

    def read_ramp(self, key, line, argument, rows):
        if argument:
            self.report(line, "columns", "[Ramp] takes its values on the lines below it")
        if self.model.ramp is not None:
            self.report(line, "keyword", f"[Ramp] is repeated in the model {self.model.name}")
        ramp = Table(key, line)
        self.model.ramp = ramp
        for number, content in rows:
            if "=" in content:
                name, value = content.split("=", 1)
                tokens = [name.strip(), *value.split()]
            else:
                tokens = content.split()
            name = tokens[0].lower()
            if name == "r_load":
                if len(tokens) != 2:
                    self.report(number, "columns", f"R_load has {len(tokens) - 1} values, not one")
                else:
                    self.number(tokens[1], number, "R_load")
            elif name in ("dv/dt_r", "dv/dt_f"):
                if len(tokens) != 4:
                    self.report(number, "columns", f"the [Ramp] row has {len(tokens)} columns, not 4")
                else:
                    for token, column in zip(tokens[1:], ("typ", "min", "max")):
                        self.ratio(token, number, f"the {column} column of {tokens[0]}", na=column != "typ")
            else:
                self.report(number, "keyword", f"{tokens[0]} is no [Ramp] entry")
                continue
            if name in ramp.fixtures:
                self.report(number, "keyword", f"{tokens[0]} is repeated")
            ramp.fixtures[name] = number

    def ratio(self, token, line, what, na):
        if token.upper() == "NA":
            self.number(token, line, what, na=na)
            return
        parts = token.split("/")
        if len(parts) != 2:
            self.report(line, "number", f"{token} in {what} is not a ratio dv/dt")
            return
        dv = self.number(parts[0], line, what)
        dt = self.number(parts[1], line, what)
        if usable(dv) and usable(dt) and dt <= 0:
            self.report(line, "number", f"{token} in {what} has a time that is not positive")

    def read_waveform(self, key, line, argument, rows):
        if argument:
            self.report(line, "columns", f"{NAMES[key]} takes its values on the lines below it")
        table = Table(key, line)
        for number, content in rows:
            if "=" in content:
                name, value = content.split("=", 1)
                if name.strip().lower() not in FIXTURES:
                    self.report(number, "keyword", f"{name.strip()} is no {NAMES[key]} subparameter")
                    continue
                fixture = FIXTURES[name.strip().lower()]
                if fixture in table.fixtures:
                    self.report(number, "keyword", f"{fixture} is repeated")
                if len(value.split()) != 1:
                    self.report(number, "columns", f"{fixture} has {len(value.split())} values, not one")
                    table.fixtures[fixture] = INVALID
                else:
                    table.fixtures[fixture] = self.number(value.strip(), number, fixture)
            else:
                table.rows.append(self.table_row(number, content.split(), NAMES[key], "time"))
        self.model.waveforms.append(table)

    read_rising_waveform = read_waveform
    read_falling_waveform = read_waveform

    def read_end(self, key, line, argument, rows):
        if argument:
            self.report(line, "keyword", "text after [End]")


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
                messages.append(Message(line, "keyword", f"{name} is out of order, after {NAMES[REQUIRED[highest]]}"))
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
            elif key in ("voltage range", "temperature range") and (id(model), key) in model_seen:
                messages.append(Message(line, "keyword", f"{name} is repeated in the model {model.name}"))
            model_highest[id(model)] = max(model_highest.get(id(model), -1), rank)
            model_seen.add((id(model), key))
        seen.add(key)
    for key in FILE_RANKS:
        if key not in seen:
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
        Message(line, "columns", f"the pin {pin} names {model}, which is no [Model] of this file")
        for line, pin, _, model in ibis.pins
        if model not in names and model.upper() not in RESERVED_MODELS
    ]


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
                    what = "time" if table.key in WAVEFORMS else "voltage"
                    messages.append(Message(line, "monotonic", f"the {what} of {table.name} does not rise here"))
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
        if model.model_type not in ("Input", "I/O"):
            continue
        missing = [PARAMETERS[key] for key in ("vinl", "vinh") if key not in model.parameters]
        if missing:
            text = f"the {model.model_type} model lacks {' and '.join(missing)}"
            messages.append(Message(model.line, "input", text))
            continue
        (vinl, vinl_line), (vinh, vinh_line) = model.parameters["vinl"], model.parameters["vinh"]
        if usable(vinl) and usable(vinh) and vinl >= vinh:
            text = f"Vinl {vinl:g} V is not below Vinh {vinh:g} V"
            messages.append(Message(max(vinl_line, vinh_line), "input", text))
        vcc = model.vcc_typ()
        if vcc is None:
            continue
        for name, value, line in (("Vinl", vinl, vinl_line), ("Vinh", vinh, vinh_line)):
            if usable(value) and not 0 <= value <= vcc:
                messages.append(Message(line, "input", f"{name} {value:g} V is outside 0 to {vcc:g} V"))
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


FORMAT_RULES = [
    keyword_order,
    file_name_rule,
    pin_models,
    rows_rule,
    monotonic_rule,
    range_rule,
    input_rule,
    ramp_rule,
    waveform_rule,
]
PHYSICAL_RULES = []


def read_text(text: str) -> tuple[IbisFile, list[Message]]:
    reader = Reader()
    ibis = reader.read(text)
    return ibis, reader.messages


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
