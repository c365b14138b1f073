import argparse
import math
import sys
from pathlib import Path

from . import component
from .build import BuildError, build
from .ibis import check
from .ibis.extract import ExtractionError
from .ibis.read import ReadError
from .kit import CELLS, Kit, KitError, cell as find_cell
from .request import TEMPERATURES, TOLERANCE, RequestError, write_model
from .simulate.measure import MeasurementError
from .simulate.ngspice import NgspiceError
from .simulate.runner import FolderError, Pool, SimulationError, prepare_folder
from .studies import cost, diode, model as model_study, windows
from .surrogate import SurrogateError, heldout
from .verify.playback import PlaybackError
from .verify.waveform import FigureError

FAILURES = (BuildError, component.ComponentError, ExtractionError, FigureError, KitError, MeasurementError,
            NgspiceError, RequestError, SimulationError, SurrogateError, cost.CostError, diode.StudyError,
            heldout.FigureError, model_study.StudyError, PlaybackError, ReadError, windows.StudyError)


def _build(arguments):
    cells = arguments.cells or list(CELLS)
    for cell in cells:
        find_cell(cell)
    build(cells, arguments.out, arguments.jobs, arguments.cache, training=not arguments.no_surrogate)
    return 0


def _model(arguments):
    cell = find_cell(arguments.cell)
    path, _ = write_model(cell, arguments.build, arguments.supply, arguments.temperature, arguments.tolerance,
                          arguments.temperature_range, arguments.clip, arguments.out)
    print(path)
    return 0


def _component(arguments):
    options = {"--tolerance": arguments.tolerance, "--temperature-range": arguments.temperature_range,
               "--clip": arguments.clip or None}
    condition = None
    if (arguments.supply is None) != (arguments.temperature is None):
        raise component.ComponentError("--supply and --temperature go together")
    if arguments.supply is None:
        given = [name for name, value in options.items() if value is not None]
        if given:
            raise component.ComponentError(f"{given[0]} needs --supply and --temperature")
    else:
        condition = component.Condition(
            arguments.supply, arguments.temperature,
            TOLERANCE if arguments.tolerance is None else arguments.tolerance,
            tuple(arguments.temperature_range or TEMPERATURES), arguments.clip)
    path, seconds = component.write_component(arguments.pins, arguments.name, arguments.manufacturer,
                                              arguments.build, arguments.out, arguments.verilog, arguments.top,
                                              condition)
    print(path)
    print(f"{path.name} written in {seconds:.3f} s", file=sys.stderr)
    return 0


def _check(arguments):
    failed = 0
    for name in arguments.files:
        path = Path(name)
        if not path.is_file():
            print(f"{path}: no such file", file=sys.stderr)
            failed += 1
            continue
        messages = check.check_file(path)
        peer = check.peer_messages(path.read_text(errors="replace"))
        for message in messages:
            print(f"{path}:{message.line}: {message.rule}: {message.text}")
        for text in peer:
            print(f"{path}: peer reader: {text}")
        failed += bool(messages or peer)
        if not messages and not peer:
            print(f"{path}: no message")
    return 1 if failed else 0


def _study(arguments):
    folder = prepare_folder(arguments.out, "output folder").resolve() / "study"
    problems = []
    if arguments.topic == "diode":
        pool = Pool(Kit(), folder / "run", arguments.jobs, arguments.cache)
        lines, flagged, unmeasured = diode.study(pool, folder)
        problems = [f"{len(flagged)} changes above a quarter of their bound"] if flagged else []
        problems += [f"{len(unmeasured)} runs of the sweep that did not complete"] if unmeasured else []
    elif arguments.topic == "model":
        lines, problems = model_study.study(Path(arguments.out), arguments.jobs)
    elif arguments.topic == "windows":
        pool = Pool(Kit(), folder / "run", arguments.jobs, arguments.cache)
        lines, problems = windows.study(pool, folder / "windows", [cell for cell in CELLS.values() if cell.output])
    else:
        lines, missed = cost.benchmark(folder / "cost")
        problems = [verdict.line() for verdict in missed]
    path = folder / f"{arguments.topic}.txt"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"{path} written", file=sys.stderr)
    if problems:
        print(f"inbisfit: the {arguments.topic} study is not met: {'; '.join(problems)}", file=sys.stderr)
        return 1
    return 0


def worker_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} is below one worker")
    return count


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is no finite number")
    return value


