import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inbisfit import component, kit as kits
from inbisfit.ibis.read import read_model
from inbisfit.ibis.tables import IVTable
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Job, Pool, Run
from inbisfit.verify import differential, playback, waveform
from inbisfit.verify.differential import Crossing, DifferentialError
from inbisfit.verify.package import Package

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "models"
FAULTS = ROOT / "tests" / "faults"
SAMPLE = ROOT / "tests" / "cases" / "component" / "sample_pins.csv"
VCC = 3.3
SOURCE = 30.0
RAMP = 0.2e-9
LAG = 60e-12
PS = 1e-12
STOP = 6e-9
AFTER = 2.5e-9


def linear_tables():
    span = np.array([-4.0, 8.0])
    zero = IVTable(span, np.zeros(2))
    return {"pulldown": IVTable(span, span / SOURCE), "pullup": IVTable(span, -span / SOURCE),
            "gnd_clamp": zero, "power_clamp": zero}


def ramp_edge(rising):
    """Ku rising or falling linearly over RAMP around the stimulus and Kd = 1 - Ku, on waveform time. With equal
    pullup and pulldown resistances the driver is then a source of Ku Vcc behind SOURCE ohm."""
    middle = measure.LEAD
    time = np.array([0.0, middle - RAMP / 2, middle + RAMP / 2, 4e-9])
    up = np.array([0.0, 0.0, 1.0, 1.0]) if rising else np.array([1.0, 1.0, 0.0, 0.0])
    return playback.Switching(time, up, 1 - up)


def hand(load, edge, lag):
    """The far ends of two linear drivers of SOURCE ohm with ramps of RAMP, the non-inverting one lag later, by
    hand: the delay of P minus N through 0, the common mode there, P minus N before the edge and P minus N at
    AFTER, when the edge has arrived and no reflection has.

    The odd mode is matched at the far ends of both loads, so P minus N is the drivers' difference halved by the
    odd-mode divider, one line delay later, and it crosses 0 where both ramps have gone (RAMP - lag) / 2 of the way,
    lag / 2 after the stimulus. The common mode of the sources then lies Vcc lag / (2 RAMP) from Vcc / 2, against
    the edge of P, and the even mode carries it through its divider to the far ends, which double it when open and
    take 2 R / (R + Z) of it into R to Vcc / 2. Its reflection returns to the far ends only 2 ns after that.
    Before the edge each load puts TERMINATION ohm a line against SOURCE ohm.
    """
    sense = 1 if edge == "rising" else -1
    odd, even = differential.ODD_IMPEDANCE, differential.EVEN_IMPEDANCE
    transmitted = 2.0 if load.across else 2 * differential.TERMINATION / (differential.TERMINATION + even)
    common = VCC / 2 - sense * VCC * lag / (2 * RAMP) * even / (even + SOURCE) * transmitted
    initial = -sense * VCC * differential.TERMINATION / (differential.TERMINATION + SOURCE)
    return differential.LINE_DELAY + lag / 2, common, initial, sense * VCC * odd / (odd + SOURCE)


def linear_jobs(lag, model_lag=None):
    model_lag = lag if model_lag is None else model_lag
    analysis = f"tran {measure.TRANSIENT_STEP:g} {STOP:g} 0 {playback.MAXIMUM_STEP:g}"
    jobs = []
    for load in differential.LOADS:
        for edge in differential.EDGES:
            rising = edge == "rising"
            text = differential.model_deck(load, linear_tables(), 0.0, VCC, ramp_edge(rising), ramp_edge(not rising),
                                           model_lag)
            jobs.append(Job(f"linear {load.name} {edge}", text, [Run((), 27.0, analysis, differential.NAMES)]))
    return jobs


def cases():
    return [(load, edge) for load in differential.LOADS for edge in differential.EDGES]


