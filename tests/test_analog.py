import dataclasses
import re

import numpy as np
import pytest

from inbisfit import build, kit as kits
from inbisfit.ibis.tables import Column
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Job, Pool, Run, SimulationError
from inbisfit.surrogate import heldout
from inbisfit.verify import playback

ANALOG = kits.cell("sg13g2_IOPadAnalog")
TYP = kits.column_conditions()["typ"]
MIN = kits.column_conditions()["min"]
R11 = kits.condition("ss", 3.0, 125.0)
GLOBAL_LINES = (".global sub!\n", "vsubstrate sub! 0 0\n")
# The pad's other instances, as the kit's .subckt of the analog pad holds them, without its secondary protection.
WITHOUT_SECONDARY = ("xnclamp iovss iovdd pad sg13g2_Clamp_N20N0D\nxpclamp iovss iovdd pad sg13g2_Clamp_P20N0D\n"
                     "xdcndiode iovss pad iovdd sg13g2_DCNDiode\nxdcpdiode pad iovdd iovss sg13g2_DCPDiode")
PADS = {
    "open": "xpad vss vdd iovss iovdd pad padres sg13g2_IOPadAnalog",
    "grounded": "xpad vss vdd iovss iovdd pad 0 sg13g2_IOPadAnalog",
    "secondary": "xsecondary iovdd iovss pad padres sg13g2_SecondaryProtection",
    "without": WITHOUT_SECONDARY,
}


def test_analog_pad_is_a_terminator_with_clamps_and_c_comp():
    assert ANALOG.model_type == "Terminator"
    assert not (ANALOG.output or ANALOG.enable or ANALOG.receiver)
    assert ANALOG.twin is None and ANALOG.capture_steps is None
    assert measure.states(ANALOG) == [("disabled", False, False)]
    assert playback.loads(ANALOG) == playback.INPUT_LOADS
    assert heldout.figure_names(ANALOG) == ["current_error_pct_of_peak", "c_comp_error_pct"]


@pytest.mark.parametrize("kind", ["dc", "ac"])
def test_padres_is_a_node_that_nothing_else_touches(kit, tmp_path, kind):
    jobs = measure.measure(ANALOG, "tt", [TYP], Pool(kit, tmp_path / "run"), tmp_path)
    assert set(jobs) == {"dc", "ac"}
    circuit = jobs[kind].deck.split(f".include {kit.netlist}\n", 1)[1]
    assert [line for line in circuit.splitlines() if re.search(r"\bpadres\b", line)] == [
        "xpad vss vdd iovss iovdd pad padres sg13g2_IOPadAnalog"]


def test_notes_say_what_padres_open_means():
    columns = {name: Column(condition, c_comp=270e-15, c_comp_states={"disabled": 270e-15})
               for name, condition in kits.column_conditions().items()}
    lines = build.notes(ANALOG, columns, "inbisfit build sg13g2_IOPadAnalog")
    assert [line for line in lines if "padres" in line] == list(kits.ANALOG_NOTES)
    assert not [line for line in lines if "Vinl" in line or "Waveform time" in line]


def secondary_deck(kit, folder, pad):
    return "\n".join(["inbisfit secondary protection of the analog pad", measure.libraries(kit, TYP.process, folder),
                      "vvss vss 0 0", f"vvdd vdd 0 {TYP.vdd}", "viovss iovss 0 0", f"viovdd iovdd 0 {TYP.iovdd}",
                      "vpad pad 0 0", pad, ".save vpad#branch", ".end"])


def note_figures():
    """The figures of the analog pad's notes in the order that they are given, each as its value in mA and the
    decimals in mA that it is given to."""
    found = []
    for value, unit in re.findall(r"(-?\d+\.\d+) ([um])A", " ".join(kits.ANALOG_NOTES)):
        scale, decimals = (1e-3, 3) if unit == "u" else (1.0, 0)
        found.append((float(value) * scale, decimals + len(value.split(".")[1])))
    return found


