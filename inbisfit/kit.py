import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .ibis.tables import Condition

KIT = "ihp-sg13g2"
IOVDD_RANGE = (3.0, 3.6)
TEMPERATURE_RANGE = (-40.0, 125.0)
PROCESSES = ("tt", "ss", "ff")
SWEEP_MARGIN = 1.2
PAD_SUBCIRCUIT = re.compile(r"(?im)^\.subckt\s+(sg13g2_IOPad\w+)")
DIODE_TRANSIT_TIME = re.compile(r"(?im)^(\.model\s+(darea|dperim)\s+d\s*\(.*?\btt\s*=\s*)([0-9.eE+-]+)")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    model_type: str
    enable: bool
    output: bool
    capture_steps: int | None
    line_steps: int
    twin: str | None = None
    capture_maximum_step: float | None = None
    load_steps: int | None = None
    path_steps: int | None = None
    pair_steps: int | None = None
    notes: tuple[str, ...] = ()
    playback_maximum_step: float | None = None

    @property
    def receiver(self):
        return self.model_type in ("Input", "I/O")

    @property
    def short(self):
        return self.name.removeprefix("sg13g2_IOPad").lower()


# The secondary protection's share of the clamp currents with padres open, and the current through its resistor
# with padres grounded, from sweeps of the pad at tt, 3.3 V, 25 C (tests/test_analog.py measures them again).
ANALOG_NOTES = (
    "The padres port is left open in every run, because the circuit that a chip connects to it is not known here. "
    "The secondary protection between pad and padres, a 2 um rppd resistor with two antenna diodes from padres to "
    "iovss and iovdd, then adds its diode current to the clamp currents past the rails. At tt, 3.3 V and 25 C that "
    "is -7.4 uA of the -11.13 mA at -1.2 V and 10.8 uA of the 27.54 mA at 4.5 V.",
    "A circuit that holds padres at a low impedance draws current through the resistor at every pad voltage and "
    "changes the clamp currents past the rails, which these tables do not hold. With padres grounded the pad "
    "current changes by 1.71 mA at 1 V, -2.05 mA at -1.2 V and 7.69 mA at 4.5 V at tt, 3.3 V and 25 C, with "
    "currents taken positive into the pad.",
)

# Windows are counts of 10 ps print steps after the start of the waveform tables, set at ss, 3.0 V, 125 C, where
# the pad moves longest. A capture ends where the pad has settled into the 50 ohm fixtures, 2 to 3.4 ns after its
# last movement. The open line and the playback loads hold the staircase of the open line. The captures of the 4 mA
# pads take a maximum step of 5 ps, because their swing into the fixtures is 0.3 V at max and a 10 ps step puts the
# foot of Out4mA's edges 0.18% of that off. InOut16mA's playback takes a maximum step of 12 ps, because with the
# playback's 15 ps, and with 10 ps, its falling edge into the open line at max stops with "timestep too small" at the
# iovdd source while the pad settles, 17.6 ns after the stimulus.
# The capacitive loads of the kit bench hold the pad's threshold crossing into the largest load of the kit's Liberty
# table at min, with half of that again as a margin. The path into the In pad holds the latest of the far ends'
# threshold crossings and the In pad's p2c crossing in either path at min, with half of that again as a margin. The
# coupled pair holds the latest far-end differential crossing of either pair at min, with half of that again.
# The analog pad's playback load, the line driven through 50 ohm into its open end, stops moving 3.19 ns after the
# start of the tables at min, and its window holds that with half of that again as a margin.
# An output-only pad names as its twin the 3-state pad with its output stage, whose disabled sweep is the direct
# reference of its clamps.
CELLS = {
    cell.name: cell
    for cell in (
        Cell("sg13g2_IOPadOut4mA", "Output", False, True, 500, 10000, "sg13g2_IOPadTriOut4mA", 5e-12, 1400, 8400,
             430),
        Cell("sg13g2_IOPadOut16mA", "Output", False, True, 700, 2000, "sg13g2_IOPadTriOut16mA", load_steps=800,
             path_steps=2700),
        Cell("sg13g2_IOPadOut30mA", "Output", False, True, 1000, 2000, "sg13g2_IOPadTriOut30mA", load_steps=1000,
             path_steps=1700, pair_steps=530),
        Cell("sg13g2_IOPadTriOut4mA", "3-state", True, True, 600, 10000, None, 5e-12, 1400, 8400),
        Cell("sg13g2_IOPadTriOut16mA", "3-state", True, True, 700, 2000, load_steps=700, path_steps=2700),
        Cell("sg13g2_IOPadTriOut30mA", "3-state", True, True, 1000, 2000, load_steps=1000, path_steps=1700),
        Cell("sg13g2_IOPadInOut4mA", "I/O", True, True, 600, 10000, None, 5e-12, 1400, 8400),
        Cell("sg13g2_IOPadInOut16mA", "I/O", True, True, 700, 2000, load_steps=800, path_steps=2700,
             playback_maximum_step=12e-12),
        Cell("sg13g2_IOPadInOut30mA", "I/O", True, True, 1000, 2000, load_steps=700, path_steps=1700),
        Cell("sg13g2_IOPadIn", "Input", False, False, None, 2000),
        Cell("sg13g2_IOPadAnalog", "Terminator", False, False, None, 480, notes=ANALOG_NOTES),
    )
}

