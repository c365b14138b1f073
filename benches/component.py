import argparse
import os
import sys
from pathlib import Path

# Import the package beside this bench, not an installed one, so that a planted fault in a copy is seen.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from inbisfit import component, kit as kits  # noqa: E402
from inbisfit.ibis import check  # noqa: E402

BENCH = "component bench"
SAMPLE = ROOT / "tests" / "cases" / "component"
NAME = "sample_chip"
MANUFACTURER = "inbisfit sample"


def arguments(bench, cell=False):
    parser = argparse.ArgumentParser(prog=Path(sys.argv[0]).name, description=f"the {bench} of signoff")
    if cell:
        parser.add_argument("cell")
    parser.add_argument("--pins", type=Path, default=SAMPLE / "sample_pins.csv", help="pin table")
    parser.add_argument("--verilog", type=Path, default=SAMPLE / "sample_chip.v", help="the chip's Verilog")
    parser.add_argument("--top", default="sample_chip", help="the chip's top module")
    return parser.parse_args()


def folder(bench):
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit(f"{bench}: SIGNOFF_DIR not set; signoff starts this bench")
    return Path(os.environ["SIGNOFF_DIR"])


def cut_component(bench, cut, pins, cell, place, kind):
    """Write the component of the pin table pins cut down by cut for cell, and give the cut table and the text of
    the written file."""
    try:
        table = cut(pins, cell, place / f"{cell.short}_{kind}_pins.csv")
        path, _ = component.write_component(table, f"{cell.short}_{kind}", MANUFACTURER, ROOT / "build", place)
    except (component.ComponentError, kits.KitError) as error:
        raise SystemExit(f"{bench}: {error}") from None
    return table, path, path.read_text(encoding="ascii", errors="replace")


def sample(target, options, bench):
    """Write the component of the pin table and chip into target with the component command's own function, from
    the models of the build in build/."""
    try:
        path, _ = component.write_component(options.pins, NAME, MANUFACTURER, ROOT / "build", target,
                                            options.verilog, options.top)
    except (component.ComponentError, kits.KitError) as error:
        raise SystemExit(f"{bench}: {error}") from None
    return path


def main():
    options = arguments(BENCH)
    path = sample(folder(BENCH), options, BENCH)
    messages = check.check_file(path)
    peer = check.peer_messages(path.read_text(encoding="ascii", errors="replace"))
    for message in messages:
        print(f"checker: {path.name}:{message.line}: {message.rule}: {message.text}")
    for message in peer:
        print(f"peer reader: {message}")
    rows = component.read_pins(options.pins)
    print(f"pins = {len(rows)}")
    print(f"models = {len({row.model for row in rows if row.signal_pin})}")
    print(f"checker_messages = {len(messages)}")
    print(f"reader_errors = {len(peer)}")


if __name__ == "__main__":
    main()
