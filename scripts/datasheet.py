#!/usr/bin/env python3
# Generates the datasheet's plots in doc/ from the runs in build/datasheet/

import csv
import json
import pathlib
import re
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import spice  # noqa: E402
from fanout_model import from_record  # noqa: E402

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
FLOOR = 0.6
HEADROOM = 0.3
MODEL_LEVEL = 0.9
MODEL_SAMPLES = 20000
MODEL_SEED = 1
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "fanout" / "spec" / "values.csv"
RECORD = ROOT / "runs" / "datasheet.md"
ROUT_LINE = re.compile(r"output at ([0-9.eE+-]+) V: ([0-9.eE+-]+) Ohm")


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
    try:
        table = spice.read_table(path, columns)
    except spice.BenchError as error:
        raise DataError(f"{where}: {error}; the {bench} bench wrote no usable curves at {corner}") from None
    if len(table[columns[0]]) < 2:
        raise DataError(f"{where} holds one point, too few for a curve")
    return {column: table[column] for column in columns}


def read_model(corner):
    path = run_folder("model", corner) / "model.json"
    if not path.is_file():
        raise DataError(f"{path.relative_to(ROOT)} is missing; the model bench failed at {corner}")
    try:
        record = json.loads(path.read_text())
        return record, from_record(record)
    except (ValueError, KeyError, TypeError) as error:
        raise DataError(f"{path.relative_to(ROOT)} is not a model record: {error}") from None


def read_log_figures(folder, names, log="run.log"):
    path = folder / log
    if not path.is_file():
        raise DataError(f"{path.relative_to(ROOT)} is missing")
    try:
        return spice.read_figures(path.read_text(), names, str(path.relative_to(ROOT)))
    except spice.BenchError as error:
        raise DataError(str(error)) from None


def read_rout_levels(corner):
    path = run_folder("rout", corner) / "run.log"
    if not path.is_file():
        raise DataError(f"{path.relative_to(ROOT)} is missing")
    points = np.array([[float(value) for value in match.groups()]
                       for match in ROUT_LINE.finditer(path.read_text())])
    if len(points) < 2:
        raise DataError(f"{path.relative_to(ROOT)} holds no output levels")
    return points[:, 0], points[:, 1]


def read_samples():
    """Each output's error against IN in every sample of the 30-sample match run at tt."""
    folders = sorted((BUILD / "match" / "spec" / "match").glob("tt_sample_*"))
    if len(folders) < 30:
        raise DataError(f"build/datasheet/match holds {len(folders)} samples, not 30; run make datasheet")
    names = [f"gain{output}_pct" for output in OUTPUTS]
    return np.array([[read_log_figures(folder, names)[name] for name in names] for folder in folders])


def source(bench, note=""):
    corners = ", ".join(CORNERS)
    return f"extracted cells, signoff sim {CONFIG} {bench}, corners {corners}{note}"


def corner_legend(figure):
    handles = [plt.Line2D([], [], color=colour) for label, colour in CORNERS.values()]
    labels = [label for label, colour in CORNERS.values()]
    figure.legend(handles, labels, loc="upper center", bbox_to_anchor=(0.5, 0.94), ncol=5, fontsize=7,
                  frameon=False, handlelength=1.5, columnspacing=1.2)


def save(figure, name, caption):
    figure.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=7, color="0.3")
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
    return save(figure, "datasheet_transfer.png", source("transfer"))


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
    return save(figure, "datasheet_wakeup.png", source("wakeup", ", OUT2 to OUT4 at tt only"))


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
    return save(figure, "datasheet_loop.png", source("loop"))


def model_levels(record):
    vdd = record["vdd"]
    return np.linspace(FLOOR, vdd - HEADROOM, 61)


