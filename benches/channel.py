"""Channel bench: the band edges, each trimmed at its own channel"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from wiltune.bench import Bench
from wiltune.trim import TrimError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import trimmed  # noqa: E402

CHANNELS = (2.40e9, 2.50e9)


def main():
    bench = Bench("channel")
    session = None
    try:
        for channel in CHANNELS:
            session, _, result = trimmed(bench, target=channel, session=session)
            name = f"{channel / 1e6:.0f}"
            bench.figure(f"bw_{name}_mhz", result.bw / 1e6)
            bench.figure(f"gain_{name}_db", result.gain_db)
            bench.figure(f"ripple_{name}_db", result.ripple_db)
            bench.figure(f"centre_{name}_ghz", result.centre / 1e9)
            bench.figure(f"code_{name}", result.code)
            bench.figure(f"bank_{name}", result.bank)
            bench.figure(f"vtune_{name}_v", result.vtune)
    finally:
        if session is not None:
            session.close()


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        sys.exit(f"channel: {error}")
