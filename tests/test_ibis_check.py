from pathlib import Path

import numpy as np
import pytest

from inbisfit.ibis.check import Message, check_file, check_text, peer_messages, read_text

CASES = Path(__file__).parent / "cases" / "ibis"
GOOD = (CASES / "good.ibs").read_text(encoding="ascii")
NAME = "good.ibs"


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


def table_text(rows):
    return "\n".join(" ".join(str(value) for value in row) for row in rows)


def iv_rows(count, low=-3.6, high=7.2):
    return [(f"{voltage:.4f}", f"{voltage * 5:.4f}m", f"{voltage * 4:.4f}m", f"{voltage * 6:.4f}m")
            for voltage in np.linspace(low, high, count)]


def with_pulldown(rows):
    start = GOOD.index("-3.6            -40m")
    end = GOOD.index("\n\n[Pullup]")
    return GOOD[:start] + table_text(rows) + GOOD[end:]


def with_rising(rows):
    start = GOOD.index("0               0         0         0\n1n")
    end = GOOD.index("\n\n[Falling Waveform]")
    return GOOD[:start] + table_text(rows) + GOOD[end:]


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
    text = edited(("carry no physical meaning", f"carry no physical{character}meaning"))
    assert found(text) == [("ascii", line_of(text, "physical"))]


def test_ascii_at_limit():
    text = edited(("carry no physical meaning", "carry no physical~meaning"))
    assert found(text) == []


# line_length


@pytest.mark.parametrize("length, expected", [(81, [("line_length", 6)]), (80, [])])
def test_line_length(length, expected):
    line = "                formed and carry no physical meaning."
    text = edited((line, line + "x" * (length - len(line))))
    assert line_of(text, "formed and carry") == 6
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
    assert found(text) == [("columns", line_of(text, "3.3             30m"))]


def test_short_voltage_range():
    text = edited(("[Voltage Range]         3.3       3.0       3.6", "[Voltage Range]         3.3       3.0"))
    assert found(text) == [("columns", line_of(text, "[Voltage Range]"))]


@pytest.mark.parametrize("length, expected", [(6, True), (5, False)])
def test_pin_name_length(length, expected):
    pin = "p" * length
    text = edited(("1      pad          buffer", f"{pin} pad          buffer"))
    assert found(text) == ([("columns", line_of(text, pin))] if expected else [])


@pytest.mark.parametrize("length, expected", [(21, True), (20, False)])
def test_signal_name_length(length, expected):
    signal = "s" * length
    text = edited(("1      pad          buffer", f"1      {signal} buffer"))
    assert found(text) == ([("columns", line_of(text, signal))] if expected else [])


@pytest.mark.parametrize("length, expected", [(21, True), (20, False)])
def test_model_name_length(length, expected):
    model = "m" * length
    text = edited(
        ("1      pad          buffer", f"1      pad          {model}"),
        ("[Model]         buffer", f"[Model]         {model}"),
    )
    assert found(text) == ([("columns", line_of(text, "1      pad"))] if expected else [])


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
    text = edited(("dV/dt_f         1.2/300p  1.0/400p  NA", "dV/dt_f         1.2/300p  1.0/400p"))
    assert found(text) == [("columns", line_of(text, "dV/dt_f"))]


# number


@pytest.mark.parametrize("token", ["30meg", "30MEG", "30M", "30x", "3..3", "1e3k"])
def test_number_past_limit(token):
    text = edited(("3.3             30m       20m       40m", f"3.3             {token}       20m       40m"))
    assert found(text) == [("number", line_of(text, token))]


@pytest.mark.parametrize("token, value", [("30m", 30e-3), ("30e-3", 30e-3), ("+.03", 0.03), ("30000u", 30e-3)])
def test_number_at_limit(token, value):
    text = edited(("3.3             30m       20m       40m", f"3.3             {token}       20m       40m"))
    assert found(text) == []
    ibis, _ = read_text(text)
    assert ibis.models[0].tables["pulldown"].rows[2].values[1] == pytest.approx(value, rel=1e-12)


