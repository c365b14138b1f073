import os
import sys

import pytest

from inbisfit import kit as kits
from inbisfit.simulate.runner import Job, Pool, Run
from inbisfit.studies import cost
from inbisfit.studies.cost import CostError, Timing

DIVIDER = "divider\nr1 a b 1k\nr2 b 0 3k\nv1 a 0 1\n.end\n"
SWEEP = Run((("v1", 1.0),), 25.0, "dc v1 0 1 0.5", ("v-sweep", "v(b)", "v1#branch"))
MET = {"I-V ratio fresh / loop with load": 3.5, "V-t ratio fresh / loop with load": 3.5,
       "pair worker 1 / single": 1.0, "pair worker 2 / single": 1.0}


def missed(figures):
    return [verdict.name for verdict in cost.misses(figures)]


@pytest.mark.parametrize("name", ["I-V ratio fresh / loop with load", "V-t ratio fresh / loop with load"])
@pytest.mark.parametrize("value, misses", [(2.99, True), (3.0, False)])
def test_ratio_goal_is_at_least_three(name, value, misses):
    assert missed({**MET, name: value}) == ([name] if misses else [])


@pytest.mark.parametrize("name", ["pair worker 1 / single", "pair worker 2 / single"])
@pytest.mark.parametrize("value, misses", [(1.51, True), (1.5, False)])
def test_slowdown_goal_is_at_most_one_and_a_half(name, value, misses):
    assert missed({**MET, name: value}) == ([name] if misses else [])


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "3.5"])
def test_goal_without_a_figure_fails(value):
    figures = {**MET, "V-t ratio fresh / loop with load": value}
    if value is None:
        del figures["V-t ratio fresh / loop with load"]
    with pytest.raises(CostError, match="no figure V-t ratio fresh / loop with load"):
        cost.misses(figures)


def test_verdict_line_says_met_or_missed():
    lines = [verdict.line() for verdict in cost.judge({**MET, "I-V ratio fresh / loop with load": 1.663})]
    assert lines[0] == "goal missed: I-V ratio fresh / loop with load = 1.663, goal at least 3"
    assert lines[2] == "goal met: pair worker 1 / single = 1.000, goal at most 1.5"


@pytest.mark.parametrize("values, expected", [([1.2, 1.6], (1, 1.6)), ([1.6, 1.2], (0, 1.6))])
def test_worst_takes_the_larger(values, expected):
    assert cost.worst(values) == expected


def timing(worker, per_run, start=0.0):
    return Timing(worker, 0.2, (per_run,) * 4, start, start + 0.2 + 4 * per_run)


@pytest.mark.parametrize("order", [(1.0, 1.6), (1.6, 1.0)])
def test_pair_names_the_slower_worker(order):
    single = [timing(1, 1.0) for _ in range(3)]
    pairs = [[timing(2, order[0]), timing(3, order[1])] for _ in range(3)]
    figures = cost.pair_figures(single, pairs)
    slower = order.index(1.6) + 1
    assert figures["pair worst worker"] == slower
    assert figures["pair worst / single"] == pytest.approx(1.6)
    assert figures[f"pair worker {3 - slower} / single"] == pytest.approx(1.0)
    assert missed({**MET, **figures}) == [f"pair worker {slower} / single"]


def test_pair_in_one_worker_fails():
    with pytest.raises(CostError, match="ran in one worker"):
        cost.pair_figures([timing(1, 1.0)], [[timing(2, 1.0), timing(2, 1.0)]])


def test_pair_one_after_the_other_fails():
    with pytest.raises(CostError, match="overlapped for only 0.00 s"):
        cost.pair_figures([timing(1, 1.0)], [[timing(2, 1.0), timing(3, 1.0, start=10.0)]])


def test_pin_needs_two_cores(monkeypatch):
    monkeypatch.setattr(cost.os, "sched_getaffinity", lambda pid: {5})
    with pytest.raises(CostError, match="needs 2 cores, and this process may use only 1"):
        cost.pin()


