"""Envelope model parameters and runs against hand-solved tanks"""

import math

import numpy as np
import pytest

from wiltune.envelope import (EnvelopeError, Run, Tank, capacitance, code_slopes, coupling,
                              coupling_conductance, fit_tank, linear_gain, parameters, read_output,
                              simulate, tone_products, two_tone_runs)
from wiltune.linearity import intercept, peak_volts, tone

CARRIER = 2.44e9
SPACING = 10e6

# A trimmed filter of about the drawn core's size at typical
GM = complex(-3.93e-3, 0.48e-3)
GM_C3 = -3.2
BUFFER_GAIN = complex(0.572, -0.095)
SWEEP = np.linspace(2.39e9, 2.49e9, 21)


def rlc_admittance(freq, resistance, inductance, capacitance_value):
    omega = 2.0 * math.pi * np.asarray(freq)
    return 1.0 / resistance + 1j * omega * capacitance_value + 1.0 / (1j * omega * inductance)


def series_rc(freq, resistance, capacitance_value):
    """Own and transfer admittance of a series R-C between the tanks."""
    arm = 1.0 / (resistance + 1.0 / (1j * 2.0 * math.pi * np.asarray(freq) * capacitance_value))
    return arm, -arm


def midpoint_tee(freq, arm_capacitance, shunt_conductance):
    """Own and transfer admittance of two series capacitors with a conductance from their midpoint."""
    arm = 1j * 2.0 * math.pi * np.asarray(freq) * arm_capacitance
    total = 2.0 * arm + shunt_conductance
    return arm * (arm + shunt_conductance) / total, -arm * arm / total


# Lossy couplings: the series R-C gives G12 < 0, the midpoint tee G12 > 0
COUPLINGS = {
    "series_rc": lambda freq: series_rc(freq, 250.0, 75e-15),
    "midpoint_tee": lambda freq: midpoint_tee(freq, 150e-15, 1e-3),
}
INDUCTANCE = 1.5e-9
TANKS = ((2600.0, 2.76e-12), (2400.0, 2.75e-12))


def lossy_filter(network):
    """Model parameters of two RLC tanks under a lossy coupling, fitted as the model bench does."""
    own = network(SWEEP)[0]
    tanks = [fit_tank(SWEEP, rlc_admittance(SWEEP, resistance, INDUCTANCE, capacitance_value) + own, CARRIER)
             for resistance, capacitance_value in TANKS]
    y21 = network(CARRIER)[1]
    return parameters(carrier=CARRIER, gm=GM, gm_c3=0.0, tank1=tanks[0], tank2=tanks[1],
                      k=coupling(y21, *tanks, CARRIER), g12=coupling_conductance(y21), trim=30,
                      slopes1=(30e-6, 25e-6), slopes2=(30e-6, 25e-6), pair_a3=(0.0, 0.0),
                      buffer_gain=BUFFER_GAIN, buffer_c3=0.0, mute_gain=0.5)


def lossy_filter_gain(network, offset):
    """Gain of the same circuit solved as a two-port at carrier + offset."""
    freq = CARRIER + offset
    own, transfer = network(freq)
    diagonal = [rlc_admittance(freq, resistance, INDUCTANCE, capacitance_value) + own
                for resistance, capacitance_value in TANKS]
    matrix = np.array([[diagonal[0], transfer], [transfer, diagonal[1]]])
    return BUFFER_GAIN * np.linalg.solve(matrix, np.array([GM, 0.0]))[1]


def filter_parameters(gm_c3=GM_C3, pair_a3=(0.0, 0.0), buffer_c3=0.0):
    tank = Tank(frequency=2.435e9, q=44.0, resistance=2080.0, slope=2.0 * 44.0 / (2080.0 * 2.435e9))
    return parameters(carrier=CARRIER, gm=GM, gm_c3=gm_c3, tank1=tank, tank2=tank, k=0.026, g12=0.0, trim=30,
                      slopes1=(30e-6, 25e-6), slopes2=(30e-6, 25e-6), pair_a3=pair_a3,
                      buffer_gain=BUFFER_GAIN, buffer_c3=buffer_c3, mute_gain=0.5)


def test_fit_tank_recovers_rlc():
    resistance, inductance, capacitance_value = 2000.0, 1.5e-9, 2.8e-12
    freq = np.linspace(2.39e9, 2.49e9, 21)
    tank = fit_tank(freq, rlc_admittance(freq, resistance, inductance, capacitance_value), CARRIER)
    resonance = 1.0 / (2.0 * math.pi * math.sqrt(inductance * capacitance_value))
    q = resistance * math.sqrt(capacitance_value / inductance)
    print(f"resonance {resonance / 1e9:.5f} GHz, fit {tank.frequency / 1e9:.5f} GHz; Q {q:.2f}, fit {tank.q:.2f}")
    assert tank.frequency == pytest.approx(resonance, rel=2e-4)
    assert tank.q == pytest.approx(q, rel=0.01)
    assert tank.resistance == pytest.approx(resistance, rel=1e-9)
    assert capacitance(tank) == pytest.approx(capacitance_value, rel=0.01)


