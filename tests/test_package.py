import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inbisfit import component
from inbisfit.simulate.runner import Pool
from inbisfit.verify import package, playback

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "tests" / "cases" / "component"
FAULTS = ROOT / "tests" / "faults"
SAMPLE = package.Package(0.24, 3.7e-9, 0.61e-12)


def test_package_runs_from_die_pad_through_r_and_l_to_the_pin_with_c_at_the_pin():
    assert SAMPLE.lines("pad", "pin") == ["rpin pad package 0.24", "lpin package pin 3.7e-09", "cpin pin 0 6.1e-13"]
    assert package.Package(0.0, 0.0, 0.0).lines("pad", "pin") == ["vrpin pad package 0", "vlpin package pin 0"]
    with pytest.raises(package.PackageError, match="negative or not finite"):
        package.Package(-0.1, 3e-9, 0.5e-12).lines("pad", "pin")
    with pytest.raises(package.PackageError, match="negative or not finite"):
        package.Package(0.1, math.inf, 0.5e-12).lines("pad", "pin")


def test_driver_load_starts_at_the_pin_and_the_input_load_ends_there():
    driver = package.PackagedLoad(playback.DRIVER_LOADS[0], SAMPLE)
    lines = driver.network(3.3).splitlines()
    assert lines[:3] == SAMPLE.lines("pad", "pin")
    assert lines[3] == "oline pin 0 far 0 line40"
    assert driver.nodes == ("pad", "far") and driver.name == "line40"
    receiver = package.PackagedLoad(playback.INPUT_LOADS[0], SAMPLE)
    lines = receiver.network(3.3).splitlines()
    assert "rsource source near 50" in lines and "oline near 0 pin 0 source50" in lines
    assert receiver.nodes == ("near", "pad")


def test_playback_loads_are_unchanged_by_the_pad_node():
    for load in playback.DRIVER_LOADS + playback.INPUT_LOADS:
        assert load.network(3.3) == load.network(3.3, pad="pad")


@pytest.mark.parametrize("rows, pin", [
    ([], "C2"),
    (["X1,x1,NC,0.1,3.85n,0.1p,,,,"], "X1"),
    (["X1,x1,NC,0.1,3.8n,0.1p,,,,"], "C2"),
    (["X1,x1,NC,0.1,3.9n,0.1p,,,,", "X2,x2,NC,0.1,3.9n,0.2p,,,,"], "X1"),
])
def test_largest_package_is_the_largest_l_pin_and_the_first_of_equals(rows, pin):
    # ring_pins.csv has 4.2n on A1, its first pin, and 3.8n on C2; lower A1, so that the largest lies in the middle.
    lines = [line.replace("0.31,4.2n,0.72p", "0.31,3.5n,0.72p") for line in (RING / "ring_pins.csv").read_text()
             .splitlines()]
    text = "\n".join(["[IBIS Ver] 5.0", "[Pin] signal_name model_name R_pin L_pin C_pin"]
                     + [" ".join([fields[0], fields[1], "NC", *fields[3:6]]) for fields in
                        (line.split(",") for line in [*lines[1:], *rows])]) + "\n[End]\n"
    found, values = package.largest(text)
    assert found.name == pin and values.inductance == found.values[1]


def test_largest_package_of_a_file_without_pin_values_fails():
    with pytest.raises(package.PackageError, match="no \\[Pin\\] row with R_pin"):
        package.largest("[IBIS Ver] 5.0\n[Pin] signal_name model_name\n1 a NC\n[End]\n")
    with pytest.raises(package.PackageError, match="of the pin 1 on line 3 do not read"):
        package.largest("[IBIS Ver] 5.0\n[Pin] signal_name model_name R_pin L_pin C_pin\n1 a NC 0.1 3x 1p\n[End]\n")


