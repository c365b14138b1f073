from pathlib import Path

import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.ibis import extract
from inbisfit.simulate import measure

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def typ():
    voltage, low, high, twin = np.loadtxt(CASES / "out16ma_typ_sweeps.csv", delimiter=",", unpack=True)
    return voltage, measure.Sweep(voltage, low), measure.Sweep(voltage, high), twin


def at(voltage, values, point):
    return float(np.interp(point, voltage, values))


def test_pulldown_line_loses_the_off_transistor(typ):
    # The first plan's extraction: the line through the pulldown at 0 V gives a clamp of the wrong sign
    # (+0.36 mA at -1.2 V with this 0.2 V window), which the zero rule then drops.
    voltage, low, high, twin = typ
    wrong = extract.line_clamp(voltage, low.current, 0.0, -1)
    slope, intercept = np.polyfit(voltage[(voltage >= 0) & (voltage <= 0.2 + 1e-9)],
                                  low.current[(voltage >= 0) & (voltage <= 0.2 + 1e-9)], 1)
    raw_difference = low.current[0] - (slope * voltage[0] + intercept)
    assert raw_difference > 0.1e-3
    assert wrong[0] == 0.0
    assert at(voltage, twin, -1.2) == pytest.approx(-4.53e-3, abs=0.01e-3)


def test_ground_clamp_from_the_high_state(typ):
    voltage, low, high, twin = typ
    _, pulldown, pullup, ground, power = extract.output_only(low, high, 3.3)
    assert at(voltage, ground, -1.2) == pytest.approx(at(voltage, twin, -1.2), rel=0.1)
    assert at(voltage, power, 4.5) == pytest.approx(at(voltage, twin, 4.5), rel=0.1)
    assert np.all(ground[voltage >= 0] == 0) and np.all(ground <= 0)
    assert np.all(power[voltage <= 3.3 + 1e-9] == 0) and np.all(power >= 0)


def test_each_state_adds_up_to_its_sweep(typ):
    voltage, low, high, _ = typ
    _, pulldown, pullup, ground, power = extract.output_only(low, high, 3.3)
    assert np.max(np.abs(pulldown + ground + power - low.current)) < 1e-15
    assert np.max(np.abs(pullup + ground + power - high.current)) < 1e-15
    assert at(voltage, pulldown, 0.0) == pytest.approx(0.0, abs=1e-6)
    assert at(voltage, pullup, 3.3) == pytest.approx(0.0, abs=1e-6)


def test_high_state_below_ground_is_kept(typ):
    # The real pad driven high at -1.2 V: the pullup's -16 mA and the off NMOS's -4.5 mA.
    voltage, low, high, _ = typ
    tables = extract.iv_tables(*extract.output_only(low, high, 3.3), 3.3, 3.6)
    model = tables["pullup"].at(3.3 + 1.2) + tables["gnd_clamp"].at(-1.2) + tables["power_clamp"].at(3.3 + 1.2)
    assert model == pytest.approx(high.current[0], rel=1e-9)
    assert high.current[0] == pytest.approx(-20.83e-3, abs=0.01e-3)


def test_zero_rule_just_past_each_side():
    voltage = np.linspace(-1.2, 1.0, 23)
    flat = np.full_like(voltage, -16e-3)
    for bump, kept in ((+1e-6, False), (-1e-6, True)):
        current = flat + np.where(voltage < -1.0, bump, 0.0)
        clamp = extract.line_clamp(voltage, current, 0.0, -1)
        assert (clamp[0] != 0) == kept
        assert np.all(clamp[voltage > -1.0 + 1e-9] == 0)


def test_power_clamp_zero_rule_in_both_senses():
    voltage = np.linspace(2.0, 4.5, 26)
    line = 16e-3 + 0.3e-3 * (voltage - 3.3)
    above = voltage > 3.3 + 1e-9
    sinking = extract.line_clamp(voltage, line + np.where(above, 1e-3, 0), 3.3, +1)
    sourcing = extract.line_clamp(voltage, line - np.where(above, 1e-3, 0), 3.3, +1)
    assert sinking[above] == pytest.approx(1e-3, abs=1e-12)
    assert np.all(sourcing == 0)