# The supply pads carry no buffer. Each is a POWER or GND pin of a component on the net that it names.
SUPPLY_PADS = {
    "sg13g2_IOPadIOVdd": ("iovdd", "POWER"),
    "sg13g2_IOPadIOVss": ("iovss", "GND"),
    "sg13g2_IOPadVdd": ("vdd", "POWER"),
    "sg13g2_IOPadVss": ("vss", "GND"),
}

COLUMN_CONDITIONS = {
    "typ": ("tt", 3.3, 25.0),
    "min": ("ss", 3.0, 125.0),
    "max": ("ff", 3.6, -40.0),
}


def core_supply(iovdd):
    """The core supply that follows iovdd along the kit's three Liberty conditions."""
    return round(1.08 + 0.4 * (iovdd - 3.0), 6)


def condition(process, iovdd, temperature, clip=False):
    if process not in PROCESSES:
        raise KitError(f"process corner {process} is not one of {', '.join(PROCESSES)}")
    low, high = IOVDD_RANGE
    cold, hot = TEMPERATURE_RANGE
    if not clip and not (low - 1e-9 <= iovdd <= high + 1e-9 and cold - 1e-9 <= temperature <= hot + 1e-9):
        raise KitError(
            f"condition {process} {iovdd} V {temperature} C is outside the fit domain "
            f"(iovdd {low} to {high} V, temperature {cold:g} to {hot:g} C)"
        )
    iovdd = min(max(iovdd, low), high)
    temperature = min(max(temperature, cold), hot)
    return Condition(process, iovdd, core_supply(iovdd), temperature)


def column_conditions():
    return {column: condition(*values) for column, values in COLUMN_CONDITIONS.items()}


def twin(cell):
    """The disabled tri-state pad with the same output stage as an output-only pad."""
    if cell.twin is None:
        raise KitError(f"{cell.name} has no disabled twin")
    return CELLS[cell.twin]


def cell(name):
    if name in CELLS:
        return CELLS[name]
    for known in CELLS.values():
        if name.lower() in (known.name.lower(), known.short):
            return known
    raise KitError(f"unknown cell {name}: the sg13g2_io cells modelled here are {', '.join(CELLS)}")


