"""ngspice shared-library session"""

import collections
import ctypes
import os
import re

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RESULT_VECTOR = "wiltune_value"
LOG_LINES = 5000
REPORT_LINES = 40

# ngspice reports most failures only as text, so stderr lines are screened
ERROR_TEXT = re.compile(
    r"error|interrupted|aborted|too small|singular|can't find|cannot|check your input line|fatal|failed",
    re.IGNORECASE,
)
# A singular matrix that gmin or source stepping then solves is a recovered operating point
RECOVERED = re.compile(r"^stderr Warning: (singular matrix|(dynamic |true )?gmin stepping failed)", re.IGNORECASE)
STEPPING_DONE = re.compile(r"^stderr Note: (dynamic gmin|true gmin|gmin|source) stepping completed", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE_FACTORS = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
VF_COMPLEX = 2


def failures(lines):
    """stderr lines that mark a failed command.

    A singular-matrix warning, or a failed gmin stepping, counts only when
    no stepping run after it reports completion, because ngspice then falls
    back to gmin or source stepping and reaches a valid operating point.
    """
    found = []
    pending = []
    for line in lines:
        if not line.startswith("stderr"):
            continue
        if RECOVERED.search(line):
            pending.append(line)
        elif STEPPING_DONE.search(line):
            pending = []
        elif ERROR_TEXT.search(line):
            found.append(line)
    return found + pending


class SpiceError(RuntimeError):
    def __init__(self, message, lines=()):
        self.lines = list(lines)
        shown = self.lines[-REPORT_LINES:]
        if shown:
            message = message + "\nngspice output:\n" + "\n".join("    " + line for line in shown)
        super().__init__(message)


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


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def spice_number(text):
    """Value of a SPICE number such as 2.15g or 66f."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise SpiceError(f"cannot read {text!r} as a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE_FACTORS[suffix]


def kit_osdi(pdk_root=None, pdk="ihp-sg13g2"):
    """OSDI model libraries of the IHP kit, needed for its PSP MOS models."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit OSDI libraries cannot be found")
    folder = os.path.join(root, pdk, "libs.tech", "ngspice", "osdi")
    paths = [os.path.join(folder, name) for name in KIT_OSDI]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise SpiceError("kit OSDI libraries not found: " + ", ".join(missing))
    return paths


class _Library:
    """The one ngspice instance of this process."""

    def __init__(self, path):
        try:
            self.handle = ctypes.CDLL(path)
        except OSError as error:
            raise SpiceError(f"cannot load the ngspice shared library {path}: {error}") from None
        self.path = path
        self.lines = []
        self.exit_status = None
        self.owner = None
        self.osdi = set()

        handle = self.handle
        handle.ngSpice_Init.restype = ctypes.c_int
        handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        handle.ngSpice_Command.restype = ctypes.c_int
        handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        handle.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        handle.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # Keep the callbacks referenced, because ngspice calls them later
        self._callbacks = (
            _SendChar(self._on_output),
            _SendStat(self._on_status),
            _ControlledExit(self._on_exit),
            _BackgroundRunning(self._on_background),
        )
        self.initialise()

    def initialise(self):
        output, status, exit_request, background = self._callbacks
        self.exit_status = None
        result = self.handle.ngSpice_Init(output, status, exit_request, None, None, background, None)
        if result != 0:
            raise SpiceError(f"ngSpice_Init returned {result}", self.lines)

    def _on_output(self, text, ident, user):
        self.lines.append(text.decode(errors="replace") if text else "")
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, immediate, quit_request, ident, user):
        self.exit_status = status
        return 0

    def _on_background(self, running, ident, user):
        return 0

    def command(self, text):
        """Run one command, returning its exit code and output lines."""
        if "\n" in text:
            raise SpiceError(f"command holds a line break: {text!r}")
        start = len(self.lines)
        result = self.handle.ngSpice_Command(text.encode())
        lines = self.lines[start:]
        del self.lines[:]
        return result, lines

    def current_plot(self):
        name = self.handle.ngSpice_CurPlot()
        return name.decode() if name else None

    def plot_vectors(self, plot):
        names = self.handle.ngSpice_AllVecs(plot.encode())
        found = []
        index = 0
        while names and names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def vector_info(self, name):
        pointer = self.handle.ngGet_Vec_Info(name.encode())
        return pointer.contents if pointer else None


_library = None


def _open_library(path):
    global _library
    if _library is None:
        _library = _Library(path)
    elif _library.path != path:
        raise SpiceError(f"ngspice is already loaded from {_library.path}, cannot switch to {path}")
    elif _library.exit_status is not None:
        _library.initialise()
    return _library


def _format_value(value):
    if isinstance(value, bool):
        raise SpiceError(f"parameter value {value!r} is not a number")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        if not np.isfinite(value):
            raise SpiceError(f"parameter value {value!r} is not finite")
        return format(float(value), ".12g")
    if isinstance(value, str):
        spice_number(value)
        return value.strip()
    raise SpiceError(f"parameter value {value!r} is not a number")


