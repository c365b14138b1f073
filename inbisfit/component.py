import csv
import datetime
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import build as builds, kit as kits, request
from .ibis import check, read, write
from .ibis.parse import MEGA, number_value
from .ibis.tables import Component, ComponentPair, ComponentPin
from .simulate.runner import prepare_folder

VALUES = ("R_pin", "L_pin", "C_pin")
REQUIRED = ("pin", "signal", "cell", *VALUES)
DELAYS = ("tdelay_typ", "tdelay_min", "tdelay_max")
PAIRS = ("inv_pin", *DELAYS)
PAIR_TYPES = ("Output", "3-state")
# vdiff is 0 V for the pins of output-only models by the usage rules of [Diff Pin].
VDIFF = "0"
PAIR_NOTE = ("Each pair of [Diff Pin] is two single-ended pads of one cell driven by complementary edges. vdiff is "
             "0 V, and tdelay is the launch delay of the non-inverting pin relative to the inverting pin as the pin "
             "table gives it. The package of each pin is its own [Pin] row, without coupling.")
NO_CONNECT = "NC"
SUPPLY_NETS = {net: model for net, model in kits.SUPPLY_PADS.values()}
# The pads' pulldown and ground clamp return to iovss and their pullup and power clamp to iovdd.
PAD_BUSES = ("iovss", "iovdd", "iovss", "iovdd")
NAME = re.compile(r"[A-Za-z0-9_-]+")
MODULE = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
PAD_PIN = "pad"
PAD_PREFIX = "sg13g2_IOPad"
YOSYS_TMPDIR = "/tmp"


class ComponentError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """One pin of the pin table. cell is the kit's cell record of a signal pin, or POWER, GND or NC, and texts
    gives R_pin, L_pin and C_pin as the table writes them. A row that opens a differential pair names its inverting
    pin in inv_pin, with tdelay_typ, tdelay_min and tdelay_max as the table writes them in delay_texts and their
    values in delays."""

    line: int
    pin: str
    signal: str
    cell: object
    texts: tuple
    values: tuple
    inv_pin: str = ""
    delay_texts: tuple = ()
    delays: tuple = ()

    @property
    def signal_pin(self):
        return isinstance(self.cell, kits.Cell)

    @property
    def model(self):
        return self.cell.name.lower() if self.signal_pin else self.cell


@dataclass(frozen=True)
class Condition:
    """The condition options of inbisfit model, for a component at the user's condition."""

    supply: float
    temperature: float
    tolerance: float = request.TOLERANCE
    temperatures: tuple = request.TEMPERATURES
    clip: bool = False


def _word(text, what, length, where):
    if not text:
        raise ComponentError(f"{where}: {what} is blank")
    if not text.isprintable() or not text.isascii() or "|" in text or any(character.isspace() for character in text):
        raise ComponentError(f"{where}: {what} {text!r} is not one word of printable 7-bit ASCII without |")
    if len(text) > length:
        raise ComponentError(f"{where}: {what} {text} is over the {length} characters of IBIS 5.0")
    return text


def _value(text, name, where):
    value = _number(text, name, where)
    if value < 0:
        raise ComponentError(f"{where}: {name} {text} is negative")
    return value


def pad_cell(name, kit, where):
    """The cell record of a pad cell of the cell table, by its name or short name. A pad cell of the kit that the
    table lacks is refused apart from a name that the kit does not know."""
    try:
        return kits.cell(name)
    except kits.KitError as error:
        unknown = str(error)
    pads = {pad.lower(): pad for pad in (kit or kits.Kit()).pad_cells() if pad not in kits.SUPPLY_PADS}
    found = pads.get(name.lower()) or pads.get((PAD_PREFIX + name).lower())
    if found is not None:
        raise ComponentError(f"{where}: {found} is a cell that the build has no model for; the cells modelled here "
                             f"are {', '.join(kits.CELLS)}")
    raise ComponentError(f"{where}: {unknown}")


def _cell(text, signal, where, kit):
    word = text.upper()
    if word == NO_CONNECT:
        return NO_CONNECT
    if word in SUPPLY_NETS.values():
        if SUPPLY_NETS.get(signal) != word:
            nets = " or ".join(net for net, model in SUPPLY_NETS.items() if model == word)
            raise ComponentError(f"{where}: a {word} pin's signal is its net, {nets}, not {signal}")
        return word
    if text in kits.SUPPLY_PADS:
        net, model = kits.SUPPLY_PADS[text]
        raise ComponentError(f"{where}: the supply pad {text} is written as {model} with the signal {net}")
    return pad_cell(text, kit, where)