def test_fit_tank_rejects_bad_input():
    freq = np.linspace(2.39e9, 2.49e9, 21)
    good = rlc_admittance(freq, 2000.0, 1.5e-9, 2.8e-12)
    with pytest.raises(EnvelopeError, match="carrier"):
        fit_tank(freq, good, 2.6e9)
    with pytest.raises(EnvelopeError, match="conductance"):
        fit_tank(freq, good - 1e-3, CARRIER)
    with pytest.raises(EnvelopeError):
        fit_tank(freq[:3], good[:3], CARRIER)
    with pytest.raises(EnvelopeError):
        fit_tank(freq, np.where(freq > 2.45e9, np.nan, good), CARRIER)
    with pytest.raises(EnvelopeError, match="slope"):
        fit_tank(freq, np.conj(good), CARRIER)


def test_coupling_of_a_capacitor():
    freq = np.linspace(2.39e9, 2.49e9, 21)
    tank = fit_tank(freq, rlc_admittance(freq, 2000.0, 1.5e-9, 2.8e-12), CARRIER)
    y21 = -1j * 2.0 * math.pi * CARRIER * 75e-15
    assert coupling(y21, tank, tank, CARRIER) == pytest.approx(75e-15 / capacitance(tank), rel=1e-9)
    with pytest.raises(EnvelopeError, match="capacitive"):
        coupling(-y21, tank, tank, CARRIER)
    assert coupling_conductance(y21) == 0.0


def test_coupling_conductance_is_the_real_part():
    assert coupling_conductance(complex(-3e-4, -1.1e-3)) == pytest.approx(-3e-4, rel=1e-12)
    with pytest.raises(EnvelopeError, match="number"):
        coupling_conductance(complex(math.nan, -1.1e-3))


def test_code_slopes_in_both_directions():
    assert code_slopes(30, 2e-3, 0.5e-3, 0.4e-3) == pytest.approx((5e-5, 5e-5))
    with pytest.raises(EnvelopeError):
        code_slopes(30, 0.5e-3, 2e-3, 0.4e-3)
    with pytest.raises(EnvelopeError):
        code_slopes(30, 2e-3, 0.4e-3, 0.5e-3)


def test_linear_gain_matches_two_port():
    # Solve the two tanks as RLC admittances coupled by Cc, at the carrier
    params = filter_parameters()
    tank_c = 2.0 * params["Q1"] / (params["R1"] * params["F1"]) / (4.0 * math.pi)
    inductance = 1.0 / ((2.0 * math.pi * params["F1"]) ** 2 * tank_c)
    own = rlc_admittance(CARRIER, params["R1"], inductance, tank_c)
    y12 = -1j * 2.0 * math.pi * CARRIER * params["K"] * tank_c
    voltages = np.linalg.solve(np.array([[own, y12], [y12, own]]), np.array([GM, 0.0]))
    expected = abs(complex(params["AB_RE"], params["AB_IM"]) * voltages[1])
    assert abs(linear_gain(params)) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("name", sorted(COUPLINGS))
def test_linear_gain_with_real_coupling(name):
    params = lossy_filter(COUPLINGS[name])
    print(f"{name}: K {params['K']:.5f}, G12 {params['G12'] * 1e6:.1f} uS")
    assert params["G12"] == pytest.approx(COUPLINGS[name](CARRIER)[1].real, rel=1e-12)
    assert abs(params["G12"]) > 1e-4

    # Allow for the tanks fitted as lines over the sweep and Y21 held at its carrier value
    dropped = []
    for offset in (0.0, -30e6, 30e6):
        expected = 20.0 * math.log10(abs(lossy_filter_gain(COUPLINGS[name], offset)))
        found = 20.0 * math.log10(abs(linear_gain(params, offset)))
        without = 20.0 * math.log10(abs(linear_gain(dict(params, G12=0.0), offset)))
        print(f"{offset / 1e6:+.0f} MHz: two-port {expected:.3f} dB, equations {found:.3f} dB, "
              f"without G12 {without:.3f} dB")
        assert found == pytest.approx(expected, abs=0.05 if offset == 0.0 else 0.12)
        dropped.append(abs(without - expected))
    assert max(dropped) > 1.0


