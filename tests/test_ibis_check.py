from pathlib import Path

import numpy as np
import pytest

from inbisfit.ibis import physics
from inbisfit.ibis.check import check_file, check_text, peer_messages
from inbisfit.ibis.parse import Message, read_text

CASES = Path(__file__).parent / "cases" / "ibis"
GOOD = (CASES / "good.ibs").read_text(encoding="ascii")
NAME = "good.ibs"
PHYSICAL = {"sign", "zero", "double_count", "load_line", "ramp_rate", "order"}
PULLDOWN_RULES = ("sign", "zero", "double_count", "load_line", "order")
RAMP_RULES = ("ramp_rate", "order")


def edited(*replacements, text=GOOD):
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def line_of(text, fragment):
    lines = [number for number, line in enumerate(text.split("\n"), start=1) if fragment in line]
    assert len(lines) == 1, fragment
    return lines[0]


def found(text, name=NAME):
    return [(message.rule, message.line) for message in check_text(text, name)]


def format_found(text, name=NAME):
    return [(rule, line) for rule, line in found(text, name) if rule not in PHYSICAL]


def on_line(line, *rules):
    return {(rule, line) for rule in rules}


def table_text(rows):
    return "\n".join(" ".join(str(value) for value in row) for row in rows)


def iv_rows(count, low=-3.6, high=7.2):
    # Keep the slopes of good.ibs between 0 V and 3.3 V, so that its waveforms stay on the load line.
    return [(f"{voltage:.4f}", *(f"{voltage * current / 3.3:.6g}m" for current in (30, 20, 40)))
            for voltage in np.round(np.linspace(low, high, count), 4)]


def with_pulldown(rows):
    start = GOOD.index("-3.6            -40m")
    end = GOOD.index("\n\n[Pullup]")
    return GOOD[:start] + table_text(rows) + GOOD[end:]


def with_rising(rows, text=GOOD):
    start = text.index("0               0         0         0\n500p")
    end = text.index("\n\n[Falling Waveform]")
    return text[:start] + table_text(rows) + text[end:]


def rising_rows(time):
    """The rising waveform of good.ibs, read at the given times."""
    rows = [row.values for row in read_text(GOOD)[0].models[0].waveforms[0].rows]
    columns = [np.interp(time, [row[0] for row in rows], [row[index] for row in rows]) for index in (1, 2, 3)]
    return [(f"{moment * 1e9:.6g}n", *(f"{column[index]:.6g}" for column in columns))
            for index, moment in enumerate(time)]


def test_good_case_passes_both_readers():
    assert check_text(GOOD, NAME) == []
    assert peer_messages(GOOD) == []
    assert check_file(CASES / NAME) == []


def test_message_is_frozen():
    message = Message(3, "ascii", "a tab")
    with pytest.raises(AttributeError):
        message.line = 4


# ascii


@pytest.mark.parametrize("character", ["\t", "\x80", "\u00b5", "\x07", "\x7f"])
def test_ascii_past_limit(character):
    text = edited(("agree with the linear tables", f"agree with the{character}linear tables"))
    assert found(text) == [("ascii", line_of(text, "linear"))]


def test_ascii_at_limit():
    text = edited(("agree with the linear tables", "agree with the~linear tables"))
    assert found(text) == []


# line_length


@pytest.mark.parametrize("length, expected", [(81, [("line_length", 6)]), (80, [])])
def test_line_length(length, expected):
    line = "                agree with the linear tables and the fixtures."
    text = edited((line, line + "x" * (length - len(line))))
    assert line_of(text, "agree with the") == 6
    assert found(text) == expected


# keyword


def test_unknown_keyword():
    text = edited(("[Disclaimer]", "[Disclaimer]    No warranty.\n[Bogus]"))
    assert found(text) == [("keyword", line_of(text, "[Bogus]"))]


def test_missing_required_keyword():
    text = edited(("[File Rev]      1.0\n", ""))
    assert found(text) == [("keyword", 0)]


def test_missing_model_subparameter():
    text = edited(("C_comp          2p        1.5p      NA\n", ""))
    assert found(text) == [("keyword", line_of(text, "[Model]"))]


def test_keyword_out_of_order():
    text = edited(("[File Name]     good.ibs\n[File Rev]      1.0", "[File Rev]      1.0\n[File Name]     good.ibs"))
    assert found(text) == [("keyword", line_of(text, "[File Name]"))]


def test_model_subparameter_out_of_order():
    text = edited(
        ("Model_type      I/O\n", ""),
        ("C_comp          2p        1.5p      NA", "C_comp          2p        1.5p      NA\nModel_type      I/O"),
    )
    assert found(text) == [("keyword", line_of(text, "Model_type"))]


def test_header_keyword_after_component():
    text = edited(
        ("[Date]          case for the checker tests\n", ""),
        ("[Manufacturer]  test", "[Manufacturer]  test\n[Date] x"),
    )
    assert found(text) == [("keyword", line_of(text, "[Date]"))]


