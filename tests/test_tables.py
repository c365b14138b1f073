import numpy as np
import pytest

from inbisfit.ibis.tables import IVTable, Waveform


def test_iv_interpolation_off_the_grid_and_in_the_last_interval():
    table = IVTable([-3.6, -1.0, 0.0, 2.0, 7.2], [-40e-3, -15e-3, 0.0, 12e-3, 30e-3])
    assert table.at(-2.3) == pytest.approx(-27.5e-3)
    assert table.at(1.5) == pytest.approx(9e-3)
    assert table.at(6.9) == pytest.approx(12e-3 + 18e-3 * 4.9 / 5.2)
    assert table.at(np.array([0.0, 2.0])) == pytest.approx([0.0, 12e-3])


def test_tables_refuse_garbled_axes():
    with pytest.raises(ValueError):
        IVTable([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        IVTable([0.0, 1.0], [0.0])
    with pytest.raises(ValueError):
        Waveform([0.0], [0.0], 50.0, 0.0)
    with pytest.raises(ValueError):
        Waveform([1e-9, 0.0], [0.0, 1.0], 50.0, 0.0)
