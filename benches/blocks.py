"""Tank loading by the transconductor and the follower"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from wiltune.bench import CORNERS, ROOT, Bench, BenchError

FREQUENCY = 2.44e9
REPORT = ROOT / "doc" / "blocks.md"

# wt_gm and wt_buf alone, biased by wt_dac, each tank port held at VDDA with 0.5 V AC per side
BODY = """\
VDD VDDA 0 {vdd}
IREF 0 IREF 20u
VEN BIASEN 0 {vdd}
VCODE CODE 0 0
XDAC IREF CODE CODE CODE CODE CODE CODE BIASEN CS1 CS2 NT NG VB VDDA 0 wt_dac
VCS1 CS1 0 0.35
VCS2 CS2 0 0.35

* transconductor outputs, inputs at AC ground
XGM IP IN OP ON NG VB VDDA 0 wt_gm
VIP IP 0 0
VIN IN 0 0
VOP OP 0 dc {vdd} ac 0.5
VON ON 0 dc {vdd} ac -0.5

* follower inputs into the mixer load
XBUF BP BN BOP BON NT BIASEN MUTE VDDA 0 wt_buf
VMUTE MUTE 0 0
VBP BP 0 dc {vdd} ac 0.5
VBN BN 0 dc {vdd} ac -0.5
RLP BOP 0 100
CLP BOP 0 0.3p
RLN BON 0 100
CLN BON 0 0.3p

.control
set num_threads=1
op
print @n.xgm.xm3.nsg13_lv_nmos[ids] v(vb) v(xgm.s) v(xgm.dp)
ac lin 1 {frequency} {frequency}
let gm_side = -2*i(vop)
let buf_side = -2*i(vbp)
print real(gm_side) imag(gm_side) real(buf_side) imag(buf_side)
quit 0
.endc
"""
NAMES = ("@n.xgm.xm3.nsg13_lv_nmos[ids]", "v(vb)", "v(xgm.s)", "v(xgm.dp)",
         "real(gm_side)", "imag(gm_side)", "real(buf_side)", "imag(buf_side)")


def run(corner):
    os.environ["WILTUNE_CORNER"] = corner
    bench = Bench("blocks")
    deck = bench.folder / "blocks.sp"
    deck.write_text(f"* wiltune block loading at {corner}\n.include {bench.header}\n.include {bench.netlist}\n"
                    + BODY.format(vdd=bench.vdd, frequency=FREQUENCY) + ".end\n")
    (bench.folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in bench.osdi))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=bench.folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(bench.folder)), timeout=600,
                          stdin=subprocess.DEVNULL)
    values = {}
    for line in done.stdout.splitlines():
        name, _, text = line.partition(" = ")
        if name.strip() in NAMES:
            values[name.strip()] = float(text.split()[0])
    if done.returncode != 0 or len(values) != len(NAMES):
        raise BenchError(f"blocks at {corner}: ngspice failed or printed {sorted(values)}")
    omega = 2.0 * 3.141592653589793 * FREQUENCY
    row = (corner, values["@n.xgm.xm3.nsg13_lv_nmos[ids]"] * 1e3, values["v(xgm.s)"],
           values["v(xgm.dp)"] - values["v(xgm.s)"], values["real(gm_side)"] * 1e3,
           values["imag(gm_side)"] / omega * 1e15, values["real(buf_side)"] * 1e3,
           values["imag(buf_side)"] / omega * 1e15)
    print(f"blocks: {corner} gm tail {row[1]:.3f} mA, tank 1 load {row[4]:.4f} mS, tank 2 load {row[6]:.4f} mS "
          "per side", flush=True)
    return row


def main():
    rows = [run(corner) for corner in CORNERS]
    lines = [
        "# Tank loading",
        "",
        "This file is written by `make blocks` (benches/blocks.py). It gives the admittance per side",
        "that the cascoded transconductor's outputs and the follower's inputs (with its rppd load and",
        "the mixer load) present to tank 1 and tank 2 at 2.44 GHz, with both held at VDDA and biased",
        "by wt_dac, from the schematic.",
        "",
        "| Corner | gm tail (mA) | Tail VDS (V) | Input pair VDS (V) | Tank 1 G (mS) | Tank 1 C (fF) "
        "| Tank 2 G (mS) | Tank 2 C (fF) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append("| {} | {:.3f} | {:.3f} | {:.3f} | {:.4f} | {:.1f} | {:.4f} | {:.1f} |".format(*row))
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"blocks: wrote {REPORT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