def test_repeated_keyword():
    text = edited(("[File Rev]      1.0", "[File Rev]      1.0\n[File Rev]      1.1"))
    assert found(text) == [("keyword", line_of(text, "1.1"))]


def test_unsupported_model_type():
    text = edited(("Model_type      I/O", "Model_type      Open_drain"))
    assert found(text) == [("keyword", line_of(text, "Open_drain"))]


def test_unknown_model_subparameter():
    text = edited(("Vinh = 2.0", "Vinh = 2.0\nVswing = 1.0"))
    assert found(text) == [("keyword", line_of(text, "Vswing"))]


@pytest.mark.parametrize("version, expected", [("4.2", [("keyword", 1)]), ("5.0", [])])
def test_ibis_version(version, expected):
    assert found(edited(("[IBIS Ver]      5.0", f"[IBIS Ver]      {version}"))) == expected


def test_keywords_ignore_case_and_underscores():
    text = edited(("[Voltage Range]", "[voltage_range]"), ("[GND Clamp]", "[Gnd_Clamp]"))
    assert found(text) == []


def test_text_after_end():
    text = GOOD + "stray\n"
    assert found(text) == [("keyword", line_of(text, "stray"))]


# file_name


def test_file_name_differs():
    assert found(GOOD, "other.ibs") == [("file_name", 2)]


def test_file_name_upper_case():
    text = edited(("[File Name]     good.ibs", "[File Name]     Good.ibs"))
    assert found(text, "Good.ibs") == [("file_name", 2)]


@pytest.mark.parametrize("length, expected", [(41, [("file_name", 2)]), (40, [])])
def test_file_name_length(length, expected):
    name = "g" * (length - 4) + ".ibs"
    text = edited(("[File Name]     good.ibs", f"[File Name]     {name}"))
    assert found(text, name) == expected


# columns


def test_short_table_row():
    text = edited(("3.3             30m       20m       40m", "3.3             30m       20m"))
    assert set(found(text)) == on_line(line_of(text, "3.3             30m"), "columns", *PULLDOWN_RULES)


def test_short_voltage_range():
    text = edited(("[Voltage Range]         3.3       3.0       3.6", "[Voltage Range]         3.3       3.0"))
    assert format_found(text) == [("columns", line_of(text, "[Voltage Range]"))]
    assert {rule for rule, _ in found(text)} == {"columns", *PHYSICAL}


@pytest.mark.parametrize("length, expected", [(6, True), (5, False)])
def test_pin_name_length(length, expected):
    pin = "p" * length
    text = edited(("1      pad          buffer", f"{pin} pad          buffer"))
    assert found(text) == ([("columns", line_of(text, pin))] if expected else [])


@pytest.mark.parametrize("length, expected", [(41, True), (40, False)])
def test_signal_name_length(length, expected):
    signal = "s" * length
    text = edited(("1      pad          buffer", f"1      {signal} buffer"))
    assert found(text) == ([("columns", line_of(text, signal))] if expected else [])


@pytest.mark.parametrize("length, expected", [(41, True), (40, False)])
def test_model_name_length(length, expected):
    model = "m" * length
    text = edited(
        ("1      pad          buffer", f"1      pad          {model}"),
        ("[Model]         buffer", f"[Model]         {model}"),
    )
    lines = [line_of(text, "1      pad"), line_of(text, "[Model]")]
    assert found(text) == ([("columns", line) for line in sorted(lines)] if expected else [])


def test_pin_model_not_in_file():
    text = edited(("1      pad          buffer", "1      pad          other"))
    assert found(text) == [("columns", line_of(text, "other"))]


def test_pin_heading_missing():
    text = edited(("[Pin]  signal_name  model_name", "[Pin]"))
    assert found(text) == [("columns", line_of(text, "[Pin]"))]


def test_pin_without_rows():
    text = edited(("1      pad          buffer\n2      iovdd        POWER\n3      iovss        GND\n", ""))
    assert found(text) == [("columns", line_of(text, "[Pin]"))]


def test_ramp_row_short():
    text = edited(("418.605m/900p  NA", "418.605m/900p"))
    assert set(found(text)) == on_line(line_of(text, "dV/dt_f"), "columns", *RAMP_RULES)


# number


@pytest.mark.parametrize("token", ["30meg", "30MEG", "30M", "30x", "3..3", "1e3k"])
def test_number_past_limit(token):
    text = edited(("3.3             30m       20m       40m", f"3.3             {token}       20m       40m"))
    assert set(found(text)) == on_line(line_of(text, token), "number", *PULLDOWN_RULES)


@pytest.mark.parametrize("token, value", [("30m", 30e-3), ("30e-3", 30e-3), ("+.03", 0.03), ("30000u", 30e-3)])
def test_number_at_limit(token, value):
    text = edited(("3.3             30m       20m       40m", f"3.3             {token}       20m       40m"))
    assert found(text) == []
    ibis, _ = read_text(text)
    assert ibis.models[0].tables["pulldown"].rows[2].values[1] == pytest.approx(value, rel=1e-12)


