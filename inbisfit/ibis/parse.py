import math
import re
from dataclasses import dataclass, field

from .tables import COLUMNS

LINE_LENGTH = 80
IBIS_VERSION = "5.0"
PIN_NAME_LENGTH = 5
NAME_LENGTH = 40
PIN_VALUE_LENGTH = 9
BUS_LABEL_LENGTH = 15
INVALID = math.nan

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:([eE][+-]?\d+)|([TGkmunpf]))?")
MEGA = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[mM][eE][gG]|M).*")
SCALES = {"T": 1e12, "G": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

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
    "pin mapping": "[Pin Mapping]",
    "diff pin": "[Diff Pin]",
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
MODEL_TYPES = {"input": "Input", "output": "Output", "i/o": "I/O", "3-state": "3-state", "terminator": "Terminator"}
# The keywords and subparameters that a model of the type must not hold, by the keys of NAMES and PARAMETERS. A
# Terminator is a pin with clamps and C_comp, which drives nothing and has no thresholds.
FORBIDDEN = {"Terminator": ("pulldown", "pullup", "ramp", "rising waveform", "falling waveform", "vinl", "vinh")}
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
PIN_VALUES = ("R_pin", "L_pin", "C_pin")
MAPPING_HEADINGS = ("pulldown_ref", "pullup_ref", "gnd_clamp_ref", "power_clamp_ref", "ext_ref")
# A [Pin Mapping] row holds a pin and its pulldown and pullup buses, with its clamp buses too, or with the clamp
# buses and ext_ref.
MAPPING_WIDTHS = (3, 5, 6)
DIFF_HEADINGS = ("inv_pin", "vdiff", "tdelay_typ", "tdelay_min", "tdelay_max")
RAMP_NAMES = {"dv/dt_r": "dV/dt_r", "dv/dt_f": "dV/dt_f"}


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
class PinRow:
    """One row of [Pin]. values holds R_pin, L_pin and C_pin where the heading has them, each None for NA and
    INVALID for a value that did not read."""

    line: int
    name: str
    signal: str
    model: str
    values: tuple = ()


@dataclass
class MappingRow:
    """One row of [Pin Mapping]: the pin and its bus labels in the order of MAPPING_HEADINGS."""

    line: int
    pin: str
    buses: tuple


@dataclass
class DiffPinRow:
    """One row of [Diff Pin]: the non-inverting pin, the inverting pin, vdiff, and tdelay_typ, tdelay_min and
    tdelay_max as delays, each None for NA and INVALID for a value that did not read."""

    line: int
    pin: str
    inv_pin: str
    vdiff: float
    delays: tuple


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
    package: dict = field(default_factory=dict)
    mapping: list = field(default_factory=list)
    diff_pins: list = field(default_factory=list)


def number_value(token):
    """The value of an IBIS number with its scale suffix, or None for a token that is no number."""
    match = NUMBER.fullmatch(token)
    if match is None:
        return None
    mantissa, exponent, suffix = match.groups()
    return float(mantissa + (exponent or "")) * SCALES.get(suffix, 1.0)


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
        value = number_value(token)
        if value is None:
            if MEGA.fullmatch(token):
                self.report(line, "number", f"{token} in {what} uses M or meg, read as milli by IBIS, mega by SPICE")
            else:
                self.report(line, "number", f"{token} in {what} is not a number")
            return INVALID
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

    def named_text(self, key, line, argument, rows):
        self.single_text(key, line, argument, rows)
        if len(argument) > NAME_LENGTH:
            self.report(line, "columns", f"{NAMES[key]} {argument} is over {NAME_LENGTH} characters")

    read_file_rev = single_text
    read_component = named_text
    read_manufacturer = named_text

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
            values = self.typ_min_max(tokens[1:], number, name)
            if values is not None:
                self.ibis.package[name] = (*values, number)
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
            values = []
            for token, name in zip(tokens[3:], PIN_VALUES):
                if len(token) > PIN_VALUE_LENGTH:
                    self.report(number, "columns", f"the {name} entry {token} is over {PIN_VALUE_LENGTH} characters")
                values.append(self.number(token, number, name, na=True))
            self.ibis.pins.append(PinRow(number, pin, signal, model, tuple(values)))

    def read_pin_mapping(self, key, line, argument, rows):
        heading = argument.lower().split()
        if heading not in [list(MAPPING_HEADINGS[:width - 1]) for width in MAPPING_WIDTHS]:
            self.report(line, "columns", "the [Pin Mapping] heading must be pulldown_ref pullup_ref, then "
                                         "gnd_clamp_ref power_clamp_ref, then ext_ref")
        if not rows:
            self.report(line, "columns", "[Pin Mapping] lists no pin")
        for number, content in rows:
            tokens = content.split()
            if len(tokens) not in MAPPING_WIDTHS or len(tokens) > len(heading) + 1:
                self.report(number, "columns", f"the [Pin Mapping] row has {len(tokens)} columns, not "
                                               f"{' or '.join(str(width) for width in MAPPING_WIDTHS)} within "
                                               "its heading")
                continue
            pin, *buses = tokens
            if len(pin) > PIN_NAME_LENGTH:
                self.report(number, "columns", f"the pin name {pin} is over {PIN_NAME_LENGTH} characters")
            for bus in buses:
                if len(bus) > BUS_LABEL_LENGTH:
                    self.report(number, "columns", f"the bus label {bus} is over {BUS_LABEL_LENGTH} characters")
            self.ibis.mapping.append(MappingRow(number, pin, tuple(buses)))

    def read_diff_pin(self, key, line, argument, rows):
        if argument.lower().split() != list(DIFF_HEADINGS):
            self.report(line, "columns", f"the [Diff Pin] heading must be {' '.join(DIFF_HEADINGS)}")
        if not rows:
            self.report(line, "columns", "[Diff Pin] lists no pair")
        for number, content in rows:
            tokens = content.split()
            if len(tokens) != len(DIFF_HEADINGS) + 1:
                self.report(number, "columns", f"the [Diff Pin] row has {len(tokens)} columns, not "
                                               f"{len(DIFF_HEADINGS) + 1}")
                continue
            pin, inv_pin, vdiff, *delays = tokens
            for name in (pin, inv_pin):
                if len(name) > PIN_NAME_LENGTH:
                    self.report(number, "columns", f"the pin name {name} is over {PIN_NAME_LENGTH} characters")
            values = (self.number(delays[0], number, "tdelay_typ"),
                      *(self.number(token, number, name, na=True)
                        for token, name in zip(delays[1:], DIFF_HEADINGS[3:])))
            self.ibis.diff_pins.append(DiffPinRow(number, pin, inv_pin, self.number(vdiff, number, "vdiff"), values))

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


def read_text(text: str) -> tuple[IbisFile, list[Message]]:
    reader = Reader()
    ibis = reader.read(text)
    return ibis, reader.messages
