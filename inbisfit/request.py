import math
import time
from dataclasses import dataclass
from pathlib import Path

from . import build as builds, kit as kits, surrogate
from .ibis import check, write
from .ibis.tables import COLUMNS
from .simulate.runner import prepare_folder
from .surrogate import heldout

TOLERANCE = 5.0
TEMPERATURES = kits.TEMPERATURE_RANGE
# The process corner of each column and the end of the temperature range that it takes.
PLACES = {"typ": ("tt", None), "min": ("ss", 1), "max": ("ff", 0)}
FIGURE_WORDS = {
    "current_error_pct_of_peak": ("current", "% of the peak"),
    "crossing_error_ratio": ("crossing", " of the time bound"),
    "level_error_pct_of_swing": ("level", "% of the swing"),
    "c_comp_error_pct": ("C_comp", "%"),
    "threshold_error_pct": ("Vinl and Vinh", "%"),
}


class RequestError(RuntimeError):
    pass


@dataclass(frozen=True)
class Placement:
    """Where one column of a requested model lies: the supply and temperature that the request gives, and the
    condition used."""

    column: str
    iovdd: float
    temperature: float
    condition: kits.Condition

    @property
    def clipped(self):
        return (self.iovdd, self.temperature) != (self.condition.iovdd, self.condition.temperature)


