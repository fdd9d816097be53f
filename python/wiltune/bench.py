"""Bench set-up shared by the command benches"""

import atexit
import os
import resource
import sys
from pathlib import Path

from .spice import kit_osdi

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ("wt_gm", "wt_core", "wt_dac", "wt_buf", "wt_mute")
LEVELS = ("build/layout/wt_core_wires.spice", "spice/wt_ind.spice", "spice/wt_rf.spice")

# Netlists of the leaves outside signoff: the drawn core as extracted, the rest from xschem
LOCAL_NETLISTS = {"wt_core": "build/extracted/wt_core.spice"}
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# Corners of the locked limits, for runs outside signoff
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.08, -40, "wcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"),
}

# Crossings of the specification's ranges, run once outside CI
CROSSINGS = {
    "ss_cold_bcs": ("ss", 1.08, -40, "bcs"),
    "ff_hot_low_wcs": ("ff", 1.08, 85, "wcs"),
    "ff_hot_high": ("ff", 1.32, 85, "typ"),
    "ss_hot_high": ("ss", 1.32, 85, "typ"),
}


class BenchError(RuntimeError):
    pass


WIRING = "build/layout/wt_core_wires.spice"
WIRING_NAMES = ("rw_t1p", "rw_t1n", "rw_t2p", "rw_t2n")


def wiring_resistance(path=None):
    """Tank wiring resistances of the drawn core, ohm, by parameter name."""
    path = Path(path) if path else ROOT / WIRING
    if not path.is_file():
        raise BenchError(f"{path} is missing: run make layout")
    values = {}
    for line in path.read_text().splitlines():
        if not line.startswith(".param"):
            continue
        for item in line.split()[1:]:
            name, _, text = item.partition("=")
            try:
                values[name] = float(text)
            except ValueError:
                raise BenchError(f"{path}: cannot read {item!r}") from None
    missing = [name for name in WIRING_NAMES if name not in values]
    if missing:
        raise BenchError(f"{path} does not give {', '.join(missing)}")
    return {name: values[name] for name in WIRING_NAMES}


class Bench:
    """Run folder, corner and deck of one command bench.

    Under signoff the header and the cell netlists come from the
    environment. Run by hand (make), the bench writes its own header for
    the corner in WILTUNE_CORNER (default tt) and takes the leaf netlists
    from build/xschem.
    """

    def __init__(self, name):
        self.name = name
        self.corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("WILTUNE_CORNER", "tt")
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            self.folder = Path(folder)
            self.header = Path(self._need("SIGNOFF_HEADER"))
            self.netlist = Path(self._need("SIGNOFF_NETLIST"))
            self.vdd = float(self._need("SIGNOFF_VDD"))
            self.temp = float(self._need("SIGNOFF_TEMP"))
        else:
            self.folder = ROOT / "build" / "bench" / name / self.corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self._local_files()
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.osdi = kit_osdi()
        atexit.register(self._cpu)

    def _cpu(self):
        """Print the CPU time of the bench and of every simulator it started, for the CI table."""
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        print(f"cpu_s = {total:.1f}", flush=True)

    def _need(self, key):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set")
        return value

    def _local_files(self):
        corners = {**CORNERS, **CROSSINGS}
        if self.corner not in corners:
            raise BenchError(f"unknown corner {self.corner}")
        process, vdd, temp, passive = corners[self.corner]
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BenchError("PDK_ROOT is not set")
        models = Path(pdk) / MODELS
        self.vdd = vdd
        self.temp = temp
        self.header = self.folder / "header.spice"
        self.header.write_text(
            f"* {self.corner}\n"
            f".lib {models}/cornerMOSlv.lib mos_{process}\n"
            f".lib {models}/cornerRES.lib res_{passive}\n"
            f".lib {models}/cornerCAP.lib cap_{passive}\n"
            f".option reltol=1e-4\n"
            f".temp {temp}\n.param vdd={vdd}\n"
        )
        self.netlist = self.folder / "cells.spice"
        parts = []
        for cell in LEAVES:
            path = ROOT / LOCAL_NETLISTS.get(cell, f"build/xschem/{cell}.spice")
            if not path.is_file():
                raise BenchError(f"{path} is missing: run make")
            parts.append(path.read_text())
        self.netlist.write_text("\n".join(parts))

    def deck(self, body, levels=LEVELS, extra=()):
        """Write the bench deck: header, cells, upper levels, body."""
        lines = [f"* wiltune {self.name} bench at {self.corner}"]
        lines.append(f".include {self.header}")
        lines.append(f".include {self.netlist}")
        for level in list(levels) + list(extra):
            path = ROOT / level
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            lines.append(f".include {path}")
        for part in body:
            path = ROOT / part
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            lines.append(f".include {path}")
        lines.append(".param vdd=" + repr(self.vdd))
        lines.append(".end")
        path = self.folder / f"{self.name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def figure(self, name, value, unit=""):
        """Print one figure as signoff reads it."""
        if value is None or value != value:
            raise BenchError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}", flush=True)

    def progress(self, text):
        print(f"{self.name} {self.corner}: {text}", file=sys.stderr, flush=True)


