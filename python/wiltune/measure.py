"""Filter response measurements"""

from dataclasses import dataclass
from typing import NamedTuple, Optional

import numpy as np

HALF_POWER_DB = 10.0 * np.log10(2.0)
HUMP_WINDOW_DB = 20.0
MIN_POINTS = 5
MIN_WINDOW_SAMPLES = 16

# Noise figure reference temperature, kelvin
T0 = 290.0


class MeasureError(ValueError):
    pass


class NoEdgeError(MeasureError):
    pass


class SplitBandError(MeasureError):
    pass


class Humps(NamedTuple):
    freq: tuple
    gain_db: tuple
    peak_db: float
    dip_db: float

    @property
    def count(self):
        return len(self.freq)

    def describe(self):
        listed = ", ".join(f"{freq / 1e9:.4f} GHz {gain:.2f} dB" for freq, gain in zip(self.freq, self.gain_db))
        return f"{self.count} hump{'s' if self.count != 1 else ''} ({listed}), dip {self.dip_db:.3f} dB"


@dataclass(frozen=True)
class Bandwidth:
    f_low: float
    f_high: float
    bw: float
    centre: float
    peak_db: float
    peak_freq: float
    centre_db: float
    dip_db: float
    humps: Humps


class Resonance(NamedTuple):
    conductance: float
    frequency: float


class Gap(NamedTuple):
    width: float
    start: Optional[float]
    end: Optional[float]


def _real_axis(name, values):
    axis = np.asarray(values)
    if axis.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {axis.shape}")
    if np.iscomplexobj(axis):
        raise MeasureError(f"{name} must be real")
    axis = axis.astype(float)
    if axis.size < MIN_POINTS:
        raise MeasureError(f"{name} has {axis.size} points, at least {MIN_POINTS} are needed")
    if not np.all(np.isfinite(axis)):
        raise MeasureError(f"{name} contains NaN or inf")
    if not np.all(np.diff(axis) > 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return axis


def _samples(name, values, length):
    data = np.asarray(values)
    if data.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {data.shape}")
    if data.size != length:
        raise MeasureError(f"{name} has {data.size} points, expected {length}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name} contains NaN or inf")
    return data


def _crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) / (y1 - y0) * (x1 - x0)


def _gain_db(freq, h):
    """Frequency axis, gain in dB with a floor 300 dB under the peak, and the peak's index."""
    freq = _real_axis("freq", freq)
    gain = np.abs(_samples("response", h, freq.size)).astype(float)
    peak = gain.max()
    if peak <= 0.0:
        raise MeasureError("response is zero at every point")
    gain_db = 20.0 * np.log10(np.maximum(gain, peak * 1e-15))
    return freq, gain_db, int(np.argmax(gain_db))


def bandwidth(freq, h):
    """Half-power band of a response.

    The edges are found by linear interpolation of the gain in dB between
    sweep points, referred to the highest point of the sweep. The humps and
    the dip are those of humps(), over the whole sweep and not only inside
    the band.
    """
    freq, gain_db, peak_index = _gain_db(freq, h)
    peak_db = float(gain_db[peak_index])
    level = peak_db - HALF_POWER_DB

    # Locate the band
    inside = np.flatnonzero(gain_db >= level)
    if inside[0] == 0:
        raise NoEdgeError(
            f"no low -3 dB edge in the sweep: gain at {freq[0]:.6g} Hz is "
            f"{gain_db[0]:.2f} dB against a peak of {peak_db:.2f} dB"
        )
    if inside[-1] == freq.size - 1:
        raise NoEdgeError(
            f"no high -3 dB edge in the sweep: gain at {freq[-1]:.6g} Hz is "
            f"{gain_db[-1]:.2f} dB against a peak of {peak_db:.2f} dB"
        )
    if np.any(np.diff(inside) != 1):
        gaps = np.flatnonzero(np.diff(inside) != 1)
        split = freq[inside[gaps[0]]]
        raise SplitBandError(f"response above peak-3 dB splits into separate bands near {split:.6g} Hz")
    first, last = int(inside[0]), int(inside[-1])

    # Interpolate the edges
    f_low = _crossing(freq[first - 1], freq[first], gain_db[first - 1], gain_db[first], level)
    f_high = _crossing(freq[last], freq[last + 1], gain_db[last], gain_db[last + 1], level)
    centre = 0.5 * (f_low + f_high)
    centre_db = float(np.interp(centre, freq, gain_db))

    # Count the humps of the whole sweep
    found = humps(freq, h)

    return Bandwidth(
        f_low=float(f_low),
        f_high=float(f_high),
        bw=float(f_high - f_low),
        centre=float(centre),
        peak_db=peak_db,
        peak_freq=float(freq[peak_index]),
        centre_db=centre_db,
        dip_db=found.dip_db,
        humps=found,
    )


