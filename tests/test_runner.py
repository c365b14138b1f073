import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from inbisfit import kit as kits
from inbisfit.simulate import measure, ngspice, runner
from inbisfit.simulate.runner import (Cache, FolderError, Job, Pool, Run, SimulationError, deck_digest, prepare_cache,
                             prepare_folder, run_key)

SWEEP = "dc v1 0 1 0.5"
NAMES = ("v-sweep", "v(b)")


def divider(folder, lower="3k"):
    include = Path(folder) / "divider.inc"
    include.write_text(f"* lower leg\nr1 a b 1k\nr2 b 0 {lower}\n")
    return f"resistor divider\n.include {include}\nv1 a 0 1\n.save v(b)\n.end\n"


class Fatal(str):
    """A deck that ends the worker process abruptly when the worker unpickles it."""

    def __reduce__(self):
        return os._exit, (3,)


def divider_run(source=1.0, temperature=25.0):
    return Run((("v1", source),), temperature, SWEEP, NAMES)


def fresh_sweep(folder, deck, analysis, names):
    simulator = ngspice.Ngspice(Path(folder) / "fresh", kits.Kit().spiceinit)
    simulator.load(deck)
    return simulator.run(analysis, names)


def test_digest_follows_each_included_byte(tmp_path):
    text = divider(tmp_path)
    first = deck_digest(text, tmp_path)
    assert deck_digest(text, tmp_path) == first
    include = tmp_path / "divider.inc"
    data = include.read_bytes()
    include.write_bytes(data.replace(b"lower", b"Lower"))
    assert deck_digest(text, tmp_path) != first
    include.write_bytes(data)
    assert deck_digest(text, tmp_path) == first


def test_digest_follows_nested_include_and_lib_section(tmp_path):
    (tmp_path / "models").mkdir()
    nested = tmp_path / "models" / "corner.lib"
    nested.write_text(".lib typical\nr3 b 0 1meg\n.endl\n")
    (tmp_path / "models" / "top.inc").write_text(".lib corner.lib typical\n")
    text = f"nested\n.include {tmp_path / 'models' / 'top.inc'}\n.end\n"
    first = deck_digest(text, tmp_path)
    nested.write_text(".lib typical\nr3 b 0 2meg\n.endl\n")
    assert deck_digest(text, tmp_path) != first


def nested_deck(folder, value="1meg"):
    models = Path(folder) / "models"
    models.mkdir(parents=True)
    (models / "corner.lib").write_text(f".lib typical\n.lib corner.lib base\nr3 b 0 {value}\n.endl\n"
                                       ".lib base\nr4 b 0 1k\n.endl\n")
    (models / "top.inc").write_text(".lib corner.lib typical\n")
    (models / "wave.txt").write_text("0 0\n1n 1\n")
    return (f"nested\n.include {models / 'top.inc'}\n.model wave filesource (file=\"{models / 'wave.txt'}\")\n"
            f".end\n")


def test_digest_is_the_same_in_another_folder(tmp_path):
    for name in ("one", "two"):
        (tmp_path / name).mkdir()
    assert deck_digest(divider(tmp_path / "one"), tmp_path / "one") == \
        deck_digest(divider(tmp_path / "two"), tmp_path / "three")
    one = deck_digest(nested_deck(tmp_path / "one"), tmp_path)
    assert deck_digest(nested_deck(tmp_path / "two"), tmp_path) == one
    assert deck_digest(nested_deck(tmp_path / "changed", "2meg"), tmp_path) != one


@pytest.mark.parametrize("change", [("wave.txt", b"1n 1", b"1n 2"), ("corner.lib", b"1k", b"2k"),
                                    ("top.inc", b"\n", b"\r\n")])
def test_digest_follows_each_byte_of_a_named_file(tmp_path, change):
    text = nested_deck(tmp_path)
    first = deck_digest(text, tmp_path)
    name, old, new = change
    path = tmp_path / "models" / name
    path.write_bytes(path.read_bytes().replace(old, new))
    assert deck_digest(text, tmp_path) != first


def test_digest_follows_the_deck_text(tmp_path):
    text = divider(tmp_path)
    assert deck_digest(text.replace("v1 a 0 1", "v1 a 0 2"), tmp_path) != deck_digest(text, tmp_path)


