import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from inbisfit import cli, kit as kits, request, surrogate
from inbisfit.ibis import write
from inbisfit.ibis.tables import Column, IVTable, Waveform
from inbisfit.studies import model as model_study
from inbisfit.surrogate import heldout

ROOT = Path(__file__).resolve().parents[1]
OUT16 = kits.cell("out16ma")


def conditions(found):
    return {name: (placement.condition.process, placement.condition.iovdd, placement.condition.temperature)
            for name, placement in found.items()}


@pytest.mark.parametrize("supply, temperature, column, limit", [
    (2.99, 25.0, "typ", "iovdd 2.99 V, below the domain's 3 V"),
    (3.61, 25.0, "typ", "iovdd 3.61 V, above the domain's 3.6 V"),
    (3.3, -40.1, "typ", "-40.1 C, below the domain's -40 C"),
    (3.3, 125.1, "typ", "125.1 C, above the domain's 125 C"),
])
def test_request_just_past_each_limit_is_refused(supply, temperature, column, limit):
    with pytest.raises(request.RequestError, match=f"the {column} column would lie at {re.escape(limit)}"):
        request.placements(supply, temperature, 0.0)


@pytest.mark.parametrize("supply, temperature", [(3.0, 25.0), (3.6, 25.0), (3.3, -40.0), (3.3, 125.0)])
def test_request_at_each_limit_is_taken(supply, temperature):
    found = request.placements(supply, temperature, 0.0)
    assert conditions(found) == {"typ": ("tt", supply, temperature), "min": ("ss", supply, 125.0),
                                 "max": ("ff", supply, -40.0)}
    assert not any(placement.clipped for placement in found.values())


@pytest.mark.parametrize("supply, tolerance, temperatures, column, limit", [
    (3.2, 6.26, (-40.0, 125.0), "min", "iovdd 2.99968 V, below the domain's 3 V"),
    (3.4, 5.9, (-40.0, 125.0), "max", "iovdd 3.6006 V, above the domain's 3.6 V"),
    (3.3, 5.0, (-40.0, 125.1), "min", "125.1 C, above the domain's 125 C"),
    (3.3, 5.0, (-40.1, 125.0), "max", "-40.1 C, below the domain's -40 C"),
])
def test_min_or_max_just_past_a_limit_is_refused(supply, tolerance, temperatures, column, limit):
    with pytest.raises(request.RequestError, match=f"the {column} column would lie at {re.escape(limit)}"):
        request.placements(supply, 25.0, tolerance, temperatures)


def test_min_lies_hot_and_low_and_max_cold_and_high():
    found = request.placements(3.3, 30.0, 5.0, (0.0, 85.0))
    assert conditions(found) == {"typ": ("tt", 3.3, 30.0), "min": ("ss", 3.135, 85.0), "max": ("ff", 3.465, 0.0)}
    assert found["min"].condition.vdd == kits.core_supply(3.135)


def test_tolerance_that_reaches_the_domain_edge_is_taken():
    found = request.placements(3.3, 25.0, model_study.column_tolerance())
    assert {name: placement.condition for name, placement in found.items()} == kits.column_conditions()


def test_clip_moves_only_the_columns_outside():
    found = request.placements(3.1, 130.0, 5.0, clip=True)
    assert conditions(found) == {"typ": ("tt", 3.1, 125.0), "min": ("ss", 3.0, 125.0), "max": ("ff", 3.255, -40.0)}
    assert [name for name, placement in found.items() if placement.clipped] == ["typ", "min"]
    assert (found["min"].iovdd, found["typ"].temperature) == (2.945, 130.0)


@pytest.mark.parametrize("arguments, match", [
    ((3.3, 25.0, -0.1), "tolerance of -0.1% is not from 0 up to 100%"),
    ((3.3, 25.0, 100.0), "tolerance of 100% is not from 0 up to 100%"),
    ((3.3, 25.0, 5.0, (85.0, 0.0)), "temperature range from 85 to 0 C runs backwards"),
    ((float("nan"), 25.0), "supply nan is no finite number"),
    ((3.3, float("inf")), "temperature inf is no finite number"),
])
def test_garbled_request_is_refused(arguments, match):
    with pytest.raises(request.RequestError, match=re.escape(match)):
        request.placements(*arguments)


