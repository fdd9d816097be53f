"""Channel bench: the band edges, each trimmed at its own channel, and the change between them"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from wiltune.bench import Bench, BenchError
from wiltune.trim import IN_PHASE_PROBE, NARROW, WIDE, TrimError, per_side

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import trimmed  # noqa: E402

CHANNELS = (2.40e9, 2.50e9)


def wrong_order(bench, search, low, high):
    """Lesser damping with the low channel's code kept at the high channel's setting."""
    try:
        values = [search.admittance(high.bank, high.vtune, low.code, probe).conductance
                  for probe in (1, 2, IN_PHASE_PROBE)]
    except TrimError as error:
        raise BenchError(f"no resonance with code {low.code} at the {CHANNELS[1] / 1e9:.2f} GHz setting: "
                         f"{error}") from error
    bench.progress(f"code {low.code} of {CHANNELS[0] / 1e9:.2f} GHz at the {CHANNELS[1] / 1e9:.2f} GHz setting "
                   f"(bank {high.bank}, VTUNE {high.vtune:.4f} V, CW {high.cw}, its own code {high.code}): "
                   f"tank 1 {1e3 * per_side(values[0]):.4f} mS, tank 2 {1e3 * per_side(values[1]):.4f} mS, "
                   f"in phase {1e3 * per_side(values[2]):.4f} mS per side")
    return min(values)


def main(bw=WIDE):
    bench = Bench("channel" if bw == WIDE else "channel_narrow")
    session = None
    results = []
    try:
        for channel in CHANNELS:
            session, search, result = trimmed(bench, target=channel, session=session, bw=bw)
            results.append(result)
            name = f"{channel / 1e6:.0f}"
            bench.figure(f"bw_{name}_mhz", result.bw / 1e6)
            bench.figure(f"gain_{name}_db", result.gain_db)
            bench.figure(f"ripple_{name}_db", result.ripple_db)
            bench.figure(f"centre_{name}_ghz", result.centre / 1e9)
            bench.figure(f"cw_{name}", result.cw)
            bench.figure(f"code_{name}", result.code)
            bench.figure(f"bank_{name}", result.bank)
            bench.figure(f"vtune_{name}_v", result.vtune)

        # Change channel in the wrong order: the high channel's bank, VTUNE and CW before its code
        low, high = results
        if high.cw != low.cw:
            search.controls.apply(session, cw=high.cw)
        bench.figure("wrong_order_gnet_ms", 1e3 * per_side(wrong_order(bench, search, low, high)))
        bench.figure("wrong_order_code", low.code)
        bench.figure("wrong_order_own_code", high.code)
    finally:
        if session is not None:
            session.close()


if __name__ == "__main__":
    # The 40 MHz range's channel change is recorded outside CI (make narrow-change)
    try:
        main(NARROW if sys.argv[1:] == ["narrow"] else WIDE)
    except (BenchError, TrimError) as error:
        sys.exit(f"channel: {error}")