def test_missing_file_of_a_model_fails(tmp_path):
    text = nested_deck(tmp_path)
    (tmp_path / "models" / "wave.txt").unlink()
    with pytest.raises(SimulationError, match="wave.txt, which is missing"):
        deck_digest(text, tmp_path)


def test_missing_include_fails(tmp_path):
    missing = tmp_path / "missing.inc"
    with pytest.raises(SimulationError, match=f"includes {missing}, which is missing"):
        deck_digest(f"missing\n.include {missing}\n.end\n", tmp_path)


def test_missing_nested_include_fails(tmp_path):
    (tmp_path / "top.inc").write_text(".include gone.inc\n")
    with pytest.raises(SimulationError, match=f"includes {tmp_path / 'gone.inc'}, which is missing"):
        deck_digest(f"nested\n.inc '{tmp_path / 'top.inc'}'\n.end\n", tmp_path)


def test_relative_include_fails(tmp_path):
    (tmp_path / "divider.inc").write_text("r1 a b 1k\n")
    with pytest.raises(SimulationError, match="includes divider.inc by a relative path"):
        deck_digest("relative\n.include divider.inc\n.end\n", tmp_path)


def test_run_key_changes_with_each_part():
    base = run_key("deck", "environment", divider_run())
    assert run_key("deck", "environment", divider_run()) == base
    assert run_key("deck", "environment", divider_run(source=1.0000001)) != base
    assert run_key("deck", "environment", divider_run(temperature=25.01)) != base
    assert run_key("deck", "environment", replace(divider_run(), analysis="dc v1 0 1 0.25")) != base
    assert run_key("other deck", "environment", divider_run()) != base
    assert run_key("deck", "other environment", divider_run()) != base


def test_run_key_and_lines_take_numpy_and_integer_values():
    plain = divider_run(1.0, 125.0)
    numeric = divider_run(np.float64(1.0), np.float64(125.0))
    integral = divider_run(1, 125)
    assert run_key("deck", "environment", numeric) == run_key("deck", "environment", plain)
    assert run_key("deck", "environment", integral) == run_key("deck", "environment", plain)
    assert numeric.lines() == integral.lines() == plain.lines() == ["alter v1 dc=1.0", "option temp=125.0"]


def test_cache_returns_what_it_stored(tmp_path):
    cache = Cache(tmp_path)
    vectors = {"v-sweep": np.array([0.0, 0.5, 1.0]), "v(b)": np.array([0.0, 0.375, 0.75])}
    assert cache.get("ab" * 32) is None
    cache.put("ab" * 32, vectors)
    stored = cache.get("ab" * 32, NAMES)
    assert stored.keys() == vectors.keys()
    assert all(np.array_equal(stored[name], vectors[name]) for name in vectors)
    assert (cache.hits, cache.misses) == (1, 1)


@pytest.mark.parametrize("garble", ["truncated", "foreign key", "vector missing", "not an archive"])
def test_garbled_cache_entry_is_dropped(tmp_path, garble):
    cache = Cache(tmp_path)
    key = "cd" * 32
    vectors = {"v-sweep": np.array([0.0, 0.5, 1.0]), "v(b)": np.array([0.0, 0.375, 0.75])}
    cache.put(key, vectors)
    path = cache.path(key)
    if garble == "truncated":
        path.write_bytes(path.read_bytes()[:-20])
    elif garble == "foreign key":
        cache.put("ef" * 32, vectors)
        cache.path("ef" * 32).replace(path)
    elif garble == "vector missing":
        cache.put(key, {"v-sweep": vectors["v-sweep"]})
    else:
        path.write_bytes(b"\0" * 64)
    assert cache.get(key, NAMES) is None
    assert not path.exists()
    assert (cache.hits, cache.misses) == (0, 1)


