import datetime
import shutil
import sys
from pathlib import Path

from . import __version__, extract, kit as kits, measure
from .ibis import check, write
from .runner import Pool, prepare_folder
from .tables import COLUMNS, ModelData


class BuildError(RuntimeError):
    pass


def notes(cell, columns, command):
    conditions = {name: column.condition for name, column in columns.items()}
    lines = [f"{column}: {conditions[column].process}, iovdd {conditions[column].iovdd:g} V, "
             f"vdd {conditions[column].vdd:g} V, {conditions[column].temperature:g} C." for column in COLUMNS]
    lines += [
        "Every table comes from ngspice runs of the kit netlist at the condition of its own column.",
        "Every run includes a copy of the kit's diodes.lib with the transit time of darea and dperim set to 0, "
        "because ngspice-45 cannot finish a pad transient with the kit's 0.7 us.",
    ]
    if cell.output:
        lines.append(f"Waveform time 0 lies {measure.LEAD * 1e9:g} ns before the 50% point of a "
                     f"{measure.EDGE_LENGTH * 1e12:g} ps ramp on c2p.")
    lines.append("Package parasitics are not modelled yet and are zero.")
    if cell.output and not cell.enable:
        lines.append("The ground clamp is extracted from the high state and the power clamp from the low state "
                     "by the line method, and both are subtracted from both driven states.")
    if cell.output and cell.enable:
        lines.append("The clamps are the sweep with c2p_en low, split at Vcc into the ground clamp below and the "
                     "power clamp above. The pulldown and pullup are the low and high sweeps less it, point by "
                     f"point from {-kits.SWEEP_MARGIN:g} V to Vcc + {kits.SWEEP_MARGIN:g} V, before the tables "
                     "are extended.")
    if not cell.output:
        lines.append("The clamps are the pad sweep, split at Vcc into the ground clamp below and the power clamp "
                     "above.")
    if cell.receiver:
        lines.append(f"Vinl and Vinh are read at p2c, loaded with 10 fF, in DC sweeps of the pad up and down in "
                     f"{measure.TRANSFER_STEP * 1e3:g} mV steps with the driver disabled. Vinl is the pad voltage "
                     f"below which p2c stays under {extract.THRESHOLD_SHARES[0]:.0%} of vdd, and Vinh the one above "
                     f"which it stays over {extract.THRESHOLD_SHARES[1]:.0%}. [Model Spec] gives them for each "
                     "column.")
    if len(columns["typ"].c_comp_states) > 1:
        *first, last = columns["typ"].c_comp_states
        lines.append(f"C_comp is the mean of the {', '.join(first)} and {last} states. In fF, for typ, min and "
                     "max:")
        lines += [f"{state}: " + ", ".join(f"{columns[name].c_comp_states[state] * 1e15:.1f}" for name in COLUMNS)
                  + "." for state in columns["typ"].c_comp_states]
    lines.append(f"Made by: {command}")
    return lines


def model_data(cell, columns, kit, engine_version, command):
    pins = [("pad", "pad", cell.name.lower()), ("iovdd", "iovdd", "POWER"), ("iovss", "iovss", "GND"),
            ("vdd", "vdd", "POWER"), ("vss", "vss", "GND")]
    return ModelData(
        cell=cell.name, model_type=cell.model_type, columns=columns, pins=pins,
        source=f"inbisfit {__version__} from {engine_version} runs of {kit.version()}",
        notes=notes(cell, columns, command), date=datetime.date.today().isoformat(),
    )


def build(name, folder, jobs=None, cache=None, progress=True):
    """Simulate one cell at the typ, min and max conditions, write its IBIS file and check it."""
    kit = kits.Kit()
    cell = kits.cell(name)
    pool = Pool(kit, Path(folder).resolve() / "run", jobs, cache)
    folder = prepare_folder(folder, "output folder").resolve()
    netlist = folder / "netlist" / kit.netlist.name
    netlist.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.netlist, netlist)
    conditions = kits.column_conditions()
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
