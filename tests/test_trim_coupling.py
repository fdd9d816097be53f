"""Coupling trim and damping back-off"""

import re

import numpy as np
import pytest

from wiltune import Session, Trim, TrimError
from wiltune.measure import MeasureError, mode_poles
from wiltune.spice import spice_number
from wiltune.trim import CLIMB_STEP, NARROW, SWEEP, WIDE

TARGET = 2.44e9
L_SIDE = 1.5e-9
STEP = 0.06e-3
DIP_LIMIT_DB = 0.1
MARGIN = 0.2e-3
WIDTHS = {WIDE: 80e6, NARROW: 40e6}
TOLERANCES = {WIDE: 0.10, NARROW: 0.25}
NEAR = {WIDE: 0.25 * 0.10 * 80e6, NARROW: 0.25 * 0.25 * 40e6}
SWEEP_FREQ = np.linspace(spice_number(SWEEP.split()[3]), spice_number(SWEEP.split()[4]), int(SWEEP.split()[2]))
DENSE = np.linspace(2.2e9, 2.7e9, 50001)


# Half circuit of the coupling deck: one side of each tank, 1 A into tank 1
class CouplingTanks:
    def __init__(self, bw=WIDE, cw=2, wide=66e-15, narrow=33e-15, gloss=2.9e-3, gmid=0.0, lscale=1.0):
        base, step = (wide, 0.1) if bw == WIDE else (narrow, 0.25)
        self.coupling = base * (1.0 + step * (cw - 2)) / lscale
        self.inductance = L_SIDE * lscale
        self.lscale = lscale
        self.gloss = gloss
        self.gmid = gmid

    def capacitance(self, bank, vtune):
        return (2.37e-12 + (7 - bank) * 85e-15 + 0.2e-12 * (1.1 - vtune)) / self.lscale

    def modes(self, code):
        """Net conductance per side of the lower and the upper mode."""
        own = self.gloss - code * STEP
        return own + 2.0 * self.gmid, own

    def response(self, freq, capacitance, code):
        omega = 2.0 * np.pi * freq
        mutual = self.gmid + 1j * omega * self.coupling
        own = (self.gloss - code * STEP + self.gmid + 1j * omega * (capacitance + self.coupling)
               + 1.0 / (1j * omega * self.inductance))
        return mutual / (own**2 - mutual**2)


def reference_dip(freq, h):
    gain = 20.0 * np.log10(np.abs(h))
    maxima = [index for index in range(1, freq.size - 1)
              if gain[index] > gain[index - 1] and gain[index] >= gain[index + 1] and gain[index] >= gain.max() - 20.0]
    return gain.max() - gain[maxima[0] : maxima[-1] + 1].min() if len(maxima) > 1 else 0.0


def reference_band(model, capacitance, code):
    gain = 20.0 * np.log10(np.abs(model.response(DENSE, capacitance, code)))
    level = gain.max() - 10.0 * np.log10(2.0)
    inside = np.flatnonzero(gain >= level)
    low = np.interp(level, gain[inside[0] - 1 : inside[0] + 1], DENSE[inside[0] - 1 : inside[0] + 1])
    high = np.interp(level, gain[inside[-1] : inside[-1] + 2][::-1], DENSE[inside[-1] : inside[-1] + 2][::-1])
    return high - low, 0.5 * (low + high)


def reference_flat(model, capacitance):
    """Highest code below the first one that splits on the sweep grid."""
    for code in range(62):
        if reference_dip(SWEEP_FREQ, model.response(SWEEP_FREQ, capacitance, code)) > DIP_LIMIT_DB:
            return code - 1
    return 61


def reference_trim(model):
    """Flat code and width with the tank capacitance centring the channel."""
    capacitance = 1.0 / ((2.0 * np.pi * TARGET) ** 2 * model.inductance) - model.coupling
    code = 0
    for _ in range(3):
        for _ in range(4):
            capacitance *= (reference_band(model, capacitance, code)[1] / TARGET) ** 2
        code = reference_flat(model, capacitance)
    return code, reference_band(model, capacitance, code)[0]


def reference_backoff(model, flat):
    code = flat
    while min(model.modes(code + 2)) < MARGIN:
        code -= 1
    return code


def coupling_session(cases, **values):
    session = Session(cases / "coupling_tanks.sp")
    if values:
        session.set(**values)
    return session


