# ------------------------------------------------------------------
# spice.py   ngspice in one session through its shared library
# ------------------------------------------------------------------

import ctypes
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("PLAQUANT_NGSPICE_LIB", "/usr/local/lib/libngspice.so")

# Output lines that void a result. Measures are handled by `measure`, which reads the value itself.
_ERROR = re.compile(
    r"(?i)^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open|could not find a valid modelname|"
    r"^\s*too (few|many) parameters for subcircuit|singular matrix|"
    r"transient op failed|op failed|no convergence|can't find (model|device|vector)|unknown subckt|"
    r"measure .* failed|\bfailed!|^\s*\w+\s*=\s*failed\b")
# ngspice falls back to a 'transient operating point' when DC fails; latches may then sit anywhere.
_FALLBACK = re.compile(r"(?i)transient op(erating point)? (started|analysis)|starting transient operating point")


class SpiceError(RuntimeError):
    """ngspice failed: an error line, a non-converged analysis, a failed measure or an exit."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# With no start-up file: what signoff's own .spiceinit sets for this kit.
DEFAULT_STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]

_library = None  # libngspice holds one circuit store per process: one Session at a time
_active = None


# An analysis that stops prints "doAnalyses: <why>" and then whether it was interrupted (a `stop`, which
# `resume` continues) or aborted. ngspice prints any message still pending from earlier in place of the
# pause's own "pause requested": after an operating point whose first Newton attempt ran out of iterations
# before gmin stepping converged, the first pause reads "doAnalyses: Too many iterations without
# convergence" and the transient goes on. Only a doAnalyses line followed by a pause is let through.
_ANALYSIS = re.compile(r"^\s*doAnalyses:")
_PAUSED = re.compile(r"simulation interrupted\s*$")


def errors(lines):
    """The lines among these that make a result worthless, each with the two lines after it (ngspice
    writes the cause of an 'Error on line' below it)."""
    found = []
    for index, line in enumerate(lines):
        if _ANALYSIS.search(line) and not (index + 1 < len(lines) and _PAUSED.search(lines[index + 1])):
            found.append(line.strip() + " [" + (lines[index + 1].strip() if index + 1 < len(lines) else "nothing after it") + "]")
        elif _ERROR.search(line):
            context = " / ".join(part.strip() for part in lines[index + 1:index + 3] if part.strip())
            found.append(line.strip() + (f" [{context}]" if context and "on line" in line.lower() else ""))
    return found


# A mismatch sample is drawn once, when the deck is read, and is kept while sources are altered,
# the temperature is changed and analyses repeat: a trim found at one condition is held at another.
class Session:
    """One ngspice session. Raise on any error; `close` (or the with block) ends it."""

    def __init__(self, log=None, library=LIBRARY, allow_fallback_op=False):
        global _library, _active
        if _active is not None:
            raise SpiceError("an ngspice session is already open in this process; close it first")
        if not Path(library).exists():
            raise SpiceError(f"no ngspice shared library at {library}")
        self.lines = []          # everything printed since the last command started
        self.exited = None
        self.allow_fallback_op = allow_fallback_op
        self.log = open(log, "a") if log else None
        if _library is None:
            _library = ctypes.CDLL(library)
            _library.ngSpice_Command.argtypes = [ctypes.c_char_p]
            _library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
            _library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            _library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            _library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib = _library
        # The callbacks must outlive the session: keep them on the instance.
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status), _EXIT(self._exit),
                           _SEND_DATA(0), _SEND_INIT(0), _BG_RUNNING(0))
        if self._lib.ngSpice_Init(*self._callbacks[:3], None, None, self._callbacks[5], None) != 0:
            raise SpiceError("ngSpice_Init failed")
        _active = self
        self._check("ngspice start-up")
        self._startup_file()

    def _startup_file(self):
        """The shared library reads no .spiceinit: run the one signoff writes (SPICE_USERINIT_DIR), else ./.spiceinit.
        It sets one thread, the kit's compatibility mode (ngbehavior=hsa) and no model check, before any deck."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        path = Path(folder, ".spiceinit") if folder else Path(".spiceinit")
        if folder and not path.exists():
            raise SpiceError(f"SPICE_USERINIT_DIR is {folder}, which holds no .spiceinit")
        lines = path.read_text().split("\n") if path.exists() else DEFAULT_STARTUP
        for line in lines:
            if line.strip() and not line.lstrip().startswith("*"):
                self.cmd(line.strip())

    # ---- callbacks ---------------------------------------------------------------------------------
    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        # ngspice prefixes stdout/stderr lines with 'stdout ' / 'stderr '
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    # ---- commands ----------------------------------------------------------------------------------
    def _check(self, what):
        if self.exited is not None:
            raise SpiceError(f"ngspice exited (status {self.exited}) during {what}; see its log")
        found = errors(self.lines)
        if found:
            raise SpiceError(f"ngspice failed during {what}: {found[0]}" + (f" (and {len(found) - 1} more)" if len(found) > 1 else ""))
        if not self.allow_fallback_op and any(_FALLBACK.search(line) for line in self.lines):
            raise SpiceError(f"ngspice found no DC operating point during {what} and fell back to a transient one")

    def cmd(self, command):
        """Run one ngspice command; return the lines it printed. Raises on any error."""
        if _active is not self:
            raise SpiceError("this ngspice session is closed")
        if self.exited is not None:
            raise SpiceError(f"ngspice has exited (status {self.exited}); no more commands")
        self.lines = []
        if self.log:
            self.log.write(f"> {command}\n")
        status = self._lib.ngSpice_Command(command.encode())
        if status != 0:
            self._check(command)
            raise SpiceError(f"ngspice refused the command {command!r} (status {status})")
        self._check(command)
        return list(self.lines)

    def load(self, deck):
        """Read a whole deck (title line first; `.end` is added if missing). Raises on any error."""
        lines = deck.rstrip("\n").split("\n")
        if not lines or not lines[0].strip():
            raise SpiceError("a deck needs its title line")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        self.lines = []
        if self.log:
            self.log.write("> (deck)\n")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self._lib.ngSpice_Circ(array)
        self._check("reading the deck")
        if status != 0:
            raise SpiceError(f"ngspice could not read the deck (status {status})")

    def vector(self, name):
        """A real vector of the current plot, as a numpy array. Raises if it does not exist or is empty."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"ngspice has no vector {name!r} in plot {self.plot()}")
        length = info.contents.v_length
        if length <= 0 or not info.contents.v_realdata:
            raise SpiceError(f"the vector {name!r} is empty or not real")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def plot(self):
        return self._lib.ngSpice_CurPlot().decode()

    def measure(self, text):
        """Run `meas ...` and return its value; a measure that fails raises (never its old value)."""
        words = text.split()
        if len(words) < 3 or words[0].lower() not in ("meas", "measure"):
            raise SpiceError(f"not a measure: {text!r}")
        name = words[2].lower()
        printed = self.cmd(text)
        for line in printed:
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line, re.I)
            if match:
                try:
                    return float(match[1])
                except ValueError:
                    break
        raise SpiceError(f"the measure {name} printed no value: {' | '.join(printed)[:200]}")

    def close(self):
        global _active
        if _active is self:
            try:
                if self.exited is None:
                    self._lib.ngSpice_Command(b"remcirc")
            finally:
                _active = None
                if self.log:
                    self.log.close()
                    self.log = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
