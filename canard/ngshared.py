import ctypes
import ctypes.util
import os
import sys
import threading
from pathlib import Path

import numpy as np

from . import CanardError
from .spice import ngspice_errors


class SessionError(CanardError):
    """A command that ngspice refused or that voided the run; lines holds its error lines and
    output all that it printed."""

    def __init__(self, message, lines=(), output=()):
        super().__init__(message)
        self.lines, self.output = list(lines), list(output)


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_UNUSED = ctypes.c_void_p

_library = None
_session = None


def _print(text, ident, user):
    if _session is not None:
        _session.lines.append(text.decode(errors="replace").removeprefix("stdout ").removeprefix("stderr "))
    return 0


def _status(text, ident, user):
    return 0


def _exit(status, unload, quit, ident, user):
    if _session is not None:
        _session.exited = status
    return 0


# the callbacks stay referenced for as long as the library may call them
_CALLBACKS = (_PRINT(_print), _PRINT(_status), _EXIT(_exit))


def _load():
    """The library, started once a process in the current folder, where it reads .spiceinit."""
    global _library
    if _library is None:
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            library = ctypes.CDLL(name)
        except OSError as error:
            raise CanardError(f"ngspice's shared library ({name}) can't be loaded: {error}") from None
        library.ngSpice_Init.argtypes = [_PRINT, _PRINT, _EXIT, _UNUSED, _UNUSED, _UNUSED, ctypes.c_void_p]
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        if library.ngSpice_Init(*_CALLBACKS, None, None, None, None) != 0:
            raise CanardError("ngspice's shared library did not start")
        _library = library
    return _library


class Session:
    """One circuit loaded into ngspice's shared library in this process: commands run one after
    another and vectors are read straight from memory, so a search can choose each analysis from
    the last one's waveforms without parsing the deck again. A sample's mismatch is drawn once,
    when the deck is sourced.

    The library starts in the deck's folder, where it reads the kit's .spiceinit, and keeps
    one circuit a process: a later session removes the earlier one's circuit. Every line ngspice
    prints goes to the log. A command still busy after time_out_s seconds writes the log and ends
    the process with exit code 3, because a running analysis can't be stopped from outside it."""

    def __init__(self, deck, log, time_out_s):
        global _session
        self.deck, self.log, self.time_out_s = Path(deck).resolve(), Path(log), time_out_s
        self.lines, self.exited = [], None
        here = os.getcwd()
        os.chdir(self.deck.parent)
        try:
            earlier = _library is not None
            _load()
            _session = self
            if earlier:
                self.command("remcirc")
            # one thread a run: parallel runs share the cores
            self.command("set num_threads=1")
            self.command(f"source {self.deck.name}")
        finally:
            os.chdir(here)

    def _time_out(self, command):
        self.write_log()
        message = f"ngspice did not finish '{command}' in {self.time_out_s:g} s; see {self.log}"
        with open(self.log, "a") as log:
            log.write(message + "\n")
        print(message, file=sys.stderr, flush=True)
        os._exit(3)

    def _run(self, command):
        watchdog = threading.Timer(self.time_out_s, self._time_out, (command,))
        watchdog.daemon = True
        watchdog.start()
        try:
            return _library.ngSpice_Command(command.encode())
        finally:
            watchdog.cancel()

    def command(self, command):
        """Runs one command. An error line, a refused command or an exit of ngspice raises
        SessionError; the session can go on after a failed analysis."""
        first = len(self.lines)
        code = self._run(command)
        bad = ngspice_errors("\n".join(self.lines[first:]))
        if code != 0 or bad or self.exited is not None:
            causes = list(dict.fromkeys(bad))[:3] or [f"exit {self.exited}" if self.exited is not None else f"code {code}"]
            self.write_log()
            raise SessionError(f"ngspice: '{command}' failed ({'; '.join(causes)}); see {self.log}", bad,
                               self.lines[first:])

    def vector(self, name):
        """A real vector of the current plot as a numpy array (a copy)."""
        found = _library.ngGet_Vec_Info(name.encode())
        if not found or not found.contents.realdata or found.contents.length <= 0:
            self.write_log()
            raise SessionError(f"ngspice has no vector {name} after the last analysis; see {self.log}")
        vector = found.contents
        return np.ctypeslib.as_array(vector.realdata, shape=(vector.length,)).copy()

    def write_log(self):
        self.log.write_text("".join(line if line.endswith("\n") else line + "\n" for line in self.lines))
