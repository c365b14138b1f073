import math
import textwrap
from pathlib import Path

import numpy as np

from .parse import FORBIDDEN, NAMES, PARAMETERS
from .tables import COLUMNS, Component, ModelData

IBIS_VERSION = "5.0"
LINE_LENGTH = 80
SIGNIFICANT_DIGITS = 6
IV_ROWS = 100
WAVEFORM_ROWS = 1000
TOLERANCE = 1e-3
# Choose rows against 99% of the tolerance, so that the rounding of the written digits never uses up the rest.
SELECTION_SHARE = 0.99
PIN_NAME_LENGTH = 5
NAME_LENGTH = 40
PIN_VALUE_LENGTH = 9
BUS_LABEL_LENGTH = 15
PACKAGE = ("R_pkg", "L_pkg", "C_pkg")
MAPPING_HEADINGS = ("pulldown_ref", "pullup_ref", "gnd_clamp_ref", "power_clamp_ref")
DIFF_HEADINGS = ("inv_pin", "vdiff", "tdelay_typ", "tdelay_min", "tdelay_max")
FILE_NAME_LENGTH = 40
MODEL_TYPES = ("Output", "3-state", "I/O", "Input", "Terminator")
# the column attributes that each keyword or subparameter is written from
ATTRIBUTES = {"pulldown": ("pulldown",), "pullup": ("pullup",), "ramp": ("ramp_rise", "ramp_fall"),
              "rising waveform": ("rising",), "falling waveform": ("falling",), "vinl": ("vinl",), "vinh": ("vinh",)}
RESERVED_MODELS = ("POWER", "GND", "NC")
IV_KEYWORDS = (
    ("[Pulldown]", "pulldown"),
    ("[Pullup]", "pullup"),
    ("[GND Clamp]", "gnd_clamp"),
    ("[POWER Clamp]", "power_clamp"),
)
DISCLAIMER = (
    "This model is simulated from the open kit netlist with ngspice. It is provided as is and carries no "
    "warranty of any kind."
)
SUFFIXES = {12: "T", 9: "G", 3: "k", 0: "", -3: "m", -6: "u", -9: "n", -12: "p", -15: "f"}
TEXT_INDENT = " " * 9


