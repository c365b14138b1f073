import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from inbisfit import kit as kits, pending
from inbisfit.ibis.tables import Column, IVTable, Waveform
from inbisfit.simulate import measure
from inbisfit.surrogate import heldout

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sg13g2_io.limits.toml"
CONFIGURATION = LIMITS.with_name("sg13g2_io.toml")
PENDING = LIMITS.with_name("pending")
PS = 1e-12
IOVDD = 3.3
INOUT = kits.cell("inout30ma")
IN = kits.cell("in")

# 0 V, iovdd and the sweep ends at -1.2 and iovdd + 1.2 V, each with a point just past it
EDGES_VOLTAGE = np.array([-3.3, -1.201, -1.2, -0.001, 0.0, 1.65, 3.3, 3.301, 4.5, 4.501, 6.6])
EDGES_CURRENT = np.array([-60.0, -20.5, -20.0, -1.0, 0.0, 14.0, 16.0, 16.1, 28.0, 28.1, 90.0]) * 1e-3
DRIVEN_SCALE = np.array([90.0, 90.0, 28.0, 28.0, 16.0, 16.0, 16.0, 28.0, 28.0, 90.0, 90.0]) * 1e-3
CLAMP_SCALE = np.array([90.0, 90.0, 28.0, 28.0, 28.0, 28.0, 28.0, 28.0, 28.0, 90.0, 90.0]) * 1e-3


@pytest.mark.parametrize("driven, scale", [(True, DRIVEN_SCALE), (False, CLAMP_SCALE)])
def test_peak_scale_takes_each_region_against_its_own_peak(driven, scale):
    assert heldout.peak_scale(EDGES_VOLTAGE, EDGES_CURRENT, IOVDD, driven) == pytest.approx(scale, rel=1e-12)


@pytest.mark.parametrize("driven, scale", [(True, DRIVEN_SCALE), (False, CLAMP_SCALE)])
@pytest.mark.parametrize("index", range(len(EDGES_VOLTAGE)))
def test_table_error_just_past_each_region_limit(driven, scale, index):
    direct = IVTable(EDGES_VOLTAGE, EDGES_CURRENT)
    current = EDGES_CURRENT.copy()
    current[index] += 0.1e-3
    error = heldout.table_error_pct(direct, IVTable(EDGES_VOLTAGE, current), IOVDD, driven)
    expected = np.zeros(len(EDGES_VOLTAGE))
    expected[index] = 0.1e-3 / scale[index] * 100
    assert error == pytest.approx(expected, abs=1e-9)


VOLTAGE = np.array([-3.3, -1.2, -0.6, 0.0, 1.65, 3.3, 3.9, 4.5, 6.6])
CURRENTS = {
    "pulldown": np.array([-70.0, -25.0, -12.0, 0.0, 30.0, 40.0, 48.0, 60.0, 110.0]) * 1e-3,
    "pullup": np.array([75.0, 27.0, 13.0, 0.0, -31.0, -42.0, -50.0, -62.0, -115.0]) * 1e-3,
    "gnd_clamp": np.array([-90.0, -30.0, -2.0, 0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]) * 1e-3,
    "power_clamp": np.array([-95.0, -32.0, -3.0, 0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]) * 1e-3,
}
WINDOW = 3e-9
TIME = np.linspace(0.0, WINDOW, 3001)
BEGIN = measure.LEAD + 100 * PS
LEVELS = {("rising", "ground"): (0.0, 2.9), ("rising", "supply"): (0.4, 3.3),
          ("falling", "ground"): (2.9, 0.0), ("falling", "supply"): (3.3, 0.4)}


def wave(edge, fixture, shift=0.0, offset=0.0):
    """A 200 ps linear edge from 100 ps after the stimulus, moved by shift, its end level moved by offset."""
    start, end = LEVELS[(edge, fixture)]
    voltage = np.interp(TIME, [BEGIN + shift, BEGIN + shift + 200 * PS], [start, end])
    voltage[TIME > BEGIN + shift + 200 * PS] += offset
    return Waveform(TIME, voltage, measure.FIXTURE, 0.0 if fixture == "ground" else IOVDD)