def test_line_clamp_needs_a_sweep_past_the_rail():
    voltage = np.linspace(0.0, 1.0, 11)
    with pytest.raises(extract.ExtractionError):
        extract.line_clamp(voltage, voltage * 1e-3, 0.0, -1)


def test_extend_continues_the_end_slopes():
    voltage = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    current = np.array([-4.0, -1.5, 0.0, 1.0, 1.5]) * 1e-3
    low_v, low_i = extract.extend(voltage, current, -3.0, 6.0)
    assert low_v[0] == -3.0 and low_v[-1] == 6.0
    assert low_i[0] == pytest.approx(-4e-3 + (-2.0) * np.polyfit(voltage[:3], current[:3], 1)[0])
    assert low_i[-1] == pytest.approx(1.5e-3 + 5.0 * np.polyfit(voltage[-3:], current[-3:], 1)[0])
    with pytest.raises(extract.ExtractionError):
        extract.extend(voltage[::-1], current, -3.0, 6.0)


def test_subtract_needs_the_same_points():
    with pytest.raises(extract.ExtractionError):
        extract.subtract(np.zeros(5), np.zeros(4))
    assert extract.subtract(np.array([3.0, 5.0]), np.array([1.0, 1.0]), np.array([0.5, 2.0])) == pytest.approx([1.5, 2.0])


def test_output_only_needs_shared_points():
    voltage = np.linspace(-1.2, 4.5, 10)
    with pytest.raises(extract.ExtractionError):
        extract.output_only(measure.Sweep(voltage, voltage), measure.Sweep(voltage + 0.01, voltage), 3.3)


def test_ramp_by_hand():
    # A straight edge from 0 to 1 V between 1 and 2 ns: 20% at 1.2 ns, 80% at 1.8 ns.
    time = np.array([0.0, 1e-9, 2e-9, 5e-9])
    voltage = np.array([0.0, 0.0, 1.0, 1.0])
    edge = measure.Capture(time, voltage, 50.0, 0.0)
    ramp = extract.ramp(edge)
    assert ramp.dv == pytest.approx(0.6)
    assert ramp.dt == pytest.approx(0.6e-9)
    falling = extract.ramp(measure.Capture(time, 1.0 - voltage, 50.0, 3.3))
    assert falling.dv == pytest.approx(0.6) and falling.dt == pytest.approx(0.6e-9)


def test_ramp_of_a_flat_waveform_fails():
    with pytest.raises(extract.ExtractionError):
        extract.ramp(measure.Capture(np.array([0.0, 1e-9]), np.array([0.5, 0.5005]), 50.0, 0.0))


def test_crossing_that_never_happens_fails():
    with pytest.raises(extract.ExtractionError):
        extract.crossing(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.4, 0.45]), 0.5, True)


@pytest.fixture(scope="module")
def tri():
    voltage, low, high, disabled = np.loadtxt(CASES / "triout16ma_typ_sweeps.csv", delimiter=",", unpack=True)
    return voltage, *(measure.Sweep(voltage, current) for current in (low, high, disabled))


def test_disabled_pad_low_state_past_vcc(tri):
    # The first plan swept the low state to Vcc only and took the whole clamp from its extension: 17.2 mA
    # at 6.6 V where the pad draws 111.5 mA. Swept to Vcc + 1.2 V and subtracted first, the sum is the pad.
    voltage, low, high, disabled = tri
    tables = extract.iv_tables(*extract.with_disabled(low, high, disabled, 3.3), 3.3, 3.6)
    total = tables["pulldown"].at(4.5) + tables["gnd_clamp"].at(4.5) + tables["power_clamp"].at(3.3 - 4.5)
    assert total == pytest.approx(27.718e-3, abs=0.001e-3)
    assert total == pytest.approx(low.current[-1], rel=1e-12)
    assert tables["pulldown"].at(4.5) == pytest.approx(16.60e-3, abs=0.01e-3)
    past = np.linspace(3.3, 6.6, 34)
    assert np.all(np.diff(tables["pulldown"].at(past)) > 0)


