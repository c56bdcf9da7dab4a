#!/usr/bin/env python3
# Edges of operation, outside CI

import collections
import hashlib
import itertools
import math
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from crossings import load  # noqa: E402  the configuration reader, with its include
CONFIG = "signoff/fanout.toml"
RECORD = ROOT / "runs" / "edges.md"
BUILD = "build/edges"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
PARALLEL = 6
STEP_BENCHES = ("wakeup", "glitch", "ramp", "supply", "lateref", "refloss")
STEP_CORNERS = ("ss_cold", "ff_hot")
STEP_LIMIT = 0.02
INPUTS = ("build/xschem/*.spice", "build/layout/*", "spice/fanout.spice", "benches/fixture.spice") + tuple(
    f"benches/{bench}.sp" for bench in STEP_BENCHES
)
LEAD_CHECK = ("ss_cold", "100u")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(
    r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=).*|.*simulation\(s\) aborted.*|.*Timestep too small.*)$", re.MULTILINE
)
FAILED_MEASURE = re.compile(r"^\s*Error: measure", re.IGNORECASE)
STEP_PARAMETER = re.compile(r"^\.param tstep=(\S+)\s*$", re.MULTILINE)
LEAD_PARAMETER = re.compile(r"^\.param fine_lead=(\S+)\s*$", re.MULTILINE)
STEP_LABEL = re.compile(r"_tstep_([^_]+)")
PRINT_LINE = re.compile(r"^print\s+(.+)$", re.MULTILINE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
UNITS = {"_ua": "uA", "_na": "nA", "_us": "us", "_mv": "mV", "_pct": "%", "_v": "V"}

# Figures that can sit near zero are compared in absolute terms below these floors, in their own units.
FLOORS = {
    "recovery_us": 0.5,
    "time_us": 0.5,
    "settle_us": 0.5,
    "error_pct": 1.0,
    "vs_min_mv": 100.0,
    "vs_over_vdd_mv": 100.0,
    "x_over_vdd_mv": 100.0,
    "aid_margin_mv": 20.0,
    "ipd_na": 10.0,
    "ipd_pin": 10e-9,
    "ipd_in": 10e-9,
    "iout_pd": 10e-9,
}

# Each sweep is one signoff command, with its swept values and the settings held beside them.
Sweep = collections.namedtuple("Sweep", "name bench parameter values settings figures title about")

SWEEPS = (
    Sweep(
        "ramp", "ramp", "ramp", ("1u", "3u", "10u", "30u", "100u", "300u", "1m"), (),
        ("peak_out_ua", "x_over_vdd_mv", "error_pct"),
        "Supply ramp with EN tied high",
        "VDD rises from 0 V to the corner's supply over the ramp time, with EN tied high and the reference on "
        "the same rail, and the run goes on for 20 us after the ramp. peak_out_ua is the highest current of any "
        "output over the whole run, x_over_vdd_mv the highest mirror drain less VDD from the time VDD passes "
        "0.2 V, and error_pct the worst output against IN over its last 2 us.",
    ),
    Sweep(
        "pulse", "glitch", "pulse", ("1n", "2n", "5n", "7n", "10n", "15n", "20n", "30n", "50n", "100n"), (),
        ("peak_out_ua", "recovery_us", "vs_over_vdd_mv"),
        "Low pulse on EN while running",
        "EN rises at 1 us, and a low pulse of the given length starts at 11 us. A pulse shorter than the EN "
        "filter must leave the outputs where they are, and a longer one powers the macro down and wakes it "
        "again. peak_out_ua is taken from the fall of EN on, recovery_us from the end of the pulse until every "
        "output is back within 1 %, and vs_over_vdd_mv from 1 us before the pulse on.",
    ),
    Sweep(
        "lateref", "lateref", "ref_start", ("0", "1u", "10u", "100u", "1m"), (),
        ("x_over_vdd_mv", "peak_out_ua", "time_us"),
        "Reference starting after EN",
        "EN is tied high from the start, and the reference at IN starts at ref_start, so the macro waits in its "
        "reference-absent hold until then. x_over_vdd_mv is the highest mirror drain less VDD over the whole "
        "run. peak_out_ua and time_us, until every output is within 1 %, are taken from the start of the "
        "reference.",
    ),
    Sweep(
        "toggle", "glitch", "pulse_at", ("1.2u", "1.5u", "2u", "2.5u"), (("pulse", "100n"),),
        ("peak_out_ua", "recovery_us"),
        "EN toggled during wake-up",
        "EN rises at 1 us and goes low again for 100 ns at pulse_at, 0.2 us to 1.5 us after the rise, while "
        "the outputs are still waking. peak_out_ua is taken from the fall of EN on, and recovery_us from the "
        "end of the pulse until every output is within 1 %.",
    ),
    Sweep(
        "refloss", "refloss", "loss", ("0.5u", "1u", "2u", "3u", "10u", "100u"), (),
        ("peak_out_ua", "time_us", "x_over_vdd_mv"),
        "Reference lost while running",
        "EN rises at 1 us, and the reference stops at 12 us for the given time and then returns. peak_out_ua is "
        "taken from the stop on, time_us from the return until every output is within 1 %, and x_over_vdd_mv "
        "over the whole run.",
    ),
)


def sweep_named(name):
    return next(sweep for sweep in SWEEPS if sweep.name == name)


# SPICE numbers and units

def spice_number(text):
    text = text.strip().lower()
    if text[-1:] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def spice_text(value):
    for suffix, scale in reversed(SUFFIXES.items()):
        if abs(value) >= scale:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def unit(name):
    return next((text for suffix, text in UNITS.items() if name.endswith(suffix)), "A")


def amount(value, name, sign=""):
    """A value in the figure's unit, with a prefix where the unit is bare amperes."""
    if unit(name) != "A" or value == 0:
        return f"{value:{sign}.3g} {unit(name)}"
    for prefix, scale in reversed(SUFFIXES.items()):
        if abs(value) >= scale:
            return f"{value / scale:{sign}.3g} {prefix}A"
    return f"{value:{sign}.3g} A"


# Inputs of every run

def input_digests():
    digests = {}
    for pattern in INPUTS:
        for path in sorted(ROOT.glob(pattern)):
            digests[str(path.relative_to(ROOT))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digests


def changed_inputs(before, after):
    return sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))


