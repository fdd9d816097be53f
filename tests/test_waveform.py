"""Waveform measurement tests"""

import math

import numpy as np
import pytest

from wiltune.measure import MeasureError
from wiltune.waveform import average, settle_time, tone_amplitude

STEP = 10e-12
TAU = 100e-9
T_STEP = 200e-9
SETTLE = 0.02


def first_order(initial, final, tau=TAU, stop=2e-6, step=0.1e-9):
    time = np.arange(round(stop / step) + 1) * step
    value = np.where(time < T_STEP, initial,
                     final + (initial - final) * np.exp(-(time - T_STEP) / tau))
    return time, value


def tones(amplitudes, frequencies, phases=(0.7, -1.1), stop=181e-9, step=STEP):
    time = np.arange(round(stop / step) + 1) * step
    value = sum(amplitude * np.cos(2.0 * np.pi * frequency * time + phase)
                for amplitude, frequency, phase in zip(amplitudes, frequencies, phases))
    return time, value


# Settle time of a first-order step
@pytest.mark.parametrize("initial, final", [(0.0, 1.2e-3), (2.4e-3, 1.2e-3), (-1.0, -0.5)])
def test_first_order_settles_at_tau_ln50(initial, final):
    time, value = first_order(initial, final)
    found = settle_time(time, value, final, SETTLE)
    expected = T_STEP + TAU * math.log(50.0)
    print(f"step {initial:g} to {final:g}: within 2% at {found * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert found == pytest.approx(expected, abs=0.2e-9)


def test_band_is_relative_to_the_final_value():
    # A 0.8 mA fall to 1.2 mA leaves the 24 uA band at tau ln(0.8 / 0.024)
    time, value = first_order(2.0e-3, 1.2e-3)
    found = settle_time(time, value, 1.2e-3, SETTLE)
    expected = T_STEP + TAU * math.log(0.8 / 0.024)
    print(f"step 2 to 1.2 mA: within 2% at {found * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert found == pytest.approx(expected, abs=0.2e-9)


def test_settle_follows_tau():
    time, value = first_order(0.0, 1.0, tau=2.0 * TAU, stop=4e-6)
    found = settle_time(time, value, 1.0, SETTLE)
    assert found == pytest.approx(T_STEP + 2.0 * TAU * math.log(50.0), abs=0.2e-9)


def test_settle_takes_the_last_exit():
    time, value = first_order(0.0, 1.0)
    glitch = (time >= 1.2e-6) & (time < 1.25e-6)
    value[glitch] = 1.05
    found = settle_time(time, value, 1.0, SETTLE)
    print(f"glitch at 1.2 us: within 2% from {found * 1e6:.4f} us")
    assert found == pytest.approx(1.25e-6, abs=0.2e-9)


def test_settled_from_the_start():
    time = np.linspace(0.0, 1e-6, 101)
    assert settle_time(time, np.full(time.size, 1.01), 1.0, SETTLE) == 0.0


def test_never_settles():
    time, value = first_order(0.0, 1.0, tau=1e-6)
    assert settle_time(time, value, 1.0, SETTLE) is None
    ringing = 1.0 + 0.05 * np.cos(2.0 * np.pi * 10e6 * time)
    assert settle_time(time, ringing, 1.0, SETTLE) is None


def test_settle_rejects_bad_input():
    time, value = first_order(0.0, 1.0)
    with pytest.raises(MeasureError, match="at least"):
        settle_time([], [], 1.0, SETTLE)
    with pytest.raises(MeasureError, match="points"):
        settle_time(time, value[:-1], 1.0, SETTLE)
    broken = value.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        settle_time(time, broken, 1.0, SETTLE)
    with pytest.raises(MeasureError, match="real numbers"):
        settle_time(time, ["a"] * time.size, 1.0, SETTLE)
    with pytest.raises(MeasureError, match="rise"):
        settle_time(time[::-1], value, 1.0, SETTLE)
    with pytest.raises(MeasureError, match="final"):
        settle_time(time, value, np.nan, SETTLE)
    with pytest.raises(MeasureError, match="zero"):
        settle_time(time, value, 0.0, SETTLE)
    with pytest.raises(MeasureError, match="share"):
        settle_time(time, value, 1.0, -0.02)
    with pytest.raises(MeasureError, match="share"):
        settle_time(time, value, 1.0, "two percent")


# Tone amplitudes over a window
def test_one_tone():
    time, value = tones((3e-3,), (2.44e9,))
    found = tone_amplitude(time, value, 2.44e9, 80e-9, 100e-9)
    print(f"one tone: {found * 1e3:.6f} mV")
    assert found == pytest.approx(3e-3, rel=1e-4)


@pytest.mark.parametrize("amplitudes", [(3e-3, 0.3e-3), (0.3e-3, 3e-3)])
@pytest.mark.parametrize("neighbour", [2.34e9, 2.54e9])
def test_two_unequal_tones(amplitudes, neighbour):
    frequencies = (2.44e9, neighbour)
    time, value = tones(amplitudes, frequencies)
    found = [tone_amplitude(time, value, frequency, 80e-9, 100e-9) for frequency in frequencies]
    print(f"tones {amplitudes} at {neighbour / 1e9:.2f} GHz: {found[0] * 1e3:.6f} and {found[1] * 1e3:.6f} mV")
    assert found == pytest.approx(amplitudes, rel=1e-4)


def test_tone_absent():
    time, value = tones((3e-3,), (2.44e9,))
    assert tone_amplitude(time, value, 2.34e9, 80e-9, 100e-9) < 1e-6


def test_tone_rejects_bad_input():
    time, value = tones((3e-3,), (2.44e9,))
    with pytest.raises(MeasureError, match="too few"):
        tone_amplitude(time[::5], value[::5], 2.44e9, 80e-9, 100e-9)
    with pytest.raises(MeasureError, match="not covered"):
        tone_amplitude(time, value, 2.44e9, 100e-9, 100e-9)
    with pytest.raises(MeasureError, match="at least"):
        tone_amplitude([], [], 2.44e9, 80e-9, 100e-9)
    with pytest.raises(MeasureError, match="points"):
        tone_amplitude(time, value[1:], 2.44e9, 80e-9, 100e-9)
    broken = value.copy()
    broken[9000] = np.inf
    with pytest.raises(MeasureError, match="NaN"):
        tone_amplitude(time, broken, 2.44e9, 80e-9, 100e-9)
    with pytest.raises(MeasureError, match="real numbers"):
        tone_amplitude(time, value.astype(complex), 2.44e9, 80e-9, 100e-9)
    with pytest.raises(MeasureError, match="positive"):
        tone_amplitude(time, value, -2.44e9, 80e-9, 100e-9)
    with pytest.raises(MeasureError, match="not a number"):
        tone_amplitude(time, value, "2.44 GHz", 80e-9, 100e-9)


# Window average
def test_average_of_constant():
    time = np.linspace(0.0, 1e-6, 1001)
    inside = (time >= 0.2e-6) & (time <= 0.7e-6)
    assert average(time, np.full(time.size, 4.2e-7), inside) == pytest.approx(4.2e-7, rel=1e-12)


def test_average_of_ramp():
    # Uneven steps, since the trapezoid is exact on a ramp at any spacing
    time = np.sort(np.random.default_rng(7).uniform(0.0, 1e-6, 500))
    inside = (time >= 0.3e-6) & (time <= 0.9e-6)
    t = time[inside]
    found = average(time, 2.0 + 3e6 * time, inside)
    print(f"ramp: mean {found:.9f} over {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns")
    assert found == pytest.approx(2.0 + 3e6 * 0.5 * (t[0] + t[-1]), rel=1e-12)


def test_average_of_sine_over_whole_periods():
    time = np.arange(10001) * 0.1e-9
    inside = (time >= 100e-9 - 1e-15) & (time <= 600e-9 + 1e-15)
    value = 0.5 + 0.2 * np.sin(2.0 * np.pi * 20e6 * time + 0.3)
    assert average(time, value, inside) == pytest.approx(0.5, abs=1e-9)


def test_average_rejects_bad_input():
    time = np.linspace(0.0, 1e-6, 101)
    value = np.ones(time.size)
    inside = time > 0.5e-6
    with pytest.raises(MeasureError, match="at least"):
        average([], [], [])
    with pytest.raises(MeasureError, match="points"):
        average(time, value[:-1], inside)
    with pytest.raises(MeasureError, match="boolean"):
        average(time, value, inside[:-1])
    with pytest.raises(MeasureError, match="boolean"):
        average(time, value, np.flatnonzero(inside))
    with pytest.raises(MeasureError, match="at least 2"):
        average(time, value, time == time[50])
    with pytest.raises(MeasureError, match="unbroken"):
        average(time, value, (time < 0.2e-6) | (time > 0.8e-6))
    broken = value.copy()
    broken[70] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        average(time, broken, inside)
    with pytest.raises(MeasureError, match="real numbers"):
        average(time, [None] * time.size, inside)
