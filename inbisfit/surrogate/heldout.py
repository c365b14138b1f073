import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from .. import pending
from ..kit import CELLS, SWEEP_MARGIN
from ..simulate import measure
from ..verify import waveform

# The specification's bounds of the held-out rows.
BOUNDS = {
    "current_error_pct_of_peak": 2.0,
    "crossing_error_ratio": 1.0,
    "level_error_pct_of_swing": 5.0,
    "c_comp_error_pct": 5.0,
    "threshold_error_pct": 5.0,
}
DRIVES = ("pulldown", "pullup")
CLAMPS = ("gnd_clamp", "power_clamp")
EDGES = ("rising", "falling")
FIXTURES = ("ground", "supply")


class FigureError(ValueError):
    pass


def peak_scale(voltage, current, iovdd, driven):
    """The current against which each point of a direct I-V table is judged, on the table's own axis.

    A point of a driven table between 0 V and Vcc is taken against the table's peak there, any other point of
    the sweep against the sweep's peak, and a point that the extension added against the whole table's peak. A
    clamp table carries only leakage between the rails, so its sweep points are all taken against the sweep's
    peak.
    """
    voltage = np.asarray(voltage, dtype=float)
    magnitude = np.abs(np.asarray(current, dtype=float))
    swept = (voltage >= -SWEEP_MARGIN - 1e-9) & (voltage <= iovdd + SWEEP_MARGIN + 1e-9)
    inside = (voltage >= -1e-9) & (voltage <= iovdd + 1e-9)
    scale = np.full(voltage.shape, magnitude.max())
    if swept.any():
        scale[swept] = magnitude[swept].max()
    if driven and inside.any():
        scale[inside] = magnitude[inside].max()
    return scale


def table_error_pct(direct, predicted, iovdd, driven):
    """Error of the predicted I-V table at each point of the direct one, in % of that point's peak."""
    scale = peak_scale(direct.voltage, direct.current, iovdd, driven)
    if np.any(scale <= 0):
        raise FigureError("a region of a direct I-V table carries no current")
    model = predicted.at(direct.voltage)
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(direct.current))):
        raise FigureError("an I-V table is not finite")
    if direct.voltage[0] < predicted.voltage[0] - 1e-9 or direct.voltage[-1] > predicted.voltage[-1] + 1e-9:
        raise FigureError("the predicted I-V table does not span the direct one")
    return np.abs(model - direct.current) / scale * 100


def stimulus_time(wave):
    """A waveform's time from the 50% point of its stimulus, and its voltage."""
    return wave.time - measure.LEAD, wave.voltage


def current_figure(cell, direct, predicted):
    """current_error_pct_of_peak over the I-V tables, as (value, where)."""
    iovdd = direct.condition.iovdd
    current = []
    for name in (DRIVES if cell.output else ()) + CLAMPS:
        if getattr(direct, name) is None or getattr(predicted, name) is None:
            raise FigureError(f"the {name} table is missing")
        error = table_error_pct(getattr(direct, name), getattr(predicted, name), iovdd, name in DRIVES)
        worst = int(np.argmax(error))
        current.append((float(error[worst]), f"{name} at {getattr(direct, name).voltage[worst]:.4g} V"))
    return {"current_error_pct_of_peak": max(current)}


def waveform_figures(cell, direct, predicted):
    """crossing_error_ratio and level_error_pct_of_swing over the waveforms of an output, as (value, where)."""
    if not cell.output:
        return {}
    crossings, levels = [], []
    for edge in EDGES:
        pairs = list(zip(getattr(direct, edge), getattr(predicted, edge)))
        if not len(getattr(direct, edge)) == len(getattr(predicted, edge)) == len(FIXTURES):
            raise FigureError(f"the {edge} waveforms are missing")
        for fixture, (reference, other) in zip(FIXTURES, pairs):
            try:
                change = waveform.crossing_change(stimulus_time(reference), stimulus_time(other))
                level = waveform.level_change(stimulus_time(reference), stimulus_time(other))
            except waveform.FigureError as error:
                raise FigureError(f"{edge} into {fixture}: {error}") from None
            crossings.append((change.value, f"{edge} into {fixture} at {change.fraction:.0%}"))
            levels.append((level.value, f"{edge} into {fixture} at {level.time * 1e9:.4g} ns"))
    return {"crossing_error_ratio": max(crossings), "level_error_pct_of_swing": max(levels)}


