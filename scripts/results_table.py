"""README results table from one sign-off run"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CONFIGS = ("signoff/wiltune.limits.toml", "signoff/wiltune.toml")
CORNERS = ("tt", "ss_cold", "ff_hot")
START = "<!-- results: written by scripts/results_table.py from a run's values.csv -->"
END = "<!-- end of results -->"
SOURCES = {"model": "model", "seq": "RTL in Icarus", "seqflow": "routed netlist"}


def rows():
    """Every row of the configuration, in order, with its limit text and the bench it reads."""
    found = []
    for path in CONFIGS:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            limits = []
            if "min" in spec:
                limits.append(f"at least {spec['min']:g}")
            if "max" in spec:
                limits.append(f"at most {spec['max']:g}")
            unit = spec.get("unit", "")
            text = " and ".join(limits) + (f" {unit}" if unit else "")
            if spec.get("stretch"):
                text += " (stretch)"
            found.append((spec["name"], text, spec["figure"].split(".")[0], unit))
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py VALUES_CSV README")
    values = defaultdict(dict)
    with open(sys.argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]] = float(record["value"])
    if not values:
        sys.exit(f"results_table: no values in {sys.argv[1]}")

    # Write one line a row, samples as their range
    lines = [START, "", "| Row | Limit | tt | ss_cold | ff_hot | Source |", "|---|---|---|---|---|---|"]
    for name, limit, bench, unit in rows():
        if name not in values:
            sys.exit(f"results_table: row {name} has no value in {sys.argv[1]}")
        measured = values[name]
        samples = [value for where, value in measured.items() if "sample" in where]
        if samples:
            cells = [f"{min(samples):.4g} to {max(samples):.4g} over {len(samples)} samples", "", ""]
        else:
            cells = [f"{measured[corner]:.4g}" if corner in measured else "" for corner in CORNERS]
        source = SOURCES.get(bench, "extracted core")
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {source} |")
    lines += ["", END]

    # Replace the block in the README
    readme = Path(sys.argv[2])
    text = readme.read_text()
    if START not in text or END not in text:
        sys.exit(f"results_table: {readme} has no results block")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + "\n".join(lines) + tail)
    print(f"results_table: wrote {len(lines) - 6} rows into {readme}")


if __name__ == "__main__":
    main()