def test_disabled_pad_states_add_up(tri):
    voltage, low, high, disabled = tri
    _, pulldown, pullup, ground, power = extract.with_disabled(low, high, disabled, 3.3)
    assert np.max(np.abs(pulldown + ground + power - low.current)) < 1e-15
    assert np.max(np.abs(pullup + ground + power - high.current)) < 1e-15
    assert np.max(np.abs(ground + power - disabled.current)) < 1e-15
    assert at(voltage, ground, -1.2) == pytest.approx(-4.533e-3, abs=0.001e-3)
    assert at(voltage, pullup, -1.2) == pytest.approx(-16.30e-3, abs=0.01e-3)


def test_split_clamps_off_the_grid_in_the_last_interval():
    voltage = np.array([-1.2, 0.0, 1.5, 3.0, 3.5])
    disabled = np.array([-4.0, -0.1, 0.2, 0.5, 6.0]) * 1e-3
    ground, power = extract.split_clamps(voltage, disabled, 3.3)
    held = 0.5e-3 + 0.6 * 5.5e-3
    assert ground == pytest.approx([-4.0e-3, -0.1e-3, 0.2e-3, 0.5e-3, held])
    assert power == pytest.approx([0, 0, 0, 0, 6.0e-3 - held])


def test_split_clamps_needs_a_sweep_past_vcc():
    voltage = np.linspace(-1.2, 3.3, 10)
    with pytest.raises(extract.ExtractionError):
        extract.split_clamps(voltage, voltage * 1e-3, 3.3)


def test_with_disabled_needs_shared_points():
    voltage = np.linspace(-1.2, 4.5, 10)
    sweep = measure.Sweep(voltage, voltage * 1e-3)
    shifted = measure.Sweep(voltage + 0.01, voltage * 1e-3)
    with pytest.raises(extract.ExtractionError):
        extract.with_disabled(sweep, sweep, shifted, 3.3)
    with pytest.raises(extract.ExtractionError):
        extract.with_disabled(sweep, shifted, sweep, 3.3)


def test_column_of_a_disabled_pad_takes_the_mean_c_comp(tri):
    voltage, low, high, disabled = tri
    time = np.linspace(0.0, 5e-9, 51)
    rise = np.clip((time - 1e-9) / 1e-9, 0.0, 1.0)
    captures = {("rising", "ground"): measure.Capture(time, 0.8 * rise, 50.0, 0.0),
                ("rising", "supply"): measure.Capture(time, 2.5 + 0.8 * rise, 50.0, 3.3),
                ("falling", "ground"): measure.Capture(time, 0.8 * (1 - rise), 50.0, 0.0),
                ("falling", "supply"): measure.Capture(time, 3.3 - 0.8 * rise, 50.0, 3.3)}
    raw = measure.Raw(kits.condition("tt", 3.3, 25.0), {"low": low, "high": high, "disabled": disabled},
                      captures, {"low": 200e-15, "high": 300e-15, "disabled": 160e-15})
    column = extract.column(kits.cell("sg13g2_IOPadTriOut16mA"), raw, 3.6)
    assert column.c_comp == pytest.approx(220e-15)
    assert column.c_comp_states == {"low": 200e-15, "high": 300e-15, "disabled": 160e-15}
    assert column.gnd_clamp.at(-1.2) == pytest.approx(disabled.current[0])
    with pytest.raises(extract.ExtractionError):
        extract.column(kits.cell("sg13g2_IOPadIn"), raw, 3.6)