def plot_rout():
    figure, axes = plt.subplots(figsize=SIZE)

    # model lines against the rout bench's levels
    for corner, (label, colour) in CORNERS.items():
        record, model = read_model(corner)
        levels = model_levels(record)
        rout = np.array([model.rout_at(level) for level in levels])
        axes.semilogy(levels, rout / 1e9, color=colour, linewidth=1.2)
        bench_levels, bench_rout = read_rout_levels(corner)
        axes.semilogy(bench_levels, bench_rout / 1e9, "o", color=colour, markersize=4, fillstyle="none")
    axes.plot([], [], "-", color="0.3", label="model, least of four outputs")
    axes.plot([], [], "o", color="0.3", fillstyle="none", label="extracted cells, rout bench at 10 Hz")
    axes.axhline(0.3, color="0.3", linewidth=0.6, linestyle="--")
    axes.text(FLOOR, 0.33, "specification, 300 MOhm", fontsize=7, color="0.3")

    figure.suptitle("Output resistance against output voltage", fontsize=11)
    corner_legend(figure)
    axes.set_xlabel("V(OUTn) (V)")
    axes.set_ylabel("Rout (GOhm)")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3, which="both", linewidth=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 0.93))
    return save(figure, "datasheet_rout.png",
                f"lines: signoff sim {CONFIG} model, markers: signoff sim {CONFIG} rout, five corners")


def model_errors(corner):
    """Each output's error against IN, in %, at 0.9 V in every model sample."""
    record, model = read_model(corner)
    deviation = model.draw(MODEL_SAMPLES, MODEL_SEED)
    currents = model.currents([MODEL_LEVEL], record["input_current"], deviation)[:, :, 0]
    return 100 * (currents / record["input_current"] - 1)


def plot_mismatch():
    figure, axes = plt.subplots(figsize=SIZE)
    errors = model_errors("tt")
    transistor = read_samples()
    sigma = float(np.std(errors))

    # model histogram of every output, transistor samples over it
    bins = np.linspace(-2.5, 2.5, 101)
    axes.hist(errors.ravel(), bins=bins, density=True, color="tab:green", alpha=0.45,
              label=f"model, {MODEL_SAMPLES} samples, four outputs")
    axes.hist(transistor.ravel(), bins=bins[::4], density=True, histtype="step", color="black", linewidth=1.2,
              label=f"extracted cells, {len(transistor)} samples, four outputs")
    for sign in (-1, 1):
        axes.axvline(sign * 3 * sigma, color="tab:red", linewidth=0.8, linestyle="--")
    axes.text(3 * sigma, axes.get_ylim()[1] * 0.9, f" 3 sigma of one output\n {3 * sigma:.2f} %",
              fontsize=7, color="tab:red")

    figure.suptitle("Output error against IN from mismatch, tt, outputs at 0.9 V", fontsize=11)
    axes.set_xlabel("I(OUTn) / I(IN) - 1 (%)")
    axes.set_ylabel("Probability density (1/%)")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    return save(figure, "datasheet_mismatch.png",
                f"filled: signoff sim {CONFIG} model, outline: signoff sim {CONFIG} match --samples 30, at tt")


FIGURES = (plot_transfer, plot_wakeup, plot_loop, plot_rout, plot_mismatch)


# Record of the figures quoted in the datasheet

def signoff_values():
    if not SIGNOFF_VALUES.is_file():
        raise DataError(f"{SIGNOFF_VALUES.relative_to(ROOT)} is missing; run make signoff first")
    rows = {}
    with SIGNOFF_VALUES.open() as handle:
        for entry in csv.DictReader(handle):
            rows.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["unit"]))
    return rows