@pytest.mark.ngspice
def test_alter_loop_equals_fresh_load(kit, worker, tmp_path):
    cell = kits.cell("sg13g2_IOPadOut16mA")
    libraries = measure.libraries(kit, "tt", tmp_path)
    sweep = "dc vpad 3.2 3.3 0.05"

    def low(condition, analysis=sweep):
        job = measure.dc_job(cell, "tt", [condition], libraries, kit.netlist)
        assert dict(job.runs[0].sources)["vc2p"] == 0.0
        return replace(job.runs[0], analysis=analysis)

    start = kits.condition("tt", 3.3, 25.0)
    altered = kits.condition("tt", 3.0, 125.0)
    hot = kits.condition("tt", 3.3, 125.0)
    job = measure.dc_job(cell, "tt", [start], libraries, kit.netlist)
    # Write the return sweep with a trailing zero so that the cache does not serve it from the first run.
    job.runs = [low(start), low(altered), low(start, "dc vpad 3.2 3.3 0.050"), low(hot)]
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache")
    results, = pool.map([job])
    assert (pool.hits, pool.misses) == (0, 4)

    fresh = measure.dc_job(cell, "tt", [altered], libraries, kit.netlist).deck
    assert fresh.count("ven c2p_en 0 0\n") == 1 and fresh.count("\n.end\n") == 1
    fresh = fresh.replace("ven c2p_en 0 0\n", f"ven c2p_en 0 {altered.vdd!r}\n")
    fresh = fresh.replace("\n.end\n", "\n.temp 125\n.end\n")
    for name, value in (("viovdd iovdd", altered.iovdd), ("vvdd vdd", altered.vdd)):
        line = next(line for line in fresh.splitlines() if line.startswith(name + " 0 "))
        fresh = fresh.replace(line + "\n", f"{name} 0 {value}\n")
    assert f"viovdd iovdd 0 {altered.iovdd}\n" in fresh and f"vvdd vdd 0 {altered.vdd}\n" in fresh
    loaded = worker(fresh_sweep, str(tmp_path), fresh, sweep, ["v-sweep", "vpad#branch"])

    # compared exactly, bit for bit
    for name in ("v-sweep", "vpad#branch"):
        assert loaded[name].size == 3
        assert np.array_equal(results[1][name], loaded[name])
        assert np.array_equal(results[2][name], results[0][name])
    current = -results[0]["vpad#branch"][-1]
    assert abs(current - 16.00870e-3) <= 5e-9
    assert abs(-results[3]["vpad#branch"][-1] - 12.58126e-3) <= 5e-9
    assert abs(-results[1]["vpad#branch"][-1] - 12.58126e-3) > 1e-3


@pytest.mark.ngspice
def test_cache_hits_only_the_same_run(kit, tmp_path):
    cache = tmp_path / "cache"
    job = Job("divider", divider(tmp_path), [divider_run()])
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=cache)
    first, = pool.map([job])
    assert (pool.hits, pool.misses) == (0, 1)
    assert np.allclose(first[0]["v(b)"], [0.0, 0.375, 0.75], rtol=1e-12, atol=1e-15)

    pool = Pool(kit, tmp_path / "run", jobs=1, cache=cache)
    again, = pool.map([job])
    assert (pool.hits, pool.misses) == (1, 0)
    assert all(np.array_equal(again[0][name], first[0][name]) for name in ("v-sweep", "v(b)"))

    (tmp_path / "changed").mkdir()
    changed = [
        Job("source", job.deck, [divider_run(source=1.5)]),
        Job("temperature", job.deck, [divider_run(temperature=125.0)]),
        Job("include", divider(tmp_path / "changed", lower="4k"), [divider_run()]),
    ]
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=cache)
    source, temperature, include = pool.map(changed)
    assert (pool.hits, pool.misses) == (0, 3)
    assert np.allclose(source[0]["v(b)"], [0.0, 0.375, 0.75], rtol=1e-12, atol=1e-15)
    assert np.allclose(include[0]["v(b)"], [0.0, 0.4, 0.8], rtol=1e-12, atol=1e-15)
    assert len(list(cache.rglob("*.npz"))) == 4


@pytest.mark.ngspice
def test_same_run_in_other_folders_hits(kit, tmp_path):
    cache = tmp_path / "cache"
    for name in ("one", "two"):
        (tmp_path / name).mkdir()
    Pool(kit, tmp_path / "one" / "run", jobs=1, cache=cache).map(
        [Job("divider", divider(tmp_path / "one"), [divider_run()])])
    pool = Pool(kit, tmp_path / "two" / "run", jobs=1, cache=cache)
    pool.map([Job("divider", divider(tmp_path / "two"), [divider_run()])])
    assert (pool.hits, pool.misses) == (1, 0)


