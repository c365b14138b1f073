import contextlib
import io
import json
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from inbisfit import build as builds, cli, kit as kits, request, surrogate
from inbisfit.ibis import check, extract
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Pool
from inbisfit.studies import model as model_study
from inbisfit.surrogate import heldout

pytestmark = pytest.mark.ngspice


def grid(process):
    return [kits.condition(process, *surrogate.domain_point(a, b))
            for a, b in ((0, 0), (1, 0), (0, 1), (1, 1), (0.5, 0), (0, 0.5), (1, 0.5), (0.5, 1), (0.5, 0.5))]


@pytest.mark.slow(32)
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


def small_training(process, size=None):
    """The corners and centre of the domain and the build's column at this process, 5 or 6 conditions."""
    column = next(condition for condition in kits.column_conditions().values() if condition.process == process)
    return list(dict.fromkeys(grid(process)[:4] + grid(process)[8:] + [column]))


@pytest.fixture(scope="module")
def small_build(tmp_path_factory):
    """A build of the In pad with small training sets, its folder and what it printed. Its tests are one
    xdist_group, which --dist loadgroup runs in one pytest-xdist worker, so that it builds once."""
    folder = tmp_path_factory.mktemp("small")
    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch:
        for name in ("PDK_ROOT", "PDK"):
            patch.setenv(name, os.environ.get(name, ""))
        patch.setattr(surrogate, "training_conditions", small_training)
        patch.setattr(surrogate, "MAXIMUM_SIZE", surrogate.TRAINING_SIZE)
        with contextlib.redirect_stderr(printed):
            paths = builds.build(["in"], folder / "out", jobs=2, cache=folder / "cache")
    return folder / "out", paths, printed.getvalue()


@pytest.mark.xdist_group("small_build")
def test_build_fits_and_saves_a_surrogate(kit, small_build):
    out, paths, err = small_build
    assert [path.name for path in paths] == ["sg13g2_iopadin.ibs"]
    saved = surrogate.location(out, kits.cell("in"))
    model = surrogate.Surrogate.load(saved, kit)
    assert sorted(model.fits) == sorted(kits.PROCESSES)
    sizes = {"tt": 6, "ss": 5, "ff": 5}
    assert {process: len(fit.conditions) for process, fit in model.fits.items()} == sizes
    column = model.predict(kits.condition("ss", 3.2, 30.0))
    assert column.vinl < column.vinh and column.c_comp > 0
    assert column.gnd_clamp.at(-1.0) < 0 < column.power_clamp.at(-1.0)
    # the corners and centre at each process corner and the typ column
    assert "1 cell(s) at 16 conditions took" in err
    # at each condition a DC sweep, an AC run and the transfer's coarse and fine sweeps up and down
    assert f"{out}: 96 runs simulated, 0 from the cache" in err
    assert "done, 0 left:" in err
    for process, size in sizes.items():
        assert f"{saved}: {process} from {size} conditions, leave-one-out worst" in err


@pytest.mark.xdist_group("small_build")
def test_model_at_the_build_columns_equals_the_simulated_model(kit, small_build, tmp_path):
    out, paths, _ = small_build
    cell = kits.cell("in")
    arguments = (3.3, 25.0, model_study.column_tolerance(), kits.TEMPERATURE_RANGE)
    path, _ = request.write_model(cell, out, *arguments, out=tmp_path, kit=kit)
    chosen = request.placements(*arguments)
    _, simulated = model_study.written_columns(paths[0], chosen)
    _, predicted = model_study.written_columns(path, chosen)
    for name in chosen:
        assert heldout.share_of_bound(heldout.figures(cell, simulated[name], predicted[name])) <= 1, name
    assert check.check_file(path) == [] and check.peer_messages(path.read_text()) == []


@pytest.mark.xdist_group("small_build")
def test_model_at_a_held_out_corner_equals_the_prediction_there(kit, small_build, tmp_path):
    out, _, _ = small_build
    cell = kits.cell("in")
    model = surrogate.Surrogate.load(surrogate.location(out, cell), kit)
    for corner, (column, iovdd, temperature) in model_study.HELD_OUT.items():
        arguments = model_study.held_out_request(column, iovdd, temperature)
        path, _ = request.write_model(cell, out, *arguments, out=tmp_path, kit=kit)
        chosen = request.placements(*arguments)
        _, written = model_study.written_columns(path, chosen)
        condition = chosen[column].condition
        assert model_study.written_share(cell, model.predict(condition), written[column]) <= 1, corner


@pytest.mark.xdist_group("small_build")
def test_clipped_model_names_the_request_and_passes_both_readers(small_build, tmp_path, capsys):
    out, _, _ = small_build
    status = cli.main(["model", "in", "--supply", "3.1", "--temperature", "130", "--clip", "--build", str(out),
                       "--out", str(tmp_path)])
    assert status == 0
    path = Path(capsys.readouterr().out.strip())
    assert path == tmp_path / "sg13g2_iopadin_3p1v_125c.ibs"
    text = path.read_text()
    notes = " ".join(text.split("[Notes]", 1)[1].split("[Disclaimer]", 1)[0].split())
    assert "typ: tt, iovdd 3.1 V, vdd 1.12 V, 125 C." in notes
    assert "min: ss, iovdd 3 V, vdd 1.08 V, 125 C." in notes
    assert ("typ: the request gives iovdd 3.1 V and 130 C, outside the domain, and --clip moved it to the "
            "condition above.") in notes
    assert "min: the request gives iovdd 2.945 V and 125 C" in notes
    assert "Made by: inbisfit model sg13g2_IOPadIn --supply 3.1 --temperature 130 --tolerance 5" in notes
    assert check.check_file(path) == [] and check.peer_messages(text) == []


@pytest.mark.xdist_group("small_build")
def test_stale_surrogate_names_the_build_that_writes_it_again(kit, small_build, tmp_path):
    out, _, _ = small_build
    copy = tmp_path / "build"
    shutil.copytree(out / "surrogate", copy / "surrogate")
    path = surrogate.location(copy, kits.cell("in"))
    with np.load(path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    metadata = json.loads(str(arrays.pop("metadata")))
    metadata["digests"]["netlist"][1] = "0" * 64
    np.savez_compressed(path, metadata=np.array(json.dumps(metadata)), **arrays)
    with pytest.raises(surrogate.SurrogateError, match=re.escape(
            f"build it again with inbisfit build sg13g2_IOPadIn --out {copy}")):
        request.write_model(kits.cell("in"), copy, 3.3, 25.0, kit=kit)
    assert not (copy / "models").exists()
