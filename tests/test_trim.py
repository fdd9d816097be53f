"""Trim search and ngspice session tests"""

import numpy as np
import pytest

from wiltune import Session, SpiceError, Trim, TrimError, bandwidth, coverage_gap, kit_osdi
from wiltune.trim import CLIMB_STEP, CODE_TOP

TARGET = 2.44e9
L_SIDE = 1.5e-9
STEP = 0.06e-3
C_NOMINAL = 66e-15
G_LOSS = 2.9e-3
DIP_LIMIT_DB = 0.1
B_AT_LIMIT = 1.1642


def deck_capacitance(bank, vtune, cfix=2.37e-12):
    return cfix + (7 - bank) * 85e-15 + 0.2e-12 * (1.1 - vtune)


def reference_gain_db(freq, coupling, g_first, g_second, tank=None):
    omega = 2.0 * np.pi * freq
    if tank is None:
        tank = 1.0 / ((2.0 * np.pi * TARGET) ** 2 * L_SIDE) - coupling
    first = g_first + 1j * omega * (tank + coupling) + 1.0 / (1j * omega * L_SIDE)
    second = g_second + 1j * omega * (tank + coupling) + 1.0 / (1j * omega * L_SIDE)
    mutual = 1j * omega * coupling
    return 20.0 * np.log10(np.abs(mutual / (first * second - mutual**2)))


def reference_band(freq, gain_db):
    inside = freq[gain_db >= gain_db.max() - 10.0 * np.log10(2.0)]
    return inside[0], inside[-1]


def reference_bank(coupling):
    freq = np.linspace(1.6e9, 3.4e9, 180001)
    margins = {}
    for bank in range(8):
        low, high = (
            np.mean(reference_band(freq, reference_gain_db(freq, coupling, G_LOSS, G_LOSS, deck_capacitance(bank, vtune))))
            for vtune in (0.1, 1.1)
        )
        if low <= TARGET <= high:
            margins[bank] = min(TARGET - low, high - TARGET)
    return max(margins, key=margins.get)


def reference_dip(gain_db):
    rising = np.diff(gain_db) > 0
    maxima = np.flatnonzero(rising[:-1] & ~rising[1:]) + 1
    if maxima.size < 2:
        return 0.0
    highest = np.sort(maxima[np.argsort(gain_db[maxima])[-2:]])
    return gain_db.max() - gain_db[highest[0] : highest[1] + 1].min()


def reference_code(freq, coupling):
    for code in range(64):
        conductance = G_LOSS - code * STEP
        if reference_dip(reference_gain_db(freq, coupling, conductance, conductance)) > DIP_LIMIT_DB:
            return code - 1
    return 63


@pytest.fixture(scope="module")
def dense():
    return np.linspace(2.25e9, 2.65e9, 40001)


def coupled(cases, **values):
    session = Session(cases / "coupled_tanks.sp")
    if values:
        session.set(**values)
    return session


def assert_climbed_from_below(result):
    """Every code tried is at most CLIMB_STEP above a flat code tried before it, and none above the first split."""
    flat, split = 0, None
    for code in result.tried:
        assert code <= flat + CLIMB_STEP, f"code {code} tried with {flat} the highest flat code so far"
        assert split is None or code < split, f"code {code} tried past the split at {split}"
        if code == flat or code < flat:
            continue
        flat_now = code <= result.code
        if flat_now:
            flat = code
        elif split is None:
            split = code


# Dip-limited trim at three coupling values
@pytest.mark.parametrize("scale", [0.9, 1.0, 1.1])
def test_trim_dip_limited(cases, dense, scale):
    coupling = scale * C_NOMINAL
    expected = reference_code(dense, coupling)
    estimate = (G_LOSS - 2.0 * np.pi * TARGET * coupling / B_AT_LIMIT) / STEP
    print(f"cc {coupling * 1e15:.1f} fF: reference code {expected}, b={B_AT_LIMIT} estimate {estimate:.2f}")
    assert abs(expected - estimate) < 1.5

    with coupled(cases, cc=coupling) as session:
        search = Trim(session)
        result = search.run()
        verified = search.verify(result)
    conductance = G_LOSS - result.code * STEP
    gain = reference_gain_db(dense, coupling, conductance, conductance)
    low, high = reference_band(dense, gain)
    width = high - low
    k = coupling / (deck_capacitance(result.bank, result.vtune) + coupling)
    print(
        f"found code {result.code}, bw {result.bw / 1e6:.2f} MHz, reference {width / 1e6:.2f} MHz, "
        f"1.41 k f0 {np.sqrt(2.0) * k * TARGET / 1e6:.2f} MHz, codes tried {result.tried}"
    )
    assert abs(result.code - expected) <= 1
    assert result.bank == reference_bank(coupling)
    assert not result.saturated
    assert result.bw == pytest.approx(width, rel=0.03)
    assert result.bw == pytest.approx(np.sqrt(2.0) * k * TARGET, rel=0.03)
    assert abs(result.centre - TARGET) <= 2e6
    assert result.dip_db <= DIP_LIMIT_DB
    assert verified.trim.gnet1 == pytest.approx(conductance / 2.0, rel=1e-4)
    assert verified.trim.gnet2 == pytest.approx(conductance / 2.0, rel=1e-4)
    assert verified.plus_two.code == result.code + 2
    assert result.rounds == 1
    assert_climbed_from_below(result)