def column(errors=None, shifts=None, offsets=None, **fields):
    """A column of the InOut30mA pad at 3.3 V, with errors (name to index and current) added to its tables and
    its waveforms shifted and offset by (edge, fixture)."""
    tables = {}
    for name, current in CURRENTS.items():
        current = current.copy()
        if errors and name in errors:
            index, error = errors[name]
            current[index] += error
        tables[name] = IVTable(VOLTAGE, current)
    edges = {edge: [wave(edge, fixture, (shifts or {}).get((edge, fixture), 0.0),
                         (offsets or {}).get((edge, fixture), 0.0)) for fixture in heldout.FIXTURES]
             for edge in heldout.EDGES}
    values = dict(c_comp=1e-12, c_comp_states={"low": 1e-12, "high": 1e-12, "disabled": 1e-12}, vinl=1.1, vinh=2.0)
    values.update(fields)
    return Column(kits.condition("tt", IOVDD, 25.0), **tables, **edges, **values)


def test_prediction_equal_to_the_direct_run_has_no_error():
    result = heldout.figures(INOUT, column(), column())
    assert set(result) == set(heldout.BOUNDS)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value, _ in result.values())


def test_input_pad_has_no_drive_or_waveform_figures():
    direct = replace(column(), pulldown=None, pullup=None, rising=[], falling=[])
    predicted = replace(column(errors={"power_clamp": (1, 0.32e-3)}), pulldown=None, pullup=None, rising=[],
                        falling=[])
    result = heldout.figures(IN, direct, predicted)
    assert set(result) == {"current_error_pct_of_peak", "c_comp_error_pct", "threshold_error_pct"}
    assert result["current_error_pct_of_peak"] == (pytest.approx(1.0), "power_clamp at -1.2 V")


def test_terminator_has_current_and_c_comp_figures_only():
    analog = kits.cell("analog")
    direct = replace(column(), pulldown=None, pullup=None, rising=[], falling=[], vinl=None, vinh=None)
    predicted = replace(column(errors={"gnd_clamp": (1, 0.15e-3)}), pulldown=None, pullup=None, rising=[],
                        falling=[], vinl=None, vinh=None, c_comp=1.03e-12)
    result = heldout.figures(analog, direct, predicted)
    assert list(result) == heldout.figure_names(analog) == ["current_error_pct_of_peak", "c_comp_error_pct"]
    assert result["current_error_pct_of_peak"] == (pytest.approx(0.5), "gnd_clamp at -1.2 V")
    assert result["c_comp_error_pct"][0] == pytest.approx(3.0)


# pulldown at 1.65 V against its 40 mA peak between the rails, gnd_clamp at -0.6 V against its 30 mA sweep peak
@pytest.mark.parametrize("errors, expected", [
    ({"pulldown": (4, 0.4e-3), "gnd_clamp": (2, 0.15e-3)}, "pulldown at 1.65 V"),
    ({"pulldown": (4, 0.2e-3), "gnd_clamp": (2, 0.3e-3)}, "gnd_clamp at -0.6 V"),
])
def test_current_takes_the_worst_table_in_both_orders(errors, expected):
    value, where = heldout.figures(INOUT, column(), column(errors=errors))["current_error_pct_of_peak"]
    assert value == pytest.approx(1.0)
    assert where == expected


# the 10% crossing is 120 ps after the stimulus, where the bound is 6 ps
@pytest.mark.parametrize("shifts, expected", [
    ({("rising", "ground"): 3 * PS, ("falling", "supply"): 6 * PS}, "falling into supply at 10%"),
    ({("rising", "ground"): 6 * PS, ("falling", "supply"): 3 * PS}, "rising into ground at 10%"),
])
def test_crossing_takes_the_worst_waveform_in_both_orders(shifts, expected):
    value, where = heldout.figures(INOUT, column(), column(shifts=shifts))["crossing_error_ratio"]
    assert value == pytest.approx(1.0, rel=1e-6)
    assert where == expected


