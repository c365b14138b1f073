import html
import re
from pathlib import Path

HEADINGS = {"sink": "Sink-current", "source": "Source-current"}
CURRENT = re.compile(r"([0-9]+(?:\.[0-9]+)?) mA")


class DocumentError(ValueError):
    pass


def _text(cell):
    return html.unescape(re.sub(r"<[^>]+>", "", cell)).strip()


def table(text, heading):
    """The table under one heading of the kit's drive strength document, as cell name to condition name to A."""
    anchor = f'id="{heading}"'
    if text.count(anchor) != 1:
        raise DocumentError(f"the document has {text.count(anchor)} headings {heading}")
    start = text.index(anchor)
    opening = text.find("<table>", start)
    closing = text.find("</table>", start)
    if opening < 0 or closing < opening:
        raise DocumentError(f"no table follows the heading {heading}")
    body = text[opening:closing]
    header = [_text(cell) for cell in re.findall(r"<th>(.*?)</th>", body, re.S)]
    if len(header) < 2 or header[0] or len(set(header)) != len(header):
        raise DocumentError(f"the table under {heading} has no heading of distinct conditions")
    rows = re.findall(r"<tr>(.*?)</tr>", body, re.S)[1:]
    if not rows:
        raise DocumentError(f"the table under {heading} has no rows")
    found = {}
    for row in rows:
        cells = [_text(cell) for cell in re.findall(r"<td>(.*?)</td>", row, re.S)]
        if len(cells) != len(header):
            raise DocumentError(f"a row of {heading} has {len(cells)} cells for {len(header)} headings")
        if not cells[0] or cells[0] in found:
            raise DocumentError(f"a row of {heading} names no cell, or a cell twice: {cells[0]!r}")
        values = {}
        for condition, value in zip(header[1:], cells[1:]):
            match = CURRENT.fullmatch(value)
            if not match:
                raise DocumentError(f"{value!r} for {cells[0]} at {condition} under {heading} is not a current in mA")
            values[condition] = float(match.group(1)) * 1e-3
        found[cells[0]] = values
    return found


def read(path):
    """The sink and source tables of the drive strength document, as kind to cell to condition to A."""
    try:
        text = Path(path).read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise DocumentError(f"cannot read the drive strength document {path}: {error}") from None
    try:
        return {kind: table(text, heading) for kind, heading in HEADINGS.items()}
    except DocumentError as error:
        raise DocumentError(f"{Path(path).name}: {error}") from None


def current(tables, kind, cell, condition):
    try:
        return tables[kind][cell][condition]
    except KeyError:
        raise DocumentError(f"the drive strength document gives no {kind} current of {cell} at {condition}") from None
