"""ngspice sessions through libngspice, one per work unit, and the pool that runs units."""

import ctypes
import ctypes.util
import json
import os
import re
import resource
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from multiprocessing import get_context
from pathlib import Path

import numpy as np
from threadpoolctl import threadpool_limits

# ngspice lines that end a run; its warnings are logged and left alone
FAILURES = re.compile(r"(^|\s)error\b|aborted|timestep too small|singular matrix|no such vector|"
                      r"could not find|unknown (subckt|model|parameter)|undefined", re.I)


class SpiceError(Exception):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def fill(template, fields):
    """Fills {NAME} fields of a deck template; an unknown or unused field is an error."""
    names = set(re.findall(r"\{([A-Z_]+)\}", template))
    if names != set(fields):
        raise SpiceError(f"deck fields {sorted(names)} do not match {sorted(fields)}")
    return re.sub(r"\{([A-Z_]+)\}", lambda match: str(fields[match.group(1)]), template)


def library_path():
    found = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError("libngspice is not installed (set NGSPICE_LIBRARY to its path)")
    return found


class Session:
    """One ngspice instance. Only one may exist in a process, because libngspice keeps global state."""

    _open = False

    def __init__(self, log):
        if Session._open:
            raise SpiceError("a process may hold one ngspice session only")
        Session._open = True
        self.log = open(log, "w")
        self.lines = []
        self.exited = None
        self.loads = 0
        self.transients = 0
        self.retried = 0
        self.library = ctypes.CDLL(library_path())
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]

        # callbacks must outlive the session
        self._print = _PRINT(self._printed)
        self._exit = _EXIT(self._exited)
        self.library.ngSpice_Init(self._print, None, self._exit, None, None, None, None)
        self.command("set num_threads=1")

    def _printed(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exited(self, status, immediate, quitting, ident, user):
        self.exited = status
        return status

    def command(self, text):
        self.lines = []
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        failures = [line for line in self.lines if line.startswith("stderr") and FAILURES.search(line)]
        if status or failures or self.exited is not None:
            raise SpiceError(f"ngspice failed on '{text}': " + "; ".join(failures or self.lines[-3:] or ["no output"]))
        return self.lines

    def source(self, deck):
        """Loads a deck. Each .lib statement in it is one load of the device models."""
        text = Path(deck).read_text()
        self.command(f"source {deck}")
        self.loads += len(re.findall(r"^\s*\.lib\s", text, re.M | re.I))

    def alter(self, parameters):
        """Sets deck parameters, which ngspice applies only when it rebuilds the circuit at a reset."""
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:.9g}")
        self.command("reset")

    def alter_devices(self, values):
        """Sets device values in place with no reset, such as a capacitor's value or a source's
        `@name[pwl]` vector. A reset puts back what the deck's parameters give."""
        for device, value in values.items():
            self.command(f"alter {device} = {value}")

    def tran(self, step, stop):
        self.transients += 1
        self.command(f"tran {step:.6g} {stop:.9g} 0 {step:.6g}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"ngspice has no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def complex_vector(self, name):
        """A vector of an AC run, whose values ngspice keeps as pairs of real and imaginary parts."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.complex or info.contents.length <= 0:
            raise SpiceError(f"ngspice has no complex vector {name}")
        pairs = ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double))
        values = np.ctypeslib.as_array(pairs, shape=(info.contents.length, 2)).copy()
        return values[:, 0] + 1j * values[:, 1]

    def clear(self):
        self.command("destroy all")

    def close(self):
        self.log.close()


def run_session(folder, name, deck, text, work):
    """Writes the deck to the unit's folder, loads it in one session and returns work(session)'s
    points with the session's counts and CPU time, which folder/result.json also keeps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck
    path.write_text(text)
    started = resource.getrusage(resource.RUSAGE_SELF)
    wall = time.time()
    session = Session(folder / "ngspice.log")
    try:
        session.source(path)
        points = work(session)
    finally:
        session.close()
    used = resource.getrusage(resource.RUSAGE_SELF)
    summary = {"unit": name, "points": points, "transients": session.transients, "loads": session.loads,
               "retried": session.retried,
               "cpu_seconds": used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime,
               "wall_seconds": time.time() - wall}
    (folder / "result.json").write_text(json.dumps(summary))
    return summary


def one_thread():
    """Pins numpy's and scipy's BLAS to one thread in this process, the pool's workers included. The
    solves are small, and OpenBLAS spreading them over the cores costs far more CPU than it saves, most
    of all while other workers share them, so the pool gives the parallelism instead. Both libraries
    are loaded first, because the pin reaches only those already loaded."""
    import scipy.linalg  # noqa: F401
    threadpool_limits(limits=1, user_api="blas")


def cores_allowed():
    """Cores that this process may run on, which a CPU mask can make fewer than the machine's."""
    return len(os.sched_getaffinity(0))


def run_units(work, units, cores=None, out=None):
    """Runs work(unit) for every unit, each in a fresh process, as many at once as there are cores.

    With out, a line of progress is printed for each unit as it ends."""
    cores = cores or cores_allowed()
    started = time.time()
    context = get_context("spawn")
    results = [None] * len(units)
    with ProcessPoolExecutor(max_workers=cores, mp_context=context, max_tasks_per_child=1,
                             initializer=one_thread) as pool:
        futures = {pool.submit(work, unit): index for index, unit in enumerate(units)}
        try:
            for done, future in enumerate(as_completed(futures), start=1):
                result = future.result()
                results[futures[future]] = result
                if out is not None:
                    out(progress_line(done, len(units), result, time.time() - started))
        except BaseException:
            # units not yet started are dropped; running ones end before the error is raised
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results, time.time() - started


def progress_line(done, count, result, wall):
    """One unit's end, as run_session reports it."""
    if not isinstance(result, dict) or "unit" not in result:
        return f"[{done}/{count}] unit ended, {wall:.0f} s wall"
    return (f"[{done}/{count}] {result['unit']}: {result['transients']} transients in "
            f"{result['cpu_seconds']:.1f} CPU s, {wall:.0f} s wall")
