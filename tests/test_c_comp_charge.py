import numpy as np
import pytest

from inbisfit import kit as kits, measure
from inbisfit.runner import Job, Pool, Run

STEP = 0.01


@pytest.mark.ngspice
def test_c_comp_against_the_charge_of_a_small_step(tmp_path):
    # Held low, the pad takes a 10 mV step; the charge less the driver's conductive share gives C.
    kit = kits.Kit()
    cell = kits.cell("sg13g2_IOPadOut16mA")
    condition = kits.column_conditions()["typ"]
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache")
    libraries = measure.libraries(kit, "tt", tmp_path)
    ac = measure.ac_job(cell, "tt", [condition], libraries, kit.netlist)
    ac.runs = ac.runs[:1]
    deck = measure.deck("ac", libraries=libraries, vdd=condition.vdd, iovdd=condition.iovdd,
                        **measure._cell_values(cell, kit.netlist))
    deck = deck.replace("vpad pad 0 dc 0 ac 1", f"vpad pad 0 pwl(0 0 1n 0 1.01n {STEP})")
    deck = deck.replace(".save vpad#branch", ".save vpad#branch v(pad)")
    sources = tuple((name, value) for name, value in ac.runs[0].sources if name != "vpad")
    step = Job("charge", deck, [Run(sources, condition.temperature, "tran 0.5p 3n", ("time", "vpad#branch", "v(pad)"))])
    admittance, transient = pool.map([ac, step])
    from_ac = measure.c_comp(admittance[0])
    time, current, voltage = transient[0]["time"], -transient[0]["vpad#branch"], transient[0]["v(pad)"]
    conductance = current[-1] / voltage[-1]
    charge = np.trapezoid(current - conductance * voltage, time)
    from_charge = charge / STEP
    print(f"C_comp held low: {from_ac * 1e15:.2f} fF from the admittance, {from_charge * 1e15:.2f} fF from the charge")
    assert from_charge == pytest.approx(from_ac, rel=0.05)