def test_ramp_ratio_without_time():
    text = edited(("dV/dt_r         618.75m/600p", "dV/dt_r         618.75m/0   "))
    assert set(found(text)) == on_line(line_of(text, "dV/dt_r"), "number", *RAMP_RULES)


# na


def test_na_in_typ_column():
    text = edited(("3.3             30m       20m       40m", "3.3             NA        20m       40m"))
    assert set(found(text)) == on_line(line_of(text, "3.3             NA"), "na", *PULLDOWN_RULES)


def test_na_in_voltage_column():
    text = edited(("3.3             30m       20m       40m", "NA              30m       20m       40m"))
    assert set(found(text)) == on_line(line_of(text, "NA              30m"), "na", *PULLDOWN_RULES)


def test_na_where_the_format_gives_none():
    text = edited(("V_fixture = 0\n", "V_fixture = NA\n"))
    assert set(found(text)) == on_line(line_of(text, "V_fixture = NA"), "na", "load_line", "ramp_rate")


def test_na_in_every_row_of_a_column_is_allowed():
    text = edited(
        ("-3.6            -100m     -80m      -120m", "-3.6            -100m     -80m      NA"),
        ("-600m           0         0         0\n3.6", "-600m           0         0         NA\n3.6"),
        ("3.6             0         0         0", "3.6             0         0         NA"),
    )
    assert found(text) == []


# rows


@pytest.mark.parametrize("count, expected", [(101, True), (100, False)])
def test_iv_rows(count, expected):
    text = with_pulldown(iv_rows(count))
    first = line_of(text, "[Pulldown]") + 2
    assert found(text) == ([("rows", first + 100)] if expected else [])


@pytest.mark.parametrize("count, expected", [(1001, True), (1000, False)])
def test_waveform_rows(count, expected):
    text = with_rising(rising_rows(np.linspace(0, 2e-9, count)))
    first = line_of(text, "[Rising Waveform]") + 6
    assert found(text) == ([("rows", first + 1000)] if expected else [])


def test_too_few_rows():
    text = with_pulldown([("-3.6", "1m", "1m", "1m")])
    pulldown = line_of(text, "[Pulldown]")
    assert format_found(text) == [("rows", pulldown), ("range", pulldown + 2)]


# monotonic


def test_voltage_not_rising():
    text = edited((
        "0               0         0         0\n3.3             30m       20m       40m",
        "3.3             30m       20m       40m\n0               0         0         0",
    ))
    assert set(found(text)) == on_line(line_of(text, "[Pulldown]") + 4, "monotonic", *PULLDOWN_RULES)


def test_voltage_repeated():
    text = edited(("3.3             30m       20m       40m", "0               30m       20m       40m"))
    assert set(found(text)) == on_line(line_of(text, "0               30m"), "monotonic", *PULLDOWN_RULES)


def test_time_not_rising():
    text = edited(("2n              1.03125", "1n              1.03125"))
    line = line_of(text, "1n              1.03125   697.674m")
    assert set(found(text)) == on_line(line, "monotonic", "load_line", *RAMP_RULES)


# range


VOLTAGE_RANGES = [
    "3.3       3.0       3.6",
    "3.3       3.6       3.0",
    "3.0       3.3       3.6",
    "3.6       3.3       3.0",
]


def range_found(text, voltage_range):
    # Swapped [Voltage Range] columns move the load line levels and the drive, which the physical rules report.
    return found(text) if voltage_range == VOLTAGE_RANGES[0] else format_found(text)


@pytest.mark.parametrize("voltage_range", VOLTAGE_RANGES)
@pytest.mark.parametrize("start, expected", [("-3.598", True), ("-3.599", False)])
def test_pulldown_start(voltage_range, start, expected):
    text = edited(
        ("[Voltage Range]         3.3       3.0       3.6", f"[Voltage Range]         {voltage_range}"),
        ("-3.6            -40m", f"{start:<16}-40m"),
        ("Vinh = 2.0", "Vinh = 2.9"),
    )
    assert range_found(text, voltage_range) == ([("range", line_of(text, start))] if expected else [])


@pytest.mark.parametrize("voltage_range", VOLTAGE_RANGES)
@pytest.mark.parametrize("end, expected", [("7.198", True), ("7.199", False)])
def test_pullup_end(voltage_range, end, expected):
    text = edited(
        ("[Voltage Range]         3.3       3.0       3.6", f"[Voltage Range]         {voltage_range}"),
        ("7.2             -45m", f"{end:<16}-45m"),
    )
    assert range_found(text, voltage_range) == ([("range", line_of(text, end))] if expected else [])


@pytest.mark.parametrize("end, expected", [("3.598", True), ("3.599", False)])
def test_gnd_clamp_end(end, expected):
    text = edited(("3.6             0         0         0", f"{end:<16}0         0         0"))
    assert found(text) == ([("range", line_of(text, end))] if expected else [])