@pytest.mark.parametrize("where", ["file", "below a file"])
def test_cache_that_is_no_folder_fails(tmp_path, where):
    plain = tmp_path / "plain"
    plain.write_text("")
    cache = plain if where == "file" else plain / "cache"
    with pytest.raises(FolderError, match=f"the run cache {cache}"):
        prepare_cache(cache)


def test_folder_without_write_access_fails():
    with pytest.raises(FolderError, match="the output folder /proc can't be used"):
        prepare_folder("/proc", "output folder")


@pytest.mark.parametrize("jobs", [-1, 0])
def test_pool_below_one_worker_fails(kit, tmp_path, jobs):
    with pytest.raises(ValueError, match=f"a pool of {jobs} workers"):
        Pool(kit, tmp_path / "run", jobs=jobs, cache=tmp_path / "cache")
    assert Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache").jobs == 1


def test_cache_folder_is_made(tmp_path):
    assert prepare_cache(tmp_path / "new" / "cache").is_dir()
    assert list((tmp_path / "new" / "cache").iterdir()) == []


@pytest.mark.ngspice
def test_one_byte_of_an_include_misses(kit, tmp_path):
    cache = tmp_path / "cache"
    job = Job("divider", divider(tmp_path), [divider_run()])
    Pool(kit, tmp_path / "run", jobs=1, cache=cache).map([job])
    include = tmp_path / "divider.inc"
    include.write_bytes(include.read_bytes().replace(b"lower", b"Lower"))
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=cache)
    pool.map([job])
    assert (pool.hits, pool.misses) == (0, 1)


@pytest.mark.ngspice
@pytest.mark.parametrize("garble", ["truncated", "foreign key"])
def test_garbled_entry_is_recomputed(kit, tmp_path, garble):
    cache = tmp_path / "cache"
    job = Job("divider", divider(tmp_path), [divider_run()])
    first, = Pool(kit, tmp_path / "run", jobs=1, cache=cache).map([job])
    entry, = cache.rglob("*.npz")
    if garble == "truncated":
        entry.write_bytes(entry.read_bytes()[:-20])
    else:
        stranger = Cache(tmp_path / "stranger")
        stranger.put("ef" * 32, first[0])
        entry.write_bytes(stranger.path("ef" * 32).read_bytes())
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=cache)
    again, = pool.map([job])
    assert (pool.hits, pool.misses) == (0, 1)
    assert np.array_equal(again[0]["v(b)"], first[0]["v(b)"])
    with np.load(entry) as archive:
        assert str(archive["__key__"]) == entry.stem


@pytest.mark.ngspice
def test_relative_include_fails_the_job(kit, tmp_path):
    job = Job("relative", "relative\n.include divider.inc\nv1 a 0 1\n.end\n", [divider_run()])
    with pytest.raises(SimulationError, match="includes divider.inc by a relative path"):
        Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache").map([job])


@pytest.mark.ngspice
@pytest.mark.parametrize("case, run, cause", [
    ("unknown_model.sp", Run((("v1", 1.0),), 25.0, SWEEP, ("v-sweep",)), "nosuchdiode"),
    ("floating_node.sp", Run((("v1", 1.0),), 25.0, SWEEP, ("v-sweep",)), "singular matrix"),
    ("divider.sp", Run((("vnosuch", 1.0),), 25.0, SWEEP, ("v-sweep",)), "no such device or model name vnosuch"),
])
def test_failed_run_raises(kit, tmp_path, cases, case, run, cause):
    job = Job(f"failing {case}", (cases / case).read_text(), [run])
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache")
    with pytest.raises(SimulationError, match=f"failing {case}: dc v1 0 1 0.5 at .* failed(.|\\n)*{cause}"):
        pool.map([job])
    assert not list((tmp_path / "cache").rglob("*.npz"))


@pytest.mark.ngspice
def test_failure_keeps_the_runs_before_it(kit, tmp_path, cases):
    cache = tmp_path / "cache"
    good = Job("divider", divider(tmp_path), [divider_run()])
    bad = Job("unknown model", (cases / "unknown_model.sp").read_text(), [divider_run()])
    with pytest.raises(SimulationError, match="nosuchdiode"):
        Pool(kit, tmp_path / "run", jobs=1, cache=cache).map([good, bad])
    pool = Pool(kit, tmp_path / "run", jobs=1, cache=cache)
    pool.map([good])
    assert (pool.hits, pool.misses) == (1, 0)


