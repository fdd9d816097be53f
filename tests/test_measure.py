"""Measurement tests"""

import numpy as np
import pytest

from wiltune import (
    MeasureError,
    NoEdgeError,
    Session,
    SplitBandError,
    bandwidth,
    beat_period,
    coverage_gap,
    gnet,
    humps,
    noise_figure,
)

L_TANK = 1.5e-9
C_TANK = 2.84e-12
F0 = 1.0 / (2.0 * np.pi * np.sqrt(L_TANK * C_TANK))


def parallel_tank(freq, q, conductance=None):
    omega = 2.0 * np.pi * freq
    if conductance is None:
        conductance = 2.0 * np.pi * F0 * C_TANK / q
    return conductance + 1j * omega * C_TANK + 1.0 / (1j * omega * L_TANK)


def coupled_response(freq, b, f0=2.44e9, q=40.0):
    detune = 2.0 * q * (freq - f0) / f0
    return b / ((1.0 + 1j * detune) ** 2 + b**2)


# Single tank edges and width
def test_rlc_deck_bandwidth(cases):
    with Session(cases / "rlc_tank.sp") as session:
        session.run("ac lin 901 2.0g 2.9g")
        result = bandwidth(session.scale(), session.vector("v(tank)"))
    print(f"rlc deck: centre {result.centre / 1e9:.5f} GHz, bw {result.bw / 1e6:.3f} MHz")
    assert result.centre == pytest.approx(F0, rel=0.01)
    assert result.bw == pytest.approx(F0 / 20.0, rel=0.01)
    assert result.dip_db == 0.0


def test_rlc_edges_exact():
    freq = np.linspace(2.0e9, 2.9e9, 9001)
    q = 20.0
    result = bandwidth(freq, 1.0 / parallel_tank(freq, q))
    root = np.sqrt(1.0 + 1.0 / (4.0 * q * q))
    print(f"rlc edges: {result.f_low / 1e9:.5f} and {result.f_high / 1e9:.5f} GHz")
    assert result.f_low == pytest.approx(F0 * (root - 0.5 / q), rel=2e-4)
    assert result.f_high == pytest.approx(F0 * (root + 0.5 / q), rel=2e-4)
    assert result.peak_freq == pytest.approx(F0, rel=1e-4)
    assert result.centre_db == pytest.approx(result.peak_db, abs=0.01)


def test_magnitude_input_matches_complex():
    freq = np.linspace(2.0e9, 2.9e9, 901)
    h = 1.0 / parallel_tank(freq, 20.0)
    assert bandwidth(freq, np.abs(h)) == bandwidth(freq, h)


# Dip of two coupled resonators
@pytest.mark.parametrize("b", [1.2, 1.5, 2.0])
def test_dip_overcoupled(b):
    freq = np.linspace(2.2e9, 2.7e9, 20001)
    result = bandwidth(freq, coupled_response(freq, b))
    expected = 20.0 * np.log10((1.0 + b * b) / (2.0 * b))
    print(f"b {b}: dip {result.dip_db:.4f} dB, expected {expected:.4f} dB")
    assert result.dip_db == pytest.approx(expected, abs=0.002)
    assert result.centre == pytest.approx(2.44e9, rel=1e-5)


@pytest.mark.parametrize("b", [0.5, 1.0])
def test_single_peak_has_no_dip(b):
    freq = np.linspace(2.2e9, 2.7e9, 5001)
    assert bandwidth(freq, coupled_response(freq, b)).dip_db == 0.0


def test_critical_coupling_width():
    freq = np.linspace(2.2e9, 2.7e9, 20001)
    q = 40.0
    result = bandwidth(freq, coupled_response(freq, 1.0, q=q))
    assert result.bw == pytest.approx(np.sqrt(2.0) * 2.44e9 / q, rel=0.002)


@pytest.mark.parametrize("tilt", [0.3, -0.3])
def test_dip_refers_to_higher_peak(tilt):
    freq = np.linspace(2.2e9, 2.7e9, 20001)
    h = coupled_response(freq, 1.5) * (1.0 + tilt * (freq - 2.44e9) / 1e8)
    gain = 20.0 * np.log10(np.abs(h))
    middle = (freq > 2.42e9) & (freq < 2.46e9)
    result = bandwidth(freq, h)
    assert result.peak_db == pytest.approx(gain.max())
    assert result.dip_db == pytest.approx(gain.max() - gain[middle].min(), abs=1e-9)