@pytest.mark.parametrize("end, expected", [("-2m", True), ("-1m", False)])
def test_power_clamp_end(end, expected):
    power = GOOD.index("[POWER Clamp]")
    tail = GOOD[power:].replace("\n0               0         0         0\n", f"\n{end:<16}0         0         0\n", 1)
    text = GOOD[:power] + tail
    assert found(text) == ([("range", line_of(text, f"{end:<16}0"))] if expected else [])


def test_range_uses_the_largest_voltage():
    text = edited(
        ("[Voltage Range]         3.3       3.0       3.6", "[Voltage Range]         3.3       3.9       NA"),
        ("Vinh = 2.0", "Vinh = 2.9"),
    )
    messages = format_found(text)
    assert ("range", line_of(text, "-3.6            -40m")) in messages
    assert {rule for rule, _ in messages} == {"range"}


# input


def test_input_without_vinl():
    text = edited(("Vinl = 1.0\n", ""))
    assert found(text) == [("input", line_of(text, "[Model]"))]


@pytest.mark.parametrize("vinl, expected", [("2.0", True), ("1.999", False)])
def test_vinl_not_below_vinh(vinl, expected):
    text = edited(("Vinl = 1.0", f"Vinl = {vinl}"))
    assert found(text) == ([("input", line_of(text, "Vinh"))] if expected else [])


@pytest.mark.parametrize("vinh, expected", [("3.301", True), ("3.3", False)])
def test_vinh_above_typ_vcc(vinh, expected):
    text = edited(("Vinh = 2.0", f"Vinh = {vinh}"))
    assert found(text) == ([("input", line_of(text, "Vinh"))] if expected else [])


@pytest.mark.parametrize("vinl, expected", [("-1m", True), ("0", False)])
def test_vinl_below_zero(vinl, expected):
    text = edited(("Vinl = 1.0", f"Vinl = {vinl}"))
    assert found(text) == ([("input", line_of(text, "Vinl"))] if expected else [])


def test_output_needs_no_thresholds():
    text = edited(
        ("Model_type      I/O", "Model_type      Output"),
        ("Enable          Active-High\nVinl = 1.0\nVinh = 2.0\n", ""),
    )
    assert found(text) == []


# model spec


TEMPERATURE_RANGE = "[Temperature Range]     25        125       -40"
VINL = "Vinl            1.0       0.9       1.1"
VINH = "Vinh            2.0       1.9       2.1"
SPEC = edited((TEMPERATURE_RANGE, f"{TEMPERATURE_RANGE}\n\n[Model Spec]\n| variable      typ       min       max\n"
                                  f"{VINL}\n{VINH}"))


def spec_edited(*replacements):
    return edited(*replacements, text=SPEC)


def test_model_spec_passes_both_readers():
    assert found(SPEC) == []
    assert peer_messages(SPEC) == []
    spec = read_text(SPEC)[0].models[0].spec
    assert spec == {"vinl": (1.0, 0.9, 1.1, line_of(SPEC, VINL)), "vinh": (2.0, 1.9, 2.1, line_of(SPEC, VINH))}


def test_model_spec_na_and_missing_threshold():
    text = spec_edited(
        (VINL, "Vinl            1.0       NA        1.1"),
        (VINH, "Vinh            2.0       1.9       NA"),
    )
    assert found(text) == []
    assert found(spec_edited((VINH, "Vinh+           2.1       2.0       2.2"))) == []


@pytest.mark.parametrize("old, new, rule", [
    (VINH, f"{VINH}\nVswing          1.0       1.0       1.0", "keyword"),
    (VINH, f"{VINH}\nVinl            1.0       0.8       1.1", "keyword"),
    (VINH, f"{VINH}\n[Model_Spec]", "keyword"),
    (VINL, "Vinl            1.0       0.59M     1.1", "number"),
    (VINL, "Vinl            1.0       590meg    1.1", "number"),
    (VINL, "Vinl            NA        0.9       1.1", "na"),
    (VINL, "Vinl            1.0       0.9", "columns"),
])
def test_model_spec_row_faults(old, new, rule):
    text = spec_edited((old, new))
    assert found(text) == [(rule, line_of(text, new.split("\n")[-1]))]


def test_model_spec_outside_a_model():
    text = edited(("[Model]         buffer", f"[Model Spec]\n{VINL}\n{VINH}\n\n[Model]         buffer"))
    assert found(text) == [("keyword", line_of(text, "[Model Spec]"))]


@pytest.mark.parametrize("vinl, expected", [
    ("1.0       0.9       2.2", True),
    ("1.0       0.9       2.0", False),
    ("1.0       1.95      1.1", True),
    ("1.0       1.85      1.1", False),
    ("1.0       1.9       1.1", True),
])
def test_model_spec_vinl_not_below_vinh(vinl, expected):
    text = spec_edited((VINL, f"Vinl            {vinl}"))
    assert found(text) == ([("input", line_of(text, VINH))] if expected else [])