SEQUENCER = "build/seq/wt_seq_cosim.vvp"

# Wake-up timing of the macro benches: EN rises at T_EN, the 40 MHz clock runs from 5 ns
T_EN = 20e-9
CLOCK = 25e-9

# Bias tails, as device currents inside the macro
# Each pair's tail is read at the DAC switches that feed it, because the extracted core
# numbers its devices afresh.
TAIL_CURRENT = "@n.xwt.xrf.{}.nsg13_lv_nmos[ids]"
TAILS = {
    "gm_tail": ["xgm.xm3"],
    "buf_tail_p": ["xbuf.xm3"],
    "buf_tail_n": ["xbuf.xm4"],
    "pair1": ["xdac.xsf1"] + [f"xdac.xs1{bit}" for bit in range(6)],
    "pair2": ["xdac.xsf2"] + [f"xdac.xs2{bit}" for bit in range(6)],
}


def ready_time(code):
    """READY edge after EN for a wake-up to this code: 2 sync, 16 bias, the ramp, 1 unmute."""
    return T_EN + (2 + 16 + code + 1) * CLOCK


def tail_vectors():
    return [TAIL_CURRENT.format(name) for names in TAILS.values() for name in names]


def recorded(vectors, tran, filename):
    """Control lines that save these vectors, run the transient and write them."""
    names = " ".join(vectors)
    return [f"save {names}", tran, f"wrdata {filename} {names}"]


def macro_params(result, **changes):
    """Parameters of benches/macro_tran.inc for a trimmed setting, no RF and EN held high."""
    params = dict(bank=result.bank, vtune=result.vtune, bw=result.bw_range, cw=result.cw,
                  trim=result.code, trim_next=result.code,
                  t_step=1.0, t_en=T_EN, t_off=1.0,
                  t_rf=1.0, a1=0.0, a2=0.0, f1=2.44e9, f2=2.34e9, phase2=0.0, iref_ua=20.0)
    unknown = set(changes) - set(params)
    if unknown:
        raise BenchError(f"unknown macro parameters {sorted(unknown)}")
    params.update(changes)
    return params
COSIM_PATH = "$ROOT/build/seq/wt_seq_cosim.vvp"
COSIM_LINK = "wt_seq_io.vvp"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MACRO = ("spice/wt_seq_io.spice", "spice/wiltune.spice")


def _spice_value(value):
    if isinstance(value, str):
        return value
    return repr(float(value)) if isinstance(value, float) else str(value)


