"""Datasheet runs on the extracted core"""

import csv
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from wiltune.bench import (T_EN, TAILS, Bench, BenchError, Transient, macro_params,  # noqa: E402
                           ready_time, recorded, tail_vectors)
from wiltune.measure import MeasureError, NoEdgeError, SplitBandError  # noqa: E402
from wiltune.spice import SpiceError  # noqa: E402
from wiltune.trim import NARROW, TARGET, WIDE, Pins, Trim, TrimError  # noqa: E402

from trim import ADMITTANCES, IN_PHASE, RESPONSE, trimmed  # noqa: E402
from tune import SWEEP as TUNE_SWEEP  # noqa: E402
from wiltune.waveform import settle_time  # noqa: E402
from wake import SETTLE, STEP_WINDOW, TAIL  # noqa: E402

DATA = ROOT / "build" / "datasheet"
CORNERS = ("tt", "ss_cold", "ff_hot")
WORKERS = 4
CHANNELS = (2.40e9, 2.44e9, 2.50e9)

# Start the longest runs first, so that the short AC runs fill in behind them
JOBS = [("channels", corner) for corner in CORNERS] + [("wake", "tt")] + [("ac", corner) for corner in CORNERS]

GAIN_SWEEP = "ac lin 501 2.2g 2.7g"
BW_SWEEP = "ac lin 1201 1.9g 3.1g"
TUNE_POINTS = 11
CODES_ABOVE = 2
BW_LEVELS = (100e6, 60e6)
GRID = 1e-9
BITS = 6


def say(kind, corner, text):
    print(f"{kind} {corner}: {text}", flush=True)


def write_table(path, header, rows):
    partial = path.with_suffix(".part")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    partial.replace(path)


def number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


def write_figures(kind, corner, figures):
    path = DATA / f"figures_{kind}_{corner}.csv"
    write_table(path, ["name", "value"], [(name, number(value)) for name, value in figures.items()])
    return path


def ac_job(corner):
    bench = Bench("datasheet_ac")
    session, search, result = trimmed(bench)
    try:
        say("ac", corner, f"trimmed to bank {result.bank}, VTUNE {result.vtune:.4f} V, code {result.code} "
            f"in {result.sweeps} AC runs")

        # Sweep finely at the trimmed setting
        freq, response = search.response(result.bank, result.vtune, result.code, GAIN_SWEEP)
        gain = 20.0 * np.log10(np.abs(response))
        path = DATA / f"gain_{corner}.csv"
        write_table(path, ["freq_ghz", "gain_db"],
                    [(f"{f / 1e9:.6f}", f"{g:.5f}") for f, g in zip(freq, gain)])
        at_target = float(np.interp(TARGET, freq, gain))
        say("ac", corner, f"gain {at_target:.2f} dB at {TARGET / 1e9:.2f} GHz, wrote {path.relative_to(ROOT)}")
        figures = dict(bank=result.bank, vtune_v=result.vtune, code=result.code,
                       centre_ghz=result.centre / 1e9, bw_mhz=result.bw / 1e6, gain_db=at_target)

        # Take a fresh Trim for the tt sweeps, because each one keeps its own record of the
        # deck state and would skip a change after the other had made one
        if corner == "tt":
            walk = Trim(session, sweep=TUNE_SWEEP, wide_sweep=TUNE_SWEEP, response=RESPONSE,
                        admittances=ADMITTANCES, in_phase=IN_PHASE, controls=Pins(bench.vdd),
                        log=bench.progress)
            figures.update(bandwidth_codes(walk, result))
            figures.update(tuning(walk, result))
    finally:
        session.close()
    path = write_figures("ac", corner, figures)
    say("ac", corner, f"wrote {path.relative_to(ROOT)}")