def assert_climbed_from_below(result):
    """Each CW starts at the last flat code, and steps down from there or climbs at most CLIMB_STEP above a flat code."""
    flat_codes = {item.cw: item.code for item in result.widths}
    known = {}
    starts = {}
    previous = None
    for cw, code in zip(result.tried_cw, result.tried):
        if cw not in known:
            starts[cw] = 0 if previous is None else flat_codes[previous]
            assert code == starts[cw], f"CW {cw} starts at code {code}, not at {starts[cw]}"
            known[cw] = -1
        else:
            assert code <= max(known[cw] + CLIMB_STEP, starts[cw]), \
                f"code {code} at CW {cw} with {known[cw]} the highest flat code"
        if code <= flat_codes.get(cw, -1):
            known[cw] = max(known[cw], code)
        previous = cw


def deck_values(bw, value, **extra):
    return dict(bw=bw, **{"wide" if bw == WIDE else "narrow": value}, **extra)


# Coupling code nearest the target width, from several starts
@pytest.mark.parametrize("bw, coupling, start", [
    (WIDE, 62e-15, 2),
    (WIDE, 70e-15, 2),
    (WIDE, 66e-15, 2),
    (WIDE, 55e-15, 0),
    (NARROW, 36e-15, 2),
])
def test_coupling_nearest_width(cases, bw, coupling, start):
    models = [CouplingTanks(bw, cw, **{"wide" if bw == WIDE else "narrow": coupling}) for cw in range(4)]
    references = [reference_trim(model) for model in models]
    target = WIDTHS[bw]
    misses = [abs(width - target) for _, width in references]
    expected = int(np.argmin(misses))
    print(f"range {bw}: reference widths " + ", ".join(f"CW {cw} {width / 1e6:.2f} MHz at code {code}"
                                                      for cw, (code, width) in enumerate(references)))
    assert sorted(misses)[1] - sorted(misses)[0] > 1e6

    lines = []
    with coupling_session(cases, **deck_values(bw, coupling)) as session:
        before = session.sweeps
        result = Trim(session, bw_range=bw, cw_start=start, log=lines.append).run()
        sweeps = session.sweeps - before
    print("\n".join(line for line in lines if " CW " in line))
    print(f"chosen CW {result.cw} code {result.code}, {result.sweeps} sweeps, tried {list(zip(result.tried_cw, result.tried))}")
    assert result.cw == expected
    assert result.sweeps == sweeps
    assert result.widths[0].cw == start
    assert result.bw_range == bw

    # Check each width against the deck at the setting kept for it
    for item in result.widths:
        model = models[item.cw]
        capacitance = model.capacitance(result.bank, item.vtune)
        assert abs(item.code - reference_flat(model, capacitance)) <= 1
        assert item.bw == pytest.approx(reference_band(model, capacitance, item.code)[0], rel=0.005)
        assert any(line.startswith(f"trim: CW {item.cw} gives {item.bw / 1e6:.2f} MHz") for line in lines)

    # Check that the steps run one way while off target and stop once across
    cws = [item.cw for item in result.widths]
    assert len(set(cws)) == len(cws)
    assert all(abs(second - first) == 1 for first, second in zip(cws, cws[1:]))
    for item, following in zip(result.widths, result.widths[1:]):
        assert abs(item.bw - target) > NEAR[bw]
        assert (following.cw > item.cw) == (item.bw < target)
    crossed = len(cws) > 1 and (result.widths[-1].bw > target) != (result.widths[-2].bw > target)
    assert crossed or abs(result.widths[-1].bw - target) <= NEAR[bw] or cws[-1] in (0, 3)
    assert len(cws) == 1 or all((item.bw > target) == (result.widths[0].bw > target) for item in result.widths[:-1])
    assert_climbed_from_below(result)

    # Check that the kept setting is the chosen code's own
    kept = next(item for item in result.widths if item.cw == result.cw)
    assert result.vtune == kept.vtune
    assert result.code + result.backoff == kept.code
    assert abs(result.centre - TARGET) <= 2e6


