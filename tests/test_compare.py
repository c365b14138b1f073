import numpy as np
import pytest

from inbisfit.ibis.tables import IVTable
from inbisfit.verify.compare import ComparisonError, error_pct, state_total

VOLTAGE = np.array([-1.2, -0.6, 0.0, 1.65, 3.3, 3.9, 4.5])
DIRECT = np.array([-20e-3, -12e-3, 0.0, 14e-3, 16e-3, 18e-3, 28e-3])


def test_each_region_against_its_own_peak():
    model = DIRECT.copy()
    model[3] += 0.32e-3
    error = error_pct(VOLTAGE, model, DIRECT, 3.3, True)
    assert error[3] == pytest.approx(2.0)
    model = DIRECT.copy()
    model[0] += 0.4e-3
    assert error_pct(VOLTAGE, model, DIRECT, 3.3, True)[0] == pytest.approx(2.0)


def test_drive_error_just_past_two_percent_is_not_hidden_by_the_clamp_peak():
    model = DIRECT.copy()
    model[4] += 0.3201e-3
    assert error_pct(VOLTAGE, model, DIRECT, 3.3, True).max() > 2.0
    assert error_pct(VOLTAGE, model, DIRECT, 3.3, False).max() < 2.0


def test_worst_in_both_orders():
    first = DIRECT.copy()
    first[1] += 0.1e-3
    first[5] += 0.5e-3
    second = DIRECT.copy()
    second[1] += 0.5e-3
    second[5] += 0.1e-3
    assert error_pct(VOLTAGE, first, DIRECT, 3.3, True).max() == pytest.approx(0.5e-3 / 28e-3 * 100)
    assert error_pct(VOLTAGE, second, DIRECT, 3.3, True).max() == pytest.approx(0.5e-3 / 20e-3 * 100)


def test_garbled_currents_fail():
    with pytest.raises(ComparisonError):
        error_pct(VOLTAGE, np.full(7, np.nan), DIRECT, 3.3, True)
    with pytest.raises(ComparisonError):
        error_pct(VOLTAGE, DIRECT, np.zeros(7), 3.3, False)


def test_state_total_uses_the_ibis_axes():
    axis = np.array([-3.6, 0.0, 7.2])
    tables = {
        "pulldown": {"typ": IVTable(axis, axis * 1e-3)},
        "pullup": {"typ": IVTable(axis, -axis * 2e-3)},
        "gnd_clamp": {"typ": IVTable(axis, [-1e-3, 0.0, 0.0])},
        "power_clamp": {"typ": IVTable(axis, [3e-3, 0.0, 0.0])},
    }
    # pad at 1 V with Vcc 3.3 V: pulldown at 1 V, pullup and power clamp at 2.3 V
    assert state_total(tables, "typ", "low", np.array([1.0]), 3.3)[0] == pytest.approx(1e-3)
    assert state_total(tables, "typ", "high", np.array([1.0]), 3.3)[0] == pytest.approx(-4.6e-3)
    # pad at 4.5 V: the power clamp's axis is Vcc - V = -1.2 V
    assert state_total(tables, "typ", "disabled", np.array([4.5]), 3.3)[0] == pytest.approx(3e-3 * 1.2 / 3.6)
