import numpy as np
import pytest

from inbisfit import measure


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