# The 40 MHz range backs off until the lesser mode keeps its margin at the code + 2
@pytest.mark.parametrize("gmid", [0.0, -0.03e-3, 0.03e-3])
def test_narrow_backoff(cases, gmid):
    values = dict(narrow=36e-15, lscale=3, gloss=1.45e-3, gmid=gmid)
    lines = []
    with coupling_session(cases, bw=NARROW, **values) as session:
        result = Trim(session, bw_range=NARROW, l_side=3 * L_SIDE, log=lines.append).run()
    model = CouplingTanks(NARROW, result.cw, **values)
    kept = next(item for item in result.widths if item.cw == result.cw)
    flat = reference_flat(model, model.capacitance(result.bank, kept.vtune))
    expected = reference_backoff(model, flat)
    print("\n".join(line for line in lines if "mode" in line))
    print(f"CW {result.cw}: flat code {kept.code}, reference {flat}; code {result.code} backed off "
          f"{result.backoff}, reference {expected}; margin {result.margin * 1e3:.4f} mS, "
          f"deck {min(model.modes(result.code + 2)) * 1e3:.4f} mS")
    assert abs(kept.code - flat) <= 1
    assert result.backoff == kept.code - result.code
    assert result.backoff >= 2
    assert abs(result.code - expected) <= 1
    assert result.margin >= MARGIN
    assert result.margin == pytest.approx(min(model.modes(result.code + 2)), abs=2e-6)
    assert result.modes.conductance == pytest.approx(model.modes(kept.code), abs=2e-6)
    assert result.modes.step == pytest.approx((STEP, STEP), rel=1e-3)
    assert any("back-off" in line for line in lines)


# The 80 MHz range keeps its flat code, and the 40 MHz range with damping to spare does too
def test_no_backoff(cases):
    with coupling_session(cases, bw=WIDE) as session:
        wide = Trim(session, bw_range=WIDE, log=lambda text: None).run()
    with coupling_session(cases, bw=WIDE) as session:
        estimated = Trim(session, bw_range=WIDE, estimate_margin=True, log=lambda text: None).run()
    with coupling_session(cases, bw=NARROW, narrow=36e-15) as session:
        narrow = Trim(session, bw_range=NARROW, log=lambda text: None).run()
    model = CouplingTanks(NARROW, narrow.cw, narrow=36e-15)
    print(f"80 MHz: code {wide.code}, margin {wide.margin}; with the estimate {estimated.margin * 1e3:.4f} mS; "
          f"40 MHz: code {narrow.code}, margin {narrow.margin * 1e3:.4f} mS")
    assert wide.backoff == 0 and wide.margin is None and wide.modes is None
    assert estimated.code == wide.code and estimated.backoff == 0
    assert estimated.margin == pytest.approx(2.9e-3 - (wide.code + 2) * STEP, abs=2e-6)
    assert narrow.backoff == 0
    assert narrow.margin == pytest.approx(min(model.modes(narrow.code + 2)), abs=2e-6)
    assert narrow.margin > MARGIN


# Pole-fit estimate against the deck, with either mode the lesser
@pytest.mark.parametrize("bw, gmid, lscale", [
    (WIDE, 0.05e-3, 1),
    (WIDE, -0.05e-3, 1),
    (NARROW, 0.03e-3, 3),
    (NARROW, -0.03e-3, 3),
])
def test_mode_estimate(cases, bw, gmid, lscale):
    bank, vtune, code = 3, 0.7, 20
    model = CouplingTanks(bw, 2, gmid=gmid, lscale=lscale, gloss=2.9e-3 / lscale)
    code = int((2.9e-3 / lscale - 1.3 * 2.0 * np.pi * TARGET * model.coupling) / STEP)
    with coupling_session(cases, bw=bw, gmid=gmid, lscale=lscale, gloss=2.9e-3 / lscale) as session:
        modes = Trim(session, l_side=lscale * L_SIDE, log=lambda text: None).mode_damping(bank, vtune, code)
    lower, upper = model.modes(code)
    capacitance = model.capacitance(bank, vtune)
    print(f"{modes.describe()}; deck {lower * 1e3:.4f} and {upper * 1e3:.4f} mS, fit error {modes.error:.2g}")
    assert modes.conductance == pytest.approx((lower, upper), rel=1e-4)
    assert modes.step == pytest.approx((STEP, STEP), rel=1e-4)
    assert modes.lesser_at(code + 2) == pytest.approx(min(lower, upper) - 2 * STEP, rel=1e-4)
    assert modes.frequency[0] == pytest.approx(
        1.0 / (2.0 * np.pi * np.sqrt(model.inductance * (capacitance + 2.0 * model.coupling))), rel=1e-3)
    assert modes.frequency[1] == pytest.approx(1.0 / (2.0 * np.pi * np.sqrt(model.inductance * capacitance)), rel=1e-3)