# Bad input
def test_rejects_bad_arrays():
    freq = np.linspace(2.2e9, 2.7e9, 101)
    h = coupled_response(freq, 1.0)
    with pytest.raises(MeasureError, match="expected 101"):
        bandwidth(freq, h[:-1])
    with pytest.raises(MeasureError, match="strictly increasing"):
        bandwidth(freq[::-1], h)
    with pytest.raises(MeasureError, match="strictly increasing"):
        bandwidth(np.concatenate([freq[:50], freq[49:-1]]), h)
    broken = h.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        bandwidth(freq, broken)
    broken_freq = freq.copy()
    broken_freq[-1] = np.inf
    with pytest.raises(MeasureError, match="NaN"):
        bandwidth(broken_freq, h)
    with pytest.raises(MeasureError, match="at least"):
        bandwidth([], [])
    with pytest.raises(MeasureError, match="at least"):
        bandwidth(freq[:3], h[:3])
    with pytest.raises(MeasureError, match="zero"):
        bandwidth(freq, np.zeros_like(h))
    with pytest.raises(MeasureError, match="one-dimensional"):
        bandwidth(freq, np.stack([h, h]))


def test_rejects_missing_edges():
    freq = np.linspace(2.2e9, 2.7e9, 501)
    with pytest.raises(NoEdgeError, match="low"):
        bandwidth(freq[freq > 2.43e9], coupled_response(freq[freq > 2.43e9], 1.0))
    with pytest.raises(NoEdgeError, match="high"):
        bandwidth(freq[freq < 2.45e9], coupled_response(freq[freq < 2.45e9], 1.0))
    with pytest.raises(NoEdgeError):
        bandwidth(freq, np.ones(freq.size))


def test_rejects_two_bands():
    freq = np.linspace(2.2e9, 2.7e9, 2001)
    with pytest.raises(SplitBandError, match="separate bands"):
        bandwidth(freq, coupled_response(freq, 4.0))


# Tank conductance at resonance
@pytest.mark.parametrize("conductance", [1.2e-3, -0.4e-3, 0.0])
def test_gnet_constant(conductance):
    freq = np.linspace(2.15e9, 2.75e9, 501)
    result = gnet(freq, parallel_tank(freq, None, conductance))
    print(f"gnet {result.conductance * 1e3:.5f} mS at {result.frequency / 1e9:.5f} GHz")
    assert result.conductance == pytest.approx(conductance, abs=1e-12)
    assert result.frequency == pytest.approx(F0, rel=1e-4)


def test_gnet_interpolates():
    freq = np.linspace(2.15e9, 2.75e9, 61)
    admittance = parallel_tank(freq, None, 1e-3 * freq / F0)
    result = gnet(freq, admittance)
    assert result.conductance == pytest.approx(1e-3, rel=1e-3)


def test_gnet_rejects_bad_sweeps():
    below = np.linspace(1.5e9, 2.0e9, 101)
    with pytest.raises(MeasureError, match="no resonance"):
        gnet(below, parallel_tank(below, 10.0))
    freq = np.linspace(2.15e9, 2.75e9, 501)
    ripple = (freq - 2.3e9) * (freq - 2.45e9) * (freq - 2.6e9) / 1e27
    with pytest.raises(MeasureError, match="more than once"):
        gnet(freq, 1e-3 + 1j * ripple)
    broken = parallel_tank(freq, 10.0)
    broken[7] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        gnet(freq, broken)
    with pytest.raises(MeasureError, match="complex"):
        gnet(freq, np.abs(parallel_tank(freq, 10.0)))
    with pytest.raises(MeasureError, match="expected"):
        gnet(freq[1:], parallel_tank(freq, 10.0))


# Tuning coverage
GHZ = 1e9


@pytest.mark.parametrize("order", [1, -1])
def test_coverage_gap_inside(order):
    intervals = [(2.38 * GHZ, 2.43 * GHZ), (2.45 * GHZ, 2.47 * GHZ), (2.48 * GHZ, 2.52 * GHZ)][::order]
    if order < 0:
        intervals = [(high, low) for low, high in intervals]
    gap = coverage_gap(intervals, 2.40 * GHZ, 2.50 * GHZ)
    assert gap.width == pytest.approx(0.02 * GHZ)
    assert gap.start == pytest.approx(2.43 * GHZ)
    assert gap.end == pytest.approx(2.45 * GHZ)


