#!/usr/bin/env python3
"""Model bench of the bias fan-out"""

import concurrent.futures
import fcntl
import json
import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from fanout_model import OUTPUTS, FanoutModel, agreement, error_gap, rout_deviation, sigma_ratio  # noqa: E402
from fit import FitError, fit_booster, fit_cascode, fit_mirror, fit_mismatch  # noqa: E402
from spice import (  # noqa: E402
    ROOT, BenchError, read_figures, read_node_voltages, read_series, read_table, run_deck, write_deck,
)

INPUT_CURRENT = 10e-6
FIRST_DRAIN_GUESS = 0.25
DRAIN_STEP = 0.01
GATE_STEP = 0.005
OUTPUT_STEP = 0.02
GATE_OFFSETS_MV = (-100, -50, 0, 50, 100, 200, 300)
LEVEL_SHIFTS_MV = (-200, -100, -50, 0, 50, 100, 150, 200, 250, 300, 400, 500)
BOOSTER_CLEARANCE = 0.2
SAMPLE_UNITS = 64
MACRO_SAMPLES = 30
NODESETS_A_LINE = 8
# Memory slots of about 2 GB for the mismatch decks on one machine, each held for the deck's run
# ngspice gives every device with mismatch its own model, so the 64-unit deck holds about 2 GB and the
# 30-macro deck about 4.4 GB. Five model benches at once, each with both, ran a 23 GB machine out of
# memory. Five slots leave about 12 GB for the other testbenches.
MEMORY_SLOTS = 5
UNITS_SLOTS = 1
MACROS_SLOTS = 2
BOOSTER_FREQUENCY = 1e-3
MACRO_FREQUENCY = 1e-3
MACRO_LEVEL = 0.9
FLOOR = 0.6
HEADROOM = 0.3
DEVICE_NETS = ("XR", "X1", "X2", "X3", "X4")


def say(text):
    print(f"model: {text}", flush=True)


# Netlist sizes

