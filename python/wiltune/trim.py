"""Filter trim search"""

from dataclasses import dataclass
from typing import NamedTuple, Optional

import numpy as np

from .measure import Humps, MeasureError, NoEdgeError, SplitBandError, bandwidth, gnet, humps, mode_poles
from .spice import spice_number

TARGET = 2.44e9
SWEEP = "ac lin 251 2.15g 2.75g"
WIDE_SWEEP = "ac lin 181 1.6g 3.4g"
RESPONSE = "v(outp)-v(outn)"
ADMITTANCES = ("1/(v(t1p)-v(t1n))", "1/(v(t2p)-v(t2n))")
IN_PHASE = "2/((v(t1p)-v(t1n))+(v(t2p)-v(t2n)))"
IN_PHASE_PROBE = 3
COUPLING_PROBE = 4
SHORT = 1e-9
OPEN = 1e-21
BANKS = tuple(range(8))
CODE_MAX = 63
CW_MAX = 3
WIDE = 1
NARROW = 0
MARGIN_CODES = 2
CODE_TOP = CODE_MAX - MARGIN_CODES
VTUNE_MIN = 0.1
VTUNE_MAX = 1.1
TOLERANCE = 2e6
DIP_LIMIT = 0.1
SPLIT_STEP = 2
CLIMB_STEP = 4
RIPPLE_SPAN = 20e6
ROUNDS = 3
WIDTH_MOVE = 0.02
PROBE_SHIFT = 10e6
PROBE_READS = 3
TUNE_STEPS = 12
MIN_VTUNE_STEP = 0.005
TUNE_POINTS = 5
TUNE_REFINE = 5
TUNE_JUMP = 8e6
CW_START = 2
WIDTHS = {WIDE: 80e6, NARROW: 40e6}
WIDTH_TOLERANCES = {WIDE: 0.10, NARROW: 0.25}
CW_STEPS = {WIDE: 0.10, NARROW: 0.25}
NEAR_STEP = 0.25
DAMPING_MARGIN = 0.2e-3
L_SIDE = 1.5e-9
SLOPE_CODES = 4
FIT_SPAN = 1.0


class TrimError(RuntimeError):
    pass


def per_side(conductance):
    """Differential conductance of a tank as conductance per side."""
    return 2.0 * conductance


class Damping(NamedTuple):
    """Net conductances at one code, differential, each at its own resonance.

    A probe that found no resonance, or was not read, holds None.
    """

    code: int
    gnet1: Optional[float]
    gnet2: Optional[float]
    in_phase: Optional[float]
    freq: tuple

    @property
    def lesser(self):
        if self.gnet1 is None or self.gnet2 is None:
            return None
        return min(self.gnet1, self.gnet2)

    def describe(self):
        def text(value, missing):
            return missing if value is None else f"{per_side(value) * 1e3:.4f} mS"

        return (
            f"code {self.code} per side: tank 1 {text(self.gnet1, 'no resonance')}, "
            f"tank 2 {text(self.gnet2, 'no resonance')}, "
            f"in phase {text(self.in_phase, 'not read')}"
        )


class ProbeLine(NamedTuple):
    """Resonance of one probe at code 0 and the slopes of its admittance there."""

    frequency: float
    conductance: float
    susceptance_slope: float
    conductance_slope: float


class Check(NamedTuple):
    """Verdict on one code at one bank and VTUNE."""

    code: int
    vtune: float
    passed: bool
    reason: str
    humps: Optional[Humps]
    band: Optional[object]
    gain_db: Optional[float]
    damping: Optional[Damping]

    def describe(self):
        parts = [self.reason]
        if self.humps is not None:
            parts.append(self.humps.describe())
        if self.band is not None:
            parts.append(f"centre {_ghz(self.band.centre)} bw {self.band.bw / 1e6:.2f} MHz")
        if self.damping is not None:
            parts.append(self.damping.describe())
        return "; ".join(parts)


@dataclass(frozen=True)
class TrimResult:
    bank: int
    vtune: float
    code: int
    bw: float
    centre: float
    gain_db: float
    peak_db: float
    dip_db: float
    ripple_db: float
    humps: Humps
    rounds: int
    sweeps: int
    saturated: bool
    tried: tuple = ()
    target: float = TARGET
    bw_range: Optional[int] = None
    cw: Optional[int] = None
    tried_cw: tuple = ()
    widths: tuple = ()
    margin: Optional[float] = None
    backoff: int = 0
    modes: Optional["ModeDamping"] = None


class CouplingTry(NamedTuple):
    """Flat-code trim at one coupling code."""

    cw: int
    code: int
    vtune: float
    bw: float


class ModeDamping(NamedTuple):
    """Net conductance per side of both modes, from poles fitted to the pin response.

    The lower mode comes first. Each is read at `code` and falls by its own
    step per code, found from a second fit at `lower_code`.
    """

    code: int
    lower_code: int
    conductance: tuple
    step: tuple
    frequency: tuple
    error: float

    def at(self, code):
        return tuple(value - (code - self.code) * step for value, step in zip(self.conductance, self.step))

    def lesser_at(self, code):
        return min(self.at(code))

    def describe(self):
        modes = ", ".join(f"{name} mode {value * 1e3:.4f} mS at {frequency / 1e9:.4f} GHz, "
                          f"{step * 1e3:.4f} mS per code"
                          for name, value, frequency, step
                          in zip(("lower", "upper"), self.conductance, self.frequency, self.step))
        return f"code {self.code} per side from the pins: {modes}"


class _Flat(NamedTuple):
    cw: Optional[int]
    vtune: float
    code: int
    check: "Check"
    rounds: int


class Verification(NamedTuple):
    """Tank probes of a trimmed filter: code 0, the trim code and two codes above."""

    code0: Damping
    trim: Damping
    plus_two: Damping