@pytest.mark.ngspice
def test_secondary_protection_figures_of_the_notes(kit, tmp_path):
    pool = Pool(kit, tmp_path / "run", 2, tmp_path / "cache")
    low, high = measure.sweep_range(TYP.iovdd)
    run = Run(measure.source_values(TYP, vpad=0.0), TYP.temperature,
              f"dc vpad {low:.6g} {high:.6g} {measure.SWEEP_STEP:g}", ("v-sweep", "vpad#branch"))
    jobs = [Job(f"sg13g2_IOPadAnalog {name}", secondary_deck(kit, tmp_path / "run", pad), [run])
            for name, pad in PADS.items()]
    sweeps = {name: measure.sweep(result[0]) for name, result in zip(PADS, pool.map(jobs))}

    def at(name, voltage):
        return float(np.interp(voltage, sweeps[name].voltage, sweeps[name].current)) * 1e3

    # the secondary protection alone carries what it adds to the pad, padres being its own node
    added = sweeps["open"].current - sweeps["without"].current
    secondary = sweeps["secondary"].current
    assert np.max(np.abs(added - secondary)) < 1e-3 * np.max(np.abs(secondary))
    measured = [at("secondary", low), at("open", low), at("secondary", high), at("open", high),
                at("grounded", 1.0) - at("open", 1.0), at("grounded", low) - at("open", low),
                at("grounded", high) - at("open", high)]
    print("secondary protection at -1.2 V and 4.5 V, its pad, and padres grounded less open at 1 V, -1.2 V and "
          "4.5 V, mA: " + ", ".join(f"{value:.6g}" for value in measured))
    given = note_figures()
    assert len(given) == len(measured)
    for value, (figure, decimals) in zip(measured, given):
        assert round(value, decimals) == pytest.approx(figure, abs=1e-12)


def test_note_figures_are_read_in_milliamperes_with_their_decimals():
    assert note_figures()[:2] == [(pytest.approx(-7.4e-3), 4), (pytest.approx(-11.13), 2)]


@pytest.mark.ngspice
def test_sweep_reaches_an_operating_point_at_every_corner_of_the_domain(kit, tmp_path):
    pool = Pool(kit, tmp_path / "run", 2, tmp_path / "cache")
    conditions = {f"{process} {iovdd:g} V {temperature:g} C": kits.condition(process, iovdd, temperature)
                  for process in kits.PROCESSES for iovdd in kits.IOVDD_RANGE for temperature in kits.TEMPERATURE_RANGE}
    raws = measure.run(ANALOG, conditions, pool, tmp_path / "run")
    assert set(raws) == set(conditions)
    for raw in raws.values():
        sweep = raw.sweeps["disabled"]
        inside = (sweep.voltage >= 0) & (sweep.voltage <= raw.condition.iovdd)
        assert np.max(np.abs(sweep.current[inside])) < 1e-6
        assert sweep.current[0] < -1e-3 and sweep.current[-1] > 1e-3
        assert 200e-15 < raw.c_comp["disabled"] < 400e-15


@pytest.mark.ngspice
def test_sweep_without_the_global_names_cell_and_condition(kit, tmp_path):
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache")
    job = measure.measure(ANALOG, "ss", [R11], pool, tmp_path, kinds=("dc",))["dc"]
    for line in GLOBAL_LINES:
        assert job.deck.count(line) == 1
        job.deck = job.deck.replace(line, "")
    cause = (r"sg13g2_IOPadAnalog ss I-V: dc vpad .* at .*'viovdd': 3\.0.*'vvdd': 1\.08.*, 125\.0 C failed: "
             "ngspice failed on 'dc vpad .*' with a transient operating point")
    with pytest.raises(SimulationError, match=cause):
        pool.map([job])


@pytest.mark.ngspice
@pytest.mark.parametrize("steps, moving", [(318, True), (319, False)])
def test_playback_window_at_min(kit, tmp_path, steps, moving):
    # 3.18 ns after the start of the tables the source end of the rising edge still moves 0.1055% of its swing over
    # 200 ps, and 3.19 ns after it 0.0984%
    cell = dataclasses.replace(ANALOG, line_steps=steps)
    pool = Pool(kit, tmp_path / "run", 2, tmp_path / "cache")
    text = measure.libraries(kit, MIN.process, tmp_path / "run")
    result = pool.map(playback.transistor_jobs(cell, MIN, text, kit.netlist))[0]
    shares = [measure.movement(np.real(vectors["time"]), np.real(vectors[f"v({node})"]))
              for vectors in result for node in playback.INPUT_LOADS[0].nodes]
    print(f"{steps} steps: " + ", ".join(f"{share:.4%}" for share in shares))
    assert (max(shares) > measure.MOVEMENT_LIMIT) == moving