def finite(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise RequestError(f"the {what} {value} is no finite number")
    return value


def placements(supply, temperature, tolerance=TOLERANCE, temperatures=TEMPERATURES, clip=False):
    """The condition of each column: typ at tt at the supply and temperature, min at ss at the supply less the
    tolerance in % and the hot end of the temperature range, max at ff at the supply plus the tolerance and the
    cold end. A column outside the domain is refused, or with clip moved to the domain's edge."""
    supply, temperature, tolerance = (finite(value, what) for value, what in
                                      ((supply, "supply"), (temperature, "temperature"), (tolerance, "tolerance")))
    cold, hot = (finite(value, "temperature range end") for value in temperatures)
    if not 0 <= tolerance < 100:
        raise RequestError(f"the supply tolerance of {tolerance:g}% is not from 0 up to 100%")
    if cold > hot:
        raise RequestError(f"the temperature range from {cold:g} to {hot:g} C runs backwards")
    # Round the supplies to 1 uV and the temperatures to 1 mC, so that a tolerance that reaches a limit of the
    # domain is not refused by a rounding error of the product.
    supplies = {"typ": round(supply, 6), "min": round(supply * (1 - tolerance / 100), 6),
                "max": round(supply * (1 + tolerance / 100), 6)}
    temperature, cold, hot = (round(value, 3) for value in (temperature, cold, hot))
    low, high = kits.IOVDD_RANGE
    coldest, hottest = kits.TEMPERATURE_RANGE
    result = {}
    for column in COLUMNS:
        process, end = PLACES[column]
        iovdd, degrees = supplies[column], temperature if end is None else (cold, hot)[end]
        limits = [(iovdd < low, f"iovdd {iovdd:g} V", f"below the domain's {low:g} V"),
                  (iovdd > high, f"iovdd {iovdd:g} V", f"above the domain's {high:g} V"),
                  (degrees < coldest, f"{degrees:g} C", f"below the domain's {coldest:g} C"),
                  (degrees > hottest, f"{degrees:g} C", f"above the domain's {hottest:g} C")]
        for outside, value, limit in limits:
            if outside and not clip:
                raise RequestError(f"the {column} column would lie at {value}, {limit}: ask for another "
                                   "supply, tolerance or temperature, or give --clip to move it to the limit")
        condition = kits.condition(process, iovdd, degrees, clip=True)
        result[column] = Placement(column, iovdd, degrees, condition)
    return result


def stem(cell, condition):
    """The file name of a model without its extension, with the supply of its typ condition to 1 mV and the
    temperature to 0.1 C. cell is the cell or the name that the file is named after."""
    def spelled(value):
        # Add 0.0 so that a value that rounds to -0 is spelled 0.
        return f"{value + 0.0:g}".replace("-", "m").replace(".", "p")

    name = cell if isinstance(cell, str) else cell.name
    return f"{name.lower()}_{spelled(round(condition.iovdd, 3))}v_{spelled(round(condition.temperature, 1))}c"


def held_out_lines(cell, found, run):
    words = []
    for name, (value, corner) in found.items():
        label, unit = FIGURE_WORDS[name]
        words.append(f"{label} {value:.3g}{unit} at {corner} (bound {heldout.BOUNDS[name]:g})")
    listed = ", ".join(words[:-1]) + f" and {words[-1]}" if len(words) > 1 else words[0]
    return [f"The worst held-out figures of {cell.name} over the nine held-out conditions of the accuracy manual "
            f"(section Held-out conditions, {run}) are {listed}."]


def origin(cell, chosen, model, found, run):
    """The [Notes] lines that say where the tables of a requested model come from."""
    lines = []
    for placement in chosen.values():
        if placement.clipped:
            lines.append(f"{placement.column}: the request gives iovdd {placement.iovdd:g} V and "
                         f"{placement.temperature:g} C, outside the domain, and --clip moved it to the condition "
                         "above.")
    first, *rest = (f"{len(model.fits[process].conditions)} {'conditions ' if index == 0 else ''}at {process}"
                    for index, process in enumerate(kits.PROCESSES))
    sizes = ", ".join([first] + rest[:-1]) + f" and {rest[-1]}"
    low, high = kits.IOVDD_RANGE
    coldest, hottest = kits.TEMPERATURE_RANGE
    lines.append(f"Every table is predicted by the surrogate of {cell.name} and was not simulated at these "
                 f"conditions. The surrogate is fitted over iovdd {low:g} to {high:g} V and {coldest:g} to "
                 f"{hottest:g} C at each process corner, to ngspice runs of the kit netlist at training sets of "
                 f"{sizes}.")
    return lines + held_out_lines(cell, found, run)


def command_line(cell, supply, temperature, tolerance, temperatures, clip):
    words = [f"inbisfit model {cell.name} --supply {supply:g} --temperature {temperature:g}",
             f"--tolerance {tolerance:g} --temperature-range {temperatures[0]:g} {temperatures[1]:g}"]
    return " ".join(words + (["--clip"] if clip else []))


def write_model(cell, folder, supply, temperature, tolerance=TOLERANCE, temperatures=TEMPERATURES, clip=False,
                out=None, kit=None, model=None):
    """Write the checked model of a cell at a supply and temperature from the surrogate that the build in
    folder saved, to out (default folder/models). model is that surrogate where the caller has loaded it
    already. Gives the path and the seconds that it took."""
    started = time.perf_counter()
    data, text = model_text(cell, folder, supply, temperature, tolerance, temperatures, clip, kit, model)
    models = prepare_folder(Path(folder) / "models" if out is None else out, "model folder")
    path = store(models / data.file_name, text)
    return path, time.perf_counter() - started


def model_text(cell, folder, supply, temperature, tolerance=TOLERANCE, temperatures=TEMPERATURES, clip=False,
               kit=None, model=None):
    """The contents and the checked text of the model that write_model writes."""
    chosen = placements(supply, temperature, tolerance, temperatures, clip)
    try:
        found, run = heldout.summary(cell)
    except heldout.FigureError as error:
        raise RequestError(f"{cell.name} has no held-out figures to stand on: {error}") from None
    misses = heldout.missed(found)
    if misses:
        name, value, corner = misses[0]
        raise RequestError(f"{cell.name} is refused, because its held-out {name} is {value:g} at {corner} against "
                           f"{heldout.BOUNDS[name]:g} ({run})")
    kit = kit or kits.Kit()
    folder = Path(folder)
    model = model or load(cell, folder, kit)
    # Give every column the same voltage axis, as the writer needs and the build does.
    span = max(placement.condition.iovdd for placement in chosen.values())
    columns = {column: model.predict(placement.condition, span) for column, placement in chosen.items()}
    data = builds.model_data(cell, columns, kit, model.engine,
                             command_line(cell, supply, temperature, tolerance, temperatures, clip),
                             origin(cell, chosen, model, found, run), stem(cell, chosen["typ"].condition))
    try:
        text = write.write_model(data)
    except ValueError as error:
        raise RequestError(f"the model of {cell.name} can't be written: {error}") from None
    messages = check.findings(text, data.file_name)
    if messages:
        raise RequestError(f"the model of {cell.name} fails its checks and was not written: " + "; ".join(messages))
    return data, text


def load(cell, folder, kit):
    """The surrogate of a cell that the build in folder saved."""
    return surrogate.Surrogate.load(surrogate.location(folder, cell), kit,
                                    f"inbisfit build {cell.name} --out {folder}")


def store(path, text):
    """Write text to path through a partial file, which a failure removes."""
    partial = path.with_name(path.name + ".part")
    try:
        partial.write_text(text, encoding="ascii", newline="\n")
        partial.replace(path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise RequestError(f"{path} can't be written: {error.strerror or error}") from None
    return path
