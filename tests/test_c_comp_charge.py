import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Job, Pool, Run

STEP = 0.01
CASES = [("sg13g2_IOPadOut16mA", "low"), ("sg13g2_IOPadTriOut16mA", "low"), ("sg13g2_IOPadTriOut16mA", "high"),
         ("sg13g2_IOPadTriOut16mA", "disabled"), ("sg13g2_IOPadIn", "disabled")]


@pytest.mark.ngspice
@pytest.mark.parametrize("name, state", CASES)
def test_c_comp_against_the_charge_of_a_small_step(tmp_path, name, state):
    # The pad takes a 10 mV step from its held level; the charge less the state's conductive share gives C.
    kit = kits.Kit()
    cell = kits.cell(name)
    condition = kits.column_conditions()["typ"]
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache")
    libraries = measure.libraries(kit, "tt", tmp_path)
    ac = measure.ac_job(cell, "tt", [condition], libraries, kit.netlist)
    index = [state for state, _, _ in measure.states(cell)].index(state)
    ac.runs = ac.runs[index:index + 1]
    sources = dict(ac.runs[0].sources)
    level = sources.pop("vpad")
    deck = measure.deck("ac", libraries=libraries, vdd=condition.vdd, iovdd=condition.iovdd,
                        **measure.cell_values(cell, kit.netlist))
    deck = deck.replace("vpad pad 0 dc 0 ac 1", f"vpad pad 0 pwl(0 {level} 1n {level} 1.01n {level + STEP})")
    deck = deck.replace(".save vpad#branch", ".save vpad#branch v(pad)")
    run = Run(tuple(sorted(sources.items())), condition.temperature, "tran 0.5p 3n", ("time", "vpad#branch", "v(pad)"))
    admittance, transient = pool.map([ac, Job("charge", deck, [run])])
    from_ac = measure.c_comp(admittance[0])
    time, current, voltage = transient[0]["time"], -transient[0]["vpad#branch"], transient[0]["v(pad)"]
    held = current[0]
    conductance = (current[-1] - held) / (voltage[-1] - level)
    charge = np.trapezoid(current - held - conductance * (voltage - level), time)
    from_charge = charge / STEP
    print(f"C_comp of {name} {state}: {from_ac * 1e15:.2f} fF from the admittance, "
          f"{from_charge * 1e15:.2f} fF from the charge")
    assert from_charge == pytest.approx(from_ac, rel=0.05)