@pytest.mark.parametrize("offsets, expected", [
    ({("rising", "supply"): 0.029, ("falling", "ground"): 0.058}, "falling into ground"),
    ({("rising", "supply"): 0.058, ("falling", "ground"): 0.029}, "rising into supply"),
])
def test_level_takes_the_worst_waveform_in_both_orders(offsets, expected):
    value, where = heldout.figures(INOUT, column(), column(offsets=offsets))["level_error_pct_of_swing"]
    assert value == pytest.approx(2.0, rel=1e-9)
    assert where.startswith(f"{expected} at ")


@pytest.mark.parametrize("vinl, vinh, expected", [(1.111, 2.06, "vinh"), (1.133, 2.02, "vinl")])
def test_threshold_takes_the_worse_of_vinl_and_vinh_in_both_orders(vinl, vinh, expected):
    result = heldout.figures(INOUT, column(), column(vinl=vinl, vinh=vinh))
    assert result["threshold_error_pct"] == (pytest.approx(3.0), expected)


def test_c_comp_error_against_the_direct_run():
    result = heldout.figures(INOUT, column(), column(c_comp=0.97e-12))
    assert result["c_comp_error_pct"] == (pytest.approx(3.0), "C_comp")


NARROW = IVTable(VOLTAGE[1:], CURRENTS["power_clamp"][1:])
SHORT = Waveform(TIME[:-10], wave("rising", "ground").voltage[:-10], measure.FIXTURE, 0.0)
NOT_FINITE = Waveform(TIME, np.where(TIME > BEGIN, np.nan, 0.0), measure.FIXTURE, 0.0)


@pytest.mark.parametrize("side, fields, match", [
    ("predicted", {"pullup": None}, "pullup table is missing"),
    ("direct", {"gnd_clamp": None}, "gnd_clamp table is missing"),
    ("predicted", {"rising": [wave("rising", "ground")]}, "rising waveforms are missing"),
    ("direct", {"falling": []}, "falling waveforms are missing"),
    ("predicted", {"c_comp": None}, "C_comp is missing"),
    ("direct", {"c_comp": 0.0}, "C_comp is missing"),
    ("predicted", {"vinh": None}, "vinh is missing"),
    ("direct", {"vinl": None}, "vinl is missing"),
    ("predicted", {"c_comp": float("nan")}, "not finite"),
    ("predicted", {"vinl": float("inf")}, "not finite"),
    ("predicted", {"pulldown": IVTable(VOLTAGE, np.full(len(VOLTAGE), np.nan))}, "not finite"),
    ("predicted", {"falling": [wave("falling", "ground"), NOT_FINITE]}, "falling into supply"),
    ("predicted", {"rising": [SHORT, wave("rising", "supply")]}, "cover"),
    ("predicted", {"power_clamp": NARROW}, "does not span"),
])
def test_missing_or_garbled_pieces_fail(side, fields, match):
    direct, predicted = column(), column()
    if side == "direct":
        direct = replace(direct, **fields)
    else:
        predicted = replace(predicted, **fields)
    with pytest.raises(heldout.FigureError, match=match):
        heldout.figures(INOUT, direct, predicted)


@pytest.mark.parametrize("values, expected", [
    ({"current_error_pct_of_peak": (1.0, ""), "crossing_error_ratio": (0.8, ""), "level_error_pct_of_swing": (3.0, ""),
      "c_comp_error_pct": (0.5, ""), "threshold_error_pct": (1.0, "")}, 0.8),
    ({"current_error_pct_of_peak": (1.8, ""), "crossing_error_ratio": (0.3, ""), "level_error_pct_of_swing": (3.0, ""),
      "c_comp_error_pct": (4.0, ""), "threshold_error_pct": (1.0, "")}, 0.9),
    ({"c_comp_error_pct": (4.5, ""), "current_error_pct_of_peak": (0.2, "")}, 0.9),
])
def test_share_of_bound_takes_the_worst_share(values, expected):
    assert heldout.share_of_bound(values) == pytest.approx(expected)


