from pathlib import Path

import numpy as np
import pytest

from inbisfit.ibis import read
from inbisfit.verify.compare import state_total

MODELS = [path for path in sorted((Path(__file__).resolve().parents[1] / "models").glob("*.ibs"))
          if "[Rising Waveform]" in path.read_text()]


def load_line_level(tables, column, state, iovdd, r_fixture, v_fixture):
    """The pad voltage where the written state's current equals the fixture's, by bisection."""
    def excess(voltage):
        return state_total(tables, column, state, np.array([voltage]), iovdd)[0] - (v_fixture - voltage) / r_fixture

    low, high = -0.5, iovdd + 0.5
    if np.sign(excess(low)) == np.sign(excess(high)):
        raise ValueError("the load line does not cross the state's curve")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if np.sign(excess(middle)) == np.sign(excess(low)) else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("path", MODELS, ids=lambda path: path.name)
def test_waveform_end_levels_against_the_dc_load_line(path):
    # The end of each V-t capture comes from a transient; the load line from the DC sweeps of the same file.
    model = read.read_model(path.read_text())
    assert len(model["waveforms"]) == 4
    worst = 0.0
    for edge, columns in model["waveforms"]:
        state = "high" if edge == "rising" else "low"
        for column, waveform in columns.items():
            iovdd = model["voltage_range"][column]
            level = load_line_level(model["tables"], column, state, iovdd, waveform.r_fixture, waveform.v_fixture)
            swing = np.ptp(waveform.voltage)
            assert waveform.voltage[-1] == pytest.approx(level, abs=0.01 * swing), (edge, column, waveform.v_fixture)
            worst = max(worst, abs(waveform.voltage[-1] - level) / swing * 100)
    print(f"{path.name}: end levels at most {worst:.3f}% of the swing off the load line")


def test_load_line_by_hand():
    # A 100 ohm pulldown against 50 ohm to 3.3 V settles at 3.3 * 100 / 150 = 2.2 V.
    axis = np.array([-3.6, 0.0, 7.2])
    zero = read.IVTable(axis, np.zeros(3))
    tables = {"pulldown": {"typ": read.IVTable(axis, axis / 100)}, "pullup": {"typ": zero},
              "gnd_clamp": {"typ": zero}, "power_clamp": {"typ": zero}}
    assert load_line_level(tables, "typ", "low", 3.3, 50.0, 3.3) == pytest.approx(2.2, abs=1e-9)
