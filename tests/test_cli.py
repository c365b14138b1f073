import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inbisfit import cli, kit as kits
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Pool

ROOT = Path(__file__).parent.parent
DOMAIN = "(iovdd 3.0 to 3.6 V, temperature -40 to 125 C)"


def inbisfit(*arguments, **environment):
    variables = {**os.environ, **environment}
    variables["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    variables = {name: value for name, value in variables.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "inbisfit", *arguments], capture_output=True, text=True,
                          env=variables, timeout=900)


def broken_kit(kit, folder):
    """A copy of the kit, linked file by file, whose ss section of cornerMOShv.lib places an unknown diode model."""
    source = kit.root
    copy = Path(folder) / kits.KIT
    models = copy / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/osdi", "libs.ref", "CHANGELOG.md"):
        (copy / name).symlink_to(source / name)
    for path in (source / "libs.tech" / "ngspice" / "models").iterdir():
        if path.name != "cornerMOShv.lib":
            (models / path.name).symlink_to(path)
    text, count = re.subn(r"(?m)^(\.LIB mos_ss)$", r"\1\ndbroken iovdd 0 nosuchdiode",
                          (source / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib").read_text())
    assert count == 1
    (models / "cornerMOShv.lib").write_text(text)
    return Path(folder)


def test_unknown_cell_exits_two(kit, tmp_path):
    done = inbisfit("build", "nosuchcell", "--out", str(tmp_path / "out"), "--cache", str(tmp_path / "cache"))
    assert done.returncode == 2
    assert "inbisfit: unknown cell nosuchcell: the sg13g2_io cells modelled here are" in done.stderr
    assert "Traceback" not in done.stderr


def test_supply_pad_is_no_model_and_exits_two(kit, tmp_path):
    done = inbisfit("build", "sg13g2_IOPadIOVdd", "--out", str(tmp_path / "out"),
                    "--cache", str(tmp_path / "cache"))
    assert done.returncode == 2
    assert "inbisfit: unknown cell sg13g2_IOPadIOVdd" in done.stderr


def test_every_cell_is_looked_up_before_a_build(kit, tmp_path):
    done = inbisfit("build", "out16ma", "sg13g2_IOPadIOVdd", "--out", str(tmp_path / "out"),
                    "--cache", str(tmp_path / "cache"))
    assert done.returncode == 2
    assert "inbisfit: unknown cell sg13g2_IOPadIOVdd" in done.stderr
    assert not (tmp_path / "out").exists()


def test_empty_kit_root_exits_two(tmp_path):
    (tmp_path / "pdk").mkdir()
    done = inbisfit("build", "out16ma", "--out", str(tmp_path / "out"), "--cache", str(tmp_path / "cache"),
                    PDK_ROOT=str(tmp_path / "pdk"))
    assert done.returncode == 2
    assert f"inbisfit: kit ihp-sg13g2 not found under PDK_ROOT={tmp_path / 'pdk'}" in done.stderr


def test_unset_kit_root_exits_two(tmp_path):
    done = inbisfit("build", "out16ma", "--out", str(tmp_path / "out"), "--cache", str(tmp_path / "cache"),
                    PDK_ROOT=None)
    assert done.returncode == 2
    assert "inbisfit: PDK_ROOT is not set" in done.stderr


def test_unsupported_kit_is_named(kit):
    with pytest.raises(kits.KitError, match="kit nokit is not supported"):
        kits.Kit(name="nokit")


@pytest.mark.parametrize("iovdd, temperature", [(3.61, 25.0), (3.7, 25.0), (2.99, 25.0), (3.3, 125.01),
                                                (3.3, 130.0), (3.3, -40.01)])
def test_condition_outside_the_domain_fails(iovdd, temperature):
    with pytest.raises(kits.KitError) as raised:
        kits.condition("tt", iovdd, temperature)
    assert f"condition tt {iovdd} V {temperature} C is outside the fit domain {DOMAIN}" == str(raised.value)


@pytest.mark.parametrize("iovdd, temperature", [(3.6, 125.0), (3.0, -40.0), (3.6, -40.0), (3.0, 125.0)])
def test_condition_at_the_domain_edge_passes(iovdd, temperature):
    condition = kits.condition("tt", iovdd, temperature)
    assert (condition.iovdd, condition.temperature) == (iovdd, temperature)


@pytest.mark.parametrize("column, values", [("min", ("ss", 3.0, 130.0)), ("max", ("ff", 3.7, -40.0))])
def test_build_outside_the_domain_exits_two(kit, tmp_path, monkeypatch, capsys, column, values):
    monkeypatch.setitem(kits.COLUMN_CONDITIONS, column, values)
    status = cli.main(["build", "out16ma", "--out", str(tmp_path / "out"), "--cache", str(tmp_path / "cache")])
    assert status == 2
    assert f"is outside the fit domain {DOMAIN}" in capsys.readouterr().err


@pytest.mark.slow(8)
@pytest.mark.ngspice
def test_failed_run_exits_two_and_keeps_the_cache(kit, tmp_path, monkeypatch):
    root = broken_kit(kit, tmp_path / "pdk")
    out, cache = tmp_path / "out", tmp_path / "cache"
    done = inbisfit("build", "out16ma", "--out", str(out), "--cache", str(cache), "--jobs", "1", "--no-surrogate",
                    PDK_ROOT=str(root))
    assert done.returncode == 2
    assert "inbisfit: sg13g2_IOPadOut16mA ss V-t: tran" in done.stderr
    assert "nosuchdiode" in done.stderr
    assert "Traceback" not in done.stderr
    # The 4 ff captures precede the failure, since the captures go first and ff sorts first. The tt captures
    # and the ff sweeps, already queued to the worker when ss failed, may add 4 and 2 runs, and the later jobs
    # are dropped.
    entries = list(cache.rglob("*.npz"))
    assert 4 <= len(entries) <= 10
    for entry in entries:
        with np.load(entry) as archive:
            assert str(archive["__key__"]) == entry.stem

    # the ff captures again, all from the cache
    monkeypatch.setenv("PDK_ROOT", str(root))
    copy = kits.Kit()
    top = kits.column_conditions()["max"]
    pool = Pool(copy, out / "run", jobs=1, cache=cache)
    jobs = measure.measure(kits.cell("out16ma"), top.process, [top], pool, out / "run",
                           netlist=(out / "netlist" / copy.netlist.name).resolve(), kinds=("tran",))
    pool.map(list(jobs.values()))
    assert (pool.hits, pool.misses) == (4, 0)


def test_build_without_a_cell_builds_every_cell(monkeypatch):
    built = []
    monkeypatch.setattr(cli, "build", lambda cells, *arguments, training: built.append((cells, training)))
    assert cli.main(["build", "--out", "unused"]) == 0
    assert cli.main(["build", "in", "--out", "unused", "--no-surrogate"]) == 0
    assert built == [(list(kits.CELLS), True), (["in"], False)]


@pytest.mark.slow(5)
def test_second_output_folder_simulates_nothing(kit, tmp_path):
    cache = tmp_path / "cache"
    first = inbisfit("build", "in", "--out", str(tmp_path / "first"), "--cache", str(cache), "--jobs", "1",
                     "--no-surrogate")
    assert first.returncode == 0, first.stderr
    # at each of the 3 columns a DC sweep, an AC run and the transfer's coarse and fine sweeps up and down
    assert f"{tmp_path / 'first'}: 18 runs simulated, 0 from the cache" in first.stderr
    second = inbisfit("build", "in", "--out", str(tmp_path / "second"), "--cache", str(cache), "--jobs", "1",
                      "--no-surrogate")
    assert second.returncode == 0, second.stderr
    assert f"{tmp_path / 'second'}: 0 runs simulated, 18 from the cache" in second.stderr
    models = [[line for line in (tmp_path / name / "models" / "sg13g2_iopadin.ibs").read_text().splitlines()
               if not line.startswith("[Date]")] for name in ("first", "second")]
    assert models[0] == models[1]


@pytest.mark.parametrize("where", ["file", "below a file"])
def test_cache_that_is_no_folder_exits_one(tmp_path, where):
    plain = tmp_path / "plain"
    plain.write_text("not a cache\n")
    cache = plain if where == "file" else plain / "cache"
    done = inbisfit("build", "in", "--out", str(tmp_path / "out"), "--cache", str(cache))
    assert done.returncode == 1
    assert f"inbisfit: the run cache {cache}" in done.stderr
    assert "Traceback" not in done.stderr
    assert plain.read_text() == "not a cache\n"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("where, reason", [("file", "is not a folder"),
                                           ("below a file", "can't be used: Not a directory"),
                                           ("without write access", "can't be used: No such file or directory")])
def test_output_that_is_no_folder_exits_one_before_any_run(tmp_path, where, reason):
    plain = tmp_path / "plain"
    plain.write_text("not an output folder\n")
    out = {"file": plain, "below a file": plain / "out", "without write access": Path("/proc")}[where]
    cache = tmp_path / "cache"
    done = inbisfit("build", "in", "--out", str(out), "--cache", str(cache))
    assert done.returncode == 1
    assert done.stderr.splitlines() == [f"inbisfit: the output folder {out} {reason}"]
    assert plain.read_text() == "not an output folder\n"
    assert list(cache.iterdir()) == []


@pytest.mark.parametrize("topic", ["diode", "cost", "windows"])
def test_study_into_a_file_exits_one_before_any_run(monkeypatch, tmp_path, capsys, topic):
    plain = tmp_path / "plain"
    plain.write_text("")
    monkeypatch.setattr(cli, "Pool", lambda *arguments: pytest.fail("a pool was made"))
    monkeypatch.setattr(cli.cost, "benchmark", lambda folder: pytest.fail("the benchmark ran"))
    assert cli.main(["study", topic, "--out", str(plain / "out")]) == 1
    assert capsys.readouterr().err == f"inbisfit: the output folder {plain / 'out'} can't be used: Not a directory\n"


@pytest.mark.parametrize("command", [["build"], ["study", "diode"]])
@pytest.mark.parametrize("jobs", ["-1", "0", "1.5", "many"])
def test_worker_count_below_one_or_garbled_exits_two(capsys, command, jobs):
    with pytest.raises(SystemExit) as exit:
        cli.parser().parse_args([*command, "--jobs", jobs])
    assert exit.value.code == 2
    assert "argument --jobs: " in capsys.readouterr().err


@pytest.mark.parametrize("command", [["build"], ["study", "diode"]])
def test_one_worker_is_taken(command):
    assert cli.parser().parse_args([*command, "--jobs", "1"]).jobs == 1


def test_study_exits_one_when_the_sweep_is_incomplete_or_over_a_quarter(monkeypatch, tmp_path, capsys):
    case = cli.diode.Case("sg13g2_IOPadOut16mA", "min", "ground", "rising")
    outcomes = [([], [], 0), ([], [(case, 1e-8)], 1), ([(case, 1e-9, "crossing", None)], [], 1)]
    monkeypatch.setattr(cli, "Pool", lambda *arguments: None)
    monkeypatch.setattr(cli, "Kit", lambda: None)
    for flagged, unmeasured, status in outcomes:
        monkeypatch.setattr(cli.diode, "study", lambda pool, folder: (["report"], flagged, unmeasured))
        assert cli.main(["study", "diode", "--out", str(tmp_path)]) == status
        assert (tmp_path / "study" / "diode.txt").read_text() == "report\n"
    assert "1 runs of the sweep that did not complete" in capsys.readouterr().err


def test_cost_study_exits_one_on_a_missed_goal(monkeypatch, tmp_path, capsys):
    missed = cli.cost.Verdict("V-t ratio fresh / loop with load", 1.19, "at least", 3.0)
    for misses, status in (([], 0), ([missed], 1)):
        monkeypatch.setattr(cli.cost, "benchmark", lambda folder: (["report"], misses))
        assert cli.main(["study", "cost", "--out", str(tmp_path)]) == status
    assert "goal missed: V-t ratio fresh / loop with load = 1.190" in capsys.readouterr().err


def test_windows_study_exits_one_on_a_window_before_its_last_movement(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cli, "Pool", lambda *arguments: None)
    monkeypatch.setattr(cli, "Kit", lambda: None)
    for problems, status in (([], 0), (["sg13g2_IOPadOut4mA capture window ends early"], 1)):
        monkeypatch.setattr(cli.windows, "study", lambda pool, folder, cells: (["report"], problems))
        assert cli.main(["study", "windows", "--out", str(tmp_path)]) == status
        assert (tmp_path / "study" / "windows.txt").read_text() == "report\n"
    assert "the windows study is not met: sg13g2_IOPadOut4mA capture window ends early" in capsys.readouterr().err