def test_bounds_are_the_locked_heldout_rows():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    suffixes = {"current_error_pct_of_peak": "_heldout_current", "crossing_error_ratio": "_heldout_time",
                "level_error_pct_of_swing": "_heldout_level", "c_comp_error_pct": "_heldout_c_comp",
                "threshold_error_pct": "_heldout_threshold"}
    assert set(suffixes) == set(heldout.BOUNDS)
    for figure, suffix in suffixes.items():
        locked = [row for row in rows if row["name"].endswith(suffix)]
        assert locked, suffix
        assert all(row["figure"].endswith(f".{figure}") for row in locked)
        assert heldout.BOUNDS[figure] == max(row["max"] for row in locked)


def values_file(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},%,configured" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def held_out_rows(built=True):
    """The held-out rows of the sign-off, its own and those of the locked limits, name to (bench, figure), only
    those whose bench the configuration has unless built is false."""
    found = pending.configuration(CONFIGURATION)
    return {name: tuple(row["figure"].split(".")) for name, row in found.rows.items()
            if row["figure"].startswith("heldout_") and (row["figure"].split(".")[0] in found.benches or not built)}


def test_rows_without_their_bench_are_left_to_the_pending_list(tmp_path):
    unbuilt = set(held_out_rows(built=False)) - set(held_out_rows())
    listed = {line.split()[0].rsplit(":", 1)[-1] for line in PENDING.read_text().splitlines() if line.strip()}
    assert unbuilt <= listed
    worst = heldout.worst_of_run(values_file(tmp_path / "values.csv", all_rows()), CONFIGURATION)
    assert {cell for cell, _ in worst} == {cell.name for cell in kits.CELLS.values()}


def all_rows(value="0.5"):
    return [(name, "tt_3v30_12c", value) for name in held_out_rows()]


@pytest.mark.parametrize("first, second, expected", [("1.2", "0.7", ("1.2", "tt_3v03_66c")),
                                                     ("0.7", "1.2", ("1.2", "ff_3v59_100c"))])
def test_summary_takes_the_worse_corner_in_both_orders(tmp_path, first, second, expected):
    rows = all_rows() + [("in_heldout_current", "tt_3v03_66c", first), ("in_heldout_current", "ff_3v59_100c", second)]
    worst = heldout.worst_of_run(values_file(tmp_path / "values.csv", rows), CONFIGURATION)
    value, corner, text = worst["sg13g2_IOPadIn", "current_error_pct_of_peak"]
    assert (text, corner) == expected and value == float(expected[0])


@pytest.mark.parametrize("damage, match", [("drop", "holds no value of in_heldout_threshold"),
                                           ("garble", "in_heldout_threshold at tt_3v30_12c is no number"),
                                           ("nan", "in_heldout_threshold at tt_3v30_12c is nan")])
def test_summary_of_a_run_without_a_row_or_with_a_garbled_value_fails(tmp_path, damage, match):
    rows = [row for row in all_rows() if damage != "drop" or row[0] != "in_heldout_threshold"]
    if damage != "drop":
        rows = [(name, where, {"garble": "0.5x", "nan": "nan"}[damage] if name == "in_heldout_threshold" else value)
                for name, where, value in rows]
    with pytest.raises(heldout.FigureError, match=match):
        heldout.worst_of_run(values_file(tmp_path / "values.csv", rows), CONFIGURATION)


def configuration_with(tmp_path, bench):
    """A copy of the sign-off configuration, whose limits hold a held-out row of one more bench, given or not."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / LIMITS.name).write_text(LIMITS.read_text() + f"""
