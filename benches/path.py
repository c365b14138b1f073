import os
import sys
from pathlib import Path

# Import the package beside this bench, not an installed one, so that a planted fault in a copy is seen.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from inbisfit import kit as kits  # noqa: E402
from inbisfit.simulate.runner import Pool, SimulationError  # noqa: E402
from inbisfit.verify import path, playback  # noqa: E402
from model import column_model, corner, model_path  # noqa: E402

BENCH = "path bench"


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: path.py CELL")
    cell = kits.cell(sys.argv[1])
    if not cell.output:
        raise SystemExit(f"{BENCH}: {cell.name} has no driver to time into the In pad")
    condition = corner(BENCH)
    column = os.environ["SIGNOFF_CORNER"]
    models = {}
    for one in (cell, kits.cell(path.RECEIVER)):
        written = model_path(one, BENCH)
        models[one.name] = column_model(written, written.read_text(errors="replace"), column, condition, BENCH)
    folder = Path(os.environ["SIGNOFF_DIR"])
    pool = Pool(kits.Kit(), folder / "run", jobs=1, cache=folder / "cache")
    try:
        timings = path.run(cell, column, models[cell.name], models[path.RECEIVER], condition, pool, folder / "run",
                           os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        worst = path.worst(timings)
    except (path.PathError, playback.PlaybackError, SimulationError) as error:
        raise SystemExit(f"{BENCH}: {error}") from None
    # print six digits, since a figure rounded to four would pass a bound that it misses by less than 0.0001
    for timing in timings:
        print(f"{timing.edge}_delay_error_pct = {timing.error_pct:.6g}")
        print(f"{timing.edge}_delay_ns = {timing.delay * 1e9:.6g}")
        print(f"{timing.edge}_model_delay_ns = {timing.model_delay * 1e9:.6g}")
        print(f"{timing.edge}_line_free_delay_error_pct = {timing.line_free_error_pct:.6g}")
        print(f"{timing.edge}_threshold_delay_ns = {timing.threshold_delay * 1e9:.6g}")
        print(f"{timing.edge}_model_threshold_delay_ns = {timing.model_threshold_delay * 1e9:.6g}")
        print(f"{timing.edge}_plateau_margin_pct_of_step = {timing.margin_pct:.6g}")
        print(f"{timing.edge}_plateau_error_pct_of_step = {timing.plateau_error_pct:.6g}")
        print(f"{timing.edge}_receiver_delay_ps = {timing.receiver_delay * 1e12:.6g}")
        print(f"{timing.edge}_threshold_crossings = {timing.crossings}")
        print(f"{timing.edge}_last_crossing_ns = {timing.latest * 1e9:.6g}")
    print(f"delay_error_pct = {worst.error_pct:.6g}")
    reports = ROOT / "build" / "path"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{cell.short}_{column}.txt").write_text(path.report(cell, column, condition, timings))


if __name__ == "__main__":
    main()
