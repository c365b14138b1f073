from dataclasses import dataclass, field

import numpy as np

COLUMNS = ("typ", "min", "max")


@dataclass(frozen=True)
class Condition:
    process: str
    iovdd: float
    vdd: float
    temperature: float

    def label(self):
        return f"{self.process} {self.iovdd:.3g} V {self.temperature:.4g} C"


@dataclass
class IVTable:
    """Current in A, positive into the pad, against voltage in V.

    The voltage is the pad voltage for [Pulldown] and [GND Clamp], and Vcc minus the pad voltage for
    [Pullup] and [POWER Clamp], as IBIS defines them.
    """

    voltage: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.voltage = np.asarray(self.voltage, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        if self.voltage.shape != self.current.shape or self.voltage.ndim != 1 or self.voltage.size < 2:
            raise ValueError("an I-V table needs two equal one-dimensional arrays of at least two points")
        if np.any(np.diff(self.voltage) <= 0):
            raise ValueError("the voltage of an I-V table must rise strictly")

    def at(self, voltage):
        return np.interp(voltage, self.voltage, self.current)


@dataclass
class Waveform:
    """Pad voltage in V against time in s from the common table start, into R_fixture to V_fixture."""

    time: np.ndarray
    voltage: np.ndarray
    r_fixture: float
    v_fixture: float

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.voltage = np.asarray(self.voltage, dtype=float)
        if self.time.shape != self.voltage.shape or self.time.ndim != 1 or self.time.size < 2:
            raise ValueError("a waveform needs two equal one-dimensional arrays of at least two points")
        if np.any(np.diff(self.time) <= 0):
            raise ValueError("the time of a waveform must rise strictly")


@dataclass
class Ramp:
    """The 20 to 80% rate of one edge as IBIS writes it, dv in V over dt in s, into r_load."""

    dv: float
    dt: float
    r_load: float = 50.0


@dataclass
class Column:
    """Everything measured at the condition of one IBIS column."""

    condition: Condition
    pulldown: IVTable | None = None
    pullup: IVTable | None = None
    gnd_clamp: IVTable | None = None
    power_clamp: IVTable | None = None
    rising: list[Waveform] = field(default_factory=list)
    falling: list[Waveform] = field(default_factory=list)
    ramp_rise: Ramp | None = None
    ramp_fall: Ramp | None = None
    c_comp: float | None = None
    c_comp_states: dict = field(default_factory=dict)
    vinl: float | None = None
    vinh: float | None = None


@dataclass
class ModelData:
    """One buffer with its typ, min and max columns, ready for the writer."""

    cell: str
    model_type: str
    columns: dict[str, Column]
    pins: list[tuple[str, str, str]]
    source: str
    notes: list[str] = field(default_factory=list)
    file_rev: str = "1.0"
    date: str = ""
    manufacturer: str = "IHP (sg13g2_io, open source kit)"
    stem: str = ""
    disclaimer: str = ""

    @property
    def name(self):
        return self.cell.lower()

    @property
    def file_name(self):
        return (self.stem or self.name) + ".ibs"


@dataclass
class ComponentPin:
    """One row of [Pin]: the pin, its signal, its model or POWER, GND or NC, and R_pin, L_pin and C_pin as the
    pin table gives them."""

    name: str
    signal: str
    model: str
    values: tuple[str, str, str]


@dataclass
class ComponentPair:
    """One row of [Diff Pin]: the non-inverting pin, the inverting pin, vdiff and tdelay_typ, tdelay_min and
    tdelay_max, each as it is written."""

    pin: str
    inv_pin: str
    vdiff: str
    delays: tuple[str, str, str]


@dataclass
class Component:
    """A chip's pad ring, ready for the writer. package gives R_pkg, L_pkg and C_pkg as (typ, min, max), mapping
    the bus labels of each pin in the order of [Pin Mapping], pairs the rows of [Diff Pin], and models the lines of
    each [Model] as a model file holds them."""

    name: str
    manufacturer: str
    file_name: str
    source: str
    pins: list[ComponentPin]
    package: dict[str, tuple[float, float, float]]
    mapping: list[tuple[str, tuple[str, ...]]]
    models: list[list[str]]
    notes: list[str] = field(default_factory=list)
    file_rev: str = "1.0"
    date: str = ""
    disclaimer: str = ""
    pairs: list[ComponentPair] = field(default_factory=list)
