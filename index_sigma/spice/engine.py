import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """An ngspice run that failed, with the deck and point that made it fail."""

    def __init__(self, message, deck=None, point=None, log=None):
        self.deck = deck
        self.point = point
        self.log = log or []
        text = message
        if deck:
            text += f"\n  deck: {deck}"
        if point:
            text += f"\n  point: {point}"
        if self.log:
            text += "\n  ngspice said:\n    " + "\n    ".join(self.log[-12:])
        super().__init__(text)


# vector info structures
class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(_Complex)),
        ("v_length", ctypes.c_int),
    ]


# callback prototypes
_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# any stderr line voids the run except these two, because they only say that no deck is
# loaded yet.
_HARMLESS = re.compile(r"^stderr (Warning: there is no circuit loaded\.|Command 'remcirc' is ignored\.)$")


def library_path():
    """Where libngspice is: $INDEX_SIGMA_LIBNGSPICE, else the linker's search."""
    explicit = os.environ.get("INDEX_SIGMA_LIBNGSPICE")
    if explicit:
        if not Path(explicit).is_file():
            raise SimulationError(f"INDEX_SIGMA_LIBNGSPICE names {explicit}, which does not exist")
        return explicit
    for candidate in (ctypes.util.find_library("ngspice"), "/usr/local/lib/libngspice.so",
                      "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if candidate and (Path(candidate).is_file() or "/" not in candidate):
            return candidate
    raise SimulationError("libngspice was not found; install ngspice with its shared library")


class Engine:
    """The one ngspice instance of this process.

    libngspice keeps global state, so a process holds one engine, one run folder
    and one thread. A second Engine with another run folder raises SimulationError.
    """

    _instance = None

    def __new__(cls, run_folder):
        if cls._instance is not None:
            if Path(run_folder).resolve() != cls._instance.run_folder:
                raise SimulationError("a process holds one ngspice instance and one run folder; "
                                      f"it already has {cls._instance.run_folder}")
            return cls._instance
        engine = super().__new__(cls)
        engine._start(Path(run_folder).resolve())
        cls._instance = engine
        return engine

    def __init__(self, run_folder):
        pass

    def _start(self, run_folder):
        # run folder and state
        self.run_folder = run_folder
        self.run_folder.mkdir(parents=True, exist_ok=True)
        os.chdir(self.run_folder)
        os.environ["OMP_NUM_THREADS"] = "1"
        self.log = []
        self.exited = False
        self.deck = None
        self.text = None
        self.library = ctypes.CDLL(library_path())
        library = self.library

        # ngspice callbacks
        def send_char(text, ident, user):
            self.log.append(text.decode(errors="replace"))
            return 0

        def send_stat(text, ident, user):
            return 0

        def controlled_exit(status, unload, quit_request, ident, user):
            self.exited = True
            return 0

        def send_data(data, count, ident, user):
            return 0

        def send_init(data, ident, user):
            return 0

        def bg_running(running, ident, user):
            return 0

        # keep the callbacks referenced, because the library calls them for as long as it is loaded.
        self._callbacks = (_SEND_CHAR(send_char), _SEND_STAT(send_stat), _EXIT(controlled_exit),
                           _SEND_DATA(send_data), _SEND_INIT(send_init), _BG_RUNNING(bg_running))

        # function prototypes
        library.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, _SEND_DATA, _SEND_INIT,
                                         _BG_RUNNING, ctypes.c_void_p]
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # start single threaded
        library.ngSpice_Init(*self._callbacks, None)
        self.command("set num_threads=1")
        self.version = self._version()

    def _version(self):
        self.log.clear()
        self.command("version -s")
        for line in self.log:
            match = re.search(r"ngspice-(\S+)", line)
            if match:
                return match.group(1)
        raise SimulationError("ngspice did not report its version", log=self.log)

    def command(self, text):
        if self.exited:
            raise SimulationError("ngspice has exited; this worker can't run again", self.deck)
        result = self.library.ngSpice_Command(text.encode())
        if self.exited:
            raise SimulationError(f"ngspice exited on '{text}'", self.deck, log=self.log)
        return result

    def errors(self, since=0):
        return [line for line in self.log[since:]
                if line.startswith("stderr") and not _HARMLESS.match(line)]

    def load(self, text, name):
        """Parse deck text, adding .end when it lacks one.

        Any line on stderr while parsing raises SimulationError.
        """
        # drop the last deck
        self.command("destroy all")
        self.command("remcirc")
        self.deck = name
        self.text = None

        # parse the deck
        start = len(self.log)
        lines = text.splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        self.library.ngSpice_Circ(array)
        if self.exited:
            raise SimulationError("ngspice exited while loading the deck", name, log=self.log)
        problems = self.errors(start)
        if problems or self.library.ngSpice_CurPlot() is None:
            raise SimulationError("the deck did not load", name, log=self.log[start:])
        self.text = text

    def run(self, commands, point=None):
        """Send commands that end in an analysis, after destroying every plot.

        A nonzero return or a line on stderr raises SimulationError.
        """
        self.command("destroy all")
        self.output(commands, point)

    def output(self, commands, point=None):
        """Send commands on the current plot, such as let or fourier after an analysis.

        Returns the lines ngspice wrote to stdout, without their prefix. A complaint
        raises SimulationError as in run().
        """
        start = len(self.log)
        for text in commands:
            code = self.command(text)
            problems = self.errors(start)
            if code != 0 or problems:
                raise SimulationError(f"ngspice failed on '{text}'", self.deck, point,
                                      self.log[start:])
        return [line[len("stdout "):] for line in self.log[start:] if line.startswith("stdout ")]

    def vector(self, name, point=None):
        """A copy of a vector of the current plot, complex after an ac analysis.

        A missing or empty vector, or one with a non-finite value, raises SimulationError.
        """
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector '{name}' in the current plot", self.deck, point)
        info = info.contents
        if info.v_length <= 0 or not (info.v_realdata or info.v_compdata):
            raise SimulationError(f"vector '{name}' holds no data", self.deck, point)
        if info.v_realdata:
            values = np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()
        else:
            pairs = np.ctypeslib.as_array(ctypes.cast(info.v_compdata,
                                                      ctypes.POINTER(ctypes.c_double)),
                                          shape=(info.v_length, 2))
            values = pairs[:, 0] + 1j * pairs[:, 1]
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"vector '{name}' holds a non-finite value", self.deck, point)
        return values

    def vector_names(self):
        plot = self.library.ngSpice_CurPlot()
        names = self.library.ngSpice_AllVecs(plot)
        result = []
        index = 0
        while names[index]:
            result.append(names[index].decode())
            index += 1
        return result