def test_fresh_deck_applies_the_run_before_end():
    text = cost.fresh_deck(DIVIDER, SWEEP, "run.raw")
    assert text.endswith("v1 a 0 1\n.control\nalter v1 dc=1.0\noption temp=25.0\ndc v1 0 1 0.5\n"
                         "write run.raw\n.endc\n.end\n")
    assert cost.fresh_deck(DIVIDER, SWEEP).endswith("option temp=25.0\nquit\n.endc\n.end\n")
    with pytest.raises(CostError, match="does not end with .end"):
        cost.fresh_deck(DIVIDER.replace(".end\n", ""), SWEEP)


@pytest.fixture
def place(kit, tmp_path):
    return cost.fresh_folder(kit, tmp_path / "fresh")


def test_fresh_folder_holds_the_kit_spiceinit_with_one_thread(kit, place):
    text = (place / ".spiceinit").read_text()
    assert text.startswith(kit.spiceinit.read_text().rstrip("\n"))
    assert text.endswith("\nset num_threads=1\n")


@pytest.mark.ngspice
def test_fresh_run_writes_the_run_vectors(kit, place):
    assert cost.fresh(kit, cost.fresh_deck(DIVIDER, SWEEP, "run.raw"), place, SWEEP.names, "run") > 0
    assert cost.raw_points(place / "run.raw", SWEEP.names) == 3
    with pytest.raises(CostError, match="lacks the vectors c"):
        cost.raw_points(place / "run.raw", ("v(c)",))


def test_fresh_run_without_ngspice_fails(kit, place, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CostError, match="ngspice is not on PATH"):
        cost.fresh(kit, cost.fresh_deck(DIVIDER, SWEEP, "run.raw"), place, SWEEP.names, "run")


@pytest.mark.ngspice
def test_fresh_run_of_a_garbled_deck_fails(kit, place):
    garbled = DIVIDER.replace("r2 b 0 3k", "qgarbled b 0 nomodel")
    with pytest.raises(CostError, match="failed with exit status 1:\n(.|\n)*can't find model"):
        cost.fresh(kit, cost.fresh_deck(garbled, SWEEP, "run.raw"), place, SWEEP.names, "run")


@pytest.mark.ngspice
def test_fresh_run_without_raw_file_fails(kit, place):
    with pytest.raises(CostError, match="ngspice wrote no raw file run.raw"):
        cost.fresh(kit, cost.fresh_deck(DIVIDER, SWEEP, "other.raw"), place, SWEEP.names, "run")


@pytest.mark.parametrize("cut, message", [(0, "is empty"), (150, "is empty"), (-8, "holds 3 points in 88 bytes")])
@pytest.mark.ngspice
def test_empty_or_short_raw_file_fails(kit, place, cut, message):
    cost.fresh(kit, cost.fresh_deck(DIVIDER, SWEEP, "run.raw"), place, SWEEP.names, "run")
    raw = place / "run.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[:cut])
    with pytest.raises(CostError, match=message):
        cost.raw_points(raw, SWEEP.names)


def test_failed_fresh_run_fails_the_benchmark_and_frees_the_cores(kit, monkeypatch, tmp_path):
    had = sorted(os.sched_getaffinity(0))
    pinned = []
    monkeypatch.setattr(cost.os, "sched_setaffinity", lambda pid, cores: pinned.append(list(cores)))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CostError, match="ngspice is not on PATH"):
        cost.benchmark(tmp_path / "cost")
    assert pinned == [had[:2], had]


@pytest.mark.ngspice
def test_timed_loop_bypasses_the_cache(kit, tmp_path):
    job = Job("divider", DIVIDER, [SWEEP, Run((("v1", 2.0),), 25.0, SWEEP.analysis, SWEEP.names)])
    pool = Pool(kit, tmp_path / "loop", jobs=1, cache=tmp_path / "cache")
    first, second = pool.map([job, job], execute=cost.timed)
    assert first.worker == second.worker
    assert len(first.runs) == 2 and first.load > 0 and min(first.runs) > 0
    assert first.start < first.end <= second.start < second.end
    assert (pool.hits, pool.misses) == (0, 0)
    assert not list((tmp_path / "cache").rglob("*.npz"))


