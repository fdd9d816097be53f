"""Crossings of the supply, temperature and passive ranges"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from wiltune.bench import CROSSINGS  # noqa: E402

BENCHES = ("trim", "tune", "stab", "pd", "wake")
COMMANDS = {"pd": [str(ROOT / "benches" / "deck.py"), "benches/pd.sp"]}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
REPORT = ROOT / "doc" / "crossings.md"
TIMEOUT = 3600

# Figures held against a limit of the specification or a project row
LIMITS = {
    ("trim", "bw_mhz"): (60, 100),
    ("trim", "gain_db"): (6, None),
    ("tune", "f_low_ghz"): (None, 2.40),
    ("tune", "f_high_ghz"): (2.50, None),
    ("tune", "gap_mhz"): (None, 0),
    ("stab", "gnet_ms"): (0, None),
    ("stab", "ring_ratio"): (None, 1),
    ("pd", "ipd_ua"): (None, 5),
    ("wake", "t_us"): (None, 2.5),
    ("wake", "tail_ramp_pct"): (None, 1),
    ("wake", "tail_step_pct"): (None, 1),
}


def run(job):
    bench, corner = job
    environment = dict(os.environ, WILTUNE_CORNER=corner)
    for key in [key for key in environment if key.startswith("SIGNOFF_")]:
        del environment[key]
    start = time.monotonic()
    try:
        done = subprocess.run([sys.executable, *COMMANDS.get(bench, [str(ROOT / "benches" / f"{bench}.py")])], cwd=ROOT,
                              capture_output=True, text=True, env=environment, timeout=TIMEOUT,
                              stdin=subprocess.DEVNULL)
        status, output, errors = done.returncode, done.stdout, done.stderr
    except subprocess.TimeoutExpired:
        status, output, errors = None, "", f"ran past {TIMEOUT} s"
    seconds = time.monotonic() - start
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}_{corner}.log").write_text(output + errors)
    last = [line for line in errors.splitlines() if line.strip()][-1:] or [""]
    print(f"crossings: {bench} at {corner} {'passed' if status == 0 else 'FAILED'} in {seconds:.0f} s",
          flush=True)
    return bench, corner, status, figures, last[0], seconds


def verdict(bench, name, value):
    low, high = LIMITS.get((bench, name), (None, None))
    if low is None and high is None:
        return ""
    if (low is not None and value < low) or (high is not None and value > high):
        return " (miss)"
    return ""


def main():
    workers = int(os.environ.get("CROSSINGS_JOBS", "4"))
    jobs = [(bench, corner) for corner in CROSSINGS for bench in BENCHES]
    print(f"crossings: {len(jobs)} runs on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, jobs))

    # Write the record
    lines = [
        "# Crossings",
        "",
        "This file is written by `make crossings` (benches/crossings.py), which runs the trim, tune,",
        "stab, pd and wake benches once at each crossing of the specification's ranges below, on the",
        "netlists that `make` builds. A figure marked (miss) is outside its row. A failed run gives its",
        "last message instead of figures.",
        "",
        "| Crossing | MOS | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner, (process, vdd, temp, passive) in CROSSINGS.items():
        lines.append(f"| {corner} | {process} | {vdd} V | {temp} C | {passive} |")
    lines += ["", "| Bench | Crossing | Result | Figures | CPU s |", "|---|---|---|---|---|"]
    for bench, corner, status, figures, last, seconds in results:
        if status == 0:
            text = ", ".join(f"{name} {value:.4g}{verdict(bench, name, value)}"
                             for name, value in figures.items())
            result = "ran"
        else:
            text = last.replace("|", "/")
            result = "failed"
        lines.append(f"| {bench} | {corner} | {result} | {text} | {seconds:.0f} |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {REPORT.relative_to(ROOT)}", flush=True)
    failed = [f"{bench} at {corner}" for bench, corner, status, _, _, _ in results if status != 0]
    if failed:
        print("crossings: failed runs: " + ", ".join(failed), flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
