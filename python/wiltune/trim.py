"""Filter trim search"""

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from .measure import MeasureError, SplitBandError, bandwidth, gnet

TARGET = 2.44e9
SWEEP = "ac lin 501 2.15g 2.75g"
WIDE_SWEEP = "ac lin 301 1.6g 3.4g"
RESPONSE = "v(outp)-v(outn)"
ADMITTANCES = ("1/(v(t1p)-v(t1n))", "1/(v(t2p)-v(t2n))")
BANKS = tuple(range(8))
CODE_MAX = 63
VTUNE_MIN = 0.1
VTUNE_MAX = 1.1
TOLERANCE = 2e6
DIP_LIMIT = 0.1
TUNE_STEPS = 12
MIN_VTUNE_STEP = 0.005


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class TrimResult:
    bank: int
    vtune: float
    code: int
    bw: float
    centre: float
    peak_db: float
    dip_db: float
    gnet1: float
    gnet2: float
    sweeps: int
    saturated: bool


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


class TuneRow(NamedTuple):
    bank: int
    centre_low: float
    centre_high: float
    stable: bool


def _ghz(value):
    return f"{value / 1e9:.4f} GHz"


class Trim:
    """Trim search of the coupled-tank filter on one Session.

    The deck holds `.param bank vtune code probe`. With probe=0 the filter
    is driven and the response expression is read. With probe=1 or 2 the
    other tank is shorted, 1 A is driven into the probed tank and the
    admittance expression is read.

    The centre is the midpoint of the -3 dB edges. At code 0 the band is
    wide and its edges can fall outside the narrow sweep, so the bank
    choice and the first VTUNE search use the wide sweep. The peak of the
    wide code 0 response is flat, so it is not used to centre. The code
    search and the final centring use the narrow sweep. The search assumes
    that the dip and the loss of stability both grow with the code.
    """

    def __init__(
        self,
        session,
        target=TARGET,
        sweep=SWEEP,
        wide_sweep=WIDE_SWEEP,
        response=RESPONSE,
        admittances=ADMITTANCES,
        tolerance=TOLERANCE,
        dip_limit=DIP_LIMIT,
        log=print,
    ):
        if len(admittances) != 2:
            raise TrimError("two admittance expressions are needed, one per tank")
        self.session = session
        self.target = float(target)
        self.sweep = sweep
        self.wide_sweep = wide_sweep
        self.response_expression = response
        self.admittances = tuple(admittances)
        self.tolerance = float(tolerance)
        self.dip_limit = float(dip_limit)
        self.log = log
        self._state = None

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
            self.session.set(bank=state[0], vtune=state[1], code=state[2], probe=state[3])
            self._state = state

    def response(self, bank, vtune, code, sweep=None):
        """Frequency and complex response at one setting."""
        self._apply(bank, vtune, code, 0)
        self.session.run(sweep or self.sweep)
        return self.session.scale(), self.session.vector(self.response_expression)

    def admittance(self, bank, vtune, code, tank):
        """Resonance of one tank (1 or 2) with the other one shorted."""
        if tank not in (1, 2):
            raise TrimError(f"tank {tank!r} is not 1 or 2")
        self._apply(bank, vtune, code, tank)
        self.session.run(self.sweep)
        freq = self.session.scale()
        admittance = self.session.vector(self.admittances[tank - 1])
        try:
            return gnet(freq, admittance)
        except MeasureError as error:
            raise TrimError(f"tank {tank} at bank {bank} VTUNE {vtune:.4f} V code {code}: {error}") from error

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

    def run(self):
        """Choose bank, VTUNE and code, and return the trimmed filter."""
        start = self.session.sweeps

        # Choose the bank at code 0
        self.log(f"trim: centre at code 0 on {_ghz(self.target)}")
        ranges = {}
        for bank in BANKS:
            low = self._band(bank, VTUNE_MIN, 0, self.wide_sweep).centre
            high = self._band(bank, VTUNE_MAX, 0, self.wide_sweep).centre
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

        # Search the highest passing code
        passed, detail = self._passes(bank, vtune, 0)
        if not passed:
            if detail.startswith("unstable"):
                raise TrimError(f"unstable at every code ({detail} at code 0)")
            raise TrimError(f"code 0 already fails ({detail})")
        lowest_fail = CODE_MAX + 1
        code = 0
        while lowest_fail - code > 1:
            trial = (code + lowest_fail) // 2
            passed, detail = self._passes(bank, vtune, trial)
            self.log(f"trim: code {trial} {'passes' if passed else 'fails'} ({detail})")
            if passed:
                code = trial
            else:
                lowest_fail = trial
        saturated = code == CODE_MAX
        self.log(f"trim: code {code}" + (" (saturated, every code passes)" if saturated else ""))

        # Centre again at the trim code
        vtune, band = self._recentre(bank, vtune, code, slope)
        first = self.admittance(bank, vtune, code, 1)
        second = self.admittance(bank, vtune, code, 2)
        result = TrimResult(
            bank=bank,
            vtune=vtune,
            code=code,
            bw=band.bw,
            centre=band.centre,
            peak_db=band.peak_db,
            dip_db=band.dip_db,
            gnet1=first.conductance,
            gnet2=second.conductance,
            sweeps=self.session.sweeps - start,
            saturated=saturated,
        )
        self.log(
            f"trim: bank {bank} VTUNE {vtune:.4f} V code {code} centre {_ghz(band.centre)} "
            f"bw {band.bw / 1e6:.2f} MHz dip {band.dip_db:.3f} dB gnet1 {first.conductance * 1e3:.4f} mS "
            f"gnet2 {second.conductance * 1e3:.4f} mS in {result.sweeps} sweeps"
        )
        return result

    def _passes(self, bank, vtune, code):
        first = self.admittance(bank, vtune, code, 1).conductance
        second = self.admittance(bank, vtune, code, 2).conductance
        conductances = f"gnet1 {first * 1e3:.4f} mS gnet2 {second * 1e3:.4f} mS"
        if first <= 0.0 or second <= 0.0:
            return False, f"unstable, {conductances}"
        try:
            band = self._band(bank, vtune, code)
        except SplitBandError:
            return False, f"two separate bands, {conductances}"
        passed = band.dip_db <= self.dip_limit
        return passed, f"dip {band.dip_db:.3f} dB, {conductances}"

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

    def tune_search(self, code, sweep=None):
        """Centre at both VTUNE ends of every bank, and whether both tanks are stable there."""
        rows = []
        for bank in BANKS:
            centres = []
            stable = True
            for vtune in (VTUNE_MIN, VTUNE_MAX):
                first = self.admittance(bank, vtune, code, 1).conductance
                second = self.admittance(bank, vtune, code, 2).conductance
                stable = stable and first > 0.0 and second > 0.0
                centres.append(self._band(bank, vtune, code, sweep or self.wide_sweep).centre)
            row = TuneRow(bank=bank, centre_low=centres[0], centre_high=centres[1], stable=stable)
            self.log(
                f"tune: code {code} bank {bank} centre {_ghz(row.centre_low)} to {_ghz(row.centre_high)}"
                f" {'stable' if stable else 'unstable'}"
            )
            rows.append(row)
        return rows
