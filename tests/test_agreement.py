from pathlib import Path

import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.ibis.read import read_model
from inbisfit.ibis.tables import Condition, IVTable
from inbisfit.reference import liberty
from inbisfit.reference.drive import DocumentError
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Pool
from inbisfit.verify import agreement, playback
from inbisfit.verify.agreement import AgreementError, Point

MODELS = Path(__file__).resolve().parents[1] / "models"
TYP = Condition("tt", 3.3, 1.2, 25.0)
PF = 1e-12
NS = 1e-9


@pytest.fixture
def case(cases):
    return liberty.read(cases / "driver.lib")


def test_error_of_a_point():
    assert Point("a", 1.1, 1.0).error == pytest.approx(10.0)
    assert Point("a", 0.9, 1.0).error == pytest.approx(10.0)
    for kit_value, model_value in ((0.0, 1.0), (1.0, float("nan")), (float("inf"), 1.0)):
        with pytest.raises(AgreementError):
            Point("a", model_value, kit_value).error


def test_median_of_odd_and_even_counts():
    points = [Point(str(index), 1.0 + error / 100, 1.0) for index, error in enumerate((30.0, 1.0, 5.0))]
    assert agreement.median(points) == pytest.approx(5.0)
    assert agreement.median(points + [Point("d", 1.2, 1.0)]) == pytest.approx(12.5)
    with pytest.raises(AgreementError):
        agreement.median([])


def test_worst_in_both_orders():
    small, large = Point("small", 1.01, 1.0), Point("large", 0.7, 1.0)
    assert agreement.worst([small, large]) is large
    assert agreement.worst([large, small]) is large
    with pytest.raises(AgreementError):
        agreement.worst([])


def test_drive_currents_of_the_written_tables_by_hand():
    span = np.array([-4.0, 8.0])
    # a pulldown of 300 ohm, a pullup of 250 ohm and clamps of 10 kohm and 20 kohm that conduct at their own 0 V
    tables = {"pulldown": IVTable(span, span / 300), "pullup": IVTable(span, -span / 250),
              "gnd_clamp": IVTable(span, span / 10e3), "power_clamp": IVTable(span, -span / 20e3)}
    model = {"tables": {name: {"typ": table} for name, table in tables.items()}, "voltage_range": {"typ": 3.3}}
    found = agreement.currents(model, "typ")
    assert found["sink"] == pytest.approx(3.3 / 300 + 3.3 / 10e3)
    assert found["source"] == pytest.approx(3.3 / 250 + 3.3 / 20e3)


DOCUMENT = {"sink": {"pad": {"NOM": 12.5e-3, "SLOW": 7.5e-3}}, "source": {"pad": {"NOM": 11.0e-3, "SLOW": 6.5e-3}}}
WRITTEN = {"sink": 13.0e-3, "source": 10.0e-3}


def test_document_currents_of_a_cell_with_rows():
    points, absent = agreement.document_currents(DOCUMENT, "pad", "typ", WRITTEN)
    assert absent == []
    assert [(point.name, point.kit) for point in points] == [("sink current", 12.5e-3), ("source current", 11.0e-3)]
    assert [point.error for point in points] == [pytest.approx(4.0), pytest.approx(100 / 11)]


def test_a_cell_without_a_row_is_said_plainly():
    points, absent = agreement.document_currents(DOCUMENT, "other", "min", WRITTEN)
    assert points == []
    assert absent == ["The drive strength document has no row for other under Sink current, so the sink current is "
                      "not compared.",
                      "The drive strength document has no row for other under Source current, so the source current "
                      "is not compared."]
    lopsided = {"sink": DOCUMENT["sink"], "source": {}}
    points, absent = agreement.document_currents(lopsided, "pad", "min", WRITTEN)
    assert [point.name for point in points] == ["sink current"] and len(absent) == 1 and "Source current" in absent[0]


def test_a_row_without_the_condition_fails():
    with pytest.raises(DocumentError, match="gives no sink current of pad at FAST"):
        agreement.document_currents(DOCUMENT, "pad", "max", WRITTEN)


def test_report_of_a_cell_without_a_row_says_so_and_gives_the_delays():
    delays = [Point("rising delay into 1pF", 1.1 * NS, 1.0 * NS), Point("falling delay into 1pF", 0.9 * NS, 1.2 * NS)]
    direct = [Point("rising delay into 1pF against the kit pad", 1.1 * NS, 1.09 * NS)]
    _, absent = agreement.document_currents(DOCUMENT, "other", "typ", WRITTEN)
    result = agreement.Result([], delays, [], direct, "driver.lib", absent)
    text = agreement.report(kits.cell("out16ma"), "typ", TYP, result)
    assert text.splitlines()[2:4] == absent
    assert "median error 17.50%, worst 25.00% at falling delay into 1pF" in text
    assert "current" not in text.split("\n\n", 2)[2].split("median")[0]


