import dataclasses
import importlib.util
import tomllib
from pathlib import Path

import numpy as np
import pytest

from inbisfit import cli, kit as kits, pending, surrogate
from inbisfit.ibis.tables import Column, IVTable, Waveform
from inbisfit.simulate import measure
from inbisfit.surrogate import heldout

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "signoff" / "sg13g2_io.toml"
CELLS = list(kits.CELLS.values())
# the benches of every cell, and those of a cell with a driver
EVERY_CELL = ("model", "playback", "heldout")
DRIVER = ("kit", "path")
# a cell that the table may hold later, a copy of a driver under a name that the kit does not have
ADDED = dataclasses.replace(kits.cell("inout16ma"), name="sg13g2_IOPadNokit16mA")
SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_IOVDD", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
           "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def benches_of(cell):
    return EVERY_CELL + (DRIVER if cell.output else ())


def figures_of(cell):
    """The figures of a cell that a row of the sign-off, the locked specification's or the project's own, must
    bound."""
    figures = [f"heldout_{cell.short}.{name}" for name in heldout.figure_names(cell)]
    figures += [f"model_{cell.short}.{name}" for name in ("total_current_error_pct_of_peak", "checker_messages",
                                                            "reader_errors")]
    figures += [f"playback_{cell.short}.{name}" for name in ("crossing_error_ratio", "movement_pct_of_swing")]
    if cell.output:
        figures += [f"kit_{cell.short}.{name}" for name in ("median_error_pct", "current_worst_error_pct",
                                                             "delay_median_error_pct")]
        figures.append(f"path_{cell.short}.delay_error_pct")
    return figures


def configuration_problems(cells, path=CONFIGURATION):
    """What the sign-off configuration lacks, or holds beyond, for the cells given, among the benches that each cell
    or each driver has. The package, pair and component benches are of the chosen cells of their own."""
    data = tomllib.loads(Path(path).read_text())
    problems = []
    if data["library"]["cells"] != [cell.name for cell in cells]:
        problems.append(f"[library] cells are {data['library']['cells']}")
    kinds = EVERY_CELL + DRIVER
    found = {(bench["name"], bench.get("cell"), bench["command"]) for bench in data["bench"]
             if bench["name"].split("_")[0] in kinds}
    wanted = {(f"{kind}_{cell.short}", cell.name, f"python benches/{kind}.py {cell.name}")
              for cell in cells for kind in benches_of(cell)}
    problems += [f"no bench {name} of {cell}" for name, cell, _ in sorted(wanted - found)]
    problems += [f"bench {name} of {cell} is of no cell of the table" for name, cell, _ in sorted(found - wanted)]
    bounded = {row["figure"] for row in pending.configuration(path).rows.values()}
    problems += [f"no row bounds {figure}" for cell in cells for figure in figures_of(cell) if figure not in bounded]
    return problems


def test_sign_off_configuration_covers_every_cell_of_the_table():
    assert configuration_problems(CELLS) == []


def test_a_cell_added_to_the_table_is_missed_by_the_configuration():
    problems = configuration_problems(CELLS + [ADDED])
    assert problems[0].startswith("[library] cells are")
    assert [line for line in problems if line.startswith("no bench")] == [
        f"no bench {kind}_nokit16ma of {ADDED.name}" for kind in sorted(EVERY_CELL + DRIVER)]
    assert "no row bounds heldout_nokit16ma.threshold_error_pct" in problems
    assert "no row bounds kit_nokit16ma.current_worst_error_pct" in problems


def test_a_cell_left_out_of_the_table_leaves_benches_of_no_cell():
    problems = configuration_problems([cell for cell in CELLS if cell.short != "triout4ma"])
    assert "bench kit_triout4ma of sg13g2_IOPadTriOut4mA is of no cell of the table" in problems


