from pathlib import Path
from string import Template

import pytest

from inbisfit import kit as kits
from inbisfit.simulate import measure, ngspice
from inbisfit.simulate.runner import Job, Pool, Run, SimulationError

R11 = kits.condition("ss", 3.0, 125.0)
GLOBAL_LINES = (".global sub!\n", "vsubstrate sub! 0 0\n")


def without_global(deck):
    for line in GLOBAL_LINES:
        assert deck.count(line) == 1
        deck = deck.replace(line, "")
    return deck


def line_deck(kit, folder, cases):
    def connected(cell, pad):
        return " ".join(pad if port == "pad" else port for port in kits.ports(kit.netlist, cell))

    return Template((cases / "out4ma_line_in.sp").read_text()).substitute(
        libraries=measure.libraries(kit, R11.process, folder), vdd=R11.vdd, iovdd=R11.iovdd,
        driver_ports=connected("sg13g2_IOPadOut4mA", "near"), receiver_ports=connected("sg13g2_IOPadIn", "far"))


def operating_point(folder, deck, temperature):
    simulator = ngspice.Ngspice(Path(folder) / "engine", kits.Kit().spiceinit)
    simulator.load(deck)
    simulator.checked(f"option temp={temperature!r}")
    said = simulator.command("op")
    return said, simulator.vectors(["v(near)", "v(far)"])


class Printed(ngspice.Ngspice):
    """An engine that prints the given lines for every command, without libngspice."""

    def __init__(self, lines):
        self.printed = lines

    def command(self, text):
        return list(self.printed)


@pytest.mark.parametrize("header", [None, "signoff_header.spice"])
def test_every_deck_declares_and_ties_the_substrate(kit, tmp_path, header):
    header = header and tmp_path / header
    for cell in kits.CELLS.values():
        jobs = measure.measure(cell, "ss", [R11], Pool(kit, tmp_path / "run"), tmp_path, header, kit.netlist)
        expected = {"dc", "ac"} | ({"tran"} if cell.output else set()) | ({"transfer"} if cell.receiver else set())
        assert set(jobs) == expected
        for job in jobs.values():
            lines = job.deck.splitlines()
            netlist = lines.index(f".include {kit.netlist}")
            assert lines.index(".global sub!") < netlist < lines.index("vsubstrate sub! 0 0")


def test_transient_operating_point_voids_the_run():
    told = ["stderr Note: Starting source stepping", "stderr Warning: source stepping failed",
            "stdout Note: Transient op started", "stdout Note: Transient op finished successfully"]
    with pytest.raises(ngspice.NgspiceError, match="failed on 'op' with a transient operating point"):
        Printed(told).checked("op")


def test_completed_gmin_stepping_passes():
    told = ["stderr Note: Starting dynamic gmin stepping", "stderr Note: Dynamic gmin stepping completed"]
    assert Printed(told).checked("op") == told


@pytest.mark.ngspice
def test_driver_and_receiver_reach_the_operating_point_at_r11(kit, worker, tmp_path, cases):
    said, vectors = worker(operating_point, str(tmp_path), line_deck(kit, tmp_path, cases), R11.temperature)
    text = "\n".join(said)
    assert "transient op" not in text.lower()
    assert "stepping failed" not in text.lower()
    assert not [line for line in said if ngspice.FAILURE.search(line)]
    for node in ("v(near)", "v(far)"):
        assert abs(vectors[node][0] - R11.iovdd) < 1e-3


@pytest.mark.ngspice
def test_line_deck_without_the_global_is_refused(kit, tmp_path, cases):
    deck = without_global(line_deck(kit, tmp_path, cases))
    run = Run((("viovdd", R11.iovdd), ("vvdd", R11.vdd)), R11.temperature, "op", ("v(near)", "v(far)"))
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache")
    with pytest.raises(SimulationError, match="failed on 'op' with a transient operating point"):
        pool.map([Job("sg13g2_IOPadOut4mA into sg13g2_IOPadIn ss op", deck, [run])])


@pytest.mark.ngspice
def test_input_pad_sweep_without_the_global_names_cell_and_condition(kit, tmp_path):
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache")
    job = measure.measure(kits.cell("sg13g2_IOPadIn"), "ss", [R11], pool, tmp_path, kinds=("dc",))["dc"]
    job.deck = without_global(job.deck)
    cause = (r"sg13g2_IOPadIn ss I-V: dc vpad .* at .*'viovdd': 3\.0.*'vvdd': 1\.08.*, 125\.0 C failed: "
             "ngspice failed on 'dc vpad .*' with a transient operating point")
    with pytest.raises(SimulationError, match=cause):
        pool.map([job])
