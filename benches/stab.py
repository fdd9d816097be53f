"""Stability bench: tank conductance and pulse ringing two codes above the trim"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from wiltune.bench import Bench, BenchError
from wiltune.measure import MeasureError, beat_period, ring_ratio
from wiltune.spice import Session, SpiceError
from wiltune.trim import CODE_MAX, TrimError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import trimmed  # noqa: E402

MARGIN = 2
T_PULSE = 20e-9
PULSE = 1e-9
EDGE = 100e-12
KICK = 0.5e-3
GAP = 4e-9
MIN_WINDOW = 40e-9
MAX_WINDOW = 500e-9
# A 5 ps step gives the ring ratio of a 2 ps step within 1% (0.00949 against 0.00943 at tt)
STEP = 5e-12
TANKS = ("v(xrf.t1p)-v(xrf.t1n)", "v(xrf.t2p)-v(xrf.t2n)")


def per_side(conductance):
    """Differential conductance as mS per side."""
    return 2e3 * conductance


def conductances(bench, search, result, code):
    """Both tanks' net conductance at the trim code and at code."""
    try:
        trim, above = (tuple(search.admittance(result.bank, result.vtune, at, tank).conductance
                             for tank in (1, 2)) for at in (result.code, code))
    except TrimError as error:
        raise BenchError(f"no tank resonance at code {result.code} or {code}: {error}") from error
    for label, at, values in (("trim", result.code, trim), ("trim + 2", code, above)):
        bench.progress(f"code {at} ({label}): gnet1 {per_side(values[0]):.4f} mS, "
                       f"gnet2 {per_side(values[1]):.4f} mS per side")
    return trim, above


def ringing(bench, result, code, beat, step=STEP):
    """Pulse tank 1 and return late over early ringing of both tanks."""
    # Bound the windows, because a trim far from critical coupling has a narrow width and so a long beat estimate
    window = max(MIN_WINDOW, np.ceil(2.0 * beat / 1e-9) * 1e-9)
    if window > MAX_WINDOW:
        raise BenchError(f"a beat period of {beat * 1e9:.1f} ns needs windows past {MAX_WINDOW * 1e9:.0f} ns")
    early = T_PULSE + PULSE + EDGE + GAP
    late = early + window
    stop = late + window + 1e-9

    # Run the pulse transient at trim + 2
    deck = bench.deck(["benches/stab_tran.inc"])
    bench.progress(f"pulse transient at code {code}, {stop * 1e9:.0f} ns")
    try:
        with Session(deck, osdi=bench.osdi) as session:
            session.set(bank=result.bank, vtune=result.vtune, bw=result.bw_range, cw=result.cw, code=code, t_pulse=T_PULSE,
                        w_pulse=PULSE, t_edge=EDGE, i_pulse=KICK)
            session.run(f"tran {step:.3g} {stop:.4g} 0 {step:.3g}")
            time = session.scale()
            first = session.vector(TANKS[0])
            second = session.vector(TANKS[1])
    except SpiceError as error:
        raise BenchError(f"pulse transient failed: {error}") from error
    table = np.column_stack([time, first, second])
    np.savetxt(bench.folder / "stab_tran.txt", table, fmt="%.6e", header="time v1 v2")

    # Check the rest state and the peaks
    before = (time > T_PULSE - 10e-9) & (time < T_PULSE)
    rest = np.sqrt(np.mean(first[before] ** 2 + second[before] ** 2))
    kick = (time > T_PULSE) & (time < early)
    swing = np.maximum(np.abs(first), np.abs(second))
    peak = swing[kick].max()
    later = swing[time >= early].max()
    bench.progress(f"ringing before the pulse {rest * 1e6:.3f} uV, peak {peak * 1e3:.3f} mV "
                   f"up to {early * 1e9:.1f} ns and {later * 1e3:.3f} mV after")
    if peak < 100.0 * rest:
        raise BenchError(f"the pulse rings no higher than the rest level ({peak:.3g} V against {rest:.3g} V)")

    # Compare late and early ringing
    # The in-phase and antiphase sums hold one mode each while the tanks match, and are printed only.
    try:
        ratio = ring_ratio(time, first, second, early, window, beat)
        modes = [ring_ratio(time, first + sign * second, np.zeros_like(time), early, window, beat)
                 for sign in (1.0, -1.0)]
    except MeasureError as error:
        raise BenchError(f"ring ratio: {error}") from error

    # Reject a limit cycle, because an oscillation that saturated before the early window reads near 1
    if later > peak and ratio <= 1.0:
        raise BenchError(f"the ringing grows from {peak * 1e3:.3f} to {later * 1e3:.3f} mV and then holds "
                         f"(ratio {ratio:.4g}): the tanks oscillate")
    bench.progress(f"ring ratio {ratio:.4g} over {early * 1e9:.1f}-{late * 1e9:.1f} ns and "
                   f"{late * 1e9:.1f}-{(late + window) * 1e9:.1f} ns, in-phase sum {modes[0]:.4g}, "
                   f"antiphase sum {modes[1]:.4g}")
    return ratio, early, late, window, max(peak, later)


def main():
    bench = Bench("stab")
    session, search, result = trimmed(bench)
    code = result.code + MARGIN
    if code > CODE_MAX:
        session.close()
        raise BenchError(f"trim code {result.code} + {MARGIN} is past the last code {CODE_MAX}")

    # Read both tanks at the trim and two codes above
    try:
        trim, above = conductances(bench, search, result, code)
    finally:
        session.close()

    # Estimate the beat from the trimmed width, since the width is 1.41 k f0 near critical coupling
    coupling = result.bw / (np.sqrt(2.0) * result.centre)
    beat = beat_period(result.centre, coupling)
    bench.progress(f"trimmed width {result.bw / 1e6:.2f} MHz, mode spacing {coupling * result.centre / 1e6:.2f} MHz, "
                   f"beat period {beat * 1e9:.2f} ns")

    ratio, early, late, window, peak = ringing(bench, result, code, beat)

    bench.figure("gnet_ms", per_side(min(above)))
    bench.figure("ring_ratio", ratio)
    bench.figure("gnet1_ms", per_side(above[0]))
    bench.figure("gnet2_ms", per_side(above[1]))
    bench.figure("gnet1_trim_ms", per_side(trim[0]))
    bench.figure("gnet2_trim_ms", per_side(trim[1]))
    bench.figure("trim_code", result.code)
    bench.figure("code", code)
    bench.figure("beat_ns", beat * 1e9)
    bench.figure("early_ns", early * 1e9)
    bench.figure("late_ns", late * 1e9)
    bench.figure("window_ns", window * 1e9)
    bench.figure("peak_mv", peak * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError) as error:
        sys.exit(f"stab: {error}")
