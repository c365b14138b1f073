import datetime
import shutil
import sys
from pathlib import Path

from . import __version__, extract, kit as kits, measure
from .ibis import check, write
from .runner import Pool
from .tables import COLUMNS, ModelData


class BuildError(RuntimeError):
    pass


def notes(cell, conditions, command):
    lines = [f"{column}: {conditions[column].process}, iovdd {conditions[column].iovdd:g} V, "
             f"vdd {conditions[column].vdd:g} V, {conditions[column].temperature:g} C." for column in COLUMNS]
    lines += [
        "Every table comes from ngspice runs of the kit netlist at the condition of its own column.",
        "Transient runs include a copy of the kit's diodes.lib with the transit time of darea and dperim "
        "set to 0, because ngspice-45 cannot finish a pad transient with the kit's 0.7 us.",
        f"Waveform time 0 lies {measure.LEAD * 1e9:g} ns before the 50% point of a "
        f"{measure.EDGE_LENGTH * 1e12:g} ps ramp on c2p.",
        "Package parasitics are not modelled yet and are zero.",
    ]
    if cell.output and not cell.enable:
        lines.append("The ground clamp is extracted from the high state and the power clamp from the low state "
                     "by the line method, and both are subtracted from both driven states.")
    lines.append(f"Made by: {command}")
    return lines


def model_data(cell, columns, kit, engine_version, command):
    conditions = {name: column.condition for name, column in columns.items()}
    pins = [("pad", "pad", cell.name.lower()), ("iovdd", "iovdd", "POWER"), ("iovss", "iovss", "GND"),
            ("vdd", "vdd", "POWER"), ("vss", "vss", "GND")]
    return ModelData(
        cell=cell.name, model_type=cell.model_type, columns=columns, pins=pins,
        source=f"inbisfit {__version__} from {engine_version} runs of {kit.version()}",
        notes=notes(cell, conditions, command), date=datetime.date.today().isoformat(),
    )


def build(name, folder, jobs=None, cache=None, progress=True):
    """Simulate one cell at the typ, min and max conditions, write its IBIS file and check it."""
    kit = kits.Kit()
    cell = kits.cell(name)
    if cell.name not in kits.BUILT:
        raise BuildError(f"{cell.name} is not built yet: the cells built so far are {', '.join(kits.BUILT)}")
    folder = Path(folder).resolve()
    netlist = folder / "netlist" / kit.netlist.name
    netlist.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.netlist, netlist)
    conditions = kits.column_conditions()
    pool = Pool(kit, folder / "run", jobs, cache)
    raws = measure.run(cell, conditions, pool, folder / "run", netlist=netlist.resolve(), progress=progress)
    span = max(condition.iovdd for condition in conditions.values())
    columns = {column: extract.column(cell, raws[column], span) for column in COLUMNS}
    data = model_data(cell, columns, kit, pool.engine_version, f"inbisfit build {cell.name}")
    (folder / "models").mkdir(parents=True, exist_ok=True)
    path = write.write_file(data, folder / "models")
    messages = check.check_file(path)
    for message in messages:
        print(f"{path}:{message.line}: {message.rule}: {message.text}", file=sys.stderr)
    if messages:
        raise BuildError(f"{path} breaks {len(messages)} rule(s) of the checker")
    print(f"{path}: {pool.misses} runs simulated, {pool.hits} from the cache", file=sys.stderr)
    return path
