from pathlib import Path

import pytest

from inbisfit import kit as kits
from inbisfit.ibis import check, read

MODELS = sorted((Path(__file__).resolve().parents[1] / "models").glob("*.ibs"))
OUTPUT = MODELS[0].parent / "sg13g2_iopadout16ma.ibs"
RECEIVERS = [path for path in MODELS if "[Model Spec]" in path.read_text()]


def test_there_are_sample_models():
    assert MODELS


@pytest.mark.parametrize("path", MODELS, ids=lambda path: path.name)
def test_sample_model_passes_both_readers(path):
    text = path.read_text()
    assert check.check_text(text, path.name) == []
    assert check.peer_messages(text) == []
    assert "Made by: inbisfit build" in text


def test_every_cell_has_a_sample_model():
    assert {path.stem for path in MODELS} == {name.lower() for name in kits.CELLS}


def test_reader_takes_the_checker_numbers():
    text = OUTPUT.read_text()
    model = read.read_model(text)
    assert set(model["tables"]) == {"pulldown", "pullup", "gnd_clamp", "power_clamp"}
    assert model["voltage_range"] == {"typ": 3.3, "min": 3.0, "max": 3.6}


@pytest.mark.parametrize("path", RECEIVERS, ids=lambda path: path.name)
def test_reader_takes_the_thresholds_of_each_column(path):
    model = read.read_model(path.read_text())
    for column in ("typ", "min", "max"):
        assert 0 < model["thresholds"]["vinl"][column] < model["thresholds"]["vinh"][column]
        assert model["thresholds"]["vinh"][column] < model["voltage_range"][column]


def test_reader_fails_without_the_thresholds_of_a_receiver():
    text = RECEIVERS[0].read_text()
    lines = [line for line in text.splitlines() if not line.startswith("Vinh ")]
    with pytest.raises(read.ReadError, match="Vinh"):
        read.read_model("\n".join(lines))


def test_reader_fails_on_na_garbled_and_empty():
    text = OUTPUT.read_text()
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("[Pulldown]")) + 2
    words = lines[index].split()
    lines[index] = f"{words[0]} {words[1]} NA {words[3]}"
    with pytest.raises(read.ReadError):
        read.read_model("\n".join(lines))
    lines[index] = f"{words[0]} {words[1]} {words[2]}"
    with pytest.raises(read.ReadError):
        read.read_model("\n".join(lines))
    with pytest.raises(read.ReadError):
        read.read_model("")
    with pytest.raises(read.ReadError):
        read.read_model(text.replace("[Voltage Range]", "| [Voltage Range]"))