def subckt_devices(netlist, name):
    """Devices of one subcircuit as (nodes, parameters), continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    devices = []
    for line in match.group(1).splitlines():
        tokens = re.sub(r"'[^']*'", "''", line).split()
        if not tokens or tokens[0][0] not in "xXmM":
            continue
        parameters = {}
        for token in tokens:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = value
        nodes = [token for token in tokens[1:] if "=" not in token]
        devices.append((nodes, parameters))
    return devices


def gate_area(devices, gate, net=None):
    """Total W L of the devices on one gate, with the given net at drain or source."""
    area = 0.0
    for nodes, parameters in devices:
        if len(nodes) < 5 or nodes[1].upper() != gate:
            continue
        if net is not None and net not in (nodes[0].upper(), nodes[2].upper()):
            continue
        try:
            area += float(parameters["w"]) * float(parameters["l"])
        except (KeyError, ValueError):
            raise BenchError(f"a device on {gate} has no numeric w and l") from None
    if area <= 0:
        raise BenchError(f"no device on gate {gate}" + (f" at {net}" if net else ""))
    return area


# Block benches

def run_array(folder, includes, drain, vdd, offsets=GATE_OFFSETS_MV):
    fields = dict(vx=drain, vx_raised=drain + DRAIN_STEP, vx_lowered=drain - DRAIN_STEP, iin=INPUT_CURRENT,
                  gate_low=0.2, gate_high=1.2, gate_step=GATE_STEP,
                  cascode_low=0.4, cascode_high=vdd, cascode_step=0.01,
                  gate_offsets=" ".join(str(offset) for offset in offsets),
                  out_low=0.3, out_high=round(vdd - 0.2, 3), out_step=OUTPUT_STEP)
    log = run_deck(write_deck("array", folder, includes, fields))
    cascode_gate = read_figures(log, ["const.cascode_gate"], "array bench")["const.cascode_gate"]
    mirror = read_table(pathlib.Path(folder) / "mirror.data")
    sweeps = {offset: read_table(pathlib.Path(folder) / f"cascode_{offset}") for offset in offsets}
    return cascode_gate, mirror, sweeps


def leakage_at_input(sweeps, switch_leakage):
    """Current that enters IN but never reaches MR: the reference cascode's drain-to-bulk current
    against its drain voltage, and the leakage of the power-down switches on the gate line."""
    level = sweeps[0]["v-sweep"]
    reference_leakage = sweeps[0]["i(vdr_c)"] - sweeps[0]["i(vxr_c)"]
    return lambda value: float(np.interp(value, level, reference_leakage)) + switch_leakage


def fit_gate(mirror, sweeps, drain_step, switch_leakage=0.0):
    return fit_mirror(
        mirror["v-sweep"], -mirror["i(vxr_m)"],
        np.array([-mirror[f"i(vx{k}_m)"] for k in range(1, OUTPUTS + 1)]),
        np.array([-mirror[f"i(vx{k}_d)"] for k in range(1, OUTPUTS + 1)]),
        np.array([-mirror[f"i(vx{k}_l)"] for k in range(1, OUTPUTS + 1)]),
        drain_step, INPUT_CURRENT, leakage_at_input(sweeps, switch_leakage))


def fit_array(cascode_gate, mirror, sweeps, drain_step, switch_leakage):
    level = sweeps[0]["v-sweep"]
    fitted_mirror = fit_gate(mirror, sweeps, drain_step, switch_leakage)

    # fit the cascode only where it can carry the mirror current
    keep = level >= min(FLOOR, fitted_mirror.gate) - 0.05
    gates = cascode_gate + np.array(GATE_OFFSETS_MV) / 1000

    def stack(name):
        return np.array([[sweeps[offset][name.format(k)][keep] for offset in GATE_OFFSETS_MV]
                         for k in range(1, OUTPUTS + 1)])

    targets = fitted_mirror.gain * (INPUT_CURRENT - fitted_mirror.input_leakage)
    fitted_cascode = fit_cascode(level[keep], gates, stack("i(vx{}_c)"), stack("i(vo{}_c)"),
                                 stack("i(vx{}_b)"), drain_step, targets)
    return fitted_mirror, fitted_cascode


def run_booster(folder, includes, gate, cascode_gate, vdd):
    say(f"booster bench at a mirror gate of {1000 * gate:.2f} mV")
    # keep the output levels clear of the supply, where the booster's load leaves saturation
    shifts = [shift for shift in LEVEL_SHIFTS_MV if cascode_gate + shift / 1000 <= vdd - BOOSTER_CLEARANCE]
    fields = dict(vdd=vdd, gate=gate, vx=FIRST_DRAIN_GUESS, cascode_gate=cascode_gate, frequency=BOOSTER_FREQUENCY,
                  level_shifts=" ".join(str(shift) for shift in shifts))
    log = run_deck(write_deck("booster", folder, includes, fields))
    figures = read_figures(log, ["switch_leakage", "target", "rail"], "booster bench")
    series = read_series(log, ["const.input", "const.output", "const.gain"], "booster bench")
    if len(series["const.gain"]) != len(shifts):
        raise BenchError("booster bench: a level of its sweep is missing")
    levels = cascode_gate + np.array(shifts) / 1000
    booster = fit_booster(series["const.input"], series["const.output"], levels, series["const.gain"],
                          cascode_gate, figures["target"])
    say(f"booster gain {booster.gain_at(cascode_gate):.0f}, trip {1000 * booster.trip:.2f} mV, "
        f"rail {figures['rail']:.3f} V, switch leakage {1e12 * figures['switch_leakage']:.1f} pA")
    return booster, figures


def run_samples(folder, includes, mirror, booster, cascode_gate, vdd):
    vectors = []
    for unit in range(1, SAMPLE_UNITS + 1):
        vectors += [f"i(vr_{unit})"] + [f"i(v{k}_{unit})" for k in range(1, OUTPUTS + 1)]
        vectors += [f"v(x_{unit})", f"v(b_{unit})"]
    fields = dict(gate=mirror.gate, vdd=vdd, vx=booster.trip, cascode_gate=cascode_gate, vectors=" ".join(vectors))
    deck = write_deck("samples", folder, includes, fields, units=SAMPLE_UNITS)
    with MemorySlots(UNITS_SLOTS):
        run_deck(deck)
    table = read_table(pathlib.Path(folder) / "samples.data", vectors)
    currents = np.array([[-table[f"i(vr_{unit})"][0]] + [-table[f"i(v{k}_{unit})"][0] for k in range(1, OUTPUTS + 1)]
                         for unit in range(1, SAMPLE_UNITS + 1)])
    gain = booster.gain_at(cascode_gate)
    trips = np.array([table[f"v(x_{unit})"][0] + (table[f"v(b_{unit})"][0] - cascode_gate) / gain
                      for unit in range(1, SAMPLE_UNITS + 1)])
    return currents, trips


def check_levels(printed, asked, what):
    if len(printed) != len(asked) or not np.allclose(printed, asked, atol=1e-6):
        raise BenchError(f"macro bench: {what} at {list(printed)} V, not at {list(asked)} V")


def read_macro(log, levels, ends):
    """Input and output currents at each level, and each output's resistance at the ends."""
    outputs = [f"const.output{k}" for k in range(1, OUTPUTS + 1)]
    currents = read_series(log, ["const.level", "const.input_current", "const.input_voltage"] + outputs, "macro bench")
    check_levels(currents["const.level"], levels, "currents")
    resistances = [f"const.rout{k}" for k in range(1, OUTPUTS + 1)]
    rout = read_series(log, ["const.rout_level"] + resistances, "macro bench")
    check_levels(rout["const.rout_level"], ends, "output resistance")
    return dict(input_current=currents["const.input_current"], input_voltage=currents["const.input_voltage"],
                outputs=np.array([currents[name] for name in outputs]), rout=np.array([rout[name] for name in resistances]))


