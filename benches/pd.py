"""Power-down bench: analog supply and reference pin currents with EN low"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from wiltune.bench import (TAILS, Bench, BenchError, Transient, macro_params, ready_time, recorded,
                           tail_vectors)

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import trimmed  # noqa: E402

AWAKE = 400e-9
ON_WINDOW = 100e-9
OFF_TIME = 4e-6
OFF_WINDOW = 1e-6
STEP = 100e-12
TAIL_OFF = 0.01
LEVELS = ["v(en)", "v(xwt.biasen)", "v(xwt.mute)", "v(ready)", "v(xwt.xrf.nt)", "v(iref)"]
SUPPLIES = ["i(vdda)", "i(vddd)", "i(viref)"]
DEVICE = "@n.xwt.xrf.{}.nsg13_lv_{}[ids]"
BLOCK_SUPPLY = {
    "dac": [("xdac.xmp0", "pmos"), ("xdac.xmu", "pmos"), ("xdac.xmq", "pmos"), ("xdac.xmqt", "pmos"),
            ("xdac.xmqv", "pmos")],
    "buf": [("xbuf.xm1", "nmos"), ("xbuf.xm2", "nmos")],
}


def average(time, value, inside):
    """Time average of a waveform over a window of samples."""
    t = time[inside]
    return np.trapezoid(value[inside], t) / (t[-1] - t[0])


def power_down(bench, result):
    t_ready = ready_time(result.code)
    t_off = t_ready + AWAKE
    stop = t_off + OFF_TIME
    params = macro_params(result, t_off=t_off)
    devices = tail_vectors()
    blocks = [DEVICE.format(name, kind) for parts in BLOCK_SUPPLY.values() for name, kind in parts]
    vectors = SUPPLIES + LEVELS + devices + blocks

    # Run wake-up, then power-down
    # The step is held at 100 ps only. No RF is applied, so the tanks ring just briefly at
    # each code step and need no finer step.
    control = recorded(vectors, f"tran {STEP:.3g} {stop:.5g} 0 {STEP:.3g}", "pd_tran.txt")
    run = Transient(bench, "pd_tran", params, control)
    run.run()

    # Read the waveforms
    time, columns = run.data("pd_tran.txt")
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"transient stopped at {time[-1] * 1e6:.4f} us, short of {stop * 1e6:.4f} us")
    i_vdda, i_vddd, i_iref = columns[:3]
    en, biasen, mute, ready, nt, v_iref = columns[3:9]
    tails = {}
    index = 9
    for name, names in TAILS.items():
        tails[name] = sum(columns[index + k] for k in range(len(names)))
        index += len(names)
    supplies = {}
    for name, parts in BLOCK_SUPPLY.items():
        supplies[name] = sum(np.abs(columns[index + k]) for k in range(len(parts)))
        index += len(parts)

    # Check the macro woke before EN falls
    enabled = (time >= t_off - ON_WINDOW - 5e-9) & (time <= t_off - 5e-9)
    off = time >= stop - OFF_WINDOW
    if enabled.sum() < 10 or off.sum() < 10:
        raise BenchError("too few points in the enabled or the power-down window")
    high = 0.5 * bench.vdd
    if np.any(ready[enabled] < high) or np.any(en[enabled] < high):
        raise BenchError(f"the macro is not awake (EN or READY low) before EN falls at {t_off * 1e6:.4f} us")
    for name, current in tails.items():
        level = average(time, current, enabled)
        if level < 10e-6:
            raise BenchError(f"{name} carries only {level * 1e6:.3f} uA when enabled")

    # Check the macro is really off
    low = 0.1 * bench.vdd
    for name, level in (("EN", en), ("BIASEN", biasen), ("NT", nt)):
        if np.max(level[off]) > low:
            raise BenchError(f"{name} reaches {np.max(level[off]):.4f} V in the power-down window")
    if np.min(mute[off]) < bench.vdd - low:
        raise BenchError(f"MUTE falls to {np.min(mute[off]):.4f} V in the power-down window")
    for name, current in tails.items():
        level = np.max(np.abs(current[off]))
        on = average(time, current, enabled)
        bench.progress(f"{name} {on * 1e3:.4f} mA enabled, {level * 1e9:.3f} nA off")
        if level > TAIL_OFF * on:
            raise BenchError(f"{name} still carries {level * 1e6:.4f} uA with EN low")

    # Check the current is not still rising
    # The followers keep charging the output coupling caps in weak inversion, a tail that
    # falls as 1/t. A falling current only overstates the leakage, so the window mean is
    # taken as an upper bound, but a rising one would understate it.
    analog = np.abs(i_vdda) + np.abs(i_iref)
    half = time >= stop - OFF_WINDOW / 2
    earlier = average(time, analog, off & ~half)
    later = average(time, analog, half)
    bench.progress(f"VDDA and IREF {earlier * 1e6:.4f} uA, then {later * 1e6:.4f} uA")
    if later > 1.02 * earlier + 5e-9:
        raise BenchError(f"power-down current still rises, {earlier * 1e6:.4f} to {later * 1e6:.4f} uA")

    # Compare with the leakage of the bias devices alone
    leakage = sum(abs(average(time, current, off)) for current in tails.values())
    bench.progress(f"tail and pair devices leak {leakage * 1e6:.4f} uA of the "
                   f"{-average(time, i_vdda, off) * 1e6:.4f} uA from VDDA")

    for name, current in supplies.items():
        bench.progress(f"{name} draws {average(time, current, off) * 1e9:.3f} nA from VDDA with EN low")

    return {
        "ivdda_dac_ua": average(time, supplies["dac"], off) * 1e6,
        "ivdda_buf_ua": average(time, supplies["buf"], off) * 1e6,
        "ivdda_ua": -average(time, i_vdda, off) * 1e6,
        "iiref_ua": average(time, i_iref, off) * 1e6,
        "viref_v": average(time, v_iref, off),
        "ivddd_ua": -average(time, i_vddd, off) * 1e6,
        "ivdda_on_ma": -average(time, i_vdda, enabled) * 1e3,
        "iiref_on_ua": average(time, i_iref, enabled) * 1e6,
    }


def main():
    bench = Bench("pd")

    # Trim at this corner
    session, search, result = trimmed(bench)
    session.close()

    # Measure with EN low
    figures = power_down(bench, result)
    bench.figure("ipd_ua", abs(figures["ivdda_ua"]) + abs(figures["iiref_ua"]))
    for name, value in figures.items():
        bench.figure(name, value)
    bench.figure("code", result.code)


if __name__ == "__main__":
    main()
