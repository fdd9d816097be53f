"""Parameters and runs of the complex-envelope model"""

import math
import os
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .linearity import LinearityError, peak_volts, tone

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "wt_filter_model.sv"

# Integration step and output sampling of a model run
STEP_NS = 0.02
SAMPLE_NS = 0.1


class EnvelopeError(RuntimeError):
    pass


class Tank(NamedTuple):
    frequency: float     # Hz, where the susceptance crosses zero
    q: float             # loaded, at the net conductance below
    resistance: float    # ohm, differential, at the carrier
    slope: float         # susceptance slope, S/Hz


def fit_tank(freq, admittance, carrier):
    """Narrow-band tank from its differential admittance around the carrier.

    Y(f) = a + b (f - carrier) is fitted by least squares. The conductance is
    the real part at the carrier, and the susceptance slope is the imaginary
    part of b. The conductance's own slope (the inductor's loss falling
    with frequency) is left out of the model.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.size < 5 or admittance.shape != freq.shape:
        raise EnvelopeError("a tank fit needs at least five frequencies, one admittance each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))):
        raise EnvelopeError("tank admittance holds NaN or inf")
    if not freq.min() < carrier < freq.max():
        raise EnvelopeError(f"the sweep {freq.min():.4g} to {freq.max():.4g} Hz does not hold the carrier")
    offset = freq - carrier
    design = np.column_stack([np.ones_like(offset), offset])
    (a, b), *_ = np.linalg.lstsq(design, admittance, rcond=None)
    slope = float(b.imag)
    conductance = float(a.real)
    if not slope > 0.0:
        raise EnvelopeError(f"susceptance slope {slope:.4g} S/Hz is not positive: no resonance")
    if not conductance > 0.0:
        raise EnvelopeError(f"net conductance {conductance * 1e3:.4g} mS at the carrier is not positive")
    error = admittance - design @ np.array([a, b])
    if np.max(np.abs(error.imag)) > 0.02 * np.max(np.abs(admittance.imag)) + 1e-6:
        raise EnvelopeError("the susceptance is not linear over the sweep: narrow it")
    frequency = carrier - a.imag / slope
    q = slope * frequency / (2.0 * conductance)
    return Tank(float(frequency), float(q), 1.0 / conductance, slope)


def capacitance(tank):
    """Tank capacitance from its susceptance slope, dB/df = 4 pi C."""
    return tank.slope / (4.0 * math.pi)


def coupling(y21, tank1, tank2, carrier):
    """Coupling coefficient Cc / sqrt(C1 C2) from the transfer admittance, Y21 = -j w Cc."""
    if not np.isfinite(y21):
        raise EnvelopeError("Y21 is not a number")
    coupling_capacitance = -complex(y21).imag / (2.0 * math.pi * carrier)
    if not coupling_capacitance > 0.0:
        raise EnvelopeError(f"Y21 = {complex(y21):.4g} S is not capacitive")
    return coupling_capacitance / math.sqrt(capacitance(tank1) * capacitance(tank2))


def coupling_conductance(y21):
    """Real coupling admittance G12 = Re(Y21), S, differential like Y21 itself."""
    if not np.isfinite(y21):
        raise EnvelopeError("Y21 is not a number")
    return float(complex(y21).real)


def code_slopes(trim, conductance_code0, conductance_trim, conductance_plus_two):
    """Net-conductance change per code below and above the trim code, S."""
    if trim < 1:
        raise EnvelopeError(f"trim code {trim} leaves no codes below it")
    below = (conductance_code0 - conductance_trim) / trim
    above = (conductance_trim - conductance_plus_two) / 2.0
    if not (below > 0.0 and above > 0.0):
        raise EnvelopeError(
            f"net conductance does not fall with the code: {conductance_code0 * 1e3:.4g}, "
            f"{conductance_trim * 1e3:.4g} and {conductance_plus_two * 1e3:.4g} mS")
    return below, above


def parameters(carrier, gm, gm_c3, tank1, tank2, k, g12, trim, slopes1, slopes2,
               pair_a3, buffer_gain, buffer_c3, mute_gain):
    """SystemVerilog parameters of wt_filter_model."""
    return {
        "FC": carrier,
        "STEP_NS": STEP_NS,
        "GM_RE": complex(gm).real,
        "GM_IM": complex(gm).imag,
        "GM_C3": gm_c3,
        "F1": tank1.frequency,
        "Q1": tank1.q,
        "R1": tank1.resistance,
        "F2": tank2.frequency,
        "Q2": tank2.q,
        "R2": tank2.resistance,
        "K": k,
        "G12": g12,
        "TRIM": int(trim),
        "G1_SLOPE_BELOW": slopes1[0],
        "G1_SLOPE_ABOVE": slopes1[1],
        "G2_SLOPE_BELOW": slopes2[0],
        "G2_SLOPE_ABOVE": slopes2[1],
        "PAIR1_A3": pair_a3[0],
        "PAIR2_A3": pair_a3[1],
        "AB_RE": complex(buffer_gain).real,
        "AB_IM": complex(buffer_gain).imag,
        "BUF_C3": buffer_c3,
        "MUTE_GAIN": mute_gain,
    }


def linear_gain(params, offset=0.0):
    """Small-signal gain of the model's equations at carrier + offset, solved directly."""
    carrier = params["FC"]
    tanks = []
    for index in (1, 2):
        frequency, q, resistance = params[f"F{index}"], params[f"Q{index}"], params[f"R{index}"]
        slope = 2.0 * q / (resistance * frequency)
        tanks.append((slope, 1.0 / resistance + 1j * slope * (carrier + offset - frequency)))
    capacitances = [slope / (4.0 * math.pi) for slope, _ in tanks]
    y12 = params["G12"] - 2j * math.pi * carrier * params["K"] * math.sqrt(capacitances[0] * capacitances[1])
    matrix = np.array([[tanks[0][1], y12], [y12, tanks[1][1]]])
    gm = complex(params["GM_RE"], params["GM_IM"])
    voltages = np.linalg.solve(matrix, np.array([gm, 0.0]))
    return complex(params["AB_RE"], params["AB_IM"]) * voltages[1]