def capacitance_figure(cell, direct, predicted):
    if not direct.c_comp or direct.c_comp <= 0 or predicted.c_comp is None:
        raise FigureError("C_comp is missing")
    return {"c_comp_error_pct": (abs(predicted.c_comp - direct.c_comp) / direct.c_comp * 100, "C_comp")}


def threshold_figure(cell, direct, predicted):
    if not cell.receiver:
        return {}
    thresholds = []
    for name in ("vinl", "vinh"):
        value, reference = getattr(predicted, name), getattr(direct, name)
        if value is None or not reference:
            raise FigureError(f"{name} is missing")
        thresholds.append((abs(value - reference) / abs(reference) * 100, name))
    return {"threshold_error_pct": max(thresholds)}


PARTS = (current_figure, waveform_figures, capacitance_figure, threshold_figure)


def figures(cell, direct, predicted, parts=PARTS):
    """The held-out figures of one column, name to (value, where), the worst over its tables and waveforms."""
    result = {}
    for part in parts:
        result.update(part(cell, direct, predicted))
    for name, (value, _) in result.items():
        if not np.isfinite(value):
            raise FigureError(f"{name} is not finite")
    return result


def share_of_bound(values):
    """The worst of a column's figures as a share of its bound."""
    return max(value / BOUNDS[name] for name, (value, _) in values.items())


SUMMARY = Path(__file__).parent / "heldout_figures.csv"
SUMMARY_FIELDS = ["cell", "figure", "value", "corner", "run"]


def worst_of_run(values, configuration):
    """The worst value of each held-out figure of each cell over its corners, with the corner, from a sign-off's
    values.csv and the sign-off configuration, with the limits that it includes, which names the figure of each
    row. A held-out row that has no value, or a value that is not a number, fails. A row whose bench the
    configuration lacks is not built yet and stands on the pending list, so it has no value to take. A held-out
    bench of a cell that the cell table lacks fails."""
    found = pending.configuration(configuration)
    rows = {name: row["figure"].split(".") for name, row in found.rows.items()
            if row["figure"].startswith("heldout_") and row["figure"].split(".")[0] in found.benches}
    cells = {cell.short: cell.name for cell in CELLS.values()}
    strangers = sorted({bench for bench, _ in rows.values() if bench.removeprefix("heldout_") not in cells})
    if strangers:
        raise FigureError(f"{configuration}: {', '.join(strangers)} judge no cell of the cell table")
    worst = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") not in rows:
                continue
            bench, figure = rows[record["row"]]
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise FigureError(f"{values}: {record['row']} at {record['where']} is no number") from None
            if not math.isfinite(value):
                raise FigureError(f"{values}: {record['row']} at {record['where']} is {value}")
            key = (cells[bench.removeprefix("heldout_")], figure)
            if key not in worst or value > worst[key][0]:
                worst[key] = (value, record["where"], record["value"])
    missing = sorted({name for name, (bench, figure) in rows.items()
                      if (cells[bench.removeprefix("heldout_")], figure) not in worst})
    if missing:
        raise FigureError(f"{values} holds no value of {', '.join(missing)}")
    return worst


