import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.ibis import extract
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Job, Pool, Run

VDD = 1.2


def transfer(centre, width=0.004, direction=1):
    voltage = np.round(np.arange(0.0, 3.3 + 1e-9, 0.001), 6)[::direction]
    p2c = VDD / (1 + np.exp(-(voltage - centre) / (width / 4.4)))
    return measure.Transfer(voltage, p2c, VDD)


def test_thresholds_at_ten_and_ninety_percent():
    vinl, vinh = extract.thresholds([transfer(0.589)])
    # A logistic of width w passes 10% and 90% at the centre -/+ w/2.
    assert vinl == pytest.approx(0.587, abs=2e-5)
    assert vinh == pytest.approx(0.591, abs=2e-5)


@pytest.mark.parametrize("first, second", [(0.580, 0.600), (0.600, 0.580)])
def test_thresholds_take_the_worse_direction(first, second):
    # hysteresis in either order
    up, down = transfer(first), transfer(second, direction=-1)
    vinl, vinh = extract.thresholds([up, down])
    assert vinl == pytest.approx(min(first, second) - 0.002, abs=2e-5)
    assert vinh == pytest.approx(max(first, second) + 0.002, abs=2e-5)


def test_thresholds_of_a_sweep_down_equal_the_sweep_up():
    up, down = extract.thresholds([transfer(0.589)]), extract.thresholds([transfer(0.589, direction=-1)])
    assert up == pytest.approx(down, abs=1e-12)


def test_threshold_outside_a_glitch():
    # A glitch over 10% below the edge makes the glitch's start the largest input still read as low.
    sweep = transfer(0.589)
    sweep.p2c[100:103] = 0.2 * VDD
    vinl, vinh = extract.thresholds([sweep])
    assert vinl < 0.101
    assert vinh == pytest.approx(0.591, abs=2e-5)


@pytest.mark.parametrize("end, fails", [(0.9 * VDD, True), (0.9 * VDD + 1e-6, False)])
def test_p2c_must_pass_ninety_percent(end, fails):
    sweep = transfer(0.589)
    sweep.p2c[-1] = end
    sweep.p2c[:] = np.minimum(sweep.p2c, end)
    if fails:
        with pytest.raises(extract.ExtractionError, match="p2c goes"):
            extract.thresholds([sweep])
    else:
        extract.thresholds([sweep])


@pytest.mark.parametrize("start, fails", [(0.1 * VDD, True), (0.1 * VDD - 1e-6, False)])
def test_p2c_must_start_under_ten_percent(start, fails):
    sweep = transfer(0.589)
    sweep.p2c[:] = np.maximum(sweep.p2c, start)
    if fails:
        with pytest.raises(extract.ExtractionError, match="p2c goes"):
            extract.thresholds([sweep])
    else:
        extract.thresholds([sweep])


def test_inverting_or_missing_transfer_fails():
    sweep = transfer(0.589)
    sweep.p2c = VDD - sweep.p2c
    with pytest.raises(extract.ExtractionError):
        extract.thresholds([sweep])
    with pytest.raises(extract.ExtractionError):
        extract.thresholds([])


def test_garbled_transfer_vectors_fail():
    with pytest.raises(measure.MeasurementError):
        measure.transfer({"v-sweep": np.array([0.0, 0.001, 0.002]), "v(p2c)": np.array([0.0, np.nan, 1.2])}, VDD)
    with pytest.raises(measure.MeasurementError):
        measure.transfer({"v-sweep": np.array([0.0, 0.001, 0.002]), "v(p2c)": np.array([0.0, 1.2])}, VDD)


RAMP = (0.4, 0.8, 200e-6)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", [cell.name for cell in kits.CELLS.values() if cell.receiver])
def test_thresholds_against_a_slow_transient_ramp(tmp_path, name):
    # Ramp the pad at 2 mV/us up and back down, because the receiver lags a faster ramp by far more than
    # the allowance. Half a millivolt is a third of the 1.65 mV between Vinl and Vinh at typ, so an
    # exchange of the two fails too.
    kit = kits.Kit()
    cell = kits.cell(name)
    condition = kits.column_conditions()["typ"]
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache")
    libraries = measure.libraries(kit, condition.process, tmp_path)
    dc = measure.transfer_job(cell, condition.process, [condition], libraries, kit.netlist)
    bottom, top, length = RAMP
    deck = dc.deck.replace("vpad pad 0 0", f"vpad pad 0 pwl(0 {bottom} {length:g} {top} {2 * length:g} {bottom})")
    deck = deck.replace(".save v(p2c)", ".save v(p2c) v(pad)")
    sources = tuple((key, value) for key, value in dc.runs[0].sources if key != "vpad")
    step = f"{length / 4000:g}"
    run = Run(sources, condition.temperature, f"tran {step} {2 * length:g} 0 {step}", ("time", "v(pad)", "v(p2c)"))
    sweeps, ramp = pool.map([dc, Job("ramp", deck, [run])])
    from_dc = extract.thresholds([measure.transfer(vectors, condition.vdd) for vectors in sweeps])
    time, pad, p2c = (np.real(ramp[0][key]) for key in ("time", "v(pad)", "v(p2c)"))
    rising = time <= length
    up = measure.Transfer(pad[rising], p2c[rising], condition.vdd)
    down = measure.Transfer(pad[~rising], p2c[~rising], condition.vdd)
    from_ramp = extract.thresholds([up, down])
    print(f"{name} typ: Vinl {from_dc[0]:.5f} V, Vinh {from_dc[1]:.5f} V from the DC sweeps, "
          f"{from_ramp[0]:.5f} V and {from_ramp[1]:.5f} V from the ramp")
    assert from_ramp == pytest.approx(from_dc, abs=0.5e-3)