def humps(freq, h, window_db=HUMP_WINDOW_DB):
    """Local maxima of the gain within window_db of its peak, and the dip.

    A maximum counts however far below the -3 dB level it sits, because
    past critical coupling the lower hump of two coupled tanks falls away
    while the upper one grows, and the band then holds the upper hump
    alone. The dip is the peak gain minus the lowest gain between the
    outermost counted maxima, and zero for one maximum. Maxima are read at
    sweep points.
    """
    if not (np.isfinite(window_db) and window_db > 0.0):
        raise MeasureError(f"hump window must be a positive number of dB, got {window_db!r}")
    freq, gain_db, peak_index = _gain_db(freq, h)
    peak_db = float(gain_db[peak_index])
    if peak_index in (0, freq.size - 1):
        raise NoEdgeError(f"the response peaks at the end of the sweep ({freq[peak_index]:.6g} Hz)")

    # Keep interior maxima near the peak
    inner = gain_db[1:-1]
    rising = inner > gain_db[:-2]
    falling = inner >= gain_db[2:]
    near = inner >= peak_db - window_db
    maxima = np.flatnonzero(rising & falling & near) + 1

    # Measure the dip between the outer maxima
    dip_db = 0.0
    if maxima.size >= 2:
        dip_db = float(peak_db - gain_db[maxima[0] : maxima[-1] + 1].min())
    return Humps(
        freq=tuple(float(value) for value in freq[maxima]),
        gain_db=tuple(float(value) for value in gain_db[maxima]),
        peak_db=peak_db,
        dip_db=dip_db,
    )


def gnet(freq, y):
    """Net conductance of a tank at its resonance.

    The resonance is the one point where Im(Y) crosses zero from negative
    (inductive) to positive (capacitive). Any other zero crossing in the
    sweep is rejected, because the result would depend on which one was
    taken.
    """
    freq = _real_axis("freq", freq)
    admittance = _samples("admittance", y, freq.size)
    if not np.iscomplexobj(admittance):
        raise MeasureError("admittance must be complex")
    susceptance = admittance.imag.astype(float)
    conductance = admittance.real.astype(float)

    # Find sign changes of the susceptance
    positive = susceptance >= 0.0
    rising = np.flatnonzero(~positive[:-1] & positive[1:])
    falling = np.flatnonzero(positive[:-1] & ~positive[1:])
    if rising.size == 0:
        raise MeasureError(
            f"no resonance between {freq[0]:.6g} and {freq[-1]:.6g} Hz: Im(Y) does not cross zero upward"
        )
    if rising.size + falling.size > 1:
        where = ", ".join(f"{freq[index]:.6g}" for index in np.sort(np.concatenate([rising, falling])))
        raise MeasureError(f"Im(Y) crosses zero more than once (near {where} Hz)")

    # Interpolate at the crossing
    index = int(rising[0])
    fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    frequency = freq[index] + fraction * (freq[index + 1] - freq[index])
    value = conductance[index] + fraction * (conductance[index + 1] - conductance[index])
    return Resonance(conductance=float(value), frequency=float(frequency))


def beat_period(f0, k):
    """Beat period of two coupled tanks with mode spacing k*f0."""
    if not (np.isfinite(f0) and np.isfinite(k)) or f0 <= 0.0 or k <= 0.0:
        raise MeasureError(f"beat period needs positive f0 and k, got f0={f0!r} k={k!r}")
    return 1.0 / (k * f0)


