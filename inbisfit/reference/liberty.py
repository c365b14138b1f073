import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
PROCESS_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast"}
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    """A Liberty group with its arguments, its simple and complex attributes in file order, and its groups."""

    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    line: int = 0

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, argument):
        found = [group for group in self.children(kind) if group.arguments == [argument]]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({', '.join(self.arguments)}) at line {self.line} has {len(found)} "
                               f"{kind} groups named {argument}")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} ({', '.join(self.arguments)}) at line {self.line} has no {name}")
        return self.attributes[name]

    def number(self, name):
        value = self.attribute(name)
        try:
            return float(value)
        except ValueError:
            raise LibertyError(f"{name} of {self.kind} at line {self.line} is {value}, not a number") from None


def _tokens(text):
    line = 1
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"line {line}: cannot read {text[position:match.start()][:20]!r}")
        word = match.group()
        position = match.end()
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            yield word, line
        line += word.count("\n")
    if position != len(text):
        raise LibertyError(f"line {line}: cannot read {text[position:][:20]!r}")


def _unquoted(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text):
    """The top group of a Liberty file. A statement that is not a group, a simple attribute or a complex attribute,
    or braces that do not balance, fail with the line."""
    tokens = list(_tokens(text))
    stack = []
    top = None
    index = 0

    def expect(word):
        nonlocal index
        if index >= len(tokens) or tokens[index][0] != word:
            found = tokens[index] if index < len(tokens) else ("the end of the file", tokens[-1][1] if tokens else 1)
            raise LibertyError(f"line {found[1]}: expected {word!r}, found {found[0]!r}")
        index += 1

    while index < len(tokens):
        word, line = tokens[index]
        if word == "}":
            if not stack:
                raise LibertyError(f"line {line}: a closing brace without a group")
            index += 1
            stack.pop()
            continue
        if word in "(){}:;,":
            raise LibertyError(f"line {line}: a statement starts with {word!r}")
        index += 1
        if index < len(tokens) and tokens[index][0] == ":":
            index += 1
            if index >= len(tokens) or tokens[index][0] in "(){}:;,":
                raise LibertyError(f"line {line}: {word} has no value")
            value = _unquoted(tokens[index][0])
            index += 1
            # End a simple attribute at its semicolon, or at the end of its line as the kit's dummy library does.
            ended = index < len(tokens) and tokens[index][1] > tokens[index - 1][1] + tokens[index - 1][0].count("\n")
            if not ended:
                expect(";")
            if not stack:
                raise LibertyError(f"line {line}: attribute {word} outside a group")
            stack[-1].attributes[word] = value
            continue
        expect("(")
        arguments = []
        while index < len(tokens) and tokens[index][0] != ")":
            if tokens[index][0] != ",":
                arguments.append(_unquoted(tokens[index][0]))
            index += 1
        expect(")")
        if index < len(tokens) and tokens[index][0] == "{":
            index += 1
            group = Group(word, arguments, line=line)
            if stack:
                stack[-1].groups.append(group)
            elif top is None:
                top = group
            else:
                raise LibertyError(f"line {line}: a second top group {word}")
            stack.append(group)
            continue
        if index < len(tokens) and tokens[index][0] == ";":
            index += 1
        if not stack:
            raise LibertyError(f"line {line}: attribute {word} outside a group")
        stack[-1].complex.setdefault(word, []).append(arguments)
    if stack:
        raise LibertyError(f"the group {stack[-1].kind} opened at line {stack[-1].line} is not closed")
    if top is None or top.kind != "library":
        raise LibertyError("the file holds no library group")
    return top


def _numbers(text, what):
    try:
        values = [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what} holds {text!r}, not numbers") from None
    if not values:
        raise LibertyError(f"{what} is empty")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{what} holds {text!r}, not finite numbers")
    return values