class Session:
    """One deck loaded into the shared ngspice library.

    Parameters are changed with set() (alterparam, then reset) and element
    values with alter(), which is applied again after every reset. Only one
    Session can be open in a process, because libngspice keeps global state.
    Every failure raises SpiceError with the ngspice output that led to it.
    """

    def __init__(self, deck, osdi=(), library=LIBRARY):
        self._library = _open_library(library)
        if self._library.owner is not None:
            raise SpiceError("another Session is open in this process")
        self._library.owner = self
        self.log = collections.deque(maxlen=LOG_LINES)
        self.plot = None
        self.kind = None
        self.points = 0
        self.sweeps = 0
        self._alters = {}
        self.deck = os.path.abspath(deck)
        try:
            self.command("set num_threads=1")
            for path in osdi:
                self.load_osdi(path)
            self._load()
        except BaseException:
            self._library.owner = None
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.close()

    def _check_open(self):
        if self._library.owner is not self:
            raise SpiceError("session is closed")

    def command(self, text):
        """Run an ngspice command and return its output lines."""
        self._check_open()
        result, lines = self._library.command(text)
        self.log.append(f"> {text}")
        self.log.extend(lines)
        if self._library.exit_status is not None:
            raise SpiceError(f"ngspice requested an exit (status {self._library.exit_status}) during {text!r}", lines)
        errors = failures(lines)
        if result != 0 or errors:
            raise SpiceError(f"ngspice command {text!r} failed", lines)
        return lines

    def load_osdi(self, path):
        """Load an OSDI model library once per process."""
        path = os.path.abspath(path)
        if path in self._library.osdi:
            return
        if not os.path.isfile(path):
            raise SpiceError(f"OSDI library {path} not found")
        self.command(f"osdi {path}")
        self._library.osdi.add(path)

    def _load(self):
        if not os.path.isfile(self.deck):
            raise SpiceError(f"deck {self.deck} not found")
        if re.search(r"\s", self.deck):
            raise SpiceError(f"deck path {self.deck!r} holds white space, which the source command cannot take")
        with open(self.deck, encoding="utf-8", errors="replace") as deck:
            title = deck.readline().strip()
        if not title:
            raise SpiceError(f"deck {self.deck} has an empty title line")

        # Confirm the new circuit is current, because a failed source leaves the old one active
        lines = self.command(f"source {self.deck}")
        expected = " ".join(title.split()).lower()
        loaded = [
            " ".join(line.split("Circuit:", 1)[1].split()).lower()
            for line in lines
            if line.startswith("stdout") and "Circuit:" in line
        ]
        if expected not in loaded:
            raise SpiceError(f"deck {self.deck} did not load as circuit {title!r}", lines)

    def set(self, **values):
        """Change deck parameters, then reset the circuit."""
        if not values:
            raise SpiceError("set() needs at least one parameter")
        for name, value in values.items():
            if not NAME.match(name):
                raise SpiceError(f"bad parameter name {name!r}")
            self.command(f"alterparam {name} = {_format_value(value)}")
        self.reset()

    def reset(self):
        self.command("reset")
        for (element, parameter), value in self._alters.items():
            self._alter(element, parameter, value)

    def alter(self, element, value, parameter=None):
        """Change an element value, kept across later resets."""
        if not NAME.match(element) or (parameter is not None and not NAME.match(parameter)):
            raise SpiceError(f"bad element or parameter name {element!r} {parameter!r}")
        text = _format_value(value)
        self._alter(element, parameter, text)
        self._alters[(element, parameter)] = text

    def altered(self, element, parameter=None):
        """Value text last given to an element by alter(), or None."""
        return self._alters.get((element, parameter))

    def _alter(self, element, parameter, text):
        if parameter is None:
            self.command(f"alter {element} = {text}")
        else:
            self.command(f"alter @{element}[{parameter}] = {text}")

    def run(self, analysis):
        """Run an ac, dc, tran or op analysis and make its plot current.

        The plot name must change and the sweep must reach its stop value,
        so data of an earlier run can never be read back by mistake.
        """
        words = analysis.split()
        kind = words[0].lower() if words else ""
        if kind not in ("ac", "dc", "tran", "op"):
            raise SpiceError(f"unsupported analysis {analysis!r}")
        previous = self._library.current_plot()
        self.plot = None
        self.kind = None
        lines = self.command(analysis)
        plot = self._library.current_plot()
        if plot is None or plot == previous or plot == "const" or not plot.startswith(kind):
            raise SpiceError(f"analysis {analysis!r} made no new plot (current plot {plot!r})", lines)
        self.plot = plot
        self.kind = kind
        self.points = 0
        self.sweeps += 1
        if previous and previous != "const":
            self.command(f"destroy {previous}")

        # Check the sweep completed
        if kind == "op":
            self.points = 1
            return plot
        scale = self.scale()
        self.points = scale.size
        if kind == "ac":
            self._check_ac(words, scale, lines)
        elif kind == "dc":
            self._check_dc(words, scale, lines)
        else:
            self._check_tran(words, scale, lines)
        return plot

    def _check_ac(self, words, scale, lines):
        if len(words) != 5 or words[1].lower() not in ("lin", "dec", "oct"):
            raise SpiceError(f"ac command {' '.join(words)!r} must read: ac lin|dec|oct points start stop")
        variation = words[1].lower()
        points = int(spice_number(words[2]))
        stop = spice_number(words[4])
        if variation == "lin":
            if scale.size != points or not np.isclose(scale[-1], stop, rtol=1e-6):
                raise SpiceError(
                    f"ac sweep returned {scale.size} points up to {scale[-1]:.6g} Hz "
                    f"instead of {points} up to {stop:.6g} Hz",
                    lines,
                )
            return

        # Logarithmic sweeps end on the last grid point below the stop frequency
        ratio = (10.0 if variation == "dec" else 2.0) ** (1.0 / points)
        if not (stop * (1.0 - 1e-6) < scale[-1] * ratio and scale[-1] <= stop * (1.0 + 1e-6)):
            raise SpiceError(f"ac sweep ended at {scale[-1]:.6g} Hz, short of {stop:.6g} Hz", lines)

    def _check_dc(self, words, scale, lines):
        if len(words) != 5:
            raise SpiceError(f"dc command {' '.join(words)!r} must read: dc SOURCE start stop step", lines)
        start, stop, step = (spice_number(word) for word in words[2:])
        if step <= 0.0 or stop <= start:
            raise SpiceError(f"dc sweep {' '.join(words)!r} must rise in positive steps", lines)
        points = int(round((stop - start) / step)) + 1
        if scale.size != points or not np.isclose(scale[0], start) or not np.isclose(scale[-1], stop):
            raise SpiceError(
                f"dc sweep returned {scale.size} points from {scale[0]:.6g} to {scale[-1]:.6g} "
                f"instead of {points} from {start:.6g} to {stop:.6g}",
                lines,
            )

    def _check_tran(self, words, scale, lines):
        if len(words) < 3:
            raise SpiceError(f"tran command {' '.join(words)!r} needs a step and a stop time")
        stop = spice_number(words[2])
        if scale[-1] < stop * (1.0 - 1e-9):
            raise SpiceError(f"transient stopped at {scale[-1]:.6g} s instead of {stop:.6g} s", lines)

    def scale(self):
        """Sweep variable of the current plot as a real array."""
        if self.kind == "ac":
            return self._read("frequency", "frequency", check_length=False).real.copy()
        if self.kind == "tran":
            return self._read("time", "time", check_length=False).real.copy()
        if self.kind == "dc":
            return self._read("v-sweep", "v-sweep", check_length=False).real.copy()
        raise SpiceError(f"no sweep scale for a {self.kind!r} plot")

    def vector(self, expression):
        """Vector or vector expression of the current plot (complex for ac)."""
        if self.plot is None:
            raise SpiceError("no analysis has been run in this session")
        if self._library.current_plot() != self.plot:
            raise SpiceError(f"current plot changed from {self.plot!r} to {self._library.current_plot()!r}")
        return self._read(RESULT_VECTOR, expression, check_length=True)

    def _read(self, name, expression, check_length):
        if name == RESULT_VECTOR:
            try:
                self.command(f"let {RESULT_VECTOR} = {expression}")
            except SpiceError as error:
                raise SpiceError(f"vector {expression!r} cannot be read from plot {self.plot}", error.lines) from None
        info = self._library.vector_info(f"{self.plot}.{name}")
        if info is None or info.v_length <= 0:
            raise SpiceError(f"vector {expression!r} is missing in plot {self.plot}")
        length = info.v_length
        if info.v_flags & VF_COMPLEX:
            if not info.v_compdata:
                raise SpiceError(f"vector {expression!r} has no complex data")
            pairs = np.ctypeslib.as_array(ctypes.cast(info.v_compdata, ctypes.POINTER(ctypes.c_double)), (length, 2))
            data = pairs[:, 0] + 1j * pairs[:, 1]
        else:
            if not info.v_realdata:
                raise SpiceError(f"vector {expression!r} has no real data")
            data = np.ctypeslib.as_array(info.v_realdata, (length,)).copy()
        if check_length and self.points and length != self.points:
            raise SpiceError(f"vector {expression!r} has {length} points, the plot has {self.points}")
        if not np.all(np.isfinite(data)):
            raise SpiceError(f"vector {expression!r} in plot {self.plot} contains NaN or inf")
        return data

    def vectors(self):
        """Names of the vectors in the current plot."""
        if self.plot is None:
            raise SpiceError("no analysis has been run in this session")
        return [name for name in self._library.plot_vectors(self.plot) if name != RESULT_VECTOR]

    def close(self):
        if self._library.owner is not self:
            return
        try:
            self.command("destroy all")
            self.command("remcirc")
        finally:
            self._library.owner = None
            self.plot = None