def hand_misses(folder):
    """Where the linear drivers' far ends in both loads, edges and senses of the lag miss the hand calculation, as
    lines. Each case gives its delay and common mode against the hand calculation too."""
    results = Pool(kits.Kit(), Path(folder) / "run", jobs=2).map(linear_jobs(LAG) + linear_jobs(-LAG))
    misses, said = [], []
    for index, (load, edge) in enumerate(cases() * 2):
        lag = LAG if index < 4 else -LAG
        case = f"{load.name} {edge} lag {lag * 1e12:g} ps"
        try:
            found = differential.crossing(results[index][0], edge, lag, STOP, "linear")
        except DifferentialError as error:
            misses.append(f"{case}: {error}")
            continue
        delay, common, initial, arrived = hand(load, edge, lag)
        vectors = results[index][0]
        difference = np.real(vectors["v(farp)"]) - np.real(vectors["v(farn)"])
        said.append(f"{case}: delay {found.delay * 1e12:.3f} ps, by hand {delay * 1e12:.3f} ps; common mode "
                    f"{found.common_mode * 1e3:.3f} mV, by hand {common * 1e3:.3f} mV")
        for name, value, expected, tolerance in [
                ("delay", found.delay, delay, 0.2 * PS), ("common mode", found.common_mode, common, 0.1e-3),
                ("P minus N before the edge", found.initial_difference, initial, 0.1e-3),
                ("common mode before the edge", found.initial_common_mode, VCC / 2, 0.1e-3),
                ("P minus N after the edge", float(np.interp(AFTER, np.real(vectors["time"]), difference)), arrived,
                 0.1e-3)]:
            if abs(value - expected) > tolerance:
                misses.append(f"{case}: {name} {value:.6g} against {expected:.6g} by hand")
    return misses, said


@pytest.mark.ngspice
def test_crossing_and_common_mode_of_linear_drivers_against_a_hand_calculation(kit, tmp_path):
    misses, said = hand_misses(tmp_path)
    print("\n".join(said))
    assert misses == [] and len(said) == 8


HAND = """
import json
import sys
from pathlib import Path

sys.path.insert(0, sys.argv[1])
import test_differential  # noqa: E402
from inbisfit.verify import differential  # noqa: E402

misses, _ = test_differential.hand_misses(Path(sys.argv[2]))
print(json.dumps({"module": differential.__file__, "misses": misses}))
"""


