"""Trim search against both modes of two coupled tanks"""

import numpy as np
import pytest

from wiltune import Session, SpiceError, Trim, TrimError, bandwidth, humps
from wiltune.measure import SplitBandError
from wiltune.trim import CODE_TOP, SWEEP, Damping, per_side

TARGET = 2.44e9
L_HALF = 1.5e-9
R_HALF = 2.3
C_COUPLING = 66e-15
STEP = 0.06e-3
G_FIX = 1.45e-3
DIP_LIMIT_DB = 0.1

# Sample the reference on the trim's own sweep, since a sharp hump's peak depends on the grid
SWEEP_FREQ = np.linspace(2.15e9, 2.75e9, int(SWEEP.split()[2]))


def tank_capacitance(bank, vtune, code=0, per_code=0.0):
    return 2.37e-12 + (7 - bank) * 85e-15 + 0.2e-12 * (1.1 - vtune) + code * per_code


# Half circuit of the series-loss deck: one side of each tank, 1 A into t1p or both
class SeriesTanks:
    def __init__(self, bank, vtune, code, gfix1=G_FIX, gfix2=G_FIX):
        self.capacitance = tank_capacitance(bank, vtune)
        self.negative = (gfix1 + code * STEP, gfix2 + code * STEP)

    def tanks(self, freq):
        omega = 2.0 * np.pi * np.asarray(freq, dtype=float)
        own = 1j * omega * self.capacitance + 1.0 / (R_HALF + 1j * omega * L_HALF)
        return own - self.negative[0], own - self.negative[1], 1j * omega * C_COUPLING

    def voltages(self, freq, drive):
        first, second, coupling = self.tanks(freq)
        determinant = (first + coupling) * (second + coupling) - coupling**2
        v1 = (drive[0] * (second + coupling) + drive[1] * coupling) / determinant
        v2 = (drive[1] * (first + coupling) + drive[0] * coupling) / determinant
        return v1, v2

    def response(self, freq):
        return 2.0 * self.voltages(freq, (1.0, 0.0))[1]

    def in_phase(self, freq):
        v1, v2 = self.voltages(freq, (1.0, 1.0))
        return 1.0 / (v1 + v2)

    def tank_resonance(self, tank):
        """Conductance per side where the probed tank, the other one shorted, resonates."""
        freq = np.linspace(2.0e9, 2.9e9, 900001)
        first, second, coupling = self.tanks(freq)
        admittance = (first, second)[tank - 1] + coupling
        index = int(np.argmin(np.abs(admittance.imag)))
        return admittance.real[index]

    def upper_mode(self):
        freq = np.linspace(2.0e9, 2.9e9, 900001)
        admittance = self.in_phase(freq)
        index = int(np.argmin(np.abs(admittance.imag)))
        return 2.0 * admittance.real[index]


def reference_humps(freq, h):
    gain = 20.0 * np.log10(np.abs(h))
    maxima = [index for index in range(1, freq.size - 1)
              if gain[index] > gain[index - 1] and gain[index] >= gain[index + 1] and gain[index] >= gain.max() - 20.0]
    dip = gain.max() - gain[maxima[0] : maxima[-1] + 1].min() if len(maxima) > 1 else 0.0
    return [freq[index] for index in maxima], [gain[index] for index in maxima], dip


def reference_code(bank, vtune, gfix1=G_FIX, gfix2=G_FIX):
    """Highest code below the first one that splits on the sweep grid."""
    for code in range(CODE_TOP + 1):
        _, _, dip = reference_humps(SWEEP_FREQ, SeriesTanks(bank, vtune, code, gfix1, gfix2).response(SWEEP_FREQ))
        if dip > DIP_LIMIT_DB:
            return code - 1
    return CODE_TOP


def series(cases, **values):
    session = Session(cases / "series_loss_tanks.sp")
    if values:
        session.set(**values)
    return session


