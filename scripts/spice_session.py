"""ngspice as a shared library, for transients that Python stops, reads and resumes."""

import ctypes
import re
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_short, c_void_p

import numpy as np

LIBRARY = "libngspice.so"

# The same lines that void a batch run, and a hold on a node that is not
# there: ngspice only warns, and a lost hold on the timing resistor's inner
# nodes lets it settle on its false branch.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"(IC|Nodeset) on non-existent node")


class SpiceError(Exception):
    pass


class _Vector(Structure):
    _fields_ = [("v_name", c_char_p), ("v_type", c_int), ("v_flags", c_short), ("v_realdata", POINTER(c_double)),
                ("v_compdata", c_void_p), ("v_length", c_int)]


_PRINT = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_STATUS = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_EXIT = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
_BACKGROUND = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)


class Session:
    """One ngspice in this process. Every line it prints goes to the log file."""

    def __init__(self, log):
        self.log = open(log, "w")
        self.lines = []
        try:
            self.library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SpiceError(f"cannot load {LIBRARY}: {error}") from None
        self.library.ngGet_Vec_Info.restype = POINTER(_Vector)
        self.library.ngSpice_Command.argtypes = [c_char_p]
        # the callbacks must outlive every call into the library
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit), _BACKGROUND(lambda *_: 0))
        self.exited = False
        printer, status, exit_, background = self._callbacks
        if self.library.ngSpice_Init(printer, status, exit_, None, None, background, None) != 0:
            raise SpiceError("ngSpice_Init failed")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one interactive command; any error line it prints voids the run."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        failed = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        found = [line for line in self.lines[start:] if ERROR.search(line)]
        if failed or found or self.exited:
            raise SpiceError(f"ngspice failed on '{text}': {found[0] if found else 'no message'}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        vector = info.contents
        if not vector.v_realdata or vector.v_length < 1:
            raise SpiceError(f"vector {name} is empty or complex")
        return np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()

    def run_until(self, time):
        """Run or resume the loaded transient up to the given time."""
        self.command("delete all")
        self.command(f"stop when time > {time:.6g}")
        self.command("resume" if self.started else "run")
        self.started = True

    def load(self, deck):
        self.command(f"source {deck}")
        self.started = False

    def unload(self):
        self.command("destroy all")
        self.command("remcirc")