@pytest.mark.parametrize("old, new, expected", [
    (VINH, "Vinh            2.0       3.001     2.1", True),
    (VINH, "Vinh            2.0       3.0       2.1", False),
    (VINH, "Vinh            2.0       1.9       3.601", True),
    (VINH, "Vinh            2.0       1.9       3.6", False),
    (VINL, "Vinl            1.0       -1m       1.1", True),
    (VINL, "Vinl            1.0       0         1.1", False),
])
def test_model_spec_outside_the_voltage_range(old, new, expected):
    text = spec_edited((old, new))
    assert found(text) == ([("input", line_of(text, new))] if expected else [])


def test_model_spec_without_a_voltage_range_column():
    text = spec_edited(("Range]         3.3       3.0       3.6", "Range]         3.3       NA        3.6"))
    assert {("input", line_of(text, VINL)), ("input", line_of(text, VINH))} <= set(found(text))


@pytest.mark.parametrize("typ, expected", [
    ("1.000006", True),
    ("1.000004", False),
    ("0.999994", True),
    ("0.999996", False),
])
def test_model_spec_typ_against_the_model(typ, expected):
    text = spec_edited((VINL, f"Vinl            {typ:<10}0.9       1.1"))
    assert found(text) == ([("input", line_of(text, typ))] if expected else [])


# ramp


def test_ramp_missing():
    start = GOOD.index("[Ramp]")
    end = GOOD.index("[Rising Waveform]")
    text = GOOD[:start] + GOOD[end:]
    assert found(text) == [("ramp", line_of(text, "[Model]"))]


def test_r_load_missing():
    text = edited(("R_load = 50\n", ""))
    assert found(text) == [("ramp", line_of(text, "[Ramp]"))]


# waveform


@pytest.mark.parametrize("fixture", ["R_fixture = 50\n", "V_fixture = 0\n"])
def test_waveform_fixture_missing(fixture):
    block = "[Rising Waveform]\nR_fixture = 50\nV_fixture = 0\n"
    text = edited((block, block.replace(fixture, "")))
    line = line_of(text, "[Rising Waveform]")
    assert set(found(text)) == on_line(line, "waveform", "load_line", "ramp_rate")


# sign


@pytest.mark.parametrize("current, expected", [("133u", True), ("132u", False)])
def test_sign_of_the_low_state(current, expected):
    # The low state peaks at 132.69 mA at 6.6 V in the typ column, so 0.1% of it is 132.69 uA.
    text = edited((
        "0               0         0         0\n3.3             30m",
        f"-300m           {current:<10}0         0\n0               0         0         0\n3.3             30m",
    ))
    assert found(text) == ([("sign", line_of(text, "[Pulldown]"))] if expected else [])


@pytest.mark.parametrize("current, expected", [("91u", True), ("89u", False)])
def test_sign_of_the_disabled_state(current, expected):
    # The disabled state peaks at 90 mA at -3.3 V and 6.6 V in the typ column, so 0.1% of it is 90 uA.
    text = edited((
        "-600m           0         0         0\n3.6",
        f"-600m           0         0         0\n-300m           {current:<10}0         0\n3.6",
    ))
    assert found(text) == ([("sign", line_of(text, "[GND Clamp]"))] if expected else [])


# zero


@pytest.mark.parametrize("current, expected", [("43u", True), ("42u", False)])
def test_pulldown_through_zero(current, expected):
    # The typ pulldown peaks at 42.69 mA at 6.6 V, so 0.1% of it is 42.69 uA.
    text = edited((
        "0               0         0         0\n3.3             30m",
        f"0               {current:<10}0         0\n3.3             30m",
    ))
    assert found(text) == ([("zero", line_of(text, "[Pulldown]"))] if expected else [])


# double_count


@pytest.mark.parametrize("row, current, verb, expected", [
    ("7.2             45m", "83.2m", "follows", True),
    ("7.2             45m", "83.1m", "follows", False),
    ("7.2             45m", "-23.2m", "mirrors", True),
    ("7.2             45m", "-23.1m", "mirrors", False),
    ("7.2             -45m", "-83.2m", "follows", True),
    ("7.2             -45m", "-83.1m", "follows", False),
])
def test_double_count(row, current, verb, expected):
    # From the rail to 2 Vcc the typ clamp changes by 90 mA, so the driver may change by 45 mA, which it
    # reaches at 7.2 V with 30 mA + 45 mA * 3.9 / 3.3 = 83.18 mA, or 30 mA - 53.18 mA = -23.18 mA.
    text = edited((row, f"7.2             {current}"))
    messages = check_text(text, NAME)
    keyword = "[Pulldown]" if row == "7.2             45m" else "[Pullup]"
    assert [(message.rule, message.line) for message in messages] == (
        [("double_count", line_of(text, keyword))] if expected else [])
    assert all(verb in message.text for message in messages)


# load_line


@pytest.mark.parametrize("end, expected", [("1.0417", True), ("1.0415", False)])
def test_load_line_end(end, expected):
    # The typ high state meets 50 ohm to 0 V at 3.3 V * 50 / (50 + 110) = 1.03125 V, and 1% of the swing is
    # 10.31 mV.
    text = edited(("2n              1.03125", f"2n              {end:<10}"))
    line = line_of(text, f"2n              {end}")
    assert found(text) == ([("load_line", line)] if expected else [])


