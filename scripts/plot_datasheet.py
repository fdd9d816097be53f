"""Datasheet plots from the datasheet runs"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
BANKS = range(8)
SIZE = (8.0, 5.0)
DPI = 100
MAX_BYTES = 100_000
TARGET_GHZ = 2.44
BAND_GHZ = (2.40, 2.50)
BW_LIMITS_MHZ = (60.0, 100.0)
T_EN_US = 0.02
LEVELS = ["en_v", "biasen_v", "mute_v", "ready_v"]
CURRENTS = ["gm_tail_ma", "buf_tail_p_ma", "buf_tail_n_ma", "pair1_ma", "pair2_ma"]


class PlotError(RuntimeError):
    pass


def read_table(name, numeric, text=(), optional=(), minimum=2):
    """Columns of a CSV, with every numeric field checked and empty optional fields as NaN."""
    path = DATA / name
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing: run make datasheet-runs")
    expected = list(numeric) + list(text)
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or sorted(header) != sorted(expected):
            raise PlotError(f"{path.relative_to(ROOT)}: header {header} does not hold {expected}")
        columns = {column: [] for column in header}
        for line, row in enumerate(reader, start=2):
            if len(row) != len(header):
                raise PlotError(f"{path.relative_to(ROOT)} line {line}: {len(row)} fields, expected {len(header)}")
            for column, field in zip(header, row):
                if column in text:
                    columns[column].append(field)
                    continue
                if field == "" and column in optional:
                    columns[column].append(math.nan)
                    continue
                try:
                    value = float(field)
                except ValueError:
                    raise PlotError(f"{path.relative_to(ROOT)} line {line}: {column} {field!r} "
                                    "is not a number") from None
                if not math.isfinite(value):
                    raise PlotError(f"{path.relative_to(ROOT)} line {line}: {column} is {field}")
                columns[column].append(value)
    rows = len(columns[header[0]])
    if rows < minimum:
        raise PlotError(f"{path.relative_to(ROOT)} holds {rows} rows, at least {minimum} are needed")
    return {column: (values if column in text else np.array(values)) for column, values in columns.items()}


def read_figures(name, required):
    table = read_table(name, [], text=("name", "value"), minimum=1)
    figures = dict(zip(table["name"], table["value"]))
    values = {}
    for key in required:
        if key not in figures:
            raise PlotError(f"{name} gives no {key}")
        try:
            values[key] = float(figures[key])
        except ValueError:
            raise PlotError(f"{name}: {key} {figures[key]!r} is not a number") from None
    return values


def save(figure, name, dpi=DPI):
    path = DOC / name
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
    size = path.stat().st_size
    print(f"plot_datasheet: wrote {path.relative_to(ROOT)}, {size // 1000} kB")
    if size > MAX_BYTES:
        raise PlotError(f"{path.relative_to(ROOT)} is {size} bytes, over {MAX_BYTES}")


def load():
    """Every table the plots need, read and checked before any plot is drawn."""
    data = {}
    for corner in CORNERS:
        data[f"gain_{corner}"] = read_table(f"gain_{corner}.csv", ["freq_ghz", "gain_db"], minimum=100)
        data[f"trim_{corner}"] = read_figures(f"figures_ac_{corner}.csv", ["bank", "vtune_v", "code", "gain_db"])
        data[f"channels_{corner}"] = read_table(f"channels_{corner}.csv", ["range_mhz", "channel_ghz", "freq_ghz",
                                                "gain_db"], minimum=600)
    data["tuning"] = read_table("tuning_tt.csv", ["bank", "vtune_v", "bw_mhz", "centre_ghz"], text=("status",),
                                optional=("centre_ghz", "bw_mhz"), minimum=len(BANKS) * 6)
    data["bw_code"] = read_table("bw_code_tt.csv", ["code", "bw_mhz", "centre_ghz"], text=("status",),
                                 optional=("bw_mhz", "centre_ghz"), minimum=3)
    if np.isnan(data["bw_code"]["bw_mhz"]).all():
        raise PlotError("bw_code_tt.csv holds no measured bandwidth")
    data["wake"] = read_table("wake_tt.csv", ["time_us", "code"] + LEVELS + CURRENTS, minimum=500)
    data["events"] = read_figures("figures_wake_tt.csv", ["wake_us", "ready_us", "t_step_us", "code"])
    return data


def gain_corners(data):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.axvspan(*BAND_GHZ, color="0.92", label="tuning range 2.40 to 2.50 GHz")
    for corner in CORNERS:
        curve = data[f"gain_{corner}"]
        trim = data[f"trim_{corner}"]
        axes.plot(curve["freq_ghz"], curve["gain_db"],
                  label=f"{corner}: bank {trim['bank']:.0f}, VTUNE {trim['vtune_v']:.3f} V, "
                        f"code {trim['code']:.0f}, {trim['gain_db']:.2f} dB at {TARGET_GHZ} GHz")
    axes.axvline(TARGET_GHZ, color="0.4", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential gain, OUT over IN (dB)")
    axes.set_title("Gain trimmed at 2.44 GHz (extracted core, tt, ss_cold, ff_hot)")
    axes.set_xlim(2.2, 2.7)
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower center", fontsize=8)
    figure.tight_layout()
    save(figure, "gain_corners.png")


def channels(data):
    figure, grid = plt.subplots(2, len(CORNERS), figsize=(10.0, 6.0), dpi=DPI, sharex=True, sharey="row")
    for row, width in enumerate((80.0, 40.0)):
        for column, corner in enumerate(CORNERS):
            axes = grid[row][column]
            table = data[f"channels_{corner}"]
            for channel in (2.40, 2.44, 2.50):
                chosen = (table["range_mhz"] == width) & (np.abs(table["channel_ghz"] - channel) < 1e-6)
                if not chosen.any():
                    raise PlotError(f"channels_{corner}.csv has no {width:.0f} MHz run at {channel} GHz")
                axes.plot(table["freq_ghz"][chosen], table["gain_db"][chosen], label=f"{channel:.2f} GHz", linewidth=1.0)
                axes.axvline(channel, color="0.6", linewidth=0.6, linestyle=":")
            axes.set_title(f"{width:.0f} MHz range, {corner}", fontsize=9)
            axes.set_xlim(2.25, 2.65)
            axes.grid(True, linewidth=0.4)
            if row == 1:
                axes.set_xlabel("Frequency (GHz)")
            if column == 0:
                axes.set_ylabel("Gain, OUT over IN (dB)")
                axes.legend(loc="lower center", fontsize=7)
        grid[row][0].set_ylim(-10.0 if row == 0 else -5.0, 14.0 if row == 0 else 22.0)
    figure.suptitle("Gain trimmed at each channel in both ranges (extracted core)", fontsize=10)
    figure.tight_layout()
    # Six panels at the usual resolution exceed the size limit, so this one is saved coarser
    save(figure, "channels.png", dpi=75)


def tuning(data):
    table = data["tuning"]
    trim = data["trim_tt"]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.axhspan(*BAND_GHZ, color="0.92", label="2.40 to 2.50 GHz")
    edge = axes.get_xaxis_transform()
    marked = False
    for bank in BANKS:
        rows = table["bank"] == bank
        if not rows.any():
            raise PlotError(f"tuning_tt.csv holds no point of bank {bank}")
        order = np.argsort(table["vtune_v"][rows])
        vtune = table["vtune_v"][rows][order]
        centre = table["centre_ghz"][rows][order]
        line, = axes.plot(vtune, centre, marker="o", markersize=3, label=f"bank {bank}")

        # Mark points with no single band on the axis, in their bank's colour
        missing = np.isnan(centre)
        if missing.any():
            axes.plot(vtune[missing], np.full(missing.sum(), 0.03), transform=edge, linestyle="none",
                      marker="x", markersize=7, color=line.get_color(),
                      label=None if marked else "no single band (on the axis)")
            marked = True
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("Passband centre (GHz)")
    axes.set_title(f"Centre against VTUNE at code {trim['code']:.0f} (extracted core, tt)")
    axes.set_xlim(0.05, 1.15)
    axes.grid(True, linewidth=0.4)
    handles, labels = axes.get_legend_handles_labels()
    order = sorted(range(len(labels)), key=lambda index: labels[index].startswith("no single"))
    axes.legend([handles[index] for index in order], [labels[index] for index in order],
                loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    save(figure, "tuning.png")


def bandwidth_code(data):
    table = data["bw_code"]
    trim = data["trim_tt"]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.axhspan(*BW_LIMITS_MHZ, color="0.92", label="60 to 100 MHz")
    axes.plot(table["code"], table["bw_mhz"], marker="o", markersize=3, label="-3 dB bandwidth")
    missing = np.isnan(table["bw_mhz"])
    if missing.any():
        bottom = np.nanmin(table["bw_mhz"])
        axes.plot(table["code"][missing], np.full(missing.sum(), bottom), linestyle="none", marker="x",
                  color="black", label="not measurable")
    axes.axvline(trim["code"], color="0.3", linewidth=0.8, linestyle="--", label=f"trim code {trim['code']:.0f}")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("-3 dB bandwidth (MHz)")
    axes.set_title(f"Bandwidth against code at bank {trim['bank']:.0f}, VTUNE {trim['vtune_v']:.3f} V "
                   "(extracted core, tt)")
    axes.set_ylim(min(50.0, np.nanmin(table["bw_mhz"]) - 5.0), np.nanmax(table["bw_mhz"]) + 10.0)
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    save(figure, "bw_code.png")


def wake(data):
    table = data["wake"]
    events = data["events"]
    time = table["time_us"]
    figure, (logic, code, bias) = plt.subplots(3, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                               gridspec_kw=dict(height_ratios=(1.0, 0.8, 1.4)))
    woken = T_EN_US + events["wake_us"]

    # Draw the control levels
    for column, label, style in zip(LEVELS, ("EN", "BIASEN", "MUTE", "READY"), ("-", ":", "--", "-")):
        logic.plot(time, table[column], linestyle=style, label=label)
    logic.set_ylabel("Level (V)")
    logic.legend(loc="center right", fontsize=7, ncol=2)

    # Draw the DAC code from the sequencer
    code.plot(time, table["code"], drawstyle="steps-post", color="tab:purple",
              label=f"CODE, TRIM {events['code']:.0f} then {events['code'] - 1:.0f}")
    code.set_ylabel("CODE")
    code.legend(loc="center right", fontsize=7)

    # Draw the tail currents
    names = ("transconductor", "buffer P", "buffer N", "pair 1", "pair 2")
    for column, label, style in zip(CURRENTS, names, ("-", "-", "--", "-", "--")):
        bias.plot(time, table[column], linestyle=style, label=label)
    bias.set_ylabel("Tail current (mA)")
    bias.set_xlabel("Time (us)")
    bias.legend(loc="center right", fontsize=7, ncol=2)

    for axes in (logic, code, bias):
        axes.axvline(woken, color="0.3", linewidth=0.8, linestyle="--")
        axes.axvline(events["t_step_us"], color="0.6", linewidth=0.8, linestyle=":")
        axes.grid(True, linewidth=0.4)
    bias.set_xlim(time[0], time[-1])
    logic.set_title(f"Wake-up, settled and unmuted {events['wake_us']:.3f} us after EN (dashed), TRIM step "
                    f"at {events['t_step_us']:.3f} us (dotted) (extracted core, tt)", fontsize=9)
    figure.tight_layout()
    save(figure, "wake.png")


def main():
    data = load()
    print(f"plot_datasheet: read {len(data)} tables from {DATA.relative_to(ROOT)}")
    for step in (gain_corners, channels, tuning, bandwidth_code, wake):
        step(data)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plot_datasheet: {error}")