def _header(fields, path, where):
    names = {name.lower(): name for name in (*REQUIRED, *PAIRS)}
    columns = {}
    for index, field in enumerate(fields):
        name = names.get(field.strip().lower())
        if name is None:
            raise ComponentError(f"{where}: the column {field.strip()!r} is none of {', '.join(names.values())}")
        if name in columns:
            raise ComponentError(f"{where}: the column {name} is repeated")
        columns[name] = index
    missing = [name for name in REQUIRED if name not in columns]
    if missing:
        raise ComponentError(f"{path}: the pin table has no column {', '.join(missing)}")
    return columns


def read_pins(path, kit=None):
    """The rows of a pin table in CSV, each checked on its own and against the others. kit is the kit whose pad
    cells a cell outside the cell table is looked up in (default: the kit under $PDK_ROOT)."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("ascii")
    except FileNotFoundError:
        raise ComponentError(f"{path}: no such pin table") from None
    except OSError as error:
        raise ComponentError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise ComponentError(f"{path}: the pin table is not 7-bit ASCII (byte {error.start + 1})") from None
    reader = csv.reader(text.splitlines())
    columns = None
    rows = []
    try:
        for fields in reader:
            where = f"{path} line {reader.line_num}"
            if not any(field.strip() for field in fields):
                continue
            if columns is None:
                columns = _header(fields, path, where)
                continue
            if len(fields) != len(columns):
                raise ComponentError(f"{where}: {len(fields)} fields, where the header has {len(columns)}")
            given = {name: fields[index].strip() for name, index in columns.items()}
            pin = _word(given["pin"], "the pin name", write.PIN_NAME_LENGTH, where)
            signal = _word(given["signal"], "the signal", write.NAME_LENGTH, where)
            cell = _cell(_word(given["cell"], "the cell", write.NAME_LENGTH, where), signal, where, kit)
            values = tuple(_value(given[name], name, where) for name in VALUES)
            inv_pin, delay_texts, delays = _pair_fields(given, where)
            rows.append(Row(reader.line_num, pin, signal, cell, tuple(given[name] for name in VALUES), values,
                            inv_pin, delay_texts, delays))
    except csv.Error as error:
        raise ComponentError(f"{path} line {reader.line_num}: {error}") from None
    if columns is None:
        raise ComponentError(f"{path}: the pin table is empty")
    _consistent(rows, path)
    _pairs(rows, path)
    return rows


def _number(text, name, where):
    _word(text, name, write.PIN_VALUE_LENGTH, where)
    value = number_value(text)
    if value is None:
        reason = "uses M or meg, which IBIS reads as milli and SPICE as mega" if MEGA.fullmatch(text) else \
            "is no number with an IBIS scale suffix"
        raise ComponentError(f"{where}: {name} {text} {reason}")
    if not math.isfinite(value):
        raise ComponentError(f"{where}: {name} {text} is not finite")
    return value


def _pair_fields(given, where):
    """inv_pin and the texts and values of tdelay_typ, tdelay_min and tdelay_max of a row, blank where the row
    opens no pair."""
    inv_pin = given.get("inv_pin") or ""
    delays = DELAYS
    if not inv_pin:
        filled = [name for name in delays if given.get(name)]
        if filled:
            raise ComponentError(f"{where}: {filled[0]} is filled, but inv_pin is blank; a pair's tdelay columns "
                                 "stand on the row of its non-inverting pin beside inv_pin")
        return "", (), ()
    inv_pin = _word(inv_pin, "inv_pin", write.PIN_NAME_LENGTH, where)
    blank = [name for name in delays if not given.get(name)]
    if blank:
        raise ComponentError(f"{where}: the pair of {given['pin']} and {inv_pin} leaves {blank[0]} blank; a pair "
                             f"gives {', '.join(delays)}")
    texts = tuple(given[name] for name in delays)
    return inv_pin, texts, tuple(_number(text, name, where) for text, name in zip(texts, delays))


def _pairs(rows, path):
    """Each pair on two pins of the table of one Output or 3-state cell, and each pin in one pair at most."""
    by_pin = {row.pin: row for row in rows}
    paired = {}
    for row in rows:
        if not row.inv_pin:
            continue
        names = f"the pair of {row.pin} and {row.inv_pin}"
        other = by_pin.get(row.inv_pin)
        if other is None:
            raise ComponentError(f"{path} line {row.line}: {names} has no row for {row.inv_pin}")
        lines = f"{path} lines {row.line} and {other.line}"
        if other is row:
            raise ComponentError(f"{path} line {row.line}: {names} names one pin twice")
        for pin in (row, other):
            if pin.pin in paired:
                first = paired[pin.pin]
                raise ComponentError(f"{lines}: the pin {pin.pin} of {names} is in the pair of {first.pin} and "
                                     f"{first.inv_pin} on line {first.line} too")
        if not (row.signal_pin and other.signal_pin):
            raise ComponentError(f"{lines}: {names} is on {row.model} and {other.model}; a pair is two pins of "
                                 "one Output or 3-state cell")
        if row.cell is not other.cell:
            raise ComponentError(f"{lines}: {names} is on the unlike cells {row.cell.name} and {other.cell.name}; a "
                                 "pair is two pins of one Output or 3-state cell")
        if row.cell.model_type not in PAIR_TYPES:
            raise ComponentError(f"{lines}: {names} is on {row.cell.name}, whose Model_type is "
                                 f"{row.cell.model_type}; [Diff Pin] makes a receiver's pins a differential "
                                 "receiver, which no receiver of sg13g2_io is, so a pair is two pins of one Output or "
                                 "3-state cell")
        paired[row.pin] = paired[other.pin] = row


def _raw_table(path, lines, cell):
    """The header line and the rows of a pin table's lines as (number, line, fields) without blank rows, a reader
    of a row's field by column name, blank where the column is absent, whether a row is of cell, and the columns."""
    rows = [(number, line, fields) for number, (line, fields) in enumerate(zip(lines, csv.reader(lines)), 1)
            if any(field.strip() for field in fields)]
    if not rows:
        raise ComponentError(f"{path}: the pin table is empty")
    (_, header, names), *rows = rows
    columns = {name.strip().lower(): index for index, name in enumerate(names)}

    def field(fields, name):
        index = columns.get(name.lower())
        return fields[index].strip() if index is not None and index < len(fields) else ""

    def of_cell(fields):
        try:
            return kits.cell(field(fields, "cell")) is cell
        except kits.KitError:
            return False

    return header, rows, field, of_cell, columns


