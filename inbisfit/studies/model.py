import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .. import kit as kits, request, surrogate
from ..ibis import extract, read, write
from ..simulate import measure
from ..simulate.runner import Pool
from ..surrogate import heldout
from ..verify import playback

# the new condition of the typ column, with the default tolerance and temperature range
NEW_CELL = "sg13g2_IOPadOut16mA"
NEW_SUPPLY = 3.2
NEW_TEMPERATURE = 70.0
# one held-out corner of the locked limits at each process corner, and the column that lies there
HELD_OUT = {"tt_3v30_12c": ("typ", 3.3, 12.0), "ss_3v36_16c": ("min", 3.36, 16.0), "ff_3v36_57c": ("max", 3.36, 57.0)}
SPEED_GOAL = 100.0
# typ conditions from edge to edge of the domain that the default tolerance of 5% leaves
GRID_SUPPLIES = (3.16, 3.3, 3.42)
GRID_TEMPERATURES = (-40.0, 42.5, 125.0)
# the specification's bound of the playback time rows
PLAYBACK_BOUND = 1.0


class StudyError(RuntimeError):
    pass


def column_tolerance():
    """The supply tolerance in % that puts min and max at the supplies of the build's columns."""
    columns = kits.COLUMN_CONDITIONS
    return (columns["max"][1] - columns["typ"][1]) / columns["typ"][1] * 100


def held_out_request(column, iovdd, temperature):
    """Supply, temperature, tolerance and temperature range of a request whose column lies at one condition."""
    cold, hot = kits.TEMPERATURE_RANGE
    if column == "typ":
        return iovdd, temperature, request.TOLERANCE, (cold, hot)
    return iovdd, temperature, 0.0, (cold, temperature) if column == "min" else (temperature, hot)


def written_columns(path, chosen):
    model = read.read_model(path.read_text())
    return model, {name: read.column(model, name, placement.condition) for name, placement in chosen.items()}


def written_share(cell, predicted, written):
    """The worst difference between a column and the same column written and read back, as a share of what the
    writer allows. That is TOLERANCE of each I-V table's peak and of each waveform's swing, and a unit in the last
    of the SIGNIFICANT_DIGITS for C_comp, Vinl and Vinh. Only the span of the written tables is compared."""
    shares = []
    for name in surrogate.DRIVES + surrogate.CLAMPS:
        first, second = getattr(predicted, name), getattr(written, name)
        if (first is None) != (second is None):
            raise StudyError(f"the {name} table is missing on one side")
        if first is None:
            continue
        inside = (first.voltage >= second.voltage[0]) & (first.voltage <= second.voltage[-1])
        difference = np.abs(second.at(first.voltage[inside]) - first.current[inside])
        shares.append(difference.max() / (write.TOLERANCE * np.abs(first.current).max()))
    for edge in ("rising", "falling"):
        pairs = list(zip(getattr(predicted, edge), getattr(written, edge)))
        if len(pairs) != len(getattr(predicted, edge)) or len(pairs) != len(getattr(written, edge)):
            raise StudyError(f"the {edge} waveforms differ in number")
        for first, second in pairs:
            difference = np.abs(np.interp(first.time, second.time, second.voltage) - first.voltage)
            shares.append(difference.max() / (write.TOLERANCE * np.ptp(first.voltage)))
    unit = 10.0 ** (1 - write.SIGNIFICANT_DIGITS)
    for name in ("c_comp", "vinl", "vinh"):
        first, second = getattr(predicted, name), getattr(written, name)
        if (first is None) != (second is None):
            raise StudyError(f"{name} is missing on one side")
        if first is not None:
            shares.append(abs(second - first) / (unit * abs(first)))
    return max(shares)


def share(cell, direct, other):
    figures = heldout.figures(cell, direct, other)
    return heldout.share_of_bound(figures), figures