class Kit:
    """The ihp-sg13g2 kit under $PDK_ROOT, with PDK set to it whatever the machine default is."""

    def __init__(self, root=None, name=KIT):
        if name != KIT:
            raise KitError(f"kit {name} is not supported: inbisfit models the sg13g2_io pads of {KIT}")
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} not found under PDK_ROOT={root}")
        os.environ["PDK_ROOT"] = str(Path(root))
        os.environ["PDK"] = name
        self.models = self.root / "libs.tech/ngspice/models"
        self.spiceinit = self.root / "libs.tech/ngspice/.spiceinit"
        self.netlist = self.root / "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
        self.document = self.root / "libs.ref/sg13g2_io/doc/DriveStrengthSim.html"
        self.liberty = self.root / "libs.ref/sg13g2_io/lib"
        self.verilog = self.root / "libs.ref/sg13g2_io/verilog/sg13g2_io.v"
        for path in (self.models / "diodes.lib", self.models / "cornerMOShv.lib", self.spiceinit, self.netlist):
            if not path.is_file():
                raise KitError(f"the kit file {path} is missing")

    def version(self):
        """The kit's release as its change log heads it, and the digest of the pad netlist."""
        changelog = self.root / "CHANGELOG.md"
        match = re.search(r"^## (.+)$", changelog.read_text(), re.M) if changelog.is_file() else None
        if not match:
            raise KitError(f"the release of {self.root} could not be read from its CHANGELOG.md")
        digest = hashlib.sha256(self.netlist.read_bytes()).hexdigest()[:12]
        return f"{KIT} {match.group(1).strip()}, sg13g2_io.spi sha256 {digest}"

    def pad_cells(self):
        """The names of the pad cells that the kit's netlist defines, supply pads included."""
        return sorted(set(PAD_SUBCIRCUIT.findall(self.netlist.read_text())))

    def osdi_files(self):
        files = []
        for line in self.spiceinit.read_text().splitlines():
            match = re.match(r"\s*osdi\s+'?([^']+)'?", line)
            if match:
                word = match.group(1).replace("$PDK_ROOT", str(self.root.parent)).replace("$PDK", self.root.name)
                path = Path(os.path.expandvars(word))
                if not path.is_file():
                    raise KitError(f"the OSDI file {path} named in {self.spiceinit} is missing")
                files.append(path)
        if not files:
            raise KitError(f"{self.spiceinit} loads no OSDI model")
        return files

    def corner_lines(self, process):
        return [
            f".lib {self.models / 'cornerMOSlv.lib'} mos_{process}",
            f".lib {self.models / 'cornerMOShv.lib'} mos_{process}",
            f".lib {self.models / 'cornerRES.lib'} res_typ",
            f".lib {self.models / 'cornerDIO.lib'} dio_{process}",
        ]

    def transit_time(self):
        """The kit's own transit time of darea, in seconds."""
        found = {match.group(2).lower(): float(match.group(3))
                 for match in DIODE_TRANSIT_TIME.finditer((self.models / "diodes.lib").read_text())}
        if "darea" not in found:
            raise KitError(f"the transit time of darea could not be read from {self.models / 'diodes.lib'}")
        return found["darea"]

    def diode_copy(self, folder, transit_time=0.0):
        """Write the kit's diodes.lib with the transit time of darea and dperim set to transit_time, and return
        its path.

        ngspice-45 cannot finish a pad transient with the kit's 0.7 us, so every run takes the copy with 0 and
        only the diode study asks for other values. Include the copy ahead of the corner libraries, where
        ngspice keeps the first definition.
        """
        value = f"{transit_time:g}"
        text = (self.models / "diodes.lib").read_text()
        changed, count = DIODE_TRANSIT_TIME.subn(rf"\g<1>{value}", text)
        if count != 2:
            raise KitError(f"expected the transit time of darea and dperim in {self.models / 'diodes.lib'}, found {count}")
        path = Path(folder) / f"diodes_tt{value}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.is_file() or path.read_text() != changed:
            path.write_text(changed)
        return path


def ports(netlist, name, depth=0):
    """The ports of a cell in the order of its .subckt line, found in the netlist or the files it includes."""
    netlist = Path(netlist)
    text = netlist.read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.I | re.M)
    if match:
        return match.group(1).split()
    if depth < 4:
        for word in re.findall(r"^\.include\s+(\"[^\"]+\"|'[^']+'|\S+)", text, re.I | re.M):
            path = Path(word.strip("\"'"))
            path = path if path.is_absolute() else netlist.parent / path
            if path.is_file():
                try:
                    return ports(path, name, depth + 1)
                except KitError:
                    continue
    raise KitError(f"{netlist} has no .subckt {name}")
