import os
import sys
from pathlib import Path

import numpy as np

# Import the package beside this bench, not an installed one, so that a planted fault in a copy is seen.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from inbisfit import kit as kits  # noqa: E402
from inbisfit.ibis import check, extract, read  # noqa: E402
from inbisfit.simulate import measure  # noqa: E402
from inbisfit.simulate.runner import Pool  # noqa: E402
from inbisfit.verify.compare import error_pct, state_total  # noqa: E402

# Sweep off the build's grid, so that the table interpolation is judged too.
OFFSET = measure.SWEEP_STEP / 2


def corner(bench="model bench"):
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_IOVDD", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set; signoff starts this bench")
    condition = kits.condition(os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_IOVDD"]),
                               float(os.environ["SIGNOFF_TEMP"]))
    # The benches set vdd from iovdd, so a corner whose vdd lies off that line would be judged at another one.
    if abs(float(os.environ["SIGNOFF_VDD"]) - condition.vdd) > 1e-3:
        raise SystemExit(f"{bench}: the corner's vdd of {os.environ['SIGNOFF_VDD']} V is not the {condition.vdd:g} V "
                         f"that iovdd {condition.iovdd:g} V sets")
    return condition


def model_path(cell, bench="model bench"):
    path = ROOT / "build" / "models" / f"{cell.name.lower()}.ibs"
    if not path.is_file():
        raise SystemExit(f"{bench}: {path} not found; run the build first")
    return path


def column_model(path, text, column, condition, bench="model bench", name=None):
    """The contents of a written model, or of the model called name in a component, whose column must lie at the
    corner's condition."""
    try:
        model = read.read_model(text, name)
    except read.ReadError as error:
        raise SystemExit(f"{bench}: {path.name}: {error}") from None
    found = kits.condition(condition.process, model["voltage_range"][column], model["temperature_range"][column])
    if found != condition:
        raise SystemExit(f"{bench}: the {column} column of {path.name} is at {found}, the corner at {condition}")
    return model


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: model.py CELL")
    cell = kits.cell(sys.argv[1])
    condition = corner()
    column = os.environ["SIGNOFF_CORNER"]
    path = model_path(cell)
    text = path.read_text(errors="replace")
    messages = check.check_file(path)
    peer = check.peer_messages(text)
    for message in messages:
        print(f"checker: {path.name}:{message.line}: {message.rule}: {message.text}")
    for message in peer:
        print(f"peer reader: {message}")
    model = column_model(path, text, column, condition)

    folder = Path(os.environ["SIGNOFF_DIR"])
    pool = Pool(kits.Kit(), folder / "run", jobs=1, cache=folder / "cache")
    netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    cells = [cell] + ([kits.twin(cell)] if cell.twin else [])
    raws = {}
    for one in cells:
        kinds = ("dc", "transfer") if one is cell else ("dc",)
        raws[one.name] = measure.run(one, {column: condition}, pool, folder / "run", header, netlist,
                                          OFFSET, kinds=kinds)[column]
    iovdd = condition.iovdd
    tables = model["tables"]
    errors = {}
    for state, sweep in raws[cell.name].sweeps.items():
        errors[state] = error_pct(sweep.voltage, state_total(tables, column, state, sweep.voltage, iovdd),
                                  sweep.current, iovdd, state != "disabled")
        print(f"{state}_state_error_pct_of_peak = {errors[state].max():.4f}")
    print(f"checker_messages = {len(messages)}")
    print(f"reader_errors = {len(peer)}")
    print(f"total_current_error_pct_of_peak = {max(error.max() for error in errors.values()):.4f}")
    if cell.receiver:
        direct = extract.thresholds(list(raws[cell.name].transfers.values()))
        worst = 0.0
        for key, value in zip(("vinl", "vinh"), direct):
            error = abs(model["thresholds"][key][column] - value) / value * 100
            print(f"{key}_error_pct = {error:.4f}")
            worst = max(worst, error)
        print(f"threshold_error_pct = {worst:.4f}")
    if cell.output and not cell.enable:
        voltage = raws[cell.name].sweeps["low"].voltage
        off = max(errors["high"][voltage < 0].max(), errors["low"][voltage > iovdd].max())
        print(f"off_transistor_error_pct_of_peak = {off:.4f}")
        twin = raws[cell.twin].sweeps["disabled"]
        clamps = state_total(tables, column, "disabled", twin.voltage, iovdd)
        study = np.max(np.abs(clamps - twin.current)) / np.max(np.abs(twin.current)) * 100
        print(f"clamp_extraction_error_pct_of_peak = {study:.4f}")


if __name__ == "__main__":
    main()
