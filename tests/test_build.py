import pytest

from inbisfit import build


def test_cost_lines_add_up_by_cell_and_kind():
    seconds = {("sg13g2_IOPadOut16mA", "tt", "tran"): 4.0, ("sg13g2_IOPadOut16mA", "ss", "tran"): 6.5,
               ("sg13g2_IOPadOut16mA", "tt", "dc"): 1.5, ("sg13g2_IOPadIn", "tt", "transfer"): 2.0,
               ("sg13g2_IOPadOut4mA", "ff", "ac"): 0.5}
    lines = build.cost_lines(seconds)
    assert lines[1].split() == ["cell", "DC", "sweep", "capture", "AC", "transfer", "all"]
    rows = {line.split()[0]: [float(word) for word in line.split()[-5:]] for line in lines[2:-1]}
    assert list(rows) == ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadIn"]
    assert rows["sg13g2_IOPadOut16mA"] == pytest.approx([1.5, 10.5, 0.0, 0.0, 12.0], abs=1e-9)
    assert rows["sg13g2_IOPadOut4mA"] == pytest.approx([0.0, 0.0, 0.5, 0.0, 0.5], abs=1e-9)
    assert lines[-1].split()[:2] == ["all", "cells"]
    assert [float(word) for word in lines[-1].split()[2:]] == pytest.approx([1.5, 10.5, 0.5, 2.0, 14.5], abs=1e-9)


def test_cost_lines_leave_out_a_kind_that_no_job_ran():
    lines = build.cost_lines({("sg13g2_IOPadIn", "tt", "dc"): 1.0})
    assert lines[1].split() == ["cell", "DC", "sweep", "all"]


def test_cost_lines_of_an_unknown_cell_fail():
    with pytest.raises(ValueError):
        build.cost_lines({("sg13g2_IOPadNokit", "tt", "dc"): 1.0})