def counted(simulated, served):
    def build(name, out, jobs, cache, progress, training):
        print(f"{out}: {simulated.pop(0)} runs simulated, {served.pop(0)} from the cache",
              file=sys.stderr)
    return build


@pytest.mark.parametrize("simulated, served, message", [
    ([24, 1], [0, 23], "the warm build simulated 1 runs and took 23 of 24"),
    ([24, 0], [0, 20], "the warm build simulated 0 runs and took 20 of 24"),
    ([0, 0], [0, 0], "the cold build simulated 0 runs"),
])
def test_cache_that_is_not_cold_then_warm_fails(monkeypatch, tmp_path, simulated, served, message):
    monkeypatch.setattr(cost.builds, "build", counted(simulated, served))
    with pytest.raises(CostError, match=message):
        cost.cache_figures(tmp_path)


def test_build_without_a_count_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cost.builds, "build", lambda *arguments, **options: None)
    with pytest.raises(CostError, match="the build printed no count of runs"):
        cost.cache_figures(tmp_path)


def test_cache_counts_give_the_ratio(monkeypatch, tmp_path):
    monkeypatch.setattr(cost.builds, "build", counted([24, 0], [0, 24]))
    figures = cost.cache_figures(tmp_path)
    assert figures["cache runs"] == 24
    cold, warm = figures["cache cold build seconds"], figures["cache warm build seconds"]
    assert figures["cache ratio cold / warm"] == cold / warm


def kind(label, size, fresh, load, per_run):
    return cost.kind_figures(label, size, [fresh] * 3, [load] * 3, 0.01, [Timing(1, load, (per_run,) * size, 0, 1)] * 3)


def test_kind_figures_share_the_load_over_the_job():
    figures = kind("I-V", 2, 0.3, 0.2, 0.1)
    assert figures["I-V loop seconds per run with load"] == pytest.approx(0.2)
    assert figures["I-V ratio fresh / loop with load"] == pytest.approx(1.5)
    assert figures["I-V ratio fresh / loop with load over 18 runs of 9 conditions, computed"] == \
        pytest.approx(0.3 / (0.1 + 0.2 / 18))
    assert figures["I-V ratio fresh / loop without load"] == pytest.approx(3.0)


def test_report_gives_figures_table_and_goals():
    figures = {"machine cores": 8, "cores used": "0, 1", **kind("I-V", 2, 0.3, 0.2, 0.1),
               **kind("V-t", 4, 1.0, 0.2, 0.8)}
    figures.update(cost.pair_figures([timing(1, 0.8)], [[timing(2, 0.8), timing(3, 1.3)]]))
    lines = cost.report(figures, kits.column_conditions()["typ"])
    assert lines[0] == "simulation cost of sg13g2_IOPadOut16mA at typ: tt, iovdd 3.3 V, vdd 1.2 V, 25 C"
    assert "machine cores = 8" in lines and "cores used = 0, 1" in lines
    assert "I-V ratio fresh / loop with load = 1.500" in lines
    table = lines.index(next(line for line in lines if line.startswith("kind")))
    assert lines[table + 1].split() == ["I-V", "2", "0.300", "0.100", "0.200", "1.500", "2.700", "3.000"]
    assert lines[table + 2].split()[:2] == ["V-t", "4"]
    assert lines[-4:] == ["goal missed: I-V ratio fresh / loop with load = 1.500, goal at least 3",
                          "goal missed: V-t ratio fresh / loop with load = 1.176, goal at least 3",
                          "goal met: pair worker 1 / single = 1.000, goal at most 1.5",
                          "goal missed: pair worker 2 / single = 1.625, goal at most 1.5"]
