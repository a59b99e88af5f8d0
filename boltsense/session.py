# ---------------------------------------------------------------------------
# session.py  ngspice kept in memory through libngspice
# ---------------------------------------------------------------------------
import _ctypes
import ctypes
import ctypes.util
import os
import re

import numpy as np


class SimulationError(Exception):
    pass


# libngspice ignores SPICE_USERINIT_DIR and reads .spiceinit only from the
# current folder, so the start-up settings are sent as commands after
# ngSpice_Init. ngSpice_nospiceinit crashes ngspice 45, so it is not used.
STARTUP = (
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
)

ERROR_LINE = re.compile(r"error|aborted|no such command|timestep too small", re.IGNORECASE)

VF_COMPLEX = 2


# ---------------------------------------------------------------------------
# Binding
# ---------------------------------------------------------------------------

SendChar        = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat        = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name",     ctypes.c_char_p),
        ("v_type",     ctypes.c_int),
        ("v_flags",    ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length",   ctypes.c_int),
    ]


def library_path():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not path:
        raise SimulationError("libngspice not found (set NGSPICE_LIBRARY)")
    return path


def bind(path):
    library = ctypes.CDLL(path)
    library.ngSpice_Init.argtypes = [SendChar, SendStat, ControlledExit, ctypes.c_void_p,
                                     ctypes.c_void_p, BGThreadRunning, ctypes.c_void_p]
    library.ngSpice_Init.restype = ctypes.c_int
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.restype = ctypes.c_int
    library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    library.ngSpice_Circ.restype = ctypes.c_int
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
    library.ngSpice_running.argtypes = []
    library.ngSpice_running.restype = ctypes.c_bool
    return library


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

# The library keeps one simulator per process, and after ngspice asks to be
# detached it refuses every later circuit. A session therefore owns the
# library from open to close and unloads it on close, so the next session
# starts from a fresh simulator.
_open_session = None


class Session:

    def __init__(self, log_path, startup=STARTUP):
        global _open_session
        if _open_session is not None:
            raise SimulationError("another ngspice session is open in this process")

        library = bind(library_path())
        self.printed = []
        self.errors = []
        self.exit_status = None
        self.running = False
        self._loaded = False
        self._log = open(log_path, "a", buffering=1, encoding="utf-8")
        self._callbacks = (
            SendChar(self._on_print),
            SendStat(self._on_status),
            ControlledExit(self._on_exit),
            BGThreadRunning(self._on_thread),
        )
        self._library = library
        _open_session = self

        # initialise and send start-up settings
        send_char, send_stat, controlled_exit, thread_running = self._callbacks
        try:
            status = library.ngSpice_Init(send_char, send_stat, controlled_exit, None, None,
                                          thread_running, None)
            if status != 0:
                raise SimulationError(f"ngSpice_Init returned {status}")
            for text in startup:
                self.command(text)
        except BaseException:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    # callbacks
    def _on_print(self, text, ident, user):
        line = text.decode("utf-8", "replace")
        self._log.write(line + "\n")
        stream, _, message = line.partition(" ")
        self.printed.append(message)

        # error lines
        if (stream == "stderr" and ERROR_LINE.search(message)
                or message.startswith("Error") or message.endswith("failed!")
                or "failed to load" in message):
            self.errors.append(message)
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, immediate, quitting, ident, user):
        self.exit_status = status
        self._log.write(f"ngspice asked to be detached, status {status}\n")
        return 0

    def _on_thread(self, running, ident, user):
        self.running = bool(running)
        return 0

    # commands
    def _check_usable(self):
        if self._library is None:
            raise SimulationError("session is closed")
        if self.exit_status is not None:
            raise SimulationError(f"ngspice has exited (status {self.exit_status}); "
                                  "open a new session")

    def _raise_on_errors(self, what, first_error):
        new_errors = self.errors[first_error:]
        if self.exit_status is not None:
            raise SimulationError(f"{what}: ngspice exited (status {self.exit_status}): "
                                  + " | ".join(new_errors))
        if new_errors:
            raise SimulationError(f"{what}: " + " | ".join(new_errors))
        if self._library.ngSpice_running() or self.running:
            raise SimulationError(f"{what}: background thread still running")

    def load(self, deck_text):
        self._check_usable()

        # Remove the previous circuit first: a deck that fails to parse
        # leaves the old circuit current, and the next run would simulate it.
        if self._loaded:
            self.command("remcirc")
            self._loaded = False

        lines = deck_text.splitlines()
        if not lines:
            raise SimulationError("load: empty deck")
        # send deck
        cards = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self._log.write(f"> load {lines[0]}\n")
        self.printed = []
        first_error = len(self.errors)
        status = self._library.ngSpice_Circ(cards)
        self._raise_on_errors("load", first_error)
        if status != 0:
            raise SimulationError(f"load: ngSpice_Circ returned {status}")
        self._loaded = True

    def command(self, text):
        self._check_usable()
        self._log.write(f"> {text}\n")
        self.printed = []
        first_error = len(self.errors)
        status = self._library.ngSpice_Command(text.encode())
        self._raise_on_errors(text, first_error)
        if status != 0:
            raise SimulationError(f"{text}: ngSpice_Command returned {status}")
        return self.printed

    # results
    def vector(self, name):
        self._check_usable()
        pointer = self._library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"no vector {name}")
        info = pointer.contents
        if info.v_length < 1:
            raise SimulationError(f"vector {name} is empty")

        # copy out of ngspice memory
        if info.v_flags & VF_COMPLEX:
            pairs = np.ctypeslib.as_array(info.v_compdata, shape=(2 * info.v_length,))
            return pairs.view(np.complex128).copy()
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def value(self, name, at_time):
        time = self.vector("time")
        signal = self.vector(name)
        if np.iscomplexobj(signal) or len(signal) != len(time):
            raise SimulationError(f"vector {name} is not a transient signal")
        if not time[0] <= at_time <= time[-1]:
            raise SimulationError(f"{at_time} s lies outside {time[0]}..{time[-1]} s")
        return float(np.interp(at_time, time, signal))

    def close(self):
        global _open_session
        if self._library is None:
            return
        handle = self._library._handle
        self._library = None
        _ctypes.dlclose(handle)
        _open_session = None
        self._log.close()