def pair_table(path, cell, target):
    """Write to target the pin table path cut down to the first pair on two pins of cell, with the rows of both
    pins and every POWER and GND row as the table writes them, and give target. No other row is read, so the cells
    of the other rows need no model."""
    path = Path(path)
    try:
        lines = path.read_bytes().decode("ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ComponentError(f"{path}: the pin table can't be read: {error}") from None
    header, rows, field, of_cell, _ = _raw_table(path, lines, cell)
    pins = {field(fields, "pin"): (line, fields) for _, line, fields in rows}
    for _, line, fields in rows:
        inv_pin = field(fields, "inv_pin")
        if inv_pin and of_cell(fields) and inv_pin in pins and of_cell(pins[inv_pin][1]):
            chosen = {field(fields, "pin"), inv_pin}
            break
    else:
        raise ComponentError(f"{path}: the pin table has no pair on two pins of {cell.name}")
    kept = [line for _, line, fields in rows
            if field(fields, "pin") in chosen or field(fields, "cell").upper() in SUPPLY_NETS.values()]
    Path(target).write_text("\n".join([header, *kept]) + "\n", encoding="ascii")
    return Path(target)


def pairs(rows):
    """The [Diff Pin] rows of the table's pairs, with vdiff 0 V and tdelay as the table writes it."""
    return [ComponentPair(row.pin, row.inv_pin, VDIFF, row.delay_texts) for row in rows if row.inv_pin]


def _consistent(rows, path):
    pins, signals = {}, {}
    for row in rows:
        if row.pin in pins:
            raise ComponentError(f"{path} line {row.line}: the pin {row.pin} is repeated from line {pins[row.pin]}")
        pins[row.pin] = row.line
        if row.signal_pin:
            if row.signal in signals:
                raise ComponentError(f"{path} line {row.line}: the signal {row.signal} is on the pin of line "
                                     f"{signals[row.signal]} too")
            signals[row.signal] = row.line
    if not signals:
        raise ComponentError(f"{path}: the pin table has no pin of a pad cell")
    nets = {row.signal for row in rows if row.cell in SUPPLY_NETS.values()}
    for net in PAD_BUSES[:2]:
        if net not in nets:
            raise ComponentError(f"{path}: the pin table has no {SUPPLY_NETS[net]} pin on {net}, to which the pads' "
                                 "drivers and clamps return")


@dataclass(frozen=True)
class Pad:
    instance: str
    cell: str


def port_bits(module):
    """Each bit of the module's ports, by its Yosys bit number, named as the port and its index. The index counts
    from the port's offset, and from its far end where the port is declared upto, such as [0:1]."""
    names = {}
    for port, entry in module.get("ports", {}).items():
        bits = entry["bits"]
        offset = entry.get("offset", 0)
        upto = bool(entry.get("upto", 0))
        for position, bit in enumerate(bits):
            if not isinstance(bit, int):
                continue
            index = offset + (len(bits) - 1 - position if upto else position)
            names[bit] = port if len(bits) == 1 and offset == 0 and not upto else f"{port}[{index}]"
    return names


def yosys_netlist(verilog, top, kit):
    """The JSON netlist of the chip's top module, flattened, as Yosys reads the chip over the kit's Verilog."""
    program = shutil.which("yosys")
    if program is None:
        raise ComponentError("yosys not found on PATH; it reads the chip's Verilog")
    verilog = Path(verilog)
    if not verilog.is_file():
        raise ComponentError(f"{verilog}: no such Verilog file")
    if not kit.verilog.is_file():
        raise ComponentError(f"the kit's Verilog {kit.verilog} is missing")
    if not MODULE.fullmatch(top):
        raise ComponentError(f"the top module {top!r} is no plain Verilog name")
    with tempfile.TemporaryDirectory(prefix="inbisfit-yosys-", dir=YOSYS_TMPDIR) as folder:
        output = Path(folder) / "chip.json"
        script = (f'read_verilog -lib "{kit.verilog}"; read_verilog "{verilog.resolve()}"; '
                  f'hierarchy -check -top {top}; flatten; write_json "{output}"')
        # Give Yosys TMPDIR=/tmp, because its abc pass hangs under a long TMPDIR.
        done = subprocess.run([program, "-q", "-p", script], capture_output=True, text=True, cwd=folder,
                              env={**os.environ, "TMPDIR": YOSYS_TMPDIR})
        said = (done.stdout + done.stderr).strip().splitlines()
        if done.returncode != 0:
            errors = [line.strip() for line in said if "ERROR" in line] or said[-1:] or ["no message"]
            raise ComponentError(f"{verilog}: Yosys refuses it: {errors[0]}")
        try:
            netlist = json.loads(output.read_text())
        except (OSError, ValueError) as error:
            raise ComponentError(f"{verilog}: Yosys wrote no JSON netlist that reads: {error}") from None
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise ComponentError(f"{verilog}: Yosys gives no module {top}")
    return module


def chip_pads(module, verilog, kit=None):
    """The signal pads of a chip by the port bit on their pad pin, and the instances of each supply net's pads."""
    bits = port_bits(module)
    pads, supplies = {}, {net: [] for net in SUPPLY_NETS}
    for instance, entry in sorted(module.get("cells", {}).items()):
        kind = entry.get("type", "")
        if not kind.startswith(PAD_PREFIX):
            continue
        if kind in kits.SUPPLY_PADS:
            supplies[kits.SUPPLY_PADS[kind][0]].append(instance)
            continue
        pad_cell(kind, kit, f"{verilog}: the pad instance {instance}")
        connected = entry.get("connections", {}).get(PAD_PIN, [])
        name = bits.get(connected[0]) if len(connected) == 1 else None
        if name is None:
            raise ComponentError(f"{verilog}: the pad instance {instance} ({kind}) has its pad pin on no bit of a "
                                 "top-level port")
        if name in pads:
            raise ComponentError(f"{verilog}: the pad instances {pads[name].instance} and {instance} are both on "
                                 f"{name}")
        pads[name] = Pad(instance, kind)
    return pads, supplies


def match_chip(rows, pads, supplies, path, verilog):
    """Every signal pin on the pad of its signal with the same cell, every pad with a pin, and as many pins on
    each supply net as the chip has pads on it."""
    reached = set()
    for row in rows:
        if not row.signal_pin:
            continue
        pad = pads.get(row.signal)
        if pad is None:
            raise ComponentError(f"{path} line {row.line}: the pin {row.pin}'s signal {row.signal} reaches no pad "
                                 f"of {verilog}")
        if kits.cell(pad.cell) is not row.cell:
            raise ComponentError(f"{path} line {row.line}: the pin {row.pin} names {row.cell.name}, but the pad of "
                                 f"{row.signal} in {verilog} is {pad.instance}, a {pad.cell}")
        reached.add(row.signal)
    for name, pad in pads.items():
        if name not in reached:
            raise ComponentError(f"{verilog}: the pad instance {pad.instance} ({pad.cell}) on {name} has no pin in "
                                 f"{path}")
    for net, instances in supplies.items():
        pins = [row.pin for row in rows if row.cell in SUPPLY_NETS.values() and row.signal == net]
        if len(pins) != len(instances):
            pads_said = ", ".join(instances) or "none"
            raise ComponentError(f"{verilog} has {len(instances)} {net} pads ({pads_said}) and {path} "
                                 f"{len(pins)} {net} pins ({', '.join(pins) or 'none'})")


def package(rows):
    """R_pkg, L_pkg and C_pkg as the mean, the least and the greatest over the signal pins."""
    found = {}
    for index, name in enumerate(write.PACKAGE):
        values = [row.values[index] for row in rows if row.signal_pin]
        found[name] = (math.fsum(values) / len(values), min(values), max(values))
    return found


def package_table(path, cell, target):
    """Write to target the pin table path cut down to the row with the largest L_pin, the first of equals, the
    first row of cell, the row that either of them pairs with and every POWER and GND row, as the table writes them,
    and give target. The other rows are not read, so their cells need no model."""
    path = Path(path)
    try:
        lines = path.read_bytes().decode("ascii").splitlines()
    except FileNotFoundError:
        raise ComponentError(f"{path}: no such pin table") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ComponentError(f"{path}: the pin table can't be read: {error}") from None
    header, rows, field, of_cell, columns = _raw_table(path, lines, cell)
    missing = [name for name in ("pin", "cell", "L_pin") if name.lower() not in columns]
    if missing:
        raise ComponentError(f"{path}: the pin table has no column {', '.join(missing)}")
    largest, inductance = None, -math.inf
    for number, line, fields in rows:
        value = number_value(field(fields, "L_pin"))
        if value is None or not math.isfinite(value):
            raise ComponentError(f"{path} line {number}: L_pin {field(fields, 'L_pin')!r} is no finite number")
        if value > inductance:
            largest, inductance = number, value
    first = next((number for number, line, fields in rows if of_cell(fields)), None)
    if first is None:
        raise ComponentError(f"{path}: the pin table has no pin of {cell.name}")
    chosen = {largest, first}
    partners = {field(fields, "inv_pin") for number, line, fields in rows
                if number in chosen and field(fields, "inv_pin")}
    kept = [line for number, line, fields in rows
            if number in chosen or field(fields, "pin") in partners
            or field(fields, "cell").upper() in SUPPLY_NETS.values()]
    Path(target).write_text("\n".join([header, *kept]) + "\n", encoding="ascii")
    return Path(target)


def mapping(rows):
    """The [Pin Mapping] buses of each pin: the pads' to iovss and iovdd, each supply pin's to its own net."""
    found = []
    for row in rows:
        if row.signal_pin:
            buses = PAD_BUSES
        elif row.cell == "POWER":
            buses = (NO_CONNECT, row.signal)
        elif row.cell == "GND":
            buses = (row.signal, NO_CONNECT)
        else:
            buses = (NO_CONNECT, NO_CONNECT)
        found.append((row.pin, buses))
    return found


def model_text(cell, folder, condition, kit):
    """The text of the model file of a cell: the build's, or the model command's at the user's condition."""
    if condition is None:
        path = Path(folder) / "models" / f"{cell.name.lower()}.ibs"
        if not path.is_file():
            raise ComponentError(f"the build in {folder} has no model of {cell.name}: inbisfit build {cell.name} "
                                 f"--out {folder} writes it")
        return path.read_text(encoding="ascii", errors="replace")
    _, text = request.model_text(cell, folder, condition.supply, condition.temperature, condition.tolerance,
                                 condition.temperatures, condition.clip, kit)
    return text


def merged_notes(notes):
    """The notes of the models, from model name to its paragraphs, each paragraph once: bare where every model
    has it, else after the names of the models that have it. Their package note and maker are left out."""
    order = []
    holders = {}
    for name, paragraphs in notes.items():
        for paragraph in paragraphs:
            if paragraph == builds.PACKAGE_NOTE or paragraph.startswith(builds.MADE_BY):
                continue
            if paragraph not in holders:
                order.append(paragraph)
                holders[paragraph] = []
            if name not in holders[paragraph]:
                holders[paragraph].append(name)
    merged = []
    for paragraph in order:
        names = holders[paragraph]
        if len(names) == len(notes):
            merged.append(paragraph)
        else:
            listed = ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]
            merged.append(f"{listed}: {paragraph}")
    return merged


