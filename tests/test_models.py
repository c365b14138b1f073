from pathlib import Path

import pytest

from inbisfit.ibis import check, read

MODELS = sorted((Path(__file__).resolve().parents[1] / "models").glob("*.ibs"))


def test_there_are_sample_models():
    assert MODELS


@pytest.mark.parametrize("path", MODELS, ids=lambda path: path.name)
def test_sample_model_passes_both_readers(path):
    text = path.read_text()
    assert check.check_text(text, path.name) == []
    assert check.peer_messages(text) == []
    assert "Made by: inbisfit build" in text


def test_reader_takes_the_checker_numbers():
    text = MODELS[0].read_text()
    model = read.read_model(text)
    assert set(model["tables"]) == {"pulldown", "pullup", "gnd_clamp", "power_clamp"}
    assert model["voltage_range"] == {"typ": 3.3, "min": 3.0, "max": 3.6}


def test_reader_fails_on_na_garbled_and_empty():
    text = MODELS[0].read_text()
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
