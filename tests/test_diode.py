import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.simulate import measure
from inbisfit.simulate.runner import Pool
from inbisfit.studies import diode
from inbisfit.verify import waveform

STOP_TIME = 20.5e-9


def vectors(points, last):
    time = np.linspace(0.0, last, points)
    return {"time": time, "v(pad)": np.linspace(0.0, 1.0, points)}


def test_run_that_reaches_its_stop_time_completed():
    stop = diode.ended(vectors(2000, STOP_TIME), "", STOP_TIME)
    assert (stop.status, stop.points) == ("completed", 2000)
    assert stop.time == pytest.approx(STOP_TIME - measure.EDGE_MIDDLE)


def test_run_at_the_point_limit_was_halted():
    stop = diode.ended(vectors(diode.POINT_LIMIT, 3.4e-9), "", STOP_TIME)
    assert stop.status == "halted"
    assert stop.time == pytest.approx(2.4e-9)
    assert stop.voltage == pytest.approx(1.0)


def test_short_run_without_complaint_under_the_limit_fails():
    with pytest.raises(diode.StudyError, match="no complaint"):
        diode.ended(vectors(diode.POINT_LIMIT - 1, 3.4e-9), "", STOP_TIME)


def test_run_that_ngspice_stopped_keeps_its_message():
    stop = diode.ended(vectors(286, 2.7e-9), "Timestep too small", STOP_TIME)
    assert (stop.status, stop.message) == ("stopped", "Timestep too small")
    assert stop.time == pytest.approx(1.7e-9)
    assert diode.ended(None, "singular matrix", STOP_TIME).time is None


@pytest.mark.parametrize("left, message", [
    (None, ""),
    ({"time": np.array([]), "v(pad)": np.array([])}, ""),
    ({"time": np.linspace(0, 1e-9, 3), "v(pad)": np.array([0.0, np.nan, 1.0])}, "Timestep too small"),
    ({"time": np.linspace(0, 1e-9, 3), "v(pad)": np.zeros(2)}, ""),
])
def test_missing_or_garbled_run_fails(left, message):
    with pytest.raises(diode.StudyError):
        diode.ended(left, message, STOP_TIME)


def case(edge="rising", load="ground"):
    return diode.Case("sg13g2_IOPadOut16mA", "typ", load, edge)


def changes(crossing, level, rail=None, edge="rising", value=1e-9):
    return {(case(edge), value): {"crossing": waveform.Change(crossing, 1e-10, 0.5, 1e-12),
                                  "level": waveform.Change(level, 1e-9), "rail": rail}}


def test_change_just_past_a_quarter_of_its_bound_is_listed():
    assert diode.over(changes(diode.CROSSING_LIMIT, diode.VOLTAGE_LIMIT)) == []
    flagged = diode.over(changes(diode.CROSSING_LIMIT + 1e-6, diode.VOLTAGE_LIMIT + 1e-6,
                                 waveform.Change(diode.VOLTAGE_LIMIT + 1e-6, 2e-9)))
    assert [kind for _, _, kind, _ in flagged] == ["crossing", "level", "rail"]


def test_worst_picks_the_larger_change_in_both_orders():
    small, large = changes(0.1, 0.2), changes(0.3, 0.1, edge="falling")
    for together in ({**small, **large}, {**large, **small}):
        assert diode.worst(together, "crossing")[0][0].edge == "falling"
        assert diode.worst(together, "level")[0][0].edge == "rising"
        assert diode.worst(together, "rail") is None


def test_worst_keeps_to_one_transit_time():
    together = {**changes(0.1, 0.2, value=1e-12), **changes(0.3, 0.1, edge="falling", value=1e-8)}
    assert diode.worst(together, "crossing", 1e-12)[1].value == 0.1
    assert diode.worst(together, "crossing", 1e-9) is None


def test_transit_times_are_written_in_their_unit():
    assert [diode.transit_text(value) for value in (0.0, 1e-12, 1e-9, 1e-8, 1e-7, 7.009e-7)] == [
        "0", "1 ps", "1 ns", "10 ns", "100 ns", "700.9 ns"]


def test_where_a_run_stopped_is_given_in_the_reference_swing():
    reference = (np.array([0.0, 1.0]), np.array([3.3, 0.3]))
    stop = diode.Stop("stopped", 250, 1.5e-9, 2.4, "Timestep too small")
    assert "30% of the swing" in diode.where_stopped(stop, reference)
    assert "of the swing" not in diode.where_stopped(stop, None)
    assert diode.where_stopped(diode.Stop("completed", 2000, 2e-8, 3.3, ""), reference) == ""


def study_runs(kit, folder, wanted):
    """The study's own result for each wanted (case, transit time), run through its plan and point limit."""
    _, _, items = diode.plan(kit, Path(folder))
    chosen = [(key, job) for key, job in items if key in wanted]
    pool = Pool(kit, Path(folder) / "run", jobs=2, cache=Path(folder) / "cache")
    results = pool.map([job for _, job in chosen], execute=diode._limited)
    for (key, _), ((_, _, held),) in zip(chosen, results):
        assert held == pytest.approx({"darea": key[1], "dperim": key[1]})
    return {key: (job, result[0][:2]) for (key, job), result in zip(chosen, results)}