def training(cell, folder, out, kit, model):
    """The model at the build's own columns against the model that the build wrote from its simulations."""
    iovdd, temperature = kits.COLUMN_CONDITIONS["typ"][1:]
    arguments = (iovdd, temperature, column_tolerance(), kits.TEMPERATURE_RANGE)
    chosen = request.placements(*arguments)
    if {name: placement.condition for name, placement in chosen.items()} != kits.column_conditions():
        raise StudyError("the request for the build's columns lies elsewhere")
    path, _ = request.write_model(cell, folder, *arguments, out=out, kit=kit, model=model)
    built = folder / "models" / f"{cell.name.lower()}.ibs"
    if not built.is_file():
        raise StudyError(f"{built} not found: inbisfit build {cell.name} --out {folder} writes it")
    _, simulated = written_columns(built, chosen)
    _, predicted = written_columns(path, chosen)
    return {name: share(cell, simulated[name], predicted[name]) for name in chosen}


def held_out(cell, folder, out, kit, model):
    """The model whose column lies at a held-out corner against the surrogate's prediction there, which the
    bench heldout_CELL judges, as written_share."""
    found = {}
    for corner, (column, iovdd, temperature) in HELD_OUT.items():
        arguments = held_out_request(column, iovdd, temperature)
        chosen = request.placements(*arguments)
        condition = chosen[column].condition
        if (condition.iovdd, condition.temperature) != (iovdd, temperature):
            raise StudyError(f"the request for {corner} puts its {column} column at {condition.label()}")
        path, _ = request.write_model(cell, folder, *arguments, out=out, kit=kit, model=model)
        _, written = written_columns(path, chosen)
        found[corner] = written_share(cell, model.predict(condition), written[column])
    return found


def grid(folder, out, kit, models):
    """Write a model of every cell at each condition of the grid from its loaded surrogate in models, and give the
    requests that were refused with their reasons."""
    refused = []
    for cell in kits.CELLS.values():
        for supply in GRID_SUPPLIES:
            for temperature in GRID_TEMPERATURES:
                try:
                    request.write_model(cell, folder, supply, temperature, out=out, kit=kit, model=models[cell.name])
                except request.RequestError as error:
                    refused.append(f"{cell.name} at {supply:g} V {temperature:g} C: {error}")
    return refused


def timed_command(cell, folder, out):
    """The wall time of the model command at the new condition, run as a user runs it."""
    command = [sys.executable, "-m", "inbisfit", "model", cell.name, "--supply", f"{NEW_SUPPLY:g}",
               "--temperature", f"{NEW_TEMPERATURE:g}", "--build", str(folder), "--out", str(out)]
    started = time.perf_counter()
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    seconds = time.perf_counter() - started
    if done.returncode:
        raise StudyError(f"{' '.join(command)} ended with {done.returncode}: {done.stderr.strip()}")
    return Path(done.stdout.strip()), seconds


