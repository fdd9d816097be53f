"""Filter trim search"""

from dataclasses import dataclass
from typing import NamedTuple, Optional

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
TUNE_POINTS = 5
TUNE_REFINE = 5
TUNE_JUMP = 8e6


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
