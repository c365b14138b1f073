import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..tables import COLUMNS

LINE_LENGTH = 80
IBIS_VERSION = "5.0"
FILE_NAME_LENGTH = 40
PIN_NAME_LENGTH = 5
NAME_LENGTH = 40
IV_ROWS = 100
WAVEFORM_ROWS = 1000
RANGE_ALLOWANCE = 1e-3
# Allow half a unit in the sixth significant digit between the [Model] thresholds and the typ column of
# [Model Spec], because each may be rounded on its own.
SPEC_ROUNDING = 5e-6
# Compare against the allowance with a little room, so that a table exactly at the limit passes.
ROUNDING = 1e-9
INVALID = math.nan
# Allow a wrong-sign current and a current at 0 V up to this share of the peak, for leakage and rounding.
LEAKAGE_SHARE = 1e-3
DOUBLE_COUNT_SHARE = 0.5
LEVEL_SHARE = 0.01
RAMP_SHARE = 0.02
BISECTION_STEPS = 60
R_LOAD = 50.0

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:([eE][+-]?\d+)|([TGkmunpf]))?")
MEGA = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[mM][eE][gG]|M).*")
SCALES = {"T": 1e12, "G": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

HEADER = ("ibis ver", "file name", "file rev", "date", "source", "notes", "disclaimer", "copyright")
COMPONENT = ("component", "manufacturer", "package", "pin")
IV_TABLES = ("pulldown", "pullup", "gnd clamp", "power clamp")
WAVEFORMS = ("rising waveform", "falling waveform")
MODEL = ("model", "voltage range", "temperature range", "model spec", *IV_TABLES, "ramp", *WAVEFORMS)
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
    "model spec": "[Model Spec]",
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
SPEC_NAMES = {
    name.lower(): name
    for name in (
        "Vinh", "Vinl", "Vinh+", "Vinh-", "Vinl+", "Vinl-",
        "S_overshoot_high", "S_overshoot_low", "D_overshoot_high", "D_overshoot_low", "D_overshoot_time",
        "D_overshoot_area_h", "D_overshoot_area_l", "D_overshoot_ampl_h", "D_overshoot_ampl_l",
        "Pulse_high", "Pulse_low", "Pulse_time",
        "Vmeas", "Vref", "Cref", "Rref", "Cref_rising", "Cref_falling", "Rref_rising", "Rref_falling",
        "Vref_rising", "Vref_falling", "Vmeas_rising", "Vmeas_falling", "Rref_diff", "Cref_diff",
    )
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
RAMP_NAMES = {"dv/dt_r": "dV/dt_r", "dv/dt_f": "dV/dt_f"}
MODEL_SPANS = {"pulldown": (-1.0, 2.0), "pullup": (-1.0, 2.0), "gnd clamp": (-1.0, 1.0), "power clamp": (-1.0, 0.0)}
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
# Driver, clamp of the opposite rail, and the pad voltages of that rail and of the far end, as shares of Vcc.
DOUBLE_COUNTS = (("pulldown", "power clamp", 1.0, 2.0), ("pullup", "gnd clamp", 0.0, -1.0))
RAMP_EDGES = {"dv/dt_r": "rising waveform", "dv/dt_f": "falling waveform"}
# pad voltage of the drive order, as a share of Vcc
DRIVE_POINTS = {"pulldown": 1.0, "pullup": 0.0}


@dataclass(frozen=True)
class Message:
    line: int
    rule: str
    text: str


class Unchecked(Exception):
    """A value that a physical rule needs and cannot use, with the line at fault where one is known."""

    def __init__(self, text, line=None):
        super().__init__(text)
        self.text = text
        self.line = line


@dataclass
class Row:
    """One data line of a table. values is None when the line has the wrong number of columns."""

    line: int
    values: tuple | None


@dataclass
class Table:
    """An I-V table, a waveform or [Ramp].

    fixtures holds a waveform's subparameters by name, and the rows of [Ramp] by their lower-case name.
    fixture_lines holds the line of each subparameter of a waveform.
    """

    key: str
    line: int
    rows: list = field(default_factory=list)
    fixtures: dict = field(default_factory=dict)
    fixture_lines: dict = field(default_factory=dict)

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
    """One [Model].

    spec holds the rows of [Model Spec] by lower-case subparameter name as (typ, min, max, line), with None
    for NA and INVALID for a value that did not read.
    """

    name: str
    line: int
    parameters: dict = field(default_factory=dict)
    model_type: str | None = None
    voltage_range: tuple | None = None
    temperature_range: tuple | None = None
    spec: dict = field(default_factory=dict)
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


def abscissa_name(table):
    return "time" if table.key in WAVEFORMS else "voltage"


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
        if len(name) > NAME_LENGTH:
            self.report(line, "columns", f"the model name {name} is over {NAME_LENGTH} characters")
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

    def read_model_spec(self, key, line, argument, rows):
        if argument:
            self.report(line, "columns", "[Model Spec] takes its values on the lines below it")
        seen = set()
        for number, content in rows:
            tokens = content.split()
            name = tokens[0].lower()
            if name not in SPEC_NAMES:
                self.report(number, "keyword", f"{tokens[0]} is no [Model Spec] subparameter")
                continue
            if name in seen:
                self.report(number, "keyword", f"{SPEC_NAMES[name]} is repeated in [Model Spec]")
                continue
            seen.add(name)
            values = self.typ_min_max(tokens[1:], number, f"{SPEC_NAMES[name]} of [Model Spec]")
            self.model.spec[name] = (*(values or (INVALID,) * 3), number)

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
                    entry = Row(number, None)
                else:
                    entry = Row(number, (self.number(tokens[1], number, "R_load"),))
            elif name in RAMP_NAMES:
                if len(tokens) != 4:
                    self.report(number, "columns", f"the [Ramp] row has {len(tokens)} columns, not 4")
                    entry = Row(number, None)
                else:
                    entry = Row(number, tuple(
                        self.ratio(token, number, f"the {column} column of {tokens[0]}", na=column != "typ")
                        for token, column in zip(tokens[1:], COLUMNS)
                    ))
            else:
                self.report(number, "keyword", f"{tokens[0]} is no [Ramp] entry")
                continue
            if name in ramp.fixtures:
                self.report(number, "keyword", f"{tokens[0]} is repeated")
            ramp.fixtures[name] = entry

    def ratio(self, token, line, what, na):
        """(dv, dt), None for an allowed NA, or INVALID after a message."""
        if token.upper() == "NA":
            return self.number(token, line, what, na=na)
        parts = token.split("/")
        if len(parts) != 2:
            self.report(line, "number", f"{token} in {what} is not a ratio dv/dt")
            return INVALID
        dv = self.number(parts[0], line, what)
        dt = self.number(parts[1], line, what)
        if not (usable(dv) and usable(dt)):
            return INVALID
        if dt <= 0:
            self.report(line, "number", f"{token} in {what} has a time that is not positive")
            return INVALID
        return dv, dt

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
                table.fixture_lines[fixture] = number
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
            elif key in ("voltage range", "temperature range", "model spec") and (id(model), key) in model_seen:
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
    if model.model_type in ("3-state", "I/O", "Input"):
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
PHYSICAL_RULES = [sign_rule, zero_rule, double_count_rule, load_line_rule, ramp_rate_rule, order_rule]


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