def write_summary(worst, run, path=SUMMARY):
    lines = [f"# Generated by python -m inbisfit.surrogate.heldout from the sign-off values of {run}. Do not edit.",
             ",".join(SUMMARY_FIELDS)]
    lines += [f"{cell},{figure},{text},{corner},{run}" for (cell, figure), (_, corner, text) in sorted(worst.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def figure_names(cell):
    """The held-out figures of a cell, each of which a row of the sign-off gates."""
    names = ["current_error_pct_of_peak"]
    if cell.output:
        names += ["crossing_error_ratio", "level_error_pct_of_swing"]
    names.append("c_comp_error_pct")
    if cell.receiver:
        names.append("threshold_error_pct")
    return names


def summary(cell, path=None):
    """The worst held-out figures of one cell as the summary file (default SUMMARY) gives them, name to (value,
    corner) in the order of figure_names, and the run that made them."""
    path = path or SUMMARY
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"the held-out summary {path} can't be read: {error.strerror}") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or next(csv.reader([lines[0][1]])) != SUMMARY_FIELDS:
        raise FigureError(f"{path} does not have the columns {', '.join(SUMMARY_FIELDS)}")
    found, runs = {}, set()
    for number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(SUMMARY_FIELDS):
            raise FigureError(f"{path}: line {number} is garbled")
        record = dict(zip(SUMMARY_FIELDS, fields))
        if record["figure"] not in BOUNDS:
            raise FigureError(f"{path}: line {number} is garbled")
        try:
            value = float(record["value"])
        except ValueError:
            raise FigureError(f"{path}: line {number} holds no number") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}: line {number} holds {value}")
        if record["cell"] == cell.name:
            if record["figure"] not in figure_names(cell) or record["figure"] in found:
                raise FigureError(f"{path}: line {number} gives {cell.name} a {record['figure']} that it has not "
                                  "or has twice")
            found[record["figure"]] = (value, record["corner"])
            runs.add(record["run"])
    missing = [name for name in figure_names(cell) if name not in found]
    if missing:
        raise FigureError(f"{path} holds no held-out {', '.join(missing)} of {cell.name}")
    if len(runs) != 1:
        raise FigureError(f"{path} gives the held-out figures of {cell.name} from {len(runs)} runs")
    return {name: found[name] for name in figure_names(cell)}, runs.pop()


def compare_summary(worst, path=None):
    """The differences between the worst figures of a run and those of the summary file, one line each."""
    differences = []
    for cell in CELLS.values():
        found, _ = summary(cell, path)
        for name, (value, corner) in found.items():
            measured, where, text = worst.get((cell.name, name), (None, None, None))
            if (measured, where) != (value, corner):
                differences.append(f"{cell.name} {name}: the run gives {text} at {where}, the summary {value:g} at "
                                   f"{corner}")
    extra = sorted(set(worst) - {(cell.name, name) for cell in CELLS.values() for name in figure_names(cell)})
    differences += [f"{cell} {name}: the run gives a figure that the summary lacks" for cell, name in extra]
    return differences


def missed(found):
    """The figures of summary() that exceed their bounds, worst share first."""
    return sorted(((name, value, corner) for name, (value, corner) in found.items() if value > BOUNDS[name]),
                  key=lambda item: -item[1] / BOUNDS[item[0]])


def main(arguments):
    usage = ("usage: python -m inbisfit.surrogate.heldout VALUES_CSV CONFIGURATION_TOML RUN\n"
             "       python -m inbisfit.surrogate.heldout --check VALUES_CSV CONFIGURATION_TOML\n"
             f"writes the worst held-out figures of a sign-off run to {SUMMARY}, or checks that it holds them")
    check = arguments[:1] == ["--check"]
    if len(arguments) != 3:
        raise SystemExit(usage)
    try:
        if check:
            differences = compare_summary(worst_of_run(*arguments[1:]))
        else:
            write_summary(worst_of_run(*arguments[:2]), arguments[2])
    except (OSError, FigureError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SystemExit(f"inbisfit.surrogate.heldout: {error}") from None
    if check:
        for line in differences:
            print(f"inbisfit.surrogate.heldout: {line}", file=sys.stderr)
        if differences:
            raise SystemExit(f"inbisfit.surrogate.heldout: {SUMMARY} does not hold the figures of this run: generate it again")
        print(f"{SUMMARY} holds the figures of this run", file=sys.stderr)
        return
    print(f"{SUMMARY} written", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1:])