[[spec]]
name = "nokit_heldout_current"
figure = "heldout_nokit.current_error_pct_of_peak"
max = 2
""")
    text = CONFIGURATION.read_text()
    if bench:
        text += '\n[[bench]]\nname = "heldout_nokit"\ncommand = "true"\n'
    path = tmp_path / "signoff" / CONFIGURATION.name
    path.write_text(text)
    return path


def test_summary_leaves_out_a_row_whose_bench_is_not_built(tmp_path):
    path = configuration_with(tmp_path, bench=False)
    worst = heldout.worst_of_run(values_file(tmp_path / "values.csv", all_rows()), path)
    assert {cell for cell, _ in worst} == set(kits.CELLS)


def test_summary_of_a_bench_of_no_cell_of_the_table_fails(tmp_path):
    path = configuration_with(tmp_path, bench=True)
    rows = all_rows() + [("nokit_heldout_current", "tt_3v30_12c", "0.5")]
    with pytest.raises(heldout.FigureError, match="heldout_nokit judge no cell of the cell table"):
        heldout.worst_of_run(values_file(tmp_path / "values.csv", rows), path)


def test_written_summary_reads_back_in_figure_order(tmp_path):
    worst = heldout.worst_of_run(values_file(tmp_path / "values.csv", all_rows()), CONFIGURATION)
    path = tmp_path / "summary.csv"
    heldout.write_summary(worst, ".ci/run at abc1234", path)
    found, run = heldout.summary(INOUT, path)
    assert run == ".ci/run at abc1234"
    assert list(found) == ["current_error_pct_of_peak", "crossing_error_ratio", "level_error_pct_of_swing",
                           "c_comp_error_pct", "threshold_error_pct"]
    assert found["crossing_error_ratio"] == (0.5, "tt_3v30_12c")


SUMMARY_ROWS = ["sg13g2_IOPadIn,current_error_pct_of_peak,1.09,ss_3v00_m2c,run A",
                "sg13g2_IOPadIn,c_comp_error_pct,0.0016,ss_3v00_m2c,run A",
                "sg13g2_IOPadIn,threshold_error_pct,0.0897,ff_3v36_57c,run A"]


@pytest.mark.parametrize("rows, match", [
    (SUMMARY_ROWS[:1] + ["sg13g2_IOPadIn,c_comp_error_pct,0.0016,ss_3v00_m2c"], "line 3 is garbled"),
    (SUMMARY_ROWS[:1] + ["sg13g2_IOPadIn,c_comp_error_pct,0.0016,ss_3v00_m2c,run A,more"], "line 3 is garbled"),
    (SUMMARY_ROWS[:1] + ["sg13g2_IOPadIn,c_comp_error_pct,small,ss_3v00_m2c,run A"], "line 3 holds no number"),
    (SUMMARY_ROWS[:1] + ["sg13g2_IOPadIn,c_comp_error_pct,inf,ss_3v00_m2c,run A"], "line 3 holds inf"),
    (SUMMARY_ROWS[:1] + ["sg13g2_IOPadIn,voltage_error,0.1,ss_3v00_m2c,run A"], "line 3 is garbled"),
    (SUMMARY_ROWS + ["sg13g2_IOPadIn,crossing_error_ratio,0.1,ss_3v00_m2c,run A"], "that it has not or has twice"),
    (SUMMARY_ROWS + SUMMARY_ROWS[1:], "that it has not or has twice"),
    (SUMMARY_ROWS[:2] + ["sg13g2_IOPadIn,threshold_error_pct,0.0897,ff_3v36_57c,run B"], "from 2 runs"),
    (["sg13g2_IOPadOut4mA,c_comp_error_pct,0.0016,ss_3v00_m2c,run A"],
     "holds no held-out current_error_pct_of_peak, c_comp_error_pct, threshold_error_pct of sg13g2_IOPadIn"),
    (SUMMARY_ROWS[:2], "holds no held-out threshold_error_pct of sg13g2_IOPadIn"),
    (SUMMARY_ROWS, None),
])
def test_garbled_or_incomplete_summary_fails(tmp_path, rows, match):
    # The comment line counts, so that a message names the line of the file.
    path = tmp_path / "summary.csv"
    path.write_text("\n".join(["# a comment", ",".join(heldout.SUMMARY_FIELDS)] + rows) + "\n")
    if match is None:
        assert list(heldout.summary(IN, path)[0]) == heldout.figure_names(IN)
        return
    with pytest.raises(heldout.FigureError, match=match.replace("line 3", "line 4")):
        heldout.summary(IN, path)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(heldout.FigureError, match="can't be read"):
        heldout.summary(IN, tmp_path / "none.csv")


@pytest.mark.parametrize("value, missed", [(2.0, False), (2.002, True)])
def test_figure_just_past_its_bound_is_a_miss(value, missed):
    found = {"current_error_pct_of_peak": (value, "ff_3v59_100c"), "c_comp_error_pct": (0.1, "ss_3v00_m2c")}
    assert heldout.missed(found) == ([("current_error_pct_of_peak", value, "ff_3v59_100c")] if missed else [])


@pytest.mark.parametrize("order", [1, -1])
def test_misses_come_worst_share_first(order):
    found = dict(list({"current_error_pct_of_peak": (2.2, "a"), "c_comp_error_pct": (6.0, "b"),
                       "threshold_error_pct": (5.1, "c")}.items())[::order])
    assert [name for name, _, _ in heldout.missed(found)] == ["c_comp_error_pct", "current_error_pct_of_peak",
                                                              "threshold_error_pct"]


def test_committed_summary_holds_every_held_out_row_of_the_sign_off():
    expected = {(kits.cell(bench.removeprefix("heldout_")).name, figure) for bench, figure in held_out_rows().values()}
    found = set()
    for cell in kits.CELLS.values():
        figures, _ = heldout.summary(cell)
        found |= {(cell.name, figure) for figure in figures}
    assert found == expected


def manual_tables(text):
    """The rows of each list-table of a manual that follows a line naming a cell, by cell."""
    found = {}
    for name, block in re.findall(r"\n(sg13g2_IOPad\w+)\n\n\.\. list-table::\n   :header-rows: 1\n\n(.*?)(?=\n\n|\Z)",
                                  text, re.S):
        rows = []
        for line in block.splitlines():
            if line.startswith("   * - "):
                rows.append([line[7:].strip()])
            elif line.startswith("     - "):
                rows[-1].append(line[7:].strip())
        found[name] = rows
    return found


def test_committed_summary_is_what_the_accuracy_manual_gives():
    text = (Path(__file__).resolve().parents[1] / "doc" / "accuracy.rst").read_text()
    section = text.split("\nHeld-out conditions\n", 1)[1]
    labels = {"current, % of peak": "current_error_pct_of_peak", "crossing, share of the time bound":
              "crossing_error_ratio", "level, % of swing": "level_error_pct_of_swing", "C_comp, %": "c_comp_error_pct",
              "Vinl and Vinh, %": "threshold_error_pct"}
    introduction = section.split("\n\n", 2)[1]
    tables = manual_tables(section)
    assert set(tables) == set(kits.CELLS)
    for name, rows in tables.items():
        figures, run = heldout.summary(kits.cell(name))
        assert f"the run of {run}" in introduction
        given = {labels[label]: (value, corner) for label, _, value, corner, *_ in rows[1:]}
        assert {figure: given[figure] for figure in figures} == {
            figure: (f"{value:.3f}", corner) for figure, (value, corner) in figures.items()}


def test_run_whose_figures_differ_from_the_summary_is_named(tmp_path):
    path = tmp_path / "summary.csv"
    worst = heldout.worst_of_run(values_file(tmp_path / "values.csv", all_rows()), CONFIGURATION)
    heldout.write_summary(worst, ".ci/run at abc1234", path)
    assert heldout.compare_summary(worst, path) == []
    changed = heldout.worst_of_run(values_file(tmp_path / "other.csv", all_rows()[:-1] + [
        (all_rows()[-1][0], "ff_3v16_m30c", "0.5")]), CONFIGURATION)
    differences = heldout.compare_summary(changed, path)
    assert len(differences) == 1 and "the run gives 0.5 at ff_3v16_m30c, the summary 0.5 at tt_3v30_12c" in \
        differences[0]


def test_gated_figures_are_the_held_out_rows_of_the_sign_off():
    assert set(held_out_rows().values()) == {(f"heldout_{cell.short}", name) for cell in kits.CELLS.values()
                                             for name in heldout.figure_names(cell)}
