"""Wake-up bench: from EN to every bias current settled and the output unmuted"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from wiltune.bench import (CLOCK, T_EN, TAILS, Bench, BenchError, Transient, macro_params,
                           ready_time, recorded, tail_vectors)
from wiltune.waveform import average, settle_time

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import trimmed  # noqa: E402

SETTLE = 0.02
QUIET = 0.01
TAIL = 50e-9
STEP_WINDOW = 400e-9
BIAS_TAILS = ("gm_tail", "buf_tail_p", "buf_tail_n")
GM_DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5")
GM_HEADROOM = [f"@n.xwt.xrf.xgm.{name}.nsg13_lv_nmos[{item}]" for name in GM_DEVICES for item in ("vds", "vdss")]


def gm_headroom(bench, time, columns, late):
    """Least VDS - VDSAT over the transconductor's devices in the late window, V."""
    margins = {}
    for index, name in enumerate(GM_DEVICES):
        vds, vdsat = columns[2 * index], columns[2 * index + 1]
        margins[name] = float(np.min(vds[late] - vdsat[late]))
    bench.progress("wt_gm VDS - VDSAT " + ", ".join(f"{name} {1e3 * value:.1f} mV" for name, value in margins.items()))
    return min(margins.values())


def wake(bench, result):
    t_step = ready_time(result.code) + 400e-9
    stop = t_step + STEP_WINDOW
    params = macro_params(result, t_step=t_step, trim_next=max(result.code - 1, 0) if result.code else 1)
    devices = tail_vectors()
    vectors = ["i(vdda)", "i(vddd)", "i(viref)", "v(ready)", "v(xwt.mute)", "v(outp)", "v(outn)"] + devices
    vectors += GM_HEADROOM
    control = recorded(vectors, f"tran 20p {stop:.4g} 0 40p", "wake.txt")
    run = Transient(bench, "wake", params, control)
    run.run()
    time, columns = run.data("wake.txt")
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"transient stopped at {time[-1] * 1e6:.4f} us, short of {stop * 1e6:.4f} us")
    i_vdda, i_vddd, i_iref, ready, mute, outp, outn = columns[:7]
    currents = {}
    index = 7
    for name, names in TAILS.items():
        currents[name] = sum(columns[index + k] for k in range(len(names)))
        index += len(names)

    # Settle every bias current before the TRIM step
    before = time < t_step
    late = before & (time >= t_step - TAIL)
    settled = {}
    finals = {}
    for name, current in currents.items():
        final = average(time, current, late)
        if final < 10e-6:
            raise BenchError(f"{name} carries only {final * 1e6:.3f} uA when enabled")
        moment = settle_time(time[before], current[before], final, SETTLE)
        if moment is None:
            raise BenchError(f"{name} is not within 2% of its final value before the TRIM step")
        settled[name] = moment
        finals[name] = final
        bench.progress(f"{name} {final * 1e3:.4f} mA, within 2% from {moment * 1e6:.4f} us")

    # Check the tails against code steps, in the ramp and at the TRIM step
    # The ramp window opens once a tail is within half the 1% bound, so the slow settling of
    # the low-pass gate line is not read as a kick.
    ramp_worst = 0.0
    step_worst = 0.0
    for name in BIAS_TAILS:
        current, final = currents[name], finals[name]
        error = np.abs(current - final) / final
        inside = np.nonzero(before & (error <= QUIET / 2))[0]
        if inside.size == 0:
            raise BenchError(f"{name} never comes within 0.5% of its final value")
        ramp = before & (time >= time[inside[0]])
        after = time >= t_step
        ramp_worst = max(ramp_worst, float(error[ramp].max()))
        step_worst = max(step_worst, float(error[after].max()))
        bench.progress(f"{name} within 0.5% from {time[inside[0]] * 1e6:.4f} us, then at most "
                       f"{100 * error[ramp].max():.3f}% off in the ramp and {100 * error[after].max():.3f}% "
                       f"after the TRIM step")

    # Check the output at the TRIM step
    differential = outp - outn
    quiet = before & (time >= t_step - STEP_WINDOW / 2)
    out_before = float(np.abs(differential[quiet]).max())
    out_after = float(np.abs(differential[time >= t_step]).max())
    bench.progress(f"differential output at most {out_before * 1e3:.4f} mV before the TRIM step and "
                   f"{out_after * 1e3:.4f} mV after it")

    muted = np.nonzero((mute > 0.5 * bench.vdd) & (time > T_EN))[0]
    if muted.size == 0 or time[muted[0]] > T_EN + CLOCK:
        raise BenchError("MUTE is not high just after EN rises")
    high = np.nonzero((ready > 0.5 * bench.vdd) & (time > T_EN))[0]
    if high.size == 0:
        raise BenchError("READY never rises")
    unmuted = np.nonzero((mute < 0.5 * bench.vdd) & (time > time[muted[0]]))[0]
    if unmuted.size == 0:
        raise BenchError("MUTE is never released")
    t_ready = time[high[0]]
    t_unmute = time[unmuted[0]]
    if np.any(mute[unmuted[0]:] > 0.5 * bench.vdd):
        raise BenchError("MUTE rises again after its release")
    done = max([t_unmute, t_ready] + list(settled.values()))
    power = bench.vdd * (-average(time, i_vdda, late) - average(time, i_vddd, late) + average(time, i_iref, late))
    kicks = dict(ramp_pct=100 * ramp_worst, step_pct=100 * step_worst, out_step_mv=1e3 * out_after,
                 out_quiet_mv=1e3 * out_before)
    kicks["gm_headroom_mv"] = 1e3 * gm_headroom(bench, time, columns[-len(GM_HEADROOM):], late)
    return done - T_EN, t_ready - T_EN, power, kicks


def main():
    bench = Bench("wake")
    session, search, result = trimmed(bench)
    session.close()
    t_wake, t_ready, power, kicks = wake(bench, result)
    bench.figure("t_us", t_wake * 1e6)
    bench.figure("ready_us", t_ready * 1e6)
    bench.figure("pon_mw", power * 1e3)
    bench.figure("tail_ramp_pct", kicks["ramp_pct"])
    bench.figure("tail_step_pct", kicks["step_pct"])
    bench.figure("out_step_mv", kicks["out_step_mv"])
    bench.figure("out_quiet_mv", kicks["out_quiet_mv"])
    bench.figure("gm_headroom_mv", kicks["gm_headroom_mv"])
    bench.figure("code", result.code)


if __name__ == "__main__":
    main()
