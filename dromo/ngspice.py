"""One ngspice process, held through its shared library, for benches that run many analyses on one deck.

The models are read once; each analysis after the first changes parameters with alterparam and
reset. Every line that ngspice prints is kept, and a line that reports an error fails the call.
"""

import ctypes
import ctypes.util
import os

import numpy

LIBRARY_PATHS = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0")
ERROR_MARKS = ("error", "fatal", "singular matrix", "timestep too small", "cannot compute", "undefined")


def errors(printed, allowed=()):
    """The printed lines that carry an error mark, less those that carry an allowed one."""
    return [line for line in printed if any(mark in line.lower() for mark in ERROR_MARKS)
            and not any(mark in line.lower() for mark in allowed)]


class SpiceError(RuntimeError):
    """ngspice reported an error, stopped, or lacks a vector that was asked for."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    for path in LIBRARY_PATHS:
        if os.path.exists(path):
            return path
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError("libngspice is not installed")
    return found


class Session:
    """ngspice's shared library with one circuit loaded; log receives every line that it prints."""

    _loaded = None

    def __init__(self, deck_path, log_path=None):
        if Session._loaded is not None:
            raise SpiceError("one ngspice library a process: a second session would share its state")
        self.lib = ctypes.CDLL(library_path())
        self.lines = []
        self.exited = None
        self.log = open(log_path, "w") if log_path else None
        # The callbacks must outlive the library's use of them.
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *_: 0), _EXIT(self._on_exit),
                           _SEND_DATA(lambda *_: 0), _INIT_DATA(lambda *_: 0), _BG_RUNNING(lambda *_: 0))
        self.lib.ngSpice_Init(*self._callbacks, None)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        Session._loaded = self
        self.command(f"source {deck_path}")

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text, allowed=()):
        """Run one ngspice command; an error line among what it prints fails the call, unless it
        carries one of the allowed marks."""
        start = len(self.lines)
        if self.exited is not None:
            raise SpiceError(f"ngspice has stopped (status {self.exited})")
        status = self.lib.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        bad = errors(printed, allowed)
        if status != 0 or bad or self.exited is not None:
            raise SpiceError(f"{text!r} failed: " + " | ".join(bad or printed[-3:] or ["no output"]))
        return printed

    def vector(self, name):
        """A real vector of the current plot as a numpy array."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"no vector {name}")
        return numpy.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def complex_vector(self, name):
        """A complex vector of the current plot, as of an ac analysis, as a numpy array."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.complex or info.contents.length <= 0:
            raise SpiceError(f"no complex vector {name}")
        pointer = ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double))
        raw = numpy.ctypeslib.as_array(pointer, shape=(2 * info.contents.length,)).copy()
        return raw[0::2] + 1j * raw[1::2]

    def close(self):
        if self.log:
            self.log.close()
            self.log = None
