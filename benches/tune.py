"""Tune bench: centres reached at the top channel's trim code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from wiltune.bench import Bench, BenchError
from wiltune.measure import coverage_gap
from wiltune.trim import Pins, Trim, TrimError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import ADMITTANCES, IN_PHASE, RESPONSE, trimmed  # noqa: E402

BAND = (2.40e9, 2.50e9)

# Sweep wider than the trim's, so that the outer banks' tank resonances
# and band edges stay inside it at every corner
SWEEP = "ac lin 301 1.9g 3.1g"


def main():
    bench = Bench("tune")

    # Walk at the top channel's code, the lowest of the band, where every lower setting is damped too
    session, _, result = trimmed(bench, target=BAND[1])
    try:
        # Walk every bank at the trim code
        bench.progress(f"walk the banks at code {result.code}")
        walk = Trim(session, sweep=SWEEP, wide_sweep=SWEEP, response=RESPONSE,
                    admittances=ADMITTANCES, in_phase=IN_PHASE, controls=Pins(bench.vdd), log=bench.progress)
        rows = walk.tune_search(result.code)
        sweeps = session.sweeps
    finally:
        session.close()

    # Collect the counted spans
    spans = [span for row in rows for span in row.spans]
    if not spans:
        raise BenchError(f"no bank reaches a stable single band at code {result.code}")
    split = [(row.bank, point.vtune) for row in rows for point in row.points if point.split]
    unstable = [(row.bank, point.vtune) for row in rows for point in row.points if not point.stable]
    for bank, vtune in split:
        bench.progress(f"bank {bank} VTUNE {vtune:.4f} V gives two bands, not counted")
    for bank, vtune in unstable:
        bench.progress(f"bank {bank} VTUNE {vtune:.4f} V is unstable, not counted")

    # Find the widest uncovered stretch
    gap = coverage_gap(spans, *BAND)
    if gap.width > 0.0:
        bench.progress(f"gap from {gap.start / 1e9:.4f} to {gap.end / 1e9:.4f} GHz")

    # Find the narrowest counted band inside the range
    inside = [point.bw for row in rows for point in row.points
              if point.covered and BAND[0] <= point.centre <= BAND[1]]

    # Report
    bench.figure("f_low_ghz", min(low for low, _ in spans) / 1e9)
    bench.figure("f_high_ghz", max(high for _, high in spans) / 1e9)
    bench.figure("gap_mhz", gap.width / 1e6)
    for row in rows:
        if row.spans:
            bench.figure(f"bank{row.bank}_low_ghz", row.centre_low / 1e9)
            bench.figure(f"bank{row.bank}_high_ghz", row.centre_high / 1e9)
        else:
            bench.progress(f"bank {row.bank} has no counted state")
    if inside:
        bench.figure("bw_min_mhz", min(inside) / 1e6)
    bench.figure("code", result.code)
    bench.figure("split_states", len(split))
    bench.figure("unstable_states", len(unstable))
    bench.figure("trim_sweeps", result.sweeps)
    bench.figure("sweeps", sweeps)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError) as error:
        sys.exit(f"tune: {error}")
