"""Main bench at two tone levels and two neighbour phases"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from wiltune.bench import Bench, BenchError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from main import TONE_DBM, two_tones  # noqa: E402
from trim import trimmed  # noqa: E402

NEIGHBOUR = 2.34e9
LEVELS = (TONE_DBM - 10.0, TONE_DBM, TONE_DBM + 10.0)
PHASES = (0.0, 90.0)
AGREEMENT_DB = 0.2


def main():
    bench = Bench("main_levels")
    session, _, result = trimmed(bench)
    session.close()

    # Run each level and phase of the neighbour
    gains = {}
    for level in LEVELS:
        for phase in PHASES:
            gain, reject = two_tones(bench, result, NEIGHBOUR, level=level, phase=phase)
            gains[(level, phase)] = gain
            bench.progress(f"{level:.0f} dBm, neighbour at {phase:.0f} deg: gain {gain:.3f} dB, "
                           f"rejection {reject:.3f} dB")
            bench.figure(f"gain_{-level:.0f}dbm_{phase:.0f}deg_db", gain)

    # Compare the gains
    for level in LEVELS:
        bench.figure(f"phase_spread_{-level:.0f}dbm_db", abs(gains[(level, PHASES[0])] - gains[(level, PHASES[1])]))
        bench.figure(f"level_shift_{-level:.0f}dbm_db", gains[(level, PHASES[0])] - gains[(TONE_DBM, PHASES[0])])
    spread = max(gains.values()) - min(gains.values())
    bench.figure("spread_db", spread)
    bench.figure("code", result.code)
    if spread > AGREEMENT_DB:
        raise BenchError(f"the 2.44 GHz gain moves by {spread:.3f} dB over levels and phases, "
                         f"more than {AGREEMENT_DB} dB")


if __name__ == "__main__":
    main()