@pytest.mark.parametrize("order", [1, -1])
def test_coverage_gap_at_ends(order):
    intervals = [(2.38 * GHZ, 2.41 * GHZ), (2.42 * GHZ, 2.45 * GHZ)][::order]
    gap = coverage_gap(intervals, 2.40 * GHZ, 2.50 * GHZ)
    assert gap.width == pytest.approx(0.05 * GHZ)
    assert gap.start == pytest.approx(2.45 * GHZ)
    intervals = [(2.43 * GHZ, 2.47 * GHZ), (2.46 * GHZ, 2.55 * GHZ)][::order]
    gap = coverage_gap(intervals, 2.40 * GHZ, 2.50 * GHZ)
    assert gap.width == pytest.approx(0.03 * GHZ)
    assert gap.start == pytest.approx(2.40 * GHZ)


def test_coverage_gap_edge_cases():
    assert coverage_gap([(2.3 * GHZ, 2.6 * GHZ)], 2.40 * GHZ, 2.50 * GHZ).width == 0.0
    assert coverage_gap([(2.3 * GHZ, 2.45 * GHZ), (2.45 * GHZ, 2.6 * GHZ)], 2.40 * GHZ, 2.50 * GHZ).width == 0.0
    assert coverage_gap([], 2.40 * GHZ, 2.50 * GHZ).width == pytest.approx(0.1 * GHZ)
    assert coverage_gap([(2.0 * GHZ, 2.1 * GHZ)], 2.40 * GHZ, 2.50 * GHZ).width == pytest.approx(0.1 * GHZ)
    with pytest.raises(MeasureError):
        coverage_gap([(2.41 * GHZ, np.nan)], 2.40 * GHZ, 2.50 * GHZ)
    with pytest.raises(MeasureError):
        coverage_gap([(2.41 * GHZ,)], 2.40 * GHZ, 2.50 * GHZ)
    with pytest.raises(MeasureError):
        coverage_gap([], 2.50 * GHZ, 2.40 * GHZ)


def test_beat_period():
    assert beat_period(2.44e9, 0.0233) == pytest.approx(1.0 / 56.852e6, rel=1e-4)
    with pytest.raises(MeasureError):
        beat_period(2.44e9, 0.0)
    with pytest.raises(MeasureError):
        beat_period(np.nan, 0.02)


# Humps of a known gain profile
def bump_response(levels, base_db, freq=None, width=30e6):
    """Raised-cosine humps (in dB) at 2.40 and 2.48 GHz on a flat floor.

    The magnitudes are real, so that the floor rounds to one value and shows no maxima.
    """
    if freq is None:
        freq = np.linspace(2.2e9, 2.7e9, 5001)
    gain_db = np.full(freq.size, float(base_db))
    for centre, level in zip((2.40e9, 2.48e9), levels):
        inside = np.abs(freq - centre) <= width
        gain_db[inside] += (level - base_db) * np.cos(0.5 * np.pi * (freq[inside] - centre) / width) ** 2
    return freq, 10.0 ** (gain_db / 20.0)


@pytest.mark.parametrize("levels", [(0.0, -10.0), (-10.0, 0.0)])
def test_humps_both_orders(levels):
    freq, h = bump_response(levels, -12.0)
    found = humps(freq, h)
    print(f"levels {levels}: {found.describe()}")
    assert found.count == 2
    assert found.freq == pytest.approx((2.40e9, 2.48e9), abs=1.0)
    assert found.gain_db == pytest.approx(levels, abs=1e-9)
    assert found.peak_db == pytest.approx(0.0, abs=1e-9)
    assert found.dip_db == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_humps_window(order):
    inside = humps(*bump_response((0.0, -19.5)[::order], -25.0))
    outside = humps(*bump_response((0.0, -20.5)[::order], -25.0))
    assert inside.count == 2
    assert inside.gain_db == pytest.approx((0.0, -19.5)[::order], abs=1e-9)
    assert inside.dip_db == pytest.approx(25.0, abs=1e-9)
    assert outside.count == 1
    assert outside.freq == pytest.approx((2.40e9, 2.48e9)[::order][:1], abs=1.0)
    assert outside.dip_db == 0.0


def test_humps_offset_and_scale():
    freq, h = bump_response((0.0, -10.0), -12.0)
    found = humps(freq, 3.0 * h)
    assert found.peak_db == pytest.approx(20.0 * np.log10(3.0), abs=1e-9)
    assert found.gain_db[1] - found.gain_db[0] == pytest.approx(-10.0, abs=1e-9)
    assert found.dip_db == pytest.approx(12.0, abs=1e-9)