def hand_in_copy(tmp_path, fault):
    """The misses of the hand calculation, run in a copy of the package with the planted fault applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "inbisfit", copy / "inbisfit", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(FAULTS / fault)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-c", HAND, str(ROOT / "tests"), str(tmp_path / "work")], cwd=copy,
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(copy)})
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout.splitlines()[-1])
    assert Path(found["module"]).is_relative_to(copy)
    return found["misses"]


@pytest.mark.ngspice
@pytest.mark.slow(10)
@pytest.mark.parametrize("fault, miss", [
    ("pair_lag_doubled.patch", "delay"),
    ("pair_lag_reversed.patch", "delay"),
    ("pair_pins_exchanged.patch", "the linear run's P minus N"),
])
def test_each_planted_pair_fault_fails_the_hand_calculation(tmp_path, fault, miss):
    misses = hand_in_copy(tmp_path, fault)
    print("\n".join(misses))
    # every case with a lag moves, or starts past its crossing where P and N are exchanged
    assert len({line.split(":")[0] for line in misses}) == 8, misses
    assert any(line.split(": ", 1)[1].startswith(miss) for line in misses), misses


def ramp_sources(start, lag):
    """Two ideal ramps of RAMP behind SOURCE ohm on the pads, N falling from start and P rising lag later."""
    return "\n".join([f"vsourcep sourcep 0 pwl(0 0 {start + lag:.9g} 0 {start + lag + RAMP:.9g} {VCC:g})",
                      f"vsourcen sourcen 0 pwl(0 {VCC:g} {start:.9g} {VCC:g} {start + RAMP:.9g} 0)",
                      f"rsourcep sourcep padp {SOURCE:g}", f"rsourcen sourcen padn {SOURCE:g}"])


def cpl(resistance, odd=differential.ODD_IMPEDANCE, even=differential.EVEN_IMPEDANCE):
    """The pair as ngspice's CPL element, with resistance per line, its matrices of inductance and capacitance per
    unit length from the impedance and delay of each mode."""
    delay = differential.LINE_DELAY
    inductance = [delay * (even + odd) / 2, delay * (even - odd) / 2]
    capacitance = [delay * (1 / even + 1 / odd) / 2, -delay * (1 / odd - 1 / even) / 2]
    return "\n".join(["pcoupled padp padn 0 farp farn 0 coupled",
                      f".model coupled cpl r={resistance:g} 0 {resistance:g} "
                      f"l={inductance[0]:.9g} {inductance[1]:.9g} {inductance[0]:.9g} g=0 0 0 "
                      f"c={capacitance[0]:.9g} {capacitance[1]:.9g} {capacitance[0]:.9g} length=1"])


SAMPLES = (5.5e-9, 7e-9, 9.5e-9)


def measured(folder, fresh, network, start, lag):
    """The differential crossing, the common mode there and both far ends at SAMPLES, from a fresh ngspice
    process."""
    control = [".control", "tran 10p 10n 0 5p", "let difference = v(farp)-v(farn)",
               "let common = (v(farp)+v(farn))/2", "meas tran crossing when difference=0 cross=1",
               "meas tran level find common when difference=0 cross=1"]
    for index, at in enumerate(SAMPLES):
        control += [f"meas tran p{index} find v(farp) at={at:g}", f"meas tran n{index} find v(farn) at={at:g}"]
    text = "\n".join(["pair", ramp_sources(start, lag), network, *control, "quit", ".endc", ".end"]) + "\n"
    found, said = fresh(folder, text)
    names = {"crossing", "level", *(f"{end}{index}" for end in "pn" for index in range(len(SAMPLES)))}
    assert names <= set(found), said
    return found


@pytest.mark.ngspice
def test_modes_agree_with_the_cpl_element_on_a_lossy_pair_that_it_completes(tmp_path, fresh):
    # CPL diverges without loss and settles only about 2 ns after time 0, so both forms get 1 ohm a line and the
    # edges come at 5 ns. P lags N by half the ramp, so that the even mode carries a step too. After the edge CPL
    # settles 28 mV off the DC level of the network (2.6968 V against 2.6685 V at P), so only the bench's figures and
    # the level before the edge are compared with it, and the modes' settled levels with the DC solution.
    start, lag, resistance = 5e-9, RAMP / 2, 1.0
    load = differential.LOADS[1]
    lossy = f"ltra r={resistance:g} "
    pair = differential.coupled_pair(("padp", "padn"), ("farp", "farn"))
    modes = load.network(VCC).replace(pair, pair.replace("ltra r=0 ", lossy))
    element = load.network(VCC).replace(pair, cpl(resistance))
    assert lossy in modes and "pcoupled" in element and "oeven" not in element
    found = {name: measured(tmp_path / name, fresh, network, start, lag)
             for name, network in (("modes", modes), ("cpl", element))}
    print(found)
    high = VCC / 2 + VCC / 2 * differential.TERMINATION / (differential.TERMINATION + SOURCE + resistance)
    swing = 2 * high - VCC
    bound = waveform.time_bound(found["modes"]["crossing"] - start - RAMP / 2)
    assert found["modes"]["crossing"] == pytest.approx(found["cpl"]["crossing"], abs=0.05 * bound)
    for name in ("level", "p0", "n0"):
        assert found["modes"][name] == pytest.approx(found["cpl"][name], abs=0.003 * swing), name
    assert (found["modes"]["p2"], found["modes"]["n2"]) == pytest.approx((high, VCC - high), abs=0.0001 * swing)


def far_ends(difference, common, stop=STOP, grid=5e-12):
    time = np.arange(0.0, stop + grid / 2, grid)
    values = difference(time), common(time)
    return {"time": time, "v(farp)": values[1] + values[0] / 2, "v(farn)": values[1] - values[0] / 2}


def step(start, low, high, length=0.2e-9):
    return lambda time: low + (high - low) * np.clip((time - start) / length, 0.0, 1.0)


def synthetic(delay, common=1.65, swing=1.0, edge="rising", initial=1.65):
    """Far ends whose P minus N goes linearly from -swing to swing, or back, over 0.2 ns centred delay after the
    stimulus, with the common mode at initial until the edge starts and at common from then on."""
    sense = 1 if edge == "rising" else -1
    start = measure.EDGE_MIDDLE + delay - 0.1e-9
    difference = step(start, -sense * swing, sense * swing)
    return far_ends(difference, lambda time: np.where(time < start, initial, common))


def test_crossing_of_a_synthetic_pair():
    found = differential.crossing(synthetic(2e-9, common=1.5), "rising", 0.0, STOP, "transistor")
    assert found.delay == pytest.approx(2e-9, abs=1e-15)
    assert found.common_mode == pytest.approx(1.5) and found.initial_common_mode == pytest.approx(1.65)
    assert found.initial_difference == pytest.approx(-1.0) and found.common_mode_change == pytest.approx(-0.15)
    falling = differential.crossing(synthetic(2e-9, edge="falling"), "falling", 0.0, STOP, "transistor")
    assert falling.delay == pytest.approx(2e-9, abs=1e-15) and falling.initial_difference == pytest.approx(1.0)


def compared(load, model, transistor=None, edge="rising"):
    return differential.compare(load, edge, transistor or synthetic(2e-9, edge=edge), model, STOP)


@pytest.mark.parametrize("edge", differential.EDGES)
@pytest.mark.parametrize("share, past", [(1.0001, True), (0.9999, False), (-1.0001, True), (-0.9999, False)])
def test_crossing_ratio_on_each_side_of_the_bound(edge, share, past):
    bound = float(waveform.time_bound(2e-9))
    comparison = compared(differential.LOADS[0], synthetic(2e-9 + share * bound, edge=edge), edge=edge)
    assert comparison.ratio == pytest.approx(abs(share), rel=1e-6)
    assert (comparison.ratio > 1) == past


@pytest.mark.parametrize("share, past", [(5.001, True), (4.999, False), (-5.001, True), (-4.999, False)])
def test_common_mode_error_on_each_side_of_the_bound(share, past):
    # each far end swings 1 V, so 1% of the swing is 10 mV
    comparison = compared(differential.LOADS[1], synthetic(2e-9, common=1.65 + share * 0.01))
    assert comparison.swing == pytest.approx(1.0)
    assert comparison.common_mode_error_pct == pytest.approx(abs(share), rel=1e-6)
    assert (comparison.common_mode_error_pct > 5) == past


def test_common_mode_change_is_taken_from_each_run_s_own_level():
    # the model's level lies 100 mV low throughout, so its change at the crossing equals the transistor's
    transistor = synthetic(2e-9, common=1.5, initial=1.65)
    comparison = compared(differential.LOADS[0], synthetic(2e-9, common=1.4, initial=1.55), transistor)
    assert comparison.common_mode_error_pct == pytest.approx(10.0)
    assert comparison.change_error_pct == pytest.approx(0.0, abs=1e-9)


def judged(load, ratio, common_mode, change):
    transistor = Crossing(2e-9, 1.65, 1.65, -1.0)
    model = Crossing(2e-9 + ratio * 1e-10, 1.65 + common_mode / 100, 1.65 + common_mode / 100 - change / 100, -1.0)
    return differential.Comparison(load.name, "rising", load.across, 0.0, 0.0, transistor, model)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_each_figure_from_the_cases_that_it_judges_in_both_orders(order):
    across, midrail = differential.LOADS
    comparisons = [judged(across, 0.3, 9.0, 7.0), judged(midrail, 0.5, 2.0, 1.0), judged(midrail, 0.2, 4.0, 0.5),
                   judged(across, 0.1, 1.0, 3.0)][::order]
    found = differential.worst(comparisons)
    value, case = found["crossing_error_ratio"]
    assert value == pytest.approx(0.5) and case.load == "midrail50"
    value, case = found["common_mode_error_pct_of_swing"]
    assert value == pytest.approx(4.0) and case.load == "midrail50"
    value, case = found["common_mode_change_error_pct_of_swing"]
    assert value == pytest.approx(7.0) and case.load == "across100"
    with pytest.raises(DifferentialError, match="no case to judge for common_mode_error_pct_of_swing"):
        differential.worst([judged(across, 0.3, 9.0, 7.0)])


def test_threshold_never_crossed_fails():
    flat = far_ends(lambda time: np.full(time.size, -1.0), lambda time: np.full(time.size, 1.65))
    with pytest.raises(DifferentialError, match="transistor run's P minus N on the rising edge within its window: the "
                                                "waveform never reaches 0 V"):
        differential.crossing(flat, "rising", 0.0, STOP, "transistor")


def test_pair_that_starts_past_its_crossing_fails():
    with pytest.raises(DifferentialError, match="model run's P minus N on the falling edge .* starts past 0 V"):
        differential.crossing(synthetic(2e-9), "falling", 0.0, STOP, "model")


@pytest.mark.parametrize("drop", ["time", "v(farp)", "v(farn)"])
def test_missing_waveform_fails(drop):
    vectors = synthetic(2e-9)
    del vectors[drop]
    with pytest.raises(DifferentialError, match="the model run has no far end waveforms"):
        differential.crossing(vectors, "rising", 0.0, STOP, "model")


@pytest.mark.parametrize("node, value", [("v(farn)", np.nan), ("v(farp)", np.inf)])
def test_garbled_waveform_fails(node, value):
    vectors = synthetic(2e-9)
    vectors[node] = vectors[node].copy()
    vectors[node][300] = value
    with pytest.raises(DifferentialError, match="the transistor run's far ends: a waveform is not finite"):
        differential.crossing(vectors, "rising", 0.0, STOP, "transistor")


def test_waveforms_of_unequal_length_fail():
    vectors = synthetic(2e-9)
    vectors["v(farn)"] = vectors["v(farn)"][:-1]
    with pytest.raises(DifferentialError, match="far ends: a waveform needs time and voltage of the same length"):
        differential.crossing(vectors, "rising", 0.0, STOP, "transistor")


def test_run_that_ends_before_its_window_fails():
    with pytest.raises(DifferentialError, match="the model run ended at 6 ns, before the end of its window at 7 ns"):
        differential.crossing(synthetic(2e-9), "rising", 0.0, 7e-9, "model")


def test_crossing_within_the_line_delay_fails():
    with pytest.raises(DifferentialError, match="crosses 0 on the rising edge 950 ps after the edge starts, within "
                                                "the line's delay"):
        differential.crossing(synthetic(0.9e-9), "rising", 0.0, STOP, "transistor")


@pytest.mark.parametrize("lag", [0.4e-9 + 1e-15, -0.4e-9 - 1e-15, np.nan])
def test_lag_beyond_the_decks_fails(lag):
    with pytest.raises(DifferentialError, match="lies beyond the 400 ps"):
        differential.checked_lag(lag)


def models(cell):
    return read_model((MODELS / f"{cell.name.lower()}.ibs").read_text())


def test_decks_hold_both_modes_and_no_subcircuit_or_multiplier(kit, tmp_path):
    cell, typ = kits.cell("out4ma"), kits.column_conditions()["typ"]
    model = models(cell)
    text = measure.libraries(kit, typ.process, tmp_path)
    transistor = differential.transistor_jobs(cell, typ, text, kit.netlist, lag=50e-12)
    played = differential.model_jobs(cell, model, "typ", playback.switchings(cell, model, "typ"), lag=50e-12)
    assert [job.title.split()[-1] for job in transistor] == ["across100", "midrail50"]
    assert [" ".join(job.title.split()[-2:]) for job in played] == [f"{load.name} {edge}" for load, edge in cases()]
    for job in transistor:
        assert "xpositive vss vdd iovss iovdd c2pp padp sg13g2_IOPadOut4mA" in job.deck
        assert "xnegative vss vdd iovss iovdd c2pn padn sg13g2_IOPadOut4mA" in job.deck
        assert "vlagged lagged 0 pwl(0 0 1e-09 0 1.1e-09 1)" in job.deck
        assert [dict(run.sources)["vsense"] for run in job.runs] == [1.0, 0.0]
    for job in transistor + played:
        assert ".model even ltra r=0 g=0 l=6e-08 c=1.66666667e-11 len=1" in job.deck
        assert ".model odd ltra r=0 g=0 l=5e-08 c=2e-11 len=1" in job.deck
        lines = [line.lower() for line in job.deck.splitlines()]
        assert not any(line.startswith((".subckt", "x")) for line in lines if "xpositive" not in line
                       and "xnegative" not in line)
        assert not any(re.search(r"\bm\s*=", line) for line in lines)
    assert "racross farp farn 100" in transistor[0].deck and "vtermination termination 0 1.65" in transistor[1].deck
    rising = played[0].deck
    # the non-inverting driver's Ku starts lag later than the inverting driver's
    first = re.search(r"vupp upp 0 pwl\(0 \S+\n\+ (\S+)", rising).group(1)
    second = re.search(r"vupn upn 0 pwl\(0 \S+\n\+ (\S+)", rising).group(1)
    assert float(first) - float(second) == pytest.approx(50e-12, abs=1e-18)


class EdgePool:
    """A pool that gives each run the synthetic far ends of its own edge, lasting the cell's window."""

    def __init__(self, kit, cell, late=0.0):
        self.kit = kit
        self.stop = measure.stop_time(cell, "pair")
        self.late = late

    def map(self, jobs):
        results = []
        for job in jobs:
            runs = []
            for run in job.runs:
                sources = dict(run.sources)
                edge = ("rising" if sources["vsense"] == 1.0 else "falling") if sources else job.title.split()[-1]
                vectors = synthetic(2e-9 + (self.late if not sources else 0.0), edge=edge)
                keep = vectors["time"] < self.stop
                runs.append({name: np.append(values[keep], values[keep][-1] if name != "time" else self.stop)
                             for name, values in vectors.items()})
            results.append(runs)
        return results