def run_macro(folder, includes, vdd, levels, ends):
    fields = dict(vdd=vdd, levels=" ".join(f"{level:.4f}" for level in levels),
                  ends=" ".join(f"{level:.4f}" for level in ends), frequency=MACRO_FREQUENCY)
    return read_macro(run_deck(write_deck("macro", folder, includes, fields)), levels, ends)


def sample_vectors(count):
    return [[f"i(vin_{unit})"] + [f"i(vm{k}_{unit})" for k in range(1, OUTPUTS + 1)] for unit in range(1, count + 1)]


def sample_errors(table, count):
    """Each output's error against IN in every macro sample, as [sample, output]."""
    rows = []
    for names in sample_vectors(count):
        missing = [name for name in names if name not in table]
        if missing:
            raise BenchError(f"macro samples: {', '.join(missing)} not written")
        rows.append([table[name][0] for name in names])
    currents = np.array(rows)
    if not np.all(currents > 0):
        raise BenchError("macro samples: a macro carries no current")
    return currents[:, 1:] / currents[:, :1] - 1


def nodesets(voltages, count):
    """Start every unit's nodes at the nominal unit's voltages; nodes shared by all units are left out."""
    settings = []
    for node, voltage in voltages.items():
        match = re.fullmatch(r"([a-z]\w*?)_1((?:\..+)?)", node)
        if match:
            settings += [f"v({match.group(1)}_{unit}{match.group(2)})={voltage:.6g}" for unit in range(1, count + 1)]
    if not settings:
        raise BenchError("macro samples: the nominal run gave no node of a unit")
    return "\n".join(".nodeset " + " ".join(settings[index:index + NODESETS_A_LINE])
                     for index in range(0, len(settings), NODESETS_A_LINE))