def test_timing_of_the_case_library(case):
    found = agreement.timing(case, "driver", TYP)
    assert found.slew == pytest.approx(0.8 * measure.EDGE_LENGTH / NS)
    assert found.start == {"rising": pytest.approx(measure.EDGE_MIDDLE), "falling": pytest.approx(measure.EDGE_MIDDLE)}
    assert found.level == {"rising": pytest.approx(1.65), "falling": pytest.approx(1.65)}
    assert found.loads == pytest.approx((1 * PF, 4 * PF, 10 * PF))
    # the slew of 0.08 ns lies 0.75 of the way from 0.02 to 0.1 ns
    assert agreement.kit_delay(found, "rising", 4 * PF) == pytest.approx((2.0 + 0.75 * (2.3 - 2.0)) * NS)
    assert agreement.kit_delay(found, "falling", 10 * PF) == pytest.approx((3.9 + 0.75 * (4.2 - 3.9)) * NS)


def test_thresholds_other_than_half(cases):
    text = (cases / "driver.lib").read_text()
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall"):
        text = text.replace(f"{name} : 50;", f"{name} : 30;")
    text = text.replace("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 20;")
    text = text.replace("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 80;")
    text = text.replace("slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 20;")
    text = text.replace("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 80;")
    found = agreement.timing(liberty.Library(cases / "driver.lib", liberty.parse(text)), "driver", TYP)
    start = measure.EDGE_MIDDLE - measure.EDGE_LENGTH / 2
    assert found.start["rising"] == pytest.approx(start + 0.3 * measure.EDGE_LENGTH)
    assert found.start["falling"] == pytest.approx(start + 0.7 * measure.EDGE_LENGTH)
    assert found.level["rising"] == pytest.approx(0.3 * 3.3)
    assert found.slew == pytest.approx(0.6 * measure.EDGE_LENGTH / NS)


def changed(cases, *pairs):
    text = (cases / "driver.lib").read_text()
    for old, new in pairs:
        assert old in text
        text = text.replace(old, new)
    return liberty.Library(cases / "driver.lib", liberty.parse(text))


def test_a_derated_slew(cases):
    # thresholds of 30 and 70% with a derate of 0.5 index the same slews as 10 and 90% with none
    pairs = [(f"slew_{end}_threshold_pct_{sense} : {old};", f"slew_{end}_threshold_pct_{sense} : {new};")
             for end, old, new in (("lower", 10, 30), ("upper", 90, 70)) for sense in ("rise", "fall")]
    pairs.append(("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"))
    found = agreement.timing(changed(cases, *pairs), "driver", TYP)
    assert found.slew == pytest.approx(0.8 * measure.EDGE_LENGTH / NS)


@pytest.mark.parametrize("upper, differ", [("90.00001", True), ("90.0000001", False)])
def test_slews_of_the_two_edges_just_apart(cases, upper, differ):
    library = changed(cases, ("slew_upper_threshold_pct_fall : 90;", f"slew_upper_threshold_pct_fall : {upper};"))
    if differ:
        with pytest.raises(AgreementError, match="differ"):
            agreement.timing(library, "driver", TYP)
    else:
        assert agreement.timing(library, "driver", TYP).slew == pytest.approx(0.08)


@pytest.mark.parametrize("iovdd, fails", [("3.300002", True), ("3.3000005", False)])
def test_a_rail_just_off_the_condition(cases, iovdd, fails):
    library = changed(cases, ("voltage_map (iovdd, 3.3);", f"voltage_map (iovdd, {iovdd});"))
    if fails:
        with pytest.raises(AgreementError, match="rails"):
            agreement.timing(library, "driver", TYP)
    else:
        assert agreement.timing(library, "driver", TYP).level["rising"] == pytest.approx(float(iovdd) / 2)


@pytest.mark.parametrize("old, new, message", [
    ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 80;", "differ"),
    ('time_unit : "1ns";', 'time_unit : "1fortnight";', "units"),
    ("voltage_map (iovdd, 3.3);", "voltage_map (iovdd, 3.0);", "rails"),
])
def test_a_library_the_benches_cannot_time_fails(cases, old, new, message):
    text = (cases / "driver.lib").read_text()
    assert old in text
    library = liberty.Library(cases / "driver.lib", liberty.parse(text.replace(old, new)))
    with pytest.raises(AgreementError, match=message):
        agreement.timing(library, "driver", TYP)


def test_delay_of_a_ramp(case):
    found = agreement.timing(case, "driver", TYP)
    time = np.array([0.0, 1.0, 3.0, 10.0]) * NS
    vectors = {"time": time, "v(pad)": np.array([0.0, 0.0, 3.3, 3.3])}
    assert agreement.delay(vectors, found, "rising", "ramp") == pytest.approx(2.0 * NS - measure.EDGE_MIDDLE)
    with pytest.raises(AgreementError, match="starts past"):
        agreement.delay(vectors, found, "falling", "ramp")
    with pytest.raises(AgreementError, match="never reaches"):
        agreement.delay({"time": time, "v(pad)": np.array([0.0, 0.0, 1.0, 1.6])}, found, "rising", "ramp")
    with pytest.raises(AgreementError, match="no pad waveform"):
        agreement.delay({"time": time}, found, "rising", "ramp")
    with pytest.raises(AgreementError, match="not finite"):
        agreement.delay({"time": time, "v(pad)": np.array([0.0, np.nan, 3.3, 3.3])}, found, "rising", "ramp")


