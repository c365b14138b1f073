import dataclasses

import numpy as np
import pytest

from inbisfit.ibis.check import FORMAT_RULES, peer_messages
from inbisfit.ibis.parse import read_text
from inbisfit.ibis.tables import Column, Condition, IVTable, ModelData, Ramp, Waveform
from inbisfit.ibis.write import format_number, write_file, write_model

SPAN = 3.6
CONDITIONS = {
    "typ": (Condition("tt", 3.3, 1.2, 25.0), 1.0),
    "min": (Condition("ss", 3.0, 1.08, 125.0), 0.8),
    "max": (Condition("ff", 3.6, 1.32, -40.0), 1.25),
}
IV_ATTRIBUTES = {"pulldown": "pulldown", "pullup": "pullup", "gnd clamp": "gnd_clamp", "power clamp": "power_clamp"}
PULLDOWN_END = 0.016


def edge(time, vcc, strength, level, swing, delay):
    return level + swing / (1 + np.exp(-(time - delay) * strength / 0.15e-9))


def column(condition, strength, points):
    vcc = condition.iovdd
    drive = np.linspace(-SPAN, 2 * SPAN, points)
    shape = np.tanh(drive / (0.9 / strength)) + 0.05 * drive
    pulldown = PULLDOWN_END * shape / shape[-1] * strength
    pullup = -0.9 * PULLDOWN_END * np.tanh(drive / (1.1 / strength)) * strength
    gnd = np.linspace(-SPAN, SPAN, points // 2)
    power = np.linspace(-SPAN, 0, points // 3)
    time = np.linspace(0, 8e-9, 1601 + int(100 * strength))
    low, high = vcc * 0.15 / strength, vcc * (1 - 0.15 / strength)
    return Column(
        condition=condition,
        pulldown=IVTable(drive, pulldown),
        pullup=IVTable(drive, pullup),
        gnd_clamp=IVTable(gnd, -0.05 * strength * np.logaddexp(0, -(gnd + 0.7) / 0.04) * 0.04),
        power_clamp=IVTable(power, 0.04 * strength * np.logaddexp(0, -(power + 0.7) / 0.05) * 0.05),
        rising=[
            Waveform(time, edge(time, vcc, strength, 0.0, high * 0.5, 1.5e-9), 50.0, 0.0),
            Waveform(time, edge(time, vcc, strength, low + vcc * 0.4, high - low - vcc * 0.4, 1.6e-9), 50.0, vcc),
        ],
        falling=[
            Waveform(time, edge(time, vcc, -strength, 0.0, high * 0.5, 1.5e-9), 50.0, 0.0),
            Waveform(time, edge(time, vcc, -strength, vcc * 0.5, vcc * 0.5, 1.7e-9), 50.0, vcc),
        ],
        ramp_rise=Ramp(0.6 * vcc, 0.35e-9 / strength),
        ramp_fall=Ramp(0.6 * vcc, 0.4e-9 / strength),
        c_comp=2.5e-12 * strength,
        vinl=0.35 * vcc * strength,
        vinh=0.62 * vcc / strength,
    )


def format_messages(text, file_name):
    # The synthetic columns are shaped for the writer and don't agree with each other physically, so only
    # the format rules apply. test_models runs every rule on the written sample models.
    ibis, messages = read_text(text)
    for rule in FORMAT_RULES:
        messages += rule(ibis, file_name)
    return messages


def model_data(model_type="I/O", points=217, columns=None):
    if columns is None:
        columns = {name: column(condition, strength, points) for name, (condition, strength) in CONDITIONS.items()}
    if model_type in ("Input", "Terminator"):
        for item in columns.values():
            item.pulldown = item.pullup = item.ramp_rise = item.ramp_fall = None
            item.rising, item.falling = [], []
    if model_type == "Terminator":
        for item in columns.values():
            item.vinl = item.vinh = None
    return ModelData(
        cell="sg13g2_IOPadOut16mA",
        model_type=model_type,
        columns=columns,
        pins=[("1", "pad", "sg13g2_iopadout16ma"), ("2", "iovdd", "POWER"), ("3", "iovss", "GND")],
        source="ngspice simulation of the sg13g2_io netlist of the ihp-sg13g2 kit, " * 3,
        notes=["The typ column is tt at 3.3 V and 25 C, the min column ss at 3.0 V and 125 C, and the max "
               "column ff at 3.6 V and -40 C.", "Synthetic curves for the writer tests."],
        date="test date",
    )


@pytest.mark.parametrize("model_type", ["Output", "3-state", "I/O", "Input", "Terminator"])
def test_written_file_passes_both_readers(model_type):
    model = model_data(model_type)
    text = write_model(model)
    assert format_messages(text, model.file_name) == []
    assert peer_messages(text) == []


def test_values_differ_between_columns():
    model = model_data()
    ibis, _ = read_text(write_model(model))
    rows = ibis.models[0].tables["pulldown"].rows
    assert all(len({*row.values[1:]}) == 3 for row in rows if row.values[0] != 0)


def check_interpolation(points, own_x, own_y, scale):
    x = np.array([point[0] for point in points])
    y = np.array([point[1] for point in points])
    error = np.abs(np.interp(own_x, x, y) - own_y)
    assert error.max() <= 1e-3 * scale


def test_tables_interpolate_back_within_tolerance():
    model = model_data(points=613)
    ibis, messages = read_text(write_model(model))
    assert messages == []
    written = ibis.models[0]
    for key, attribute in IV_ATTRIBUTES.items():
        table = written.tables[key]
        assert 2 <= len(table.rows) <= 100
        assert any(row.values[0] == 0 for row in table.rows)
        for position, name in enumerate(("typ", "min", "max"), start=1):
            own = getattr(model.columns[name], attribute)
            points = [(row.values[0], row.values[position]) for row in table.rows]
            check_interpolation(points, own.voltage, own.current, np.max(np.abs(own.current)))
    waveforms = [table for table in written.waveforms]
    own_waveforms = [wave for name in ("rising", "falling") for wave in zip(
        *(getattr(model.columns[column_name], name) for column_name in ("typ", "min", "max")))]
    assert len(waveforms) == len(own_waveforms) == 4
    for table, waves in zip(waveforms, own_waveforms):
        assert len(table.rows) <= 1000
        assert table.fixtures["V_fixture"] == waves[0].v_fixture
        assert table.fixtures["V_fixture_min"] == waves[1].v_fixture
        assert table.fixtures["V_fixture_max"] == waves[2].v_fixture
        for position, wave in enumerate(waves, start=1):
            points = [(row.values[0], row.values[position]) for row in table.rows]
            check_interpolation(points, wave.time, wave.voltage, np.ptp(wave.voltage))


def test_sixteen_milliamps_reads_back():
    from pyibisami.ibis.parser import parse_ibis_file

    model = model_data("Output")
    text = write_model(model)
    pulldown = text[text.index("[Pulldown]"): text.index("[Pullup]")].strip().split("\n")
    assert pulldown[-1].split()[:2] == ["7.2", "16m"]
    status, result = parse_ibis_file(text)
    assert status == "Success!"
    curve = result["models"]["sg13g2_iopadout16ma"].iv_data.curves["pulldown"]
    assert curve.v[-1] == pytest.approx(7.2)
    assert curve.i_typ[-1] == pytest.approx(PULLDOWN_END, rel=1e-9)
    ibis, _ = read_text(text)
    assert ibis.models[0].tables["pulldown"].rows[-1].values[1] == pytest.approx(PULLDOWN_END, rel=1e-9)


@pytest.mark.parametrize(
    "value, text",
    [
        (0.0, "0"),
        (0.016, "16m"),
        (16.0, "16"),
        (1.6e-5, "16u"),
        (-3.6, "-3.6"),
        (0.41e-9, "410p"),
        (1.5e7, "15000k"),
        (2.2e9, "2.2G"),
        (1.2345678e-18, "1.23457e-18"),
        (999.9999, "1k"),
        (-0.000999999, "-999.999u"),
    ],
)
def test_number_format(value, text):
    assert format_number(value) == text


def test_numbers_read_back_with_six_digits():
    generator = np.random.default_rng(7)
    values = generator.choice([-1, 1], 400) * 10.0 ** generator.uniform(-17, 13, 400)
    rows = "\n".join(f"{format_number(index)} {format_number(value)} NA NA" for index, value in enumerate(values))
    assert "M" not in rows and "meg" not in rows
    ibis, _ = read_text(
        "[IBIS Ver] 5.0\n[Component] x\n[Model] x\n[Voltage Range] 1 1 1\n[Pulldown]\n" + rows + "\n[End]\n"
    )
    read = np.array([row.values[1] for row in ibis.models[0].tables["pulldown"].rows])
    assert np.allclose(read, values, rtol=5e-6, atol=0)


def test_mismatched_iv_ranges_raise():
    model = model_data()
    short = model.columns["min"].pulldown
    model.columns["min"].pulldown = IVTable(short.voltage * 3.0 / 3.6, short.current)
    with pytest.raises(ValueError, match="span"):
        write_model(model)


def test_mismatched_waveform_ends_raise():
    model = model_data()
    wave = model.columns["max"].rising[1]
    model.columns["max"].rising[1] = dataclasses.replace(wave, time=wave.time * 1.1)
    with pytest.raises(ValueError, match="span"):
        write_model(model)


def test_too_many_rows_raise():
    model = model_data()
    noise = np.random.default_rng(3).normal(0.0, 1e-3, 600)
    voltage = np.linspace(-SPAN, 2 * SPAN, 600)
    for name in ("typ", "min", "max"):
        model.columns[name].gnd_clamp = IVTable(np.linspace(-SPAN, SPAN, 600), noise)
    model.columns["typ"].pulldown = IVTable(voltage, noise)
    with pytest.raises(ValueError, match="more than 100 rows"):
        write_model(model)


def test_missing_min_column_is_na():
    model = model_data()
    model.columns["min"].gnd_clamp = None
    model.columns["max"].c_comp = None
    text = write_model(model)
    assert format_messages(text, model.file_name) == []
    assert peer_messages(text) == []
    ibis, _ = read_text(text)
    assert all(row.values[2] is None and row.values[3] is not None for row in ibis.models[0].tables["gnd clamp"].rows)
    assert "C_comp" in text and text.split("C_comp", 1)[1].split("\n")[0].split()[-1] == "NA"


@pytest.mark.parametrize("model_type, written", [
    ("Input", True), ("I/O", True), ("Output", False), ("3-state", False), ("Terminator", False),
])
def test_model_spec_for_receivers(model_type, written):
    model = model_data(model_type)
    model.columns["min"].vinl = None
    text = write_model(model)
    assert ("[Model Spec]" in text) == written
    spec = read_text(text)[0].models[0].spec
    if written:
        assert text.index("[Temperature Range]") < text.index("[Model Spec]") < text.index("[GND Clamp]")
        typ, low, high = (model.columns[name] for name in ("typ", "min", "max"))
        assert spec["vinl"][1] is None
        assert [spec["vinl"][0], spec["vinl"][2]] == pytest.approx([typ.vinl, high.vinl], rel=5e-6)
        assert spec["vinh"][:3] == pytest.approx([typ.vinh, low.vinh, high.vinh], rel=5e-6)
    else:
        assert spec == {}


def test_terminator_holds_clamps_and_c_comp_only():
    text = write_model(model_data("Terminator"))
    model = read_text(text)[0].models[0]
    assert model.model_type == "Terminator"
    assert set(model.tables) == {"gnd clamp", "power clamp"}
    assert model.ramp is None and model.waveforms == [] and model.spec == {}
    assert set(model.parameters) == {"model_type", "c_comp"}


@pytest.mark.parametrize("column_name", ["typ", "max"])
@pytest.mark.parametrize("attribute, keyword", [
    ("pulldown", "Pulldown"), ("pullup", "Pullup"), ("ramp_rise", "Ramp"), ("ramp_fall", "Ramp"),
    ("rising", "Rising Waveform"), ("falling", "Falling Waveform"), ("vinl", "Vinl"), ("vinh", "Vinh"),
])
def test_terminator_with_a_driver_or_a_threshold_is_refused(column_name, attribute, keyword):
    full = model_data("I/O")
    model = model_data("Terminator")
    setattr(model.columns[column_name], attribute, getattr(full.columns[column_name], attribute))
    with pytest.raises(ValueError, match=rf"the {column_name} column of a Terminator model holds \[?{keyword}"):
        write_model(model)


@pytest.mark.parametrize("offset, fails", [(0.01, True), (0.0, True), (-0.01, False)])
def test_model_spec_vinl_not_below_vinh(offset, fails):
    model = model_data("Input")
    model.columns["min"].vinl = model.columns["min"].vinh + offset
    if fails:
        with pytest.raises(ValueError, match="not below Vinh .* min column"):
            write_model(model)
    else:
        assert format_messages(write_model(model), model.file_name) == []


@pytest.mark.parametrize("length, fails", [(41, True), (40, False)])
def test_signal_name_length(length, fails):
    signal = "s" * length
    model = model_data()
    model.pins = model.pins + [("4", signal, "GND")]
    if fails:
        with pytest.raises(ValueError, match="over 40"):
            write_model(model)
    else:
        text = write_model(model)
        assert f"4      {signal} GND" in text
        assert format_messages(text, model.file_name) == []


@pytest.mark.parametrize("length, fails", [(6, True), (5, False)])
def test_pin_name_length(length, fails):
    pin = "p" * length
    model = model_data()
    model.pins = model.pins + [(pin, "spare", "GND")]
    if fails:
        with pytest.raises(ValueError, match="over 5"):
            write_model(model)
    else:
        assert format_messages(write_model(model), model.file_name) == []


@pytest.mark.parametrize("length, fails", [(37, True), (36, False)])
def test_model_name_length(length, fails):
    # The file is named after the model, and [File Name] allows 40 characters with ".ibs".
    name = "sg13g2_iopadtriout16ma".ljust(length, "x")
    model = dataclasses.replace(model_data(), cell=name, pins=[("1", "pad", name)])
    if fails:
        with pytest.raises(ValueError, match="over 40"):
            write_model(model)
    else:
        assert f"[Model]         {name}" in write_model(model)


def test_write_file_uses_the_file_name(tmp_path):
    model = model_data("Output")
    path = write_file(model, tmp_path)
    assert path == tmp_path / "sg13g2_iopadout16ma.ibs"
    assert path.read_bytes().decode("ascii") == write_model(model)


# A plain wrap within 80 columns puts [Unreleased] and [Model Spec] first on a line of their own.
BRACKET_SOURCE = "inbisfit 0.1.0 from the surrogate of ngspice-45 runs of ihp-sg13g2 [Unreleased] - 2024-10-14"
BRACKET_NOTE = "x" * 63 + " abc [Model Spec] gives them for each column."


@pytest.mark.parametrize("field, value", [("source", BRACKET_SOURCE), ("notes", [BRACKET_NOTE])])
def test_no_wrapped_line_opens_with_a_bracket_and_both_readers_pass(field, value):
    model = dataclasses.replace(model_data(), **{field: value})
    text = write_model(model)
    assert "ihp-sg13g2" in text
    assert not [line for line in text.splitlines() if line.startswith(" ") and line.lstrip().startswith("[")]
    assert format_messages(text, model.file_name) == []
    assert peer_messages(text) == []


def test_note_that_opens_with_a_bracket_is_refused():
    with pytest.raises(ValueError, match="must not open with"):
        write_model(dataclasses.replace(model_data(), notes=["[Model Spec] gives them."]))
