"""One ngspice kept loaded in this process through its shared library, so that a search steps its transients
without loading the models again each time.

ngspice's shared library holds one simulator a process; a pool worker opens it once and each job sources its own
circuit. Every command's printed output is read, and a line that names an error fails the command, as
spice.run_ngspice does for a batch run.
"""
import ctypes
import re
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_short, c_void_p
from pathlib import Path

import numpy as np

from brenka.char import setup
from brenka.char.spice import CharError

LIBRARY = "libngspice.so.0"
PROBLEM = re.compile(r"\berror\b|aborted|singular|timestep too small", re.I)

_SendChar = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_SendStat = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_ControlledExit = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
_BGThreadRunning = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)


class _VectorInfo(Structure):
    _fields_ = [("v_name", c_char_p), ("v_type", c_int), ("v_flags", c_short), ("v_realdata", POINTER(c_double)),
                ("v_compdata", c_void_p), ("v_length", c_int)]


class _Simulator:
    """The process's one shared ngspice, with the text it printed since the last command."""

    def __init__(self):
        try:
            self.library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise CharError(f"ngspice's shared library {LIBRARY} cannot be loaded: {error}") from None
        self.printed = []
        self.exited = []
        self.current = None         # the circuit that ngspice simulates now
        # ctypes keeps no reference to a callback, so the simulator holds them for the life of the process
        self._callbacks = (_SendChar(self._print), _SendStat(lambda text, ident, user: 0),
                           _ControlledExit(self._exit), _BGThreadRunning(lambda running, ident, user: 0))
        self.library.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, c_void_p, c_void_p,
                                              _BGThreadRunning, c_void_p]
        self.library.ngSpice_Command.argtypes = [c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [c_char_p]
        self.library.ngGet_Vec_Info.restype = POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = c_char_p
        self.library.ngSpice_AllVecs.argtypes = [c_char_p]
        self.library.ngSpice_AllVecs.restype = POINTER(c_char_p)
        send_char, send_stat, controlled_exit, running = self._callbacks
        if self.library.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, running, None) != 0:
            raise CharError("ngspice's shared library did not start")
        self.command("set num_threads=1")
        for line in setup.spiceinit().splitlines():
            if line.startswith("osdi "):
                self.command(line)

    def _print(self, text, ident, user):
        self.printed.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited.append(status)
        return 0

    def command(self, text):
        """Run one command; its printed output, which fails the command where a line names an error."""
        self.printed.clear()
        self.library.ngSpice_Command(text.encode())
        printed = list(self.printed)
        if self.exited:
            raise CharError(f"ngspice exited with status {self.exited[-1]} at: {text[:80]}")
        problems = [line for line in printed if PROBLEM.search(line)]
        if problems:
            raise CharError(f"ngspice failed at {text[:80]!r}: {problems[0].strip()}")
        return printed

    def vector(self, name):
        found = self.library.ngGet_Vec_Info(name.encode())
        if not found or not found.contents.v_realdata or found.contents.v_length < 1:
            raise CharError(f"ngspice has no real vector {name}")
        info = found.contents
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def names(self):
        """Names of every vector of the current plot."""
        plot = self.library.ngSpice_CurPlot()
        listed = self.library.ngSpice_AllVecs(plot)
        found = []
        k = 0
        while listed and listed[k]:
            found.append(listed[k].decode())
            k += 1
        return found


def holds(data, condition):
    """Whether the last value of a (vector, 'gt' or 'lt', value) condition's vector in data meets it."""
    vector, relation, value = condition
    last = data[vector][-1]
    return last > value if relation == "gt" else last < value


_SIMULATOR = None


def simulator():
    global _SIMULATOR
    if _SIMULATOR is None:
        _SIMULATOR = _Simulator()
    return _SIMULATOR