def test_run_pairs_each_case_with_its_own_runs(kit, tmp_path):
    cell, typ = kits.cell("out30ma"), kits.column_conditions()["typ"]
    comparisons = differential.run(cell, "typ", models(cell), typ, EdgePool(kit, cell, late=10e-12), tmp_path)
    assert [(one.load, one.edge) for one in comparisons] == [(load.name, edge) for load, edge in cases()]
    assert all(one.ratio == pytest.approx(0.1) for one in comparisons)
    assert all(one.transistor.initial_difference == pytest.approx(-1.0 if one.edge == "rising" else 1.0)
               for one in comparisons)
    text = differential.report(cell, "typ", typ, comparisons)
    rows = [line.split() for line in text.splitlines() if line.startswith(("across100", "midrail50"))]
    assert [row[:2] for row in rows] == [[load.name, edge] for load, edge in cases()]
    assert [float(row[4]) for row in rows] == [0.1] * 4


def test_run_refuses_a_cell_without_a_driver(kit, tmp_path):
    cell = kits.cell("in")
    with pytest.raises(DifferentialError, match="has no driver to pair"):
        differential.run(cell, "typ", None, kits.column_conditions()["typ"], EdgePool(kit, kits.cell("out4ma")),
                         tmp_path)


@pytest.mark.ngspice
def test_kit_pads_launch_the_non_inverting_pad_lag_later(kit, tmp_path):
    cell, typ = kits.cell("out4ma"), kits.column_conditions()["typ"]
    lag = 100e-12
    text = measure.libraries(kit, typ.process, tmp_path / "run")
    job = differential.transistor_jobs(cell, typ, text, kit.netlist, lag)[1]
    job.deck = job.deck.replace(".save v(padp)", ".save v(c2pp) v(c2pn) v(padp)")
    names = (*differential.NAMES, "v(c2pp)", "v(c2pn)")
    job.runs = [Run(run.sources, run.temperature, run.analysis, names) for run in job.runs]
    (rising, falling), = Pool(kit, tmp_path / "run", jobs=1).map([job])
    for vectors, sense in ((rising, True), (falling, False)):
        time = np.real(vectors["time"])
        positive = waveform.crossing(time, np.real(vectors["v(c2pp)"]), typ.vdd / 2, sense)
        negative = waveform.crossing(time, np.real(vectors["v(c2pn)"]), typ.vdd / 2, not sense)
        assert negative == pytest.approx(measure.EDGE_MIDDLE, abs=0.01 * PS)
        assert positive - negative == pytest.approx(lag, abs=0.01 * PS)
        pad = np.real(vectors["v(padp)"])
        assert (pad[-1] > pad[0]) == sense