def fresh_run(kit, folder, deck, alters, measures):
    """Run a deck in a fresh ngspice process with its own alter lines and .meas commands, and return the
    measured values, or ngspice's output when a run stops."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    body = deck.rstrip().removesuffix(".end")
    control = [".control", *alters, "tran 10p 20.5n", *measures, "quit", ".endc", ".end"]
    (folder / "fresh.sp").write_text(body + "\n".join(control) + "\n")
    done = subprocess.run(["ngspice", "-b", "fresh.sp"], cwd=folder, capture_output=True, text=True)
    said = done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", said, re.M)}, said


@pytest.mark.slow(8)
@pytest.mark.ngspice
def test_study_figures_agree_with_a_fresh_process(kit, tmp_path):
    """The crossing and end level of a capture, the open line's excursion and the stop of a slow run,
    each against a fresh ngspice process that sets the edge and the load by its own alter lines."""
    typ = kits.column_conditions()["typ"]
    kit_time = kit.transit_time()
    supply_rising = diode.Case("sg13g2_IOPadOut16mA", "typ", "supply", "rising")
    line_falling = diode.Case("sg13g2_IOPadOut16mA", "typ", "open line", "falling")
    ground_rising = diode.Case("sg13g2_IOPadOut16mA", "typ", "ground", "rising")
    runs = study_runs(kit, tmp_path / "study", {(supply_rising, 0.0), (line_falling, 0.0), (ground_rising, kit_time)})
    base = [f"alter vvdd dc={typ.vdd}", f"alter viovdd dc={typ.iovdd}", f"alter ven dc={typ.vdd}",
            f"option temp={typ.temperature}"]

    # capture into 50 ohm to iovdd, rising
    job, (vectors, stop) = runs[(supply_rising, 0.0)]
    judged, _ = diode.waveforms((supply_rising, 0.0), job.runs[0], vectors)
    start, end, _ = waveform.levels(judged[1])
    alters = base + ["alter vsense dc=1", f"alter vfixture dc={typ.iovdd}"]
    measured, said = fresh_run(kit, tmp_path / "capture", job.deck, alters, [
        "meas tran first find v(pad) at=0.5n", "meas tran last find v(pad) at=20.5n",
        f"meas tran middle when v(pad)={(start + end) / 2} cross=1"])
    assert stop.status == "completed"
    assert (measured["first"], measured["last"]) == pytest.approx((start, end), abs=1e-3), said
    crossing = waveform.crossing(*judged, (start + end) / 2, True)
    assert crossing == pytest.approx(measured["middle"] - measure.EDGE_MIDDLE, abs=1e-12)

    # open line at the pad, falling, which LTRA could not finish
    job, (vectors, stop) = runs[(line_falling, 0.0)]
    _, pad = diode.waveforms((line_falling, 0.0), job.runs[0], vectors)
    measured, said = fresh_run(kit, tmp_path / "line", job.deck, base + ["alter vsense dc=0"], [
        "meas tran lowest min v(pad) from=0.5n to=20.5n", "meas tran highest max v(pad) from=0.5n to=20.5n"])
    assert stop.status == "completed"
    expected = max(0.0, -measured["lowest"], measured["highest"] - typ.iovdd)
    assert waveform.excursion(pad[1], typ.iovdd) == pytest.approx(expected, abs=1e-3), said

    # the kit's transit time stops a rising edge into 50 ohm to ground
    job, (_, stop) = runs[(ground_rising, kit_time)]
    _, said = fresh_run(kit, tmp_path / "slow", job.deck, base + ["alter vsense dc=1", "alter vfixture dc=0"], [])
    stopped = re.search(r"timestep too small; time = ([-+0-9.eE]+)", said, re.I)
    assert stop.status == "stopped" and stopped, said
    assert stop.time == pytest.approx(float(stopped.group(1)) - measure.EDGE_MIDDLE, abs=1e-12)


SHOWMOD = """stdout Diode models (Junction Diode model)
stdout model              dpcorner               dpperim                dparea
stdout tt                     0                 1e-12                 1e-12
stdout Diode models (Junction Diode model)
stdout model               dcorner                dperim                 darea
stdout tt                     0                 1e-09                 1e-09
stdout PSP103VA models (A simulator independent device loaded with OSDI)
stdout model xpad.xgatelu.xpgate_l xpad.xgatelu.xpgate_l xpad.xgatelu.xpgate_l
stdout tt             ?????????             ?????????             ?????????""".splitlines()


def test_transit_times_are_read_from_showmod():
    assert diode.transit_times(SHOWMOD) == {"darea": 1e-9, "dperim": 1e-9}


@pytest.mark.parametrize("lines", [
    SHOWMOD[:3],
    [line.replace("1e-09                 1e-09", "?????????             ?????????") for line in SHOWMOD],
    [],
])
def test_missing_or_garbled_transit_times_fail(lines):
    with pytest.raises(diode.StudyError, match="no transit time"):
        diode.transit_times(lines)


def test_unmeasured_keeps_the_sweep_runs_that_did_not_complete():
    done = diode.Stop("completed", 2000, 2e-8, 3.3, "")
    stopped = diode.Stop("stopped", 300, 2e-9, 1.0, "Timestep too small")
    stops = {(case(), 1e-8): stopped, (case("falling"), 1e-8): done, (case(), 0.1e-6): stopped,
             (case(), 0.0): done}
    assert diode.unmeasured(stops) == [(case(), 1e-8)]
    assert diode.unmeasured({**stops, (case(), 0.0): stopped}) == [(case(), 0.0), (case(), 1e-8)]