@pytest.mark.ngspice
def test_missing_library_fails_the_pool(kit, tmp_path, monkeypatch):
    missing = tmp_path / "libngspice.so"
    monkeypatch.setenv("INBISFIT_LIBNGSPICE", str(missing))
    job = Job("divider", divider(tmp_path), [divider_run()])
    with pytest.raises(ngspice.NgspiceError, match=f"libngspice not found at INBISFIT_LIBNGSPICE={missing}"):
        Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache").map([job])


@pytest.mark.ngspice
def test_missing_spiceinit_fails_the_pool(kit, tmp_path):
    class Moved:
        spiceinit = tmp_path / "kit" / ".spiceinit"
        root = kit.root

        def osdi_files(self):
            return kit.osdi_files()

    job = Job("divider", divider(tmp_path), [divider_run()])
    with pytest.raises(ngspice.NgspiceError, match=f"the kit's .spiceinit not found at {Moved.spiceinit}"):
        Pool(Moved(), tmp_path / "run", jobs=1, cache=tmp_path / "cache").map([job])



@pytest.mark.ngspice
def test_failure_drops_the_jobs_not_yet_started(kit, tmp_path, cases):
    cache = tmp_path / "cache"
    bad = Job("unknown model", (cases / "unknown_model.sp").read_text(), [divider_run()])
    later = [Job(f"divider {index}", divider(tmp_path), [divider_run(source=1.0 + index)]) for index in range(10)]
    with pytest.raises(SimulationError, match="nosuchdiode"):
        Pool(kit, tmp_path / "run", jobs=1, cache=cache).map([bad, *later])
    assert len(list(cache.rglob("*.npz"))) < len(later)


@pytest.mark.ngspice
def test_worker_death_raises(kit, tmp_path):
    job = Job("fatal", Fatal("fatal\n.end\n"), [divider_run()])
    with pytest.raises(SimulationError, match="ngspice worker process ended abruptly"):
        Pool(kit, tmp_path / "run", jobs=1, cache=tmp_path / "cache").map([job])


def test_pool_takes_the_cores_this_process_may_use(kit, tmp_path):
    allowed = os.sched_getaffinity(0)
    try:
        os.sched_setaffinity(0, sorted(allowed)[:1])
        assert runner.usable_cores() == 1
        assert Pool(kit, tmp_path / "run", cache=tmp_path / "cache").jobs == 1
    finally:
        os.sched_setaffinity(0, allowed)
    assert Pool(kit, tmp_path / "run", cache=tmp_path / "cache").jobs == len(allowed)


@pytest.mark.slow(13)
@pytest.mark.ngspice
def test_conditions_of_one_process_share_a_job_and_equal_jobs_of_their_own(kit, tmp_path):
    cell = kits.cell("out16ma")
    conditions = {"a": kits.condition("tt", 3.3, 25.0), "b": kits.condition("ss", 3.0, 125.0),
                  "c": kits.condition("tt", 3.0, 125.0)}
    pool = Pool(kit, tmp_path / "run", jobs=2, cache=tmp_path / "cache")
    seconds = {}
    together = measure.run_many([(cell, conditions)], pool, tmp_path / "run", kinds=("dc", "ac", "tran"),
                                seconds=seconds)[cell.name]
    assert len(pool.job_seconds) == 6
    assert sorted(seconds) == [(cell.name, process, kind) for process in ("ss", "tt") for kind in ("ac", "dc", "tran")]
    for name, condition in conditions.items():
        own = Pool(kit, tmp_path / "run", jobs=2, cache=tmp_path / f"cache-{name}")
        alone = measure.run(cell, {name: condition}, own, tmp_path / "run", kinds=("dc", "ac", "tran"))[name]
        assert len(own.job_seconds) == 3 and own.hits == 0
        assert together[name].condition == condition
        assert together[name].c_comp == alone.c_comp
        for state, sweep in alone.sweeps.items():
            assert np.array_equal(together[name].sweeps[state].current, sweep.current)
        for key, capture in alone.captures.items():
            assert np.array_equal(together[name].captures[key].voltage, capture.voltage)
