"""Transient waveform measurements"""

import numpy as np

from .measure import MeasureError, number

# Fewest samples per cycle of a tone over its window
CYCLE_SAMPLES = 20


def _waveform(time, value):
    """Time and value as float arrays of one length, time never falling."""
    arrays = []
    for name, values in (("time", time), ("value", value)):
        data = np.asarray(values)
        if data.dtype.kind not in "iuf":
            raise MeasureError(f"{name} must hold real numbers, got {data.dtype}")
        if data.ndim != 1:
            raise MeasureError(f"{name} must be one-dimensional, got shape {data.shape}")
        if data.size < 2:
            raise MeasureError(f"{name} has {data.size} points, at least 2 are needed")
        if not np.all(np.isfinite(data)):
            raise MeasureError(f"{name} contains NaN or inf")
        arrays.append(data.astype(float))
    time, value = arrays
    if value.size != time.size:
        raise MeasureError(f"value has {value.size} points, time has {time.size}")
    if np.any(np.diff(time) < 0.0) or not time[-1] > time[0]:
        raise MeasureError("time must rise")
    return time, value


def settle_time(time, value, final, share):
    """Time from which the value stays within share of its final value, or None.

    The band is share * |final| either side of final. The time returned is
    the sample after the last one outside the band, or the first sample if
    none is outside. None means the waveform ends outside the band.
    """
    time, value = _waveform(time, value)
    final = number("final value", final)
    share = number("share", share)
    if share <= 0.0:
        raise MeasureError(f"share must be positive, got {share!r}")
    if final == 0.0:
        raise MeasureError("final value is zero, so a relative band has no width")

    # Find the last sample outside the band
    outside = np.abs(value - final) > share * abs(final)
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def tone_amplitude(time, value, frequency, start, window):
    """Peak amplitude of one tone over a window, by a direct Fourier sum.

    Take a window of whole cycles of the spacing between tones, or the
    other tones leak into the sum.
    """
    time, value = _waveform(time, value)
    frequency = number("frequency", frequency)
    start = number("start", start)
    window = number("window", window)
    if frequency <= 0.0 or window <= 0.0:
        raise MeasureError("frequency and window must be positive")
    if start < time[0] or start + window > time[-1]:
        raise MeasureError(f"window {start:.6g} s to {start + window:.6g} s is not covered by data "
                           f"from {time[0]:.6g} s to {time[-1]:.6g} s")

    # Check the sampling of the window
    inside = (time >= start) & (time <= start + window)
    count = int(inside.sum())
    if count < CYCLE_SAMPLES * frequency * window:
        raise MeasureError(f"{count} samples are too few for {frequency / 1e9:.3f} GHz over "
                           f"{window * 1e9:.3f} ns, {CYCLE_SAMPLES} a cycle are needed")

    # Sum over the window
    t = time[inside]
    v = value[inside]
    phase = np.exp(-2j * np.pi * frequency * t)
    return float(2.0 * abs(np.trapezoid(v * phase, t)) / (t[-1] - t[0]))


def average(time, value, inside):
    """Time average of a waveform over a window, given as a run of selected samples."""
    time, value = _waveform(time, value)
    mask = np.asarray(inside)
    if mask.dtype != bool or mask.shape != time.shape:
        raise MeasureError(f"window must be a boolean mask of {time.size} samples")
    selected = np.flatnonzero(mask)
    if selected.size < 2:
        raise MeasureError(f"window holds {selected.size} samples, at least 2 are needed")
    if np.any(np.diff(selected) != 1):
        raise MeasureError("window must be one unbroken run of samples")

    # Integrate over the window
    t = time[mask]
    if not t[-1] > t[0]:
        raise MeasureError("window spans no time")
    return float(np.trapezoid(value[mask], t) / (t[-1] - t[0]))