def _window_mean(time, energy, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:.6g} s to {stop:.6g} s is not covered by data from {time[0]:.6g} s to {time[-1]:.6g} s"
        )
    inner = (time > start) & (time < stop)
    count = int(np.count_nonzero(inner))
    if count < MIN_WINDOW_SAMPLES:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s holds only {count} samples")
    points = np.concatenate([[start], time[inner], [stop]])
    values = np.concatenate(
        [[np.interp(start, time, energy)], energy[inner], [np.interp(stop, time, energy)]]
    )
    return float(np.trapezoid(values, points) / (stop - start))


def ring_ratio(t, v1, v2, t_start, window, beat, t_late=None):
    """Growth of the ringing of two coupled tanks from one window to a later one.

    The amplitude is sqrt(mean(v1^2 + v2^2)) over each window. The sum is
    used because energy moves between the tanks at the beat frequency, so
    the amplitude of either tank alone rises and falls within one beat
    period. The windows must span at least two beat periods for the same
    reason. Returns late amplitude over early amplitude.
    """
    time = _real_axis("t", t)
    first = _samples("v1", v1, time.size).astype(float)
    second = _samples("v2", v2, time.size).astype(float)
    for name, value in (("t_start", t_start), ("window", window), ("beat", beat)):
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    if beat <= 0.0:
        raise MeasureError(f"beat period must be positive, got {beat!r}")
    if window < 2.0 * beat:
        raise MeasureError(f"window {window:.6g} s is shorter than two beat periods ({2.0 * beat:.6g} s)")
    late_start = t_start + window if t_late is None else float(t_late)
    if not np.isfinite(late_start) or late_start < t_start + window:
        raise MeasureError(f"late window at {late_start!r} s overlaps the early window")

    # Average the total energy
    energy = first**2 + second**2
    early = _window_mean(time, energy, t_start, t_start + window)
    late = _window_mean(time, energy, late_start, late_start + window)
    if early <= 0.0:
        raise MeasureError("no signal in the early window")
    return float(np.sqrt(late / early))


def coverage_gap(intervals, lo, hi):
    """Widest part of [lo, hi] that no interval covers.

    Intervals can come in any order and with either end first. Returns a
    zero width with no position when the range is fully covered.
    """
    if not (np.isfinite(lo) and np.isfinite(hi)) or not lo < hi:
        raise MeasureError(f"coverage range must satisfy lo < hi, got {lo!r} and {hi!r}")
    spans = []
    for interval in intervals:
        ends = np.asarray(interval, dtype=float)
        if ends.shape != (2,) or not np.all(np.isfinite(ends)):
            raise MeasureError(f"interval {interval!r} is not two finite numbers")
        spans.append((float(ends.min()), float(ends.max())))
    spans.sort()

    # Walk the sorted intervals
    widest = Gap(0.0, None, None)
    reach = lo
    for start, stop in spans + [(hi, hi)]:
        gap_start, gap_end = reach, min(start, hi)
        if gap_end - gap_start > widest.width:
            widest = Gap(gap_end - gap_start, gap_start, gap_end)
        reach = max(reach, stop)
        if reach >= hi:
            break
    return widest


def wiring_codes(resistance, frequency, inductance, lsb):
    """DAC codes that a series tank resistance costs.

    At resonance the tank capacitance carries the current of 1/(omega L),
    so a series resistance R adds R/(omega L)^2 of parallel loss, which
    the pair must cancel at `lsb` siemens per code.
    """
    for name, value in (("resistance", resistance), ("frequency", frequency),
                        ("inductance", inductance), ("lsb", lsb)):
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    if resistance < 0.0:
        raise MeasureError(f"resistance must not be negative, got {resistance!r}")
    if frequency <= 0.0 or inductance <= 0.0 or lsb <= 0.0:
        raise MeasureError("frequency, inductance and the LSB conductance must be positive")
    reactance = 2.0 * np.pi * frequency * inductance
    return float(resistance / reactance**2 / lsb)


def number(name, value):
    """A finite real number, or MeasureError naming it."""
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not np.isfinite(found):
        raise MeasureError(f"{name} is not finite")
    return found


def noise_figure(output, source, kelvin):
    """Noise figure in dB from output noise power densities (V^2/Hz).

    output is the total at the output and source is the share of the source
    resistance in it, simulated at kelvin. The source share is referred to
    T0 before the device's added noise is divided by it.
    """
    output, source, kelvin = (number(name, value) for name, value in
                              (("output", output), ("source", source), ("kelvin", kelvin)))
    if source <= 0.0 or kelvin <= 0.0:
        raise MeasureError(f"source density and temperature must be positive, got {source!r} and {kelvin!r}")
    if output < source:
        raise MeasureError(f"output density {output:.6g} is below the source's share {source:.6g} in it")

    # Refer the source to T0
    added = output - source
    factor = 1 + added / (source * T0 / kelvin)
    return float(10 * np.log10(factor))