# Humps 10 dB apart, the lower one outside the -3 dB band
def test_humps_ten_db_apart_rejected(cases):
    bank, vtune, code = 4, 0.6, 44
    model = SeriesTanks(bank, vtune, code)
    expected_freq, expected_gain, expected_dip = reference_humps(SWEEP_FREQ, model.response(SWEEP_FREQ))
    with series(cases) as session:
        search = Trim(session)
        freq, h = search.response(bank, vtune, code)
        check = search.check(bank, vtune, code)
    found = humps(freq, h)
    band = bandwidth(freq, h)
    print(f"code {code}: {found.describe()}, -3 dB band {band.f_low / 1e9:.4f} to {band.f_high / 1e9:.4f} GHz")
    print(f"reference {[f'{value / 1e9:.4f}' for value in expected_freq]} GHz, {expected_gain} dB")
    assert found.count == 2
    assert found.freq == pytest.approx(tuple(expected_freq), abs=1.0)
    assert found.gain_db == pytest.approx(tuple(expected_gain), abs=0.01)
    assert found.dip_db == pytest.approx(expected_dip, abs=0.01)
    fine = np.linspace(2.15e9, 2.75e9, 6001)
    _, fine_gain, _ = reference_humps(fine, model.response(fine))
    assert fine_gain[1] - fine_gain[0] == pytest.approx(10.2, abs=0.5)
    assert band.f_low > found.freq[0] + 30e6
    assert not check.passed
    assert check.reason.startswith("split")
    assert check.damping is None


# A filter past critical coupling whose upper mode runs away
def test_trim_below_humps(cases):
    with series(cases) as session:
        search = Trim(session)
        result = search.run()
        verified = search.verify(result)
    expected = reference_code(result.bank, result.vtune)
    above = SeriesTanks(result.bank, result.vtune, result.code + 2)
    print(f"code {result.code}, reference {expected}, bw {result.bw / 1e6:.2f} MHz, {result.humps.describe()}, "
          f"gain {result.gain_db:.2f} dB at 2.44 GHz, peak {result.peak_db:.2f} dB, {result.sweeps} sweeps")
    assert abs(result.code - expected) <= 1
    assert result.code < 40
    assert result.dip_db <= DIP_LIMIT_DB
    assert abs(result.centre - TARGET) <= 2e6
    assert result.gain_db < result.peak_db
    assert result.gain_db == pytest.approx(
        20.0 * np.log10(np.abs(SeriesTanks(result.bank, result.vtune, result.code).response(TARGET))), abs=0.05)

    # One-point readings against the model's resonances
    assert per_side(verified.plus_two.gnet1) == pytest.approx(above.tank_resonance(1), abs=2e-6)
    assert per_side(verified.plus_two.gnet2) == pytest.approx(above.tank_resonance(2), abs=2e-6)
    assert per_side(verified.plus_two.in_phase) == pytest.approx(above.upper_mode(), abs=2e-6)
    assert per_side(verified.plus_two.in_phase) < per_side(verified.plus_two.lesser) - 0.05e-3

    # Ripple over the channel +-20 MHz against the model
    inside = np.linspace(TARGET - 20e6, TARGET + 20e6, 401)
    gain = 20.0 * np.log10(np.abs(SeriesTanks(result.bank, result.vtune, result.code).response(inside)))
    print(f"ripple {result.ripple_db:.3f} dB, model {gain.max() - gain.min():.3f} dB")
    assert result.ripple_db == pytest.approx(gain.max() - gain.min(), abs=0.03)
    assert result.ripple_db > 0.3


