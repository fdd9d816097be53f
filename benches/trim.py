"""Trim bench: centre at 2.44 GHz, then the code for a flat passband"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from wiltune.bench import Bench
from wiltune.spice import Session
from wiltune.trim import Trim

RESPONSE = "(v(outp)-v(outn))/(v(inp)-v(inn))"
ADMITTANCES = ("1/(v(xrf.t1p)-v(xrf.t1n))", "1/(v(xrf.t2p)-v(xrf.t2n))")


def trimmed(bench):
    """Load the AC bench and run the trim search on it."""
    deck = bench.deck(["benches/rf_ac.inc"])
    session = Session(deck, osdi=bench.osdi)
    search = Trim(session, response=RESPONSE, admittances=ADMITTANCES,
                  log=bench.progress)
    return session, search, search.run()


def main():
    bench = Bench("trim")
    session, search, result = trimmed(bench)
    session.close()
    bench.figure("bw_mhz", result.bw / 1e6)
    bench.figure("gain_db", result.peak_db)
    bench.figure("centre_ghz", result.centre / 1e9)
    bench.figure("dip_db", result.dip_db)
    bench.figure("code", result.code)
    bench.figure("bank", result.bank)
    bench.figure("vtune_v", result.vtune)
    bench.figure("gnet1_ms", 2e3 * result.gnet1)
    bench.figure("gnet2_ms", 2e3 * result.gnet2)
    bench.figure("sweeps", result.sweeps)


if __name__ == "__main__":
    main()