# A split case: coarse steps up to the split, then one code at a time from the last flat one
def test_trim_never_runs_past_a_split(cases):
    lines = []
    with coupled(cases) as session:
        result = Trim(session, log=lines.append).run()
    checks = [line for line in lines if line.startswith("trim: code ") and (" passes " in line or " fails " in line)]
    print("\n".join(checks))
    index = next(index for index, code in enumerate(result.tried) if code > result.code)
    first_split, last_flat = result.tried[index], result.tried[index - 1]
    print(f"codes tried {result.tried}, trim code {result.code}, first split {first_split} after {last_flat}")
    assert result.tried[:2] == (0, CLIMB_STEP)
    assert first_split == last_flat + CLIMB_STEP
    assert max(result.tried) == first_split
    assert all(last_flat < code < first_split for code in result.tried[index + 1:])
    assert_climbed_from_below(result)


def test_trim_saturates(cases):
    with coupled(cases, gloss1=8e-3, gloss2=8e-3) as session:
        search = Trim(session)
        result = search.run()
        verified = search.verify(result)
    print(f"lossy tanks: code {result.code}, tried {result.tried}")
    assert result.code == CODE_TOP == 61
    assert verified.plus_two.code == 63
    assert result.saturated
    assert_climbed_from_below(result)


# No flat code: the tanks are over-coupled at code 0
def test_trim_no_flat_code(cases):
    with coupled(cases, cc=284e-15) as session:
        with pytest.raises(TrimError, match="no flat code") as caught:
            Trim(session).run()
    message = str(caught.value)
    print(message)
    assert "Code 0 fails: split, dip" in message and "2 humps" in message


class _GarbledSession:
    """Stand-in session whose response is noise, as a broken probe or deck gives."""

    def __init__(self):
        self.sweeps = 0
        self.random = np.random.default_rng(7)

    def set(self, **values):
        pass

    def run(self, analysis):
        words = analysis.split()
        self.freq = np.linspace(float(words[3].rstrip("g")) * 1e9, float(words[4].rstrip("g")) * 1e9,
                                int(words[2]))
        self.sweeps += 1

    def scale(self):
        return self.freq

    def vector(self, expression):
        return self.random.normal(size=self.freq.size) + 1j * self.random.normal(size=self.freq.size)


def test_trim_garbled_response():
    with pytest.raises(TrimError) as caught:
        Trim(_GarbledSession(), log=lambda text: None).run()
    print(caught.value)
    assert str(caught.value)


def test_trim_no_bank(cases):
    with coupled(cases, cfix=3.4e-12) as session:
        with pytest.raises(TrimError, match="no bank holds"):
            Trim(session).run()


# Evaluation at any setting
def test_evaluate(cases):
    with coupled(cases, gloss1=2.9e-3, gloss2=2.5e-3) as session:
        point = Trim(session).evaluate(3, 0.6, 10)
    resonance = 1.0 / (2.0 * np.pi * np.sqrt(L_SIDE * (deck_capacitance(3, 0.6) + C_NOMINAL)))
    assert point.gnet1 == pytest.approx((2.9e-3 - 10 * STEP) / 2.0, rel=1e-4)
    assert point.gnet2 == pytest.approx((2.5e-3 - 10 * STEP) / 2.0, rel=1e-4)
    assert point.f_res1 == pytest.approx(resonance, rel=1e-3)
    assert point.f_res2 == pytest.approx(resonance, rel=1e-3)
    assert point.stable
    assert point.bandwidth().centre == pytest.approx(resonance, rel=0.01)


