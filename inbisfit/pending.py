import argparse
import fnmatch
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KEY = re.compile(r"^([\w*-]+):([\w*-]+)(?::(\S+))?$")
PROJECT = "inbisfit"
TOOL = "tool:"
KINDS = ("cell", "stretch", "table", "fault", "study", "release")


@dataclass
class Configuration:
    name: str
    rows: dict = field(default_factory=dict)
    benches: set = field(default_factory=set)


@dataclass
class Row:
    number: int
    key: str
    reason: str

    @property
    def tool(self):
        return self.reason.startswith(TOOL)


def configuration(path):
    """The name, [[spec]] rows and bench names of a sign-off configuration and the files that it includes."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    found = Configuration(data.get("name", path.stem),
                          {row["name"]: row for row in data.get("spec", [])},
                          {bench["name"] for bench in data.get("bench", [])})
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more = configuration(path.parent.parent / name)
        found.rows |= more.rows
        found.benches |= more.benches
    return found


def rows(text):
    """The rows of a pending list, and a problem for each line that is not a key and a reason."""
    found, problems = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if not KEY.match(words[0]) or len(words) < 2 or not words[1].strip():
            problems.append(f"line {number}: not a key and a reason: {line}")
            continue
        found.append(Row(number, words[0], words[1].strip()))
    return found, problems


def problems(config, text):
    """Lines of the pending list that break the project's rules.

    No binding row whose bench exists may stand on the list, because CI must fail when an accuracy
    gate misses. A specification row must name a row of the specification. An item with no row of its
    own is keyed inbisfit:KIND:NAME, which signoff leaves to the project, and signoff can't be at fault
    for such a row, so its reason is no 'tool:'.
    """
    listed, found = rows(text)
    for row in listed:
        owner, check, item = KEY.match(row.key).groups()
        where = f"line {row.number}: {row.key}"
        if owner == PROJECT:
            if item is None or "*" in check + item:
                found.append(f"{where} is not of the form {PROJECT}:KIND:NAME")
            elif check not in KINDS:
                found.append(f"{where} has the kind {check}, which is none of {', '.join(KINDS)}")
            elif row.tool:
                found.append(f"{where} is the project's own item, which signoff does not judge, "
                             "so its reason can't start with 'tool:'")
            continue
        if not (fnmatch.fnmatchcase(config.name, owner) or owner.startswith(f"{config.name}-")):
            found.append(f"{where} names neither the configuration {config.name} nor {PROJECT}")
            continue
        if check != "spec" or item is None or "*" in item:
            continue
        if item not in config.rows:
            found.append(f"{where} names no row of the specification. An item with no row of its own "
                         f"is keyed {PROJECT}:KIND:NAME")
            continue
        spec = config.rows[item]
        bench = spec["figure"].split(".", 1)[0]
        if bench in config.benches and not spec.get("stretch"):
            found.append(f"{where} stands on the list, but its bench {bench} exists")
    return found


def listing(text):
    """The pending list for reading, with the 'tool:' rows apart from the rest."""
    listed, _ = rows(text)
    tool = [row for row in listed if row.tool]
    lines = [f"{row.key}  {row.reason}" for row in listed if not row.tool]
    lines.append(f"'tool:' rows, where signoff itself is wrong or can't serve the design: {len(tool)}")
    lines += [f"{row.key}  {row.reason}" for row in tool]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m inbisfit.pending",
                                     description="check the pending list against the sign-off configuration")
    parser.add_argument("configuration")
    parser.add_argument("pending")
    parser.add_argument("--list", action="store_true", help="print the list, with the 'tool:' rows apart")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as error:
        return 2 if error.code else 0
    try:
        config = configuration(arguments.configuration)
        text = Path(arguments.pending).read_text()
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    found = problems(config, text)
    for problem in found:
        print(f"{arguments.pending}: {problem}", file=sys.stderr)
    if arguments.list:
        print("\n".join(listing(text)))
    return 1 if found else 0


if __name__ == "__main__":
    raise SystemExit(main())