@pytest.mark.parametrize("start, expected", [("3.3104", True), ("3.3102", False)])
def test_load_line_start(start, expected):
    text = edited(("0               3.3       3.0       3.6", f"0               {start:<10}3.0       3.6"))
    assert found(text) == ([("load_line", line_of(text, start))] if expected else [])


def test_load_line_by_hand():
    # A 100 ohm pulldown against 50 ohm to 3.3 V settles at 3.3 V * 100 / (100 + 50) = 2.2 V.
    pulldown = with_pulldown([
        ("-3.6", "-36m", "-30m", "-50m"),
        ("0", "0", "0", "0"),
        ("3.3", "33m", "20m", "40m"),
        ("7.2", "72m", "35m", "55m"),
    ])
    model = read_text(pulldown)[0].models[0]
    assert physics.load_level(model, "low", "typ", 3.3, 50.0, 3.3) == pytest.approx(2.2, abs=1e-9)
    assert found(pulldown) == [("load_line", line_of(pulldown, "2n              2.26875"))]
    settled = edited(
        ("500p            2.78438", "500p            2.75   "),
        ("1n              2.26875", "1n              2.2    "),
        ("1.5n            2.26875", "1.5n            2.2    "),
        ("2n              2.26875", "2n              2.2    "),
        ("dV/dt_f         618.75m/600p", "dV/dt_f         660m/600p   "),
        text=pulldown,
    )
    assert found(settled) == []


def test_load_line_without_a_crossing():
    text = with_pulldown([("-3.6", "1", "-30m", "-50m"), ("0", "1", "0", "0"), ("7.2", "1", "35m", "55m")])
    assert ("load_line", line_of(text, "[Rising Waveform]")) in found(text)


def test_load_line_without_a_swing():
    # With no typ pullup the high state settles at 0 V into 50 ohm to ground, where the low state does too.
    text = edited(
        ("-3.6            40m", "-3.6            0  "),
        ("3.3             -30m", "3.3             0   "),
        ("7.2             -45m", "7.2             0   "),
    )
    assert found(text) == [("order", line_of(text, "[Pullup]")), ("load_line", line_of(text, "[Rising Waveform]"))]


def test_waveform_without_its_table():
    text = GOOD[: GOOD.index("[Pullup]")] + GOOD[GOOD.index("[GND Clamp]"):]
    rising, falling = line_of(text, "[Rising Waveform]"), line_of(text, "[Falling Waveform]")
    assert found(text) == [("load_line", rising)] * 3 + [("load_line", falling)] * 3


# ramp_rate


@pytest.mark.parametrize("name, ratio, expected", [
    ("dV/dt_r", "618.75m/613p", True),
    ("dV/dt_r", "618.75m/611p", False),
    ("dV/dt_r", "632m/600p", True),
    ("dV/dt_r", "630m/600p", False),
    ("dV/dt_f", "618.75m/589p", False),
    ("dV/dt_f", "618.75m/587p", True),
])
def test_ramp_rate(name, ratio, expected):
    text = edited((f"{name}         618.75m/600p", f"{name}         {ratio}"))
    assert found(text) == ([("ramp_rate", line_of(text, name))] if expected else [])


@pytest.mark.parametrize("dt, expected", [("491.9p", True), ("491.7p", False)])
def test_ramp_rate_by_hand(dt, expected):
    # The typ column rises through 10, 30 and 100% of 1.03125 V at 0.25, 0.5 and 1 ns. Its 20% point lies half
    # way from 0.25 to 0.5 ns, at 0.375 ns, and its 80% point 50/70 of the way from 0.5 to 1 ns, at 0.857143 ns.
    # dt is 482.143 ps, and 2% more is 491.786 ps.
    rows = [
        ("0", "0", "0", "0"),
        ("250p", "103.125m", "116.279m", "679.245m"),
        ("500p", "309.375m", "232.558m", "1.35849"),
        ("1n", "1.03125", "465.116m", "1.35849"),
        ("1.5n", "1.03125", "697.674m", "1.35849"),
        ("2n", "1.03125", "697.674m", "1.35849"),
    ]
    text = with_rising(rows, edited(("dV/dt_r         618.75m/600p", f"dV/dt_r         618.75m/{dt}")))
    assert found(text) == ([("ramp_rate", line_of(text, "dV/dt_r"))] if expected else [])


def test_r_load_defaults_to_50_ohm():
    text = edited(("R_load = 50\n", ""), ("dV/dt_r         618.75m/600p", "dV/dt_r         618.75m/613p"))
    assert found(text) == [("ramp", line_of(text, "[Ramp]")), ("ramp_rate", line_of(text, "dV/dt_r"))]


def test_ramp_without_a_matching_waveform():
    text = edited(("R_load = 50", "R_load = 60"), ("dV/dt_r         618.75m/600p", "dV/dt_r         618.75m/613p"))
    assert found(text) == []