@dataclass(frozen=True)
class Table:
    """A two-dimensional lookup table with its index variables, values[i][j] at index_1[i] and index_2[j]."""

    variables: tuple
    index_1: tuple
    index_2: tuple
    values: tuple

    def at(self, **where):
        """Bilinear interpolation at the two variables given by name. A point outside the table's grid fails,
        because the kit's table says nothing there."""
        if set(where) != set(self.variables):
            raise LibertyError(f"the table is indexed by {', '.join(self.variables)}, not {', '.join(where)}")
        weights = []
        for name, index in zip(self.variables, (self.index_1, self.index_2)):
            value = where[name]
            axis = np.array(index)
            if not (axis[0] <= value <= axis[-1]) or not np.isfinite(value):
                raise LibertyError(f"{name} {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
            lower = min(int(np.searchsorted(axis, value, side="right")) - 1, axis.size - 2) if axis.size > 1 else 0
            share = (value - axis[lower]) / (axis[lower + 1] - axis[lower]) if axis.size > 1 else 0.0
            weights.append((lower, share, axis.size))
        (row, row_share, rows), (column, column_share, columns) = weights
        values = np.array(self.values)
        result = 0.0
        for i, row_weight in ((row, 1 - row_share), (min(row + 1, rows - 1), row_share)):
            for j, column_weight in ((column, 1 - column_share), (min(column + 1, columns - 1), column_share)):
                result += row_weight * column_weight * values[i, j]
        return float(result)


def table(group, templates):
    """The Table of a timing table group such as cell_rise, with its indices taken from the group or else from its
    lu_table_template."""
    what = f"{group.kind} at line {group.line}"
    if len(group.arguments) != 1 or group.arguments[0] not in templates:
        raise LibertyError(f"{what} names no known template")
    template = templates[group.arguments[0]]
    variables = (template.attribute("variable_1"), template.attribute("variable_2"))
    indices = []
    for name in ("index_1", "index_2"):
        found = group.complex.get(name) or template.complex.get(name)
        if not found or len(found[-1]) != 1:
            raise LibertyError(f"{what} has no {name}")
        axis = _numbers(found[-1][0], f"{name} of {what}")
        if any(after <= before for before, after in zip(axis, axis[1:])):
            raise LibertyError(f"{name} of {what} does not rise")
        indices.append(tuple(axis))
    rows = group.complex.get("values")
    if not rows or len(rows) != 1:
        raise LibertyError(f"{what} has no values")
    values = [tuple(_numbers(row, f"values of {what}")) for row in rows[0]]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise LibertyError(f"the values of {what} are not {len(indices[0])} rows of {len(indices[1])}")
    return Table(variables, indices[0], indices[1], tuple(values))


@dataclass
class Library:
    path: Path
    top: Group

    @property
    def name(self):
        return self.top.arguments[0]

    def voltage(self, supply):
        for arguments in self.top.complex.get("voltage_map", []):
            if len(arguments) == 2 and arguments[0] == supply:
                return float(arguments[1])
        raise LibertyError(f"{self.path.name} maps no voltage to {supply}")

    def templates(self):
        return {group.arguments[0]: group for group in self.top.children("lu_table_template")}

    def delays(self, cell, output="pad", related="c2p"):
        """The cell_rise and cell_fall tables of the cell's positive unate combinational arc from related to output,
        as rising and falling."""
        pin = self.top.child("cell", cell).child("pin", output)
        arcs = [timing for timing in pin.children("timing")
                if timing.attributes.get("related_pin") == related
                and timing.attributes.get("timing_type", "combinational") == "combinational"]
        if len(arcs) != 1:
            raise LibertyError(f"{self.path.name}: {cell} has {len(arcs)} combinational arcs from {related} to "
                               f"{output}")
        # pair cell_rise with a rising input
        sense = arcs[0].attributes.get("timing_sense")
        if sense != "positive_unate":
            raise LibertyError(f"{self.path.name}: the arc of {cell} from {related} is {sense}, not positive_unate")
        templates = self.templates()
        found = {}
        for edge, kind in (("rising", "cell_rise"), ("falling", "cell_fall")):
            groups = arcs[0].children(kind)
            if len(groups) != 1:
                raise LibertyError(f"{self.path.name}: the arc of {cell} from {related} has {len(groups)} {kind}")
            found[edge] = table(groups[0], templates)
        return found

    def threshold(self, name):
        """One of the library's thresholds in %, such as slew_lower_threshold_pct_rise."""
        return self.top.number(name)

    def unit(self, name):
        return self.top.attributes.get(name) or next(
            (",".join(arguments) for arguments in self.top.complex.get(name, [])), None)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    try:
        return Library(path, parse(text))
    except LibertyError as error:
        raise LibertyError(f"{path.name}: {error}") from None


def library_for(folder, condition):
    """The kit's Liberty file at a condition: the one whose name holds the process corner's word (typ, slow, fast)
    and whose vdd, iovdd, nominal voltage and nominal temperature are the condition's. Exactly one must match."""
    word = PROCESS_WORDS.get(condition.process)
    if word is None:
        raise LibertyError(f"no Liberty process word for corner {condition.process}")
    matches = []
    paths = sorted(Path(folder).glob("*.lib"))
    if not paths:
        raise LibertyError(f"no Liberty file in {folder}")
    for path in paths:
        library = read(path)
        try:
            found = (library.voltage("vdd"), library.voltage("iovdd"), library.top.number("nom_voltage"),
                     library.top.number("nom_temperature"))
        except LibertyError:
            continue
        wanted = (condition.vdd, condition.iovdd, condition.vdd, condition.temperature)
        if word in library.name.split("_") and all(abs(a - b) < 1e-6 for a, b in zip(found, wanted)):
            matches.append(library)
    if len(matches) != 1:
        raise LibertyError(f"{len(matches)} Liberty files in {folder} match {condition.label()}: "
                           f"{', '.join(library.path.name for library in matches) or 'none'}")
    return matches[0]
