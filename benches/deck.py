"""Plain deck run outside signoff"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from wiltune.bench import COSIM_LINK, COSIM_PATH, ROOT, SEQUENCER, STDCELL, Bench, BenchError  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)")
TIMEOUT = 1800


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: deck.py DECK")
    source = ROOT / sys.argv[1]
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    bench = Bench(source.stem)

    # Write the deck as signoff would: header, cells, the kit cells, then the body
    pdk = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    text = source.read_text().replace(COSIM_PATH, COSIM_LINK).replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    for level in re.findall(r"(?m)^\.include (\S+)", body):
        included = Path(level)
        if COSIM_PATH in included.read_text():
            copy = bench.folder / included.name
            copy.write_text(included.read_text().replace(COSIM_PATH, COSIM_LINK))
            body = body.replace(f".include {level}", f".include {copy}")
    deck = bench.folder / f"{source.stem}.sp"
    deck.write_text("\n".join([title, f".include {bench.header}", f".include {bench.netlist}",
                               f".include {pdk / STDCELL}", body]))
    link = bench.folder / COSIM_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / SEQUENCER)
    init = bench.folder / ".spiceinit"
    init.write_text("".join(f"osdi {path}\n" for path in bench.osdi) + "set num_threads=1\n")

    # Run it and print its figures
    bench.progress(f"ngspice -b {deck.name}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=bench.folder, capture_output=True, text=True,
                          timeout=TIMEOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(bench.folder)),
                          stdin=subprocess.DEVNULL)
    (bench.folder / f"{source.stem}.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lower().startswith("error") or "failed" in line.lower()]
    if done.returncode != 0 or failed:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {'; '.join(failed[:3])}")
    names = {name.lower() for name in re.findall(r"(?im)^\.meas\w*\s+\w+\s+(\w+)", body)}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1).lower() in names:
            bench.figure(match.group(1), float(match.group(2)))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"deck: {error}")