@pytest.mark.slow(40)
@pytest.mark.ngspice
def test_windows_hold_the_latest_crossing_at_min_with_half_again(kit, tmp_path):
    # Run each pair as its bench does, with the sample's lag and packages at min.
    pool = Pool(kit, tmp_path / "run", jobs=2, cache=tmp_path / "cache")
    minimum = kits.column_conditions()["min"]
    for cell in (kits.cell("out4ma"), kits.cell("out30ma")):
        table = component.pair_table(SAMPLE, cell, tmp_path / f"{cell.short}.csv")
        rows = {row.pin: row for row in component.read_pins(table, kit)}
        pair = next(row for row in rows.values() if row.inv_pin)
        packages = tuple(Package(*rows[pin].values) for pin in (pair.pin, pair.inv_pin))
        comparisons = differential.run(cell, "min", models(cell), minimum, pool, tmp_path / "run",
                                       lag=pair.delays[1], packages=packages)
        latest = differential.latest(comparisons)
        window = measure.stop_time(cell, "pair") - measure.EDGE_MIDDLE
        print(f"{cell.name}: last crossing {latest * 1e9:.3f} ns, window {window * 1e9:g} ns after the stimulus, "
              f"{window / latest:.3f} times")
        assert window >= 1.5 * latest


def test_packaged_pair_puts_each_pin_s_package_between_its_die_pad_and_its_line_end():
    packages = Package(0.24, 3.7e-9, 0.61e-12), Package(0.2, 3.3e-9, 0.55e-12)
    lines = differential.LOADS[0].network(3.3, packages).splitlines()
    assert lines[:6] == ["rpinp padp packagep 0.24", "lpinp packagep pinp 3.7e-09", "cpinp pinp 0 6.1e-13",
                         "rpinn padn packagen 0.2", "lpinn packagen pinn 3.3e-09", "cpinn pinn 0 5.5e-13"]
    assert "bevennear evennearx 0 v=0.5*(v(pinp)+v(pinn))" in lines
    assert "boddnear oddnearx 0 v=0.5*(v(pinp)-v(pinn))" in lines
    assert "rleakp padp 0 1e+09" in lines and "racross farp farn 100" in lines
    assert "pinp" not in differential.LOADS[0].network(3.3)