def study(folder, jobs=None, kit=None):
    """Write models with the model command from the surrogates of the build in folder and judge them: at the
    build's own columns and at held-out corners for every cell, and at a new condition for NEW_CELL against
    the kit pad simulated there, with the time that each way takes. Gives the report lines and the figures
    that miss."""
    kit = kit or kits.Kit()
    folder = Path(folder).resolve()
    work = folder / "study" / "model"
    out = work / "models"
    lines, problems = [], []
    lines.append("Models at the build's own columns against the models that the build simulated, as the worst "
                 "share of the held-out bounds, and at held-out corners against the surrogate's prediction there, "
                 "as the worst share of the writer's tolerance.")
    lines.append("")
    lines.append(f"{'cell':26}{'typ':>8}{'min':>8}{'max':>8}" + "".join(f"{corner:>14}" for corner in HELD_OUT))
    models = {cell.name: request.load(cell, folder, kit) for cell in kits.CELLS.values()}
    for cell in kits.CELLS.values():
        at_columns = training(cell, folder, out, kit, models[cell.name])
        at_corners = held_out(cell, folder, out, kit, models[cell.name])
        lines.append(f"{cell.name:26}" + "".join(f"{at_columns[name][0]:8.4f}" for name in at_columns)
                     + "".join(f"{at_corners[corner]:14.4f}" for corner in HELD_OUT))
        for name, (value, figures) in at_columns.items():
            if value > 1:
                problems.append(f"{cell.name} {name} at the build's column is {value:.3f} of its bound")
        for corner, value in at_corners.items():
            if value > 1:
                problems.append(f"{cell.name} at {corner} is {value:.3f} of the writer's tolerance off the "
                                "prediction")

    refused = grid(folder, work / "grid", kit, models)
    lines += ["", f"Models with the default tolerance and temperature range at {len(GRID_SUPPLIES)} x "
                  f"{len(GRID_TEMPERATURES)} conditions of each cell, typ at iovdd "
                  + ", ".join(f"{supply:g}" for supply in GRID_SUPPLIES) + " V and "
                  + ", ".join(f"{temperature:g}" for temperature in GRID_TEMPERATURES)
                  + f" C: {len(refused)} refused"]
    lines += [f"  {item}" for item in refused]
    problems += [f"a model was refused: {item}" for item in refused]

    cell = kits.cell(NEW_CELL)
    chosen = request.placements(NEW_SUPPLY, NEW_TEMPERATURE)
    for placement in chosen.values():
        condition = placement.condition
        if condition in surrogate.training_conditions(condition.process, surrogate.MAXIMUM_SIZE):
            raise StudyError(f"the new condition {condition.label()} is a training condition")
    path, command_seconds = timed_command(cell, folder, out)
    _, work_seconds = request.write_model(cell, folder, NEW_SUPPLY, NEW_TEMPERATURE, out=work / "again", kit=kit)
    # Empty the cache, so that every direct run is simulated and timed.
    shutil.rmtree(work / "cache", ignore_errors=True)
    pool = Pool(kit, work / "run", 1, work / "cache")
    started = time.perf_counter()
    raws = measure.run(cell, {name: placement.condition for name, placement in chosen.items()}, pool, work / "run",
                       progress=False)
    direct_seconds = time.perf_counter() - started
    ratio = direct_seconds / command_seconds
    model, written = written_columns(path, chosen)
    lines += ["", f"{cell.name} at a new condition, {path.name}:", ""]
    for name, placement in chosen.items():
        lines.append(f"{name}: {placement.condition.label()}")
    lines += ["", f"model command: {command_seconds:.3f} s as a command, and {work_seconds:.3f} s for the same model "
                  "again in a process that has started and imported the package",
              f"three columns simulated: {direct_seconds:.1f} s on one worker, {pool.seconds:.1f} CPU s of ngspice, "
              f"{pool.misses} runs",
              f"ratio: {ratio:.1f}, goal {SPEED_GOAL:g}, "
              + ("met" if ratio >= SPEED_GOAL else "missed, which the study reports and does not fail on"),
              "", f"{'column':8}{'current %':>11}{'crossing':>10}{'level %':>9}{'C_comp %':>10}{'share':>7}"]
    for name in chosen:
        direct = extract.column(cell, raws[name], chosen[name].condition.iovdd)
        value, figures = share(cell, direct, written[name])
        lines.append(f"{name:8}" + "".join(f"{figures[figure][0]:{width}.3f}" for figure, width in (
            ("current_error_pct_of_peak", 11), ("crossing_error_ratio", 10), ("level_error_pct_of_swing", 9),
            ("c_comp_error_pct", 10))) + f"{value:7.3f}")
        if value > 1:
            problems.append(f"{cell.name} {name} at the new condition is {value:.3f} of its held-out bound")
    lines += ["", f"Playback against the kit pad at the new condition, crossing ratio and voltage error in % of the "
                  "first step:", "",
              f"{'column':8}{'load':8}{'edge':9}{'ratio':>7}{'near %':>8}{'far %':>8}"]
    reports = work / "playback"
    reports.mkdir(parents=True, exist_ok=True)
    players = Pool(kit, work / "run", jobs, work / "cache")
    for name, placement in chosen.items():
        comparisons, edges = playback.run(cell, name, model, placement.condition, players, work / "run")
        (reports / f"{cell.short}_{name}.txt").write_text(
            playback.report(cell, name, placement.condition, comparisons, edges))
        for comparison in comparisons:
            lines.append(f"{name:8}{comparison.load:8}{comparison.edge:9}{comparison.ratio:7.3f}"
                         f"{comparison.errors['near']:8.2f}{comparison.errors['far']:8.2f}")
            if comparison.ratio > PLAYBACK_BOUND:
                problems.append(f"{cell.name} {name} into {comparison.load} {comparison.edge} crosses "
                                f"{comparison.ratio:.3f} of the time bound off the kit pad")
        problems += [f"{cell.name} {name}: the kit pad into {line}" for line in playback.moving(comparisons)]
    lines += ["", f"{os.path.relpath(reports, folder)} holds the playback reports."]
    return lines, problems