def format_number(value):
    """Write a number with an IBIS scale suffix and SIGNIFICANT_DIGITS digits, never with M or meg."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} in an IBIS file")
    if value == 0:
        return "0"
    mantissa, exponent = f"{value:.{SIGNIFICANT_DIGITS - 1}e}".split("e")
    exponent = int(exponent)
    sign = "-" if mantissa.startswith("-") else ""
    digits = mantissa.lstrip("-").replace(".", "")
    # Write 1e6 to 1e9 in k, because IBIS reads M as milli and SPICE reads meg as mega.
    scale = 3 * math.floor(exponent / 3)
    if scale == 6:
        scale = 3
    if scale not in SUFFIXES:
        return f"{sign}{digits[0]}.{digits[1:]}".rstrip("0").rstrip(".") + f"e{exponent}"
    point = exponent - scale + 1
    whole, fraction = digits[:point], digits[point:].rstrip("0")
    return sign + whole + ("." + fraction if fraction else "") + SUFFIXES[scale]


def written(values):
    """The values that format_number writes, as floats."""
    return np.array([float(f"{value:.{SIGNIFICANT_DIGITS - 1}e}") for value in np.ravel(values)])


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


def shared_rows(curves, scales, limit, keep=(), what="table"):
    """Choose one abscissa for several curves so that each interpolates back within its tolerance.

    curves is a list of (x, y) pairs that all start and end at the same x, and scales gives the quantity that
    TOLERANCE is a share of for each curve. Returns the written abscissa and the written values of each curve.
    """
    start, end = curves[0][0][0], curves[0][0][-1]
    for x, _ in curves[1:]:
        if not (same(x[0], start) and same(x[-1], end)):
            raise ValueError(
                f"the columns of {what} span {start:g} to {end:g} and {x[0]:g} to {x[-1]:g}; they must span the same"
            )
    inside = [point for point in keep if start < point < end]
    candidates = np.unique(written(np.concatenate([x for x, _ in curves] + [np.array(inside, dtype=float)])))
    candidates = candidates[(candidates >= written([start])[0]) & (candidates <= written([end])[0])]
    values = [written(np.interp(candidates, x, y)) for x, y in curves]
    tolerances = [SELECTION_SHARE * TOLERANCE * scale for scale in scales]
    chosen = {0, candidates.size - 1} | {int(np.searchsorted(candidates, point)) for point in written(inside)}
    while True:
        if len(chosen) > limit:
            raise ValueError(f"{what} needs more than {limit} rows to stay within {TOLERANCE:.1%}")
        rows = np.array(sorted(chosen))
        worst, worst_x = 1.0, None
        for (x, y), value, tolerance in zip(curves, values, tolerances):
            error = np.abs(np.interp(x, candidates[rows], value[rows]) - y)
            share = np.divide(error, tolerance, out=np.where(error > 0, np.inf, 0.0), where=tolerance > 0)
            index = int(np.argmax(share))
            if share[index] > worst:
                worst, worst_x = share[index], x[index]
        if worst_x is None:
            return candidates[rows], [value[rows] for value in values]
        index = int(np.argmin(np.abs(candidates - worst_x)))
        if index in chosen:
            raise ValueError(f"{what} cannot stay within {TOLERANCE:.1%} at {worst_x:g} with "
                             f"{SIGNIFICANT_DIGITS} significant digits")
        chosen.add(index)


def check_text_field(text, what):
    if not text.isascii() or any(not character.isprintable() for character in text):
        raise ValueError(f"{what} must be printable 7-bit ASCII: {text!r}")
    if "|" in text:
        raise ValueError(f"{what} must not contain the comment character |: {text!r}")


def wrap(text, initial, subsequent):
    """Wrap text within LINE_LENGTH at spaces only. A word that opens with [ stays on the line of the word before
    it, because the peer reader takes a line whose first word opens with [ for a keyword."""
    glued = text.replace(" [", "\0[")
    return [line.replace("\0", " ") for line in textwrap.wrap(glued, LINE_LENGTH, initial_indent=initial,
                                                              subsequent_indent=subsequent, break_on_hyphens=False)]


def wrapped(keyword, text):
    check_text_field(text, keyword)
    return wrap(text, f"{keyword} ".ljust(len(TEXT_INDENT)), TEXT_INDENT)


def notes_lines(notes):
    lines = ["[Notes]"]
    for note in notes:
        check_text_field(note, "[Notes]")
        if note.startswith("["):
            raise ValueError(f"a note must not open with [, which reads as a keyword: {note!r}")
        lines += wrap(note, TEXT_INDENT, TEXT_INDENT + "  ")
    return lines


def row(*cells):
    first, *rest = cells
    return f"{first:<20}" + "".join(" " + f"{cell:>12}" for cell in rest)


def optional_number(value):
    return "NA" if value is None else format_number(value)


def header_lines(model):
    if len(model.file_name) > FILE_NAME_LENGTH:
        raise ValueError(f"the file name {model.file_name} is over {FILE_NAME_LENGTH} characters")
    lines = [
        f"[IBIS Ver]      {IBIS_VERSION}",
        f"[File Name]     {model.file_name}",
        f"[File Rev]      {model.file_rev}",
    ]
    check_text_field(model.file_rev, "[File Rev]")
    if model.date:
        check_text_field(model.date, "[Date]")
        lines.append(f"[Date]          {model.date}")
    if model.source:
        lines += wrapped("[Source]", model.source)
    if model.notes:
        lines += notes_lines(model.notes)
    lines += wrapped("[Disclaimer]", model.disclaimer or DISCLAIMER)
    return lines


def component_lines(model):
    check_text_field(model.cell, "[Component]")
    check_text_field(model.manufacturer, "[Manufacturer]")
    lines = [
        "",
        f"[Component]     {model.cell}",
        f"[Manufacturer]  {model.manufacturer}",
        "[Package]",
        "| package parasitics are not modelled yet",
        row("| variable", "typ", "min", "max"),
    ]
    lines += [row(name, "0", "0", "0") for name in ("R_pkg", "L_pkg", "C_pkg")]
    lines.append("[Pin]  signal_name          model_name")
    if not any(model_name == model.name for _, _, model_name in model.pins):
        raise ValueError(f"no [Pin] row uses the model {model.name}")
    for pin, signal, model_name in model.pins:
        for text in (pin, signal, model_name):
            check_text_field(text, "[Pin]")
            if not text or any(character.isspace() for character in text):
                raise ValueError(f"a [Pin] entry must be one word: {text!r}")
        if len(pin) > PIN_NAME_LENGTH:
            raise ValueError(f"the pin name {pin} is over {PIN_NAME_LENGTH} characters")
        if len(signal) > NAME_LENGTH or len(model_name) > NAME_LENGTH:
            raise ValueError(f"the [Pin] row {pin} has a signal or model name over {NAME_LENGTH} characters")
        if model_name != model.name and model_name not in RESERVED_MODELS:
            raise ValueError(f"the [Pin] row {pin} names {model_name}, which is no model of this file")
        lines.append(f"{pin:<6} {signal:<20} {model_name}")
    return lines


def model_lines(model, columns):
    typ = columns["typ"]
    if model.model_type not in MODEL_TYPES:
        raise ValueError(f"the model type must be one of {', '.join(MODEL_TYPES)}, not {model.model_type}")
    if typ.c_comp is None:
        raise ValueError("the typ column has no C_comp")
    lines = ["", f"[Model]         {model.name}", f"Model_type      {model.model_type}"]
    if model.model_type in ("3-state", "I/O"):
        lines.append("Enable          Active-High")
    if model.model_type in ("Input", "I/O"):
        if typ.vinl is None or typ.vinh is None:
            raise ValueError(f"an {model.model_type} model needs Vinl and Vinh in the typ column")
        lines += [f"Vinl = {format_number(typ.vinl)}", f"Vinh = {format_number(typ.vinh)}"]
    lines += [
        row("| variable", "typ", "min", "max"),
        row("C_comp", *(optional_number(columns[name].c_comp) for name in COLUMNS)),
        "",
        row("[Voltage Range]", *(format_number(columns[name].condition.iovdd) for name in COLUMNS)),
        row("[Temperature Range]", *(format_number(columns[name].condition.temperature) for name in COLUMNS)),
    ]
    if model.model_type in ("Input", "I/O"):
        lines += spec_lines(columns)
    return lines


def spec_lines(columns):
    for name in COLUMNS:
        vinl, vinh = columns[name].vinl, columns[name].vinh
        if vinl is not None and vinh is not None and written([vinl])[0] >= written([vinh])[0]:
            raise ValueError(f"Vinl {vinl:g} V is not below Vinh {vinh:g} V in the {name} column")
    return [
        "",
        "[Model Spec]",
        row("| variable", "typ", "min", "max"),
        row("Vinl", *(optional_number(columns[name].vinl) for name in COLUMNS)),
        row("Vinh", *(optional_number(columns[name].vinh) for name in COLUMNS)),
    ]


def iv_lines(columns):
    lines = []
    for keyword, attribute in IV_KEYWORDS:
        if getattr(columns["typ"], attribute) is None:
            continue
        present = [name for name in COLUMNS if getattr(columns[name], attribute) is not None]
        tables = [getattr(columns[name], attribute) for name in present]
        voltage, currents = shared_rows(
            [(table.voltage, table.current) for table in tables],
            [np.max(np.abs(table.current)) for table in tables],
            IV_ROWS,
            keep=(0.0,),
            what=keyword,
        )
        by_column = dict(zip(present, currents))
        lines += ["", keyword, row("| voltage", "I(typ)", "I(min)", "I(max)")]
        for index, value in enumerate(voltage):
            cells = [format_number(by_column[name][index]) if name in by_column else "NA" for name in COLUMNS]
            lines.append(row(format_number(value), *cells))
    return lines


def ramp_text(ramp):
    return "NA" if ramp is None else f"{format_number(ramp.dv)}/{format_number(ramp.dt)}"


def ramp_lines(columns):
    typ = columns["typ"]
    drives = typ.pulldown is not None or typ.pullup is not None
    if typ.ramp_rise is None and typ.ramp_fall is None:
        if drives:
            raise ValueError("a model with [Pulldown] or [Pullup] needs [Ramp] in the typ column")
        return []
    if typ.ramp_rise is None or typ.ramp_fall is None:
        raise ValueError("the typ column needs both a rising and a falling ramp")
    ramps = [columns[name].ramp_rise for name in COLUMNS] + [columns[name].ramp_fall for name in COLUMNS]
    loads = {ramp.r_load for ramp in ramps if ramp is not None}
    if len(loads) != 1:
        raise ValueError(f"the ramps must share one R_load, not {sorted(loads)}")
    return [
        "",
        "[Ramp]",
        row("| variable", "typ", "min", "max"),
        row("dV/dt_r", *(ramp_text(columns[name].ramp_rise) for name in COLUMNS)),
        row("dV/dt_f", *(ramp_text(columns[name].ramp_fall) for name in COLUMNS)),
        f"R_load = {format_number(loads.pop())}",
    ]


def waveform_lines(columns):
    lines = []
    for keyword, attribute in (("[Rising Waveform]", "rising"), ("[Falling Waveform]", "falling")):
        for index, typ in enumerate(getattr(columns["typ"], attribute)):
            what = f"{keyword} {index + 1}"
            waves = {
                name: getattr(columns[name], attribute)[index]
                for name in COLUMNS
                if index < len(getattr(columns[name], attribute))
            }
            if any(not same(wave.r_fixture, typ.r_fixture) for wave in waves.values()):
                raise ValueError(f"the columns of {what} have different R_fixture values")
            present = list(waves)
            time, voltages = shared_rows(
                [(waves[name].time, waves[name].voltage) for name in present],
                [np.ptp(waves[name].voltage) for name in present],
                WAVEFORM_ROWS,
                what=what,
            )
            by_column = dict(zip(present, voltages))
            lines += [
                "",
                keyword,
                f"R_fixture = {format_number(typ.r_fixture)}",
                f"V_fixture = {format_number(typ.v_fixture)}",
            ]
            for name in ("min", "max"):
                if name in waves:
                    lines.append(f"V_fixture_{name} = {format_number(waves[name].v_fixture)}")
            lines.append(row("| time", "V(typ)", "V(min)", "V(max)"))
            for position, value in enumerate(time):
                cells = [format_number(by_column[name][position]) if name in by_column else "NA" for name in COLUMNS]
                lines.append(row(format_number(value), *cells))
    return lines


def forbidden_contents(model, columns):
    for key in FORBIDDEN.get(model.model_type, ()):
        for name in COLUMNS:
            if any(getattr(columns[name], attribute) not in (None, []) for attribute in ATTRIBUTES[key]):
                raise ValueError(f"the {name} column of a {model.model_type} model holds "
                                 f"{NAMES.get(key) or PARAMETERS[key]}, which a {model.model_type} has not")


def model_section(model: ModelData):
    """The lines of one [Model], from its keyword to the end of its last table."""
    missing = [name for name in COLUMNS if name not in model.columns]
    if missing:
        raise ValueError(f"the model lacks the {', '.join(missing)} column")
    columns = model.columns
    forbidden_contents(model, columns)
    return model_lines(model, columns) + iv_lines(columns) + ramp_lines(columns) + waveform_lines(columns)


def finished(lines):
    """The text of a file's lines with [End], each line within LINE_LENGTH."""
    lines = lines + ["", "[End]"]
    long = [line for line in lines if len(line) > LINE_LENGTH]
    if long:
        raise ValueError(f"a line is over {LINE_LENGTH} characters: {long[0]}")
    return "\n".join(lines) + "\n"


def write_model(model: ModelData) -> str:
    return finished(header_lines(model) + component_lines(model) + model_section(model))


def columns_text(rows):
    """Rows of words in columns, each as wide as its widest word, one space apart."""
    widths = [max(len(words[index]) for words in rows if index < len(words)) for index in range(max(map(len, rows)))]
    return [" ".join(word.ljust(width) for word, width in zip(words, widths)).rstrip() for words in rows]


def word(text, what, length):
    check_text_field(text, what)
    if not text or any(character.isspace() for character in text):
        raise ValueError(f"a {what} entry must be one word: {text!r}")
    if len(text) > length:
        raise ValueError(f"the {what} entry {text} is over {length} characters")
    return text


def pad_ring_lines(component: Component):
    """[Component], [Manufacturer], [Package], [Pin] with R_pin, L_pin and C_pin, [Pin Mapping] and, where the chip
    has pairs, [Diff Pin]."""
    for text, what in ((component.name, "[Component]"), (component.manufacturer, "[Manufacturer]")):
        check_text_field(text, what)
        if not text or len(text) > NAME_LENGTH:
            raise ValueError(f"{what} must be 1 to {NAME_LENGTH} characters: {text!r}")
    lines = ["", f"[Component]     {component.name}", f"[Manufacturer]  {component.manufacturer}", "[Package]",
             row("| variable", "typ", "min", "max")]
    for name in PACKAGE:
        typ, low, high = component.package[name]
        if not low <= typ <= high:
            raise ValueError(f"{name} has typ {typ:g} outside min {low:g} and max {high:g}")
        lines.append(row(name, *(format_number(value) for value in (typ, low, high))))
    rows = [["[Pin]", "signal_name", "model_name", "R_pin", "L_pin", "C_pin"]]
    for pin in component.pins:
        rows.append([word(pin.name, "[Pin] pin", PIN_NAME_LENGTH), word(pin.signal, "[Pin] signal", NAME_LENGTH),
                     word(pin.model, "[Pin] model", NAME_LENGTH),
                     *(word(value, f"[Pin] {name}", PIN_VALUE_LENGTH)
                       for value, name in zip(pin.values, ("R_pin", "L_pin", "C_pin")))])
    mapping = [["[Pin Mapping]", *MAPPING_HEADINGS]]
    for pin, buses in component.mapping:
        mapping.append([word(pin, "[Pin Mapping] pin", PIN_NAME_LENGTH),
                        *(word(bus, "[Pin Mapping] bus", BUS_LABEL_LENGTH) for bus in buses)])
    lines += columns_text(rows) + [""] + columns_text(mapping)
    if component.pairs:
        pairs = [["[Diff Pin]", *DIFF_HEADINGS]]
        for pair in component.pairs:
            pairs.append([word(pair.pin, "[Diff Pin] pin", PIN_NAME_LENGTH),
                          word(pair.inv_pin, "[Diff Pin] inv_pin", PIN_NAME_LENGTH),
                          word(pair.vdiff, "[Diff Pin] vdiff", PIN_VALUE_LENGTH),
                          *(word(delay, f"[Diff Pin] {name}", PIN_VALUE_LENGTH)
                            for delay, name in zip(pair.delays, DIFF_HEADINGS[2:]))])
        lines += [""] + columns_text(pairs)
    return lines


def write_component(component: Component) -> str:
    lines = header_lines(component) + pad_ring_lines(component)
    for section in component.models:
        lines += section
    return finished(lines)


def write_file(model: ModelData, folder) -> Path:
    path = Path(folder) / model.file_name
    path.write_text(write_model(model), encoding="ascii", newline="\n")
    return path