def test_tune_search(cases):
    with coupled(cases) as session:
        rows = Trim(session).tune_search(20)
    for row in rows:
        low = 1.0 / (2.0 * np.pi * np.sqrt(L_SIDE * (deck_capacitance(row.bank, 0.1) + C_NOMINAL)))
        assert row.centre_low == pytest.approx(low, rel=0.005)
        assert row.centre_high > row.centre_low
        assert row.stable
    assert [row.bank for row in rows] == list(range(8))
    assert rows[7].centre_low > rows[0].centre_low
    gap = coverage_gap([(row.centre_low, row.centre_high) for row in rows if row.stable], 2.40e9, 2.50e9)
    assert gap.width == 0.0


def test_tune_search_flags_unstable(cases):
    with coupled(cases, gloss2=1.0e-3) as session:
        rows = Trim(session).tune_search(20)
    assert not any(row.stable for row in rows)


# Tune search on variants of the coupled deck
TUNE_CODE = 20
TUNE_NET = G_LOSS - TUNE_CODE * STEP
TUNE_SWEEP = "ac lin 1401 2.1g 2.8g"


def tune_deck(tmp_path, cases, **parameters):
    """Coupled deck with some parameters replaced by expressions."""
    text = (cases / "coupled_tanks.sp").read_text()
    for name, expression in parameters.items():
        default = {"gloss1": "gloss1=2.9m", "gloss2": "gloss2=2.9m",
                   "ctank": "ctank={cfix + (7 - bank)*85f + 0.2p*(1.1 - vtune)}"}[name]
        assert default in text
        text = text.replace(default, f"{name}={{{expression}}}")
    path = tmp_path / "tune_case.sp"
    path.write_text(text)
    return path


def reference_centre(capacitance, g_first=TUNE_NET, g_second=TUNE_NET):
    freq = np.linspace(2.1e9, 2.8e9, 70001)
    low, high = reference_band(freq, reference_gain_db(freq, C_NOMINAL, g_first, g_second, capacitance))
    return 0.5 * (low + high)


def counted_vtunes(row):
    return [point.vtune for point in row.points if point.covered]


def test_tune_search_known_ranges(cases):
    with coupled(cases) as session:
        start = session.sweeps
        rows = Trim(session).tune_search(TUNE_CODE, sweep=TUNE_SWEEP)
        sweeps = session.sweeps - start
    for row in rows:
        low = reference_centre(deck_capacitance(row.bank, 0.1))
        high = reference_centre(deck_capacitance(row.bank, 1.1))
        print(f"bank {row.bank}: {row.centre_low / 1e9:.5f} to {row.centre_high / 1e9:.5f} GHz, "
              f"reference {low / 1e9:.5f} to {high / 1e9:.5f} GHz, {len(row.points)} points")
        assert row.centre_low == pytest.approx(low, abs=0.5e6)
        assert row.centre_high == pytest.approx(high, abs=0.5e6)
        assert row.spans == ((row.centre_low, row.centre_high),)
        assert row.stable and row.monotonic
        assert all(point.covered and not point.split for point in row.points)
        assert all(point.gnet1 == pytest.approx(TUNE_NET / 2.0, rel=1e-4) for point in row.points)
        vtunes = [point.vtune for point in row.points]
        assert vtunes[0] == 0.1 and vtunes[-1] == 1.1 and vtunes == sorted(vtunes)
        assert np.all(np.abs(np.diff([point.centre for point in row.points])) <= 8e6)
    assert sweeps == 3 * sum(len(row.points) for row in rows)
    gap = coverage_gap([span for row in rows for span in row.spans], 2.40e9, 2.50e9)
    assert gap.width == 0.0


