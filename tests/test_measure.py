import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.simulate import measure


def admittance(capacitance, frequency, conductance=1e-2):
    # vpad#branch is the current out of the pad through the source.
    return -(conductance + 2j * np.pi * frequency * capacitance)


def test_c_comp_from_the_flat_band():
    frequency = np.logspace(6, 9, 31)
    vectors = {"frequency": frequency, "vpad#branch": admittance(250e-15, frequency)}
    assert measure.c_comp(vectors) == pytest.approx(250e-15, rel=1e-9)


def test_c_comp_averages_only_the_flat_band():
    frequency = np.logspace(6, 9, 31)
    capacitance = np.where(frequency > 3e8, 400e-15, 250e-15)
    vectors = {"frequency": frequency, "vpad#branch": admittance(capacitance, frequency)}
    assert measure.c_comp(vectors) == pytest.approx(250e-15, rel=1e-9)


def test_c_comp_band_edge_just_past_two_percent():
    frequency = np.logspace(6, 9, 31)
    capacitance = np.full_like(frequency, 250e-15)
    capacitance[0] = 250e-15 * 1.0201
    capacitance[1] = 250e-15 * 1.0199
    vectors = {"frequency": frequency, "vpad#branch": admittance(capacitance, frequency)}
    expected = np.mean(capacitance[1:])
    assert measure.c_comp(vectors) == pytest.approx(expected, rel=1e-12)


def test_c_comp_without_a_flat_band_fails():
    frequency = np.logspace(6, 9, 31)
    vectors = {"frequency": frequency, "vpad#branch": admittance(frequency * 1e-24, frequency)}
    with pytest.raises(measure.MeasurementError):
        measure.c_comp(vectors)


def test_c_comp_negative_fails():
    frequency = np.logspace(6, 9, 31)
    vectors = {"frequency": frequency, "vpad#branch": admittance(-250e-15, frequency)}
    with pytest.raises(measure.MeasurementError):
        measure.c_comp(vectors)


def test_capture_starts_lead_before_the_stimulus():
    time = np.linspace(0, 5e-9, 501)
    voltage = np.where(time > 2e-9, 1.0, 0.0)
    edge = measure.capture({"time": time, "v(pad)": voltage}, 50.0, 0.0)
    start = measure.EDGE_MIDDLE - measure.LEAD
    assert edge.time[0] == 0.0
    assert edge.time[-1] == pytest.approx(5e-9 - start)
    step = np.flatnonzero(edge.voltage > 0.5)[0]
    assert edge.time[step] + start == pytest.approx(2.01e-9)


def test_capture_garbled_fails():
    with pytest.raises(measure.MeasurementError):
        measure.capture({"time": np.array([0.0, 1e-10]), "v(pad)": np.array([0.0, 1.0])}, 50.0, 0.0)
    time = np.linspace(0, 5e-9, 50)
    with pytest.raises(measure.MeasurementError):
        measure.capture({"time": time, "v(pad)": np.full(50, np.nan)}, 50.0, 0.0)


def test_sweep_sign_is_into_the_pad():
    vectors = {"v-sweep": np.array([0.0, 1.0, 2.0]), "vpad#branch": np.array([0.0, -1e-3, -2e-3])}
    assert measure.sweep(vectors).current == pytest.approx([0.0, 1e-3, 2e-3])


def settling(share, span=measure.MOVEMENT_SPAN):
    """An edge of 2 V that ends with a linear drift of share of its swing over the last span."""
    time = np.linspace(0.0, 5e-9, 501)
    voltage = np.where(time < 1e-9, 0.0, 2.0)
    tail = time > time[-1] - span
    voltage[tail] += 2.0 * share * (time[tail] - (time[-1] - span)) / span
    return time, voltage


@pytest.mark.parametrize("share", [0.99e-3, 1.01e-3])
def test_movement_just_inside_and_past_the_limit(share):
    time, voltage = settling(share)
    # the drift adds to the swing that it is judged against
    assert measure.movement(time, voltage) == pytest.approx(share / (1 + share), rel=1e-9)
    if share < measure.MOVEMENT_LIMIT:
        measure.settled(time, voltage, "case")
    else:
        with pytest.raises(measure.MeasurementError, match=r"^out4ma min rising: the pad moves 0\.101% of its swing"):
            measure.settled(time, voltage, "out4ma min rising")