# A lower hump outside the -3 dB band still counts
def test_band_holds_upper_hump_alone():
    freq, h = bump_response((-10.0, 0.0), -12.0, width=10e6)
    band = bandwidth(freq, h)
    print(f"band {band.f_low / 1e9:.4f} to {band.f_high / 1e9:.4f} GHz, {band.humps.describe()}")
    assert band.f_low > 2.46e9 and band.f_high < 2.50e9
    assert band.humps.count == 2
    assert band.dip_db == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("b", [1.2, 2.0])
def test_humps_of_coupled_tanks(b):
    freq = np.linspace(2.2e9, 2.7e9, 20001)
    found = humps(freq, coupled_response(freq, b))
    assert humps(freq, np.abs(coupled_response(freq, b))) == found
    offset = 2.44e9 * np.sqrt(b * b - 1.0) / (2.0 * 40.0)
    assert found.count == 2
    assert found.freq == pytest.approx((2.44e9 - offset, 2.44e9 + offset), abs=50e3)
    assert found.gain_db[0] == pytest.approx(found.gain_db[1], abs=1e-6)
    assert found.dip_db == pytest.approx(20.0 * np.log10((1.0 + b * b) / (2.0 * b)), abs=0.002)


def test_humps_rejects_bad_input():
    freq, h = bump_response((0.0, -10.0), -12.0)
    with pytest.raises(MeasureError, match="expected"):
        humps(freq, h[:-1])
    with pytest.raises(MeasureError, match="strictly increasing"):
        humps(freq[::-1], h)
    broken = h.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        humps(freq, broken)
    with pytest.raises(MeasureError, match="at least"):
        humps([], [])
    with pytest.raises(MeasureError, match="zero"):
        humps(freq, np.zeros_like(h))
    with pytest.raises(MeasureError, match="one-dimensional"):
        humps(freq, np.stack([h, h]))
    with pytest.raises(MeasureError, match="window"):
        humps(freq, h, window_db=0.0)
    with pytest.raises(MeasureError, match="window"):
        humps(freq, h, window_db=np.nan)
    with pytest.raises(NoEdgeError, match="end of the sweep"):
        humps(freq[freq < 2.40e9], h[freq < 2.40e9])


# Noise figure from output densities
BOLTZMANN = 1.380649e-23


def source_share(kelvin, gain=2.7):
    return 4.0 * BOLTZMANN * kelvin * 100.0 * gain**2


@pytest.mark.parametrize("celsius", [-40.0, 16.85, 27.0, 85.0])
def test_noise_figure_of_noiseless_device(celsius):
    kelvin = celsius + 273.15
    source = source_share(kelvin)
    assert noise_figure(source, source, kelvin) == pytest.approx(0.0, abs=1e-12)


def test_noise_figure_of_device_equal_to_source():
    # At 290 K the device doubles the output noise, so NF is 3 dB
    source = source_share(290.0)
    device = np.sqrt(source)
    output = np.sqrt(source + device**2) ** 2
    found = noise_figure(output, source, 290.0)
    print(f"device equal to the source at 290 K: NF {found:.4f} dB")
    assert found == pytest.approx(10.0 * np.log10(2.0), abs=1e-9)


def test_noise_figure_refers_source_to_290k():
    # A hotter source makes more noise, so the same added noise counts for less at 290 K
    kelvin = 358.15
    source = source_share(kelvin)
    added = source_share(290.0)
    found = noise_figure(source + added, source, kelvin)
    print(f"source at 85 C, device equal to a 290 K source: NF {found:.4f} dB")
    assert found == pytest.approx(10.0 * np.log10(2.0), abs=1e-9)
    assert noise_figure(2.0 * source, source, kelvin) == pytest.approx(
        10.0 * np.log10(1.0 + kelvin / 290.0), abs=1e-9)


def test_noise_figure_rejects_bad_input():
    source = source_share(300.15)
    with pytest.raises(MeasureError, match="below"):
        noise_figure(0.5 * source, source, 300.15)
    with pytest.raises(MeasureError, match="positive"):
        noise_figure(source, 0.0, 300.15)
    with pytest.raises(MeasureError, match="positive"):
        noise_figure(source, source, -10.0)
    with pytest.raises(MeasureError, match="finite"):
        noise_figure(np.nan, source, 300.15)
    with pytest.raises(MeasureError, match="not a number"):
        noise_figure("8 dB", source, 300.15)
    with pytest.raises(MeasureError, match="not a number"):
        noise_figure([source, source], source, 300.15)
