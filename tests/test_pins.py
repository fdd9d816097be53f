"""Pin sources set by alter"""

import pytest

from wiltune import Session
from wiltune.trim import Pins, TrimError

VDD = 1.2


@pytest.fixture
def session(cases):
    with Session(cases / "pin_sources.sp") as opened:
        yield opened


def levels(session, names):
    session.run("op")
    return [float(session.vector(f"v({name})")[0]) for name in names]


def test_codes_reach_the_pins(session):
    pins = Pins(VDD)
    for bank, code in ((5, 37), (2, 26), (7, 0), (0, 63)):
        print(f"bank {bank} code {code}: each pin at its bit")
        pins.apply(session, bank=bank, code=code, vtune=0.35, mute=1)
        bank_bits = levels(session, [f"bank{bit}" for bit in range(3)])
        code_bits = levels(session, [f"code{bit}" for bit in range(6)])
        assert bank_bits == pytest.approx([VDD * ((bank >> bit) & 1) for bit in range(3)])
        assert code_bits == pytest.approx([VDD * ((code >> bit) & 1) for bit in range(6)])
        assert levels(session, ["vtune", "mute"]) == pytest.approx([0.35, VDD])


def test_probe_moves_the_drive(session):
    pins = Pins(VDD)
    point = "ac lin 1 1g 1g"

    print("probe 0: the source drives tank 1, no probe current")
    pins.apply(session, probe=0)
    session.run(point)
    assert abs(session.vector("v(t1p)-v(t1n)")[0]) == pytest.approx(0.5, rel=1e-3)
    assert abs(session.vector("v(t2p)-v(t2n)")[0]) < 1e-3

    print("probe 2: 1 A into tank 2 alone, tank 1 shorted by 1 nF")
    pins.apply(session, probe=2)
    session.run(point)
    assert abs(session.vector("v(t2p)-v(t2n)")[0]) == pytest.approx(100.0, rel=1e-3)
    assert abs(session.vector("v(t1p)-v(t1n)")[0]) < 1e-3

    print("probe 3: 1 A into each tank, tank 1 loaded by the quiet source too")
    pins.apply(session, probe=3)
    session.run(point)
    first, second = (abs(session.vector(f"v(t{tank}p)-v(t{tank}n)")[0]) for tank in (1, 2))
    assert first == pytest.approx(50.0, rel=1e-3)
    assert second == pytest.approx(100.0, rel=1e-3)


def test_only_changed_sources_are_altered(session):
    pins = Pins(VDD)
    pins.apply(session, bank=3, code=5)
    count = len(session.log)
    pins.apply(session, bank=3, code=5)
    print("the same settings again alter nothing")
    assert len(session.log) == count
    pins.apply(session, bank=3, code=4)
    altered = [line for line in list(session.log)[count:] if line.startswith("> alter")]
    print(f"one code bit changed: {altered}")
    assert altered == ["> alter @vcode0[dc] = 0"]


def test_bad_settings_fail():
    pins = Pins(VDD)
    for settings in (dict(code=64), dict(code=-1), dict(bank=8), dict(code=2.5), dict(probe=7)):
        print(f"{settings} is refused")
        with pytest.raises(TrimError):
            pins.values(**settings)
    with pytest.raises(TrimError):
        Pins(0.0)


def test_two_controls_on_one_session(session):
    first, second = Pins(VDD), Pins(VDD)
    print("a second controller's change is seen by the first")
    first.apply(session, code=5)
    second.apply(session, code=0)
    first.apply(session, code=5)
    assert levels(session, [f"code{bit}" for bit in range(3)]) == pytest.approx([VDD, 0.0, VDD])