def linear_model():
    span = np.array([-4.0, 8.0])
    zero = IVTable(span, np.zeros(2))
    tables = {"pulldown": IVTable(span, span / 30.0), "pullup": IVTable(span, -span / 40.0),
              "gnd_clamp": zero, "power_clamp": zero}
    model = {"tables": {name: {"typ": table} for name, table in tables.items()},
             "voltage_range": {"typ": 3.3}, "c_comp": {"typ": 3 * PF}}
    # switch fully within 1 ps at the stimulus, so that the pad is a resistor charging its capacitance
    time = np.array([0.0, measure.LEAD, measure.LEAD + 1e-12, 8 * NS])
    on = np.array([0.0, 0.0, 1.0, 1.0])
    edges = {"rising": playback.Switching(time, on, 1 - on), "falling": playback.Switching(time, 1 - on, on)}
    return model, edges


@pytest.mark.ngspice
def test_played_back_delay_against_a_hand_calculation(kit, tmp_path):
    model, edges = linear_model()
    cell = kits.cell("sg13g2_IOPadOut16mA")
    load = agreement.CapacitiveLoad(10 * PF)
    jobs = agreement.model_jobs(cell, model, "typ", edges, [load])
    results = Pool(kit, tmp_path / "run", jobs=2, cache=tmp_path / "cache").map(jobs)
    timing = agreement.Timing(0.08, {"rising": measure.EDGE_MIDDLE, "falling": measure.EDGE_MIDDLE},
                              {"rising": 1.65, "falling": 1.65}, {}, (load.capacitance,), NS, PF)
    found = {edge: agreement.delay(result[0], timing, edge, edge) for edge, result in zip(playback.EDGES, results)}
    # v = Vcc exp(-t / RC) crosses half of Vcc at RC ln 2, with RC of 40 ohm rising and 30 ohm falling into 13 pF
    assert found["rising"] == pytest.approx(40.0 * 13 * PF * np.log(2), rel=0.01)
    assert found["falling"] == pytest.approx(30.0 * 13 * PF * np.log(2), rel=0.01)


@pytest.mark.ngspice
def test_windows_hold_the_latest_crossing_with_its_margin(kit, tmp_path):
    jobs, windows = [], []
    for cell in kits.CELLS.values():
        if not cell.output:
            continue
        condition = kits.column_conditions()["min"]
        model = read_model((MODELS / f"{cell.name.lower()}.ibs").read_text())
        library = liberty.library_for(kit.liberty, condition)
        found = agreement.timing(library, cell.name, condition)
        load = agreement.CapacitiveLoad(found.loads[-1])
        edges = playback.switchings(cell, model, "min")
        jobs += agreement.model_jobs(cell, model, "min", edges, [load])
        windows += [(cell, found, edge) for edge in playback.EDGES]
    results = Pool(kit, tmp_path / "run", jobs=2, cache=tmp_path / "cache").map(jobs)
    for (cell, found, edge), result in zip(windows, results):
        crossing = agreement.delay(result[0], found, edge, cell.name) + found.start[edge]
        latest = crossing - (measure.EDGE_MIDDLE - measure.LEAD)
        print(f"{cell.name} {edge}: {latest * 1e9:.3f} ns of {measure.window(cell, 'load') * 1e9:.1f} ns")
        assert 1.5 * latest <= measure.window(cell, "load")


@pytest.mark.ngspice
@pytest.mark.parametrize("column", ["typ", "max"])
def test_written_model_against_a_second_simulation(kit, tmp_path, column):
    cell = kits.cell("sg13g2_IOPadOut16mA")
    condition = kits.column_conditions()[column]
    model = read_model((MODELS / f"{cell.name.lower()}.ibs").read_text())
    pool = Pool(kit, tmp_path / "run", jobs=2, cache=tmp_path / "cache")
    result = agreement.run(cell, column, model, condition, pool, tmp_path / "run", kit)
    print(agreement.report(cell, column, condition, result))
    assert len(result.delays) == 12 and len(result.direct_delays) == 4
    sink, source = (point.kit for point in result.direct_currents)
    assert [point.error for point in result.direct_currents] == [pytest.approx(0, abs=0.1)] * 2
    # the model is judged against the kit pad at the largest load, where the tables hold most of the edge
    assert [point.error for point in result.direct_delays[2:]] == [pytest.approx(0, abs=3.0)] * 2
    largest = {point.name.split()[0]: point.kit for point in result.direct_delays[2:]}
    # the checks are tight enough to catch the two edges or the two states exchanged
    assert abs(largest["rising"] - largest["falling"]) / largest["falling"] > 0.06
    if column == "max":
        assert abs(sink - source) / source > 0.02
