import shutil

import pytest

from inbisfit import kit as kits
from inbisfit.ibis.tables import Condition
from inbisfit.reference import liberty
from inbisfit.reference.liberty import LibertyError

TYP = Condition("tt", 3.3, 1.2, 25.0)


@pytest.fixture
def case(cases):
    return liberty.read(cases / "driver.lib")


def rising(case):
    return case.delays("driver")["rising"]


def at(table, slew, load):
    return table.at(**{liberty.SLEW: slew, liberty.LOAD: load})


def test_grid_points_give_the_table(case):
    table = rising(case)
    assert at(table, 0.02, 1) == 1.0
    assert at(table, 0.5, 10) == 6.0
    assert at(table, 0.1, 4) == 2.3


@pytest.mark.parametrize("slew, load, expected", [
    # off the grid in both axes, with unequal shares so that exchanged axes give another value
    (0.04, 3.25, 0.75 * 0.25 * 1.0 + 0.75 * 0.75 * 2.0 + 0.25 * 0.25 * 1.2 + 0.25 * 0.75 * 2.3),
    # the last interval of both axes
    (0.3, 8.5, 0.5 * 0.25 * 2.3 + 0.5 * 0.75 * 4.9 + 0.5 * 0.25 * 3.1 + 0.5 * 0.75 * 6.0),
    # off the grid in one axis each
    (0.02, 7.0, (2.0 + 4.5) / 2),
    (0.3, 1.0, (1.2 + 2.0) / 2),
])
def test_bilinear_interpolation_by_hand(case, slew, load, expected):
    assert at(rising(case), slew, load) == pytest.approx(expected, rel=1e-12)


def test_indices_of_the_group_or_the_template(case):
    tables = case.delays("driver")
    assert tables["rising"].index_1 == (0.02, 0.1, 0.5)
    assert tables["falling"].index_2 == (1.0, 4.0, 10.0)
    assert tables["falling"].values[2] == (1.6, 2.6, 5.1)


@pytest.mark.parametrize("slew, load", [(0.019, 4), (0.51, 4), (0.1, 0.99), (0.1, 10.01), (float("nan"), 4)])
def test_a_point_just_off_the_table_fails(case, slew, load):
    with pytest.raises(LibertyError, match="outside"):
        at(rising(case), slew, load)


def test_other_variables_fail(case):
    with pytest.raises(LibertyError, match="indexed by"):
        rising(case).at(input_net_transition=0.1, output_net_length=2)


def test_the_combinational_arc_is_taken_and_not_the_enable(case):
    assert at(case.delays("driver")["rising"], 0.02, 1) == 1.0
    with pytest.raises(LibertyError, match="0 combinational arcs"):
        case.delays("driver", related="c2p_en")


def test_library_attributes(case):
    assert case.name == "case_typ_1p2V_3p3V_25C"
    assert case.voltage("iovdd") == 3.3
    assert case.threshold("slew_upper_threshold_pct_rise") == 90
    assert case.unit("time_unit") == "1ns"
    assert case.unit("capacitive_load_unit") == "1,pf"
    with pytest.raises(LibertyError, match="maps no voltage"):
        case.voltage("vpp")


def garbled(cases, old, new):
    text = (cases / "driver.lib").read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ('"1.2, 2.3, 4.9", \\', '"1.2, 2.3", \\', "not 3 rows of 3"),
    ('"1.2, 2.3, 4.9", \\', '"1.2, 2.3, x4.9", \\', "not numbers"),
    ("  cell (driver) {", "  cell (driver) {{", "starts with"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.2 1.3;", "expected ';'"),
    ("nom_voltage : 1.2;", "nom_voltage : ;", "has no value"),
    ('index_1 ("0.02, 0.1, 0.5");\n    index_2', 'index_1 ("0.1, 0.02, 0.5");\n    index_2', "does not rise"),
    ('index_2 ("1, 4, 10");\n  }', 'index_2 ("1, 4, inf");\n  }', "not finite"),
    ('"1.2, 2.3, 4.9", \\', '"1.2, nan, 4.9", \\', "not finite"),
    ("timing_sense : positive_unate;", "timing_sense : negative_unate;", "not positive_unate"),
    ("timing_sense : positive_unate;", "", "not positive_unate"),
])
def test_a_garbled_file_fails(cases, old, new, message):
    with pytest.raises(LibertyError, match=message):
        library = liberty.Library(cases / "driver.lib", liberty.parse(garbled(cases, old, new)))
        library.delays("driver")


def test_a_simple_attribute_may_end_at_its_line(cases):
    library = liberty.Library(cases / "driver.lib", liberty.parse(garbled(cases, "nom_voltage : 1.2;",
                                                                           "nom_voltage : 1.2")))
    assert library.top.number("nom_voltage") == 1.2
    assert library.top.number("nom_temperature") == 25


def test_an_unclosed_group_fails(cases):
    text = (cases / "driver.lib").read_text().rstrip()
    with pytest.raises(LibertyError, match="not closed"):
        liberty.parse(text[:-1])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.read(tmp_path / "missing.lib")


def test_the_library_at_a_condition(cases, tmp_path):
    shutil.copy(cases / "driver.lib", tmp_path)
    assert liberty.library_for(tmp_path, TYP).name == "case_typ_1p2V_3p3V_25C"
    with pytest.raises(LibertyError, match="0 Liberty files"):
        liberty.library_for(tmp_path, Condition("tt", 3.0, 1.08, 25.0))
    with pytest.raises(LibertyError, match="0 Liberty files"):
        liberty.library_for(tmp_path, Condition("ss", 3.3, 1.2, 25.0))
    shutil.copy(cases / "driver.lib", tmp_path / "again.lib")
    with pytest.raises(LibertyError, match="2 Liberty files"):
        liberty.library_for(tmp_path, TYP)


@pytest.mark.parametrize("iovdd, matches", [("3.300002", 0), ("3.2999995", 1)])
def test_a_supply_just_off_the_condition(cases, tmp_path, iovdd, matches):
    text = (cases / "driver.lib").read_text()
    (tmp_path / "driver.lib").write_text(text.replace("voltage_map (iovdd, 3.3);", f"voltage_map (iovdd, {iovdd});"))
    if matches:
        assert liberty.library_for(tmp_path, TYP).voltage("iovdd") == float(iovdd)
    else:
        with pytest.raises(LibertyError, match="0 Liberty files"):
            liberty.library_for(tmp_path, TYP)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty.library_for(tmp_path, TYP)


def test_the_kit_files_of_the_three_columns(kit):
    for column, condition in kits.column_conditions().items():
        library = liberty.library_for(kit.liberty, condition)
        assert library.voltage("iovdd") == condition.iovdd
        assert library.top.number("nom_temperature") == condition.temperature
        for cell in kits.CELLS.values():
            if cell.output:
                tables = library.delays(cell.name)
                assert tables["rising"].variables == (liberty.SLEW, liberty.LOAD)
