"""Wake-up bench: from EN to every bias current settled and the output unmuted"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from wiltune.bench import (CLOCK, T_EN, TAILS, Bench, BenchError, Transient, macro_params,
                           ready_time, recorded, tail_vectors)

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import trimmed  # noqa: E402

SETTLE = 0.02
TAIL = 50e-9


def last_outside(time, value, final, share):
    """Time from which the value stays within share of its final value, or None."""
    outside = np.abs(value - final) > share * abs(final)
    if outside[-1]:
        return None
    if not outside.any():
        return time[0]
    return time[np.nonzero(outside)[0][-1] + 1]


def wake(bench, result):
    stop = ready_time(result.code) + 400e-9
    params = macro_params(result)
    devices = tail_vectors()
    vectors = ["i(vdda)", "i(vddd)", "i(viref)", "v(ready)", "v(xwt.mute)"] + devices
    control = recorded(vectors, f"tran 20p {stop:.4g} 0 40p", "wake.txt")
    run = Transient(bench, "wake", params, control)
    run.run()
    time, columns = run.data("wake.txt")
    i_vdda, i_vddd, i_iref, ready, mute = columns[:5]
    currents = {}
    index = 5
    for name, names in TAILS.items():
        currents[name] = sum(columns[index + k] for k in range(len(names)))
        index += len(names)

    late = time >= time[-1] - TAIL
    settled = {}
    for name, current in currents.items():
        final = current[late].mean()
        if final < 10e-6:
            raise BenchError(f"{name} carries only {final * 1e6:.3f} uA when enabled")
        moment = last_outside(time, current, final, SETTLE)
        if moment is None:
            raise BenchError(f"{name} is not within 2% of its final value at the end")
        settled[name] = moment
        bench.progress(f"{name} {final * 1e3:.4f} mA, within 2% from {moment * 1e6:.4f} us")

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
    power = bench.vdd * (-i_vdda[late].mean() - i_vddd[late].mean()) + bench.vdd * i_iref[late].mean()
    return done - T_EN, t_ready - T_EN, power, currents, time


def main():
    bench = Bench("wake")
    session, search, result = trimmed(bench)
    session.close()
    t_wake, t_ready, power, currents, time = wake(bench, result)
    bench.figure("t_us", t_wake * 1e6)
    bench.figure("ready_us", t_ready * 1e6)
    bench.figure("pon_mw", power * 1e3)
    bench.figure("code", result.code)


if __name__ == "__main__":
    main()