# A coupling that cannot reach the range's width
@pytest.mark.parametrize("bw, coupling", [(WIDE, 45e-15), (NARROW, 100e-15)])
def test_width_out_of_reach(cases, bw, coupling):
    with coupling_session(cases, **deck_values(bw, coupling)) as session:
        with pytest.raises(TrimError, match="no coupling code gives") as caught:
            Trim(session, bw_range=bw, log=lambda text: None).run()
    message = str(caught.value)
    print(message)
    target = WIDTHS[bw]
    low, high = target * (1 - TOLERANCES[bw]), target * (1 + TOLERANCES[bw])
    assert f"{low / 1e6:.1f} to {high / 1e6:.1f} MHz" in message
    gave = [(int(cw), float(width) * 1e6) for cw, width in re.findall(r"CW (\d) ([\d.]+) MHz", message)]
    assert [cw for cw, _ in gave] == ([2, 3] if bw == WIDE else [2, 1, 0])
    for cw, width in gave:
        _, expected = reference_trim(CouplingTanks(bw, cw, **{"wide" if bw == WIDE else "narrow": coupling}))
        assert width == pytest.approx(expected, rel=0.01)
        assert not low <= width <= high


# A fixed coupling code is kept as given
def test_fixed_coupling(cases):
    with coupling_session(cases) as session:
        result = Trim(session, bw_range=WIDE, cw=1, log=lambda text: None).run()
    code, width = reference_trim(CouplingTanks(WIDE, 1))
    print(f"CW 1: code {result.code}, {result.bw / 1e6:.2f} MHz, reference code {code}, {width / 1e6:.2f} MHz")
    assert result.cw == 1 and set(result.tried_cw) == {1}
    assert [item.cw for item in result.widths] == [1]
    assert abs(result.code - code) <= 1
    assert result.bw == pytest.approx(width, rel=0.01)


def test_coupling_bad_settings(cases):
    with coupling_session(cases) as session:
        for settings, text in ((dict(cw=4), "outside"), (dict(cw_start=-1), "starting coupling"),
                               (dict(l_side=0.0), "inductance"), (dict(bw_range=2), "range"),
                               (dict(bw_range=NARROW, widths={WIDE: 80e6}), "target width")):
            with pytest.raises(TrimError, match=text):
                Trim(session, **settings)
        with pytest.raises(TrimError, match="lower code"):
            Trim(session).mode_damping(3, 0.7, 20, lower_code=20)


# Pole fit of a known rational response
def known_response(freq, poles, residues):
    s = 2j * np.pi * freq
    return sum(residue / (s - pole) + np.conj(residue) / (s - np.conj(pole)) for pole, residue in zip(poles, residues))


@pytest.mark.parametrize("dampings", [(40e6, 20e6), (20e6, 40e6)])
def test_mode_poles_known(dampings):
    poles = [complex(-dampings[0], 2 * np.pi * 2.42e9), complex(-dampings[1], 2 * np.pi * 2.46e9)]
    residues = [complex(3e7, 1e7), complex(-2e7, 4e7)]
    freq = np.linspace(2.38e9, 2.50e9, 81)
    found, error = mode_poles(freq, known_response(freq, poles, residues))
    print(f"poles {found}, error {error:.2g}")
    assert found == pytest.approx(tuple(poles), rel=1e-9)
    assert error < 1e-9


def test_mode_poles_bad_input():
    freq = np.linspace(2.38e9, 2.50e9, 81)
    noise = np.random.default_rng(3)
    with pytest.raises(MeasureError):
        mode_poles(freq, noise.normal(size=freq.size) + 1j * noise.normal(size=freq.size))
    with pytest.raises(MeasureError, match="too few"):
        mode_poles(freq[:10], np.ones(10, dtype=complex))
    with pytest.raises(MeasureError, match="NaN"):
        mode_poles(freq, np.full(freq.size, np.nan, dtype=complex))
    with pytest.raises(MeasureError, match="zero"):
        mode_poles(freq, np.zeros(freq.size, dtype=complex))
    with pytest.raises(MeasureError, match="pairs"):
        mode_poles(freq, np.ones(freq.size, dtype=complex), pairs=0)