def command_line(pins, name, manufacturer, verilog, top, condition):
    words = ["inbisfit", "component", Path(pins).name, "--name", name, "--manufacturer", manufacturer]
    if verilog is not None:
        words += ["--verilog", Path(verilog).name, "--top", top]
    if condition is not None:
        cold, hot = condition.temperatures
        words += ["--supply", f"{condition.supply:g}", "--temperature", f"{condition.temperature:g}", "--tolerance",
                  f"{condition.tolerance:g}", "--temperature-range", f"{cold:g}", f"{hot:g}"]
        words += ["--clip"] if condition.clip else []
    return shlex.join(words)


def component_text(pins, name, manufacturer, folder="build", verilog=None, top=None, condition=None, kit=None):
    """The file name and the checked text of a chip's component from its pin table, and its Verilog where given,
    with the models of the build in folder or, at a condition, of its surrogate."""
    if not NAME.fullmatch(name or ""):
        raise ComponentError(f"the component name {name!r} is not a word of letters, digits, _ and -")
    if (verilog is None) != (top is None):
        raise ComponentError("--verilog and --top go together")
    kit = kit or kits.Kit()
    rows = read_pins(pins, kit)
    if verilog is not None:
        pads, supplies = chip_pads(yosys_netlist(verilog, top, kit), verilog, kit)
        match_chip(rows, pads, supplies, pins, verilog)
    cells = list({row.cell.name: row.cell for row in rows if row.signal_pin}.values())
    sources, notes, sections = [], {}, []
    for cell in cells:
        try:
            source, paragraphs, section = read.model_parts(model_text(cell, folder, condition, kit))
        except read.ReadError as error:
            raise ComponentError(f"the model of {cell.name} in {folder} can't be read: {error}") from None
        sources += [source] if source not in sources else []
        notes[cell.name.lower()] = paragraphs
        sections.append(section)
    stem = name if condition is None else request.stem(
        name, request.placements(condition.supply, condition.temperature, condition.tolerance,
                                 condition.temperatures, condition.clip)["typ"].condition)
    package_note = (f"The package values of [Package] and [Pin] are those of the pin table {Path(pins).name}, given "
                    "by the user and not measured. [Package] gives their mean, least and greatest over the pins "
                    "of pad cells as typ, min and max.")
    component = Component(
        name=name, manufacturer=manufacturer, file_name=f"{stem.lower()}.ibs",
        source="; ".join(sources),
        pins=[ComponentPin(row.pin, row.signal, row.model, row.texts) for row in rows],
        package=package(rows), mapping=mapping(rows), models=sections,
        pairs=pairs(rows),
        notes=[package_note, "The pulldown and ground clamp of every pad return to the iovss bus and its pullup and "
                             "power clamp to the iovdd bus. The vdd and vss pins form buses of their own.",
               *([PAIR_NOTE] if any(row.inv_pin for row in rows) else []), *merged_notes(notes),
               builds.MADE_BY + command_line(pins, name, manufacturer, verilog, top, condition)],
        date=datetime.date.today().isoformat(),
        disclaimer="" if condition is None else builds.PREDICTED_DISCLAIMER)
    if len(component.file_name) > write.FILE_NAME_LENGTH:
        raise ComponentError(f"the file name {component.file_name} is over {write.FILE_NAME_LENGTH} characters; "
                             "give a shorter --name")
    try:
        text = write.write_component(component)
    except ValueError as error:
        raise ComponentError(f"the component {name} can't be written: {error}") from None
    messages = check.findings(text, component.file_name)
    if messages:
        raise ComponentError(f"the component {name} fails its checks and was not written: " + "; ".join(messages))
    return component.file_name, text


def write_component(pins, name, manufacturer, folder="build", out=None, verilog=None, top=None, condition=None,
                    kit=None):
    """Write the checked component to out (default folder/components), and give its path and the seconds that
    it took."""
    started = time.perf_counter()
    file_name, text = component_text(pins, name, manufacturer, folder, verilog, top, condition, kit)
    target = prepare_folder(Path(folder) / "components" if out is None else out, "component folder")
    try:
        path = request.store(target / file_name, text)
    except request.RequestError as error:
        raise ComponentError(str(error)) from None
    return path, time.perf_counter() - started
