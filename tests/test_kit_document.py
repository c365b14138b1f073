import html
import re
from pathlib import Path

import pytest

from inbisfit import kit as kits
from inbisfit.ibis import read

MODELS = Path(__file__).resolve().parents[1] / "models"
DRIVERS = [cell for cell in kits.CELLS.values() if cell.output]


def document_table(text, heading):
    """The table under a heading of the kit's drive strength document, as cell name to condition to mA."""
    start = text.index(f'id="{heading}"')
    body = text[start:text.index("</table>", start)]
    header = [html.unescape(re.sub("<[^>]+>", "", cell)).strip() for cell in re.findall(r"<th>(.*?)</th>", body)]
    table = {}
    for row in re.findall(r"<tr>(.*?)</tr>", body, re.S)[1:]:
        cells = [html.unescape(re.sub("<[^>]+>", "", cell)).strip() for cell in re.findall(r"<td>(.*?)</td>", row)]
        if len(cells) != len(header):
            raise ValueError(f"a row of {heading} has {len(cells)} cells for {len(header)} headings")
        values = {}
        for name, cell in zip(header[1:], cells[1:]):
            match = re.fullmatch(r"([0-9.]+) mA", cell)
            if not match:
                raise ValueError(f"{cell} in {heading} is not a current in mA")
            values[name] = float(match.group(1))
        table[cells[0]] = values
    return table


def test_document_parser_fails_on_a_garbled_table():
    garbled = '<h1 id="Sink-current"></h1><table><tr><th></th><th>NOM</th></tr><tr><td>x</td><td>16 A</td></tr></table>'
    with pytest.raises(ValueError):
        document_table(garbled, "Sink-current")
    with pytest.raises(ValueError):
        document_table("<html></html>", "Sink-current")


@pytest.mark.parametrize("cell", DRIVERS, ids=lambda cell: cell.short)
def test_typ_pulldown_at_vcc_against_the_kit_document(cell):
    kit = kits.Kit()
    sink = document_table(kit.document.read_text(), "Sink-current")[cell.name]["NOM"] * 1e-3
    model = read.read_model((MODELS / f"{cell.name.lower()}.ibs").read_text())
    vcc = model["voltage_range"]["typ"]
    written = model["tables"]["pulldown"]["typ"].at(vcc)
    print(f"{cell.name}: pulldown at Vcc {written * 1e3:.3f} mA, document NOM sink {sink * 1e3:g} mA")
    assert written == pytest.approx(sink, rel=0.05)
