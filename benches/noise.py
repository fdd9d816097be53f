"""Noise bench: noise figure of the trimmed filter at 2.44 GHz"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from wiltune.bench import Bench, BenchError
from wiltune.measure import noise_figure

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import trimmed  # noqa: E402

FREQUENCY = 2.44e9
OUTPUT = "v(outp,outn)"
SOURCE = ("rsp", "rsn")
LOAD = ("rlp", "rln")
SOURCE_OHM = 100.0
BOLTZMANN = 1.380649e-23
SHOWN = 8
TOTAL = "onoise_spectrum"
ASSIGNMENT = re.compile(r"^stdout (.+?) = (\S+)$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def echo(session, variable):
    """Value of an ngspice variable."""
    lines = [line for line in session.command(f"echo ${variable}") if line.startswith("stdout")]
    if len(lines) != 1:
        raise BenchError(f"cannot read ${variable}: {lines!r}")
    return lines[0][len("stdout"):].strip()


def noise_plot(session, temp):
    """Run the noise analysis and return every output density by name."""
    before = echo(session, "curplot")
    lines = session.command(f"noise {OUTPUT} vsp lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g} 1")

    # Fail unless the sparse solver ran, because KLU breaks .noise
    if not any("Using SPARSE" in line for line in lines):
        raise BenchError("the noise analysis did not report the sparse solver: " + "; ".join(lines))

    # Check the temperature and that a new noise plot is current
    temperature = [float(match.group(1)) for match in map(TEMPERATURE.search, lines) if match]
    if len(temperature) != 1 or abs(temperature[0] - temp) > 1e-6:
        raise BenchError(f"the noise analysis ran at {temperature!r} C, the bench is at {temp} C")
    plot = echo(session, "curplot")
    title = echo(session, "curplotname")
    if plot == before or not plot.startswith("noise") or "Noise Spectral Density" not in title:
        raise BenchError(f"noise analysis made no new density plot (plot {plot!r}, {title!r}, before {before!r})")

    # Read every vector at full precision
    session.command("set numdgt=12")
    values = {}
    for line in session.command("print all"):
        match = ASSIGNMENT.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if "frequency" not in values or not np.isclose(values["frequency"], FREQUENCY, rtol=1e-9):
        raise BenchError(f"noise plot {plot} holds no point at {FREQUENCY / 1e9:.3f} GHz")
    if TOTAL not in values:
        raise BenchError(f"noise plot {plot} holds no {TOTAL}")
    bad = [name for name, value in values.items() if not np.isfinite(value) or value < 0]
    if bad:
        raise BenchError(f"noise plot {plot} holds negative or NaN densities: {bad[:5]}")
    return {name: value for name, value in values.items() if name.startswith("onoise_")}


def devices(densities):
    """Each device's total output density, split from its partial sources."""
    names = set(densities) - {TOTAL}
    totals = {}
    for name in names:
        prefixes = (name[:index] for index, char in enumerate(name) if char == "_")
        if not any(prefix in names for prefix in prefixes):
            totals[name[len("onoise_"):]] = densities[name]
    return totals


def kind(name, densities):
    """Group of a noisy device, from its name and its partial sources."""
    full = "onoise_" + name
    if name in SOURCE:
        return "source"
    if name in LOAD:
        return "load"
    if full + "_idid" in densities:
        return "MOS"
    if full + "_body thermal noise" in densities:
        return "rppd"
    if name.startswith("r.xrf.xl"):
        return "inductor"
    if name.startswith("r.") and name.endswith(".r1"):
        return "MIM series R"
    return "other"


def source_transfer(session):
    """Differential gain from the source EMF to the output, from one AC point."""
    session.run(f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}")
    gain = session.vector("(v(outp)-v(outn))/(v(sp)-v(sn))")
    return abs(gain[0])


def main():
    bench = Bench("noise")

    # Trim, then run .noise and one AC point at the trim
    session, search, result = trimmed(bench)
    try:
        search.controls.apply(session, bank=result.bank, vtune=result.vtune, code=result.code, probe=0)
        densities = noise_plot(session, bench.temp)
        gain = source_transfer(session)
    finally:
        session.close()

    # Check the parts add up to the total
    totals = devices(densities)
    output = densities[TOTAL] ** 2
    summed = sum(value ** 2 for value in totals.values())
    if not np.isclose(summed, output, rtol=0.01):
        raise BenchError(f"device densities add up to {np.sqrt(summed):.4g} V/rtHz, "
                         f"the total is {np.sqrt(output):.4g} V/rtHz")
    missing = [name for name in SOURCE if name not in totals]
    if missing:
        raise BenchError(f"no noise from the source resistors {missing}")
    source = sum(totals[name] ** 2 for name in SOURCE)

    # Check the source part against 4kTR through the AC gain
    kelvin = bench.temp + 273.15
    expected = 4 * BOLTZMANN * kelvin * SOURCE_OHM * gain ** 2
    bench.progress(f"source noise {np.sqrt(source) * 1e9:.4f} nV/rtHz at the output, "
                   f"{np.sqrt(expected) * 1e9:.4f} nV/rtHz from 4kTR and a gain of {20 * np.log10(gain):.3f} dB")
    if not np.isclose(source, expected, rtol=0.03):
        raise BenchError("the source resistors' noise does not match 4kTR times the source gain")

    # Sum the shares by device kind
    shares = {}
    for name, value in totals.items():
        group = kind(name, densities)
        shares[group] = shares.get(group, 0.0) + value ** 2
    for group, value in sorted(shares.items(), key=lambda item: -item[1]):
        bench.progress(f"{group}: {100 * value / output:.2f} % of the output noise power")
    for group in ("MOS", "rppd"):
        if shares.get(group, 0.0) <= 0.0:
            raise BenchError(f"no {group} device makes noise in .noise")
    for name, value in sorted(totals.items(), key=lambda item: -item[1])[:SHOWN]:
        bench.progress(f"{name}: {value * 1e9:.4f} nV/rtHz, {100 * value ** 2 / output:.2f} %")

    # Refer the source to 290 K, since the simulator holds it at the bench temperature
    bench.figure("nf_db", noise_figure(output, source, kelvin))
    bench.figure("nf_bench_db", 10 * np.log10(output / source))
    bench.figure("onoise_nv", np.sqrt(output) * 1e9)
    bench.figure("source_nv", np.sqrt(source) * 1e9)
    bench.figure("source_gain_db", 20 * np.log10(gain))
    bench.figure("code", result.code)


if __name__ == "__main__":
    main()