def test_hand_calculation_of_an_open_pin():
    period, peak = package.hand_ringing(SAMPLE)
    assert period == pytest.approx(2 * math.pi * math.sqrt(3.7e-9 * 0.61e-12), rel=1e-5)
    assert peak == pytest.approx(1 + math.exp(-0.24 / (2 * 3.7e-9) * period / 2), rel=1e-12)
    with pytest.raises(package.PackageError, match="damped past ringing"):
        package.hand_ringing(package.Package(0.24, 0.61e-12, 3.7e-9))


def step(time, start, level, ringing=0.0, period=0.3e-9, decay=0.3e-9):
    later = np.clip(time - start, 0, None)
    return np.where(time < start, 0.0, level * (1 - np.exp(-later / 20e-12))
                    + ringing * np.sin(2 * np.pi * later / period) * np.exp(-later / decay))


def vectors(time, voltage):
    return {"time": time, "v(pad)": voltage}


def test_overshoot_takes_each_run_past_its_own_plateau():
    time = np.arange(0, 6e-9, 2e-12)
    flat = step(time, 1e-9, 1.0)
    ringing = step(time, 1e-9, 1.0, ringing=0.2)
    found = package.overshoot(playback.DRIVER_LOADS[2], "rising", vectors(time, flat), vectors(time, ringing))
    assert found.step == pytest.approx(1.0, rel=1e-3)
    assert found.transistor == pytest.approx(0.0, abs=1e-3)
    assert 0.1 < found.model < 0.2 and found.error_pct == pytest.approx(found.model * 100, rel=1e-3)
    shifted = package.overshoot(playback.DRIVER_LOADS[2], "rising", vectors(time, flat), vectors(time, ringing + 0.05))
    assert shifted.model == pytest.approx(found.model, rel=1e-6)
    falling = package.overshoot(playback.DRIVER_LOADS[2], "falling", vectors(time, 1 - ringing),
                                vectors(time, 1 - flat))
    assert falling.step == pytest.approx(-1.0, rel=1e-3)
    assert falling.transistor == pytest.approx(found.model, rel=1e-6) and falling.overshoot_pct > 10


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_overshoot_is_the_greater_of_two_peaks_in_either_order(first, second):
    time = np.arange(0, 6e-9, 2e-12)
    voltage = step(time, 1e-9, 1.0)
    voltage += first * np.exp(-((time - 1.3e-9) / 30e-12) ** 2) + second * np.exp(-((time - 1.6e-9) / 30e-12) ** 2)
    found = package.overshoot(playback.DRIVER_LOADS[2], "rising", vectors(time, voltage), vectors(time, voltage))
    assert found.transistor == pytest.approx(0.3, rel=1e-3) and found.error_pct == 0


def test_first_step_passes_over_a_dip_that_splits_the_initial_level():
    time = np.arange(0, 6e-9, 2e-12)
    dip = -0.0005 * ((time > 1.0e-9) & (time < 1.8e-9))
    voltage = 1.415 + step(time, 2.2e-9, 0.167) + dip
    initial, plateau = package.first_step(time, voltage)
    assert initial == pytest.approx(1.415) and plateau.level == pytest.approx(1.582, abs=1e-3)


def test_overshoot_of_a_garbled_or_still_run_fails():
    time = np.arange(0, 6e-9, 2e-12)
    with pytest.raises(package.PackageError, match="the waveform does not move"):
        package.overshoot(playback.DRIVER_LOADS[0], "rising", vectors(time, np.full_like(time, 1.0)),
                          vectors(time, np.full_like(time, 1.0)))
    with pytest.raises(package.PackageError, match="the die pad swings .* mV, under 10 mV"):
        package.first_step(time, 1.0 + step(time, 1e-9, 0.005) - step(time, 3e-9, 0.005))
    with pytest.raises(package.PackageError, match="no plateau past 1% of its swing"):
        package.first_step(time, 1.0 + np.clip(time - 1e-9, 0, None) * 1e8)
    with pytest.raises(package.PackageError, match="has no die pad waveform"):
        package.overshoot(playback.DRIVER_LOADS[0], "rising", {"time": time}, vectors(time, step(time, 1e-9, 1.0)))
    with pytest.raises(package.PackageError, match="not finite"):
        package.overshoot(playback.DRIVER_LOADS[0], "rising", vectors(time, step(time, 1e-9, 1.0)),
                          vectors(time, np.full_like(time, np.nan)))