class Circuit:
    """A deck sourced into the process's ngspice, whose PWL sources are altered between transients."""

    def __init__(self, folder, text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / "circuit.sp"
        path.write_text(text)
        self.ngspice = simulator()
        self.title = text.splitlines()[0].strip()
        self.ngspice.command(f"source {path}")
        self.ngspice.current = self
        self.transients = 0
        self.saved = []

    def select(self):
        """Makes this circuit the current one of the several that a process may hold."""
        if self.ngspice.current is self:
            return
        listed = self.ngspice.command("setcirc")
        for line in listed:
            found = re.match(r"^(?:stdout\s+)?(?:Current\s+)?(\d+)\s+(.*)$", line.strip())
            if found and found.group(2).strip().lower() == self.title.lower():
                self.ngspice.command(f"setcirc {found.group(1)}")
                self.ngspice.current = self
                return
        raise CharError(f"ngspice holds no circuit titled {self.title!r}")

    def settled_nodes(self, sources, tmax, stops, quiet, still):
        """Voltage of every circuit node at the end of one transient, for a nodeset of the state it leaves. Every
        node must have moved less than still (V) over the last quiet (s) of the run; the run is tried with each stop
        (s) of stops in turn, and fails where nodes still move at the last."""
        self.select()
        self._alter(sources)
        self.ngspice.command("delete all")
        for stop in stops:
            self.ngspice.command(f"tran {tmax:.6e} {stop:.6e} 0 {tmax:.6e}")
            self.transients += 1
            time = self.ngspice.vector("time")
            found, moving = {}, []
            for name in self.ngspice.names():
                if name == "time" or "#" in name:
                    continue
                values = self.ngspice.vector(name)
                found[name] = float(values[-1])
                if abs(values[-1] - np.interp(time[-1] - quiet, time, values)) > still:
                    moving.append(name)
            self.ngspice.command("destroy all")
            if not found:
                raise CharError(f"a transient in {self.folder} left no node voltages")
            if not moving:
                return found
        raise CharError(f"a priming run in {self.folder} ends with nodes still moving after {stops[-1] * 1e9:.4g} ns: "
                        f"{', '.join(moving[:5])}")

    def save(self, vectors):
        """Keeps these vectors besides the node voltages and source currents in every later run."""
        self.saved = list(vectors)

    def alter(self, device, value):
        self.select()
        self.ngspice.command(f"alter {device} = {value:.9e}")

    def _alter(self, sources):
        for source, points in sources.items():
            values = " ".join(f"{value:.9e}" for point in points for value in point)
            self.ngspice.command(f"alter @{source}[pwl] = [ {values} ]")

    def transient(self, sources, tmax, stop, names, until=(), otherwise=()):
        """One transient from the operating point: sources maps a PWL source to its points (s, V), until holds
        (vector, 'gt' or 'lt', value) conditions that end the run together once all hold, and otherwise a second
        such set that ends it as well. The named vectors."""
        self.select()
        self._alter(sources)
        # delete clears the saves with the stops
        self.ngspice.command("delete all")
        if self.saved:
            self.ngspice.command("save all " + " ".join(self.saved))
        for conditions in (until, otherwise):
            if conditions:
                self.ngspice.command("stop " + " ".join(f"when {vector} {relation} {value:.9g}"
                                                        for vector, relation, value in conditions))
        printed = self.ngspice.command(f"tran {tmax:.6e} {stop:.6e} 0 {tmax:.6e}")
        # A stop whose conditions first held at the last point of the run before leaves a pause pending, which
        # interrupts this run at once; it resumes until its own conditions hold or it reaches its end.
        for _ in range(3):
            if not any("simulation interrupted" in line for line in printed):
                break
            if any(conditions and all(holds({condition[0]: self.ngspice.vector(condition[0])}, condition)
                                      for condition in conditions)
                   for conditions in (until, otherwise)):
                break
            printed = self.ngspice.command("resume")
        self.transients += 1
        found = {"time": self.ngspice.vector("time")}
        for name in names:
            found[name] = self.ngspice.vector(name)
        self.ngspice.command("destroy all")
        if len(found["time"]) < 10 or np.any(np.diff(found["time"]) < 0):
            raise CharError(f"a transient in {self.folder} gave {len(found['time'])} points, or time ran backwards")
        return found

    def close(self):
        """Removes the circuit, so that a worker's next job starts from an empty simulator."""
        self.select()
        self.ngspice.command("remcirc")
        self.ngspice.current = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
