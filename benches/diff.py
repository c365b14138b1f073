import os
import sys
from pathlib import Path

# Import the package beside this bench, not an installed one, so that a planted fault in a copy is seen.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from component import arguments, cut_component, folder  # noqa: E402
from inbisfit import component as components, kit as kits  # noqa: E402
from inbisfit.simulate.runner import Pool, SimulationError  # noqa: E402
from inbisfit.verify import differential, package, playback  # noqa: E402
from model import column_model, corner  # noqa: E402

BENCH = "diff bench"


def table_pair(rows, pair, path):
    """The lag and the packages of P and N of the written pair as the pin table gives them."""
    by_pin = {row.pin: row for row in rows}
    row = by_pin.get(pair.pin)
    if row is None or row.inv_pin != pair.inv_pin:
        raise SystemExit(f"{BENCH}: the pair of {pair.pin} and {pair.inv_pin} of the component is no pair of {path}")
    return row, (package.Package(*row.values), package.Package(*by_pin[row.inv_pin].values))


def described(name, found):
    return (f"R_pin {found.resistance:g} ohm, L_pin {found.inductance * 1e9:g} nH and C_pin "
            f"{found.capacitance * 1e12:g} pF on {name}")


def main():
    options = arguments(BENCH, cell=True)
    cell = kits.cell(options.cell)
    condition = corner(BENCH)
    column = os.environ["SIGNOFF_CORNER"]
    place = folder(BENCH)
    # Write the pair's own component, so that the bench needs no model of the sample's other cells.
    table, path, text = cut_component(BENCH, components.pair_table, options.pins, cell, place, "pair")
    try:
        pair = differential.written_pair(text, cell.name.lower())
    except differential.DifferentialError as error:
        raise SystemExit(f"{BENCH}: {path.name}: {error}") from None
    # Drive the kit pads with the pin table's lag and packages and the models with the file's, so that an error in
    # writing or reading [Diff Pin] or [Pin] moves the models alone.
    row, packages = table_pair(components.read_pins(table), pair, options.pins)
    lag = row.delays[("typ", "min", "max").index(column)]
    model_lag = pair.delays[column]
    model = column_model(path, text, column, condition, BENCH, cell.name.lower())
    pool = Pool(kits.Kit(), place / "run", jobs=1, cache=place / "cache")
    try:
        comparisons = differential.run(cell, column, model, condition, pool, place / "run",
                                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], lag, model_lag,
                                       packages, pair.packages)
        found = differential.worst(comparisons)
    except (differential.DifferentialError, package.PackageError, playback.PlaybackError, SimulationError) as error:
        raise SystemExit(f"{BENCH}: {error}") from None
    print(f"lag_ps = {lag * 1e12:.6g}")
    print(f"model_lag_ps = {model_lag * 1e12:.6g}")
    # print six digits, since a figure rounded to four would pass a bound that it misses by less than 0.0001
    for comparison in comparisons:
        name = f"{comparison.load}_{comparison.edge}"
        print(f"{name}_crossing_error_ratio = {comparison.ratio:.6g}")
        print(f"{name}_delay_ns = {comparison.transistor.delay * 1e9:.6g}")
        if comparison.across:
            print(f"{name}_common_mode_change_error_pct_of_swing = {comparison.change_error_pct:.6g}")
        else:
            print(f"{name}_common_mode_error_pct_of_swing = {comparison.common_mode_error_pct:.6g}")
    for name, (value, _) in found.items():
        print(f"{name} = {value:.6g}")
    reports = ROOT / "build" / "diff"
    reports.mkdir(parents=True, exist_ok=True)
    pins = [f"P is the pin {pair.pin} and N the pin {pair.inv_pin} of {path.name}, the kit pads behind "
            f"{described(pair.pin, packages[0])} and {described(pair.inv_pin, packages[1])} from the pin table, the "
            f"models behind {described(pair.pin, pair.packages[0])} and "
            f"{described(pair.inv_pin, pair.packages[1])} from the file."]
    (reports / f"{cell.short}_{column}.txt").write_text(differential.report(cell, column, condition, comparisons,
                                                                            pins))


if __name__ == "__main__":
    main()
