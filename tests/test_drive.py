from pathlib import Path

import pytest

from inbisfit import kit as kits
from inbisfit.ibis import read
from inbisfit.reference import drive
from inbisfit.reference.drive import DocumentError
from inbisfit.verify import agreement

MODELS = Path(__file__).resolve().parents[1] / "models"
DRIVERS = [cell for cell in kits.CELLS.values() if cell.output]
TABLE = ('<h1 id="Sink-current">Sink current</h1><table><thead><tr><th></th><th><em>NOM</em></th>'
         '<th><em>SLOW</em></th></tr></thead><tbody><tr><td><em>pad</em></td><td>12.5 mA</td><td>7.5 mA</td></tr>'
         '</tbody></table>')
SOURCE = TABLE.replace("Sink-current", "Source-current").replace("12.5 mA", "11.0 mA").replace("7.5 mA", "6.5 mA")


def test_a_table_of_the_document_form():
    assert drive.table(TABLE, "Sink-current") == {"pad": {"NOM": pytest.approx(12.5e-3), "SLOW": pytest.approx(7.5e-3)}}


def test_each_kind_from_its_own_heading(tmp_path):
    for text in (TABLE + SOURCE, SOURCE + TABLE):
        (tmp_path / "document.html").write_text(text)
        tables = drive.read(tmp_path / "document.html")
        assert drive.current(tables, "sink", "pad", "NOM") == pytest.approx(12.5e-3)
        assert drive.current(tables, "source", "pad", "SLOW") == pytest.approx(6.5e-3)


@pytest.mark.parametrize("old, new, message", [
    ("12.5 mA", "12.5 A", "not a current in mA"),
    ("12.5 mA", "", "not a current in mA"),
    ("12.5 mA", "-12.5 mA", "not a current in mA"),
    ("<td>7.5 mA</td>", "", "has 2 cells for 3 headings"),
    ("<th><em>SLOW</em></th>", "<th><em>NOM</em></th>", "distinct conditions"),
    ("<em>pad</em>", "", "names no cell"),
    ("</table>", "", "no table follows"),
])
def test_a_garbled_table_fails(old, new, message):
    assert old in TABLE
    with pytest.raises(DocumentError, match=message):
        drive.table(TABLE.replace(old, new, 1), "Sink-current")


def test_a_missing_heading_or_file_fails(tmp_path):
    with pytest.raises(DocumentError, match="0 headings"):
        drive.table("<html></html>", "Sink-current")
    with pytest.raises(DocumentError, match="2 headings"):
        drive.table(TABLE + TABLE, "Sink-current")
    with pytest.raises(DocumentError, match="cannot read"):
        drive.read(tmp_path / "missing.html")
    (tmp_path / "half.html").write_text(TABLE)
    with pytest.raises(DocumentError, match="Source-current"):
        drive.read(tmp_path / "half.html")


def test_a_condition_or_cell_the_document_lacks_fails():
    tables = {"sink": drive.table(TABLE, "Sink-current")}
    assert drive.current(tables, "sink", "pad", "SLOW") == pytest.approx(7.5e-3)
    for kind, cell, condition in (("sink", "pad", "FAST"), ("sink", "other", "NOM"), ("source", "pad", "NOM")):
        with pytest.raises(DocumentError, match="gives no"):
            drive.current(tables, kind, cell, condition)


def test_the_document_conditions_follow_the_drive_order_of_the_columns(kit):
    tables = drive.read(kit.document)
    for cell in DRIVERS:
        for kind in ("sink", "source"):
            low, typical, high = (drive.current(tables, kind, cell.name, agreement.DOCUMENT_CONDITIONS[column])
                                  for column in ("min", "typ", "max"))
            assert 0 < low < typical < high


@pytest.mark.parametrize("cell", DRIVERS, ids=lambda cell: cell.short)
def test_typ_drive_currents_against_the_kit_document(kit, cell):
    tables = drive.read(kit.document)
    model = read.read_model((MODELS / f"{cell.name.lower()}.ibs").read_text())
    written = agreement.currents(model, "typ")
    for kind in ("sink", "source"):
        document = drive.current(tables, kind, cell.name, "NOM")
        print(f"{cell.name}: {kind} current {written[kind] * 1e3:.3f} mA, document NOM {document * 1e3:g} mA")
        assert written[kind] == pytest.approx(document, rel=0.05)
