# Edge record checks on text fixtures

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("edges", ROOT / "scripts" / "edges.py")
edges = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(edges)

FIGURES = ("peak_out_ua", "recovery_us")
SWEEP = edges.Sweep("pulse", "glitch", "pulse", ("5n", "100n"), (), FIGURES, "Low pulse on EN", "A test sweep.")
BOUNDS = {"peak_out_ua": (None, 20.0), "recovery_us": (None, 2.0)}


def log_text(figures):
    # mimic an ngspice log, with a measure line that must not be read as a figure
    lines = ["No. of Data Rows : 10751", "final1              =  1.002700e-05 from=  2.100000e-05 to=  2.150000e-05"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def sweep_results(peaks, recovery=1.25):
    """Every corner and value of SWEEP read from text logs, with the peaks given for each corner."""
    results = {}
    for value in ("5n", "100n"):
        for corner in edges.CORNERS:
            log = log_text({"peak_out_ua": peaks.get(corner, 10.0), "recovery_us": recovery})
            figures, problem = edges.read_run(log, FIGURES)
            results[value, corner] = {"figures": figures, "problem": problem}
    return results


def table_row(lines, label):
    return next(line for line in lines if line.startswith(f"| {label} |"))


# Reading a log

def test_read_run_complete():
    print("read: every figure present", flush=True)
    figures, problem = edges.read_run(log_text({"peak_out_ua": "1.7092e+01", "recovery_us": "1.2872"}), FIGURES)
    assert problem == ""
    assert figures == {"peak_out_ua": pytest.approx(17.092), "recovery_us": pytest.approx(1.2872)}


@pytest.mark.parametrize(
    "figures",
    [
        {"peak_out_ua": "17.1"},
        {"peak_out_ua": "17.1", "recovery_us": "nan"},
        {"peak_out_ua": "17.1", "recovery_us": "garbage"},
    ],
    ids=["missing", "nan", "garbled"],
)
def test_read_run_fails_without_figure(figures):
    print(f"read: {figures}", flush=True)
    found, problem = edges.read_run(log_text(figures), FIGURES)
    assert "recovery_us missing" in problem
    assert "recovery_us" not in found


def test_read_run_voided_by_ngspice():
    print("read: ngspice error ahead of the figures", flush=True)
    log = 'Error: RHS "last1*2" invalid\n' + log_text({"peak_out_ua": 17.1, "recovery_us": 1.3})
    found, problem = edges.read_run(log, FIGURES)
    assert problem.startswith("ngspice: Error")
    assert found == {}


def test_read_run_failed_measure():
    print("read: a failed measure leaves only its own figure out", flush=True)
    log = "Error: measure  recovery_us  when(WHEN) : out of interval\n" + log_text({"peak_out_ua": 17.1})
    found, problem = edges.read_run(log, FIGURES)
    assert found == {"peak_out_ua": pytest.approx(17.1)}
    assert problem == "recovery_us missing"


def test_read_run_without_log():
    print("read: no log written", flush=True)
    assert edges.read_run(None, FIGURES) == ({}, "no log")


# Worst over corners

@pytest.mark.parametrize(
    "peaks, corner",
    [({"ss_cold": 18.5, "ff_cold": 12.0}, "ss_cold"), ({"ss_cold": 12.0, "ff_cold": 18.5}, "ff_cold")],
    ids=["greatest_early", "greatest_late"],
)
def test_worst_over_corners(peaks, corner):
    print(f"worst: peaks {peaks}", flush=True)
    lines, failures = edges.sweep_lines(SWEEP, sweep_results(peaks), BOUNDS)
    assert failures == []
    assert table_row(lines, "5n") == f"| 5n | 18.5 ({corner}) | 1.25 (tt) |"
    assert table_row(lines, "Worst") == f"| Worst | 18.5 ({corner}, pulse = 5n) | 1.25 (tt, pulse = 5n) |"


@pytest.mark.parametrize(
    "values, corner",
    [((3.0, 7.0), "ff_hot"), ((7.0, 3.0), "ss_hot"), ((-2.0, -9.0), "ss_hot"), ((5.0, 5.0), "ss_hot")],
    ids=["rising", "falling", "negative", "tie"],
)
def test_worst_picks_greatest(values, corner):
    print(f"worst: {values}", flush=True)
    found = dict(zip(("ss_hot", "ff_hot"), values))
    assert edges.worst(found) == (max(values), corner)


def test_worst_marks_limit():
    print("worst: a peak above its 20 uA limit", flush=True)
    lines, _ = edges.sweep_lines(SWEEP, sweep_results({"ff_hot": 23.0}), BOUNDS)
    assert table_row(lines, "5n") == "| 5n | **23 (ff_hot), outside** | 1.25 (tt) |"


def test_failed_value_is_named():
    print("failed: recovery_us missing at ss_hot for 100n", flush=True)
    results = sweep_results({"tt": 15.0})
    results["100n", "ss_hot"] = {
        "figures": {"peak_out_ua": 11.0},
        "problem": edges.read_run(log_text({"peak_out_ua": 11.0}), FIGURES)[1],
    }
    lines, failures = edges.sweep_lines(SWEEP, results, BOUNDS)
    assert table_row(lines, "100n") == "| 100n | 15 (tt) | **failed at ss_hot** |"
    assert failures == ["- pulse = 100n at ss_hot: recovery_us missing"]


# Time-step comparison

@pytest.mark.parametrize(
    "name, default, half, text, reached",
    [
        ("peak_out_ua", 17.0, 17.2, "+1.18 %", False),
        ("peak_out_ua", 17.0, 17.5, "+2.94 %", True),
        ("recovery_us", 0.0046, 0.0031, "-0.0015 us (absolute)", False),
        ("recovery_us", 0.0046, 0.0246, "+0.02 us (absolute)", True),
        ("iout_pd", 7.0e-10, 7.5e-10, "+50 pA (absolute)", False),
        ("vs_over_vdd_mv", -853.5, -853.0, "+0.06 %", False),
    ],
    ids=["ratio_within", "ratio_beyond", "near_zero_within", "near_zero_beyond", "amperes", "negative"],
)
def test_step_change(name, default, half, text, reached):
    print(f"step: {name} {default} to {half}", flush=True)
    assert edges.step_change(name, default, half) == (text, reached)


def test_step_halved():
    print("step: halving the bench steps", flush=True)
    assert [edges.spice_text(edges.spice_number(step) / 2) for step in ("2n", "5n", "20n")] == ["1n", "2.5n", "10n"]


# Run folders

@pytest.mark.parametrize(
    "name, labels",
    [
        ("ss_cold_pulse_100n_pulse_at_1.2u", (("pulse_at", "1.2u"), ("pulse", "100n"))),
        ("ss_cold_ref_start_0.0", (("ref_start", "0"),)),
        ("ss_cold_fine_lead_100u_ref_start_100u", (("ref_start", "100u"), ("fine_lead", "100u"))),
    ],
    ids=["order", "number", "both"],
)
def test_run_folder(tmp_path, monkeypatch, name, labels):
    print(f"folder: {name} for {labels}", flush=True)
    monkeypatch.setattr(edges, "ROOT", tmp_path)
    spec = tmp_path / "out" / "spec" / "glitch"

    # lay out neighbours that must not match
    for other in ("ss_cold_pulse_100n_pulse_at_1.5u", "ss_cold_ref_start_1u", "ss_hot_ref_start_0.0", name):
        (spec / other).mkdir(parents=True)
    assert edges.run_folder("out", "glitch", "ss_cold", labels) == spec / name


# Whole record

def test_record_names_failure(tmp_path, monkeypatch):
    print("record: error_pct missing for ramp = 1m at ff_cold", flush=True)
    monkeypatch.setattr(edges, "RECORD", tmp_path / "edges.md")

    # give every run of every sweep its figures, but one
    sweeps = {}
    for sweep in edges.SWEEPS:
        log = log_text({name: 5.0 for name in sweep.figures})
        sweeps[sweep.name] = {
            (value, corner): dict(zip(("figures", "problem"), edges.read_run(log, sweep.figures)))
            for value in sweep.values for corner in edges.CORNERS
        }
    broken = edges.read_run(log_text({"peak_out_ua": 12.0}), ("peak_out_ua", "error_pct"))
    sweeps["ramp"]["1m", "ff_cold"] = dict(zip(("figures", "problem"), broken))
    lead = {"figures": sweeps["lateref"]["100u", "ss_cold"]["figures"], "problem": ""}

    # give both steps the same figures, so nothing is marked
    steps = {}
    for bench in edges.STEP_BENCHES:
        figures = {name: 1.0 for name in edges.printed(bench)}
        steps[bench] = {(corner, "default", step): {"figures": figures, "problem": ""}
                        for corner in edges.STEP_CORNERS for step in edges.step_pair(bench)}

    failures, marked = edges.write_record(sweeps, lead, steps, [], 1800, ["build/xschem/fanout_pd.spice"])
    text = (tmp_path / "edges.md").read_text()
    assert failures == [
        "- ramp = 1m at ff_cold: error_pct missing",
        "- inputs changed during the runs: build/xschem/fanout_pd.spice",
    ]
    assert "- build/xschem/fanout_pd.spice" in text
    assert marked == []
    assert "| 1m | 12 (ff_cold) | **failed at ff_cold** |" in text
    assert "which took 30 minutes of wall time" in text


@pytest.mark.parametrize(
    "label, text",
    [("en_level_0.7", "en_level = 0.7"), ("pulse_100n_pulse_at_1.2u", "pulse = 100n, pulse_at = 1.2u"), ("", "")],
    ids=["one", "two", "none"],
)
def test_settings_text(label, text):
    print(f"settings: {label!r}", flush=True)
    assert edges.settings_text(label) == text


def test_changed_inputs():
    print("inputs: a netlist rebuilt and a deck added during the runs", flush=True)
    before = {"build/xschem/fanout_pd.spice": "aa", "benches/glitch.sp": "bb"}
    after = {"build/xschem/fanout_pd.spice": "cc", "benches/glitch.sp": "bb", "benches/new.sp": "dd"}
    assert edges.changed_inputs(before, after) == ["benches/new.sp", "build/xschem/fanout_pd.spice"]
    assert edges.changed_inputs(before, dict(before)) == []
