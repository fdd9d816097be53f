"""Trim bench: centre at 2.44 GHz, then the code for a flat, damped passband"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import math
import time

from wiltune.bench import Bench, wiring_resistance
from wiltune.measure import wiring_codes
from wiltune.spice import Session
from wiltune.trim import CODE_MAX, TARGET, WIDE, Pins, Trim, TrimError, per_side

INDUCTANCE = 1.5e-9

RESPONSE = "(v(outp)-v(outn))/(v(inp)-v(inn))"
ADMITTANCES = ("1/(v(xrf.t1p)-v(xrf.t1n))", "1/(v(xrf.t2p)-v(xrf.t2n))")
IN_PHASE = "2/((v(xrf.t1p)-v(xrf.t1n))+(v(xrf.t2p)-v(xrf.t2n)))"


def trimmed(bench, target=TARGET, session=None, bw=WIDE, cw=None):
    """Load the AC bench, or take the open session, and run the trim search at the channel.

    With cw None the search chooses the coupling code in the range bw.
    """
    if session is None:
        session = Session(bench.deck(["benches/rf_ac.inc"]), osdi=bench.osdi)
    search = Trim(session, target=target, response=RESPONSE, admittances=ADMITTANCES, in_phase=IN_PHASE,
                  controls=Pins(bench.vdd), log=bench.progress, bw_range=bw, cw=cw)
    try:
        return session, search, search.run()
    except BaseException:
        session.close()
        raise


def reference_current(search, result):
    """Current that the bench reference sinks into IREF at the trim, from an operating point."""
    search.controls.apply(search.session, bank=result.bank, vtune=result.vtune, code=result.code, probe=0)
    search.session.run("op")
    return float(search.session.vector("i(viref)")[0].real)


def channel_gains(search, result):
    """Unmuted and muted gain at the channel, dB, at the trimmed setting."""
    point = f"{result.target:.9g}"
    gains = []
    for mute in (0, 1):
        search.controls.apply(search.session, bank=result.bank, vtune=result.vtune, code=result.code,
                              probe=0, mute=mute)
        search.session.run(f"ac lin 1 {point} {point}")
        gains.append(20.0 * math.log10(abs(complex(search.session.vector(RESPONSE)[0]))))
    search.controls.apply(search.session, mute=0)
    return gains


def main():
    bench = Bench("trim")
    start = time.process_time()
    session, search, result = trimmed(bench)
    bench.progress(f"one search took {result.sweeps} AC runs and {time.process_time() - start:.1f} s CPU "
                   "with the deck load")
    try:
        verified = search.verify(result)
        iref = reference_current(search, result)
        unmuted_db, muted_db = channel_gains(search, result)
    finally:
        session.close()

    # Passband
    bench.figure("bw_mhz", result.bw / 1e6)
    bench.figure("gain_db", result.gain_db)
    bench.figure("peak_db", result.peak_db)
    bench.figure("centre_ghz", result.centre / 1e9)
    bench.figure("dip_db", result.dip_db)
    bench.figure("ripple_db", result.ripple_db)
    bench.figure("humps", result.humps.count)
    bench.figure("code", result.code)
    bench.figure("highest_tried", max(result.tried))
    bench.figure("bank", result.bank)
    bench.figure("vtune_v", result.vtune)
    bench.figure("cw", result.cw)
    for tried in result.widths:
        bench.figure(f"bw_cw{tried.cw}_mhz", tried.bw / 1e6)
    bench.figure("iref_ua", 1e6 * iref)
    bench.figure("muted_gain_db", muted_db)
    bench.figure("mute_db", unmuted_db - muted_db)

    # Net conductances per side, read by the tank probes after the search
    bench.figure("gnet1_code0_ms", 1e3 * per_side(verified.code0.gnet1))
    bench.figure("gnet2_code0_ms", 1e3 * per_side(verified.code0.gnet2))
    bench.figure("gnet1_trim_ms", 1e3 * per_side(verified.trim.gnet1))
    bench.figure("gnet2_trim_ms", 1e3 * per_side(verified.trim.gnet2))
    bench.figure("gnet1_plus2_ms", 1e3 * per_side(verified.plus_two.gnet1))
    bench.figure("gnet2_plus2_ms", 1e3 * per_side(verified.plus_two.gnet2))
    bench.figure("gnet_min_plus2_ms", 1e3 * per_side(verified.plus_two.lesser))
    bench.figure("inphase_plus2_ms", 1e3 * per_side(verified.plus_two.in_phase))

    # Codes left above trim + 2 after paying for the tank wiring twice, once in the extracted
    # bench and once more as margin for the estimate
    trim, above = verified.trim, verified.plus_two
    lsb = (trim.gnet1 + trim.gnet2 - above.gnet1 - above.gnet2) / (2.0 * (above.code - trim.code))
    resistance = max(wiring_resistance().values())
    codes = wiring_codes(resistance, TARGET, INDUCTANCE, per_side(lsb))
    bench.figure("wire_ohm", resistance)
    bench.figure("wire_codes", codes)
    bench.figure("code_spare", CODE_MAX - result.code - 2 - codes)

    # Search effort
    bench.figure("rounds", result.rounds)
    bench.figure("sweeps", result.sweeps)


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        sys.exit(f"trim: {error}")
