"""Cubic fits, tone amplitudes and IIP3 on signals with known answers"""

import math

import numpy as np
import pytest

from wiltune.envelope import tone_products
from wiltune.linearity import LinearityError, dbm, emf, intercept, odd_fit, peak_volts, tone

SPACING = 10e6
STEP = 0.1e-9
SAMPLES = 2000


def cubic_envelope(a1, a3, amplitudes, a5=0.0):
    """Output envelope of y = a1 x + a3 x^3 + a5 x^5 for two tones at -/+ SPACING/2 about the carrier."""
    time = np.arange(SAMPLES) * STEP
    lower, upper = amplitudes
    x = lower * np.exp(-1j * np.pi * SPACING * time) + upper * np.exp(1j * np.pi * SPACING * time)
    magnitude = np.abs(x) ** 2
    return time, a1 * x + 0.75 * a3 * magnitude * x + 0.625 * a5 * magnitude ** 2 * x


def hand_iip3(a1, a3):
    amplitude = math.sqrt(4.0 / 3.0 * abs(a1 / a3))
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * 100.0) / 1e-3)


def run_levels(a1, a3, levels, a5=0.0):
    products = [tone_products(*cubic_envelope(a1, a3, (peak_volts(level),) * 2, a5), SPACING)
                for level in levels]
    return intercept(levels, *zip(*products))


def test_power_reference():
    # 1 V peak into 100 ohm differential is 5 mW
    assert dbm(1.0) == pytest.approx(10.0 * math.log10(5.0), abs=1e-9)
    assert peak_volts(dbm(0.02)) == pytest.approx(0.02)


def test_known_cubic_iip3():
    a1, a3 = 3.0, -40.0
    found = run_levels(a1, a3, (-50.0, -45.0, -40.0))
    print(f"hand {hand_iip3(a1, a3):.3f} dBm, found {found.iip3_dbm:.3f} dBm")
    assert found.iip3_dbm == pytest.approx(hand_iip3(a1, a3), abs=0.05)
    assert found.im3_slope == pytest.approx(3.0, abs=0.05)
    assert found.fundamental_slope == pytest.approx(1.0, abs=0.01)


def test_factor_of_two_moves_three_db():
    base = run_levels(3.0, -40.0, (-50.0, -45.0, -40.0)).iip3_dbm
    doubled = run_levels(3.0, -80.0, (-50.0, -45.0, -40.0)).iip3_dbm
    assert base - doubled == pytest.approx(10.0 * math.log10(2.0), abs=0.05)


def test_gain_does_not_move_iip3():
    # Output scale cancels, so only the input referral sets the figure
    base = run_levels(3.0, -40.0, (-50.0, -40.0)).iip3_dbm
    scaled = run_levels(6.0, -80.0, (-50.0, -40.0)).iip3_dbm
    assert base == pytest.approx(scaled, abs=0.02)


@pytest.mark.parametrize("amplitudes, side", [((2e-3, 1e-3), "lower"), ((1e-3, 2e-3), "upper")])
def test_unequal_tones_take_the_larger_product(amplitudes, side):
    products = []
    for scale in (1.0, 10 ** 0.25):
        time, envelope = cubic_envelope(3.0, -40.0, tuple(scale * value for value in amplitudes))
        products.append(tone_products(time, envelope, SPACING))
    weaker, lower, upper = products[0]
    assert weaker == pytest.approx(3.0 * min(amplitudes), rel=1e-3)
    larger = max(lower, upper)
    assert larger == pytest.approx(0.75 * 40.0 * max(amplitudes) ** 2 * min(amplitudes), rel=1e-3)
    found = intercept((-50.0, -45.0), *zip(*products))
    assert found.worst_side == side


def test_levels_past_the_cubic_fail():
    # A fifth-order term lifts the IM3 slope towards 5 at high levels
    assert run_levels(3.0, -40.0, (-50.0, -45.0), a5=2000.0).im3_slope == pytest.approx(3.0, abs=0.05)
    with pytest.raises(LinearityError, match="slope"):
        run_levels(3.0, -40.0, (-10.0, -5.0, 0.0), a5=2000.0)


