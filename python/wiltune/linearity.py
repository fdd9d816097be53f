"""Cubic fits, tone amplitudes and third-order intercept"""

import math
from typing import NamedTuple

import numpy as np

# Tone power is referred to this differential resistance: P = V**2 / (2 R) for a peak V
REFERENCE_OHM = 100.0

# IM3 slope accepted as the small-signal region
SLOPE3_TOLERANCE = 0.3


class LinearityError(ValueError):
    pass


class OddFit(NamedTuple):
    coefficients: tuple    # a1, a3, a5 ... of y = a1 x + a3 x**3 + ...
    span: float            # fit range, +-span in x
    residual: float        # rms error over the largest |y| in the range

    @property
    def a1(self):
        return self.coefficients[0]

    @property
    def a3(self):
        return self.coefficients[1]

    @property
    def c3(self):
        """Third-order coefficient relative to the first, 1/unit**2."""
        return self.a3 / self.a1


def _finite_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LinearityError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise LinearityError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise LinearityError(f"{name} holds NaN or inf")
    return array


def odd_fit(x, y, span, order=5):
    """Least-squares odd polynomial through the origin over |x| <= span.

    The offset at x = 0 is taken out first, because a DC sweep of a
    differential block carries a small one from mismatch or solver tolerance.
    """
    x = _finite_array("x", x)
    y = _finite_array("y", y)
    if x.size != y.size:
        raise LinearityError(f"x has {x.size} points and y has {y.size}")
    if order < 3 or order % 2 == 0:
        raise LinearityError(f"order {order} must be odd and at least 3")
    if not span > 0.0:
        raise LinearityError(f"span {span!r} must be positive")
    inside = np.abs(x) <= span * (1.0 + 1e-9)
    terms = (order + 1) // 2
    if np.count_nonzero(inside) < 2 * terms + 1:
        raise LinearityError(f"only {np.count_nonzero(inside)} points lie within +-{span:g}")
    if x[inside].min() > -0.9 * span or x[inside].max() < 0.9 * span:
        raise LinearityError(f"the sweep does not reach +-{span:g}")

    # Remove the offset at zero
    offset = float(np.interp(0.0, x, y)) if np.all(np.diff(x) > 0) else None
    if offset is None:
        raise LinearityError("x must rise monotonically")
    xs = x[inside]
    ys = y[inside] - offset

    # Solve for the odd coefficients
    powers = np.column_stack([xs ** (2 * k + 1) for k in range(terms)])
    coefficients, *_ = np.linalg.lstsq(powers, ys, rcond=None)
    error = ys - powers @ coefficients
    scale = np.max(np.abs(ys))
    if scale == 0.0:
        raise LinearityError("y does not change over the fit range")
    if coefficients[0] == 0.0:
        raise LinearityError("the linear coefficient is zero")
    residual = float(np.sqrt(np.mean(error ** 2)) / scale)
    return OddFit(tuple(float(value) for value in coefficients), float(span), residual)


def dbm(peak_volts, resistance=REFERENCE_OHM):
    """Power of a tone with this differential peak voltage, in dBm."""
    if not peak_volts > 0.0:
        raise LinearityError(f"tone amplitude {peak_volts!r} must be positive")
    return 10.0 * math.log10(peak_volts ** 2 / (2.0 * resistance) / 1e-3)


def peak_volts(power_dbm, resistance=REFERENCE_OHM):
    """Differential peak voltage of a tone of this power."""
    if not math.isfinite(power_dbm):
        raise LinearityError(f"tone power {power_dbm!r} is not a number")
    return math.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))


def emf(power_dbm, resistance=REFERENCE_OHM):
    """Differential EMF amplitude of a source that has this available power.

    A matched load takes half the EMF, so the peak EMF is twice peak_volts().
    """
    try:
        power_dbm = float(power_dbm)
        resistance = float(resistance)
    except (TypeError, ValueError):
        raise LinearityError(f"source power {power_dbm!r} and resistance {resistance!r} must be numbers") from None
    if not math.isfinite(power_dbm):
        raise LinearityError(f"source power {power_dbm!r} is not a number")
    if not (math.isfinite(resistance) and resistance > 0.0):
        raise LinearityError(f"source resistance {resistance!r} must be positive")
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))


