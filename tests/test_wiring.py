"""Tank wiring cost in DAC codes"""

import numpy as np
import pytest

from wiltune.bench import BenchError, wiring_resistance
from wiltune.measure import MeasureError, wiring_codes


def test_one_ohm_costs_thirty_one_codes():
    print("1 ohm at 2.44 GHz with 1.5 nH per side and 0.06 mS per code")
    reactance = 2 * np.pi * 2.44e9 * 1.5e-9
    codes = wiring_codes(1.0, 2.44e9, 1.5e-9, 0.06e-3)
    assert codes == pytest.approx(1.0 / reactance**2 / 0.06e-3, rel=1e-12)
    assert codes == pytest.approx(31.5, abs=0.2)


def test_codes_scale_with_resistance_and_lsb():
    print("twice the resistance costs twice the codes, twice the LSB half")
    base = wiring_codes(0.1, 2.44e9, 1.5e-9, 0.05e-3)
    assert wiring_codes(0.2, 2.44e9, 1.5e-9, 0.05e-3) == pytest.approx(2 * base)
    assert wiring_codes(0.1, 2.44e9, 1.5e-9, 0.10e-3) == pytest.approx(base / 2)


@pytest.mark.parametrize("args", [(-0.1, 2.44e9, 1.5e-9, 5e-5), (0.1, 2.44e9, 1.5e-9, 0.0),
                                  (0.1, 0.0, 1.5e-9, 5e-5), (float("nan"), 2.44e9, 1.5e-9, 5e-5)])
def test_bad_input_fails(args):
    print(f"bad input {args} fails")
    with pytest.raises(MeasureError):
        wiring_codes(*args)


def test_wiring_file_read(tmp_path):
    print("wiring parameters read by name")
    path = tmp_path / "wires.spice"
    path.write_text("* wiring\n.param rw_t1p=0.0530 rw_t1n=0.0531 rw_t2p=0.0537 rw_t2n=0.0538\n")
    assert wiring_resistance(path) == {"rw_t1p": 0.053, "rw_t1n": 0.0531, "rw_t2p": 0.0537, "rw_t2n": 0.0538}


@pytest.mark.parametrize("text", ["* nothing\n", ".param rw_t1p=0.05 rw_t1n=0.05 rw_t2p=0.05\n",
                                  ".param rw_t1p=0.05 rw_t1n=abc rw_t2p=0.05 rw_t2n=0.05\n"])
def test_wiring_file_garbled_fails(tmp_path, text):
    print("missing or garbled wiring parameters fail")
    path = tmp_path / "wires.spice"
    path.write_text(text)
    with pytest.raises(BenchError):
        wiring_resistance(path)


def test_wiring_file_missing_fails(tmp_path):
    print("a missing wiring file fails")
    with pytest.raises(BenchError):
        wiring_resistance(tmp_path / "none.spice")