class Run(NamedTuple):
    """One model instance: input tones (offset Hz from the carrier, peak V) and its controls."""

    name: str
    tones: tuple
    code: int
    mute: int = 0


def _sv_value(value):
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    if not math.isfinite(value):
        raise EnvelopeError(f"model parameter {value!r} is not a number")
    return f"{float(value):.12e}"


def testbench(params, runs, settle_ns, window_ns, folder):
    """SystemVerilog top that runs every instance side by side and writes its output."""
    if window_ns <= 0.0 or settle_ns <= 0.0:
        raise EnvelopeError("settle time and window must be positive")
    samples = int(round(window_ns / SAMPLE_NS))
    overrides = ",\n        ".join(f".{name}({_sv_value(value)})" for name, value in params.items())
    lines = ["// Model runs", "", "`timescale 1ns/1fs", "", "module wt_model_runs;", ""]
    lines.append("    localparam real TWO_PI = 6.283185307179586;")
    for index, run in enumerate(runs):
        if not run.tones:
            raise EnvelopeError(f"run {run.name} has no input tone")
        lines.append(f"    real in_re_{index}, in_im_{index}, out_re_{index}, out_im_{index};")
        lines.append(f"    integer fd_{index};")
    lines.append("    real t;")
    lines.append("    integer sample;")
    lines.append("")
    for index, run in enumerate(runs):
        lines.append(f"    wt_filter_model #(\n        {overrides}\n    ) model_{index} (")
        lines.append(f"        .in_re(in_re_{index}), .in_im(in_im_{index}), .biasen(1'b1), "
                     f".mute(1'b{int(bool(run.mute))}), .code(6'd{int(run.code)}),")
        lines.append(f"        .out_re(out_re_{index}), .out_im(out_im_{index}));")
        lines.append("")

    # Inputs change half a step off the model's grid
    lines.append("    initial begin")
    for index, run in enumerate(runs):
        lines.append(f"        fd_{index} = $fopen(\"{folder}/{run.name}.txt\", \"w\");")
        lines.append(f"        if (fd_{index} == 0) begin $display(\"cannot open {run.name}.txt\"); $fatal(1); end")
    lines.append(f"        #({STEP_NS / 2.0:.6f});")
    lines.append("        forever begin")
    lines.append("            t = $realtime * 1e-9;")
    for index, run in enumerate(runs):
        re_terms = " + ".join(f"{_sv_value(amplitude)} * $cos(TWO_PI * {_sv_value(offset)} * t)"
                              for offset, amplitude in run.tones)
        im_terms = " + ".join(f"{_sv_value(amplitude)} * $sin(TWO_PI * {_sv_value(offset)} * t)"
                              for offset, amplitude in run.tones)
        lines.append(f"            in_re_{index} = {re_terms};")
        lines.append(f"            in_im_{index} = {im_terms};")
    lines.append(f"            #({STEP_NS:.6f});")
    lines.append("        end")
    lines.append("    end")
    lines.append("")

    # Sample the window
    lines.append("    initial begin")
    lines.append(f"        #({settle_ns + STEP_NS / 2.0:.6f});")
    lines.append(f"        for (sample = 0; sample < {samples}; sample = sample + 1) begin")
    for index in range(len(runs)):
        lines.append(f"            $fwrite(fd_{index}, \"%.9e %.15e %.15e\\n\", "
                     f"{settle_ns:.6f}e-9 + sample * {SAMPLE_NS:.6f}e-9, out_re_{index}, out_im_{index});")
    lines.append(f"            #({SAMPLE_NS:.6f});")
    lines.append("        end")
    for index in range(len(runs)):
        lines.append(f"        $fclose(fd_{index});")
    lines.append("        $display(\"model runs done\");")
    lines.append("        $finish;")
    lines.append("    end")
    lines.append("")
    lines.append("endmodule")
    path = Path(folder) / "wt_model_runs.sv"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_output(path, samples):
    """Time and complex envelope of one run's output file."""
    path = Path(path)
    if not path.is_file():
        raise EnvelopeError(f"{path} is missing")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            time, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise EnvelopeError(f"{path}:{number}: cannot read {line!r}") from None
        times.append(time)
        values.append(complex(real, imaginary))
    if len(times) != samples:
        raise EnvelopeError(f"{path} holds {len(times)} samples, {samples} expected")
    return np.array(times), np.array(values)