class MemorySlots:
    """Hold a number of the machine's memory slots, waiting until that many are free at once."""

    def __init__(self, count):
        self.count = count
        self.handles = []

    def __enter__(self):
        folder = ROOT / "build" / "memory_slots"
        folder.mkdir(parents=True, exist_ok=True)
        while True:
            for index in range(MEMORY_SLOTS):
                handle = open(folder / f"slot{index}.lock", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    self.handles.append(handle)
                except BlockingIOError:
                    handle.close()
                if len(self.handles) == self.count:
                    return self
            # release a partial set, so two decks never hold half of what each needs
            self.__exit__()
            time.sleep(1)

    def __exit__(self, *error):
        for handle in self.handles:
            handle.close()
        self.handles = []


def run_macro_samples(folder, includes, vdd):
    folder = pathlib.Path(folder)
    vectors = [name for names in sample_vectors(MACRO_SAMPLES) for name in names]
    common = dict(vdd=vdd, level=MACRO_LEVEL, vectors=" ".join(vectors[:OUTPUTS + 1]))
    nominal = dict(common, mismatch=0, nodesets="", table="macro_nominal.data",
                   write_nodes="set filetype=ascii\nwrite macro_nominal.raw")
    run_deck(write_deck("macro_samples", folder, includes, nominal, units=1, label="macro_nominal"))
    start = nodesets(read_node_voltages(folder / "macro_nominal.raw"), MACRO_SAMPLES)
    fields = dict(common, mismatch=1, nodesets=start, vectors=" ".join(vectors), table="macro_samples.data",
                  write_nodes="")
    deck = write_deck("macro_samples", folder, includes, fields, units=MACRO_SAMPLES)
    with MemorySlots(MACROS_SLOTS):
        run_deck(deck)
    return sample_errors(read_table(folder / "macro_samples.data"), MACRO_SAMPLES)


# Model bench

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the model through signoff")
    return {name: os.environ[name] for name in names}


def main():
    setting = environment()
    folder = pathlib.Path(setting["SIGNOFF_DIR"])
    vdd = float(setting["SIGNOFF_VDD"])
    netlist = pathlib.Path(setting["SIGNOFF_NETLIST"])
    blocks = [setting["SIGNOFF_HEADER"], str(netlist)]
    macro_includes = blocks + [str(ROOT / "spice" / "fanout.spice"), str(ROOT / "benches" / "fixture.spice")]
    say(f"corner {setting['SIGNOFF_CORNER']}, VDD {vdd} V, runs in {folder}")

    # sizes from the netlist
    cells = netlist.read_text()
    array = subckt_devices(cells, "fanout_array")
    mirror_area = np.array([gate_area(array, "VGN", net) for net in DEVICE_NETS])
    # the input device alone: its source is the rail follower, and the gate clamp on X is no part of the pair
    booster_area = gate_area(subckt_devices(cells, "fanout_boost"), "X", "VS")
    say(f"mirror gate areas {', '.join(f'{area:.0f}' for area in mirror_area)} um2, booster input {booster_area:.0f} um2")

    # start the mismatch macros beside the block benches
    # They need nothing that the fits give, and they take about two thirds of the bench's time alone.
    say(f"mismatch of {MACRO_SAMPLES} macros at {MACRO_LEVEL} V, started beside the block benches")
    background = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    pending_samples = background.submit(run_macro_samples, folder, macro_includes, vdd)

    # array at a first drain level, then the booster, then the array at the booster's trip point
    # The booster and the mirror gate are found twice, because the booster's target follows VGN,
    # which moves by a few mV from the first drain level to the trip point, and ro_m changes by
    # about 1 % per mV of drain there.
    say("array bench at a first drain level")
    cascode_gate, mirror_table, sweeps = run_array(folder, blocks, FIRST_DRAIN_GUESS, vdd, offsets=(0,))
    gate = fit_gate(mirror_table, sweeps, DRAIN_STEP).gate
    booster, booster_figures = run_booster(folder, blocks, gate, cascode_gate, vdd)
    say(f"array bench at the first trip point, {1000 * booster.trip:.2f} mV")
    cascode_gate, mirror_table, sweeps = run_array(folder, blocks, booster.trip, vdd, offsets=(0,))
    gate = fit_gate(mirror_table, sweeps, DRAIN_STEP, booster_figures["switch_leakage"]).gate
    booster, booster_figures = run_booster(folder, blocks, gate, cascode_gate, vdd)
    say("array bench at the trip point")
    cascode_gate, mirror_table, sweeps = run_array(folder, blocks, booster.trip, vdd)
    mirror, cascode = fit_array(cascode_gate, mirror_table, sweeps, DRAIN_STEP, booster_figures["switch_leakage"])

    # mismatch
    say(f"mismatch bench, {SAMPLE_UNITS} mirror units and boosters")
    currents, trips = run_samples(folder, blocks, mirror, booster, cascode_gate, vdd)
    nominal = np.concatenate([[1.0], mirror.gain])
    mismatch = fit_mismatch(currents, nominal, mirror_area, mirror.efficiency, trips, booster_area)
    model = FanoutModel(mirror=mirror, cascode=cascode, booster=booster, mismatch=mismatch)

    # macro at the floor, at 0.9 V and at the top of the range
    top = round(vdd - HEADROOM, 4)
    macro_levels = (FLOOR, MACRO_LEVEL, top)
    ends = (FLOOR, top)
    say(f"macro at {', '.join(f'{level:g}' for level in macro_levels)} V, output resistance at {FLOOR:g} and {top:g} V")
    macro = run_macro(folder, macro_includes, vdd, macro_levels, ends)

    # prediction against the macro at 0.9 V
    middle = macro_levels.index(MACRO_LEVEL)
    input_current = float(macro["input_current"][middle])
    transistor = macro["outputs"][:, middle]
    predicted = model.currents(MACRO_LEVEL, input_current)[:, 0]
    levels = np.linspace(FLOOR, vdd - HEADROOM, int(round((vdd - HEADROOM - FLOOR) / 0.01)) + 1)
    worst = model.worst_error(levels, input_current)

    # errors and output resistance over the range
    level_predicted = np.array([model.currents(level, current)[:, 0]
                                for level, current in zip(macro_levels, macro["input_current"])]).T
    gap = error_gap(level_predicted, macro["outputs"], macro["input_current"])
    model_rout = np.array([model.output_resistance_at(level) for level in ends]).T
    rout_error = rout_deviation(model_rout, macro["rout"])

    # mismatch against macros that draw their own
    say(f"waiting for the {MACRO_SAMPLES} mismatch macros")
    samples = pending_samples.result()
    background.shutdown()
    model_sigma = model.output_sigma(input_current)
    sample_sigma = np.std(samples, axis=0, ddof=1)
    worst_output, ratio = sigma_ratio(model_sigma, samples)

    # record the fitted parameters for the records outside CI
    def lists(block):
        return {key: np.asarray(value).tolist() for key, value in vars(block).items()}

    record = dict(corner=setting["SIGNOFF_CORNER"], vdd=vdd, input_current=input_current,
                  transistor=transistor.tolist(), predicted=predicted.tolist(),
                  levels=list(macro_levels), level_input_current=macro["input_current"].tolist(),
                  level_transistor=macro["outputs"].tolist(), level_predicted=level_predicted.tolist(),
                  rout_levels=list(ends), rout_transistor=macro["rout"].tolist(), rout_model=model_rout.tolist(),
                  sample_errors=samples.tolist(), model_sigma=model_sigma.tolist(),
                  mirror=lists(mirror), cascode=lists(cascode), booster=lists(booster), mismatch=lists(mismatch))
    (folder / "model.json").write_text(json.dumps(record, indent=1))

    print(f"mirror_gate_v = {mirror.gate:.5f}")
    print(f"macro_input_v = {macro['input_voltage'][middle]:.5f}")
    print(f"booster_gain = {booster.gain_at(cascode_gate):.1f}")
    print(f"booster_trip_mv = {1000 * booster.trip:.2f}")
    print(f"rout_floor_mohm = {model.rout_at(FLOOR) / 1e6:.1f}")
    print(f"rout_top_mohm = {model.rout_at(vdd - HEADROOM) / 1e6:.1f}")
    print(f"mirror_gm_id = {mirror.efficiency[0]:.3f}")
    print(f"threshold_coefficient_mv_um = {mismatch.threshold_coefficient:.3f}")
    print(f"booster_coefficient_mv_um = {mismatch.booster_coefficient:.3f}")
    print(f"pair_sigma_pct = {model.pair_sigma():.4g}")
    print(f"agreement_pct = {agreement(predicted, transistor):.4g}")
    print(f"worst_error_pct = {worst:.4g}")
    print(f"error_gap_ppm = {gap:.4g}")
    print(f"rout_deviation_pct = {rout_error:.4g}")
    print(f"sigma_output = {worst_output + 1}")
    print(f"model_sigma_pct = {100 * model_sigma[worst_output]:.4g}")
    print(f"sample_sigma_pct = {100 * sample_sigma[worst_output]:.4g}")
    print(f"sigma_ratio = {ratio:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, OSError, ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