def parser():
    top = argparse.ArgumentParser(prog="inbisfit", description="IBIS models of the IHP SG13G2 I/O pads from ngspice")
    commands = top.add_subparsers(dest="command", required=True)
    one = commands.add_parser("build", help="simulate cells at the typ, min and max conditions and write their models")
    one.add_argument("cells", nargs="*", metavar="cell",
                     help="cell name, such as sg13g2_IOPadOut16mA or out16ma (default: every cell)")
    one.add_argument("--out", default="build", help="output folder (default: build)")
    one.add_argument("--jobs", type=worker_count, default=None,
                     help="worker processes (default: the cores this process may use)")
    one.add_argument("--cache", default=None, help="run cache (default: $INBISFIT_CACHE or ~/.cache/inbisfit)")
    one.add_argument("--no-surrogate", action="store_true",
                     help="write the models of the three columns only, without the training set and the surrogate")
    one.set_defaults(run=_build)
    model = commands.add_parser("model", help="write a model at a supply and temperature of your choice from the "
                                              "surrogate that a build saved")
    model.add_argument("cell", help="cell name, such as sg13g2_IOPadOut16mA or out16ma")
    model.add_argument("--supply", type=number, required=True, metavar="V",
                       help="iovdd of the typ column in V, within 3.0 to 3.6")
    model.add_argument("--temperature", type=number, required=True, metavar="C",
                       help="temperature of the typ column in C, within -40 to 125")
    model.add_argument("--tolerance", type=number, default=TOLERANCE, metavar="PERCENT",
                       help="supply tolerance in %% of the supply: min lies at the supply less it and max at the "
                            f"supply plus it (default: {TOLERANCE:g})")
    model.add_argument("--temperature-range", type=number, nargs=2, default=TEMPERATURES, metavar=("COLD", "HOT"),
                       help="temperatures of max and min in C (default: "
                            f"{TEMPERATURES[0]:g} {TEMPERATURES[1]:g})")
    model.add_argument("--clip", action="store_true",
                       help="move a column that lies outside the domain to its edge and say so in [Notes], "
                            "instead of refusing the request")
    model.add_argument("--build", default="build", help="folder of the build whose surrogate is read (default: build)")
    model.add_argument("--out", default=None, help="folder for the model (default: BUILD/models)")
    model.set_defaults(run=_model)
    ring = commands.add_parser("component", help="write a chip's pad ring as one IBIS component from its pin table")
    ring.add_argument("pins", metavar="PINS.csv",
                      help="pin table in CSV: pin, signal, cell, R_pin, L_pin, C_pin, and the blank pair columns")
    ring.add_argument("--name", required=True, help="[Component] name, which also names the file")
    ring.add_argument("--manufacturer", required=True, help="[Manufacturer] text")
    ring.add_argument("--verilog", metavar="CHIP.v", help="the chip's Verilog, whose pads the table must match")
    ring.add_argument("--top", metavar="NAME", help="the chip's top module in CHIP.v")
    ring.add_argument("--supply", type=number, metavar="V",
                      help="iovdd of the typ column in V, within 3.0 to 3.6 (default: the build's columns)")
    ring.add_argument("--temperature", type=number, metavar="C",
                      help="temperature of the typ column in C, within -40 to 125")
    ring.add_argument("--tolerance", type=number, metavar="PERCENT",
                      help=f"supply tolerance in %% of the supply, as for inbisfit model (default: {TOLERANCE:g})")
    ring.add_argument("--temperature-range", type=number, nargs=2, metavar=("COLD", "HOT"),
                      help="temperatures of max and min in C, as for inbisfit model (default: "
                           f"{TEMPERATURES[0]:g} {TEMPERATURES[1]:g})")
    ring.add_argument("--clip", action="store_true",
                      help="move a column outside the domain to its edge, as for inbisfit model")
    ring.add_argument("--build", default="build", help="folder of the build whose models or surrogates are read "
                                                       "(default: build)")
    ring.add_argument("--out", default=None, help="folder for the component (default: BUILD/components)")
    ring.set_defaults(run=_component)
    two = commands.add_parser("check", help="check IBIS files with the project's checker and the peer reader")
    two.add_argument("files", nargs="+")
    two.set_defaults(run=_check)
    three = commands.add_parser("study", help="run a study of the method and write its report")
    three.add_argument("topic", choices=["diode", "cost", "model", "windows"],
                       help="diode: the effect of the diode transit time on the captures and the open line; "
                            "cost: the simulation cost benchmark on two cores; "
                            "model: the model command against the build's models, the surrogate and the kit pad, "
                            "and its speed, from the build in OUT; "
                            "windows: the last movement of each driver's captures and playback loads at the slow and "
                            "the fast corner of the domain against its windows")
    three.add_argument("--out", default="build", help="output folder; the report goes to OUT/study (default: build)")
    three.add_argument("--jobs", type=worker_count, default=None,
                       help="worker processes of the diode and windows studies and of the model study's playback "
                            "(default: the cores this process may use)")
    three.add_argument("--cache", default=None,
                       help="run cache of the diode and windows studies "
                            "(default: $INBISFIT_CACHE or ~/.cache/inbisfit)")
    three.set_defaults(run=_study)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except FolderError as error:
        print(f"inbisfit: {error}", file=sys.stderr)
        return 1
    except FAILURES as error:
        print(f"inbisfit: {error}", file=sys.stderr)
        return 2