# Tanks 0.15 mS per side apart still trim
@pytest.mark.parametrize("lossier", [1, 2])
def test_trim_imbalance_passes(cases, lossier):
    fixed = {1: G_FIX, 2: G_FIX}
    fixed[lossier] = G_FIX - 0.15e-3
    with series(cases, gfix1=fixed[1], gfix2=fixed[2]) as session:
        search = Trim(session)
        result = search.run()
        verified = search.verify(result)
    expected = reference_code(result.bank, result.vtune, fixed[1], fixed[2])
    above = verified.plus_two
    print(f"tank {lossier} lossier: code {result.code}, reference {expected}, bw {result.bw / 1e6:.2f} MHz, "
          f"dip {result.dip_db:.3f} dB, code {above.code}: {per_side(above.gnet1) * 1e3:.4f} and "
          f"{per_side(above.gnet2) * 1e3:.4f} mS per side, in phase {per_side(above.in_phase) * 1e3:.4f} mS")
    assert abs(result.code - expected) <= 1
    assert result.dip_db <= DIP_LIMIT_DB
    assert above.in_phase > 0.0
    lossy, other = (above.gnet1, above.gnet2) if lossier == 1 else (above.gnet2, above.gnet1)
    assert per_side(lossy - other) == pytest.approx(0.15e-3, abs=0.01e-3)
    assert per_side(verified.code0.gnet1 - verified.code0.gnet2) == pytest.approx(
        0.15e-3 if lossier == 1 else -0.15e-3, abs=0.01e-3)


# A centre that moves with the code, and a loss that moves with VTUNE
def test_trim_recentre_recheck(tmp_path, cases):
    text = (cases / "coupled_tanks.sp").read_text()
    for old, new in (
        ("ctank={cfix + (7 - bank)*85f + 0.2p*(1.1 - vtune)}", "ctank={cfix + (7 - bank)*85f + 0.2p*(1.1 - vtune) + code*1f}"),
        ("gloss1=2.9m", "gloss1={2.9m - 1m*(vtune - 0.6)}"),
        ("gloss2=2.9m", "gloss2={2.9m - 1m*(vtune - 0.6)}"),
    ):
        assert old in text
        text = text.replace(old, new)
    deck = tmp_path / "moving_centre.sp"
    deck.write_text(text)
    lines = []
    with Session(deck) as session:
        result = Trim(session, log=lines.append).run()
    print("\n".join(line for line in lines if "round" in line or "moved" in line))

    # Reference at the final VTUNE
    loss = 2.9e-3 - 1e-3 * (result.vtune - 0.6)
    flat = []
    for code in range(CODE_TOP + 1):
        omega = 2.0 * np.pi * SWEEP_FREQ
        tank = 1j * omega * (tank_capacitance(result.bank, result.vtune, code, 1e-15) + C_COUPLING) \
            + 1.0 / (1j * omega * L_HALF) + loss - code * STEP
        mutual = 1j * omega * C_COUPLING
        flat.append(reference_humps(SWEEP_FREQ, mutual / (tank * tank - mutual**2))[2] <= DIP_LIMIT_DB)
    expected = max(code for code in range(CODE_TOP + 1) if all(flat[: code + 1]))
    first_round = int(next(line for line in lines if "round 1 code" in line).split()[-1])
    print(f"code {result.code} in {result.rounds} rounds, round 1 code {first_round}, reference {expected}, "
          f"VTUNE {result.vtune:.4f} V, dip {result.dip_db:.3f} dB")
    assert result.rounds == 2
    assert any("moved the test" in line for line in lines)
    assert first_round > result.code
    assert not flat[first_round]
    assert abs(result.code - expected) <= 1
    assert result.dip_db <= DIP_LIMIT_DB
    assert abs(result.centre - TARGET) <= 2e6


# Probe readings per side and their failures
def test_probe_per_side(cases):
    with Session(cases / "coupled_tanks.sp") as session:
        session.set(gloss1=2.9e-3, gloss2=2.5e-3)
        search = Trim(session)
        first = search.admittance_at(3, 0.6, 10, 1, 2.43e9)
        second = search.admittance_at(3, 0.6, 10, 2, 2.43e9)
        both = search.admittance_at(3, 0.6, 10, 3, 2.43e9)
        assert session.points == 1
        with pytest.raises(TrimError, match="probe 0"):
            search.admittance_at(3, 0.6, 10, 0, 2.43e9)
        with pytest.raises(TrimError, match="frequency"):
            search.admittance_at(3, 0.6, 10, 1, np.nan)
        with pytest.raises(TrimError, match="probe frequencies"):
            search.damping(3, 0.6, 10)
    assert per_side(first.real) == pytest.approx(2.9e-3 - 10 * STEP, rel=1e-6)
    assert per_side(second.real) == pytest.approx(2.5e-3 - 10 * STEP, rel=1e-6)
    assert 2.5e-3 - 10 * STEP < per_side(both.real) < 2.9e-3 - 10 * STEP


