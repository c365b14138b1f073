import _ctypes
from pathlib import Path

import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.simulate import measure, ngspice


def engine(folder, spiceinit=None):
    return ngspice.Ngspice(Path(folder) / "engine", spiceinit or kits.Kit().spiceinit)


def threads_after_load(folder):
    kit = kits.Kit()
    cell = kits.cell("sg13g2_IOPadOut16mA")
    job = measure.dc_job(cell, "tt", [kits.condition("tt", 3.3, 25.0)], measure.libraries(kit, "tt", folder),
                         kit.netlist)
    simulator = engine(folder)
    simulator.load(job.deck)
    return simulator.variable("num_threads")


def start(folder, spiceinit=None):
    return engine(folder, spiceinit).version()


def start_twice(folder):
    engine(folder)
    return ngspice.Ngspice(Path(folder) / "second", kits.Kit().spiceinit)


def load_and_run(folder, deck, analyses, names):
    simulator = engine(folder)
    simulator.load(Path(deck).read_text())
    return [simulator.run(analysis, names) for analysis in analyses]


def alter_and_run(folder, deck, line):
    simulator = engine(folder)
    simulator.load(Path(deck).read_text())
    simulator.checked(line)
    return simulator.run("dc v1 0 1 0.5", ["v-sweep"])


def read_variable(folder, name):
    return engine(folder).variable(name)


@pytest.mark.ngspice
def test_num_threads_reads_one_after_load(kit, worker, tmp_path):
    assert worker(threads_after_load, str(tmp_path)) == "1"


@pytest.mark.ngspice
def test_divider_runs(kit, worker, tmp_path, cases):
    vectors, = worker(load_and_run, str(tmp_path), str(cases / "divider.sp"), ["dc v1 0 1 0.5"], ["v-sweep", "v(b)"])
    assert np.allclose(vectors["v-sweep"], [0.0, 0.5, 1.0], rtol=0, atol=1e-15)
    assert np.allclose(vectors["v(b)"], [0.0, 0.375, 0.75], rtol=1e-12, atol=1e-15)


def test_missing_library_is_named(monkeypatch, tmp_path):
    missing = tmp_path / "libngspice.so"
    monkeypatch.setenv("INBISFIT_LIBNGSPICE", str(missing))
    with pytest.raises(ngspice.NgspiceError, match=f"libngspice not found at INBISFIT_LIBNGSPICE={missing}"):
        ngspice.library_path()


@pytest.mark.ngspice
def test_missing_library_fails_the_engine(kit, worker, monkeypatch, tmp_path):
    missing = tmp_path / "libngspice.so"
    monkeypatch.setenv("INBISFIT_LIBNGSPICE", str(missing))
    with pytest.raises(ngspice.NgspiceError, match=f"libngspice not found at INBISFIT_LIBNGSPICE={missing}"):
        worker(start, str(tmp_path))


@pytest.mark.ngspice
def test_garbled_library_is_named(kit, worker, monkeypatch, tmp_path):
    garbled = tmp_path / "libngspice.so"
    garbled.write_text("not a shared library\n")
    monkeypatch.setenv("INBISFIT_LIBNGSPICE", str(garbled))
    with pytest.raises(ngspice.NgspiceError, match=f"{garbled} is not a loadable libngspice"):
        worker(start, str(tmp_path))


@pytest.mark.ngspice
def test_other_library_is_refused(kit, worker, monkeypatch, tmp_path):
    other = _ctypes.__file__
    monkeypatch.setenv("INBISFIT_LIBNGSPICE", other)
    with pytest.raises(ngspice.NgspiceError, match="is not a loadable libngspice.*ngSpice_Command"):
        worker(start, str(tmp_path))


@pytest.mark.ngspice
def test_missing_spiceinit_is_named(kit, worker, tmp_path):
    missing = tmp_path / "kit" / ".spiceinit"
    with pytest.raises(ngspice.NgspiceError, match=f"the kit's .spiceinit not found at {missing}"):
        worker(start, str(tmp_path), str(missing))


@pytest.mark.ngspice
def test_spiceinit_with_missing_osdi_fails(kit, worker, tmp_path):
    missing = tmp_path / "psp103.osdi"
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text(f"osdi '{missing}'\n")
    with pytest.raises(ngspice.NgspiceError, match=f"failed to read the .spiceinit(.|\\n)*{missing}"):
        worker(start, str(tmp_path), str(spiceinit))


@pytest.mark.ngspice
def test_spiceinit_with_unknown_command_fails(kit, worker, tmp_path):
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text("frobnicate num_threads\n")
    with pytest.raises(ngspice.NgspiceError, match="failed to read the .spiceinit(.|\\n)*frobnicate"):
        worker(start, str(tmp_path), str(spiceinit))


@pytest.mark.ngspice
def test_second_instance_is_refused(kit, worker, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="already holds an ngspice instance"):
        worker(start_twice, str(tmp_path))


@pytest.mark.ngspice
def test_unknown_model_fails_naming_it(kit, worker, tmp_path, cases):
    with pytest.raises(ngspice.NgspiceError, match="could not load the deck(.|\\n)*nosuchdiode"):
        worker(load_and_run, str(tmp_path), str(cases / "unknown_model.sp"), ["dc v1 0 1 0.5"], ["v-sweep"])


@pytest.mark.ngspice
def test_garbled_element_line_fails_naming_it(kit, worker, tmp_path, cases):
    with pytest.raises(ngspice.NgspiceError, match="could not load the deck(.|\\n)*r2 b"):
        worker(load_and_run, str(tmp_path), str(cases / "garbled_element.sp"), ["dc v1 0 1 0.5"], ["v-sweep"])


@pytest.mark.ngspice
def test_singular_matrix_fails(kit, worker, tmp_path, cases):
    with pytest.raises(ngspice.NgspiceError, match="failed on 'dc v1 0 1 0.5'(.|\\n)*singular matrix"):
        worker(load_and_run, str(tmp_path), str(cases / "floating_node.sp"), ["dc v1 0 1 0.5"], ["v-sweep"])


@pytest.mark.ngspice
def test_missing_vector_fails(kit, worker, tmp_path, cases):
    with pytest.raises(ngspice.NgspiceError, match=r"the run made no vector v\(nosuch\)"):
        worker(load_and_run, str(tmp_path), str(cases / "divider.sp"), ["dc v1 0 1 0.5"], ["v-sweep", "v(nosuch)"])


@pytest.mark.ngspice
def test_analysis_without_plot_fails(kit, worker, tmp_path, cases):
    with pytest.raises(ngspice.NgspiceError, match="'echo done' made no plot"):
        worker(load_and_run, str(tmp_path), str(cases / "divider.sp"), ["dc v1 0 1 0.5", "echo done"], ["v-sweep"])


@pytest.mark.ngspice
def test_bad_analysis_fails(kit, worker, tmp_path, cases):
    with pytest.raises(ngspice.NgspiceError, match="TSTEP is invalid"):
        worker(load_and_run, str(tmp_path), str(cases / "divider.sp"), ["tran 0 1n"], ["time"])


@pytest.mark.ngspice
def test_alter_of_unknown_source_fails(kit, worker, tmp_path, cases):
    with pytest.raises(ngspice.NgspiceError, match="no such device or model name vnosuch"):
        worker(alter_and_run, str(tmp_path), str(cases / "divider.sp"), "alter vnosuch dc=1.0")


@pytest.mark.ngspice
def test_unknown_variable_fails(kit, worker, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="nosuchvariable: no such variable"):
        worker(read_variable, str(tmp_path), "nosuchvariable")
