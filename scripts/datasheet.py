#!/usr/bin/env python3
# Generates the datasheet's plots in doc/ from the runs in build/datasheet/

import pathlib
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CONFIG = "signoff/fanout.toml"
CORNERS = {
    "tt": ("tt, 1.8 V, 27 °C", "tab:green"),
    "ss_cold": ("ss, 1.62 V, -40 °C", "tab:blue"),
    "ss_hot": ("ss, 1.62 V, 105 °C", "tab:purple"),
    "ff_hot": ("ff, 1.98 V, 105 °C", "tab:red"),
    "ff_cold": ("ff, 1.98 V, -40 °C", "tab:orange"),
}
OUTPUTS = ("1", "2", "3", "4")
OUTPUT_STYLES = ("-", "--", ":", "-.")
SIZE = (7.0, 5.0)
DPI = 90
WAKEUP_WINDOW_US = (0.0, 4.0)


class DataError(Exception):
    pass


# Run data

def run_folder(bench, corner):
    folder = BUILD / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise DataError(f"run folder {folder.relative_to(ROOT)} is missing; run make datasheet")
    return folder


def read_table(bench, corner, name, columns):
    path = run_folder(bench, corner) / name
    where = path.relative_to(ROOT)
    if not path.is_file():
        raise DataError(f"{where} is missing; the {bench} bench wrote no curves at {corner}")

    # read the header written by wr_vecnames, then the numbers
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DataError(f"{where} holds {len(lines)} lines, too few for a curve")
    header = lines[0].split()
    try:
        values = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise DataError(f"{where} is not a table of numbers: {error}") from None
    if values.shape[1] != len(header):
        raise DataError(f"{where} has {values.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(values)):
        raise DataError(f"{where} holds values that are not finite")

    # pick the named columns, the scale first
    table = dict(zip(header, values.T))
    missing = [column for column in columns if column not in table]
    if missing:
        raise DataError(f"{where} lacks {', '.join(missing)}; it holds {', '.join(header)}")
    return {column: table[column] for column in columns}


def source(bench, note=""):
    corners = ", ".join(CORNERS)
    return f"extracted array, signoff sim {CONFIG} {bench}, corners {corners}{note}"


def corner_legend(figure):
    handles = [plt.Line2D([], [], color=colour) for label, colour in CORNERS.values()]
    labels = [label for label, colour in CORNERS.values()]
    figure.legend(handles, labels, loc="upper center", bbox_to_anchor=(0.5, 0.94), ncol=5, fontsize=7,
                  frameon=False, handlelength=1.5, columnspacing=1.2)


def save(figure, name, bench, note=""):
    figure.text(0.5, 0.01, source(bench, note), ha="center", va="bottom", fontsize=7, color="0.3")
    path = DOC / name
    DOC.mkdir(exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# Figures

def plot_transfer():
    figure, (current_axes, error_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    columns = ["v-sweep"] + [f"i(vm{output})" for output in OUTPUTS] + ["i(vin)"]

    # plot every output against the input current of its own corner
    for corner, (label, colour) in CORNERS.items():
        table = read_table("transfer", corner, "transfer.dat", columns)
        voltage = table["v-sweep"]
        reference = table["i(vin)"]
        for output, style in zip(OUTPUTS, OUTPUT_STYLES):
            current = table[f"i(vm{output})"]
            current_axes.plot(voltage, 1e6 * current, style, color=colour, linewidth=1)
            error_axes.plot(voltage, 100 * (current / reference - 1), style, color=colour, linewidth=1)

    # label the outputs by line style
    for output, style in zip(OUTPUTS, OUTPUT_STYLES):
        error_axes.plot([], [], style, color="0.3", linewidth=1, label=f"OUT{output}")

    figure.suptitle("Output current against output voltage", fontsize=11)
    corner_legend(figure)
    current_axes.set_ylabel("I(OUTn) (µA)")
    error_axes.set_ylabel("I(OUTn) / I(IN) - 1 (%)")
    error_axes.set_xlabel("V(OUTn) (V)")
    error_axes.legend(fontsize=7, ncol=4)
    for axes in (current_axes, error_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 0.93))
    return save(figure, "datasheet_transfer.png", "transfer")


def plot_wakeup():
    figure, (voltage_axes, current_axes) = plt.subplots(
        2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": (1, 2)}
    )
    columns = ["time", "v(en)"] + [f"i(vm{output})" for output in OUTPUTS] + ["v(xdut.vs)"]

    # plot all four outputs at tt and output 1 at the other corners
    for corner, (label, colour) in CORNERS.items():
        table = read_table("wakeup", corner, "wakeup.dat", columns)
        time = 1e6 * table["time"]
        typical = corner == "tt"
        width = 1.2 if typical else 0.8
        voltage_axes.plot(time, table["v(en)"], "-", color=colour, linewidth=width)
        voltage_axes.plot(time, table["v(xdut.vs)"], "--", color=colour, linewidth=width)
        shown = OUTPUTS if typical else OUTPUTS[:1]
        for output, style in zip(shown, OUTPUT_STYLES):
            current_axes.plot(time, 1e6 * table[f"i(vm{output})"], style, color=colour, linewidth=width)

    # label the signals by line style
    voltage_axes.plot([], [], "-", color="0.3", label="EN")
    voltage_axes.plot([], [], "--", color="0.3", label="VS")
    for output, style in zip(OUTPUTS, OUTPUT_STYLES):
        current_axes.plot([], [], style, color="0.3", linewidth=1, label=f"OUT{output}")

    figure.suptitle("Power-down and wake-up, 2 pF and a PMOS diode on each output", fontsize=11)
    corner_legend(figure)
    voltage_axes.set_ylabel("Voltage (V)")
    voltage_axes.legend(fontsize=7, loc="center left")
    current_axes.set_ylabel("I(OUTn) (µA)")
    current_axes.set_xlabel("Time (µs)")
    current_axes.set_xlim(*WAKEUP_WINDOW_US)
    current_axes.legend(fontsize=7, loc="lower right")
    for axes in (voltage_axes, current_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 0.93))
    return save(figure, "datasheet_wakeup.png", "wakeup", ", OUT2 to OUT4 at tt only")


def phase_margin(gain_db, phase):
    crossings = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(crossings) == 0:
        return None
    index = crossings[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    return 180 + phase[index] + fraction * (phase[index + 1] - phase[index])


def plot_loop():
    loops = {"b1": "Booster loop, OUT1", "in": "Input loop, IN"}
    figure, axes = plt.subplots(2, len(loops), sharex=True, figsize=SIZE)

    # plot gain over phase for each loop, with its margin in the legend
    for column, (loop, title) in enumerate(loops.items()):
        gain_axes, phase_axes = axes[0, column], axes[1, column]
        for corner, (label, colour) in CORNERS.items():
            table = read_table("loop", corner, f"loop_{loop}.dat", ["frequency", "loop_db", "phase"])
            frequency, gain_db, phase = table["frequency"], table["loop_db"], table["phase"]
            margin = phase_margin(gain_db, phase)
            if margin is not None:
                label = f"{label}, {margin:.0f}°"
            gain_axes.semilogx(frequency, gain_db, color=colour, linewidth=1, label=label)
            phase_axes.semilogx(frequency, phase, color=colour, linewidth=1)
        gain_axes.axhline(0, color="0.3", linewidth=0.6)
        phase_axes.axhline(-180, color="0.3", linewidth=0.6)
        gain_axes.set_title(title, fontsize=9)
        gain_axes.legend(fontsize=6, title="corner, phase margin", title_fontsize=6)
        phase_axes.set_xlabel("Frequency (Hz)")
        for each in (gain_axes, phase_axes):
            each.grid(alpha=0.3, which="both", linewidth=0.4)
    axes[0, 0].set_ylabel("Loop gain (dB)")
    axes[1, 0].set_ylabel("Loop phase (°)")

    figure.suptitle("Loop gain and phase", fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, "datasheet_loop.png", "loop")


FIGURES = (plot_transfer, plot_wakeup, plot_loop)


def main():
    for plot in FIGURES:
        print(f"datasheet: {plot.__name__}", flush=True)
        try:
            path = plot()
        except DataError as error:
            sys.exit(f"datasheet: {error}")
        print(f"datasheet: wrote {path.relative_to(ROOT)}, {path.stat().st_size // 1024} kB", flush=True)
    print(f"datasheet: {len(FIGURES)} plots in {DOC.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