def mode_poles(freq, h, pairs=2, iterations=30, max_error=0.01):
    """Upper-half-plane poles of a band-limited response, by vector fitting.

    The response is fitted over the sweep given as `pairs` conjugate pole
    pairs with a constant and a term in s, all with real coefficients.
    Returns the poles in rad/s, lowest frequency first, and the RMS fit
    error relative to the RMS response. A fit whose error is over
    max_error, or that ends with a real pole, raises MeasureError.
    """
    freq = _real_axis("freq", freq)
    response = _samples("response", h, freq.size).astype(complex)
    if not (isinstance(pairs, (int, np.integer)) and pairs >= 1):
        raise MeasureError(f"pole pairs must be a positive count, got {pairs!r}")
    if not (isinstance(iterations, (int, np.integer)) and iterations >= 1):
        raise MeasureError(f"iterations must be a positive count, got {iterations!r}")
    unknowns = 4 * pairs + 2
    if freq.size < 2 * unknowns:
        raise MeasureError(f"{freq.size} points are too few to fit {pairs} pole pairs, at least {2 * unknowns} needed")
    if freq[0] <= 0.0:
        raise MeasureError("fit frequencies must be positive")
    level = np.sqrt(np.mean(np.abs(response) ** 2))
    if level <= 0.0:
        raise MeasureError("response is zero at every point")

    # Normalise frequency and level
    reference = float(np.mean(freq))
    s = 1j * freq / reference
    data = response / level

    def pair_basis(poles):
        columns = []
        for pole in poles:
            columns += [1.0 / (s - pole) + 1.0 / (s - np.conj(pole)),
                        1j / (s - pole) - 1j / (s - np.conj(pole))]
        return np.stack(columns, axis=1)

    def solve(matrix, rhs):
        stacked = np.vstack([matrix.real, matrix.imag])
        norms = np.linalg.norm(stacked, axis=0)
        norms[norms == 0.0] = 1.0
        solution = np.linalg.lstsq(stacked / norms, np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]
        return solution / norms

    # Start from lightly damped poles spread over the band
    span = (freq[0] / reference, freq[-1] / reference)
    heights = span[0] + (span[1] - span[0]) * np.arange(1, pairs + 1) / (pairs + 1)
    poles = heights * (-0.01 + 1j)
    constant = np.stack([np.ones_like(s), s], axis=1)

    # Relocate the poles to the zeros of the weighting function
    for _ in range(iterations):
        basis = pair_basis(poles)
        matrix = np.hstack([basis, constant, -data[:, None] * basis])
        weights = solve(matrix, data)[2 * pairs + 2:]
        state = np.zeros((2 * pairs, 2 * pairs))
        drive = np.zeros(2 * pairs)
        for index, pole in enumerate(poles):
            block = slice(2 * index, 2 * index + 2)
            state[block, block] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            drive[2 * index] = 2.0
        zeros = np.linalg.eigvals(state - np.outer(drive, weights))
        upper = zeros[zeros.imag > 0.0]
        if upper.size != pairs:
            raise MeasureError(f"the fit ended with real poles, not {pairs} conjugate pairs")
        found = -np.abs(upper.real) + 1j * upper.imag
        found = found[np.argsort(found.imag)]
        moved = float(np.max(np.abs(found - poles)))
        poles = found
        if moved < 1e-12:
            break

    # Fit the residues at the final poles, and the error
    matrix = np.hstack([pair_basis(poles), constant])
    fitted = matrix @ solve(matrix, data)
    error = float(np.sqrt(np.mean(np.abs(fitted - data) ** 2)))
    if not np.isfinite(error) or error > max_error:
        raise MeasureError(f"{pairs} pole pairs fit the response with an RMS error of {error:.3g}, "
                           f"over the limit of {max_error:.3g}")
    return tuple(complex(pole) * 2.0 * np.pi * reference for pole in poles), error
