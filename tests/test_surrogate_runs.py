import numpy as np
import pytest

from inbisfit import build as builds, extract, heldout, kit as kits, measure, surrogate
from inbisfit.runner import Pool

pytestmark = pytest.mark.ngspice


def grid(process):
    return [kits.condition(process, *surrogate.domain_point(a, b))
            for a, b in ((0, 0), (1, 0), (0, 1), (1, 1), (0.5, 0), (0, 0.5), (1, 0.5), (0.5, 1), (0.5, 0.5))]


def test_left_out_condition_against_a_second_simulation(kit, tmp_path):
    cell = kits.cell("out16ma")
    conditions = grid("tt")
    centre = conditions.pop()
    pool = Pool(kit, tmp_path / "run", jobs=2, cache=tmp_path / "cache")
    raws = measure.run(cell, {condition: condition for condition in conditions + [centre]}, pool, tmp_path / "run")
    fit = surrogate.ProcessFit.from_columns(
        cell, [extract.column(cell, raws[condition], condition.iovdd) for condition in conditions])
    direct = extract.column(cell, raws[centre], centre.iovdd)
    predicted = fit.predict(centre)

    # pulldown at Vcc, within 2% of the direct run
    assert predicted.pulldown.at(centre.iovdd) == pytest.approx(direct.pulldown.at(centre.iovdd), rel=0.02)
    assert direct.pulldown.at(centre.iovdd) == pytest.approx(16.7e-3, rel=0.1)
    # rising edge into 50 ohm to iovss, 50% crossing within 5% of its time from the stimulus
    for edge, rising in (("rising", True), ("falling", False)):
        reference, other = getattr(direct, edge)[0], getattr(predicted, edge)[0]
        assert (other.voltage[-1] > other.voltage[0]) == rising
        level = (reference.voltage[0] + reference.voltage[-1]) / 2
        times = [extract.crossing(wave.time, wave.voltage, level, rising) - measure.LEAD
                 for wave in (reference, other)]
        assert times[1] == pytest.approx(times[0], rel=0.05)
    figures = heldout.figures(cell, direct, predicted)
    assert heldout.share_of_bound(figures) < 1


def test_build_fits_and_saves_a_surrogate(kit, tmp_path, monkeypatch, capsys):
    # corners and centre alone, so that the test runs 5 conditions a process corner
    monkeypatch.setattr(surrogate, "training_conditions",
                        lambda process, size=None: grid(process)[:4] + grid(process)[8:])
    monkeypatch.setattr(surrogate, "MAXIMUM_SIZE", surrogate.TRAINING_SIZE)
    paths = builds.build(["in"], tmp_path / "out", jobs=2, cache=tmp_path / "cache")
    assert [path.name for path in paths] == ["sg13g2_iopadin.ibs"]
    saved = surrogate.location(tmp_path / "out", kits.cell("in"))
    model = surrogate.Surrogate.load(saved, kit)
    assert sorted(model.fits) == sorted(kits.PROCESSES)
    assert all(len(fit.conditions) == 5 for fit in model.fits.values())
    column = model.predict(kits.condition("ss", 3.2, 30.0))
    assert column.vinl < column.vinh and column.c_comp > 0
    assert column.gnd_clamp.at(-1.0) < 0 < column.power_clamp.at(-1.0)
    err = capsys.readouterr().err
    # 5 conditions at each process corner and the typ column
    assert "1 cell(s) at 16 conditions took" in err
    assert f"{tmp_path / 'out'}: 64 runs simulated, 0 from the cache" in err
    assert "done, 0 left:" in err
    for process in kits.PROCESSES:
        assert f"{saved}: {process} from 5 conditions, leave-one-out worst" in err