def write_record():
    lines = ["<!-- Generated by scripts/datasheet.py from the runs in build/; do not edit. -->", "",
             "# Datasheet figures", "",
             f"Model rows come from `signoff sim {CONFIG} model` at each corner, Rout points from "
             f"`signoff sim {CONFIG} rout`, transistor mismatch from `signoff sim {CONFIG} match --corner tt "
             f"--samples 30`, all with every leaf cell extracted, and the table of rows from the last "
             f"`signoff run {CONFIG}` (build/signoff/fanout/spec/values.csv).", "",
             "## Model at each corner", "",
             "| Corner | Gain error at 0.9 V (%) | Agreement (%) | Worst error (%) | Rout model 0.6 V (MOhm) | "
             "Rout bench 0.6 V (MOhm) | Rout model top (MOhm) | Rout bench top (MOhm) | Booster gain | "
             "Pair sigma (%) | 3 sigma of one output (%) | All four within 1% |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    checks = ["| Corner | A_VT (mV um) | gm/ID of MR (1/V) | Error gap (ppm) | Rout deviation (%) | Sigma ratio |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        record, model = read_model(corner)
        names = ["agreement_pct", "worst_error_pct", "booster_gain", "threshold_coefficient_mv_um", "mirror_gm_id",
                 "error_gap_ppm", "rout_deviation_pct", "sigma_ratio"]
        figures = read_log_figures(run_folder("model", corner), names, "command.log")
        vdd = record["vdd"]
        levels, rout = read_rout_levels(corner)
        predicted = np.array(record["predicted"])
        errors = model_errors(corner)
        within = np.mean(np.all(np.abs(errors) <= 1.0, axis=1))
        gain_error = 100 * np.max(np.abs(predicted / record["input_current"] - 1))
        lines.append(f"| {corner} | {gain_error:.4f} | {figures['agreement_pct']:.2g} | "
                     f"{figures['worst_error_pct']:.4f} | {model.rout_at(FLOOR) / 1e6:.0f} | "
                     f"{np.interp(FLOOR, levels, rout) / 1e6:.0f} | {model.rout_at(vdd - HEADROOM) / 1e6:.0f} | "
                     f"{np.interp(vdd - HEADROOM, levels, rout) / 1e6:.0f} | {figures['booster_gain']:.0f} | "
                     f"{model.pair_sigma():.3f} | {3 * np.std(errors):.2f} | {100 * within:.1f} % |")
        checks.append(f"| {corner} | {figures['threshold_coefficient_mv_um']:.3f} | {figures['mirror_gm_id']:.2f} | "
                      f"{figures['error_gap_ppm']:.3g} | {figures['rout_deviation_pct']:.2f} | "
                      f"{figures['sigma_ratio']:.3f} |")
    lines += ["", "## Model against the macro at each corner", ""] + checks
    transistor = read_samples()
    pairs = transistor[:, 0] - transistor[:, 1]
    lines += ["", f"Transistor samples at tt: sigma of OUT1 against IN {np.std(transistor[:, 0], ddof=1):.3f} %, "
              f"of the OUT1 to OUT2 difference {np.std(pairs, ddof=1):.3f} % ({len(transistor)} samples).", "",
              "## Rows of the last sign-off run", "",
              "| Row | Least | Typical (tt) | Greatest | Unit | Corners |", "|---|---|---|---|---|---|"]
    for row, entries in signoff_values().items():
        values = [value for where, value, unit in entries]
        typical = [value for where, value, unit in entries if where.split()[0].rstrip(",") == "tt"]
        typical = f"{typical[0]:.4g}" if typical else ""
        lines.append(f"| {row} | {min(values):.4g} | {typical} | {max(values):.4g} | {entries[0][2]} | "
                     f"{', '.join(where for where, value, unit in entries)} |")
    RECORD.write_text("\n".join(lines) + "\n")
    return RECORD


def main():
    for plot in FIGURES:
        print(f"datasheet: {plot.__name__}", flush=True)
        try:
            path = plot()
        except DataError as error:
            sys.exit(f"datasheet: {error}")
        print(f"datasheet: wrote {path.relative_to(ROOT)}, {path.stat().st_size // 1024} kB", flush=True)
    print(f"datasheet: {len(FIGURES)} plots in {DOC.relative_to(ROOT)}", flush=True)
    print("datasheet: record of figures", flush=True)
    try:
        path = write_record()
    except DataError as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: wrote {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
