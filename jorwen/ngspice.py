"""Shared-library ngspice session."""

import ctypes
import ctypes.util
import math
import os
import re

import numpy as np


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

_TEMP_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
_ERROR_LINE = re.compile(r"error|abort|too small|singular|not converge", re.IGNORECASE)
_PERCENT = re.compile(r"([0-9.]+)%")
_NOTICE_LINE = re.compile(r"stderr (Warning|Note)\b")
_TRANSIENT_OP = re.compile(r"Transient op started")

_library = None


def _load_library():
    global _library
    if _library is None:
        path = os.environ.get("JORWEN_LIBNGSPICE") or ctypes.util.find_library("ngspice")
        if not path:
            raise NgspiceError("libngspice not found")
        library = ctypes.CDLL(path)
        library.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p,
                                         ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        _library = library
    return _library


class Session:
    """One ngspice instance in this process; the library holds a single circuit."""

    def __init__(self, log=None, progress=None):
        self.library = _load_library()
        self.lines = []
        self.log = log
        self.progress = progress
        self.reported = -1
        self.exited = False
        self._send_char = _SEND_CHAR(self._on_char)
        self._send_stat = _SEND_STAT(self._on_stat)
        self._exit = _EXIT(self._on_exit)
        self.library.ngSpice_Init(self._send_char, self._send_stat, self._exit,
                                  None, None, None, None)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def _on_stat(self, text, ident, user):
        """Pass on the analysis progress in steps of 10 %."""
        match = _PERCENT.search(text.decode(errors="replace"))
        if self.progress is not None and match:
            tenth = int(float(match.group(1)) // 10)
            if tenth > self.reported:
                self.reported = tenth
                self.progress(f"{10 * tenth} %")
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command and return the lines that it printed."""
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        output = self.lines[start:]
        if status != 0 or self.exited:
            raise NgspiceError(f"ngspice refused '{text}': " + " | ".join(output[-5:]))
        return output

    def load(self, deck_lines):
        """Parse a circuit given as lines, the title first and .end last."""
        start = len(self.lines)
        array = (ctypes.c_char_p * (len(deck_lines) + 1))()
        for index, line in enumerate(deck_lines):
            array[index] = line.encode()
        array[len(deck_lines)] = None
        status = self.library.ngSpice_Circ(array)
        output = self.lines[start:]
        errors = [line for line in output if line.startswith("stderr") and "rror" in line]
        if status != 0 or errors or self.exited:
            raise NgspiceError("circuit not loaded: " + " | ".join((errors or output)[-5:]))
        return output

    def current_plot(self):
        name = self.library.ngSpice_CurPlot()
        return name.decode() if name else ""

    def _info(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"no vector {name}")
        return info.contents

    def vector(self, name):
        vector = self._info(name)
        if not vector.v_realdata or vector.v_length <= 0:
            raise NgspiceError(f"vector {name} is empty or complex")
        return np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()

    def complex_vector(self, name):
        vector = self._info(name)
        if not vector.v_compdata or vector.v_length <= 0:
            raise NgspiceError(f"vector {name} is empty or real")
        pairs = ctypes.cast(vector.v_compdata, ctypes.POINTER(ctypes.c_double))
        values = np.ctypeslib.as_array(pairs, shape=(2 * vector.v_length,)).copy()
        return values[0::2] + 1j * values[1::2]

    def run_analysis(self, text):
        """Run an analysis and return what a trial needs to judge it."""
        self.reported = -1
        output = self.command(text)
        temperatures = [float(match.group(1)) for line in output
                        for match in [_TEMP_LINE.search(line)] if match]
        errors = [line for line in output if line.startswith("stderr")
                  and _ERROR_LINE.search(line) and not _NOTICE_LINE.match(line)]
        return {
            "ok": not errors,
            "errors": errors,
            "temperature": temperatures[-1] if temperatures else math.nan,
            "plot": self.current_plot(),
            "transient_op": any(_TRANSIENT_OP.search(line) for line in output),
            "output": output,
        }