# Commands and run folders

def sim_command(bench, out, settings, corners=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners or CORNERS)]
    for name, values in settings:
        command += ["--at", f"{name}={','.join(values)}"]
    return command + ["-j", str(PARALLEL), "--out", out]


def same_number(text, value):
    try:
        return math.isclose(spice_number(text), spice_number(value), rel_tol=1e-9)
    except ValueError:
        return False


def run_folder(out, bench, corner, labels):
    # Signoff names a run folder after its corner and settings, in an order and a number format of its own
    # (0 becomes 0.0), so the name is matched in every order and each value by its number.
    spec = ROOT / out / "spec" / bench
    folders = sorted(spec.iterdir()) if spec.is_dir() else []
    for order in itertools.permutations(labels):
        pattern = re.escape(corner) + "".join(f"_{re.escape(parameter)}_([^_]+)" for parameter, _ in order)
        for folder in folders:
            match = re.fullmatch(pattern, folder.name)
            if match and all(same_number(text, value) for text, (_, value) in zip(match.groups(), order)):
                return folder
    return spec / (corner + "".join(f"_{parameter}_{value}" for parameter, value in labels))


def simulate(command, out):
    print(f"edges: {' '.join(command)}", flush=True)
    started = time.monotonic()

    # echo each line of signoff as it comes, and keep a copy beside the runs
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if not line.startswith("row "):
                print(f"  {line.rstrip()[:160]}", flush=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text("".join(lines))
    print(f"edges: exit {process.returncode} after {time.monotonic() - started:.0f} s", flush=True)
    return process.returncode


# Figures

def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            figures[match.group(1)] = math.nan
    return figures


def read_run(log, names):
    """Named figures of one run, and what went wrong, or an empty string."""
    if log is None:
        return {}, "no log"

    # Drop a run that ngspice voided, although its log can still hold figures. A failed measure alone only
    # leaves its own figures out, as in signoff.
    errors = [line.strip() for line in NGSPICE_ERROR.findall(log) if not FAILED_MEASURE.match(line)]
    if errors:
        return {}, f"ngspice: {errors[0][:120]}"
    figures = read_figures(log)
    missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
    found = {name: figures[name] for name in names if name not in missing}
    return found, f"{', '.join(missing)} missing" if missing else ""


def read_log(folder):
    log = folder / "run.log"
    return log.read_text(errors="replace") if log.exists() else None


def worst(values):
    """Greatest value and its key, the first key on a tie."""
    key = max(values, key=lambda name: values[name])
    return values[key], key


def limits(specs, bench):
    found = {}
    for spec in specs:
        owner, _, name = spec["figure"].partition(".")
        if owner == bench and name not in found:
            found[name] = (spec.get("min"), spec.get("max"))
    return found


def limit_text(name, bounds):
    least, greatest = bounds.get(name, (None, None))
    texts = []
    if least is not None:
        texts.append(f"at least {least:g}")
    if greatest is not None:
        texts.append(f"at most {greatest:g}")
    return f"{' and '.join(texts)} {unit(name)}" if texts else "none"


def outside(value, name, bounds):
    least, greatest = bounds.get(name, (None, None))
    return (least is not None and value < least) or (greatest is not None and value > greatest)


def cell(value, where, name, bounds):
    text = f"{value:.4g} ({where})"
    return f"**{text}, outside**" if outside(value, name, bounds) else text


def step_change(name, reference, other):
    """Change of a figure from its reference value, as a text, and whether it reaches the limit."""
    floor = FLOORS.get(name, 0.0)
    if abs(reference) < floor:
        change = other - reference
        return f"{amount(change, name, '+')} (absolute)", abs(change) >= STEP_LIMIT * floor
    if reference == 0:
        return ("0 %", False) if other == 0 else ("from zero", True)
    change = (other - reference) / abs(reference)
    return f"{100 * change:+.2f} %", abs(change) >= STEP_LIMIT


# Sweeps

def sweep_settings(sweep):
    return ((sweep.parameter, sweep.values),) + tuple((name, (value,)) for name, value in sweep.settings)


def run_sweep(sweep):
    out = f"{BUILD}/{sweep.name}"
    code = simulate(sim_command(sweep.bench, out, sweep_settings(sweep)), out)

    # read each corner and value, and name every run that gave no full set of figures
    results = {}
    for value in sweep.values:
        labels = ((sweep.parameter, value),) + sweep.settings
        for corner in CORNERS:
            figures, problem = read_run(read_log(run_folder(out, sweep.bench, corner, labels)), sweep.figures)
            if not problem and code not in (0, 1):
                problem = f"signoff exit {code}"
            results[value, corner] = {"figures": figures, "problem": problem}
            if problem:
                print(f"edges: {sweep.name} {sweep.parameter}={value} at {corner}: {problem}", flush=True)
    return results


def sweep_lines(sweep, results, bounds):
    command = " ".join(sim_command(sweep.bench, f"{BUILD}/{sweep.name}", sweep_settings(sweep)))
    lines = ["", f"## {sweep.title}", "", sweep.about, "", "```", command, "```", ""]
    lines += ["| " + sweep.parameter + " | " + " | ".join(sweep.figures) + " |", "|---|" + "---|" * len(sweep.figures)]

    # take the worst of each figure over the corners, and name the corners that failed
    failures = []
    overall = {name: {} for name in sweep.figures}
    for value in sweep.values:
        cells = []
        for name in sweep.figures:
            found = {corner: results[value, corner]["figures"][name] for corner in CORNERS
                     if name in results[value, corner]["figures"]}
            absent = [corner for corner in CORNERS if corner not in found]
            if absent:
                cells.append(f"**failed at {', '.join(absent)}**")
                continue
            greatest, corner = worst(found)
            overall[name][value, corner] = greatest
            cells.append(cell(greatest, corner, name, bounds))
        lines.append(f"| {value} | " + " | ".join(cells) + " |")
        for corner in CORNERS:
            problem = results[value, corner]["problem"]
            if problem:
                failures.append(f"- {sweep.parameter} = {value} at {corner}: {problem}")

    # take the overall worst over the values that every corner gave
    cells = []
    for name in sweep.figures:
        if overall[name]:
            greatest, (value, corner) = worst(overall[name])
            cells.append(cell(greatest, f"{corner}, {sweep.parameter} = {value}", name, bounds))
        else:
            cells.append("**no figures**")
    lines.append("| Worst | " + " | ".join(cells) + " |")
    lines += ["", "Limits: " + ", ".join(f"{name} {limit_text(name, bounds)}" for name in sweep.figures) + "."]
    if failures:
        lines += ["", "These runs failed, so their figures are missing from the table above:", ""] + failures
    return lines, failures


# Fine step over the whole wait

def lead_settings():
    corner, value = LEAD_CHECK
    return corner, (("ref_start", (value,)), ("fine_lead", (value,)))


def run_lead_check():
    corner, settings = lead_settings()
    out = f"{BUILD}/lateref_fine"
    code = simulate(sim_command("lateref", out, settings, (corner,)), out)
    labels = tuple((name, values[0]) for name, values in settings)
    figures, problem = read_run(read_log(run_folder(out, "lateref", corner, labels)), sweep_named("lateref").figures)
    if not problem and code not in (0, 1):
        problem = f"signoff exit {code}"
    return {"figures": figures, "problem": problem}


def lead_lines(sweep_result, check):
    corner, settings = lead_settings()
    value = LEAD_CHECK[1]
    lead = LEAD_PARAMETER.search(deck_text("lateref"))
    lead = f"{spice_number(lead.group(1)) * 1e6:g} us" if lead else "fine_lead"
    lines = [
        "",
        "The macro rests in power-down until the reference starts, so the bench holds its step to tstep only "
        f"over the last {lead} of a longer wait (fine_lead) and lets ngspice choose a longer step before that. "
        f"The run below repeats ref_start = {value} at {corner} with the fine step over the whole wait, beside "
        "the sweep's own run.",
        "",
        "```",
        " ".join(sim_command("lateref", f"{BUILD}/lateref_fine", settings, (corner,))),
        "```",
        "",
        f"| Figure | Last {lead} at tstep | Whole run at tstep | Change |",
        "|---|---|---|---|",
    ]
    failures = []
    for name in sweep_named("lateref").figures:
        coarse = sweep_result["figures"].get(name)
        fine = check["figures"].get(name)
        if coarse is None or fine is None:
            lines.append(f"| {name} | | | **failed** |")
            continue
        change, reached = step_change(name, fine, coarse)
        lines.append(f"| {name} | {coarse:.7g} | {fine:.7g} | {f'**{change}**' if reached else change} |")
    if check["problem"]:
        failures.append(f"- lateref ref_start = {value}, fine step throughout, at {corner}: {check['problem']}")
        lines += ["", "This run failed:", ""] + failures
    return lines, failures


# Time-step check

def deck_text(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text()


def bench_step(bench):
    match = STEP_PARAMETER.search(deck_text(bench))
    if not match:
        raise SystemExit(f"edges: benches/{bench}.sp has no .param tstep")
    return match.group(1)


def printed(bench):
    names = []
    for match in PRINT_LINE.finditer(deck_text(bench)):
        names += [name for name in match.group(1).split() if name not in names]
    return names


def step_pair(bench):
    step = bench_step(bench)
    return step, spice_text(spice_number(step) / 2)


def settings_text(label):
    """A folder's settings as name = value pairs, each value being the word that reads as a number."""
    pairs = []
    words = []
    for word in label.split("_"):
        if words and same_number(word, word):
            pairs.append(f"{'_'.join(words)} = {word}")
            words = []
        else:
            words.append(word)
    return ", ".join(pairs) if pairs and not words else label


def step_folders(out, bench):
    """Each run folder by its corner, its other settings and its step."""
    spec = ROOT / out / "spec" / bench
    folders = {}
    for folder in sorted(spec.iterdir()) if spec.is_dir() else ():
        corner = next((name for name in STEP_CORNERS if folder.name == name or folder.name.startswith(name + "_")), "")
        step = STEP_LABEL.search(folder.name[len(corner):])
        if corner and step:
            settings = settings_text(STEP_LABEL.sub("", folder.name[len(corner):]).lstrip("_")) or "default"
            folders[corner, settings, step.group(1)] = folder
    return folders


def case_order(case):
    corner, settings = case
    pairs = [pair.split(" = ") for pair in settings.split(", ") if " = " in pair]
    return STEP_CORNERS.index(corner), settings != "default", [(name, spice_number(value)) for name, value in pairs]


def run_step(bench):
    out = f"{BUILD}/step_{bench}"
    steps = step_pair(bench)
    code = simulate(sim_command(bench, out, (("tstep", steps),), STEP_CORNERS), out)

    # Signoff adds the settings of the bench's own rows, so take whatever runs it made.
    names = printed(bench)
    results = {}
    for (corner, settings, text), folder in step_folders(out, bench).items():
        step = next((step for step in steps if same_number(text, step)), text)
        figures, problem = read_run(read_log(folder), names)
        if not problem and code not in (0, 1):
            problem = f"signoff exit {code}"
        results[corner, settings, step] = {"figures": figures, "problem": problem}
        if problem:
            print(f"edges: {bench} {settings} tstep={step} at {corner}: {problem}", flush=True)
    if not results:
        print(f"edges: {bench} made no runs", flush=True)
    return results


def step_lines(bench, results):
    default, half = step_pair(bench)
    names = printed(bench)
    cases = sorted({(corner, settings) for corner, settings, _ in results}, key=case_order)
    lines = []
    marked = []
    failures = [f"- {bench} {settings} tstep={step} at {corner}: {result['problem']}"
                for (corner, settings, step), result in results.items() if result["problem"]]
    if not cases:
        failures.append(f"- {bench}: signoff made no runs")
    for corner, settings in cases:
        coarse = results.get((corner, settings, default), {"figures": {}})["figures"]
        fine = results.get((corner, settings, half), {"figures": {}})["figures"]
        if (corner, settings, default) not in results or (corner, settings, half) not in results:
            failures.append(f"- {bench} {settings} at {corner}: a run at one of the two steps is missing")
        for name in names:
            if name not in coarse or name not in fine:
                lines.append(f"| {bench} | {corner} | {settings} | {name} | | | **failed** |")
                continue
            one, other = coarse[name], fine[name]
            change, reached = step_change(name, one, other)
            if reached:
                marked.append(f"{bench} {name} at {corner} ({settings}): {one:.5g} to {other:.5g}, {change}")
                change = f"**{change}**"
            lines.append(f"| {bench} | {corner} | {settings} | {name} | {one:.5g} | {other:.5g} | {change} |")
    return lines, marked, failures


def step_record(step_results):
    steps = ", ".join(f"{bench_step(bench)} for {bench}" for bench in STEP_BENCHES)
    commands = [" ".join(sim_command(bench, f"{BUILD}/step_{bench}", (("tstep", step_pair(bench)),), STEP_CORNERS))
                for bench in STEP_BENCHES]
    lines = [
        "",
        "## Time step",
        "",
        "Every transient figure must move by less than 2 % when the time step is halved. Each transient "
        f"testbench ran at {' and '.join(STEP_CORNERS)} with its own step (tstep) and with half of it, together "
        "with the settings that its specification rows add, from",
        "",
        "```",
        *commands,
        "```",
        "",
        f"The steps are {steps}. The ramp bench scales its step with the ramp from tstep. A figure whose value at "
        "the bench's own step is smaller than its floor below is compared in absolute terms, against 2 % of the "
        "floor, and its change is given in its own unit.",
        "",
        "| Figure | Floor | Tolerance |",
        "|---|---|---|",
        *(f"| {name} | {amount(floor, name)} | {amount(STEP_LIMIT * floor, name)} |" for name, floor in FLOORS.items()),
        "",
        "| Bench | Corner | Settings | Figure | tstep | Half tstep | Change |",
        "|---|---|---|---|---|---|---|",
    ]
    marked = []
    failures = []
    for bench in STEP_BENCHES:
        rows, bench_marked, bench_failures = step_lines(bench, step_results[bench])
        lines += rows
        marked += bench_marked
        failures += bench_failures
    lines.append("")
    if marked:
        lines += ["These figures moved by 2 % or more, or by more than their tolerance:", ""]
        lines += [f"- {text}" for text in marked]
    else:
        lines.append("Every figure moved by less than 2 %, or by less than its tolerance.")
    if failures:
        lines += ["", "These runs failed:", ""] + failures
    return lines, marked, failures


# Record

def write_record(sweep_results, lead_check, step_results, specs, seconds, changed=()):
    lines = [
        "<!-- Generated by scripts/edges.py. Run the script again rather than edit this file. -->",
        "# Edges of operation",
        "",
        "The power-down cell filters EN on both edges and holds the macro powered down while no reference "
        "flows at IN, which during a supply ramp lasts until the reference can lift IN. Every wake-up runs one "
        "sequence. The sweeps below drive those edges at the five locked corners, with fanout_array simulated "
        "from its extracted netlist. These runs are outside CI and gate nothing. The record was made from the "
        "project's root with",
        "",
        "```",
        "make edges",
        "```",
        "",
        f"which took {seconds / 60:.0f} minutes of wall time, one testbench at a time and at most {PARALLEL} "
        "simulations at once.",
        "",
        "Each cell gives the worst value of a figure over the five corners, and the corner where it occurs. "
        "Every figure here is worst at its greatest value. A value outside the specification's limit for that "
        "figure is marked, although the specification sets most of those limits only at the settings of its "
        "own rows.",
    ]
    failures = []
    for sweep in SWEEPS:
        sweep_text, sweep_failures = sweep_lines(sweep, sweep_results[sweep.name], limits(specs, sweep.bench))
        lines += sweep_text
        failures += sweep_failures
        if sweep.name == "lateref":
            lead_text, lead_failures = lead_lines(sweep_results["lateref"][LEAD_CHECK[1], LEAD_CHECK[0]], lead_check)
            lines += lead_text
            failures += lead_failures
    step_text, marked, step_failures = step_record(step_results)
    lines += step_text

    # A netlist rebuilt while the runs went on leaves a record of two versions of the macro.
    if changed:
        lines += ["", "## Changed inputs", "", "These files changed while the runs went on, so the figures above mix "
                  "two versions of the macro or its testbenches and the record must be made again:", ""]
        lines += [f"- {name}" for name in changed]
        failures.append(f"- inputs changed during the runs: {', '.join(changed)}")
    RECORD.write_text("\n".join(lines) + "\n")
    return failures + step_failures, marked


def main():
    started = time.monotonic()
    digests = input_digests()
    specs = load(CONFIG)["spec"]
    runs = sum(len(sweep.values) for sweep in SWEEPS) * len(CORNERS)
    print(f"edges: {len(SWEEPS)} sweeps of {runs} runs, then the step check, {PARALLEL} at once", flush=True)

    # run one bench at a time, each over its corners and values
    sweep_results = {sweep.name: run_sweep(sweep) for sweep in SWEEPS}
    lead_check = run_lead_check()
    step_results = {bench: run_step(bench) for bench in STEP_BENCHES}

    # write the record, and say whether a netlist or a deck changed under the runs
    changed = changed_inputs(digests, input_digests())
    if changed:
        print(f"edges: changed during the runs: {' '.join(changed)}", flush=True)
    seconds = time.monotonic() - started
    failures, marked = write_record(sweep_results, lead_check, step_results, specs, seconds, changed)
    print(f"edges: {len(failures)} failures, {len(marked)} step changes of 2 % or more, "
          f"record in {RECORD.relative_to(ROOT)}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
