"""Main bench: the whole macro woken by its sequencer selects 2.44 GHz"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from wiltune.bench import Bench, BenchError, Transient, macro_params, ready_time
from wiltune.linearity import emf
from wiltune.waveform import tone_amplitude

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import extract, small_gain_db  # noqa: E402
from trim import trimmed  # noqa: E402

SETTLE = 80e-9
WINDOW = 100e-9
CENTRE = 2.44e9
NEIGHBOURS = (2.34e9, 2.54e9)
TONE_DBM = -52.0
FINE_STEP = 10e-12
FINE_AFTER_READY = 5e-9


def two_tones(bench, result, neighbour, level=TONE_DBM, phase=0.0):
    t_ready = ready_time(result.code)
    t_rf = t_ready + 20e-9
    start = t_rf + SETTLE
    stop = start + WINDOW + 1e-9
    amplitude = emf(level)
    params = macro_params(result, t_rf=t_rf, a1=amplitude, a2=amplitude, f1=CENTRE, f2=neighbour,
                          phase2=phase)
    name = f"main_{neighbour / 1e6:.0f}"
    if level != TONE_DBM or phase:
        name += f"_{-level:.0f}dbm_{phase:.0f}deg"

    # Wake at a coarse step, then cap the step at 10 ps (41 points a cycle at 2.44 GHz)
    # from just after READY. ngspice reads its step limit again on a resume, so the run
    # pauses there and drops nostepsizelimit, which turns the limit back to tstep.
    # A 6 ps cap stops with "timestep too small" at the sequencer's first code step.
    control = [
        "save v(outp) v(outn) v(inp) v(inn) v(ready)",
        "set nostepsizelimit",
        f"stop when time > {t_ready + FINE_AFTER_READY:.5g}",
        f"tran {FINE_STEP:.3g} {stop:.5g}",
        "unset nostepsizelimit",
        "delete all",
        "resume",
        f"wrdata {name}.txt v(outp)-v(outn) v(inp)-v(inn) v(ready)",
    ]
    run = Transient(bench, name, params, control, pauses=1)
    run.run()
    time, (out, inp, ready) = run.data(f"{name}.txt")
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: transient stopped at {time[-1] * 1e6:.4f} us, short of {stop * 1e6:.4f} us")
    fine = np.diff(time[time >= t_rf])
    if fine.size == 0 or fine.max() > FINE_STEP * (1 + 1e-6):
        raise BenchError(f"{name}: steps up to {fine.max() * 1e12:.2f} ps after the tones start")
    high = np.nonzero(ready > 0.5 * bench.vdd)[0]
    if high.size == 0 or time[high[0]] > t_rf:
        raise BenchError(f"{name}: READY is not high before the tones start")
    gain = {}
    for frequency in (CENTRE, neighbour):
        vin = tone_amplitude(time, inp, frequency, start, WINDOW)
        vout = tone_amplitude(time, out, frequency, start, WINDOW)
        gain[frequency] = 20 * np.log10(vout / vin)
        bench.progress(f"{name}: {frequency / 1e9:.2f} GHz in {vin * 1e3:.4f} mV "
                       f"out {vout * 1e3:.4f} mV gain {gain[frequency]:.3f} dB")
    return gain[CENTRE], gain[CENTRE] - gain[neighbour]


def main():
    bench = Bench("main")
    trim = trimmed(bench)
    result = trim[2]

    # Model at this corner, from block runs on the trimmed filter
    _, params, _, _ = extract(bench, trim)
    model_db = small_gain_db(bench, params, result.code)
    gains = []
    rejects = []
    for neighbour in NEIGHBOURS:
        gain, reject = two_tones(bench, result, neighbour)
        gains.append(gain)
        rejects.append(reject)
    bench.figure("gain_db", min(gains))
    bench.figure("model_gain_db", model_db)
    bench.figure("model_err_db", abs(model_db - min(gains)))
    bench.figure("reject_db", min(rejects))
    bench.figure("reject_low_db", rejects[0])
    bench.figure("reject_high_db", rejects[1])
    bench.figure("tone_dbm", TONE_DBM)
    bench.figure("code", result.code)


if __name__ == "__main__":
    main()
