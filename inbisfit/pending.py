import re
import sys
import tomllib
from pathlib import Path

KEY = re.compile(r"^([\w*-]+):([\w*-]+)(?::(\S+))?$")


class PendingError(ValueError):
    pass


def configuration(path):
    """The [[spec]] rows and bench names of a sign-off configuration and the files that it includes."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    rows = {row["name"]: row for row in data.get("spec", [])}
    benches = {bench["name"] for bench in data.get("bench", [])}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_rows, more_benches = configuration(path.parent.parent / name)
        rows |= more_rows
        benches |= more_benches
    return rows, benches


def problems(rows, benches, text):
    """Lines of the pending list that break the CI rule: no gate whose bench exists may stand on it.

    A stretch row gates nothing and may stand with its measured figure. An item that is no row of the
    specification may stand only with a reason that starts with 'tool:', because signoff fails such a row.
    """
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        match = KEY.match(words[0])
        if not match or len(words) < 2 or not words[1].strip():
            found.append(f"line {number}: not a key and a reason: {line}")
            continue
        check, item, reason = match.group(2), match.group(3), words[1].strip()
        if check != "spec" or item is None or "*" in item:
            continue
        if item not in rows:
            if not reason.startswith("tool:"):
                found.append(f"line {number}: {item} is no row of the specification and its reason is no 'tool:'")
            continue
        bench = rows[item]["figure"].split(".", 1)[0]
        if bench in benches and not rows[item].get("stretch"):
            found.append(f"line {number}: {item} stands on the list, but its bench {bench} exists")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m inbisfit.pending CONFIGURATION PENDING", file=sys.stderr)
        return 2
    rows, benches = configuration(argv[0])
    found = problems(rows, benches, Path(argv[1]).read_text())
    for problem in found:
        print(f"{argv[1]}: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    raise SystemExit(main())
