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
from inbisfit.verify import package, playback  # noqa: E402
from model import column_model, corner  # noqa: E402

BENCH = "package bench"


def main():
    options = arguments(BENCH, cell=True)
    cell = kits.cell(options.cell)
    condition = corner(BENCH)
    column = os.environ["SIGNOFF_CORNER"]
    place = folder(BENCH)
    # Write the component of the largest package and the cell alone, so that the bench needs no model of the
    # sample's other cells.
    table, path, text = cut_component(BENCH, components.package_table, options.pins, cell, place, "package")
    try:
        pin, written = package.largest(text)
    except package.PackageError as error:
        raise SystemExit(f"{BENCH}: {path.name}: {error}") from None
    rows = {row.pin: row for row in components.read_pins(table)}
    if pin.name not in rows:
        raise SystemExit(f"{BENCH}: the pin {pin.name} of {path.name} is not in {table}")
    expected = package.Package(*rows[pin.name].values)
    model = column_model(path, text, column, condition, BENCH, cell.name.lower())
    pool = Pool(kits.Kit(), place / "run", jobs=1, cache=place / "cache")
    try:
        ringing = package.ringing(written, expected, pool)
        missed = ringing.missed()
        if missed:
            raise SystemExit(f"{BENCH}: the package of the pin {pin.name} as {path.name} holds it is not the pin "
                             f"table's: {'; '.join(missed)}")
        comparisons, overshoots, _ = package.run(cell, column, model, condition, written, pool, place / "run",
                                                 os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (package.PackageError, playback.PlaybackError, SimulationError) as error:
        raise SystemExit(f"{BENCH}: {error}") from None
    print(f"pin_r_ohm = {written.resistance:.6g}")
    print(f"pin_l_nh = {written.inductance * 1e9:.6g}")
    print(f"pin_c_pf = {written.capacitance * 1e12:.6g}")
    print(f"ringing_period_ps = {ringing.period * 1e12:.6g}")
    print(f"ringing_period_error_pct = {ringing.period_error_pct:.6g}")
    print(f"ringing_peak_error_pct_of_step = {ringing.peak_error_pct:.6g}")
    # print six digits, since a figure rounded to four would pass a bound that it misses by less than 0.0001
    for comparison, found in zip(comparisons, overshoots):
        name = f"{comparison.load}_{comparison.edge}"
        print(f"{name}_crossing_error_ratio = {comparison.ratio:.6g}")
        print(f"{name}_die_overshoot_pct_of_step = {found.overshoot_pct:.6g}")
        print(f"{name}_die_overshoot_error_pct_of_step = {found.error_pct:.6g}")
    # Leave out the voltage error of playback, whose share of the die pad's first step the overshoot replaces.
    for name, (value, _) in playback.worst(comparisons).items():
        if name != "voltage_error_pct_of_step":
            print(f"{name} = {value:.6g}")
    print(f"die_overshoot_error_pct_of_step = {max(found.error_pct for found in overshoots):.6g}")
    for line in playback.moving(comparisons):
        print(f"{BENCH}: {cell.name} {condition.label()} behind the package {line} over the last "
              f"{playback.measure.MOVEMENT_SPAN * 1e12:g} ps of its window", file=sys.stderr)
    reports = ROOT / "build" / "package"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{cell.short}_{column}.txt").write_text(
        package.report(cell, column, condition, pin.name, written, ringing, comparisons, overshoots))


if __name__ == "__main__":
    main()
