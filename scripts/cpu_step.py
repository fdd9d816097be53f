"""CPU time of one build step"""

import resource
import subprocess
import sys
from pathlib import Path

LEDGER = Path("build/cpu_steps.txt")


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: cpu_step.py NAME COMMAND...")
    name, command = sys.argv[1], sys.argv[2:]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = subprocess.call(command)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Append to the ledger that scripts/cpu_table.py reads
    LEDGER.parent.mkdir(parents=True, exist_ok=True)
    with LEDGER.open("a") as ledger:
        ledger.write(f"{name} {seconds:.1f}\n")
    print(f"cpu: {name} took {seconds / 60:.1f} CPU minutes", flush=True)
    sys.exit(status)


if __name__ == "__main__":
    main()