# A tank unstable between the VTUNE ends, either tank
@pytest.mark.parametrize("weak", [1, 2])
def test_tune_search_unstable_inside(tmp_path, cases, weak):
    deck = tune_deck(tmp_path, cases, **{f"gloss{weak}": "vtune > 0.45 ? (vtune < 0.75 ? 0.6m : 2.9m) : 2.9m"})
    with Session(deck) as session:
        rows = Trim(session).tune_search(TUNE_CODE, sweep=TUNE_SWEEP)
    for row in rows:
        ends = (row.points[0], row.points[-1])
        below = max(vtune for vtune in counted_vtunes(row) if vtune < 0.6)
        above = min(vtune for vtune in counted_vtunes(row) if vtune > 0.6)
        print(f"bank {row.bank}: counted up to {below:.4f} V and from {above:.4f} V, spans {row.spans}")
        assert all(point.covered for point in ends)
        assert not row.stable
        assert 0.45 - 0.25 / 2**5 <= below < 0.45
        assert 0.75 < above <= 0.75 + 0.25 / 2**5
        for point in row.points:
            if 0.45 < point.vtune < 0.75:
                weak_gnet, other_gnet = (point.gnet1, point.gnet2) if weak == 1 else (point.gnet2, point.gnet1)
                assert weak_gnet == pytest.approx((0.6e-3 - TUNE_CODE * STEP) / 2.0, rel=1e-4)
                assert other_gnet == pytest.approx(TUNE_NET / 2.0, rel=1e-4)
                assert not point.covered
        assert len(row.spans) == 2
        assert row.spans[0] == pytest.approx(
            (reference_centre(deck_capacitance(row.bank, 0.1)), reference_centre(deck_capacitance(row.bank, below))),
            abs=0.5e6,
        )
        assert row.spans[1] == pytest.approx(
            (reference_centre(deck_capacitance(row.bank, above)), reference_centre(deck_capacitance(row.bank, 1.1))),
            abs=0.5e6,
        )


def test_tune_search_centre_not_monotonic(tmp_path, cases):
    deck = tune_deck(tmp_path, cases, ctank="cfix + (7 - bank)*85f + 0.4p*abs(vtune - 0.6)")
    with Session(deck) as session:
        rows = Trim(session).tune_search(TUNE_CODE, sweep=TUNE_SWEEP)
    for row in rows:
        top = reference_centre(2.37e-12 + (7 - row.bank) * 85e-15)
        bottom = reference_centre(2.37e-12 + (7 - row.bank) * 85e-15 + 0.2e-12)
        print(f"bank {row.bank}: {row.centre_low / 1e9:.5f} to {row.centre_high / 1e9:.5f} GHz, "
              f"reference {bottom / 1e9:.5f} to {top / 1e9:.5f} GHz")
        assert not row.monotonic
        assert row.centre_high == pytest.approx(top, abs=0.5e6)
        assert row.centre_low == pytest.approx(bottom, abs=0.5e6)
        assert row.points[0].centre == pytest.approx(row.points[-1].centre, abs=0.5e6)


# A step of the centre splits the span
def test_tune_search_centre_jump(tmp_path, cases):
    deck = tune_deck(tmp_path, cases, ctank="cfix + (7 - bank)*85f + 0.1p*(1.1 - vtune) + (vtune < 0.6 ? 0.1p : 0)")
    with Session(deck) as session:
        rows = Trim(session).tune_search(TUNE_CODE, sweep=TUNE_SWEEP)
    for row in rows:
        fixed = 2.37e-12 + (7 - row.bank) * 85e-15
        below = max(vtune for vtune in counted_vtunes(row) if vtune < 0.6)
        expected = (
            (reference_centre(fixed + 0.2e-12), reference_centre(fixed + 0.1e-12 * (1.1 - below) + 0.1e-12)),
            (reference_centre(fixed + 0.05e-12), reference_centre(fixed)),
        )
        print(f"bank {row.bank}: spans {row.spans}, last point below the step {below:.4f} V")
        assert below == pytest.approx(0.6 - 0.25 / 2**5)
        assert row.stable and row.monotonic
        assert len(row.spans) == 2
        assert row.spans[0] == pytest.approx(expected[0], abs=0.5e6)
        assert row.spans[1] == pytest.approx(expected[1], abs=0.5e6)


# Two separate bands do not count
def test_tune_search_split_banks(tmp_path, cases):
    low_loss = "bank > 2.5 && bank < 4.5 ? 1.5m : 2.9m"
    deck = tune_deck(tmp_path, cases, gloss1=low_loss, gloss2=low_loss)
    with Session(deck) as session:
        rows = Trim(session).tune_search(TUNE_CODE, sweep=TUNE_SWEEP)
    for row in rows[3:5]:
        assert row.spans == () and row.centre_low is None and row.centre_high is None
        assert row.stable
        assert all(point.split and not point.covered for point in row.points)
    gap = coverage_gap([span for row in rows for span in row.spans], 2.40e9, 2.50e9)
    start = reference_centre(deck_capacitance(2, 1.1))
    end = reference_centre(deck_capacitance(5, 0.1))
    print(f"gap {gap.start / 1e9:.5f} to {gap.end / 1e9:.5f} GHz, reference {start / 1e9:.5f} to {end / 1e9:.5f} GHz")
    assert gap.start == pytest.approx(start, abs=0.5e6)
    assert gap.end == pytest.approx(end, abs=0.5e6)
    assert gap.width == pytest.approx(end - start, abs=1e6)