# order


@pytest.mark.parametrize("row, typ, expected", [
    ("3.0             27.2727m  31m       36.3636m\n", "30m", True),
    ("3.0             27.2727m  30m       36.3636m\n", "30m", False),
    ("", "42m", True),
])
def test_drive_order(row, typ, expected):
    # The min column drives at 3.0 V, the typ column at 3.3 V and the max column at 3.6 V, where it gives
    # 41.15 mA. A row at 2.5 V keeps the load line levels, which lie below it, as they are.
    rows = f"2.5             22.7273m  15.1515m  30.303m\n{row}3.3             {typ:<10}20m       40m"
    text = edited(("3.3             30m       20m       40m", rows))
    assert found(text) == ([("order", line_of(text, "[Pulldown]"))] if expected else [])


@pytest.mark.parametrize("rates, expected", [
    ("618.75m/600p   418.605m/400p  815.094m/300p", True),
    ("618.75m/200p   418.605m/900p  815.094m/300p", True),
    ("618.75m/600p   618.75m/600p   618.75m/600p", False),
])
def test_ramp_order(rates, expected):
    # R_load = 60 ohm matches no waveform, so that only the order of the rates is checked.
    text = edited(("R_load = 50", "R_load = 60"), ("618.75m/600p   418.605m/900p  815.094m/300p", rates))
    assert found(text) == ([("order", line_of(text, "dV/dt_r"))] if expected else [])


@pytest.mark.parametrize("row, expected", [
    ("500p            515.625m  465.116m  1.35849", True),
    ("500p            515.625m  232.558m  500m", True),
    ("500p            515.625m  348.837m  1.35849", False),
])
def test_waveform_order(row, expected):
    # The typ column crosses 50% at 0.5 ns. The rows above move the min column to 0.375 ns, the max column to
    # 0.604 ns, and the min column to 0.5 ns.
    text = edited(("R_load = 50", "R_load = 60"), ("500p            515.625m  232.558m  1.35849", row))
    assert found(text) == ([("order", line_of(text, "[Rising Waveform]"))] if expected else [])


def test_clamps_are_not_ordered():
    # The disabled tri-state pad at -0.8 V draws -0.70 mA at typ, -1.08 mA at min and -0.99 mA at max.
    text = edited((
        "-600m           0         0         0\n3.6",
        "-800m           -700u     -1.08m    -990u\n-600m           0         0         0\n3.6",
    ))
    assert found(text) == []


# physical rules on garbled input


@pytest.mark.parametrize("rule, old, new, fragment", [
    ("sign", "-100m     -80m      -120m", "-100m     -80m", "-100m     -80m"),
    ("zero", "3.3             30m       20m       40m", "3.3.            30m       20m       40m", "3.3."),
    ("double_count", "100m      80m       120m", "100m      80m       NA", "80m       NA"),
    ("load_line", "[Rising Waveform]\nR_fixture = 50", "[Rising Waveform]\nR_fixture = 5O", "5O"),
    ("ramp_rate", "dV/dt_r         618.75m/600p", "dV/dt_r         618.75m/6OOp", "6OOp"),
    ("order", "1n              2.26875   2.53488   2.24151", "1n              2.26875   2.53488", "2.53488"),
])
def test_garbled_input_fails_the_physical_rule(rule, old, new, fragment):
    text = edited((old, new))
    messages = check_text(text, NAME)
    own = [message for message in messages if message.rule == rule and message.line == line_of(text, fragment)]
    assert own
    assert all("could not be checked" in message.text for message in own)
    assert "checker" not in {message.rule for message in messages}


# terminator


TERMINATOR = (CASES / "terminator.ibs").read_text(encoding="ascii")
TERMINATOR_NAME = "terminator.ibs"
TERMINATOR_RANGE = "[Temperature Range]     25        125       -40"
GOOD_TABLES = GOOD[GOOD.index("[Pulldown]"):GOOD.index("[GND Clamp]")]
GOOD_RAMP = GOOD[GOOD.index("[Ramp]"):GOOD.index("[Rising Waveform]")]
GOOD_RISING = GOOD[GOOD.index("[Rising Waveform]"):GOOD.index("[Falling Waveform]")]
GOOD_FALLING = GOOD[GOOD.index("[Falling Waveform]"):GOOD.index("[End]")]


def terminator_found(text):
    return found(text, TERMINATOR_NAME)


def with_keyword(keyword_text):
    return edited(("\n[End]", f"\n{keyword_text}[End]"), text=TERMINATOR)


def test_terminator_passes_both_readers():
    assert check_text(TERMINATOR, TERMINATOR_NAME) == []
    assert peer_messages(TERMINATOR) == []
    model = read_text(TERMINATOR)[0].models[0]
    assert model.model_type == "Terminator"
    assert set(model.tables) == {"gnd clamp", "power clamp"}