@pytest.mark.parametrize("name", sorted(COUPLINGS))
def test_model_with_real_coupling_matches_equations(name, tmp_path):
    params = lossy_filter(COUPLINGS[name])
    amplitude = peak_volts(-70.0)
    offsets = {"centre": 0.0, "below": -30e6, "above": 30e6}
    runs = [Run(run, ((offset, amplitude),), 30) for run, offset in offsets.items()]
    outputs = simulate(params, runs, 400.0, 200.0, tmp_path)
    for run, offset in offsets.items():
        model = 20.0 * math.log10(abs(tone(*outputs[run], offset)) / amplitude)
        equations = 20.0 * math.log10(abs(linear_gain(params, offset)))
        print(f"{name}, {offset / 1e6:+.0f} MHz: model {model:.3f} dB, equations {equations:.3f} dB")
        assert model == pytest.approx(equations, abs=0.02)


def test_simulate_needs_the_real_coupling(tmp_path):
    params = filter_parameters()
    del params["G12"]
    with pytest.raises(EnvelopeError, match="G12"):
        simulate(params, [Run("centre", ((0.0, peak_volts(-70.0)),), 30)], 400.0, 200.0, tmp_path)


def test_model_small_signal_matches_equations(tmp_path):
    params = filter_parameters()
    amplitude = peak_volts(-70.0)
    runs = [Run("centre", ((0.0, amplitude),), 30), Run("offset", ((30e6, amplitude),), 30),
            Run("below", ((0.0, amplitude),), 20), Run("muted", ((0.0, amplitude),), 30, mute=1)]
    outputs = simulate(params, runs, 400.0, 200.0, tmp_path)
    centre = abs(tone(*outputs["centre"], 0.0)) / amplitude
    offset = abs(tone(*outputs["offset"], 30e6)) / amplitude
    below = abs(tone(*outputs["below"], 0.0)) / amplitude
    muted = abs(tone(*outputs["muted"], 0.0)) / amplitude
    print(f"gain {20 * math.log10(centre):.3f} dB at the carrier, {20 * math.log10(offset):.3f} dB at +30 MHz")
    assert 20 * math.log10(centre) == pytest.approx(20 * math.log10(abs(linear_gain(params))), abs=0.02)
    assert 20 * math.log10(offset) == pytest.approx(20 * math.log10(abs(linear_gain(params, 30e6))), abs=0.02)
    assert muted == pytest.approx(0.5 * centre, rel=1e-3)

    # Ten codes below the trim add 0.3 mS to each tank, so the gain falls
    assert below < 0.8 * centre


def test_model_iip3_of_a_known_cubic(tmp_path):
    # Only the transconductor is nonlinear: IIP3 is its own, moved by the filter's
    # gain at the tones against that at the products
    params = filter_parameters(gm_c3=GM_C3)
    levels = (-45.0, -40.0, -35.0)
    outputs = simulate(params, two_tone_runs(levels, SPACING, 30), 400.0, 200.0, tmp_path)
    products = [tone_products(*outputs[name], SPACING) for name in sorted(outputs, key=lambda n: -int(n[9:-3]))]
    found = intercept(levels, *zip(*products))
    own = 10.0 * math.log10(4.0 / (3.0 * abs(GM_C3)) / (2.0 * 100.0) / 1e-3)
    tones = min(abs(linear_gain(params, offset)) for offset in (-SPACING / 2, SPACING / 2))
    im3 = max(abs(linear_gain(params, offset)) for offset in (-1.5 * SPACING, 1.5 * SPACING))
    hand = own + 20.0 * math.log10(tones / im3) / 2.0
    print(f"hand {hand:.3f} dBm, model {found.iip3_dbm:.3f} dBm")
    assert found.iip3_dbm == pytest.approx(hand, abs=0.1)


def test_model_iip3_falls_with_pair_compression(tmp_path):
    levels = (-45.0, -40.0)
    figures = []
    for pair_a3 in ((0.0, 0.0), (8e-3, 8e-3)):
        params = filter_parameters(pair_a3=pair_a3)
        outputs = simulate(params, two_tone_runs(levels, SPACING, 30), 400.0, 200.0, tmp_path)
        products = [tone_products(*outputs[name], SPACING) for name in ("two_tone_45dbm", "two_tone_40dbm")]
        figures.append(intercept(levels, *zip(*products)).iip3_dbm)
    assert figures[1] < figures[0] - 1.0


def test_read_output_rejects_garbled_and_missing(tmp_path):
    path = tmp_path / "run.txt"
    with pytest.raises(EnvelopeError, match="missing"):
        read_output(path, 2)
    path.write_text("0 1 2\n1e-10 1 x\n")
    with pytest.raises(EnvelopeError, match="cannot read"):
        read_output(path, 2)
    path.write_text("0 1 2\n")
    with pytest.raises(EnvelopeError, match="samples"):
        read_output(path, 2)
    path.write_text("0 1 2\n1e-10 3 4\n")
    time, values = read_output(path, 2)
    assert values[1] == complex(3, 4)