@pytest.mark.parametrize("supply, temperature, stem", [
    (3.2, 70.0, "sg13g2_iopadout16ma_3p2v_70c"),
    (3.0, -40.0, "sg13g2_iopadout16ma_3v_m40c"),
    (3.3456, -12.345, "sg13g2_iopadout16ma_3p346v_m12p3c"),
    (3.3, -0.04, "sg13g2_iopadout16ma_3p3v_0c"),
])
def test_file_stem_names_the_typ_condition(supply, temperature, stem):
    assert request.stem(OUT16, kits.condition("tt", supply, temperature)) == stem


def test_clipped_file_stem_names_the_condition_used():
    found = request.placements(3.7, 1e6, clip=True)
    assert request.stem(OUT16, found["typ"].condition) == "sg13g2_iopadout16ma_3p6v_125c"


def test_longest_file_name_fits_the_writer():
    longest = max(kits.CELLS.values(), key=lambda cell: len(cell.name))
    assert len(request.stem(longest, kits.condition("tt", 3.3333, -33.33)) + ".ibs") <= 40


@pytest.mark.parametrize("supply, temperature", [(3.6000004, 25.0), (3.3, 125.0000004), (2.9999996, -40.0000004)])
def test_request_within_rounding_of_a_limit_lies_on_it(supply, temperature):
    found = request.placements(supply, temperature, 0.0, (temperature, temperature))
    assert {(placement.condition.iovdd, placement.condition.temperature) for placement in found.values()} == {
        (round(supply, 6), round(temperature, 3))}
    assert not any(placement.clipped for placement in found.values())


def test_notes_give_the_clipped_request_and_the_held_out_figures():
    found = request.placements(3.1, 25.0, 5.0, clip=True)
    figures = {"current_error_pct_of_peak": (1.54, "ff_3v59_100c"), "crossing_error_ratio": (0.432, "ss_3v11_m39c"),
               "level_error_pct_of_swing": (2.05, "ss_3v11_m39c"), "c_comp_error_pct": (0.0372, "ff_3v59_100c")}

    class Fit:
        def __init__(self, size):
            self.conditions = [None] * size

    class Model:
        fits = {"tt": Fit(12), "ss": Fit(15), "ff": Fit(18)}

    lines = request.origin(OUT16, found, Model(), figures, ".ci/run at abc1234")
    assert lines[0] == ("min: the request gives iovdd 2.945 V and 125 C, outside the domain, and --clip moved it "
                        "to the condition above.")
    assert "training sets of 12 conditions at tt, 15 at ss and 18 at ff." in lines[1]
    assert lines[2] == (
        "The worst held-out figures of sg13g2_IOPadOut16mA over the nine held-out conditions of the accuracy "
        "manual (section Held-out conditions, .ci/run at abc1234) are current 1.54% of the peak at ff_3v59_100c "
        "(bound 2), crossing 0.432 of the time bound at ss_3v11_m39c (bound 1), level 2.05% of the swing at "
        "ss_3v11_m39c (bound 5) and C_comp 0.0372% at ff_3v59_100c (bound 5).")


