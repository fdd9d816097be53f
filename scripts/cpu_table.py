"""CPU minutes of the CI run by step and bench"""

import re
import sys
from collections import defaultdict
from pathlib import Path

LEDGER = Path("build/cpu_steps.txt")
SIGNOFF = Path("build/signoff")
COMMAND_CPU = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.MULTILINE)
DECK_TIME = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.MULTILINE)


def bench_seconds(folder):
    """CPU seconds of every bench run below a configuration's folder, by bench."""
    found = defaultdict(float)
    for log in sorted(folder.rglob("*.log")):
        if log.name == "command.log":
            values = COMMAND_CPU.findall(log.read_text(errors="replace"))
        elif log.name == "run.log":
            # ngspice prints no CPU time for a deck, so its one thread's wall time stands in,
            # which is more than its CPU time on a loaded machine
            values = DECK_TIME.findall(log.read_text(errors="replace"))
        else:
            continue
        if not values:
            continue
        group = "/".join(log.parent.relative_to(folder).parts[:-1])
        found[group] += float(values[-1])
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_table.py TOTAL_CPU_SECONDS")
    total = float(sys.argv[1])
    if not LEDGER.is_file():
        sys.exit(f"cpu_table: {LEDGER} is missing")
    steps = {}
    for line in LEDGER.read_text().splitlines():
        name, seconds = line.split()
        steps[name] = steps.get(name, 0.0) + float(seconds)

    # Split each signoff run into its benches and the rest
    rows = []
    for name, seconds in steps.items():
        config = name.removeprefix("signoff-")
        benches = bench_seconds(SIGNOFF / config) if name.startswith("signoff-") else {}
        for group, used in sorted(benches.items()):
            rows.append((f"{config}: {group}", used))
        rows.append((f"{name}: its own work, less the plain decks' wait for a core" if benches else name,
                     seconds - sum(benches.values())))
    rows.append(("installs, build and the rest of make test", total - sum(steps.values())))

    print("| Part of the CI run | CPU minutes |")
    print("|---|---|")
    for label, seconds in rows:
        print(f"| {label} | {seconds / 60:.1f} |")
    print(f"| total | {total / 60:.1f} |")


if __name__ == "__main__":
    main()