def channels_job(corner):
    """Gain against frequency, trimmed at each channel in both ranges."""
    bench = Bench("datasheet_channels")
    session = None
    rows = []
    figures = {}
    try:
        for bw in (WIDE, NARROW):
            name = "80" if bw == WIDE else "40"
            for channel in CHANNELS:
                session, search, result = trimmed(bench, target=channel, session=session, bw=bw)
                freq, response = search.response(result.bank, result.vtune, result.code, GAIN_SWEEP)
                gain = 20.0 * np.log10(np.abs(response))
                rows += [(name, f"{channel / 1e9:.2f}", f"{f / 1e9:.6f}", f"{g:.5f}") for f, g in zip(freq, gain)]
                label = f"{name}_{channel / 1e6:.0f}"
                figures.update({f"bw_{label}_mhz": result.bw / 1e6, f"cw_{label}": result.cw,
                                f"code_{label}": result.code, f"gain_{label}_db": result.gain_db})
                say("channels", corner, f"{name} MHz range at {channel / 1e9:.2f} GHz: CW {result.cw} code "
                    f"{result.code}, {result.bw / 1e6:.1f} MHz, {result.gain_db:.2f} dB")
    finally:
        if session is not None:
            session.close()
    path = DATA / f"channels_{corner}.csv"
    write_table(path, ["range_mhz", "channel_ghz", "freq_ghz", "gain_db"], rows)
    say("channels", corner, f"wrote {path.relative_to(ROOT)}")
    path = write_figures("channels", corner, figures)
    say("channels", corner, f"wrote {path.relative_to(ROOT)}")


def bandwidth_codes(walk, result):
    rows = []
    widths = {}
    for code in range(result.code + CODES_ABOVE + 1):
        try:
            band = walk.measure(result.bank, result.vtune, code, BW_SWEEP)
        except SplitBandError:
            rows.append((code, "", "", "split"))
            continue
        except NoEdgeError:
            rows.append((code, "", "", "no edge"))
            continue
        except MeasureError as error:
            rows.append((code, "", "", "no band"))
            walk.log(f"bw: code {code}: {error}")
            continue
        widths[code] = band.bw
        rows.append((code, number(band.bw / 1e6), number(band.centre / 1e9), "measured"))
    path = DATA / "bw_code_tt.csv"
    write_table(path, ["code", "bw_mhz", "centre_ghz", "status"], rows)
    missing = [str(code) for code, _, _, status in rows if status != "measured"]
    say("ac", "tt", f"bandwidth at codes 0 to {rows[-1][0]}, missing at "
        f"{', '.join(missing) if missing else 'none'}, wrote {path.relative_to(ROOT)}")

    # Find the first code at or under each level
    figures = dict(bw_last_code=rows[-1][0])
    for level in BW_LEVELS:
        under = [code for code, width in sorted(widths.items()) if width <= level]
        name = f"bw_{level / 1e6:.0f}_code"
        figures[name] = under[0] if under else None
        text = f"from code {under[0]}" if under else f"at no code up to {rows[-1][0]}"
        say("ac", "tt", f"bandwidth at or under {level / 1e6:.0f} MHz {text}")
    figures["bw_min_mhz"] = min(widths.values()) / 1e6 if widths else None
    return figures


def tuning(walk, result):
    rows = walk.tune_search(result.code, sweep=TUNE_SWEEP, points=TUNE_POINTS, refine=0)
    table = []
    figures = {}
    for row in rows:
        for point in row.points:
            if not point.stable:
                status = "unstable"
            elif point.split:
                status = "split"
            elif point.centre is None:
                status = "no band"
            else:
                status = "counted"
            centre = number(point.centre / 1e9) if point.covered else ""
            width = number(point.bw / 1e6) if point.covered else ""
            table.append((row.bank, f"{point.vtune:.4f}", centre, width, status))
        centres = [point.centre for point in row.points if point.covered]
        figures[f"bank{row.bank}_low_ghz"] = min(centres) / 1e9 if centres else None
        figures[f"bank{row.bank}_high_ghz"] = max(centres) / 1e9 if centres else None
        reach = f"{min(centres) / 1e9:.4f} to {max(centres) / 1e9:.4f} GHz" if centres else "no counted point"
        say("ac", "tt", f"bank {row.bank} centre {reach}, {len(centres)} of {len(row.points)} points counted")
    path = DATA / "tuning_tt.csv"
    write_table(path, ["bank", "vtune_v", "centre_ghz", "bw_mhz", "status"], table)
    say("ac", "tt", f"wrote {path.relative_to(ROOT)}")
    return figures