@pytest.mark.parametrize("keyword, section", [
    ("[Pulldown]", GOOD_TABLES[:GOOD_TABLES.index("[Pullup]")]),
    ("[Pullup]", GOOD_TABLES[GOOD_TABLES.index("[Pullup]"):]),
    ("[Ramp]", GOOD_RAMP),
    ("[Rising Waveform]", GOOD_RISING),
    ("[Falling Waveform]", GOOD_FALLING),
])
def test_terminator_with_a_driver_keyword_fails(keyword, section):
    text = with_keyword(section)
    assert ("model_type", line_of(text, keyword)) in terminator_found(text)


@pytest.mark.parametrize("name", ["Vinl = 1.0", "Vinh = 2.0"])
def test_terminator_with_a_threshold_fails(name):
    text = edited(("Model_type      Terminator", f"Model_type      Terminator\n{name}"), text=TERMINATOR)
    assert terminator_found(text) == [("model_type", line_of(text, name))]


@pytest.mark.parametrize("row", [VINL, VINH])
def test_terminator_with_a_threshold_in_the_model_spec_fails(row):
    text = edited((TERMINATOR_RANGE, f"{TERMINATOR_RANGE}\n\n[Model Spec]\n| variable      typ       min       max\n"
                                     f"{row}"), text=TERMINATOR)
    assert terminator_found(text) == [("model_type", line_of(text, row))]


def test_terminator_with_every_forbidden_keyword_names_each():
    text = edited(("Model_type      Terminator", "Model_type      Terminator\nVinl = 1.0\nVinh = 2.0"),
                  text=with_keyword(GOOD_TABLES + GOOD_RAMP + GOOD_RISING + GOOD_FALLING))
    fragments = ("Vinl = 1.0", "Vinh = 2.0", "[Pulldown]", "[Pullup]", "[Ramp]", "[Rising Waveform]",
                 "[Falling Waveform]")
    assert {line for rule, line in terminator_found(text) if rule == "model_type"} == {
        line_of(text, fragment) for fragment in fragments}


def test_input_may_hold_what_a_terminator_may_not():
    text = with_keyword(GOOD_TABLES + GOOD_RAMP)
    text = edited(("Model_type      Terminator", "Model_type      Input\nVinl = 1.0\nVinh = 2.0"), text=text)
    assert "model_type" not in {rule for rule, _ in terminator_found(text)}


@pytest.mark.parametrize("current, expected", [("91u", True), ("89u", False)])
def test_terminator_ground_clamp_of_the_wrong_sign(current, expected):
    # The clamps peak at 90 mA at -3.3 V and 6.6 V in the typ column, so 0.1% of it is 90 uA.
    text = edited(("-600m           0         0         0\n3.6",
                   f"-600m           0         0         0\n-300m           {current:<10}0         0\n3.6"),
                  text=TERMINATOR)
    assert terminator_found(text) == ([("sign", line_of(text, "[GND Clamp]"))] if expected else [])


@pytest.mark.parametrize("current, expected", [("91u", True), ("89u", False)])
def test_terminator_power_clamp_of_the_wrong_sign(current, expected):
    # Above Vcc, at 3.6 V on the pad, the power clamp must not carry current out of it.
    text = edited(("-600m           0         0         0\n0 ",
                   f"-600m           0         0         0\n-300m           -{current:<9}0         0\n0 "),
                  text=TERMINATOR)
    assert terminator_found(text) == ([("sign", line_of(text, "[POWER Clamp]"))] if expected else [])


@pytest.mark.parametrize("old, new", [
    ("-3.6            -100m     -80m      -120m", "-3.6            -100m     -80m"),
    ("-3.6            100m      80m       120m", "-3.6            1oo       80m       120m"),
])
def test_terminator_with_a_garbled_clamp_fails(old, new):
    text = edited((old, new), text=TERMINATOR)
    assert terminator_found(text)


# garbled input


def test_garbled_file():
    messages = check_file(CASES / "garbled.ibs")
    rules = {message.rule for message in messages}
    assert "ascii" in rules
    assert "keyword" in rules
    assert "checker" not in rules


def test_empty_file():
    messages = check_file(CASES / "empty.ibs")
    assert messages
    assert {message.rule for message in messages} == {"keyword"}


def test_truncated_table():
    text = GOOD[: GOOD.index("3.3             30m") + 22]
    rules = {message.rule for message in check_text(text, NAME)}
    assert {"keyword", "columns"} <= rules
    assert "checker" not in rules


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        check_file(CASES / "absent.ibs")


def test_peer_reports_a_parse_failure():
    messages = peer_messages(GOOD.replace("[Pin]  signal_name  model_name", "[Pin]"))
    assert len(messages) == 1
    assert "line" in messages[0]


def test_peer_reports_warnings():
    messages = peer_messages(edited(("Vinl = 1.0\n", ""), ("Vinh = 2.0\n", "")))
    assert len(messages) == 1
    assert "Vinl" in messages[0]


def test_peer_fails_on_garbled_and_empty_files():
    assert peer_messages((CASES / "garbled.ibs").read_bytes().decode("latin-1"))
    assert peer_messages("")