@dataclass(frozen=True)
class Evaluation:
    bank: int
    vtune: float
    code: int
    gnet1: float
    f_res1: float
    gnet2: float
    f_res2: float
    freq: np.ndarray
    h: np.ndarray

    @property
    def stable(self):
        return self.gnet1 > 0.0 and self.gnet2 > 0.0

    def bandwidth(self):
        return bandwidth(self.freq, self.h)


class TunePoint(NamedTuple):
    vtune: float
    centre: Optional[float]
    bw: Optional[float]
    dip_db: Optional[float]
    gnet1: float
    gnet2: float
    split: bool

    @property
    def stable(self):
        return self.gnet1 > 0.0 and self.gnet2 > 0.0

    @property
    def covered(self):
        return self.stable and not self.split and self.centre is not None


class TuneRow(NamedTuple):
    bank: int
    centre_low: Optional[float]
    centre_high: Optional[float]
    stable: bool
    spans: tuple = ()
    points: tuple = ()
    monotonic: bool = True


def _ghz(value):
    return f"{value / 1e9:.4f} GHz"


def _ms(conductance):
    return f"{per_side(conductance) * 1e3:.4f} mS"


class Parameters:
    """Settings as deck parameters, changed by alterparam and a reset."""

    def apply(self, session, **values):
        session.set(**values)


class Pins:
    """Settings as the values of the sources that drive the macro's pins.

    Each change is an alter on one source, so the deck is never reset and
    parsed again, which would cost more than the AC run itself. The deck
    must name its sources as benches/rf_ac.inc does.
    """

    BANK = ("vbank0", "vbank1", "vbank2")
    CODE = ("vcode0", "vcode1", "vcode2", "vcode3", "vcode4", "vcode5")
    CW = ("vcw0", "vcw1")

    def __init__(self, vdd):
        if not vdd > 0.0:
            raise TrimError(f"supply {vdd!r} is not a positive voltage")
        self.vdd = float(vdd)

    def values(self, bank=None, vtune=None, code=None, probe=None, mute=None, bw=None, cw=None):
        """Element values for these settings, by (element, parameter)."""
        values = {}
        if bw is not None:
            if bw not in (NARROW, WIDE):
                raise TrimError(f"range {bw!r} is not {NARROW} (40 MHz) or {WIDE} (80 MHz)")
            values[("vbw", "dc")] = self.vdd * bw
        if cw is not None:
            values.update(self._bits(self.CW, cw, CW_MAX))
        if bank is not None:
            values.update(self._bits(self.BANK, bank, len(BANKS) - 1))
        if code is not None:
            values.update(self._bits(self.CODE, code, CODE_MAX))
        if vtune is not None:
            values[("vtune", "dc")] = float(vtune)
        if mute is not None:
            values[("vmute", "dc")] = self.vdd if mute else 0.0
        if probe is not None:
            if probe not in (0, 1, 2, IN_PHASE_PROBE, COUPLING_PROBE):
                raise TrimError(f"probe {probe!r} is not one of 0 to {COUPLING_PROBE}")
            values[("vsp", "acmag")] = 0.5 if probe == 0 else 0.0
            values[("vsn", "acmag")] = -0.5 if probe == 0 else 0.0
            values[("ipr1", "acmag")] = 1.0 if probe in (1, IN_PHASE_PROBE, COUPLING_PROBE) else 0.0
            values[("ipr2", "acmag")] = 1.0 if probe in (2, IN_PHASE_PROBE) else 0.0
            values[("csh2", "capacitance")] = SHORT if probe == 1 else OPEN
            values[("csh1", "capacitance")] = SHORT if probe == 2 else OPEN
        return values

    def _bits(self, names, value, top):
        if not (isinstance(value, (int, np.integer)) and 0 <= value <= top):
            raise TrimError(f"code {value!r} is outside 0..{top}")
        return {(name, "dc"): self.vdd * ((int(value) >> bit) & 1) for bit, name in enumerate(names)}

    def apply(self, session, **settings):
        """Alter the sources whose values change, as the session has them."""
        for (element, parameter), value in self.values(**settings).items():
            if session.altered(element, parameter) != format(value, ".12g"):
                session.alter(element, value, parameter)


