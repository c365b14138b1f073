import os
import sys
from pathlib import Path

# Import the package beside this bench, not an installed one, so that a planted fault in a copy is seen.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from inbisfit import kit as kits, surrogate  # noqa: E402
from inbisfit.ibis import extract  # noqa: E402
from inbisfit.simulate import measure  # noqa: E402
from inbisfit.simulate.runner import Pool, SimulationError  # noqa: E402
from inbisfit.surrogate import heldout  # noqa: E402
from model import corner  # noqa: E402

BENCH = "held-out bench"
BASELINES = ("linear", "nearest")
FLOOR = "round_trip"


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: heldout.py CELL")
    cell = kits.cell(sys.argv[1])
    try:
        condition = corner(BENCH)
    except kits.KitError as error:
        raise SystemExit(f"{BENCH}: {error}") from None
    kit = kits.Kit()
    try:
        model = surrogate.Surrogate.load(surrogate.location(ROOT / "build", cell), kit)
        predicted = model.predict(condition)
        baselines = {kind: model.baseline(condition, kind) for kind in BASELINES}
    except surrogate.SurrogateError as error:
        raise SystemExit(f"{BENCH}: {error}") from None

    folder = Path(os.environ["SIGNOFF_DIR"])
    pool = Pool(kit, folder / "run", jobs=1, cache=folder / "cache")
    name = os.environ["SIGNOFF_CORNER"]
    try:
        raw = measure.run(cell, {name: condition}, pool, folder / "run", os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"])[name]
        direct = extract.column(cell, raw, condition.iovdd)
        figures = heldout.figures(cell, direct, predicted)
    except (SimulationError, measure.MeasurementError, extract.ExtractionError, heldout.FigureError) as error:
        raise SystemExit(f"{BENCH}: {error}") from None
    # the direct column through the representation and back, the floor under every prediction
    try:
        baselines[FLOOR] = model.fits[condition.process].column(condition, surrogate.vectors(cell, direct))
    except surrogate.SurrogateError as error:
        print(f"{FLOOR} not taken: {error}")
    others = {kind: {} for kind in baselines}
    for kind, column in baselines.items():
        for part in heldout.PARTS:
            try:
                others[kind].update(heldout.figures(cell, direct, column, [part]))
            except heldout.FigureError as error:
                print(f"{kind} baseline, {part.__name__.replace('_', ' ')} not taken: {error}")
    for figure, (value, where) in figures.items():
        print(f"{figure} = {value:.4f}")
        print(f"  worst at {where}")
        for kind, values in others.items():
            if figure in values:
                print(f"{kind}_{figure} = {values[figure][0]:.4f}")


if __name__ == "__main__":
    main()
