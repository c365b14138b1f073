import contextlib
import datetime
import multiprocessing
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import astuple
from pathlib import Path

from threadpoolctl import threadpool_limits

from . import __version__, kit as kits, surrogate
from .ibis import check, extract, write
from .ibis.tables import COLUMNS, ModelData
from .simulate import measure
from .simulate.runner import Pool, prepare_folder


class BuildError(RuntimeError):
    pass


PREDICTED_DISCLAIMER = ("This model is predicted by a surrogate fitted to ngspice simulations of the open kit "
                        "netlist. It is provided as is and carries no warranty of any kind.")


def notes(cell, columns, command, origin=None):
    """The [Notes] lines of a model. origin replaces the line that says where the tables come from."""
    conditions = {name: column.condition for name, column in columns.items()}
    lines = [f"{column}: {conditions[column].process}, iovdd {conditions[column].iovdd:g} V, "
             f"vdd {conditions[column].vdd:g} V, {conditions[column].temperature:g} C." for column in COLUMNS]
    lines += origin or ["Every table comes from ngspice runs of the kit netlist at the condition of its own column."]
    lines += [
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
        lines.append(f"Vinl and Vinh are read at p2c, loaded with 10 fF, with the driver disabled, in DC sweeps of "
                     f"the pad up and down over its whole range in {measure.TRANSFER_COARSE_STEP * 1e3:g} mV steps "
                     f"and then in {measure.TRANSFER_STEP * 1e3:g} mV steps, on the points of a full "
                     f"{measure.TRANSFER_STEP * 1e3:g} mV sweep, over the switching region that those show and "
                     f"{measure.TRANSFER_MARGIN * 1e3:g} mV either side of it. Vinl is the pad voltage "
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


def model_data(cell, columns, kit, engine_version, command, origin=None, stem=""):
    """The contents of a model file. A model predicted by the surrogate gives the origin of its tables and the
    stem of its file name."""
    pins = [("pad", "pad", cell.name.lower()), ("iovdd", "iovdd", "POWER"), ("iovss", "iovss", "GND"),
            ("vdd", "vdd", "POWER"), ("vss", "vss", "GND")]
    how = "from" if origin is None else "from the surrogate of"
    return ModelData(
        cell=cell.name, model_type=cell.model_type, columns=columns, pins=pins,
        source=f"inbisfit {__version__} {how} {engine_version} runs of {kit.version()}",
        notes=notes(cell, columns, command, origin), date=datetime.date.today().isoformat(), stem=stem,
        disclaimer="" if origin is None else PREDICTED_DISCLAIMER,
    )


def write_model(cell, columns, kit, engine_version, folder):
    data = model_data(cell, columns, kit, engine_version, f"inbisfit build {cell.name}")
    (folder / "models").mkdir(parents=True, exist_ok=True)
    path = write.write_file(data, folder / "models")
    messages = check.check_file(path)
    for message in messages:
        print(f"{path}:{message.line}: {message.rule}: {message.text}", file=sys.stderr)
    if messages:
        raise BuildError(f"{path} breaks {len(messages)} rule(s) of the checker")
    return path


THREAD_VARIABLES = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")


def _fit(cell_name, columns):
    # one thread for the linear algebra, since the fits of all cells and corners already fill the workers
    start = time.process_time()
    with threadpool_limits(1):
        fit = surrogate.ProcessFit.from_columns(kits.cell(cell_name), columns)
        shares = fit.leave_one_out()
    return fit, shares, time.process_time() - start


@contextlib.contextmanager
def fit_pool(jobs):
    """A pool of spawned processes whose linear algebra runs on one thread.

    Set the thread variables in this process while the pool starts its workers, because a spawned worker imports
    the package, and numpy with it, before any code of the worker runs. A limit set inside the worker comes too
    late for numpy, and threadpool_limits misses scikit-learn and scipy, which the fit imports after it.
    """
    saved = {name: os.environ.get(name) for name in THREAD_VARIABLES}
    os.environ.update({name: "1" for name in THREAD_VARIABLES})
    try:
        with ProcessPoolExecutor(max_workers=max(1, jobs), mp_context=multiprocessing.get_context("spawn")) as pool:
            yield pool
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def fit_all(items, jobs):
    """Fit each (cell, process, columns) item in its own process, and return (cell name, process) to the fit, its
    leave-one-out shares and the CPU time that it took."""
    with fit_pool(min(jobs, len(items))) as pool:
        futures = {(cell.name, process): pool.submit(_fit, cell.name, columns) for cell, process, columns in items}
        return {key: future.result() for key, future in futures.items()}


def cost_lines(seconds):
    """The CPU time of the ngspice workers by cell and kind of run, from run_many's (cell name, process corner,
    kind) to seconds, as the lines of a table."""
    kinds = [kind for kind in measure.KIND_NAMES if any(key[2] == kind for key in seconds)]
    cells = sorted({key[0] for key in seconds}, key=list(kits.CELLS).index)
    width = max(len(name) for name in [*cells, "all cells"]) + 2
    lines = ["CPU s of the ngspice workers by kind of run:",
             f"{'cell':{width}}" + "".join(f"{measure.KIND_NAMES[kind]:>10}" for kind in kinds) + f"{'all':>10}"]
    for cell in [*cells, "all cells"]:
        spent = [sum(value for key, value in seconds.items() if key[2] == kind and cell in (key[0], "all cells"))
                 for kind in kinds]
        lines.append(f"{cell:{width}}" + "".join(f"{value:10.1f}" for value in spent) + f"{sum(spent):10.1f}")
    return lines


def build(names, folder, jobs=None, cache=None, progress=True, training=True):
    """Simulate cells at the typ, min and max conditions, write their IBIS files and check them, and fit and
    save their surrogates over the training conditions. Every job of every cell goes into one pool."""
    kit = kits.Kit()
    cells = [kits.cell(name) for name in ([names] if isinstance(names, str) else names)]
    pool = Pool(kit, Path(folder).resolve() / "run", jobs, cache)
    folder = prepare_folder(folder, "output folder").resolve()
    netlist = folder / "netlist" / kit.netlist.name
    netlist.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.netlist, netlist)
    columns = kits.column_conditions()
    sizes = {(cell.name, process): surrogate.TRAINING_SIZE for cell in cells for process in kits.PROCESSES}
    wanted = {cell.name: set(columns.values()) for cell in cells}
    if training:
        for cell in cells:
            for process in kits.PROCESSES:
                wanted[cell.name].update(surrogate.training_conditions(process))
    raws = {cell.name: {} for cell in cells}
    seconds = {}
    fits = {}
    fitting = 0.0
    fit_seconds = 0.0
    paths = None
    started = time.time()
    while True:
        requests = [(cell, {condition: condition for condition in sorted(wanted[cell.name] - set(raws[cell.name]),
                                                                          key=astuple)}) for cell in cells]
        found = measure.run_many([request for request in requests if request[1]], pool, folder / "run",
                                 netlist=netlist.resolve(), progress=progress, seconds=seconds)
        for name, by_condition in found.items():
            raws[name].update(by_condition)
        if paths is None:
            span = max(condition.iovdd for condition in columns.values())
            paths = [write_model(cell, {column: extract.column(cell, raws[cell.name][condition], span)
                                        for column, condition in columns.items()},
                                 kit, pool.engine_version, folder) for cell in cells]
        if not training:
            break
        items = []
        for cell in cells:
            for process in kits.PROCESSES:
                if (cell.name, process) in fits and fits[cell.name, process][2] == sizes[cell.name, process]:
                    continue
                conditions = surrogate.training_conditions(process, sizes[cell.name, process])
                items.append((cell, process, [extract.column(cell, raws[cell.name][condition], condition.iovdd)
                                              for condition in conditions]))
        fit_start = time.time()
        fitted = fit_all(items, pool.jobs)
        fit_seconds += time.time() - fit_start
        for key, (fit, shares, spent) in fitted.items():
            fits[key] = (fit, shares, sizes[key])
            fitting += spent
        grow = [key for key, (_, shares, size) in fits.items()
                if max(shares.values()) > surrogate.LOO_LIMIT and size < surrogate.MAXIMUM_SIZE]
        if not grow:
            break
        for key in grow:
            sizes[key] += surrogate.BLOCK
            cell_name, process = key
            wanted[cell_name].update(surrogate.training_conditions(process, sizes[key]))
            print(f"{cell_name} at {process}: leave-one-out worst {max(fits[key][1].values()):.3f} of its bound, "
                  f"{surrogate.BLOCK} more conditions", file=sys.stderr)
    if training:
        digests = surrogate.inputs(kit)
        for cell in cells:
            model = surrogate.Surrogate(cell, {process: fits[cell.name, process][0] for process in kits.PROCESSES},
                                        digests, pool.engine_version)
            path = model.save(surrogate.location(folder, cell))
            for process in kits.PROCESSES:
                fit, shares, _ = fits[cell.name, process]
                worst = max(shares, key=shares.get)
                print(f"{path}: {process} from {len(fit.conditions)} conditions, leave-one-out worst "
                      f"{shares[worst]:.3f} of its bound at {worst}", file=sys.stderr)
    count = sum(len(by_condition) for by_condition in raws.values())
    print("\n".join(cost_lines(seconds)), file=sys.stderr)
    print(f"{len(cells)} cell(s) at {count} conditions took {pool.seconds:.0f} CPU s in the ngspice workers, "
          f"{fitting:.0f} CPU s of fitting in {fit_seconds:.0f} s, and {time.time() - started:.0f} s on {pool.jobs} "
          "workers", file=sys.stderr)
    print(f"{folder}: {pool.misses} runs simulated, {pool.hits} from the cache", file=sys.stderr)
    return paths
