import re

from ..tables import COLUMNS, IVTable

SCALE = {"T": 1e12, "G": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([TGkmunpf]?)[a-zA-Z]*$")
TABLES = {"pulldown": "pulldown", "pullup": "pullup", "gnd clamp": "gnd_clamp", "power clamp": "power_clamp"}


class ReadError(ValueError):
    pass


def number(text):
    """A number with an IBIS scale suffix; trailing unit letters are ignored, as IBIS allows."""
    match = NUMBER.match(text)
    if not match or text.lower().startswith("meg") or re.search(r"\d(meg|M)", text):
        raise ReadError(f"not an IBIS number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_model(text):
    """The I-V tables, voltage and temperature ranges and C_comp of the one [Model] of a file, by column."""
    model = {"tables": {}, "voltage_range": None, "temperature_range": None, "c_comp": None}
    keyword = None
    rows = {}
    for number_of_line, raw in enumerate(text.splitlines(), 1):
        line = raw.split("|", 1)[0].strip()
        if not line:
            continue
        try:
            if line.startswith("["):
                keyword = line[1:line.index("]")].strip().lower()
                rest = line[line.index("]") + 1:].split()
                if keyword in TABLES:
                    rows[TABLES[keyword]] = []
                elif keyword in ("voltage range", "temperature range"):
                    model[keyword.replace(" ", "_")] = dict(zip(COLUMNS, map(number, rest)))
                continue
            words = line.split()
            if words[0].lower() == "c_comp" and keyword == "model":
                model["c_comp"] = dict(zip(COLUMNS, map(number, words[1:4])))
            elif keyword in TABLES:
                if len(words) != 4:
                    raise ReadError(f"a table row needs 4 columns, found {len(words)}")
                rows[TABLES[keyword]].append([number(word) for word in words])
        except (ReadError, ValueError, IndexError) as error:
            raise ReadError(f"line {number_of_line}: {error}") from None
    for name, table in rows.items():
        model["tables"][name] = {
            column: IVTable([row[0] for row in table], [row[index + 1] for row in table])
            for index, column in enumerate(COLUMNS)
        }
    for key in ("voltage_range", "temperature_range", "c_comp"):
        if not model[key] or len(model[key]) != 3:
            raise ReadError(f"the file has no complete {key.replace('_', ' ')}")
    return model