PAIR_PINS = """pin,signal,cell,R_pin,L_pin,C_pin,inv_pin,tdelay_typ,tdelay_min,tdelay_max
1,a,out4ma,0.24,3.7n,0.61p,2,0,0,0
2,b,out4ma,0.20,3.3n,0.55p,,,,
3,iovdd,POWER,0.16,2.9n,0.49p,,,,
4,iovss,GND,0.12,2.5n,0.43p,,,,
5,c,out30ma,0.12,2.5n,0.43p,,,,
6,d,out30ma,0.16,2.9n,0.49p,5,-150p,-200p,-120p
"""


@pytest.fixture
def pair_component(tmp_path, kit):
    build = tmp_path / "build"
    (build / "models").mkdir(parents=True)
    for path in MODELS.glob("*.ibs"):
        shutil.copyfile(path, build / "models" / path.name)
    (tmp_path / "pins.csv").write_text(PAIR_PINS)
    return component.component_text(tmp_path / "pins.csv", "pairs", "m", build, kit=kit)[1]


def test_written_pair_is_the_pair_of_the_model_with_its_delays_and_packages(pair_component):
    pair = differential.written_pair(pair_component, "sg13g2_iopadout30ma")
    assert (pair.pin, pair.inv_pin) == ("6", "5")
    assert pair.delays == pytest.approx({"typ": -150e-12, "min": -200e-12, "max": -120e-12})
    assert [tuple(vars(found).values()) for found in pair.packages] == [
        pytest.approx((0.16, 2.9e-9, 0.49e-12)), pytest.approx((0.12, 2.5e-9, 0.43e-12))]
    pair = differential.written_pair(pair_component, "sg13g2_iopadout4ma")
    assert (pair.pin, pair.inv_pin, pair.delays) == ("1", "2", {"typ": 0.0, "min": 0.0, "max": 0.0})


def test_written_pair_takes_tdelay_typ_for_na(pair_component):
    text = pair_component.replace("-150p      -200p", "-150p      NA   ")
    assert "NA" in text.split("[Diff Pin]")[-1].split("[Model]")[0]
    assert differential.written_pair(text, "sg13g2_iopadout30ma").delays["min"] == pytest.approx(-150e-12)


@pytest.mark.parametrize("old, new, message", [
    ("-150p      -200p", "-150ps     -200p", "tdelay of the pair of 6 and 5 on line"),
    ("6     d           sg13g2_iopadout30ma 0.16", "6     d           sg13g2_iopadout30ma 0.1x",
     "R_pin, L_pin and C_pin of the pin 6 on line"),
])
def test_written_pair_that_does_not_read_fails(pair_component, old, new, message):
    assert old in pair_component, old
    with pytest.raises(DifferentialError, match=message):
        differential.written_pair(pair_component.replace(old, new, 1), "sg13g2_iopadout30ma")


def test_component_without_a_pair_of_the_model_fails(pair_component):
    with pytest.raises(DifferentialError, match="the component has no \\[Diff Pin\\] row of two pins of "
                                                "sg13g2_iopadout16ma"):
        differential.written_pair(pair_component, "sg13g2_iopadout16ma")