def test_intercept_rejects_bad_input():
    with pytest.raises(LinearityError):
        intercept((-50.0,), (1e-3,), (1e-9,), (1e-9,))
    with pytest.raises(LinearityError):
        intercept((-50.0, -45.0), (1e-3, float("nan")), (1e-9, 1e-8), (1e-9, 1e-8))
    with pytest.raises(LinearityError):
        intercept((-45.0, -50.0), (1e-3, 1e-3), (1e-9, 1e-8), (1e-9, 1e-8))
    with pytest.raises(LinearityError):
        intercept((-50.0, -45.0), (1e-3,), (1e-9, 1e-8), (1e-9, 1e-8))
    with pytest.raises(LinearityError):
        intercept((-50.0, -45.0), "garbled", (1e-9, 1e-8), (1e-9, 1e-8))


def test_tone_needs_whole_cycles():
    time = np.arange(SAMPLES) * STEP
    with pytest.raises(LinearityError, match="cycles"):
        tone(time, np.ones(SAMPLES, dtype=complex), 7.3e6)
    uneven = time.copy()
    uneven[5] += 0.03e-9
    with pytest.raises(LinearityError, match="evenly"):
        tone(uneven, np.ones(SAMPLES, dtype=complex), 5e6)
    with pytest.raises(LinearityError):
        tone(time, np.ones(SAMPLES - 1, dtype=complex), 5e6)


def test_odd_fit_recovers_polynomial():
    x = np.linspace(-0.3, 0.3, 121)
    y = 1e-3 + 2.0 * x - 3.0 * x ** 3 + 0.5 * x ** 5
    fit = odd_fit(x, y, 0.3, order=5)
    assert fit.coefficients == pytest.approx((2.0, -3.0, 0.5), rel=1e-6)
    assert fit.c3 == pytest.approx(-1.5, rel=1e-6)
    assert fit.residual < 1e-9


def test_odd_fit_cubic_of_tanh():
    # tanh(x) = x - x^3/3 + ..., so a narrow fit finds a3 near -1/3
    x = np.linspace(-0.2, 0.2, 81)
    fit = odd_fit(x, np.tanh(x), 0.1, order=5)
    assert fit.a3 == pytest.approx(-1.0 / 3.0, rel=1e-3)


def test_odd_fit_rejects_bad_input():
    x = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(LinearityError):
        odd_fit(x, x[:-1], 0.3)
    with pytest.raises(LinearityError):
        odd_fit(x, np.where(x > 0.1, np.nan, x), 0.3)
    with pytest.raises(LinearityError, match="reach"):
        odd_fit(x, x, 0.5)
    with pytest.raises(LinearityError):
        odd_fit(x[::-1], x, 0.3)
    with pytest.raises(LinearityError):
        odd_fit(x, ["a"] * x.size, 0.3)


def test_source_emf():
    # 0 dBm available from 100 ohm: a matched load sees sqrt(2 R P) peak, half the EMF
    assert emf(0.0) == pytest.approx(2.0 * math.sqrt(2.0 * 100.0 * 1e-3), rel=1e-12)
    assert emf(-52.0) == pytest.approx(2.0 * peak_volts(-52.0), rel=1e-12)
    assert emf(-52.0) == pytest.approx(2.2467e-3, rel=1e-4)
    assert emf(0.0, resistance=50.0) == pytest.approx(2.0 * math.sqrt(2.0 * 50.0 * 1e-3), rel=1e-12)
    load = emf(-30.0) / 2.0
    assert dbm(load) == pytest.approx(-30.0, abs=1e-9)


def test_source_emf_rejects_bad_input():
    with pytest.raises(LinearityError):
        emf(float("nan"))
    with pytest.raises(LinearityError):
        emf("-52 dBm")
    with pytest.raises(LinearityError):
        emf(None)
    with pytest.raises(LinearityError):
        emf(-52.0, resistance=0.0)