def test_movement_takes_the_range_of_a_ringing_tail():
    time = np.linspace(0.0, 5e-9, 501)
    voltage = np.where(time < 1e-9, 0.0, 1.0)
    voltage[-10] += 0.004
    assert measure.movement(time, voltage) == pytest.approx(0.004)
    assert measure.movement(time, -voltage) == pytest.approx(0.004)


def test_movement_before_the_last_span_does_not_count():
    time = np.linspace(0.0, 5e-9, 501)
    voltage = np.interp(time, [0.0, 5e-9 - 1.1 * measure.MOVEMENT_SPAN], [0.0, 2.0])
    assert measure.movement(time, voltage) == 0.0
    voltage = np.interp(time, [0.0, 5e-9 - 0.9 * measure.MOVEMENT_SPAN], [0.0, 2.0])
    assert measure.movement(time, voltage) > measure.MOVEMENT_LIMIT


@pytest.mark.parametrize("time, voltage, reason", [
    (np.linspace(0, 5e-9, 11), np.full(11, 1.0), "does not swing"),
    (np.linspace(0, 0.1e-9, 11), np.linspace(0, 1, 11), "shorter than 200 ps"),
    (np.linspace(0, 5e-9, 11), np.concatenate([np.linspace(0, 1, 10), [np.nan]]), "garbled"),
    (np.linspace(5e-9, 0, 11), np.linspace(0, 1, 11), "garbled"),
    (np.linspace(0, 5e-9, 11), np.linspace(0, 1, 10), "garbled"),
    (np.array([]), np.array([]), "garbled"),
    (np.concatenate([np.linspace(0, 4e-9, 10), [np.nan]]), np.linspace(0, 1, 11), "garbled"),
    (np.concatenate([np.linspace(0, 4e-9, 10), [np.inf]]), np.linspace(0, 1, 11), "garbled"),
    (np.linspace(0, 5e-9, 12).reshape(2, 6), np.linspace(0, 1, 12).reshape(2, 6), "garbled"),
])
def test_waveform_that_cannot_be_judged_fails(time, voltage, reason):
    with pytest.raises(measure.MeasurementError, match=f"^case: .*{reason}"):
        measure.settled(time, voltage, "case")


@pytest.mark.parametrize("name, kind, steps", [("out4ma", "capture", 500), ("out4ma", "line", 10000),
                                               ("out4ma", "playback", 10000), ("out30ma", "capture", 1000),
                                               ("in", "playback", 2000), ("out4ma", "path", 8400),
                                               ("inout30ma", "path", 1700)])
def test_window_is_its_count_of_print_steps(name, kind, steps):
    cell = kits.cell(name)
    assert measure.window(cell, kind) == pytest.approx(steps * 10e-12, rel=1e-12)
    assert measure.stop_time(cell, kind) == pytest.approx(measure.EDGE_MIDDLE - measure.LEAD + steps * 10e-12)


def test_window_of_an_unknown_kind_or_of_no_capture_fails():
    with pytest.raises(measure.MeasurementError, match="no transient of kind eye"):
        measure.window(kits.cell("out4ma"), "eye")
    with pytest.raises(measure.MeasurementError, match="sg13g2_IOPadIn has no capture window"):
        measure.window(kits.cell("in"), "capture")
    with pytest.raises(measure.MeasurementError, match="sg13g2_IOPadIn has no path window"):
        measure.window(kits.cell("in"), "path")


def test_capture_windows_are_shorter_than_the_staircase():
    for cell in kits.CELLS.values():
        if cell.output:
            assert measure.window(cell, "capture") < measure.window(cell, "line")


def test_deck_of_a_run_does_not_depend_on_the_other_conditions_of_its_job(kit):
    cell = kits.cell("inout30ma")
    alone, first = kits.condition("tt", 3.0, 125.0), kits.condition("tt", 3.6, -40.0)
    text = measure.libraries(kit, "tt", "/tmp")
    for make in (measure.dc_job, measure.tran_job, measure.ac_job, measure.transfer_job, measure.line_job):
        one = make(cell, "tt", [alone], text, kit.netlist)
        both = make(cell, "tt", [first, alone], text, kit.netlist)
        assert one.deck == both.deck
        assert both.runs[len(one.runs):] == one.runs
