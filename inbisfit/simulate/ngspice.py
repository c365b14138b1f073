import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

FAILURE = re.compile(
    r"error|timestep too small|aborted|singular matrix|gmin stepping failed|source stepping failed"
    r"|no convergence|iteration limit|fatal|not found|unknown|no such|can't find|could not find|not a valid",
    re.I,
)
# Lines that carry a failure word but report nothing wrong.
BENIGN = re.compile(r"redefinition of \.subckt|^\s*warning: m=xx on \.subckt", re.I)
# ngspice falls back to a transient operating point when gmin and source stepping have failed.
# Its result is no DC solution, so it voids the run whatever else was printed.
TRANSIENT_OPERATING_POINT = re.compile(r"transient op started", re.I)


class NgspiceError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_instance = None


def library_path():
    named = os.environ.get("INBISFIT_LIBNGSPICE")
    if named:
        if not Path(named).is_file():
            raise NgspiceError(f"libngspice not found at INBISFIT_LIBNGSPICE={named}")
        return named
    for folder in ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu"):
        for name in ("libngspice.so", "libngspice.so.0"):
            if (Path(folder) / name).is_file():
                return str(Path(folder) / name)
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise NgspiceError("libngspice not found: install ngspice's shared library or set INBISFIT_LIBNGSPICE")
    return found


class Ngspice:
    """One libngspice instance, working in its own run folder.

    The shared library keeps global state, so a process holds at most one instance; workers are processes.
    """

    def __init__(self, folder, spiceinit):
        global _instance
        if _instance is not None:
            raise NgspiceError("this process already holds an ngspice instance")
        spiceinit = Path(spiceinit)
        if not spiceinit.is_file():
            raise NgspiceError(f"the kit's .spiceinit not found at {spiceinit}")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_bytes(spiceinit.read_bytes())
        self.lines = []
        self.exited = False
        self._callbacks = (
            _PRINT(self._print),
            _STATUS(lambda text, ident, user: 0),
            _EXIT(self._exit),
            _DATA(lambda data, count, ident, user: 0),
            _INIT(lambda data, ident, user: 0),
            _BACKGROUND(lambda running, ident, user: 0),
        )
        library = library_path()
        try:
            self.lib = ctypes.CDLL(library)
            self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
            self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
            self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
            self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
            self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
            self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        except (OSError, AttributeError) as error:
            raise NgspiceError(f"{library} is not a loadable libngspice: {error}") from None
        # ngspice reads .spiceinit from the working folder at initialisation.
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  self._callbacks[3], self._callbacks[4], self._callbacks[5], None)
        finally:
            os.chdir(here)
        _instance = self
        self.init_lines = list(self.lines)
        told = [line for line in self.init_lines if line.startswith("stderr") or FAILURE.search(line)]
        if told:
            raise NgspiceError(f"ngspice failed to read the .spiceinit from {spiceinit}:\n" + "\n".join(told[:20]))
        self.command("set num_threads=1")

    def _print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        self.lines.append(f"> {text}")
        status = self.lib.ngSpice_Command(text.encode())
        said = self.lines[start + 1:]
        if status != 0 or self.exited:
            raise NgspiceError(f"ngspice failed on '{text}':\n" + "\n".join(said[-20:]))
        return said

    def checked(self, text):
        said = self.command(text)
        if any(TRANSIENT_OPERATING_POINT.search(line) for line in said):
            told = [line for line in said if line.startswith("stderr")]
            raise NgspiceError(f"ngspice failed on '{text}' with a transient operating point, which is no "
                               "DC solution:\n" + "\n".join(told[:20]))
        bad = [line for line in said if line.startswith("stderr") and FAILURE.search(line) and not BENIGN.search(line)]
        if bad:
            raise NgspiceError(f"ngspice failed on '{text}':\n" + "\n".join(bad[:20]))
        return said

    def load(self, deck):
        """Load a deck from its text; any error or warning of substance voids it."""
        lines = [line.encode() for line in deck.splitlines()] + [None]
        start = len(self.lines)
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            status = self.lib.ngSpice_Circ((ctypes.c_char_p * len(lines))(*lines))
        finally:
            os.chdir(here)
        said = self.lines[start:]
        bad = [line for line in said if FAILURE.search(line) and not BENIGN.search(line)]
        if status != 0 or bad or self.exited:
            # Report every complaint of the load, since the line that names the cause often lacks a failure word.
            told = [line for line in said if line.startswith("stderr") and not BENIGN.search(line)]
            raise NgspiceError("ngspice could not load the deck:\n" + "\n".join((told or bad)[:20]))
        return said

    def run(self, analysis, names):
        """Run one analysis line and return the named vectors of the plot that it made."""
        before = self.plot()
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            self.checked(analysis)
        finally:
            os.chdir(here)
        if self.plot() == before:
            raise NgspiceError(f"'{analysis}' made no plot")
        return self.vectors(names)

    def plot(self):
        """The name of the current plot, which a run that made no plot leaves unchanged."""
        return self.lib.ngSpice_CurPlot().decode()

    def vectors(self, names):
        plot = self.plot()
        out = {}
        for name in names:
            info = self.lib.ngGet_Vec_Info(f"{plot}.{name}".encode())
            if not info:
                raise NgspiceError(f"the run made no vector {name}")
            vector = info.contents
            if vector.real:
                out[name.lower()] = np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
            else:
                raw = ctypes.cast(vector.complex, ctypes.POINTER(ctypes.c_double))
                pairs = np.ctypeslib.as_array(raw, shape=(2 * vector.length,)).copy()
                out[name.lower()] = pairs[0::2] + 1j * pairs[1::2]
        return out

    def variable(self, name):
        """The value of a shell variable as ngspice prints it."""
        printed = [line for line in self.checked(f"echo ${name}") if line.startswith("stdout")]
        if not printed:
            raise NgspiceError(f"ngspice printed no value for the variable {name}")
        return printed[-1].removeprefix("stdout").strip()

    def version(self):
        said = self.command("version -s")
        text = " ".join(line.split(None, 1)[-1] for line in said if "ngspice" in line.lower())
        match = re.search(r"ngspice-\S+", text)
        if not match:
            raise NgspiceError("ngspice did not print its version")
        return match.group(0)

    def forget(self):
        """Drop the plots of earlier runs, which otherwise pile up in memory."""
        self.command("destroy all")