def test_tune_search_bad_input(cases):
    with coupled(cases) as session:
        search = Trim(session)
        with pytest.raises(TrimError, match="outside"):
            search.tune_search(64)
        with pytest.raises(TrimError, match="outside"):
            search.tune_search("20")
        with pytest.raises(TrimError, match="two VTUNE points"):
            search.tune_search(TUNE_CODE, points=1)
        with pytest.raises(TrimError, match="halvings"):
            search.tune_search(TUNE_CODE, refine=-1)
        with pytest.raises(TrimError, match="jump"):
            search.tune_search(TUNE_CODE, jump=0.0)
        with pytest.raises(TrimError, match="edge"):
            search.tune_search(TUNE_CODE, sweep="ac lin 101 2.40g 2.45g")


# Session failures
def test_session_missing_deck(cases):
    with pytest.raises(SpiceError, match="not found"):
        Session(cases / "rlc_missing.sp")


def test_session_syntax_error(cases):
    with pytest.raises(SpiceError, match="failed"):
        Session(cases / "rlc_bad_syntax.sp")
    with Session(cases / "rlc_tank.sp") as session:
        session.run("ac lin 11 2.0g 2.9g")
        assert session.vector("v(tank)").size == 11


def test_session_bad_names_and_data(cases):
    with Session(cases / "rlc_tank.sp") as session:
        with pytest.raises(SpiceError, match="no analysis"):
            session.vector("v(tank)")
        session.run("ac lin 101 2.0g 2.9g")
        with pytest.raises(SpiceError, match="cannot be read"):
            session.vector("v(nosuch)")
        with pytest.raises(SpiceError, match="NaN"):
            session.vector("log(0*mag(v(tank)))")
        with pytest.raises(SpiceError, match="alterparam"):
            session.set(nosuch=1)
        with pytest.raises(SpiceError, match="not finite"):
            session.set(q=float("nan"))
        with pytest.raises(SpiceError, match="failed"):
            session.run("ac lin 101 2.0g")
        with pytest.raises(SpiceError, match="no analysis"):
            session.vector("v(tank)")
        with pytest.raises(SpiceError, match="unsupported"):
            session.run("noise v(tank) iin dec 10 1g 3g")


def test_session_new_data_after_change(cases):
    with Session(cases / "rlc_tank.sp") as session:
        session.run("ac lin 901 2.0g 2.9g")
        first_plot = session.plot
        wide = bandwidth(session.scale(), session.vector("v(tank)"))
        session.set(q=40)
        session.run("ac lin 901 2.0g 2.9g")
        narrow = bandwidth(session.scale(), session.vector("v(tank)"))
        assert session.plot != first_plot
        assert narrow.bw == pytest.approx(wide.bw / 2.0, rel=0.01)
        session.alter("ctank", 2.84e-12 * 1.21)
        session.set(q=20)
        session.run("ac lin 901 2.0g 2.9g")
        lower = bandwidth(session.scale(), session.vector("v(tank)"))
        assert lower.centre == pytest.approx(wide.centre / 1.1, rel=0.002)
        assert {"tank", "frequency"} <= set(session.vectors())


def test_session_tran(cases):
    with Session(cases / "ring_tanks.sp") as session:
        session.run("tran 10p 20n 0 10p uic")
        time = session.scale()
        assert time[-1] == pytest.approx(20e-9)
        assert session.vector("v(t1p)").size == time.size


def test_one_session_at_a_time(cases):
    with Session(cases / "rlc_tank.sp"):
        with pytest.raises(SpiceError, match="another Session"):
            Session(cases / "rlc_tank.sp")


def test_kit_osdi_missing_kit():
    with pytest.raises(SpiceError, match="not found"):
        kit_osdi(pdk="nokit")


def test_session_log_sweep(cases):
    with Session(cases / "rlc_tank.sp") as session:
        session.run("ac dec 10 1g 3g")
        assert session.scale() == pytest.approx(1e9 * 10.0 ** (np.arange(5) / 10.0))