def simulate(params, runs, settle_ns, window_ns, folder, log=print):
    """Compile and run the model runs in Icarus; return each run's output envelope."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "G12" not in params:
        raise EnvelopeError("the parameters carry no G12, so the model would drop the real coupling")
    if not MODEL.is_file():
        raise EnvelopeError(f"{MODEL} is missing")
    top = testbench(params, runs, settle_ns, window_ns, folder)
    binary = folder / "wt_model_runs.vvp"
    for stale in [binary] + [folder / f"{run.name}.txt" for run in runs]:
        if stale.exists():
            stale.unlink()
    commands = (
        ["iverilog", "-g2012", "-Wall", "-s", "wt_model_runs", "-o", str(binary), str(top), str(MODEL)],
        ["vvp", "-N", str(binary)],
    )
    for command in commands:
        log(" ".join(Path(word).name if os.sep in word else word for word in command))
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise EnvelopeError(f"{command[0]} not found") from None
        except subprocess.TimeoutExpired:
            raise EnvelopeError(f"{command[0]} did not finish in 600 s") from None
        if done.returncode != 0:
            raise EnvelopeError(f"{command[0]} failed:\n{done.stdout}{done.stderr}")
    if "model runs done" not in done.stdout:
        raise EnvelopeError(f"the model runs did not finish:\n{done.stdout}")
    samples = int(round(window_ns / SAMPLE_NS))
    return {run.name: read_output(folder / f"{run.name}.txt", samples) for run in runs}


def two_tone_runs(levels_dbm, spacing, code):
    """Two equal tones spaced about the carrier, one run per input level."""
    runs = []
    for level in levels_dbm:
        amplitude = peak_volts(level)
        runs.append(Run(f"two_tone_{abs(level):.0f}dbm" if level < 0 else f"two_tone_p{level:.0f}dbm",
                        ((-spacing / 2.0, amplitude), (spacing / 2.0, amplitude)), code))
    return runs


def tone_products(time, envelope, spacing):
    """Output amplitudes of the two tones and both IM3 products of a two-tone run."""
    try:
        lower = abs(tone(time, envelope, -spacing / 2.0))
        upper = abs(tone(time, envelope, spacing / 2.0))
        im3_lower = abs(tone(time, envelope, -1.5 * spacing))
        im3_upper = abs(tone(time, envelope, 1.5 * spacing))
    except LinearityError as error:
        raise EnvelopeError(str(error)) from None
    return min(lower, upper), im3_lower, im3_upper