def tone(time, envelope, frequency):
    """Complex amplitude of one tone of a complex envelope.

    The window must hold a whole number of cycles of the tone, on an even
    time step, so that other tones spaced by multiples of 1 / window fall
    on zeros of the transform.
    """
    time = _finite_array("time", time)
    envelope = np.asarray(envelope, dtype=complex)
    if envelope.shape != time.shape:
        raise LinearityError(f"time has {time.size} points and the envelope {envelope.size}")
    if not np.all(np.isfinite(envelope)):
        raise LinearityError("the envelope holds NaN or inf")
    if time.size < 16:
        raise LinearityError(f"{time.size} samples are too few")
    step = np.diff(time)
    if np.any(step <= 0.0) or not np.allclose(step, step[0], rtol=1e-6, atol=0.0):
        raise LinearityError("samples must be evenly spaced in time")
    window = step[0] * time.size
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6:
        raise LinearityError(f"the {window * 1e9:.3f} ns window holds {cycles:.4f} cycles of {frequency:g} Hz")
    phase = np.exp(-2j * np.pi * frequency * (time - time[0]))
    return complex(np.mean(envelope * phase))


class Intercept(NamedTuple):
    iip3_dbm: float
    fundamental_slope: float
    im3_slope: float
    worst_side: str          # "lower" or "upper": the larger IM3 product at the top level
    levels_dbm: tuple
    fundamental_dbm: tuple
    im3_dbm: tuple


def intercept(levels_dbm, fundamental, im3_lower, im3_upper, resistance=REFERENCE_OHM):
    """Input third-order intercept from two-tone runs at several levels.

    levels_dbm are the input tone powers. fundamental, im3_lower and
    im3_upper are output peak amplitudes (any one unit) at each level, the
    fundamental being the weaker of the two output tones. At each level the
    larger of the two IM3 products counts. Lines of slope one and three are
    laid through the points and crossed. The fitted slopes are returned,
    and the IM3 slope must lie within SLOPE3_TOLERANCE of three, or the
    levels are not in the small-signal region.
    """
    levels = _finite_array("levels", levels_dbm)
    arrays = [_finite_array(name, values) for name, values in
              (("fundamental", fundamental), ("lower IM3", im3_lower), ("upper IM3", im3_upper))]
    if len(levels) < 2:
        raise LinearityError("at least two levels are needed")
    if any(array.size != levels.size for array in arrays):
        raise LinearityError("every list needs one value per level")
    if np.any(np.diff(levels) <= 0.0):
        raise LinearityError("levels must rise")
    if any(np.any(array <= 0.0) for array in arrays):
        raise LinearityError("amplitudes must be positive")
    fund, lower, upper = arrays
    worst = np.maximum(lower, upper)
    side = "lower" if lower[-1] >= upper[-1] else "upper"

    # Output powers on the input's scale
    fund_db = np.array([dbm(value, resistance) for value in fund])
    im3_db = np.array([dbm(value, resistance) for value in worst])

    # Fit both lines and cross them
    slope1, _ = np.polyfit(levels, fund_db, 1)
    slope3, _ = np.polyfit(levels, im3_db, 1)
    if abs(slope3 - 3.0) > SLOPE3_TOLERANCE:
        raise LinearityError(f"IM3 slope {slope3:.2f} dB/dB is not near 3, so the levels are not small-signal")
    gain = np.mean(fund_db - levels)
    offset3 = np.mean(im3_db - 3.0 * levels)
    iip3 = float((gain - offset3) / 2.0)
    return Intercept(iip3, float(slope1), float(slope3), side, tuple(levels),
                     tuple(fund_db), tuple(im3_db))