def bench_main(kind):
    spec = importlib.util.spec_from_file_location(f"bench_{kind}", ROOT / "benches" / f"{kind}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.main


def refusal(monkeypatch, kind, name):
    """What a bench says when started outside signoff for a cell."""
    for variable in SIGNOFF:
        monkeypatch.delenv(variable, raising=False)
    monkeypatch.setattr("sys.argv", [f"{kind}.py", name])
    with pytest.raises(SystemExit) as stopped:
        bench_main(kind)()
    return str(stopped.value.code)


@pytest.mark.parametrize("kind", EVERY_CELL + DRIVER)
@pytest.mark.parametrize("cell", CELLS + [ADDED], ids=lambda cell: cell.short)
def test_each_bench_takes_every_cell_of_the_table(monkeypatch, kind, cell):
    monkeypatch.setitem(kits.CELLS, ADDED.name, ADDED)
    said = refusal(monkeypatch, kind, cell.name)
    if kind in benches_of(cell):
        assert said.endswith("not set; signoff starts this bench")
    else:
        assert said.endswith(f"{cell.name} has no driver to " + ("compare with the kit's tables" if kind == "kit"
                                                                 else "time into the In pad"))


@pytest.mark.parametrize("kind", EVERY_CELL + DRIVER)
def test_a_bench_refuses_a_cell_of_no_table(monkeypatch, kind):
    with pytest.raises(kits.KitError, match=f"unknown cell {ADDED.name}"):
        refusal(monkeypatch, kind, ADDED.name)


def pending_problems(cells, path=CONFIGURATION):
    """What the pending check says of a list that holds every binding row of the given cells."""
    found = pending.configuration(path)
    benches = {f"{kind}_{cell.short}" for cell in cells for kind in benches_of(cell)}
    listed = [name for name, row in found.rows.items()
              if row["figure"].split(".")[0] in benches and not row.get("stretch")]
    text = "".join(f"{found.name}:spec:{name}  open\n" for name in listed)
    return listed, pending.problems(found, text)


def test_pending_check_holds_every_cell_of_the_table_to_its_benches():
    listed, problems = pending_problems(CELLS)
    assert {name.split("_")[0] for name in listed} == {cell.short for cell in CELLS}
    assert len(problems) == len(listed)
    assert all("stands on the list, but its bench" in problem for problem in problems)


def test_pending_list_holds_no_binding_row_of_a_cell_of_the_table():
    listed = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    found = pending.configuration(CONFIGURATION)
    binding = {f"{found.name}:spec:{name}" for cell in CELLS for name in pending_problems([cell])[0]}
    assert listed & binding == set()
    assert not [key for key in listed if key.startswith("inbisfit:cell:")]


def test_model_command_takes_every_cell_of_the_table(monkeypatch):
    written = []
    monkeypatch.setitem(kits.CELLS, ADDED.name, ADDED)
    monkeypatch.setattr(cli, "write_model", lambda cell, *arguments: written.append(cell) or ("model.ibs", 0.0))
    for cell in CELLS + [ADDED]:
        assert cli.main(["model", cell.short, "--supply", "3.3", "--temperature", "25"]) == 0
    assert written == CELLS + [ADDED]


def test_build_takes_every_cell_of_the_table(monkeypatch):
    built = []
    monkeypatch.setitem(kits.CELLS, ADDED.name, ADDED)
    monkeypatch.setattr(cli, "build", lambda cells, *arguments, training: built.append(cells))
    assert cli.main(["build", "--out", "unused"]) == 0
    assert built == [[cell.name for cell in CELLS + [ADDED]]]


def edge(start, end, fixture, iovdd):
    time = np.linspace(0.0, 4e-9, 401)
    voltage = np.interp(time, [measure.LEAD, measure.LEAD + 400e-12], [start, end])
    return Waveform(time, voltage, measure.FIXTURE, 0.0 if fixture == "ground" else iovdd)


def column(cell, iovdd=3.3):
    """A column of the cell's kind: linear tables, 400 ps linear edges and the thresholds of a receiver."""
    voltage = np.linspace(-iovdd, 2 * iovdd, 31)
    tables = {name: IVTable(voltage, voltage / resistance) for name, resistance in
              (("gnd_clamp", 5e3), ("power_clamp", 7e3))}
    fields = {}
    if cell.output:
        tables |= {"pulldown": IVTable(voltage, voltage / 40.0), "pullup": IVTable(voltage, -voltage / 45.0)}
        fields = {"rising": [edge(0.0, 2.9, "ground", iovdd), edge(0.4, 3.3, "supply", iovdd)],
                  "falling": [edge(2.9, 0.0, "ground", iovdd), edge(3.3, 0.4, "supply", iovdd)]}
    if cell.receiver:
        fields |= {"vinl": 1.1, "vinh": 2.0}
    states = {name: 1e-12 for name, _, _ in measure.states(cell)}
    return Column(kits.condition("tt", iovdd, 25.0), **tables, **fields, c_comp=1e-12, c_comp_states=states)


@pytest.mark.parametrize("cell", CELLS + [ADDED], ids=lambda cell: cell.short)
def test_surrogate_represents_every_cell_of_the_table(tmp_path, cell):
    names = set(surrogate.vectors(cell, column(cell)))
    assert {"gnd_clamp", "power_clamp", "c_comp"} <= names
    assert ({"pulldown", "pullup", "rising_ground_delay", "falling_supply_delay"} <= names) == cell.output
    assert ("thresholds" in names) == cell.receiver
    assert surrogate.location(tmp_path, cell) == tmp_path / "surrogate" / f"{cell.name.lower()}.npz"


@pytest.mark.parametrize("cell", CELLS + [ADDED], ids=lambda cell: cell.short)
def test_held_out_figures_of_every_cell_of_the_table(cell):
    names = heldout.figure_names(cell)
    assert ("crossing_error_ratio" in names) == cell.output
    assert ("threshold_error_pct" in names) == cell.receiver
    assert heldout.figures(cell, column(cell), column(cell)).keys() == set(names)