def wake_job(corner):
    bench = Bench("datasheet_wake")
    session, _, result = trimmed(bench)
    session.close()
    say("wake", corner, f"trimmed to bank {result.bank}, VTUNE {result.vtune:.4f} V, code {result.code}")

    # Keep the timing and TRIM step of benches/wake.py
    t_step = ready_time(result.code) + 400e-9
    stop = t_step + STEP_WINDOW
    params = macro_params(result, t_step=t_step, trim_next=max(result.code - 1, 0) if result.code else 1)
    levels = ["v(en)", "v(xwt.biasen)", "v(xwt.mute)", "v(ready)"]
    bits = [f"v(xwt.code{bit})" for bit in range(BITS)]
    control = recorded(levels + bits + tail_vectors(), f"tran 20p {stop:.4g} 0 40p", "datasheet_wake.txt")
    run = Transient(bench, "wake", params, control)
    say("wake", corner, f"transient to {stop * 1e6:.3f} us, a few minutes")
    started = time.monotonic()
    run.run()
    times, columns = run.data("datasheet_wake.txt")
    if times[-1] < stop * (1 - 1e-6):
        raise BenchError(f"transient stopped at {times[-1] * 1e6:.4f} us, short of {stop * 1e6:.4f} us")
    en, biasen, mute, ready = columns[:4]
    bit_columns = columns[4:4 + BITS]
    currents = {}
    index = 4 + BITS
    for name, names in TAILS.items():
        currents[name] = sum(columns[index + offset] for offset in range(len(names)))
        index += len(names)

    # Resample on a 1 ns grid, which stays clear of the code edges because they follow the clock by about 0.3 ns
    grid = np.arange(0.0, stop, GRID)
    half = 0.5 * bench.vdd
    code = sum((np.interp(grid, times, column) > half).astype(int) << bit
               for bit, column in enumerate(bit_columns))
    settled_code = code[grid < t_step][-1]
    if settled_code != result.code:
        raise BenchError(f"CODE reads {settled_code} before the TRIM step, not the trim code {result.code}")
    header = ["time_us", "en_v", "biasen_v", "mute_v", "ready_v", "code"] + [f"{name}_ma" for name in TAILS]
    rows = []
    sampled = [np.interp(grid, times, column) for column in (en, biasen, mute, ready)]
    sampled_currents = [np.interp(grid, times, current) for current in currents.values()]
    for index, moment in enumerate(grid):
        rows.append([f"{moment * 1e6:.4f}"] + [f"{column[index]:.4f}" for column in sampled]
                    + [str(code[index])] + [f"{1e3 * current[index]:.6g}" for current in sampled_currents])
    path = DATA / f"wake_{corner}.csv"
    write_table(path, header, rows)
    say("wake", corner, f"{times.size} points in {time.monotonic() - started:.0f} s, wrote {path.relative_to(ROOT)}")

    # Read the events after EN on the full data
    figures = dict(code=result.code, t_step_us=t_step * 1e6)
    rising = np.nonzero((ready > half) & (times > T_EN))[0]
    muted = np.nonzero((mute > half) & (times > T_EN))[0]
    if rising.size == 0 or muted.size == 0:
        raise BenchError("READY never rises or MUTE never asserts after EN")
    released = np.nonzero((mute < half) & (times > times[muted[0]]))[0]
    if released.size == 0:
        raise BenchError("MUTE is never released")
    figures["ready_us"] = (times[rising[0]] - T_EN) * 1e6
    figures["unmute_us"] = (times[released[0]] - T_EN) * 1e6
    before = times < t_step
    late = before & (times >= t_step - TAIL)
    moments = [times[rising[0]], times[released[0]]]
    for name, current in currents.items():
        final = float(current[late].mean())
        moment = settle_time(times[before], current[before], final, SETTLE)
        if moment is None:
            raise BenchError(f"{name} is not within {100 * SETTLE:.0f}% of its final value before the TRIM step")
        figures[f"{name}_ma"] = final * 1e3
        figures[f"{name}_settled_us"] = (moment - T_EN) * 1e6
        moments.append(moment)
    figures["wake_us"] = (max(moments) - T_EN) * 1e6
    say("wake", corner, f"READY {figures['ready_us']:.3f} us after EN, every tail within "
        f"{100 * SETTLE:.0f}% and the output unmuted {figures['wake_us']:.3f} us after EN")
    path = write_figures("wake", corner, figures)
    say("wake", corner, f"wrote {path.relative_to(ROOT)}")