class Trim:
    """Trim search of the coupled-tank filter on one Session.

    The controls set bank, vtune, code and probe, as deck parameters by
    default or as the pin sources (Pins). With probe=0 the filter
    is driven and the response expression is read. With probe=1 or 2 the
    other tank is shorted, 1 A is driven across the probed tank and its
    admittance expression is read. With probe=3 both tanks are driven in
    phase, nothing is shorted, and the in-phase expression is read.

    The search reads only the response at the pins, as a lab or the radio
    can. The centre is the midpoint of the -3 dB edges. At code 0, where
    every setting is damped, the bank whose VTUNE range holds the channel
    is chosen on the wide sweep and VTUNE centres the band. The code then
    rises from below in steps of CLIMB_STEP while the passband stays flat,
    and past the first split only the codes between the last flat one and
    that split are tried, so no code more than CLIMB_STEP above a flat one
    is ever set. The highest flat code is kept, the band is centred again
    and the code checked again, at most ROUNDS times. The tank probes are
    read only by verify(), after the search.

    With a range (bw_range) and no coupling code (cw=None), the coupling
    code is chosen as well. The bank is chosen once, at cw_start, and each
    coupling code is trimmed to its flat code as above, starting from the
    last one's VTUNE and flat code. The code steps toward the range's
    target width while the width is on the wrong side of it, and the code
    whose flat-code width is nearest the target is kept. In the 40 MHz
    range the code then backs off from the flat code until both modes keep
    damping_margin per side at the code + 2. Each mode's net conductance
    comes from poles fitted to the pin response at two codes. With neither
    a range nor a code, the deck's own coupling is kept.
    """

    def __init__(
        self,
        session,
        target=TARGET,
        sweep=SWEEP,
        wide_sweep=WIDE_SWEEP,
        response=RESPONSE,
        admittances=ADMITTANCES,
        in_phase=IN_PHASE,
        tolerance=TOLERANCE,
        dip_limit=DIP_LIMIT,
        controls=None,
        log=print,
        bw_range=None,
        cw=None,
        cw_start=CW_START,
        widths=WIDTHS,
        width_tolerances=WIDTH_TOLERANCES,
        cw_steps=CW_STEPS,
        near_step=NEAR_STEP,
        damping_margin=DAMPING_MARGIN,
        l_side=L_SIDE,
        estimate_margin=False,
    ):
        if len(admittances) != 2:
            raise TrimError("two admittance expressions are needed, one per tank")
        if not (isinstance(in_phase, str) and in_phase.strip()):
            raise TrimError("an in-phase admittance expression is needed")
        self.session = session
        self.target = float(target)
        self.sweep = sweep
        self.wide_sweep = wide_sweep
        self.response_expression = response
        self.admittances = tuple(admittances)
        self.in_phase = in_phase
        self.tolerance = float(tolerance)
        self.dip_limit = float(dip_limit)
        self.controls = controls or Parameters()
        self.log = log
        # Range and coupling code, set at the start of a run; None leaves the deck's own
        if bw_range not in (None, NARROW, WIDE):
            raise TrimError(f"range {bw_range!r} is not {NARROW} (40 MHz) or {WIDE} (80 MHz)")
        if not (cw is None or (isinstance(cw, (int, np.integer)) and 0 <= cw <= CW_MAX)):
            raise TrimError(f"coupling code {cw!r} is outside 0..{CW_MAX}")
        self.bw_range = bw_range
        self.cw = cw
        if not (isinstance(cw_start, (int, np.integer)) and 0 <= cw_start <= CW_MAX):
            raise TrimError(f"starting coupling code {cw_start!r} is outside 0..{CW_MAX}")
        self.cw_start = int(cw_start)
        self.widths = {key: float(value) for key, value in widths.items()}
        self.width_tolerances = {key: float(value) for key, value in width_tolerances.items()}
        self.cw_steps = {key: float(value) for key, value in cw_steps.items()}
        if bw_range is not None and cw is None:
            for name, table in (("target width", self.widths), ("width tolerance", self.width_tolerances),
                                ("coupling step", self.cw_steps)):
                if not table.get(bw_range, 0.0) > 0.0:
                    raise TrimError(f"no positive {name} is given for range {bw_range}")
        self.near_step = float(near_step)
        self.damping_margin = float(damping_margin)
        if not l_side > 0.0:
            raise TrimError(f"side inductance {l_side!r} is not positive")
        self.l_side = float(l_side)
        self.estimate_margin = bool(estimate_margin)
        words = sweep.split()
        if len(words) != 5:
            raise TrimError(f"sweep {sweep!r} must read: ac lin|dec|oct points start stop")
        self._sweep_limits = (spice_number(words[3]), spice_number(words[4]))
        self._state = None
        self._responses = None
        self._checks = {}
        self._tried = []
        self._tried_cw = []
        self._coupling = cw
        self._by_coupling = {}
        self._probes = None
        self._probes_damping = None

    def _apply(self, bank, vtune, code, probe):
        if not (isinstance(bank, (int, np.integer)) and BANKS[0] <= bank <= BANKS[-1]):
            raise TrimError(f"bank {bank!r} is outside {BANKS[0]}..{BANKS[-1]}")
        if not (isinstance(code, (int, np.integer)) and 0 <= code <= CODE_MAX):
            raise TrimError(f"code {code!r} is outside 0..{CODE_MAX}")
        if not VTUNE_MIN - 1e-9 <= vtune <= VTUNE_MAX + 1e-9:
            raise TrimError(f"VTUNE {vtune!r} is outside {VTUNE_MIN}..{VTUNE_MAX} V")
        state = (int(bank), float(vtune), int(code), int(probe))
        if state != self._state:
            self._state = None
            self.controls.apply(self.session, bank=state[0], vtune=state[1], code=state[2], probe=state[3])
            self._state = state

    def response(self, bank, vtune, code, sweep=None):
        """Frequency and complex response at one setting."""
        sweep = sweep or self.sweep
        key = (int(bank), float(vtune), int(code), sweep)
        if self._responses is not None and key in self._responses:
            return self._responses[key]
        self._apply(bank, vtune, code, 0)
        self.session.run(sweep)
        result = self.session.scale(), self.session.vector(self.response_expression)
        if self._responses is not None:
            self._responses[key] = result
        return result

    def _expression(self, probe):
        if probe == IN_PHASE_PROBE:
            return self.in_phase
        return self.admittances[probe - 1]

    def admittance(self, bank, vtune, code, tank):
        """Resonance of one tank (1 or 2) with the other one shorted, or of both in phase (3)."""
        return self.probe_line(bank, vtune, code, tank)[0]

    def probe_line(self, bank, vtune, code, tank):
        """Resonance of one probe from a sweep, with the admittance slopes at it."""
        if tank not in (1, 2, IN_PHASE_PROBE):
            raise TrimError(f"tank {tank!r} is not 1, 2 or {IN_PHASE_PROBE}")
        self._apply(bank, vtune, code, tank)
        self.session.run(self.sweep)
        freq = self.session.scale()
        admittance = self.session.vector(self._expression(tank))
        name = "in-phase probe" if tank == IN_PHASE_PROBE else f"tank {tank}"
        try:
            found = gnet(freq, admittance)
        except MeasureError as error:
            raise TrimError(f"{name} at bank {bank} VTUNE {vtune:.4f} V code {code}: {error}") from error

        # Take the slopes across the crossing
        index = int(np.clip(np.searchsorted(freq, found.frequency) - 1, 0, freq.size - 2))
        span = freq[index + 1] - freq[index]
        line = ProbeLine(
            frequency=found.frequency,
            conductance=found.conductance,
            susceptance_slope=float((admittance[index + 1].imag - admittance[index].imag) / span),
            conductance_slope=float((admittance[index + 1].real - admittance[index].real) / span),
        )
        return found, line

    def admittance_at(self, bank, vtune, code, probe, frequency):
        """Complex admittance of one probe at one frequency."""
        if probe not in (1, 2, IN_PHASE_PROBE):
            raise TrimError(f"probe {probe!r} is not 1, 2 or {IN_PHASE_PROBE}")
        if not (np.isfinite(frequency) and frequency > 0.0):
            raise TrimError(f"probe frequency {frequency!r} is not a positive number")
        self._apply(bank, vtune, code, probe)
        point = f"{frequency:.9g}"
        self.session.run(f"ac lin 1 {point} {point}")
        value = self.session.vector(self._expression(probe))
        if value.size != 1:
            raise TrimError(f"probe {probe} returned {value.size} points at one frequency")
        return complex(value[0])

    def measure(self, bank, vtune, code, sweep=None):
        """Bandwidth at one setting (MeasureError passes through)."""
        freq, h = self.response(bank, vtune, code, sweep)
        return bandwidth(freq, h)

    def _band(self, bank, vtune, code, sweep=None):
        try:
            return self.measure(bank, vtune, code, sweep)
        except SplitBandError:
            raise
        except MeasureError as error:
            raise TrimError(f"bank {bank} VTUNE {vtune:.4f} V code {code}: {error}") from error

    def evaluate(self, bank, vtune, code):
        """Both tank conductances and the response at any setting."""
        first = self.admittance(bank, vtune, code, 1)
        second = self.admittance(bank, vtune, code, 2)
        freq, h = self.response(bank, vtune, code)
        return Evaluation(
            bank=bank,
            vtune=vtune,
            code=code,
            gnet1=first.conductance,
            f_res1=first.frequency,
            gnet2=second.conductance,
            f_res2=second.frequency,
            freq=freq,
            h=h,
        )

    def code0_probes(self, bank, vtune):
        """Sweep the three probes at code 0 and keep their resonances for the one-point reads."""
        lines = [self.probe_line(bank, vtune, 0, probe)[1] for probe in (1, 2, IN_PHASE_PROBE)]
        self._probes = tuple(lines)
        self._probes_damping = Damping(
            code=0,
            gnet1=lines[0].conductance,
            gnet2=lines[1].conductance,
            in_phase=lines[2].conductance,
            freq=tuple(line.frequency for line in lines),
        )
        self.log(f"trim: {self._probes_damping.describe()}, at " + ", ".join(_ghz(line.frequency) for line in lines))
        return self._probes_damping

    def damping(self, bank, vtune, code, margin=None):
        """Both tanks and the in-phase probe, each read at one frequency.

        Each probe is read at its code 0 resonance, and its conductance is
        carried to the resonance at this code along the admittance slopes
        found at code 0. Reading at a fixed frequency instead would be
        optimistic, because the parallel loss of the inductor rises as the
        frequency falls (about 3.5 uS per side per MHz). A shift past
        PROBE_SHIFT is read again at the estimated resonance, and a probe
        that is still further off holds None. With a margin given, the
        in-phase probe is not read once a tank is below it.
        """
        if self._probes is None:
            raise TrimError("the probe frequencies are not known before the code 0 probes have run")
        values = []
        frequencies = []
        for probe, line in zip((1, 2, IN_PHASE_PROBE), self._probes):
            if probe == IN_PHASE_PROBE and margin is not None:
                tanks = [value for value in values if value is not None]
                if len(tanks) < 2 or per_side(min(tanks)) < margin:
                    values.append(None)
                    frequencies.append(None)
                    continue
            value, frequency = self._read_resonance(bank, vtune, code, probe, line)
            values.append(value)
            frequencies.append(frequency)
        return Damping(code=code, gnet1=values[0], gnet2=values[1], in_phase=values[2], freq=tuple(frequencies))

    def _read_resonance(self, bank, vtune, code, probe, line):
        frequency = line.frequency
        for _ in range(PROBE_READS):
            value = self.admittance_at(bank, vtune, code, probe, frequency)
            shift = -value.imag / line.susceptance_slope
            if abs(shift) <= PROBE_SHIFT:
                return value.real + line.conductance_slope * shift, frequency + shift
            frequency += shift
            if not (self._sweep_limits[0] <= frequency <= self._sweep_limits[1]):
                break
        self.log(f"trim: probe {probe} finds no resonance near {_ghz(line.frequency)} at code {code}")
        return None, None

    def check(self, bank, vtune, code):
        """Flatness of the response at the pins, the test of one code."""
        key = (int(bank), float(vtune), int(code))
        if key in self._checks:
            return self._checks[key]
        if not (isinstance(code, (int, np.integer)) and 0 <= code <= CODE_TOP):
            raise TrimError(f"code {code!r} is outside 0..{CODE_TOP}, the codes with two above them")
        self._tried.append(int(code))
        self._tried_cw.append(self._coupling)
        freq, h = self.response(bank, vtune, code)
        verdict = dict(code=int(code), vtune=float(vtune), humps=None, band=None, gain_db=None, damping=None)

        # Count the humps
        try:
            found = humps(freq, h)
        except NoEdgeError as error:
            result = Check(passed=False, reason=f"no band inside the sweep ({error})", **verdict)
            self._checks[key] = result
            return result
        except MeasureError as error:
            raise TrimError(f"bank {bank} VTUNE {vtune:.4f} V code {code}: {error}") from error
        verdict["humps"] = found
        gain_db = 20.0 * np.log10(np.maximum(np.abs(h), 1e-300))
        verdict["gain_db"] = float(np.interp(self.target, freq, gain_db))

        # Find the band
        try:
            verdict["band"] = bandwidth(freq, h)
        except SplitBandError:
            reason = "two separate bands"
        except NoEdgeError as error:
            reason = f"no band inside the sweep ({error})"
        except MeasureError as error:
            raise TrimError(f"bank {bank} VTUNE {vtune:.4f} V code {code}: {error}") from error
        else:
            reason = None
        if reason is None and found.count > 1 and found.dip_db > self.dip_limit:
            reason = f"split, dip {found.dip_db:.3f} dB over {self.dip_limit} dB"
        result = Check(passed=reason is None, reason=reason or "flat", **verdict)
        self._checks[key] = result
        return result

    def _logged_check(self, bank, vtune, code):
        known = (int(bank), float(vtune), int(code)) in self._checks
        result = self.check(bank, vtune, code)
        if not known:
            self.log(f"trim: code {code} {'passes' if result.passed else 'fails'} at VTUNE {vtune:.4f} V: "
                     f"{result.describe()}")
        return result

    def _climb(self, bank, vtune, start):
        """Highest flat code, raised from a flat start, never more than CLIMB_STEP past a flat code.

        Coarse steps run while the response stays flat. Past the first split,
        only the codes between the last flat one and that split are tried,
        from below. A start that is not flat steps down until a code is.
        """
        flat = start
        while not self._logged_check(bank, vtune, flat).passed:
            flat -= 1
            if flat < 0:
                raise self._no_code(bank, vtune)
        # Start from a split already seen at this setting, if any
        known = [code for (at_bank, at_vtune, code), check in self._checks.items()
                 if at_bank == bank and at_vtune == vtune and not check.passed and code > flat]
        split = min(known) if known else None
        while flat < CODE_TOP and split is None:
            trial = min(flat + CLIMB_STEP, CODE_TOP)
            if self._logged_check(bank, vtune, trial).passed:
                flat = trial
            else:
                split = trial
        if split is not None:
            for trial in range(flat + 1, split):
                if not self._logged_check(bank, vtune, trial).passed:
                    break
                flat = trial
        return flat

    def _no_code(self, bank, vtune):
        seen = sorted((check for (at_bank, at_vtune, _), check in self._checks.items()
                       if at_bank == bank and at_vtune == vtune), key=lambda check: check.code)
        text = f"no flat code at bank {bank} VTUNE {vtune:.4f} V"
        if seen:
            text += f". Code {seen[0].code} fails: {seen[0].describe()}"
        return TrimError(text)

    def run(self):
        """Choose bank, VTUNE, coupling and code at the channel, and return the trimmed filter."""
        start = self.session.sweeps
        self._responses = {}
        self._checks = {}
        self._by_coupling = {}
        self._tried = []
        self._tried_cw = []
        self._coupling = self.cw
        self._state = None
        if self.bw_range is not None:
            self.controls.apply(self.session, bw=self.bw_range)
        if self.cw is not None:
            self._use_coupling(self.cw)
        elif self.bw_range is not None:
            self._use_coupling(self.cw_start)
        try:
            return self._run(start)
        finally:
            self._responses = None
            self._by_coupling = {}

    def _use_coupling(self, cw):
        """Set one coupling code, with the checks and responses already seen at it."""
        if cw != self._coupling or cw not in self._by_coupling:
            self.controls.apply(self.session, cw=cw)
        self._coupling = cw
        self._responses, self._checks = self._by_coupling.setdefault(cw, ({}, {}))

    def _run(self, start):
        bank, vtune, slope = self._centre_code0()

        # Trim the coupling and the code, or the code alone
        if self.cw is None and self.bw_range is not None:
            tries, chosen = self._choose_coupling(bank, vtune, slope)
        else:
            chosen = self._flat(bank, vtune, 0, slope)
            tries = (chosen,) if self._coupling is not None else ()
        vtune, flat, final, rounds = chosen.vtune, chosen.code, chosen.check, chosen.rounds

        # Back off for damping in the 40 MHz range
        code, modes, margin = flat, None, None
        if self.bw_range == NARROW or self.estimate_margin:
            modes = self.mode_damping(bank, vtune, flat)
            if self.bw_range == NARROW:
                code = self._back_off(modes)
            margin = modes.lesser_at(code + MARGIN_CODES)
            self.log(f"trim: {modes.describe()}; lesser mode at code {code + MARGIN_CODES} "
                     f"{margin * 1e3:.4f} mS against {self.damping_margin * 1e3:.4f} mS, "
                     f"back-off {flat - code} code{'s' if flat - code != 1 else ''}")
        if code != flat:
            vtune, _ = self._recentre(bank, vtune, code, slope)
            final = self._logged_check(bank, vtune, code)
            if not final.passed:
                raise TrimError(f"the backed-off code {code} fails at VTUNE {vtune:.4f} V: {final.describe()}")

        band = final.band
        ripple_db = self.ripple(bank, vtune, code)
        result = TrimResult(
            bank=bank,
            vtune=vtune,
            code=code,
            bw=band.bw,
            centre=band.centre,
            gain_db=final.gain_db,
            peak_db=band.peak_db,
            dip_db=band.dip_db,
            ripple_db=ripple_db,
            humps=final.humps,
            rounds=rounds,
            sweeps=self.session.sweeps - start,
            saturated=flat == CODE_TOP,
            tried=tuple(self._tried),
            target=self.target,
            bw_range=self.bw_range,
            cw=self._coupling,
            tried_cw=tuple(self._tried_cw),
            widths=tuple(CouplingTry(cw=item.cw, code=item.code, vtune=item.vtune, bw=item.check.band.bw)
                         for item in tries),
            margin=margin,
            backoff=flat - code,
            modes=modes,
        )
        coupling = "" if self._coupling is None else f" CW {self._coupling}"
        self.log(
            f"trim: bank {bank} VTUNE {vtune:.4f} V{coupling} code {code} centre {_ghz(band.centre)} "
            f"bw {band.bw / 1e6:.2f} MHz dip {band.dip_db:.3f} dB gain {final.gain_db:.2f} dB at "
            f"{_ghz(self.target)} (peak {band.peak_db:.2f} dB), ripple {result.ripple_db:.3f} dB over "
            f"+-{RIPPLE_SPAN / 1e6:.0f} MHz, {rounds} round{'s' if rounds > 1 else ''}, {result.sweeps} sweeps"
        )
        return result

    def _centre_code0(self):
        """Bank and VTUNE that centre the channel at code 0, with the centre's slope in VTUNE."""
        # Choose the bank at code 0
        self.log(f"trim: centre at code 0 on {_ghz(self.target)}")
        ranges = {}
        for bank in BANKS:
            low, high = (self._code0_centre(bank, vtune) for vtune in (VTUNE_MIN, VTUNE_MAX))
            self.log(f"trim: bank {bank} centre {_ghz(low)} to {_ghz(high)}")
            if high <= low:
                raise TrimError(f"centre does not rise with VTUNE on bank {bank} ({_ghz(low)} to {_ghz(high)})")
            ranges[bank] = (low, high)
        margins = {
            bank: min(self.target - low, high - self.target)
            for bank, (low, high) in ranges.items()
            if low <= self.target <= high
        }
        if not margins:
            spans = ", ".join(f"{bank}: {_ghz(low)}..{_ghz(high)}" for bank, (low, high) in ranges.items())
            raise TrimError(f"no bank holds {_ghz(self.target)} at code 0 ({spans})")
        bank = max(margins, key=margins.get)
        low, high = ranges[bank]
        slope = (high - low) / (VTUNE_MAX - VTUNE_MIN)
        self.log(f"trim: bank {bank} chosen with {margins[bank] / 1e6:.1f} MHz margin")

        # Centre VTUNE at code 0
        vtune, band = self._solve_vtune(bank, 0, self.wide_sweep, (VTUNE_MIN, low), (VTUNE_MAX, high))
        self.log(f"trim: VTUNE {vtune:.4f} V centres code 0 at {_ghz(band.centre)}")
        return bank, vtune, slope

    def _flat(self, bank, vtune, code, slope):
        """Raise the code from `code`, centre again and check the final setting, at most ROUNDS times."""
        for rounds in range(1, ROUNDS + 1):
            code = self._climb(bank, vtune, code)
            searched = self.check(bank, vtune, code)
            self.log(f"trim: round {rounds} code {code}" + (" (the top code is flat)" if code == CODE_TOP else ""))
            vtune, code = self._recentre_below_split(bank, vtune, code, slope)
            final = self._logged_check(bank, vtune, code)
            moved = not final.passed or abs(final.band.bw - searched.band.bw) > WIDTH_MOVE * searched.band.bw
            if not moved:
                break
            self.log(f"trim: the re-centre moved the test of code {code}")
        else:
            if not final.passed:
                raise TrimError(f"no setting is flat after {ROUNDS} rounds: bank {bank} VTUNE {vtune:.4f} V "
                                f"code {code}: {final.describe()}")
            self.log(f"trim: code {code} kept after {ROUNDS} rounds, width still moving")
        return _Flat(cw=self._coupling, vtune=vtune, code=code, check=final, rounds=rounds)

    def _choose_coupling(self, bank, vtune, slope):
        """Flat-code trims from cw_start toward the target width, and the one nearest it."""
        target = self.widths[self.bw_range]
        near = self.near_step * self.cw_steps[self.bw_range] * target
        tries = []
        code = 0
        direction = 0
        while True:
            # A larger coupling flattens at a lower code, so the climb can start split and step down
            flat = self._flat(bank, vtune, code, slope)
            tries.append(flat)
            width = flat.check.band.bw
            self.log(f"trim: CW {flat.cw} gives {width / 1e6:.2f} MHz at code {flat.code} VTUNE "
                     f"{flat.vtune:.4f} V, {target / 1e6:.0f} MHz wanted")
            if abs(width - target) <= near:
                break
            step = 1 if width < target else -1
            if (direction and step != direction) or not 0 <= flat.cw + step <= CW_MAX:
                break
            direction = step
            vtune, code = flat.vtune, flat.code
            self._use_coupling(flat.cw + step)

        # Keep the nearest width
        chosen = min(tries, key=lambda item: abs(item.check.band.bw - target))
        tolerance = self.width_tolerances[self.bw_range] * target
        if abs(chosen.check.band.bw - target) > tolerance:
            gave = ", ".join(f"CW {item.cw} {item.check.band.bw / 1e6:.2f} MHz" for item in tries)
            raise TrimError(f"no coupling code gives {(target - tolerance) / 1e6:.1f} to "
                            f"{(target + tolerance) / 1e6:.1f} MHz in the {target / 1e6:.0f} MHz range: {gave}")
        if chosen.cw != self._coupling:
            # Lower the code before the coupling changes, so no state passes above either flat code
            if chosen.code < tries[-1].code:
                self._apply(bank, chosen.vtune, chosen.code, 0)
            self._use_coupling(chosen.cw)
            self._apply(bank, chosen.vtune, chosen.code, 0)
        self.log(f"trim: CW {chosen.cw} kept, {chosen.check.band.bw / 1e6:.2f} MHz")
        return tuple(tries), chosen

    def mode_damping(self, bank, vtune, code, lower_code=None):
        """Both modes' net conductance per side at one code, from the pin response alone.

        Two conjugate pole pairs are fitted to the response over the band
        +-FIT_SPAN widths, at this code and at `lower_code` (SLOPE_CODES
        below by default). Each pole's damping sigma gives G = 2 sigma C per
        side, with C = 1/(w^2 l_side) at the pole's own frequency.
        """
        if lower_code is None:
            lower_code = max(code - SLOPE_CODES, 0)
        if not 0 <= lower_code < code:
            raise TrimError(f"the conductance step needs a lower code than {code}, got {lower_code!r}")
        band = self._band(bank, vtune, code)
        low, high = band.centre - FIT_SPAN * band.bw, band.centre + FIT_SPAN * band.bw
        readings = []
        for at in (code, lower_code):
            freq, h = self.response(bank, vtune, at)
            inside = (freq >= low) & (freq <= high)
            try:
                poles, error = mode_poles(freq[inside], h[inside])
            except MeasureError as failure:
                raise TrimError(f"mode fit at bank {bank} VTUNE {vtune:.4f} V code {at}: {failure}") from failure
            capacitances = [1.0 / (abs(pole) ** 2 * self.l_side) for pole in poles]
            readings.append(([2.0 * -pole.real * capacitance for pole, capacitance in zip(poles, capacitances)],
                             [pole.imag / (2.0 * np.pi) for pole in poles], error))
        (conductance, frequency, error), (lower, _, lower_error) = readings
        step = tuple((below - value) / (code - lower_code) for value, below in zip(conductance, lower))
        return ModeDamping(code=int(code), lower_code=int(lower_code), conductance=tuple(conductance),
                           step=step, frequency=tuple(frequency), error=max(error, lower_error))

    def _back_off(self, modes):
        """Highest code at or below the flat one whose lesser mode keeps the margin at the code + 2."""
        if not all(step > 0.0 for step in modes.step):
            raise TrimError(f"the mode damping does not fall as the code rises ({modes.describe()})")
        code = modes.code
        while modes.lesser_at(code + MARGIN_CODES) < self.damping_margin:
            code -= 1
            if code < 0:
                raise TrimError(f"no code keeps {self.damping_margin * 1e3:.3f} mS per side at the code + "
                                f"{MARGIN_CODES} ({modes.describe()})")
        return code

    def _code0_centre(self, bank, vtune):
        try:
            return self._band(bank, vtune, 0, self.wide_sweep).centre
        except SplitBandError as error:
            raise TrimError(f"bank {bank} VTUNE {vtune:.4f} V splits at code 0, where every setting "
                            f"should give one band ({error})") from error

    def ripple(self, bank, vtune, code, span=RIPPLE_SPAN):
        """Largest less least gain over the channel +-span, in dB."""
        freq, h = self.response(bank, vtune, code)
        if not (freq[0] <= self.target - span and self.target + span <= freq[-1]):
            raise TrimError(f"the sweep does not hold the channel +-{span / 1e6:.0f} MHz")
        inside = np.linspace(self.target - span, self.target + span, 81)
        gain_db = np.interp(inside, freq, 20.0 * np.log10(np.maximum(np.abs(h), 1e-300)))
        return float(gain_db.max() - gain_db.min())

    def verify(self, result):
        """Both tanks and the in-phase probe at code 0, at the trim code and two codes above.

        The macro has no pins for these probes, so they only verify a trim found at the pins.
        """
        code0 = self.code0_probes(result.bank, result.vtune)
        trim = self.damping(result.bank, result.vtune, result.code)
        plus_two = self.damping(result.bank, result.vtune, min(result.code + MARGIN_CODES, CODE_MAX))
        for name, damping in (("trim", trim), ("trim + 2", plus_two)):
            self.log(f"trim: verify at {name}, {damping.describe()}")
        return Verification(code0=code0, trim=trim, plus_two=plus_two)

    def _solve_vtune(self, bank, code, sweep, lower, upper, steps=0):
        """Interpolate VTUNE inside a bracket until the centre is on target."""
        if not lower[1] < self.target < upper[1]:
            raise TrimError(f"VTUNE bracket {lower} {upper} does not hold the target")
        if not lower[0] < upper[0]:
            raise TrimError(f"centre does not rise with VTUNE on bank {bank} at code {code}")
        while steps < TUNE_STEPS:
            steps += 1
            (low_v, low_f), (high_v, high_f) = lower, upper
            span = high_v - low_v
            guess = low_v + (self.target - low_f) / (high_f - low_f) * span

            # Keep the guess off the bracket ends so the bracket shrinks every step
            guess = min(max(guess, low_v + 0.25 * span), high_v - 0.25 * span)
            band = self._band(bank, guess, code, sweep)
            self.log(f"trim: VTUNE {guess:.4f} V centre {_ghz(band.centre)}")
            if abs(band.centre - self.target) <= self.tolerance:
                return guess, band
            if band.centre < self.target:
                lower = (guess, band.centre)
            else:
                upper = (guess, band.centre)
        raise TrimError(f"VTUNE did not centre bank {bank} code {code} within {TUNE_STEPS} steps")

    def _recentre_below_split(self, bank, vtune, code, slope):
        """Re-centre, stepping the code down while the band splits on the way."""
        # Moving the centre up raises the coupling, so a code found off centre can split there
        while True:
            try:
                vtune, _ = self._recentre(bank, vtune, code, slope)
                return vtune, code
            except SplitBandError as error:
                self.log(f"trim: code {code} splits while re-centring ({error}), trying code {code - SPLIT_STEP}")
                code -= SPLIT_STEP
                if code < 0:
                    raise self._no_code(bank, vtune) from error

    def _recentre(self, bank, vtune, code, slope):
        band = self._band(bank, vtune, code)
        self.log(f"trim: VTUNE {vtune:.4f} V centre {_ghz(band.centre)} at code {code}")
        if abs(band.centre - self.target) <= self.tolerance:
            return vtune, band

        # Step toward the target until it is bracketed
        point = (vtune, band.centre)
        move = 1.5 * (self.target - band.centre) / slope
        steps = 1
        while True:
            if abs(move) < MIN_VTUNE_STEP:
                move = np.copysign(MIN_VTUNE_STEP, move)
            trial = min(max(point[0] + move, VTUNE_MIN), VTUNE_MAX)
            if trial == point[0] or steps >= TUNE_STEPS:
                raise TrimError(f"no VTUNE centres bank {bank} at code {code} (last centre {_ghz(point[1])})")
            steps += 1
            trial_band = self._band(bank, trial, code)
            self.log(f"trim: VTUNE {trial:.4f} V centre {_ghz(trial_band.centre)}")
            if abs(trial_band.centre - self.target) <= self.tolerance:
                return trial, trial_band
            trial_point = (trial, trial_band.centre)
            if (trial_band.centre > self.target) != (point[1] > self.target):
                lower, upper = sorted([point, trial_point], key=lambda item: item[1])
                return self._solve_vtune(bank, code, self.sweep, lower, upper, steps)
            point = trial_point
            move *= 2.0

    def tune_search(self, code, sweep=None, points=TUNE_POINTS, refine=TUNE_REFINE, jump=TUNE_JUMP):
        """Centres that each bank reaches over VTUNE at one code.

        A state counts when both tanks are stable and the response is one
        band. Each bank is read at `points` evenly spaced VTUNE values, and
        an interval between two readings is halved, at most `refine` times,
        while one end counts and the other does not, or while both count
        and their centres are more than `jump` apart. The two VTUNE ends
        alone are not enough: the centre need not be monotonic in VTUNE, a
        bank can lose stability between its ends, and the centre jumps
        where the band splits. Neighbouring counted states whose centres
        lie within `jump` are taken to reach every centre between them,
        and each run of them gives one span.
        """
        if not (isinstance(points, (int, np.integer)) and points >= 2):
            raise TrimError(f"tune search needs at least two VTUNE points, got {points!r}")
        if not (isinstance(refine, (int, np.integer)) and refine >= 0):
            raise TrimError(f"refine must be a count of halvings, got {refine!r}")
        if not jump > 0.0:
            raise TrimError(f"centre jump limit must be positive, got {jump!r}")
        sweep = sweep or self.wide_sweep
        rows = []
        for bank in BANKS:
            found = [self._tune_point(bank, float(vtune), code, sweep)
                     for vtune in np.linspace(VTUNE_MIN, VTUNE_MAX, points)]

            # Halve intervals across a change of state or a jump of centre
            intervals = [(left, right, 0) for left, right in zip(found, found[1:])]
            while intervals:
                left, right, depth = intervals.pop(0)
                if depth >= refine or not (left.covered or right.covered):
                    continue
                if left.covered and right.covered and abs(right.centre - left.centre) <= jump:
                    continue
                middle = self._tune_point(bank, 0.5 * (left.vtune + right.vtune), code, sweep)
                found.append(middle)
                intervals += [(left, middle, depth + 1), (middle, right, depth + 1)]
            found.sort(key=lambda point: point.vtune)

            # Join counted neighbours into spans
            spans = []
            run = []
            for point in found:
                if run and not (point.covered and abs(point.centre - run[-1]) <= jump):
                    spans.append((min(run), max(run)))
                    run = []
                if point.covered:
                    run.append(point.centre)
            if run:
                spans.append((min(run), max(run)))

            centres = [point.centre for point in found if point.covered]
            steps = np.diff(centres)
            row = TuneRow(
                bank=bank,
                centre_low=min(low for low, _ in spans) if spans else None,
                centre_high=max(high for _, high in spans) if spans else None,
                stable=all(point.stable for point in found),
                spans=tuple(spans),
                points=tuple(found),
                monotonic=bool(np.all(steps > 0.0) or np.all(steps < 0.0)),
            )
            reach = ", ".join(f"{_ghz(low)} to {_ghz(high)}" for low, high in spans) or "no counted state"
            self.log(
                f"tune: code {code} bank {bank} centre {reach}"
                + ("" if row.stable else ", unstable in part")
                + ("" if row.monotonic else ", centre not monotonic in VTUNE")
            )
            rows.append(row)
        return rows

    def _tune_point(self, bank, vtune, code, sweep):
        first = self.admittance(bank, vtune, code, 1).conductance
        second = self.admittance(bank, vtune, code, 2).conductance
        stable = first > 0.0 and second > 0.0
        band = None
        split = False
        try:
            band = self.measure(bank, vtune, code, sweep)
            detail = f"centre {_ghz(band.centre)} bw {band.bw / 1e6:.2f} MHz dip {band.dip_db:.3f} dB"
        except SplitBandError as error:
            split = True
            detail = f"two separate bands ({error})"
        except MeasureError as error:
            # An unstable state's response means nothing, so only a stable one must have a band
            if stable:
                raise TrimError(f"bank {bank} VTUNE {vtune:.4f} V code {code}: {error}") from error
            detail = f"no band ({error})"
        point = TunePoint(
            vtune=vtune,
            centre=band.centre if band else None,
            bw=band.bw if band else None,
            dip_db=band.dip_db if band else None,
            gnet1=first,
            gnet2=second,
            split=split,
        )
        state = "counted" if point.covered else "unstable" if not stable else "not counted"
        self.log(
            f"tune: bank {bank} VTUNE {vtune:.4f} V {detail}, gnet1 {first * 1e3:.4f} mS "
            f"gnet2 {second * 1e3:.4f} mS, {state}"
        )
        return point
