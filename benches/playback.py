import os
import sys
from pathlib import Path

# Import the package beside this bench, not an installed one, so that a planted fault in a copy is seen.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from inbisfit import kit as kits  # noqa: E402
from inbisfit.simulate.runner import Pool, SimulationError  # noqa: E402
from inbisfit.verify import playback  # noqa: E402
from model import column_model, corner, model_path  # noqa: E402

BENCH = "playback bench"


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: playback.py CELL")
    cell = kits.cell(sys.argv[1])
    condition = corner(BENCH)
    column = os.environ["SIGNOFF_CORNER"]
    path = model_path(cell, BENCH)
    model = column_model(path, path.read_text(errors="replace"), column, condition, BENCH)
    folder = Path(os.environ["SIGNOFF_DIR"])
    pool = Pool(kits.Kit(), folder / "run", jobs=1, cache=folder / "cache")
    try:
        comparisons, edges = playback.run(cell, column, model, condition, pool, folder / "run",
                                          os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (playback.PlaybackError, SimulationError) as error:
        raise SystemExit(f"{BENCH}: {error}") from None
    for comparison in comparisons:
        name = f"{comparison.load}_{comparison.edge}"
        print(f"{name}_crossing_error_ratio = {comparison.ratio:.6g}")
        print(f"{name}_voltage_error_pct_of_step = {max(comparison.errors.values()):.6g}")
    # print six digits, since a figure rounded to four would pass a bound that it misses by less than 0.0001
    for name, (value, _) in playback.worst(comparisons).items():
        print(f"{name} = {value:.6g}")
    for line in playback.moving(comparisons):
        print(f"{BENCH}: {cell.name} {condition.label()} playback {line} over the last "
              f"{playback.measure.MOVEMENT_SPAN * 1e12:g} ps of its window",
              file=sys.stderr)
    reports = ROOT / "build" / "playback"
    reports.mkdir(parents=True, exist_ok=True)
    stem = f"{cell.short}_{column}"
    (reports / f"{stem}.txt").write_text(playback.report(cell, column, condition, comparisons, edges))
    playback.plot(reports / f"{stem}.png", cell, column, comparisons)


if __name__ == "__main__":
    main()