def child(kind, corner):
    if os.environ.get("WILTUNE_CORNER") != corner:
        raise BenchError(f"WILTUNE_CORNER must be {corner} for this run")
    DATA.mkdir(parents=True, exist_ok=True)
    if kind == "ac":
        ac_job(corner)
    elif kind == "channels":
        channels_job(corner)
    elif kind == "wake":
        wake_job(corner)
    else:
        raise BenchError(f"unknown run {kind}")


def launch(job):
    kind, corner = job
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(WILTUNE_CORNER=corner, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    log = DATA / "logs" / f"{kind}_{corner}.log"
    print(f"datasheet: {kind} at {corner} started, log in {log.relative_to(ROOT)}", flush=True)
    start = time.monotonic()

    # Pass the short progress lines through, and keep the trim log in the file
    with log.open("w") as errors:
        process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--job", kind, corner],
                                   cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=errors, text=True)
        for line in process.stdout:
            print(line.rstrip(), flush=True)
        status = process.wait()
    seconds = time.monotonic() - start
    print(f"datasheet: {kind} at {corner} {'done' if status == 0 else 'FAILED'} in {seconds:.0f} s",
          flush=True)
    return kind, corner, status, log


def read_figures(kind, corner):
    path = DATA / f"figures_{kind}_{corner}.csv"
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    with path.open(newline="") as handle:
        return {row["name"]: row["value"] for row in csv.DictReader(handle)}


def summary():
    print("datasheet: figures", flush=True)
    for corner in CORNERS:
        figures = read_figures("ac", corner)
        print(f"  gain at 2.44 GHz, {corner}: {float(figures['gain_db']):.2f} dB "
              f"(bank {figures['bank']}, VTUNE {float(figures['vtune_v']):.4f} V, code {figures['code']}, "
              f"bw {float(figures['bw_mhz']):.1f} MHz)")
    figures = read_figures("ac", "tt")
    for bank in range(8):
        low, high = figures[f"bank{bank}_low_ghz"], figures[f"bank{bank}_high_ghz"]
        reach = f"{float(low):.3f} to {float(high):.3f} GHz" if low and high else "no counted point"
        print(f"  bank {bank} at tt: {reach}")
    for level in BW_LEVELS:
        code = figures[f"bw_{level / 1e6:.0f}_code"]
        text = f"from code {code}" if code else f"at no code up to {figures['bw_last_code']}"
        print(f"  bandwidth at or under {level / 1e6:.0f} MHz {text}")
    narrowest = figures["bw_min_mhz"]
    print(f"  narrowest bandwidth: {float(narrowest):.1f} MHz" if narrowest else "  no bandwidth measured")
    wake = read_figures("wake", "tt")
    print(f"  wake at tt: {float(wake['wake_us']):.3f} us, READY at {float(wake['ready_us']):.3f} us")


def main():
    (DATA / "logs").mkdir(parents=True, exist_ok=True)

    # Clear the last run's data, so that a failed run leaves nothing stale to plot
    for path in DATA.glob("*.csv"):
        path.unlink()
    print(f"datasheet: {len(JOBS)} runs on {WORKERS} workers, data in {DATA.relative_to(ROOT)}", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(launch, JOBS))
    failed = [(kind, corner, log) for kind, corner, status, log in results if status != 0]
    for kind, corner, log in failed:
        print(f"datasheet: {kind} at {corner} failed, last lines of {log.relative_to(ROOT)}:", flush=True)
        for line in log.read_text(errors="replace").splitlines()[-8:]:
            print(f"    {line}", flush=True)
    if failed:
        sys.exit(1)
    summary()


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--job":
            child(sys.argv[2], sys.argv[3])
        elif len(sys.argv) == 1:
            main()
        else:
            sys.exit("usage: datasheet_runs.py")
    except (BenchError, MeasureError, SpiceError, TrimError) as error:
        sys.exit(f"datasheet: {error}")
