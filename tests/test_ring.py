"""Ringing growth tests"""

import numpy as np
import pytest

from wiltune import MeasureError, Session, beat_period, ring_ratio

F0 = 2.44e9
C_TANK = 2.77e-12
C_COUPLING = 66e-15
K = C_COUPLING / (C_TANK + C_COUPLING)
BEAT = beat_period(F0, K)
WINDOW = 2.0 * BEAT
NAIVE_WINDOW = 4e-9
STARTS = 5e-9 + 2e-9 * np.arange(int(BEAT / 2e-9) + 1)


def two_modes(growth, step=5e-12, stop=110e-9):
    time = np.arange(0.0, stop, step)
    envelope = np.exp(growth * time)
    even = 1.0 * np.cos(2.0 * np.pi * (F0 + 0.5 * K * F0) * time)
    odd = 0.8 * np.cos(2.0 * np.pi * (F0 - 0.5 * K * F0) * time + 0.7)
    return time, envelope * (even + odd), envelope * (even - odd)


def naive_ratio(time, first, start):
    def amplitude(begin):
        inside = (time >= begin) & (time < begin + NAIVE_WINDOW)
        return np.sqrt(np.mean(first[inside] ** 2))

    return amplitude(start + NAIVE_WINDOW) / amplitude(start)


def check_shifts(time, first, second, growing, expected):
    ratios = [ring_ratio(time, first, second, start, WINDOW, BEAT) for start in STARTS]
    naive = [naive_ratio(time, first, start) for start in STARTS]
    print("ratios " + " ".join(f"{value:.4f}" for value in ratios))
    print("one-tank ratios " + " ".join(f"{value:.3f}" for value in naive))
    if growing:
        assert min(ratios) > 1.0
        assert min(naive) < 1.0
    else:
        assert max(ratios) < 1.0
        assert max(naive) > 1.0
    assert ratios == pytest.approx([expected] * len(ratios), rel=0.02)


# Synthesised two-mode ringing
@pytest.mark.parametrize("growth", [4e6, -4e6])
def test_synthesised_ring(growth):
    time, first, second = two_modes(growth)
    check_shifts(time, first, second, growth > 0, np.exp(growth * WINDOW))


# Transient of the coupled tank deck
@pytest.mark.parametrize("conductance", [-0.05e-3, 0.05e-3])
def test_deck_ring(cases, conductance):
    with Session(cases / "ring_tanks.sp") as session:
        session.set(gnet=conductance)
        session.run("tran 5p 110n 0 5p uic")
        time = session.scale()
        first = session.vector("v(t1p)-v(t1n)")
        second = session.vector("v(t2p)-v(t2n)")
    expected = np.exp(-conductance * WINDOW / (2.0 * (C_TANK + C_COUPLING)))
    print(f"net conductance {conductance * 1e3:+.3f} mS per side, expected ratio {expected:.4f}")
    check_shifts(time, first, second, conductance < 0, expected)


def test_late_window_start():
    time, first, second = two_modes(4e6)
    ratio = ring_ratio(time, first, second, 5e-9, WINDOW, BEAT, t_late=60e-9)
    assert ratio == pytest.approx(np.exp(4e6 * 55e-9), rel=0.02)


# Bad input
def test_ring_rejects_bad_input():
    time, first, second = two_modes(4e6)
    with pytest.raises(MeasureError, match="two beat periods"):
        ring_ratio(time, first, second, 5e-9, 1.5 * BEAT, BEAT)
    with pytest.raises(MeasureError, match="not covered"):
        ring_ratio(time, first, second, 50e-9, WINDOW, BEAT)
    with pytest.raises(MeasureError, match="not covered"):
        ring_ratio(time, first, second, -1e-9, WINDOW, BEAT)
    with pytest.raises(MeasureError, match="overlaps"):
        ring_ratio(time, first, second, 5e-9, WINDOW, BEAT, t_late=20e-9)
    with pytest.raises(MeasureError, match="expected"):
        ring_ratio(time, first[1:], second, 5e-9, WINDOW, BEAT)
    broken = second.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        ring_ratio(time, first, broken, 5e-9, WINDOW, BEAT)
    with pytest.raises(MeasureError, match="strictly increasing"):
        ring_ratio(time[::-1], first, second, 5e-9, WINDOW, BEAT)
    with pytest.raises(MeasureError, match="no signal"):
        ring_ratio(time, np.zeros_like(first), np.zeros_like(second), 5e-9, WINDOW, BEAT)
    with pytest.raises(MeasureError, match="samples"):
        coarse = slice(None, None, 2000)
        ring_ratio(time[coarse], first[coarse], second[coarse], 5e-9, WINDOW, BEAT)
    with pytest.raises(MeasureError, match="positive"):
        ring_ratio(time, first, second, 5e-9, WINDOW, 0.0)