# A probe that cannot be read fails the verification
def test_verify_without_in_phase_probe(tmp_path, cases):
    text = (cases / "coupled_tanks.sp").read_text().replace("probe == 1 || probe == 3", "probe == 1")
    text = text.replace("probe == 2 || probe == 3", "probe == 2")
    deck = tmp_path / "no_in_phase.sp"
    deck.write_text(text)
    with Session(deck) as session:
        search = Trim(session)
        result = search.run()
        with pytest.raises(SpiceError, match="cannot be read"):
            search.verify(result)
    with Session(cases / "coupled_tanks.sp") as session:
        with pytest.raises(TrimError, match="in-phase"):
            Trim(session, in_phase=" ")
        with pytest.raises(TrimError, match="outside"):
            Trim(session).check(3, 0.6, CODE_TOP + 1)
        search = Trim(session, in_phase="2/(v(nosuch))")
        result = search.run()
        with pytest.raises(SpiceError, match="cannot be read"):
            search.verify(result)


# A probe that finds no resonance reads nothing
def test_probe_without_resonance(tmp_path, cases):
    text = (cases / "coupled_tanks.sp").read_text()
    old = "ctank={cfix + (7 - bank)*85f + 0.2p*(1.1 - vtune)}"
    assert old in text
    deck = tmp_path / "drifting_tanks.sp"
    deck.write_text(text.replace(old, "ctank={cfix + (7 - bank)*85f + 0.2p*(1.1 - vtune) + (code >= 30 ? 1.5p : 0)}"))
    with Session(deck) as session:
        search = Trim(session)
        code0 = search.code0_probes(3, 0.6)
        near = search.damping(3, 0.6, 29)
        far = search.damping(3, 0.6, 30)
    print(f"{code0.describe()}; {near.describe()}; {far.describe()}")
    assert per_side(code0.gnet1) == pytest.approx(2.9e-3, rel=1e-4)
    assert per_side(near.gnet1) == pytest.approx(2.9e-3 - 29 * STEP, rel=1e-4)
    assert near.freq[0] == pytest.approx(code0.freq[0], abs=1e3)
    assert far.gnet1 is None and far.gnet2 is None and far.lesser is None


class _SplitAbove:
    """Re-centre stand-in whose band splits above a given code."""

    def __init__(self, highest):
        self.highest = highest
        self.codes = []

    def __call__(self, bank, vtune, code, slope):
        self.codes.append(code)
        if code > self.highest:
            raise SplitBandError(f"split at code {code}")
        return vtune + 0.01, None


def _bare_trim(recentre):
    search = Trim(session=None, log=lambda text: None)
    search._recentre = recentre
    search._checks = {}
    search._probes_damping = Damping(code=0, gnet1=2.0e-3, gnet2=2.1e-3, in_phase=None, freq=())
    return search


def test_split_while_recentring_steps_code_down():
    print("re-centre splits above code 20: the code steps down by 2 until it centres")
    recentre = _SplitAbove(20)
    vtune, code = _bare_trim(recentre)._recentre_below_split(3, 0.5, 25, 1e8)
    assert recentre.codes == [25, 23, 21, 19]
    assert code == 19
    assert vtune == pytest.approx(0.51)


def test_split_at_every_code_fails():
    print("re-centre splits at every code: the search fails without a figure")
    with pytest.raises(TrimError, match="no flat code"):
        _bare_trim(_SplitAbove(-1))._recentre_below_split(3, 0.5, 3, 1e8)