def summary_file(path, rows, run=".ci/run at abc1234"):
    lines = ["# test summary", ",".join(heldout.SUMMARY_FIELDS)]
    lines += [f"{cell},{figure},{value},{corner},{run}" for cell, figure, value, corner in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


IN_ROWS = [("sg13g2_IOPadIn", "current_error_pct_of_peak", "1.09", "ss_3v00_m2c"),
           ("sg13g2_IOPadIn", "c_comp_error_pct", "0.0016", "ss_3v00_m2c"),
           ("sg13g2_IOPadIn", "threshold_error_pct", "0.0897", "ff_3v36_57c")]


def test_cell_whose_held_out_row_misses_is_refused_before_its_surrogate_is_read(tmp_path, monkeypatch, kit):
    rows = IN_ROWS[:2] + [("sg13g2_IOPadIn", "threshold_error_pct", "5.001", "ff_3v36_57c")]
    monkeypatch.setattr(heldout, "SUMMARY", summary_file(tmp_path / "summary.csv", rows))
    with pytest.raises(request.RequestError, match=re.escape(
            "sg13g2_IOPadIn is refused, because its held-out threshold_error_pct is 5.001 at ff_3v36_57c against 5 "
            "(.ci/run at abc1234)")):
        request.write_model(kits.cell("in"), tmp_path / "build", 3.3, 25.0, kit=kit)
    assert not (tmp_path / "build").exists()


def test_cell_without_held_out_figures_is_refused(tmp_path, monkeypatch, kit):
    monkeypatch.setattr(heldout, "SUMMARY", summary_file(tmp_path / "summary.csv", IN_ROWS))
    with pytest.raises(request.RequestError, match="sg13g2_IOPadOut16mA has no held-out figures to stand on"):
        request.write_model(OUT16, tmp_path / "build", 3.3, 25.0, kit=kit)


def test_missing_surrogate_names_the_build_that_writes_it(tmp_path, kit):
    folder = tmp_path / "build"
    path = surrogate.location(folder, OUT16)
    with pytest.raises(surrogate.SurrogateError, match=re.escape(
            f"{path} not found: inbisfit build sg13g2_IOPadOut16mA --out {folder} writes it")):
        request.write_model(OUT16, folder, 3.3, 25.0, kit=kit)
    assert not (folder / "models").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--supply", "2.99", "--temperature", "25"], "the typ column would lie at iovdd 2.99 V"),
    (["--supply", "3.61", "--temperature", "25"], "the typ column would lie at iovdd 3.61 V"),
    (["--supply", "3.3", "--temperature", "-40.1"], "the typ column would lie at -40.1 C"),
    (["--supply", "3.3", "--temperature", "125.1"], "the typ column would lie at 125.1 C"),
    (["--supply", "3.1", "--temperature", "25"], "the min column would lie at iovdd 2.945 V"),
])
def test_model_command_outside_the_domain_exits_two_and_writes_nothing(tmp_path, capsys, arguments, message):
    status = cli.main(["model", "out16ma", *arguments, "--build", str(tmp_path / "build"),
                       "--out", str(tmp_path / "models")])
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "models").exists()


@pytest.mark.parametrize("arguments, message", [
    (["out16ma", "--supply", "3.3V", "--temperature", "25"], "argument --supply: '3.3V' is no number"),
    (["out16ma", "--supply", "3.3", "--temperature", "nan"], "argument --temperature: 'nan' is no finite number"),
    (["out16ma", "--supply", "3.3", "--temperature", "25", "--tolerance", "five"],
     "argument --tolerance: 'five' is no number"),
    (["out16ma", "--temperature", "25"], "the following arguments are required: --supply"),
])
def test_model_command_with_a_garbled_number_exits_two(capsys, arguments, message):
    with pytest.raises(SystemExit) as raised:
        cli.main(["model", *arguments])
    assert raised.value.code == 2
    assert message in capsys.readouterr().err


def test_model_command_of_an_unknown_cell_exits_two(tmp_path, capsys):
    status = cli.main(["model", "nosuchcell", "--supply", "3.3", "--temperature", "25", "--build", str(tmp_path)])
    assert status == 2
    assert "inbisfit: unknown cell nosuchcell" in capsys.readouterr().err


LIMITS = ROOT / "signoff" / "sg13g2_io.limits.toml"


def locked():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("corner", list(model_study.HELD_OUT))
def test_study_requests_put_one_column_on_each_of_its_held_out_corners(corner):
    column, iovdd, temperature = model_study.HELD_OUT[corner]
    found = request.placements(*model_study.held_out_request(column, iovdd, temperature))
    limits = {row["name"]: row for row in locked()["corner"]}[corner]
    condition = found[column].condition
    assert (condition.process, condition.iovdd, condition.vdd, condition.temperature) == (
        limits["process"], limits["params"]["iovdd"], limits["vdd"], limits["temp"])
    assert all(corner in row["corners"] for row in locked()["spec"] if row["name"].endswith("_heldout_current"))


