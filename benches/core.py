"""Core bench: tuning range of each drawn tank"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from wiltune.bench import ROOT, Bench, BenchError
from wiltune.measure import MeasureError, coverage_gap, gnet
from wiltune.spice import Session

BAND = (2.40e9, 2.50e9)
SWEEP = "ac lin 601 1.9g 3.1g"
BANKS = range(8)
VTUNES = np.linspace(0.1, 1.1, 6)
DAC = "build/xschem/wt_dac.spice"
WIRES = "build/layout/wt_core_wires.spice"
ADMITTANCES = {1: "1/(v(l1p)-v(l1n))", 2: "1/(v(l2p)-v(l2n))"}

# Core, inductors and the code-0 bias; probe 1 or 2 drives that tank and shorts the other
BODY = """\
.param bank=0 vtune=0.6 probe=1 iref_ua=20
.param bank0v={{vdd*(bank-2*floor(bank/2))}} bank1v={{vdd*(floor(bank/2)-2*floor(bank/4))}}
.param bank2v={{vdd*floor(bank/4)}}
XCORE T1P T1N T2P T2N CS1 CS2 VTUNE B0 B1 B2 BW CW0 CW1 VDDA 0 wt_core

* wiring resistance of the drawn core, between its ports and the inductors
RW1P L1P T1P {{rw_t1p}}
RW1N L1N T1N {{rw_t1n}}
RW2P L2P T2P {{rw_t2p}}
RW2N L2N T2N {{rw_t2n}}
XL L1P L1N L2P L2N VDDA wt_ind

* supply and static controls
VDDA VDDA 0 {{vdd}}
VTUNE VTUNE 0 {{vtune}}
VB0 B0 0 {{bank0v}}
VB1 B1 0 {{bank1v}}
VB2 B2 0 {{bank2v}}

* the 80 MHz range at coupling code 2
VBW BW 0 {{vdd}}
VCW0 CW0 0 0
VCW1 CW1 0 {{vdd}}

* code-0 tail current of each pair from a kit mirror, fixed device as in the DAC
IREF VDDA NB {{iref_ua*1e-6}}
XMR NB NB 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMF1 CS1 NB 0 0 sg13_lv_nmos w={width} l={length} ng={fingers} m=1
XMF2 CS2 NB 0 0 sg13_lv_nmos w={width} l={length} ng={fingers} m=1

* tank probes
CSH2 L2P L2N {{probe==1 ? 1n : 1e-21}}
CSH1 L1P L1N {{probe==2 ? 1n : 1e-21}}
IPR1 L1N L1P dc 0 ac {{probe==1 ? 1 : 0}}
IPR2 L2N L2P dc 0 ac {{probe==2 ? 1 : 0}}
"""


def fixed_device():
    """Width, length and fingers of the DAC's fixed device XMF1."""
    path = ROOT / DAC
    if not path.is_file():
        raise BenchError(f"{path} is missing: run make netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == "XMF1":
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            return sizes["w"], sizes["l"], sizes.get("ng", "1")
    raise BenchError(f"{path} holds no XMF1")


def write_deck(bench):
    width, length, fingers = fixed_device()
    bench.progress(f"bias mirror w={width} l={length} ng={fingers} from XMF1")
    wires = ROOT / WIRES
    if not wires.is_file():
        raise BenchError(f"{wires} is missing: run make layout")
    lines = [f"* wiltune core bench at {bench.corner}",
             f".include {bench.header}",
             f".include {bench.netlist}"]

    # Run by hand, the cells hold only the leaves
    if not os.environ.get("SIGNOFF_DIR"):
        lines.append(f".include {ROOT / 'spice/wt_core.spice'}")
    lines.append(f".include {ROOT / 'spice/wt_ind.spice'}")
    lines.append(f".include {wires}")
    lines.append(f".param vdd={bench.vdd!r}")
    lines.append(BODY.format(width=width, length=length, fingers=fingers))
    lines.append(".end")
    path = bench.folder / "core.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def resonance(session, tank, bank, vtune):
    session.set(bank=bank, vtune=float(vtune), probe=tank)
    session.run(SWEEP)
    try:
        return gnet(session.scale(), session.vector(ADMITTANCES[tank]))
    except MeasureError as error:
        raise BenchError(f"tank {tank} bank {bank} VTUNE {vtune:.2f} V: {error}") from error


def main():
    bench = Bench("core")
    session = Session(write_deck(bench), osdi=bench.osdi)
    gaps = {}
    try:
        for tank in (1, 2):
            spans = []
            lowest = None
            for bank in BANKS:
                found = [resonance(session, tank, bank, vtune) for vtune in VTUNES]
                frequencies = [point.frequency for point in found]
                spans += list(zip(frequencies, frequencies[1:]))
                least = min(point.conductance for point in found)
                lowest = least if lowest is None else min(lowest, least)
                bench.progress(f"tank {tank} bank {bank}: {frequencies[0] / 1e9:.4f} to "
                               f"{frequencies[-1] / 1e9:.4f} GHz, gnet at least {least * 1e3:.3f} mS")

            # Widest stretch of the band that no setting reaches
            gap = coverage_gap(spans, *BAND)
            if gap.width > 0.0:
                bench.progress(f"tank {tank} gap from {gap.start / 1e9:.4f} to {gap.end / 1e9:.4f} GHz")
            gaps[tank] = gap.width
            ends = [frequency for span in spans for frequency in span]
            bench.figure(f"tank{tank}_low_ghz", min(ends) / 1e9)
            bench.figure(f"tank{tank}_high_ghz", max(ends) / 1e9)
            bench.figure(f"tank{tank}_gap_mhz", gap.width / 1e6)
            bench.figure(f"tank{tank}_gnet_min_ms", lowest * 1e3)
    finally:
        session.close()
    bench.figure("gap_mhz", max(gaps.values()) / 1e6)
    bench.figure("sweeps", session.sweeps)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