class Transient:
    """One batch ngspice run of the whole macro with its sequencer."""

    def __init__(self, bench, name, params, control, timeout=1800, pauses=0):
        self.bench = bench
        self.name = name
        self.params = dict(params)
        self.control = control
        self.timeout = timeout
        self.pauses = pauses

    def write(self):
        bench = self.bench
        sequencer = ROOT / SEQUENCER
        if not sequencer.is_file():
            raise BenchError(f"{sequencer} is missing: run make")
        # Swap the link in atomically, so that runs side by side in one folder share it
        link = bench.folder / "wt_seq_io.vvp"
        if not (link.is_symlink() and link.resolve() == sequencer.resolve()):
            spare = bench.folder / f".wt_seq_io.{self.name}.vvp"
            if spare.is_symlink() or spare.exists():
                spare.unlink()
            spare.symlink_to(sequencer)
            os.replace(spare, link)
        stdcell = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / STDCELL
        if not stdcell.is_file():
            raise BenchError(f"{stdcell} is missing")
        lines = [f"* wiltune {self.name} transient at {bench.corner}"]
        lines.append(f".include {bench.header}")
        lines.append(f".include {bench.netlist}")
        lines.append(f".include {stdcell}")
        for level in LEVELS + MACRO:
            lines.append(f".include {self._local(level)}")
        lines.append(".param " + " ".join(f"{key}={_spice_value(value)}"
                                          for key, value in self.params.items()))
        lines.append(f".include {ROOT / 'benches/macro_tran.inc'}")
        lines.append(".control")
        lines.append("set num_threads=1")
        lines.extend(self.control)
        lines.append("quit 0")
        lines.append(".endc")
        lines.append(".end")
        path = bench.folder / f"{self.name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def _local(self, level):
        """Path to include for a level, with the sequencer opened through the folder's link."""
        path = ROOT / level
        text = path.read_text()
        if COSIM_PATH not in text:
            return path
        copy = self.bench.folder / path.name
        copy.write_text(text.replace(COSIM_PATH, COSIM_LINK))
        return copy

    def run(self):
        """Run the deck and return its output lines; fail on any error."""
        import subprocess
        deck = self.write()
        init = self.bench.folder / ".spiceinit"
        init.write_text("".join(f"osdi {path}\n" for path in self.bench.osdi)
                        + "set num_threads=1\n")
        environment = dict(os.environ)
        environment["SPICE_USERINIT_DIR"] = str(self.bench.folder)
        self.bench.progress(f"{self.name}: ngspice -b {deck.name}")
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.bench.folder,
                                  capture_output=True, text=True, timeout=self.timeout,
                                  env=environment, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{self.name}: ngspice ran past {self.timeout} s")
        log = self.bench.folder / f"{self.name}.log"
        log.write_text(done.stdout + done.stderr)
        text = done.stdout + done.stderr
        bad = [line for line in text.splitlines()
               if line.lower().startswith("error") or "timestep too small" in line.lower()]

        # Count the pauses, because a planned stop prints the same line as a failed run
        paused = [line for line in text.splitlines() if "simulation interrupted" in line.lower()]
        if len(paused) != self.pauses:
            bad.append(f"{len(paused)} pauses where {self.pauses} were planned")
        if done.returncode != 0 or bad:
            raise BenchError(f"{self.name}: ngspice failed (exit {done.returncode}): "
                             + "; ".join(bad[:5]) + f", see {log}")
        return done.stdout.splitlines()

    def data(self, filename):
        """Read a wrdata file as columns: time then each vector."""
        import numpy as np
        path = self.bench.folder / filename
        if not path.is_file():
            raise BenchError(f"{path} was not written")
        table = np.loadtxt(path)
        if table.ndim != 2 or table.shape[0] < 10:
            raise BenchError(f"{path} holds too few points")
        if not np.all(np.isfinite(table)):
            raise BenchError(f"{path} holds NaN or inf")
        time = table[:, 0]
        return time, [table[:, column] for column in range(1, table.shape[1], 2)]