@pytest.fixture
def written(tmp_path, kit):
    """The largest package of the ring component, read back from the written file, and the pin table's."""
    build = tmp_path / "build"
    (build / "models").mkdir(parents=True)
    for path in (ROOT / "models").glob("*.ibs"):
        shutil.copyfile(path, build / "models" / path.name)
    path, _ = component.write_component(RING / "ring_pins.csv", "ring_chip", "m", build, tmp_path / "out", kit=kit)
    pin, found = package.largest(path.read_text())
    rows = {row.pin: row for row in component.read_pins(RING / "ring_pins.csv")}
    return pin.name, found, package.Package(*rows[pin.name].values)


RINGING = """
import json
import shutil
import sys
from pathlib import Path

from inbisfit import component, kit as kits
from inbisfit.simulate.runner import Pool
from inbisfit.verify import package

table, models, folder = map(Path, sys.argv[1:])
build = folder / "build"
(build / "models").mkdir(parents=True)
for path in models.glob("*.ibs"):
    shutil.copyfile(path, build / "models" / path.name)
kit = kits.Kit()
path, _ = component.write_component(table, "ring_chip", "m", build, folder / "out", kit=kit)
pin, found = package.largest(path.read_text())
expected = package.Package(*{row.pin: row for row in component.read_pins(table, kit)}[pin.name].values)
try:
    missed = package.ringing(found, expected, Pool(kit, folder / "run", jobs=1)).missed()
except package.PackageError as error:
    missed = [str(error)]
print(json.dumps({"module": package.__file__, "pin": pin.name, "missed": missed}))
"""


def ringing_in_copy(tmp_path, fault=None):
    """The pin and the misses of the ringing check on the ring component, run in a copy of the package with the
    planted fault applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "inbisfit", copy / "inbisfit", ignore=shutil.ignore_patterns("__pycache__"))
    if fault is not None:
        done = subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(FAULTS / fault)],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-c", RINGING, str(RING / "ring_pins.csv"), str(ROOT / "models"),
                           str(tmp_path / "work")], cwd=copy, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(copy)})
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout.splitlines()[-1])
    assert Path(found["module"]).is_relative_to(copy)
    return found["pin"], found["missed"]


@pytest.mark.ngspice
def test_ringing_of_the_written_package_meets_the_hand_calculation(written, kit, tmp_path):
    name, found, expected = written
    assert name == "A1" and found == expected == package.Package(0.31, 4.2e-9, 0.72e-12)
    ringing = package.ringing(found, expected, Pool(kit, tmp_path / "run", jobs=1))
    assert ringing.missed() == []
    assert ringing.period == pytest.approx(2 * math.pi * math.sqrt(4.2e-9 * 0.72e-12), rel=package.PERIOD_TOLERANCE)
    assert ringing.period_error_pct < 0.01 and ringing.peak_error_pct < 0.01
    assert ringing_in_copy(tmp_path) == ("A1", [])


@pytest.mark.ngspice
@pytest.mark.slow(10)
@pytest.mark.parametrize("fault, misses", [
    ("package_c_on_die.patch", ["the pin crosses the step's level 1 times, so it does not ring"]),
    ("package_l_c_exchanged.patch", ["the pin crosses the step's level 0 times, so it does not ring"]),
    ("package_l_doubled.patch", ["the ringing period is", "the first peak is"]),
    ("package_c_doubled.patch", ["the ringing period is", "the first peak is"]),
    ("package_r_doubled.patch", ["the first peak is"]),
])
def test_each_planted_package_fault_fails_the_hand_calculation(tmp_path, fault, misses):
    pin, missed = ringing_in_copy(tmp_path, fault)
    assert pin == "A1" and len(missed) == len(misses), missed
    assert all(line.startswith(miss) for line, miss in zip(missed, misses)), missed