def test_study_new_condition_is_neither_trained_nor_held_out():
    held = {(row["process"], row["params"]["iovdd"], row["temp"]) for row in locked()["corner"]}
    for placement in request.placements(model_study.NEW_SUPPLY, model_study.NEW_TEMPERATURE).values():
        condition = placement.condition
        assert condition not in surrogate.training_conditions(condition.process, surrogate.MAXIMUM_SIZE)
        assert (condition.process, condition.iovdd, condition.temperature) not in held


def test_study_playback_bound_is_the_locked_playback_time_rows():
    rows = [row for row in locked()["spec"] if row["name"].endswith("_playback_time")]
    assert rows and {row["max"] for row in rows} == {model_study.PLAYBACK_BOUND}


def column_pair():
    condition = kits.condition("tt", 3.3, 25.0)
    voltage = np.linspace(-3.3, 6.6, 12)
    table = IVTable(voltage, np.linspace(-0.04, 0.08, 12))
    time = np.linspace(0.0, 2e-9, 9)
    wave = Waveform(time, np.linspace(0.0, 1.6, 9), 50.0, 0.0)
    return Column(condition, pulldown=table, pullup=IVTable(voltage, table.current.copy()), gnd_clamp=table,
                  power_clamp=table, rising=[wave], falling=[wave], c_comp=2e-13, vinl=0.5, vinh=0.7)


@pytest.mark.parametrize("part, scale, expected", [
    ("pullup", 0.99, 0.99), ("pullup", 1.01, 1.01), ("rising", 0.99, 0.99), ("rising", 1.01, 1.01),
    ("c_comp", 0.99, 0.99), ("c_comp", 1.01, 1.01)])
def test_written_share_just_inside_and_past_the_writer_tolerance(part, scale, expected):
    predicted = column_pair()
    if part == "pullup":
        current = predicted.pullup.current.copy()
        current[5] += scale * write.TOLERANCE * 0.08
        written = replace(predicted, pullup=IVTable(predicted.pullup.voltage, current))
    elif part == "rising":
        voltage = predicted.rising[0].voltage.copy()
        voltage[4] -= scale * write.TOLERANCE * 1.6
        written = replace(predicted, rising=[Waveform(predicted.rising[0].time, voltage, 50.0, 0.0)])
    else:
        written = replace(predicted, c_comp=2e-13 * (1 + scale * 1e-5))
    assert model_study.written_share(OUT16, predicted, written) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("side", ["predicted", "written"])
def test_written_share_with_a_missing_table_or_waveform_fails(side):
    whole = column_pair()
    for damaged in (replace(whole, pullup=None), replace(whole, falling=[]), replace(whole, vinl=None)):
        pair = (damaged, whole) if side == "predicted" else (whole, damaged)
        with pytest.raises(model_study.StudyError):
            model_study.written_share(OUT16, *pair)


def test_study_grid_lies_inside_the_domain_with_the_default_tolerance():
    for supply in model_study.GRID_SUPPLIES:
        for temperature in model_study.GRID_TEMPERATURES:
            found = request.placements(supply, temperature)
            assert not any(placement.clipped for placement in found.values())
    with pytest.raises(request.RequestError):
        request.placements(min(model_study.GRID_SUPPLIES) - 0.01, 25.0)
    with pytest.raises(request.RequestError):
        request.placements(max(model_study.GRID_SUPPLIES) + 0.01, 25.0)


def test_model_that_can_not_be_written_leaves_no_file(tmp_path, monkeypatch):
    path = tmp_path / "models" / "sg13g2_iopadin.ibs"
    path.parent.mkdir()

    def refuse(self, text, **arguments):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(Path, "write_text", refuse)
    with pytest.raises(request.RequestError, match="can't be written: No space left on device"):
        request.store(path, "text")
    assert list(path.parent.iterdir()) == []
