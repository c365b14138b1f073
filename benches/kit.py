import os
import sys
from pathlib import Path

# Import the package beside this bench, not an installed one, so that a planted fault in a copy is seen.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from inbisfit import kit as kits  # noqa: E402
from inbisfit.reference import drive, liberty  # noqa: E402
from inbisfit.simulate.runner import Pool, SimulationError  # noqa: E402
from inbisfit.verify import agreement, playback  # noqa: E402
from model import column_model, corner, model_path  # noqa: E402

BENCH = "kit bench"


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: kit.py CELL")
    cell = kits.cell(sys.argv[1])
    if not cell.output:
        raise SystemExit(f"{BENCH}: {cell.name} has no driver to compare with the kit's tables")
    condition = corner(BENCH)
    column = os.environ["SIGNOFF_CORNER"]
    if column not in agreement.DOCUMENT_CONDITIONS:
        raise SystemExit(f"{BENCH}: the kit's tables have no condition for corner {column}")
    path = model_path(cell, BENCH)
    model = column_model(path, path.read_text(errors="replace"), column, condition, BENCH)
    folder = Path(os.environ["SIGNOFF_DIR"])
    kit = kits.Kit()
    pool = Pool(kit, folder / "run", jobs=1, cache=folder / "cache")
    try:
        result = agreement.run(cell, column, model, condition, pool, folder / "run", kit,
                               os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        for sentence in result.absent:
            print(sentence)
        # print six digits, since a figure rounded to four would pass a bound that it misses by less than 0.0001
        print(f"median_error_pct = {agreement.median(result.points):.6g}")
        print(f"worst_error_pct = {agreement.worst(result.points).error:.6g}")
        if result.currents:
            print(f"current_worst_error_pct = {agreement.worst(result.currents).error:.6g}")
        print(f"delay_median_error_pct = {agreement.median(result.delays):.6g}")
        print(f"direct_current_error_pct = {agreement.worst(result.direct_currents).error:.6g}")
        print(f"direct_delay_error_pct = {agreement.worst(result.direct_delays).error:.6g}")
        text = agreement.report(cell, column, condition, result)
    except (agreement.AgreementError, drive.DocumentError, liberty.LibertyError, playback.PlaybackError,
            SimulationError) as error:
        raise SystemExit(f"{BENCH}: {error}") from None
    reports = ROOT / "build" / "kit"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{cell.short}_{column}.txt").write_text(text)


if __name__ == "__main__":
    main()
