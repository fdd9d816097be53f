"""Narrow-range bench: the 40 MHz range trimmed at 2.44 GHz, its margin and its pulse"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from wiltune.bench import Bench, BenchError
from wiltune.measure import beat_period
from wiltune.trim import CODE_MAX, MARGIN_CODES, NARROW, TrimError, per_side

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stab import ringing  # noqa: E402
from trim import trimmed  # noqa: E402

# Ripple is read over the channel +-10 MHz, a quarter of the range's width on each side
RIPPLE_SPAN = 10e6

# The pulse runs twice as long as in the 80 MHz range, at twice the step: 10 ps gives the ring
# ratio of a 5 ps step within 3% (0.00676 against 0.00661 at tt), at half the CPU
STEP = 10e-12


def main():
    bench = Bench("narrow")
    session, search, result = trimmed(bench, bw=NARROW)
    code = result.code + MARGIN_CODES
    if code > CODE_MAX:
        session.close()
        raise BenchError(f"trim code {result.code} + {MARGIN_CODES} is past the last code {CODE_MAX}")

    # Read the probes at the trim and two codes above, and the ripple at the trim
    try:
        verified = search.verify(result)
        ripple = search.ripple(result.bank, result.vtune, result.code, span=RIPPLE_SPAN)
    finally:
        session.close()
    above = verified.plus_two
    if above.lesser is None or above.in_phase is None:
        raise BenchError(f"a probe found no resonance at trim + {MARGIN_CODES}: {above.describe()}")
    margin = min(above.lesser, above.in_phase)

    # Pulse tank 1 at trim + 2, windows of two beats of the trimmed width
    coupling = result.bw / (np.sqrt(2.0) * result.centre)
    beat = beat_period(result.centre, coupling)
    bench.progress(f"trimmed width {result.bw / 1e6:.2f} MHz, beat period {beat * 1e9:.2f} ns")
    ratio, early, late, window, peak = ringing(bench, result, code, beat, step=STEP)

    bench.figure("bw_mhz", result.bw / 1e6)
    bench.figure("gain_db", result.gain_db)
    bench.figure("ripple_db", ripple)
    bench.figure("centre_ghz", result.centre / 1e9)
    bench.figure("cw", result.cw)
    for tried in result.widths:
        bench.figure(f"bw_cw{tried.cw}_mhz", tried.bw / 1e6)
    bench.figure("backoff", result.backoff)
    if result.margin is None:
        raise BenchError("the trim gave no margin estimate in the 40 MHz range")
    bench.figure("margin_estimate_ms", 1e3 * result.margin)
    bench.figure("code", result.code)
    bench.figure("bank", result.bank)
    bench.figure("vtune_v", result.vtune)
    bench.figure("margin_plus2_ms", 1e3 * per_side(margin))
    bench.figure("gnet1_plus2_ms", 1e3 * per_side(above.gnet1))
    bench.figure("gnet2_plus2_ms", 1e3 * per_side(above.gnet2))
    bench.figure("inphase_plus2_ms", 1e3 * per_side(above.in_phase))
    bench.figure("gnet_plus2_ms", 1e3 * per_side(above.lesser))
    bench.figure("ring_ratio", ratio)
    bench.figure("window_ns", window * 1e9)
    bench.figure("sweeps", result.sweeps)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError) as error:
        sys.exit(f"narrow: {error}")