def test_ramp_ratio_without_time():
    text = edited(("dV/dt_r         1.2/300p", "dV/dt_r         1.2/0   "))
    assert found(text) == [("number", line_of(text, "dV/dt_r"))]


# na


def test_na_in_typ_column():
    text = edited(("3.3             30m       20m       40m", "3.3             NA        20m       40m"))
    assert found(text) == [("na", line_of(text, "3.3             NA"))]


def test_na_in_voltage_column():
    text = edited(("3.3             30m       20m       40m", "NA              30m       20m       40m"))
    assert found(text) == [("na", line_of(text, "NA              30m"))]


def test_na_where_the_format_gives_none():
    text = edited(("V_fixture = 0\n", "V_fixture = NA\n"))
    assert found(text) == [("na", line_of(text, "V_fixture = NA"))]


def test_na_in_min_column_is_allowed():
    text = edited(("3.3             30m       20m       40m", "3.3             30m       NA        40m"))
    assert found(text) == []


# rows


@pytest.mark.parametrize("count, expected", [(101, True), (100, False)])
def test_iv_rows(count, expected):
    text = with_pulldown(iv_rows(count))
    first = line_of(text, "[Pulldown]") + 2
    assert found(text) == ([("rows", first + 100)] if expected else [])


@pytest.mark.parametrize("count, expected", [(1001, True), (1000, False)])
def test_waveform_rows(count, expected):
    rows = [(f"{time:.6g}n", "1", "1", "1") for time in np.linspace(0, 2, count)]
    text = with_rising(rows)
    first = line_of(text, "[Rising Waveform]") + 6
    assert found(text) == ([("rows", first + 1000)] if expected else [])


def test_too_few_rows():
    text = with_pulldown([("-3.6", "1m", "1m", "1m")])
    pulldown = line_of(text, "[Pulldown]")
    assert found(text) == [("rows", pulldown), ("range", pulldown + 2)]


# monotonic


def test_voltage_not_rising():
    text = edited((
        "0               0         0         0\n3.3             30m       20m       40m",
        "3.3             30m       20m       40m\n0               0         0         0",
    ))
    assert found(text) == [("monotonic", line_of(text, "[Pulldown]") + 4)]


def test_voltage_repeated():
    text = edited(("3.3             30m       20m       40m", "0               30m       20m       40m"))
    assert found(text) == [("monotonic", line_of(text, "0               30m"))]


def test_time_not_rising():
    text = edited(("2n              1.6       1.4       1.9", "1n              1.6       1.4       1.9"))
    assert found(text) == [("monotonic", line_of(text, "1n              1.6"))]


# range


VOLTAGE_RANGES = [
    "3.3       3.0       3.6",
    "3.3       3.6       3.0",
    "3.0       3.3       3.6",
    "3.6       3.3       3.0",
]


@pytest.mark.parametrize("voltage_range", VOLTAGE_RANGES)
@pytest.mark.parametrize("start, expected", [("-3.598", True), ("-3.599", False)])
def test_pulldown_start(voltage_range, start, expected):
    text = edited(
        ("[Voltage Range]         3.3       3.0       3.6", f"[Voltage Range]         {voltage_range}"),
        ("-3.6            -40m", f"{start:<16}-40m"),
        ("Vinh = 2.0", "Vinh = 2.9"),
    )
    assert found(text) == ([("range", line_of(text, start))] if expected else [])


@pytest.mark.parametrize("voltage_range", VOLTAGE_RANGES)
@pytest.mark.parametrize("end, expected", [("7.198", True), ("7.199", False)])
def test_pullup_end(voltage_range, end, expected):
    text = edited(
        ("[Voltage Range]         3.3       3.0       3.6", f"[Voltage Range]         {voltage_range}"),
        ("7.2             -45m", f"{end:<16}-45m"),
    )
    assert found(text) == ([("range", line_of(text, end))] if expected else [])


@pytest.mark.parametrize("end, expected", [("3.598", True), ("3.599", False)])
def test_gnd_clamp_end(end, expected):
    text = edited(("3.6             0         0         NA", f"{end:<16}0         0         NA"))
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
    messages = found(text)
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
    assert found(text) == [("waveform", line_of(text, "[Rising Waveform]"))]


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
